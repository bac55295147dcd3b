* x_net.spice   small flat netlist around node X for the netlist readers
.subckt x_net VIN VOUT G0 G1 VDD VSS
X0 VOUT G0 c0 VSS sg13_lv_nmos ad=0.4275p pd=2.63u as=0.5p ps=3u w=2.25u l=0.13u pre_layout=0
X1 c1 G1 VOUT VSS sg13_lv_nmos ad=0.6p pd=4u as=0.765p ps=5.18u w=2.25u l=0.13u pre_layout=0
X2 c1 G1 c0 VSS sg13_lv_nmos ad=0.4275p pd=2.63u as=0.4275p ps=2.63u w=2.25u l=0.13u pre_layout=0
X3 vout G1 c1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
+ ad=1p pd=6u as=2p ps=7u
X4 c0 VSS cap_cmim l=75u w=60u
X5 VIN VOUT VSS rppd l=3.6u w=4u
Cw0 G0 VOUT 2.0e-15
Cw1 vss vout 1.5f
Cw2 VOUT c0 1.25e-14
Cw3 c0 VSS 8e-14
Cw4 c1 VOUT 0.5e-14
Cw5 c0 c1 3e-15
Rfloat0 net_1 0 1e15
.ends x_net
