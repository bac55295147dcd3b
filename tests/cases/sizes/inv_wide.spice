* inv_wide.spice   inv_buf with three fingers of 2 um and 6 um

.subckt inv_wide A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM2 Y A VDD VDD sg13_lv_pmos w=18u l=0.13u ng=3
.ends inv_wide
