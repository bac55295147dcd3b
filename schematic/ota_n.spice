* ota_n.spice   NMOS-input current-mirror OTA with transconductance output

* OUT sources current when INP is above INN. The output mirrors have a gain
* of two, for slew into the decoupled bias lines. The tail device sits in
* the cell that sets its current, at CS.
.subckt ota_n INP INN OUT CS VDD VSS
XM1 D1  INP CS  VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM2 D2  INN CS  VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM3 D1  D1  VDD VDD sg13_lv_pmos w=2u l=1u   ng=1
XM4 D2  D2  VDD VDD sg13_lv_pmos w=2u l=1u   ng=1
XM5 OUT D1  VDD VDD sg13_lv_pmos w=4u l=1u   ng=2
XM6 D3  D2  VDD VDD sg13_lv_pmos w=4u l=1u   ng=2
XM7 D3  D3  VSS VSS sg13_lv_nmos w=2u l=1u   ng=1
XM8 OUT D3  VSS VSS sg13_lv_nmos w=2u l=1u   ng=1
.ends ota_n
