* switch_bank.spice   eight filter switches in one isolated p-well

.subckt switch_bank X S0 S1 S2 S3 S4 S5 S6 S7 G0 G1 G2 G3 G4 G5 G6 G7 VDD VSS
XSW0 S0 G0 X VSS sw_nmos
XSW1 S1 G1 X VSS sw_nmos
XSW2 S2 G2 X VSS sw_nmos
XSW3 S3 G3 X VSS sw_nmos
XSW4 S4 G4 X VSS sw_nmos
XSW5 S5 G5 X VSS sw_nmos
XSW6 S6 G6 X VSS sw_nmos
XSW7 S7 G7 X VSS sw_nmos
.ends switch_bank
