* rppd_long.spice   rppd_unit of 10 squares

.subckt rppd_long PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=2u l=20u
.ends rppd_long
