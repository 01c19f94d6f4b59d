** pulse_gen and delay_fixed: standing current with every code at 8
* Each cell has a supply of its own; the reference branch has a third.

vref vddr 0 {vdd}
vpg vddp 0 {vdd}
vfx vddf 0 {vdd}
vss vss 0 0
iref vddr vbn 2.5632u
xref vbn vbn vss vss sg13_lv_nmos w=32u l=2u ng=16 mm_ok=0
vpd pd 0 0
vin in 0 0
vhi hi 0 {vdd}
xpg in lp ln vss vss vss hi vss vss vss hi vss vss vss hi vss pd vbn vddp vss pulse_gen
xfx in t1 t2 pd vbn vddf vss delay_fixed

.control
set num_threads=1
op
let pulse_gen_ua = -i(vpg) * 1e6
let delay_fixed_ua = -i(vfx) * 1e6
echo "pulse_gen_ua = $&pulse_gen_ua"
echo "delay_fixed_ua = $&delay_fixed_ua"
.endc

.end
