** tx_core: supply current at rest with every code at 8 and every path enabled
* The reference branch has a supply of its own, so the core's current is read alone.

.include $ROOT/design/uwb_tx/tx_core.spice

vdd vdd 0 {vdd}
vrf vddr 0 {vdd}
vss vss 0 0
iref vddr vbn 2.5632u
xref vbn vbn vss vss sg13_lv_nmos w=32u l=2u ng=16 mm_ok=0
vpd pd 0 0
vdata data 0 0
vhi hi 0 {vdd}
xcore data hi hi hi vss vss vss hi vss vss vss hi vss vss vss hi vss vss vss hi vss vss vss hi
+ vss vss vss hi vss pd vbn out vdd vss tx_core
lbw out load 8n
rload load 0 50

.control
set num_threads=1
op
let core_ua = -i(vdd) * 1e6
let x_v = v(xcore.x)
echo "core_ua = $&core_ua"
echo "x_v = $&x_v"
.endc

.end
