** delay_line: current-starved delay line with a 4-bit code
* Delay rises with code: a set code bit switches its unit sources off.
* Sizes follow design/uwb_tx/sizes.toml; tests/test_schematic_sizes.py holds them equal.

.subckt delay_line in out c0 c1 c2 c3 pd vbn vdd vss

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

* binary DAC: unit sources on vbn, each behind a switch gated by its inverted bit
XMS0_0 s0_0 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW0_0 ndac cb0 s0_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1_0 s1_0 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW1_0 ndac cb1 s1_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1_1 s1_1 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW1_1 ndac cb1 s1_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2_0 s2_0 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW2_0 ndac cb2 s2_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2_1 s2_1 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW2_1 ndac cb2 s2_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2_2 s2_2 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW2_2 ndac cb2 s2_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2_3 s2_3 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW2_3 ndac cb2 s2_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3_0 s3_0 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW3_0 ndac cb3 s3_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3_1 s3_1 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW3_1 ndac cb3 s3_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3_2 s3_2 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW3_2 ndac cb3 s3_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3_3 s3_3 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW3_3 ndac cb3 s3_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3_4 s3_4 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW3_4 ndac cb3 s3_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3_5 s3_5 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW3_5 ndac cb3 s3_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3_6 s3_6 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW3_6 ndac cb3 s3_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3_7 s3_7 vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMW3_7 ndac cb3 s3_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* always-on base, twelve units
XMB0 ndac vbn vss vss sg13_lv_nmos w=2u l=2u ng=1
XMB1 ndac vbn vss vss sg13_lv_nmos w=2u l=2u ng=1
XMB2 ndac vbn vss vss sg13_lv_nmos w=2u l=2u ng=1

* power-down switch in the DAC current, and pulls that turn the starving devices off
XMOFF vp pdb ndac vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPU vp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD vn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* mirrors to the starving gates vp and vn, with decoupling
XMPDI vp vp vdd vdd sg13_lv_pmos w=9.5u l=0.3u ng=1
XMPCO vn vp vdd vdd sg13_lv_pmos w=9.5u l=0.3u ng=1
XMNDI vn vn vss vss sg13_lv_nmos w=3.2u l=0.3u ng=1
XMCAPP vdd vp vdd vdd sg13_lv_pmos w=4u l=4u ng=1
XMCAPN vss vn vss vss sg13_lv_nmos w=4u l=4u ng=1

* starved stage 1 and its restoring inverter
XMSP1 sa1 vp vdd vdd sg13_lv_pmos w=7.6u l=0.3u ng=1
XMIP1 y1 in sa1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMIN1 y1 in sb1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMSN1 sb1 vn vss vss sg13_lv_nmos w=3.2u l=0.3u ng=1
XMRP1 x2 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMRN1 x2 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* starved stage 2 and the output inverter
XMSP2 sa2 vp vdd vdd sg13_lv_pmos w=7.6u l=0.3u ng=1
XMIP2 y2 x2 sa2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMIN2 y2 x2 sb2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMSN2 sb2 vn vss vss sg13_lv_nmos w=3.2u l=0.3u ng=1
XMRP2 out y2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMRN2 out y2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

.ends delay_line
