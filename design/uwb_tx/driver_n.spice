** driver_n: gate driver of the output NMOS
* Two inverters, so the combined NMOS lobe drives the gate high. Its first stage is
* driver_p's, so both combiners see the same load.

.subckt driver_n a y vdd vss
XMP1 y1 a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN1 y1 a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2 y y1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN2 y y1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends driver_n
