* sw_narrow.spice   sw_nmos with 0.98 um fingers

.subckt sw_narrow D G S B
XM1 D G S B sg13_lv_nmos w=19.6u l=0.13u ng=20
.ends sw_narrow
