** pulse_gen: lobe width and spacing by code, and three copies on the first copy's codes
* The reference delay_line sets the reference current by the delay bench's trim step, and the
* three pulse_gen copies then run on that vbn. Every run tunes the first copy, so a mismatch
* sample is judged on the codes that copy would be given.

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd vbn 2.5632u
xref vbn vbn vss vss sg13_lv_nmos w=32u l=2u ng=16 mm_ok=0
vpd pd 0 0

* Strobes of unit swing scaled to the supply; the reference line has its own copy
vin nin 0 pwl(0 0 20p 0 40p 1 2520p 1 2540p 0)
ein in vss nin 0 {vdd}
edata data vss nin 0 {vdd}

* Reference line at code 8, loaded as in the delay bench
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
ec0 c0 vss k0 0 {vdd}
ec1 c1 vss k1 0 {vdd}
ec2 c2 vss k2 0 {vdd}
ec3 c3 vss k3 0 {vdd}
xline in out c0 c1 c2 c3 pd vbn vdd vss delay_line
cload out vss 3f

* Width code pgc
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
epgc0 pgc0 vss g0 0 {vdd}
epgc1 pgc1 vss g1 0 {vdd}
epgc2 pgc2 vss g2 0 {vdd}
epgc3 pgc3 vss g3 0 {vdd}

* Spacing code c5
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
ec5_0 c5_0 vss s0 0 {vdd}
ec5_1 c5_1 vss s1 0 {vdd}
ec5_2 c5_2 vss s2 0 {vdd}
ec5_3 c5_3 vss s3 0 {vdd}

* Three copies, c4 held at 8
xpg1 data lp1 ln1 vss vss vss vdd c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pd vbn vdd vss pulse_gen
xpg2 data lp2 ln2 vss vss vss vdd c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pd vbn vdd vss pulse_gen
xpg3 data lp3 ln3 vss vss vss vdd c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pd vbn vdd vss pulse_gen

* Lobes into the combiners and the drivers of uwb_tx
.include $ROOT/design/uwb_tx/combiner.spice
.include $ROOT/design/uwb_tx/driver_p.spice
.include $ROOT/design/uwb_tx/driver_n.spice
xorp lp1 lp2 lp3 op vdd vss combiner
xorn ln1 ln2 ln3 on vdd vss combiner
xdrp op gp vdd vss driver_p
xdrn on gn vdd vss driver_n

* Two identical devices on one bias, whose currents part only in a mismatch sample
vmis gmis 0 0.6
vma vdd dma 0
vmb vdd dmb 0
xma dma gmis vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xmb dmb gmis vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* Tell a mismatch sample from a corner run. A sample is judged only on its copies, so it tunes
* the first copy by the shorter search below and skips the visits for the corner figures.
let sample = 0
op
if abs(i(vma) - i(vmb)) > 1e-12
  let sample = 1
end
echo "sample $&sample"
setplot const

* Trim ladder of bt: 32 currents, linear, from 1/1.4 to 1/0.6 of nominal. The target is the
* extracted line's code-8 delay at mos_tt and the nominal current (nominal_mid_ps of
* signoff sim signoff/uwb_tx.toml delay --corner mos_tt --samples 0).
let nominal = 2.5632e-6
let low = 0.7142857
let rung = 0.0307220
let target = 296.28e-12
let supply = @vdd[dc]
let half = supply / 2
echo "ladder $&low $&rung"
echo "target $&target"

* Keep every loop vector in the constant plot, where each tran can still see it
let current = 0
let delay = 0
let guess = 0
let best = -1
let error = 1
let trial = 0
let miss = 0
let below = 0
let above = 0
let rounds = 0
let scale = 0
let nominal_delay = 0
let best_delay = 0
let fixed = 0
let slope = 0
let code = 0

* Measure code 8 at the nominal current; the window holds an untrimmed part 1.4 times slow
alter vk3 dc = 1
alter iref dc = $&nominal
tran 1p 500p 0 8p
meas tran delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
echo "nominal $&delay"
let nominal_delay = delay

* Predict the rung from delay as the inverse of current, and try it with both neighbours
let guess = floor((delay / target - low) / rung + 0.5)
if guess < 1
  let guess = 1
end
if guess > 30
  let guess = 30
end
let below = guess - 1
let above = guess + 1
let trial = below
while trial <= above
  let current = nominal * (low + trial * rung)
  alter iref dc = $&current
  tran 1p 450p 0 8p
  meas tran delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  echo "trial $&trial $&delay"
  let miss = abs(delay / target - 1)
  if miss < error
    let error = miss
    let best = trial
    let best_delay = delay
  end
  let trial = trial + 1
end

* Where the nearest rung is off by more than one, fit delay = fixed + slope / scale through the
* nominal run and that rung, and try the rung the fit gives with both neighbours
let scale = low + best * rung
let slope = (nominal_delay - best_delay) / (1 - 1 / scale)
let fixed = nominal_delay - slope
let guess = best
if fixed < target
  let guess = floor((slope / (target - fixed) - low) / rung + 0.5)
