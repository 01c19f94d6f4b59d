* Bank of four 20 x 20 um MIM capacitors, top plates c0 to c3, one bottom plate
.subckt capbank_4 c0 c1 c2 c3 bot
XC0 c0 bot cap_cmim w=20u l=20u
XC1 c1 bot cap_cmim w=20u l=20u
XC2 c2 bot cap_cmim w=20u l=20u
XC3 c3 bot cap_cmim w=20u l=20u
.ends
