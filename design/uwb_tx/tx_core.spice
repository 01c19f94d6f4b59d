** tx_core: the paths, the drivers and the output stage of uwb_tx
* delay_line, delay_fixed and pulse_gen come from the netlist that includes this file.

.include tx_paths.spice
.include driver_p.spice
.include driver_n.spice
.include output_stage.spice
.include mid_bias.spice

.subckt tx_core data e1 e2 e3 c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 c3_0 c3_1 c3_2 c3_3
+ c4_0 c4_1 c4_2 c4_3 c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pgc4 pd vbn out vdd vss

* paths and combiners
XPATHS data e1 e2 e3 c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 c3_0 c3_1 c3_2 c3_3
+ c4_0 c4_1 c4_2 c4_3 c5_0 c5_1 c5_2 c5_3 pgc0 pgc1 pgc2 pgc3 pgc4 pd vbn op on vdd vss tx_paths

* drivers
XDRP op gp vdd vss driver_p
XDRN on gn vdd vss driver_n

* output stage, with x resting at half the supply and held stiff by a 1 pF shunt
XOUT gp gn x out vdd vss output_stage wp=2u wn=1u cw=9.78u cl=9.78u
XMID x pd vdd vss mid_bias
XCX x vss cap_cmim w=25.825u l=25.825u

.ends tx_core
