** driver_p: gate driver of the output PMOS
* Three inverters, so the combined PMOS lobe pulls the gate low.

.subckt driver_p a y vdd vss
XMP1 y1 a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN1 y1 a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2 y2 y1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN2 y2 y1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP3 y y2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN3 y y2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends driver_p
