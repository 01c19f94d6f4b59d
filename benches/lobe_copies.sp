** pulse_gen: three copies T apart on the codes of the first copy, for their matching
* The reference current, the width code and the D code are those that the lobe bench's mos_tt run
* picks (signoff run signoff/uwb_tx.toml, width_code and d_code), because the tuning sets them
* once for every copy of a part. Each lobe drives one input inverter of the combiner, the load
* that each path sees there. A run is one short transient.

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd vbn 2.53958u
xref vbn vbn vss vss sg13_lv_nmos w=32u l=2u ng=16 mm_ok=0
vpd pd 0 0

* Codes of the mos_tt run: pgc = 10 and c5 = 10, set bits at the supply
vhi hi 0 {vdd}

* Strobes of unit swing scaled to the supply, each copy's T = 245 ps after the one before
vd1 nd1 0 pwl(0 0 20p 0 40p 1 2520p 1 2540p 0)
vd2 nd2 0 pwl(0 0 265p 0 285p 1 2765p 1 2785p 0)
vd3 nd3 0 pwl(0 0 510p 0 530p 1 3010p 1 3030p 0)
edata1 data1 vss nd1 0 {vdd}
edata2 data2 vss nd2 0 {vdd}
edata3 data3 vss nd3 0 {vdd}

* Three copies, c4 held at 8
xpg1 data1 lp1 ln1 vss vss vss hi vss hi vss hi vss hi vss hi vss pd vbn vdd vss pulse_gen
xpg2 data2 lp2 ln2 vss vss vss hi vss hi vss hi vss hi vss hi vss pd vbn vdd vss pulse_gen
xpg3 data3 lp3 ln3 vss vss vss hi vss hi vss hi vss hi vss hi vss pd vbn vdd vss pulse_gen

* One combiner input inverter on each lobe, as in design/uwb_tx/combiner.spice
xmp1 bp1 lp1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmn1 bp1 lp1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp2 bp2 lp2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmn2 bp2 lp2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp3 bp3 lp3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmn3 bp3 lp3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp4 bn1 ln1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmn4 bn1 ln1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp5 bn2 ln2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmn5 bn2 ln2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp6 bn3 ln3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmn6 bn3 ln3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "codes 10 10"
tran 1p 1450p 0 5p
wrdata copies_wave.txt v(data1) v(data2) v(data3) v(lp1) v(ln1) v(lp2) v(ln2) v(lp3) v(ln3)
.endc

.end
