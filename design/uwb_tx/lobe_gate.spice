** lobe_gate: one lobe of the pulse generator, its width set by the code pgc
* A buffer sharpens the edge a into e. One unstarved inverter, its NMOS long for matching,
* discharges na from the supply into the switched capacitors of pgc, and the lobe is e AND na: it
* rises with e and falls once na crosses the NAND. A set code bit grounds the channel side of its
* capacitors, so the width rises with the code; a clear bit holds that side at the supply.
* Sizes follow design/uwb_tx/sizes.toml.

.subckt lobe_gate a lobe pgc0 pgc1 pgc2 pgc3 pgc4 vdd vss

* buffer of the edge
XMBN0 ab a vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMBP0 ab a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XMBN1 e ab vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XMBP1 e ab vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5

* ramp inverter
XMAN na e vss vss sg13_lv_nmos w=6.5u l=0.5u ng=4
XMAP na e vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* base capacitor, and bit k of 2^k unit capacitors on its own node
XMCB vss na vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XMK0 k0 na k0 vss sg13_lv_nmos w=1.4u l=0.3u ng=1
XMK1 k1 na k1 vss sg13_lv_nmos w=2.8u l=0.3u ng=2
XMK2 k2 na k2 vss sg13_lv_nmos w=5.6u l=0.3u ng=4
XMK3 k3 na k3 vss sg13_lv_nmos w=11.2u l=0.3u ng=8
XMK4 k4 na k4 vss sg13_lv_nmos w=22.4u l=0.3u ng=16

* code inverters, each as strong per capacitor as the others
XMIN0 k0 pgc0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP0 k0 pgc0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIN1 k1 pgc1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMIP1 k1 pgc1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN2 k2 pgc2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMIP2 k2 pgc2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMIN3 k3 pgc3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMIP3 k3 pgc3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMIN4 k4 pgc4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMIP4 k4 pgc4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2

* NAND of e and na, and the output inverter
XMNA lb e m vss sg13_lv_nmos w=6u l=0.13u ng=3
XMNB m na vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XMPA lb e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPB lb na vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMON lobe lb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMOP lobe lb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

.ends lobe_gate
