** bias_ref: delay reference, a Vgs/R loop less a share of a beta multiplier, with a 5-bit trim
* A set bit of bt adds its units, so the current rises and every delay falls with the code.
* Sizes follow design/uwb_tx/sizes.toml.

.subckt bias_ref bt0 bt1 bt2 bt3 bt4 pd vref vdd vss

* power-down inverter
XIPP pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XIPN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* CTAT loop, Vgs of M3 across RC
XP3 gq gq vdd vdd sg13_lv_pmos w=4u l=1u ng=8
XP4 y gq vdd vdd sg13_lv_pmos w=4u l=1u ng=8
XM3 y x vss vss sg13_lv_nmos w=2u l=1u ng=2
XM4 gq y x vss sg13_lv_nmos w=2u l=1u ng=2
XRC0 x rc1 vss rppd w=0.5u l=20u
XRC1 rc1 rc2 vss rppd w=0.5u l=20u
XRC2 rc2 rc3 vss rppd w=0.5u l=20u
XRC3 rc3 rc4 vss rppd w=0.5u l=20u
XRC4 rc4 rc5 vss rppd w=0.5u l=20u
XRC5 rc5 rc6 vss rppd w=0.5u l=20u
XRC6 rc6 rc7 vss rppd w=0.5u l=20u
XRC7 rc7 rc8 vss rppd w=0.5u l=20u
XRC8 rc8 rc9 vss rppd w=0.5u l=20u
XRC9 rc9 rc10 vss rppd w=0.5u l=20u
XRC10 rc10 rc11 vss rppd w=0.5u l=20u
XRC11 rc11 vss vss rppd w=0.5u l=20u

* CTAT start-up
* pd holds stc low, so the injector kicks y when pd falls; once the loop runs, its copy XSDC
* lifts stc and the injector draws nothing. A loop that stops with pd low restarts only after
* XSLC has leaked stc low, so pd must be pulsed to restart it at once.
XSDC stc gq vdd vdd sg13_lv_pmos w=2u l=1u ng=4
XSLC stc vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSSC sic pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSIC y stc sic vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSOC stc pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* PTAT loop, beta multiplier of ratio 4 over RS
XP1 ap gp vdd vdd sg13_lv_pmos w=4.5u l=1u ng=9
XP2 gp gp vdd vdd sg13_lv_pmos w=4.5u l=1u ng=9
XM1 ap ap vss vss sg13_lv_nmos w=4u l=1u ng=4
XM2 gp ap s vss sg13_lv_nmos w=16u l=1u ng=16
XRS0 s rs1 vss rppd w=0.5u l=20u
XRS1 rs1 rs2 vss rppd w=0.5u l=20u
XRS2 rs2 rs3 vss rppd w=0.5u l=20u
XRS3 rs3 rs4 vss rppd w=0.5u l=20u
XRS4 rs4 vss vss rppd w=0.5u l=20u

* PTAT start-up
XSDP stp gp vdd vdd sg13_lv_pmos w=2u l=1u ng=4
XSLP stp vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSSP sip pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSIP ap stp sip vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSOP stp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* CTAT copy less PTAT copy into the PMOS diode on g
XSC g x vss vss sg13_lv_nmos w=2u l=1u ng=2
XSP g gp vdd vdd sg13_lv_pmos w=2u l=1u ng=4
XPG g g vdd vdd sg13_lv_pmos w=14.5u l=1u ng=29

* trim DAC: 23 base units, bit k of 2^k units behind a switch on the bit
XDB vref g vdd vdd sg13_lv_pmos w=11.5u l=1u ng=23
XDU0 d0 g vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
XDS0 d0 bt0 vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDU1 d1 g vdd vdd sg13_lv_pmos w=1u l=1u ng=2
XDS1 d1 bt1 vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDU2 d2 g vdd vdd sg13_lv_pmos w=2u l=1u ng=4
XDS2 d2 bt2 vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDU3 d3 g vdd vdd sg13_lv_pmos w=4u l=1u ng=8
XDS3 d3 bt3 vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDU4 d4 g vdd vdd sg13_lv_pmos w=8u l=1u ng=16
XDS4 d4 bt4 vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output diode
XOUT vref vref vss vss sg13_lv_nmos w=32u l=2u ng=16

* power-down pulls
XPY y pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPX x pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPGQ gq pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XPAP ap pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPGP gp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XPGG g pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XPV vref pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends bias_ref
