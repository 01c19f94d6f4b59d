** pulse_gen: lobe width and D by code, the lobes at the output devices' gates, and the history
* The reference delay_line sets the reference current by the delay bench's trim step. The bench
* then searches the width code and the D code of one pulse_gen that drives the combiners, the
* drivers and the output devices of uwb_tx, runs it on the codes nearest the timing plan's w and D,
* and fires it twice 5 ns apart. The copies' matching has a bench of its own (benches/lobe_copies.sp).

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd vbn 2.5632u
xref vbn vbn vss vss sg13_lv_nmos w=32u l=2u ng=16 mm_ok=0
vpd pd 0 0

* Strobes of unit swing scaled to the supply. The pulse_gen's strobe has a second one 5 ns after
* its first, which only the history run reaches.
vin nin 0 pwl(0 0 20p 0 40p 1 2520p 1 2540p 0)
ein in vss nin 0 {vdd}
vd1 nd1 0 pwl(0 0 20p 0 40p 1 2520p 1 2540p 0 5020p 0 5040p 1 7520p 1 7540p 0)
edata1 data1 vss nd1 0 {vdd}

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

* Width code pgc, five bits
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 0
epgc0 pgc0 vss g0 0 {vdd}
epgc1 pgc1 vss g1 0 {vdd}
epgc2 pgc2 vss g2 0 {vdd}
epgc3 pgc3 vss g3 0 {vdd}
epgc4 pgc4 vss g4 0 {vdd}

* D code c5
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
ec5_0 c5_0 vss s0 0 {vdd}
ec5_1 c5_1 vss s1 0 {vdd}
ec5_2 c5_2 vss s2 0 {vdd}
ec5_3 c5_3 vss s3 0 {vdd}

* One pulse_gen, c4 held at 8
xpg1 data1 lp1 ln1 vss vss vss vdd c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pgc4 pd vbn vdd vss pulse_gen

* Lobes into the combiners and the drivers of uwb_tx; the other paths' inputs rest low
.include $ROOT/design/uwb_tx/combiner.spice
.include $ROOT/design/uwb_tx/driver_p.spice
.include $ROOT/design/uwb_tx/driver_n.spice
xorp lp1 vss vss op vdd vss combiner
xorn ln1 vss vss on vdd vss combiner
xdrp op gp vdd vss driver_p
xdrn on gn vdd vss driver_n

* Output devices on the drivers, with x held near half the supply and the pad into 50 ohm
.include $ROOT/design/uwb_tx/output_stage.spice
xout gp gn x pad vdd vss output_stage wp=2u wn=1u cw=9.78u cl=9.78u
emid xmid vss vdd vss 0.5
rmid x xmid 5k
cx x vss 1p
rpad pad vss 50

* Delay target of the trim step, a constant vector named delay_target
.include $ROOT/design/uwb_tx/target.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* Trim ladder of bt: 32 currents, linear, from 1/1.4 to 1/0.6 of nominal
let nominal = 2.5632e-6
let low = 0.7142857
let rung = 0.0307220
let target = delay_target
let supply = @vdd[dc]
let half = supply / 2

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

echo "ladder $&low $&rung"
echo "target $&target"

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

* Define the lobe loop vectors in the constant plot. The reach is judged at 100 ps; the picked
* codes are those nearest the timing plan's w = 0.4 T and D = T/2 at the centred T of 245 ps.
setplot const
let reach_target = 100e-12
let width_target = 98e-12
let spacing_target = 122.5e-12
let p_rise = 0
let p_fall = 0
let n_rise = 0
let n_fall = 0
let width_code = 0
let spacing_code = 0
let width_low = 0
let width_high = 31
let spacing_low = 0
let spacing_high = 15
let width_mean = 0
let width_miss = 0
let spacing_miss = 0
let width_error = 1
let spacing_error = 1
let width_pick = 0
let spacing_pick = 0
let visit = 0
let whole = 0
let visits_w = vector(7)
let visits_d = vector(7)

