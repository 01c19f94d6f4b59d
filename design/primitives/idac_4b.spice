* 4-bit binary NMOS current DAC: bit k has 2^k unit sources of 1/0.5 um, each behind
* its own 0.5/0.13 um switch on bk; one diode-connected unit takes the reference on bias,
* and a dummy unit stands at each end
.subckt idac_4b out bias b0 b1 b2 b3 vss
XREF bias bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XU0_1 u0_1 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS0_1 out b0 u0_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU1_1 u1_1 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS1_1 out b1 u1_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU1_2 u1_2 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS1_2 out b1 u1_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_1 u2_1 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS2_1 out b2 u2_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_2 u2_2 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS2_2 out b2 u2_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_3 u2_3 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS2_3 out b2 u2_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_4 u2_4 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS2_4 out b2 u2_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_1 u3_1 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS3_1 out b3 u3_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_2 u3_2 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS3_2 out b3 u3_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_3 u3_3 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS3_3 out b3 u3_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_4 u3_4 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS3_4 out b3 u3_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_5 u3_5 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS3_5 out b3 u3_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_6 u3_6 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS3_6 out b3 u3_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_7 u3_7 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS3_7 out b3 u3_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_8 u3_8 bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XS3_8 out b3 u3_8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1 vss vss vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XD2 vss vss vss vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends
