* ptap_ring.spice   p+ substrate ring around one NMOS

.subckt ptap_ring D G S VSS
XM1 D G S VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ptap_ring
