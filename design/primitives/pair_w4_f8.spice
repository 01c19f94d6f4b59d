* NMOS differential pair: eight fingers of 4/0.3 um on each side, common tail
.subckt pair_w4_f8 da db ga gb tail vss
XA1 da ga tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XA2 da ga tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XA3 da ga tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XA4 da ga tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XA5 da ga tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XA6 da ga tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XA7 da ga tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XA8 da ga tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XB1 db gb tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XB2 db gb tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XB3 db gb tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XB4 db gb tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XB5 db gb tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XB6 db gb tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XB7 db gb tail vss sg13_lv_nmos w=4u l=0.3u ng=1
XB8 db gb tail vss sg13_lv_nmos w=4u l=0.3u ng=1
.ends