end
if guess < 1
  let guess = 1
end
if guess > 30
  let guess = 30
end
if abs(guess - best) > 1
  let trial = guess - 1
  while trial <= guess + 1
    let current = nominal * (low + trial * rung)
    alter iref dc = $&current
    tran 1p 450p 0 8p
    meas tran delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
    echo "trial $&trial $&delay"
    let miss = abs(delay / target - 1)
    if miss < error
      let error = miss
      let best = trial
      let best_delay = delay
    end
    let trial = trial + 1
  end
  let below = guess - 1
  let above = guess + 1
end

* Widen the window while the nearest rung lies on its edge
while rounds < 4
  let trial = -1
  if best = below
    if below > 0
      let below = below - 1
      let trial = below
    end
  end
  if best = above
    if above < 31
      let above = above + 1
      let trial = above
    end
  end
  if trial < 0
    break
  end
  let current = nominal * (low + trial * rung)
  alter iref dc = $&current
  tran 1p 450p 0 8p
  meas tran delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  echo "trial $&trial $&delay"
  let miss = abs(delay / target - 1)
  if miss < error
    let error = miss
    let best = trial
    let best_delay = delay
  end
  let rounds = rounds + 1
end
echo "chosen $&best"
let current = nominal * (low + best * rung)
alter iref dc = $&current

* Define the lobe loop vectors in the constant plot, where each tran can still see them; the
* trim's tran plot is current here
setplot const
let width_target = 100e-12
let spacing_target = 125e-12
let p_rise = 0
let p_fall = 0
let n_rise = 0
let n_fall = 0
let width_code = 0
let spacing_code = 0
let width_low = 0
let width_high = 15
let spacing_low = 0
let spacing_high = 15
let width_mean = 0
let width_miss = 0
let spacing_miss = 0
let width_error = 1
let spacing_error = 1
let width_pick = -1
let spacing_pick = -1
let visit = 0
let spacing_below = 0
let spacing_at = 0

* Search pgc and c5 at once by halving, on the mean lobe width and on D, each run from its own
* operating point as a held code is; four runs settle a 4-bit code
while width_low < width_high
  let width_code = floor((width_low + width_high) / 2)
  let spacing_code = floor((spacing_low + spacing_high) / 2)
  if spacing_low >= spacing_high
    let spacing_code = spacing_low
  end
  alter vg0 dc = width_code % 2
  alter vg1 dc = floor(width_code / 2) % 2
  alter vg2 dc = floor(width_code / 4) % 2
  alter vg3 dc = floor(width_code / 8) % 2
  alter vs0 dc = spacing_code % 2
  alter vs1 dc = floor(spacing_code / 2) % 2
  alter vs2 dc = floor(spacing_code / 4) % 2
  alter vs3 dc = floor(spacing_code / 8) % 2
  echo "visit $&width_code $&spacing_code"
  tran 1p 2450p 0 25p
  wrdata lobe_wave.txt v(data) v(lp1) v(ln1)
  meas tran p_rise trig v(data) val=$&half rise=1 targ v(lp1) val=$&half rise=1
  meas tran p_fall trig v(data) val=$&half rise=1 targ v(lp1) val=$&half fall=1
  meas tran n_rise trig v(data) val=$&half rise=1 targ v(ln1) val=$&half rise=1
  meas tran n_fall trig v(data) val=$&half rise=1 targ v(ln1) val=$&half fall=1
  echo "lobes $&width_code $&p_rise $&p_fall $&n_rise $&n_fall"
  let width_mean = (p_fall - p_rise + n_fall - n_rise) / 2
  if width_mean < width_target
    let width_low = width_code + 1
  else
    let width_high = width_code
  end
  if spacing_low < spacing_high
    if n_rise - p_rise < spacing_target
      let spacing_low = spacing_code + 1
    else
      let spacing_high = spacing_code
    end
  end
end

