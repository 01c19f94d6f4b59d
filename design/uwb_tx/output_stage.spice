** output_stage: output PMOS and NMOS on node x, and C_ps from x to the pad node out
* The supplies of this cell feed the two output devices alone, so a testbench can read their
* currents on its own supply pins. C_ps is a cap_cmim with MIM on Metal5 under TopMetal1.

.subckt output_stage gp gn x out vdd vss wp=4u wn=2u cw=11.5u cl=11.5u
XMP x gp vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMN x gn vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XCPS x out cap_cmim w={cw} l={cl}
.ends output_stage
