* ota_p.spice   PMOS-input OTA of the V-to-I converter

* OUT rises when INP is above INN.
.subckt ota_p INP INN OUT BIASP VDD VSS
XM1 D1  INP CS  VDD sg13_lv_pmos w=4u l=0.5u ng=1
XM2 OUT INN CS  VDD sg13_lv_pmos w=4u l=0.5u ng=1
XM3 D1  D1  VSS VSS sg13_lv_nmos w=1u l=1u   ng=1
XM4 OUT D1  VSS VSS sg13_lv_nmos w=1u l=1u   ng=1
XM5 CS  BIASP VDD VDD sg13_lv_pmos w=4u l=1u ng=1
.ends ota_p
