** tx_paths: the three paths and the combiners of uwb_tx
* delay_line, delay_fixed and pulse_gen come from the netlist that includes this file, so a
* testbench can give their extracted views. The strobe enters every path through a path gate,
* and the fixed offsets T and 2T sit ahead of DL2 and DL3. All three pulse generators take
* c4, c5 and pgc. The combined PMOS lobe is op and the combined NMOS lobe is on.

.include combiner.spice
.include path_gate.spice

.subckt tx_paths data e1 e2 e3 c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 c3_0 c3_1 c3_2 c3_3
+ c4_0 c4_1 c4_2 c4_3 c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pgc4 pd vbn op on vdd vss

* fixed offsets T and 2T
XFX data t1 t2 pd vbn vdd vss delay_fixed

* path enables
XE1 data e1 d1 vdd vss path_gate
XE2 t1 e2 d2 vdd vss path_gate
XE3 t2 e3 d3 vdd vss path_gate

* coded lines DL1 to DL3
XDL1 d1 a1 c1_0 c1_1 c1_2 c1_3 pd vbn vdd vss delay_line
XDL2 d2 a2 c2_0 c2_1 c2_2 c2_3 pd vbn vdd vss delay_line
XDL3 d3 a3 c3_0 c3_1 c3_2 c3_3 pd vbn vdd vss delay_line

* pulse generators
XPG1 a1 lp1 ln1 c4_0 c4_1 c4_2 c4_3 c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pgc4 pd vbn vdd vss pulse_gen
XPG2 a2 lp2 ln2 c4_0 c4_1 c4_2 c4_3 c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pgc4 pd vbn vdd vss pulse_gen
XPG3 a3 lp3 ln3 c4_0 c4_1 c4_2 c4_3 c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pgc4 pd vbn vdd vss pulse_gen

* combiners
XORP lp1 lp2 lp3 op vdd vss combiner
XORN ln1 ln2 ln3 on vdd vss combiner

.ends tx_paths
