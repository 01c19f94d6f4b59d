** delay_lobe: line DL5 of the pulse generator, which places the NMOS lobe D after the PMOS lobe
* A source DAC on vn under a cascode on vcas always draws from y. The reset PMOS holds y near the
* supply while in is low, so the ramp starts with no charge step, and once y has fallen to the
* clamp level the clamp on vc takes the current, so the source never leaves saturation. The sense
* inverter's output is the edge of the NMOS lobe. A set code bit switches its unit sources off,
* so D rises with the code. Sizes follow design/uwb_tx/sizes.toml.

.subckt delay_lobe in out c0 c1 c2 c3 vn vc vcas vdd vss

* reset, cascode and clamp on the ramp node, and the sense inverter
XMRS y in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMCS y vcas t vss sg13_lv_nmos w=8u l=0.13u ng=2
XMCL vdd vc y vss sg13_lv_nmos w=4u l=0.13u ng=2
XMSN out y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMSP out y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* code inverters
XMCN0 cb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCP0 cb0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCN1 cb1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCP1 cb1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCN2 cb2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCP2 cb2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCN3 cb3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCP3 cb3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* source DAC on vn: bit k of 2^k unit fingers behind a switch on its inverted bit, and the base
XMDU0 u0 vn vss vss sg13_lv_nmos w=2u l=1u ng=1
XMDW0 t cb0 u0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDU1 u1 vn vss vss sg13_lv_nmos w=4u l=1u ng=2
XMDW1 t cb1 u1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDU2 u2 vn vss vss sg13_lv_nmos w=8u l=1u ng=4
XMDW2 t cb2 u2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDU3 u3 vn vss vss sg13_lv_nmos w=16u l=1u ng=8
XMDW3 t cb3 u3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDB t vn vss vss sg13_lv_nmos w=80u l=1u ng=40

.ends delay_lobe
