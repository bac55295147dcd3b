* inv_drive.spice   switch-gate driver, fall faster

.subckt inv_drive A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4
XM2 Y A VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
.ends inv_drive
