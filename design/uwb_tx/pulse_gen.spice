** pulse_gen: PMOS lobe and NMOS lobe of one mono-cycle from one edge
* DL4 places the PMOS lobe. A buffer sharpens DL4's edge for the PMOS lobe's gate and for DL5,
* which places the NMOS lobe D after it. Each lobe is a gate whose width is set by pgc.

.include delay_line.spice
.include edge_buffer.spice
.include delay_lobe.spice
.include lobe_bias.spice
.include lobe_gate.spice

.subckt pulse_gen in lp ln c4_0 c4_1 c4_2 c4_3 c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pgc4 pd vbn vdd vss

* PMOS lobe
XDL4 in a4 c4_0 c4_1 c4_2 c4_3 pd vbn vdd vss delay_line
XEB a4 e4 vdd vss edge_buffer
XGP e4 lp pgc0 pgc1 pgc2 pgc3 pgc4 vdd vss lobe_gate

* NMOS lobe, and the bias of DL5
XBI vbn vn vc vcas pd vdd vss lobe_bias
XDL5 e4 a5 c5_0 c5_1 c5_2 c5_3 vn vc vcas vdd vss delay_lobe
XGN a5 ln pgc0 pgc1 pgc2 pgc3 pgc4 vdd vss lobe_gate

.ends pulse_gen
