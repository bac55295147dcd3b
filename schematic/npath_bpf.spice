* npath_bpf.spice   8-path bandpass filter with its ring VCO and XOR clock

.include vco.spice
.include xor_bank.spice

.subckt npath_bpf VDD VSS VIN VOUT VCTRL IREF
XVCO VCTRL IREF CK R0P R0N R1P R1N R2P R2N R3P R3N R4P R4N R5P R5N R6P R6N R7P R7N
+ VBN VDD VSS vco
XXOR R0P R0N R1P R1N R2P R2N R3P R3N R4P R4N R5P R5N R6P R6N R7P R7N
+ VBN G0 G1 G2 G3 G4 G5 G6 G7 CK VDD VSS xor_bank
XFC  VIN VOUT G0 G1 G2 G3 G4 G5 G6 G7 VDD VSS filter_core
.ends npath_bpf
