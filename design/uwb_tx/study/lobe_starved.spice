** lobe_starved: lean starved width stage, candidate W1 of the lobe study
* The stage node y is reset high while e is low, so the restoring inverter's output r rises once the
* starved ramp crosses it. The gate is therefore a NOR of the buffer's inverted edge ab and r, which
* the restoring inverter drives directly. A set code bit switches its unit sources off, so the width
* rises with the code. Sizes were set for about 100 ps at code 8 at mos_tt, not optimised.

.subckt lobe_starved a lobe c0 c1 c2 c3 pd vbn vdd vss

* buffer of the edge
XMBN0 ab a vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMBP0 ab a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XMBN1 e ab vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMBP1 e ab vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3

* code and power-down inverters
XMCN0 cb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCP0 cb0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCN1 cb1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCP1 cb1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCN2 cb2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCP2 cb2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCN3 cb3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCP3 cb3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPP pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* binary DAC on vbn, bit k of 2^k unit fingers behind a switch on its inverted bit
XMU0 u0 vbn vss vss sg13_lv_nmos w=2u l=2u ng=1
XMW0 ndac cb0 u0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMU1 u1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XMW1 ndac cb1 u1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMU2 u2 vbn vss vss sg13_lv_nmos w=8u l=2u ng=4
XMW2 ndac cb2 u2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMU3 u3 vbn vss vss sg13_lv_nmos w=16u l=2u ng=8
XMW3 ndac cb3 u3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* always-on base of 24 unit fingers
XMB0 ndac vbn vss vss sg13_lv_nmos w=48u l=2u ng=24

* power-down switch, and the pull-up that turns the PMOS mirror off
XMOFF vp pdb ndac vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPU vp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* PMOS mirror of gain 2 into the NMOS diode, and the pull-down that turns the starve device off
XMPD vp vp vdd vdd sg13_lv_pmos w=4u l=4u ng=2
XMPC vn vp vdd vdd sg13_lv_pmos w=8u l=4u ng=4
XMND vn vn vss vss sg13_lv_nmos w=2u l=1u ng=2
XMNPD vn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* edge stage: reset PMOS, switch over the starve device of 7 diode fingers, restoring inverter
XMSP y e vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMSW y e s vss sg13_lv_nmos w=2u l=0.13u ng=1
XMST s vn vss vss sg13_lv_nmos w=14u l=1u ng=14
XMRP r y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMRN r y vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* NOR of ab and r
XMNA lobe ab vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNB lobe r vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPA lobe ab m vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMPB m r vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

.ends lobe_starved
