** mid_bias: rppd divider that rests node x at half the supply, off in power-down
* Two 5 kohm arms draw 0.12 mA while pd is low. The switches sit at the rails, so in
* power-down x is left to the output devices, which are off.

.subckt mid_bias x pd vdd vss

* power-down inverter
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* rail switches
XMSP top pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMSN bot pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* divider arms
XRT top x vss rppd w=0.5u l=9.3u
XRB x bot vss rppd w=0.5u l=9.3u
.ends mid_bias
