* res_three.spice   res_array of three 2 um x 2 um units

.subckt res_three VIN X VSS
XR1 VIN N1 VSS rppd w=2u l=2u
XR2 N1 N2 VSS rppd w=2u l=2u
XR3 N2 X VSS rppd w=2u l=2u
.ends res_three
