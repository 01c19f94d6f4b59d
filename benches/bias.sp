** bias_ref: trim reach and drift of the code-8 delay with the trim held, and the start-up
* bias_ref drives a delay_line at code 8 through an ideal follower, which stands in for the wake
* buffer. The deck searches the trim code at the run's own temperature and supply, holds it over
* -20 to 85 C and 1.14 to 1.26 V, and then starts the reference from pd and from a supply ramp.

* Supply: a fixed source and a ramp source in series, the ramp at 0 V until the ramp run
vsup vsup 0 {vdd}
vramp vdd vsup pwl(0 0 1 0)
vss vss 0 0
vpd npd 0 pwl(0 0 1 0)
bpd pd vss v = v(npd) * v(vdd)

* Trim code bt, bits of unit swing held at the supply
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
vk4 k4 0 0
bbt0 bt0 vss v = v(k0) * v(vdd)
bbt1 bt1 vss v = v(k1) * v(vdd)
bbt2 bt2 vss v = v(k2) * v(vdd)
bbt3 bt3 vss v = v(k3) * v(vdd)
bbt4 bt4 vss v = v(k4) * v(vdd)

* Reference on its own ammeter, and the follower onto vbn
vmeter vdd vref_supply 0
xbias bt0 bt1 bt2 bt3 bt4 pd vref vref_supply vss bias_ref
evbn vbn vss vref vss 1

* One 2.5 ns strobe with 20 ps edges, scaled to the supply
vin nin 0 pwl(0 0 20p 0 40p 1 2520p 1 2540p 0)
bin in vss v = v(nin) * v(vdd)

* Line at code 8, loaded as in the delay bench
bc3 c3 vss v = v(vdd)
xline in out vss vss vss c3 pd vbn vdd vss delay_line
cload out vss 3f

* Delay target of the trim step, a constant vector named delay_target
.include $ROOT/design/uwb_tx/target.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

let target = delay_target
let supply = @vsup[dc]
let half = supply / 2
echo "target $&target"

* Keep every loop vector in the constant plot, where each tran can still see it
let code = 0
let low = 0
let high = 31
let delay = 0
let best = -1
let error = 1
let miss = 0
let trial = 0
let fresh = 0
let index = 0
let point = 0
let current = 0
let temperature = 0
let ramp = 0
let rounds = 0
let start = 0
let tried = vector(32) * 0
let temps = vector(3)
let supplies = vector(3)
let temps[0] = -20
let temps[1] = 27
let temps[2] = 85
let supplies[0] = 1.14
let supplies[1] = 1.2
let supplies[2] = 1.26

* Halve the codes, because the delay falls as the code rises
while low < high
  let code = floor((low + high) / 2)
  alter vk0 dc = code % 2
  alter vk1 dc = floor(code / 2) % 2
  alter vk2 dc = floor(code / 4) % 2
  alter vk3 dc = floor(code / 8) % 2
  alter vk4 dc = floor(code / 16) % 2
  tran 1p 450p 0 8p
  meas tran delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  echo "trial $&code $&delay"
  let tried[code] = 1
  let miss = abs(delay / target - 1)
  if miss < error
    let error = miss
    let best = code
  end
  if delay > target
    let low = code + 1
  else
    let high = code
  end
end

* Try both neighbours of the nearest code until both are tried, because the nearest can move
let rounds = 0
while rounds < 4
  let start = best
  let trial = best - 1
  while trial <= best + 1
    let fresh = 0
    if trial >= 0 & trial <= 31
      let fresh = 1 - tried[trial]
    end
    if fresh = 1
      alter vk0 dc = trial % 2
      alter vk1 dc = floor(trial / 2) % 2
      alter vk2 dc = floor(trial / 4) % 2
      alter vk3 dc = floor(trial / 8) % 2
      alter vk4 dc = floor(trial / 16) % 2
      tran 1p 450p 0 8p
      meas tran delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
      echo "trial $&trial $&delay"
      let tried[trial] = 1
      let miss = abs(delay / target - 1)
      if miss < error
        let error = miss
        let best = trial
      end
    end
    let trial = trial + 1
  end
  if best = start
    break
  end
  let rounds = rounds + 1
end
let code = best
echo "chosen $&code"
alter vk0 dc = code % 2
alter vk1 dc = floor(code / 2) % 2
alter vk2 dc = floor(code / 4) % 2
alter vk3 dc = floor(code / 8) % 2
alter vk4 dc = floor(code / 16) % 2

* Supply current of the reference on the chosen code
op
let current = i(vmeter)
echo "current $&current"

* Start from pd falling at 20 ns on a settled supply
alter @vpd[pwl] = [ 0 1 20n 1 20.1n 0 ]
tran 0.2n 600n 0 1n
wrdata startup_wave.txt v(pd) v(vref)
alter @vpd[pwl] = [ 0 0 1 0 ]

* Start from a supply ramp of 1 us with pd low
let ramp = -supply
alter @vramp[pwl] = [ 0 $&ramp 1u 0 ]
tran 1n 2u 0 2n
wrdata ramp_wave.txt v(vdd) v(vref)
alter @vramp[pwl] = [ 0 0 1 0 ]

* Hold the code over every temperature and supply
let index = 0
while index < 3
  let point = 0
  while point < 3
    let temperature = temps[index]
    let supply = supplies[point]
    let half = supply / 2
    option temp = $&temperature
    alter vsup dc = $&supply
    tran 1p 450p 0 8p
    meas tran delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
    echo "held $&temperature $&supply $&delay"
    let point = point + 1
  end
  let index = index + 1
end
.endc

.end
