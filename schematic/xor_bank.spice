* xor_bank.spice   converters, XOR gates and switch-gate buffers

.include cml2cmos.spice
.include inv_pre.spice
.include inv_drive.spice

* Each gate takes the complement of its first input, so it gives XNOR, and
* the three-stage chain turns that into a pulse of one cell delay. Phase k
* starts at the edge at the input of ring cell k and ends at its output. The
* input of cell 0 is the crossed output of cell 7.
.subckt xor_bank R0P R0N R1P R1N R2P R2N R3P R3N R4P R4N R5P R5N R6P R6N R7P R7N
+ VBN G0 G1 G2 G3 G4 G5 G6 G7 CK VDD VSS

* ------------------------------------------------------------------------------
* Converters
* ------------------------------------------------------------------------------

XC0 R0P R0N Q0 QN0 VBN VDD VSS cml2cmos
XC1 R1P R1N Q1 QN1 VBN VDD VSS cml2cmos
XC2 R2P R2N Q2 QN2 VBN VDD VSS cml2cmos
XC3 R3P R3N Q3 QN3 VBN VDD VSS cml2cmos
XC4 R4P R4N Q4 QN4 VBN VDD VSS cml2cmos
XC5 R5P R5N Q5 QN5 VBN VDD VSS cml2cmos
XC6 R6P R6N Q6 QN6 VBN VDD VSS cml2cmos
XC7 R7P R7N Q7 QN7 VBN VDD VSS cml2cmos

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

XX0 Q7 QN7 Q0 QN0 Y0 VDD VSS xor2
XX1 QN0 Q0 Q1 QN1 Y1 VDD VSS xor2
XX2 QN1 Q1 Q2 QN2 Y2 VDD VSS xor2
XX3 QN2 Q2 Q3 QN3 Y3 VDD VSS xor2
XX4 QN3 Q3 Q4 QN4 Y4 VDD VSS xor2
XX5 QN4 Q4 Q5 QN5 Y5 VDD VSS xor2
XX6 QN5 Q5 Q6 QN6 Y6 VDD VSS xor2
XX7 QN6 Q6 Q7 QN7 Y7 VDD VSS xor2

* ------------------------------------------------------------------------------
* Buffer chains
* ------------------------------------------------------------------------------

XB0 Y0 W0 VDD VSS inv_buf
XP0 W0 Z0 VDD VSS inv_pre
XD0 Z0 G0 VDD VSS inv_drive
XB1 Y1 W1 VDD VSS inv_buf
XP1 W1 Z1 VDD VSS inv_pre
XD1 Z1 G1 VDD VSS inv_drive
XB2 Y2 W2 VDD VSS inv_buf
XP2 W2 Z2 VDD VSS inv_pre
XD2 Z2 G2 VDD VSS inv_drive
XB3 Y3 W3 VDD VSS inv_buf
XP3 W3 Z3 VDD VSS inv_pre
XD3 Z3 G3 VDD VSS inv_drive
XB4 Y4 W4 VDD VSS inv_buf
XP4 W4 Z4 VDD VSS inv_pre
XD4 Z4 G4 VDD VSS inv_drive
XB5 Y5 W5 VDD VSS inv_buf
XP5 W5 Z5 VDD VSS inv_pre
XD5 Z5 G5 VDD VSS inv_drive
XB6 Y6 W6 VDD VSS inv_buf
XP6 W6 Z6 VDD VSS inv_pre
XD6 Z6 G6 VDD VSS inv_drive
XB7 Y7 W7 VDD VSS inv_buf
XP7 W7 Z7 VDD VSS inv_pre
XD7 Z7 G7 VDD VSS inv_drive

* Ring clock for the start-up release, taken before the last stage
XCK Z0 CK VDD VSS inv_buf
.ends xor_bank
