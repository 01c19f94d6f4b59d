** edge_buffer: two inverters that sharpen DL4's edge for the PMOS lobe's gate and for DL5
* Sizes follow design/uwb_tx/sizes.toml.

.subckt edge_buffer a e vdd vss
XMHN0 ab a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMHP0 ab a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMHN1 e ab vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMHP1 e ab vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends edge_buffer
