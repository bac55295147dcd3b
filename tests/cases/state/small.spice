* small.spice   stand-in block with two stages and a skipped core

.subckt stage IN OUT VDD VSS
XM1 OUT IN MID VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
R1  MID VSS 1k
.ends stage

.subckt filter_core VIN VOUT G VDD VSS
XS1 VIN G VOUT VSS sg13_lv_nmos w=30u l=0.13u ng=5
C1  VOUT X 1p
.ends filter_core

.subckt npath_bpf VDD VSS VIN VOUT VCTRL IREF
X1  VCTRL CK VDD VSS stage
X2  CK G0
+   VDD VSS stage
XFC VIN VOUT G0 VDD VSS filter_core
.ends npath_bpf
