* ring_nbl.spice   NMOS in a p-well isolated by nwell_ring on nBuLay

.subckt ring_nbl D G S B VDD
XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1
.ends ring_nbl
