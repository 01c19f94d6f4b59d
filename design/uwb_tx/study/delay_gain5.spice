** delay_gain5: candidate D1 of the lobe study, delay_line with a PMOS copy of gain 5
* A set code bit switches its unit sources off, so the delay of the rising edge rises with code.
* The falling edge of in resets the stage.

.subckt delay_gain5 in out c0 c1 c2 c3 pd vbn vdd vss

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

* always-on base of 64 unit fingers, in two halves
XMB0 ndac vbn vss vss sg13_lv_nmos w=64u l=2u ng=32
XMB1 ndac vbn vss vss sg13_lv_nmos w=64u l=2u ng=32

* power-down switch, and the pull-up that turns the PMOS mirror off
XMOFF vp pdb ndac vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPU vp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* PMOS mirror of gain 5 into the NMOS diode, and the pull-down that turns the starve device off
XMPD vp vp vdd vdd sg13_lv_pmos w=4u l=4u ng=2
XMPC vn vp vdd vdd sg13_lv_pmos w=20u l=4u ng=10
XMND vn vn vss vss sg13_lv_nmos w=4u l=2u ng=4
XMNPD vn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* edge stage: reset PMOS, switch over the starve device, restoring inverter
XMSP0 y0 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSW0 y0 in s0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMST0 s0 vn vss vss sg13_lv_nmos w=3u l=2u ng=3
XMRP0 out y0 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
XMRN0 out y0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

.ends delay_gain5
