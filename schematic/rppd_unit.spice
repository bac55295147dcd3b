* rppd_unit.spice   one unit of the series resistor

.subckt rppd_unit PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=4u l=3.6u
.ends rppd_unit
