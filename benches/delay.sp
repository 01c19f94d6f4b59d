** delay_line: rising-edge delay by code after the trim step, and the history of the edge
* The reference branch stands in for the bias block: 16 unit fingers on vbn carry the ideal
* reference current (unit current and count from design/uwb_tx/sizes.toml). Every line of the
* block shares that reference, so its fingers take no mismatch here, and the spread of
* nominal_mid_ps over mismatch samples is the line's own.

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd vbn 2.5632u
xref vbn vbn vss vss sg13_lv_nmos w=32u l=2u ng=16 mm_ok=0
vpd pd 0 0

* One 2.5 ns strobe with 20 ps edges; sources of unit swing scaled to the supply, because
* the control block cannot read the supply parameter
vin nin 0 pwl(0 0 20p 0 40p 1 2520p 1 2540p 0)
ein in vss nin 0 {vdd}
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
ec0 c0 vss k0 0 {vdd}
ec1 c1 vss k1 0 {vdd}
ec2 c2 vss k2 0 {vdd}
ec3 c3 vss k3 0 {vdd}
xdut in out c0 c1 c2 c3 pd vbn vdd vss delay_line

* Load of the next stage's input
cload out vss 3f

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
let standing = 0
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

* Standing current of the line before the edge, less the reference branch
meas tran supply_current find i(vdd) at=10p
let standing = (-supply_current - nominal) * 1e6
echo "line_standing_ua = $&standing"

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

* Sweep the codes, each from its own operating point as a held code is
while code < 16
  alter vk0 dc = code % 2
  alter vk1 dc = floor(code / 2) % 2
  alter vk2 dc = floor(code / 4) % 2
  alter vk3 dc = floor(code / 8) % 2
  tran 1p 400p 0 8p
  wrdata delay_wave.txt v(in) v(out)
  let code = code + 1
end

* Strobes at rest and 5, 10 and 20 ns after the one before, code 8; the run ends once the
* last edge is in. The first strobe stays clear of the start of the run, where the solver's
* first steps move an edge by about 0.2 ps.
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 1
alter @vin[pwl] = [ 0 0 50p 0 70p 1 2550p 1 2570p 0 5050p 0 5070p 1 7550p 1 7570p 0 15050p 0 15070p 1 17550p 1 17570p 0 35050p 0 35070p 1 37550p 1 37570p 0 ]
tran 1p 35.65n 0 50p
wrdata history_wave.txt v(in) v(out)
.endc

.end
