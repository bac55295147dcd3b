* xor2.spice   static CMOS XOR of true and complement inputs

* A and AN drive the transistors next to Y, B and BN those next to the rails.
.subckt xor2 A AN B BN Y VDD VSS
XM1 Y  A  N1  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 N1 B  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM3 Y  AN N2  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM4 N2 BN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM5 Y  AN P1  VDD sg13_lv_pmos w=4u l=0.13u ng=1
XM6 P1 B  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XM7 Y  A  P2  VDD sg13_lv_pmos w=4u l=0.13u ng=1
XM8 P2 BN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends xor2
