* cmim_largest.spice   cmim_unit at the MIM.g area

.subckt cmim_largest TOP BOT
XC1 TOP BOT cap_cmim w=75u l=75u
.ends cmim_largest