* Halve both codes at once, on the mean width against the reach target and on D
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
  alter vg4 dc = floor(width_code / 16) % 2
  alter vs0 dc = spacing_code % 2
  alter vs1 dc = floor(spacing_code / 2) % 2
  alter vs2 dc = floor(spacing_code / 4) % 2
  alter vs3 dc = floor(spacing_code / 8) % 2
  echo "visit $&width_code $&spacing_code"
  tran 1p 1150p 0 5p
  wrdata lobe_wave.txt v(data1) v(lp1) v(ln1)
  let p_rise = -1
  let p_fall = -1
  let n_rise = -1
  let n_fall = -1
  meas tran p_rise trig v(data1) val=$&half rise=1 targ v(lp1) val=$&half rise=1
  meas tran p_fall trig v(data1) val=$&half rise=1 targ v(lp1) val=$&half fall=1
  meas tran n_rise trig v(data1) val=$&half rise=1 targ v(ln1) val=$&half rise=1
  meas tran n_fall trig v(data1) val=$&half rise=1 targ v(ln1) val=$&half fall=1
  let whole = 1
  if p_rise < 0 | p_fall < 0 | n_rise < 0 | n_fall < 0
    let whole = 0
  end
  let width_mean = (p_fall - p_rise + n_fall - n_rise) / 2
  if whole = 0
    let width_mean = 0
  end
  if width_mean < reach_target
    let width_low = width_code + 1
  else
    let width_high = width_code
  end
  if spacing_low < spacing_high & whole = 1
    if n_rise - p_rise < spacing_target
      let spacing_low = spacing_code + 1
    else
      let spacing_high = spacing_code
    end
  end
end

* Visit D one below to one above its halving result and pick it, then the widths two below to
* one above the reach code at that D. A code off the range is held at its end.
let visits_w[0] = width_low
let visits_w[1] = width_low
let visits_w[2] = width_low
let visits_d[0] = spacing_low - 1
let visits_d[1] = spacing_low
let visits_d[2] = spacing_low + 1
let visits_w[3] = width_low - 2
let visits_w[4] = width_low - 1
let visits_w[5] = width_low
let visits_w[6] = width_low + 1
while visit < 7
  let width_code = visits_w[visit]
  let spacing_code = visits_d[visit]
  if visit >= 3
    let spacing_code = spacing_pick
  end
  if width_code < 0
    let width_code = 0
  end
  if width_code > 31
    let width_code = 31
  end
  if spacing_code < 0
    let spacing_code = 0
  end
  if spacing_code > 15
    let spacing_code = 15
  end
  alter vg0 dc = width_code % 2
  alter vg1 dc = floor(width_code / 2) % 2
  alter vg2 dc = floor(width_code / 4) % 2
  alter vg3 dc = floor(width_code / 8) % 2
  alter vg4 dc = floor(width_code / 16) % 2
  alter vs0 dc = spacing_code % 2
  alter vs1 dc = floor(spacing_code / 2) % 2
  alter vs2 dc = floor(spacing_code / 4) % 2
  alter vs3 dc = floor(spacing_code / 8) % 2
  echo "visit $&width_code $&spacing_code"
  tran 1p 1150p 0 5p
  wrdata lobe_wave.txt v(data1) v(lp1) v(ln1)
  let p_rise = -1
  let p_fall = -1
  let n_rise = -1
  let n_fall = -1
  meas tran p_rise trig v(data1) val=$&half rise=1 targ v(lp1) val=$&half rise=1
  meas tran p_fall trig v(data1) val=$&half rise=1 targ v(lp1) val=$&half fall=1
  meas tran n_rise trig v(data1) val=$&half rise=1 targ v(ln1) val=$&half rise=1
  meas tran n_fall trig v(data1) val=$&half rise=1 targ v(ln1) val=$&half fall=1
  let whole = 1
  if p_rise < 0 | p_fall < 0 | n_rise < 0 | n_fall < 0
    let whole = 0
  end
  if visit < 3 & whole = 1
    let spacing_miss = abs(n_rise - p_rise - spacing_target)
    if spacing_miss < spacing_error
      let spacing_error = spacing_miss
      let spacing_pick = spacing_code
    end
  end
  if visit >= 3 & whole = 1
    if visit < 7
      let width_miss = abs(p_fall - p_rise - width_target)
      if abs(n_fall - n_rise - width_target) > width_miss
        let width_miss = abs(n_fall - n_rise - width_target)
      end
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

* Run on the picked codes, with the output devices' gates
alter vg0 dc = width_code % 2
alter vg1 dc = floor(width_code / 2) % 2
alter vg2 dc = floor(width_code / 4) % 2
alter vg3 dc = floor(width_code / 8) % 2
alter vg4 dc = floor(width_code / 16) % 2
alter vs0 dc = spacing_code % 2
alter vs1 dc = floor(spacing_code / 2) % 2
alter vs2 dc = floor(spacing_code / 4) % 2
alter vs3 dc = floor(spacing_code / 8) % 2
tran 1p 1250p 0 5p
wrdata picked_wave.txt v(data1) v(lp1) v(ln1) v(gp) v(gn)

* Fire the second strobe 5 ns after the first
tran 1p 6100p 0 5p
wrdata history_wave.txt v(data1) v(lp1) v(ln1)
.endc

.end
