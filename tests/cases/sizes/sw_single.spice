* sw_single.spice   sw_nmos with one long gate

.subckt sw_single D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.5u ng=1
.ends sw_single
