** lobe_bias: bias of the pulse generator's line DL5, from the delay-line bias vbn
* Units on vbn feed a PMOS mirror, whose copies feed the source diode vn under the clamp diode vc
* and the cascode diode vcas. pd cuts the units' current, turns the mirror off and pulls every
* output to ground. The clamp diode is wide (6/0.5 um), so vc stays low enough for the PMOS copy
* to stay in saturation at mos_ss, -20 C and 1.14 V; with 1.5/0.5 um it left 0.09 V there and D
* came out 60 ps long. Sizes follow design/uwb_tx/sizes.toml.

.subckt lobe_bias vbn vn vc vcas pd vdd vss

* power-down inverter
XMPN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPP pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* 64 unit fingers on vbn, in two halves, behind the power-down switch
XMU0 ndac vbn vss vss sg13_lv_nmos w=64u l=2u ng=32
XMU1 ndac vbn vss vss sg13_lv_nmos w=64u l=2u ng=32
XMOFF vp pdb ndac vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPU vp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* PMOS mirror and its copies
XMPD vp vp vdd vdd sg13_lv_pmos w=16u l=4u ng=8
XMPC vc vp vdd vdd sg13_lv_pmos w=36u l=4u ng=18
XMPK vcas vp vdd vdd sg13_lv_pmos w=4u l=4u ng=2

* clamp diode over the source diode, and the cascode diode
XMCA vc vc vn vss sg13_lv_nmos w=6u l=0.5u ng=1
XMND vn vn vss vss sg13_lv_nmos w=8u l=1u ng=4
XMKD vcas vcas vss vss sg13_lv_nmos w=0.3u l=7u ng=1

* power-down pulls and the decoupling of vc and vcas
XMNPD vn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCPD vc pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMKPD vcas pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDC vss vc vss vss sg13_lv_nmos w=4u l=4u ng=1
XMDK vss vcas vss vss sg13_lv_nmos w=4u l=4u ng=1

.ends lobe_bias
