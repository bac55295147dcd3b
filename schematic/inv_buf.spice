* inv_buf.spice   buffer inverter, one finger of 1 um and 2 um

.subckt inv_buf A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends inv_buf
