** lobe_gate: one lobe of the pulse generator from an edge and its width-delayed copy
* The edge a is buffered to e, which drives the width line outside and the replica stage here.
* The width line returns its edge inverted on wb. The lobe is e AND r AND wb: it rises with the
* replica's edge r and falls with wb, and e in the AND ends it at once when the strobe falls.
* Sizes follow design/uwb_tx/sizes.toml.

.subckt lobe_gate a e wb lobe vdd vss

* buffer of the edge
XMBN0 m a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMBP0 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMBN1 e m vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMBP1 e m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1

* replica of the width line's stage, its starve device held on
XMRSP ry e vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMRSW ry e rs vss sg13_lv_nmos w=2u l=0.13u ng=1
XMRST rs vdd vss vss sg13_lv_nmos w=3u l=2u ng=3
XMRRP r ry vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMRRN r ry vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* NAND3 of e, r and wb, and the output inverter
XMNA nd e n1 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNB n1 r n2 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNC n2 wb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPA nd e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPB nd r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPC nd wb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMON lobe nd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMOP lobe nd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

.ends lobe_gate
