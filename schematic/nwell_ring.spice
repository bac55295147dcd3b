* nwell_ring.spice   NWell ring with its n+ tap around one PMOS

.subckt nwell_ring D G S VDD
XM1 D G S VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends nwell_ring
