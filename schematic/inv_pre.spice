* inv_pre.spice   middle stage of the switch-gate chain, rise faster

.subckt inv_pre A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2 Y A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
.ends inv_pre
