* sw_nmos.spice   filter switch, 20 fingers of 2.25 um

.subckt sw_nmos D G S B
XM1 D G S B sg13_lv_nmos w=45u l=0.13u ng=20
.ends sw_nmos
