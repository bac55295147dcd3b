* reordered.spice   small.spice with its cells and lines in another order

.SUBCKT npath_bpf VDD VSS VIN VOUT VCTRL IREF
XFC VIN VOUT G0 VDD VSS filter_core
X2  CK  G0  VDD VSS stage
X1  VCTRL CK VDD VSS stage
.ENDS npath_bpf

.subckt filter_core VIN VOUT G VDD VSS
C1  VOUT X 1p
XS1 VIN G VOUT VSS sg13_lv_nmos   w=30u l=0.13u ng=5
.ends filter_core

.subckt stage IN OUT VDD VSS
R1  MID VSS 1k
XM2 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM1 OUT IN MID VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends stage
