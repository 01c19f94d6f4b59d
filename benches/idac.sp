** idac_4b: output current of the 4-bit current DAC at each of the 16 codes
* A 10 uA reference runs the 1/0.5 um unit at the current density of the mirror's unit, about
* 0.2 V above threshold at mos_tt. The output is held at half the supply, as a cascode or a
* load above the DAC would hold it.

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd bias 10u
vout out vss {0.5*vdd}

* Bit sources of unit swing, scaled to the supply because the control block cannot read the
* supply parameter
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
eb0 b0 vss k0 0 {vdd}
eb1 b1 vss k1 0 {vdd}
eb2 b2 vss k2 0 {vdd}
eb3 b3 vss k3 0 {vdd}
xdut out bias b0 b1 b2 b3 vss idac_4b

.control
set num_threads=1
let code = 0

* Step through the codes, printing each output current into out
while code < 16
  alter vk0 dc = code % 2
  alter vk1 dc = floor(code / 2) % 2
  alter vk2 dc = floor(code / 4) % 2
  alter vk3 dc = floor(code / 8) % 2
  op
  let current = -i(vout) * 1e6
  echo "code $&code"
  print current
  let code = code + 1
end
.endc

.end
