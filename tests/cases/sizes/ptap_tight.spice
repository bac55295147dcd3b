* ptap_tight.spice   ptap_ring at its least space around one NMOS

.subckt ptap_tight D G S VSS
XM1 D G S VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ptap_tight