* In a sample, pick each code from the two either side of its target, in two runs
if sample = 1
  let visit = 9
  let width_pick = width_low
  let spacing_pick = spacing_low
  let trial = 0
  while trial < 2
    let width_code = width_low - 1 + trial
    let spacing_code = spacing_low - 1 + trial
    if width_code < 0
      let width_code = 0
    end
    if spacing_code < 0
      let spacing_code = 0
    end
    alter vg0 dc = width_code % 2
    alter vg1 dc = floor(width_code / 2) % 2
    alter vg2 dc = floor(width_code / 4) % 2
    alter vg3 dc = floor(width_code / 8) % 2
    alter vs0 dc = spacing_code % 2
    alter vs1 dc = floor(spacing_code / 2) % 2
    alter vs2 dc = floor(spacing_code / 4) % 2
    alter vs3 dc = floor(spacing_code / 8) % 2
    echo "visit $&width_code $&spacing_code"
    tran 1p 2450p 0 25p
    wrdata lobe_wave.txt v(data) v(lp1) v(ln1)
    meas tran p_rise trig v(data) val=$&half rise=1 targ v(lp1) val=$&half rise=1
    meas tran p_fall trig v(data) val=$&half rise=1 targ v(lp1) val=$&half fall=1
    meas tran n_rise trig v(data) val=$&half rise=1 targ v(ln1) val=$&half rise=1
    meas tran n_fall trig v(data) val=$&half rise=1 targ v(ln1) val=$&half fall=1
    echo "lobes $&width_code $&p_rise $&p_fall $&n_rise $&n_fall"
    let width_miss = abs(p_fall - p_rise - width_target)
    if abs(n_fall - n_rise - width_target) > width_miss
      let width_miss = abs(n_fall - n_rise - width_target)
    end
    let spacing_miss = abs(n_rise - p_rise - spacing_target)
    if width_miss < width_error
      let width_error = width_miss
      let width_pick = width_code
    end
    if spacing_miss < spacing_error
      let spacing_error = spacing_miss
      let spacing_pick = spacing_code
    end
    let trial = trial + 1
  end
end

* Settle c5 on the two codes either side of its target, then visit the widths around the first at
* or over the target at that c5, because DL5's code moves the NMOS lobe a little, and last the two
* ends of c5 for the range of D
setplot const
let visits_w = vector(9)
let visits_d = vector(9)
let visits_w[0] = width_low
let visits_d[0] = spacing_low - 1
let visits_w[1] = width_low
let visits_d[1] = spacing_low
let visits_w[2] = width_low - 2
let visits_w[3] = width_low - 1
let visits_w[4] = width_low
let visits_w[5] = width_low + 1
let visits_w[6] = width_low + 2
let visits_w[7] = width_low
let visits_d[7] = 0
let visits_w[8] = width_low
let visits_d[8] = 15
while visit < 9
  if visit = 2
    let spacing_pick = spacing_low
    if spacing_low > 0
      if abs(spacing_below - spacing_target) <= abs(spacing_at - spacing_target)
        let spacing_pick = spacing_low - 1
      end
    end
  end
  let width_code = visits_w[visit]
  let spacing_code = visits_d[visit]
  if visit >= 2
    if visit < 7
      let spacing_code = spacing_pick
    end
  end
  if width_code < 0
    let width_code = 0
  end
  if width_code > 15
    let width_code = 15
  end
  if spacing_code < 0
    let spacing_code = 0
  end
  alter vg0 dc = width_code % 2
  alter vg1 dc = floor(width_code / 2) % 2
  alter vg2 dc = floor(width_code / 4) % 2
  alter vg3 dc = floor(width_code / 8) % 2
  alter vs0 dc = spacing_code % 2
  alter vs1 dc = floor(spacing_code / 2) % 2
  alter vs2 dc = floor(spacing_code / 4) % 2
  alter vs3 dc = floor(spacing_code / 8) % 2
  echo "visit $&width_code $&spacing_code"
  tran 1p 2450p 0 25p
  wrdata lobe_wave.txt v(data) v(lp1) v(ln1)
  meas tran p_rise trig v(data) val=$&half rise=1 targ v(lp1) val=$&half rise=1
  meas tran p_fall trig v(data) val=$&half rise=1 targ v(lp1) val=$&half fall=1
  meas tran n_rise trig v(data) val=$&half rise=1 targ v(ln1) val=$&half rise=1
  meas tran n_fall trig v(data) val=$&half rise=1 targ v(ln1) val=$&half fall=1
  echo "lobes $&width_code $&p_rise $&p_fall $&n_rise $&n_fall"
  if visit = 0
    let spacing_below = n_rise - p_rise
  end
  if visit = 1
    let spacing_at = n_rise - p_rise
  end
  let width_miss = abs(p_fall - p_rise - width_target)
  if abs(n_fall - n_rise - width_target) > width_miss
    let width_miss = abs(n_fall - n_rise - width_target)
  end
  if visit >= 3
    if visit <= 5
      if width_miss < width_error
        let width_error = width_miss
        let width_pick = width_code
      end
    end
  end
  let visit = visit + 1
end
let width_code = width_pick
let spacing_code = spacing_pick
echo "picked $&width_code $&spacing_code"

* Set the first copy's codes and run all three copies once more
alter vg0 dc = width_code % 2
alter vg1 dc = floor(width_code / 2) % 2
alter vg2 dc = floor(width_code / 4) % 2
alter vg3 dc = floor(width_code / 8) % 2
alter vs0 dc = spacing_code % 2
alter vs1 dc = floor(spacing_code / 2) % 2
alter vs2 dc = floor(spacing_code / 4) % 2
alter vs3 dc = floor(spacing_code / 8) % 2
tran 1p 2450p 0 25p
wrdata copies_wave.txt v(data) v(lp1) v(ln1) v(lp2) v(ln2) v(lp3) v(ln3)
.endc

.end
