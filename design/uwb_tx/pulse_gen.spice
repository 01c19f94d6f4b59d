** pulse_gen: PMOS lobe and NMOS lobe of one mono-cycle from one edge
* DL4 places the PMOS lobe. DL5 takes DL4's edge and places the NMOS lobe D after it, so DL4's
* own spread moves both lobes together. The PMOS lobe takes DL4's edge through a replica of DL5's
* stage, so D is DL5's starved part alone. Each lobe is a gate and a width line on pgc.

.include delay_line.spice
.include width_line.spice
.include delay_lobe.spice
.include lobe_gate.spice
.include lobe_replica.spice

.subckt pulse_gen in lp ln c4_0 c4_1 c4_2 c4_3 c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pd vbn vdd vss

* PMOS lobe
XDL4 in a4 c4_0 c4_1 c4_2 c4_3 pd vbn vdd vss delay_line
XXP a4 x4 vdd vss lobe_replica
XGP x4 e4 w4b lp vdd vss lobe_gate
XWP e4 w4b pgc0 pgc1 pgc2 pgc3 pd vbn vdd vss width_line

* NMOS lobe
XDL5 a4 a5 c5_0 c5_1 c5_2 c5_3 pd vbn vdd vss delay_lobe
XGN a5 e5 w5b ln vdd vss lobe_gate
XWN e5 w5b pgc0 pgc1 pgc2 pgc3 pd vbn vdd vss width_line

.ends pulse_gen
