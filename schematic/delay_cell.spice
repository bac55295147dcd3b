* delay_cell.spice   differential delay cell of the ring oscillator

.subckt delay_cell INP INN OUTP OUTN VPG VBN TAIL VDD VSS
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM3 OUTN VPG VDD VDD sg13_lv_pmos w=14u l=0.5u ng=4
XM4 OUTP VPG VDD VDD sg13_lv_pmos w=14u l=0.5u ng=4
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4
XC1 VDD OUTN cap_cmim w=9u l=9u
XC2 VDD OUTP cap_cmim w=9u l=9u
.ends delay_cell
