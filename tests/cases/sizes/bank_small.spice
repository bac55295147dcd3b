* bank_small.spice   switch_bank of four 10 um switches

.subckt bank_small X S0 S1 S2 S3 G0 G1 G2 G3 VDD VSS
XM0 S0 G0 X VSS sg13_lv_nmos w=10u l=0.13u ng=4
XM1 S1 G1 X VSS sg13_lv_nmos w=10u l=0.13u ng=4
XM2 S2 G2 X VSS sg13_lv_nmos w=10u l=0.13u ng=4
XM3 S3 G3 X VSS sg13_lv_nmos w=10u l=0.13u ng=4
.ends bank_small
