* res_array.spice   series resistor of the filter, two rppd units

.subckt res_array VIN X VSS
XR1 VIN MID VSS rppd w=4u l=5.905u
XR2 MID X VSS rppd w=4u l=5.905u
.ends res_array
