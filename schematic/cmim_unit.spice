* cmim_unit.spice   one half-unit of the path capacitor

.subckt cmim_unit TOP BOT
XC1 TOP BOT cap_cmim w=60u l=75u
.ends cmim_unit
