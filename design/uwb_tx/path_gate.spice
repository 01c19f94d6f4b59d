** path_gate: enable of one path, the AND of the strobe and the path's enable

.subckt path_gate a en y vdd vss
XMPA nd a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPB nd en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNA nd a m vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNB m en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPO y nd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNO y nd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends path_gate
