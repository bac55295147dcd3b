* rppd_least.spice   rppd_unit at Rppd.a and Rppd.e

.subckt rppd_least PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=0.5u l=0.5u
.ends rppd_least
