* cmim_small.spice   cmim_unit of 7 um x 7 um

.subckt cmim_small TOP BOT
XC1 TOP BOT cap_cmim w=7u l=7u
.ends cmim_small
