** lobe_replica: the fixed part of DL5 in the PMOS lobe's path
* DL5's stage with its starve device held on, so DL5's delay less this one is its starved part.
* Sizes follow design/uwb_tx/sizes.toml.

.subckt lobe_replica a out vdd vss
XMXSP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMXSW y a s vss sg13_lv_nmos w=2u l=0.13u ng=1
XMXST s vdd vss vss sg13_lv_nmos w=3u l=2u ng=3
XMXRP out y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMXRN out y vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends lobe_replica
