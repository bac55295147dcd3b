* filter_core.spice   signal path of npath_bpf: resistor, switches, capacitors

.subckt filter_core VIN VOUT G0 G1 G2 G3 G4 G5 G6 G7 VDD VSS
XRES VIN VOUT VSS res_array
XSW VOUT C0 C1 C2 C3 C4 C5 C6 C7 G0 G1 G2 G3 G4 G5 G6 G7 VDD VSS switch_bank
XCAP C0 C1 C2 C3 C4 C5 C6 C7 VSS cap_array
.ends filter_core
