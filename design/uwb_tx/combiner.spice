** combiner: OR of the three paths' lobes of one polarity
* Each input is inverted on its own, so a path's lobe sees one inverter load whatever the
* other paths do, and the NAND3 of the inverted lobes is their OR. Its stacked NMOS are
* 4.5 um, narrower than its 6 um PMOS: the later stages delay a lobe's leading edge more than
* its trailing edge, most at mos_ss, and a slower trailing edge here evens out the PMOS and
* NMOS lobes at the drivers (doc/pulse_gen.rst, lobe balance).

.subckt combiner a b c y vdd vss

* input inverters
XMPA ab a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNA ab a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPB bb b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNB bb b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPC cb c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNC cb c vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* NAND3
XMP1 y ab vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMP2 y bb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMP3 y cb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMN1 y ab m1 vss sg13_lv_nmos w=4.5u l=0.13u ng=1
XMN2 m1 bb m2 vss sg13_lv_nmos w=4.5u l=0.13u ng=1
XMN3 m2 cb vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1

.ends combiner
