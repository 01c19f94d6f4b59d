** delay_fixed: fixed edge delays T and 2T on the delay-line bias
* Two edge stages of the delay line's kind on a base source alone; t1 carries T and t2 carries 2T.
* The falling edge of in resets both stages. Sizes follow design/uwb_tx/sizes.toml.

.subckt delay_fixed in t1 t2 pd vbn vdd vss

* power-down inverter
XMPN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPP pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* base of 68 unit fingers on vbn, in two halves
XMB0 ndac vbn vss vss sg13_lv_nmos w=68u l=2u ng=34
XMB1 ndac vbn vss vss sg13_lv_nmos w=68u l=2u ng=34

* power-down switch, and the pull-up that turns the PMOS mirror off
XMOFF vp pdb ndac vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPU vp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* PMOS mirror of gain 2 into the NMOS diode, and the pull-down that turns the starve devices off
XMPD vp vp vdd vdd sg13_lv_pmos w=4u l=4u ng=2
XMPC vn vp vdd vdd sg13_lv_pmos w=8u l=4u ng=4
XMND vn vn vss vss sg13_lv_nmos w=4u l=2u ng=4
XMNPD vn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* gate capacitor on vn, so that the first stage's edge does not move the second stage's current
XMVC vss vn vss vss sg13_lv_nmos w=20u l=6u ng=10

* first edge stage, to t1
XMSP0 y0 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSW0 y0 in s0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMST0 s0 vn vss vss sg13_lv_nmos w=4u l=2u ng=4
XMRP0 t1 y0 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
XMRN0 t1 y0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

* second edge stage, to t2
XMSP1 y1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSW1 y1 t1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMST1 s1 vn vss vss sg13_lv_nmos w=5u l=2u ng=5
XMRP1 t2 y1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
XMRN1 t2 y1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

.ends delay_fixed
