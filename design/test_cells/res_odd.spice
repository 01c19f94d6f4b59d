* rppd test cell: three 1 x 10 um segments in series from a to b, the far end of the last one on a riser, into an NMOS diode on b
.subckt res_odd a b vss
XR1 a n1 vss rppd w=1u l=10u
XR2 n1 n2 vss rppd w=1u l=10u
XR3 n2 b vss rppd w=1u l=10u
XMD b b vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends
