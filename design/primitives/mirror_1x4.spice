* 1:4 NMOS current mirror: one input unit, four output units of 2/0.5 um, a dummy at each end
.subckt mirror_1x4 in out vss
XA1 in in vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XB1 out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XB2 out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XB3 out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XB4 out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XD1 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XD2 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends
