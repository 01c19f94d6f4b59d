* rppd test cell: a 0.5 x 20 um divider of five segments from vdd to a mirror input, tapped at tap, between
* two shorted dummies; a PMOS on tap into the mirror output, loaded by two 1 x 5 um segments to ground
.subckt res_mix tap out vdd vss
XRDL vss vss vss rppd w=0.5u l=20u
XR1 vdd d1 vss rppd w=0.5u l=20u
XR2 d1 tap vss rppd w=0.5u l=20u
XR3 tap d3 vss rppd w=0.5u l=20u
XR4 d3 d4 vss rppd w=0.5u l=20u
XR5 d4 mirror_in vss rppd w=0.5u l=20u
XRDR vss vss vss rppd w=0.5u l=20u
XMA mirror_in mirror_in vss vss sg13_lv_nmos w=2u l=1u ng=1
XMB out mirror_in vss vss sg13_lv_nmos w=2u l=1u ng=1
XMP out tap vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XRL1 out load vss rppd w=1u l=5u
XRL2 load vss vss rppd w=1u l=5u
.ends
