* delay_small.spice   delay_cell at half size with 2 fingers

.subckt delay_small INP INN OUTP OUTN VPG VBN TAIL VDD VSS
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM3 OUTN VPG VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XM4 OUTP VPG VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XC1 VDD OUTN cap_cmim w=8u l=8u
XC2 VDD OUTP cap_cmim w=8u l=8u
.ends delay_small
