* cap_small.spice   cap_array of 20 um x 25 um halves

.subckt cap_small C0 C1 C2 C3 C4 C5 C6 C7 VSS
XC0A C0 VSS cap_cmim w=20u l=25u
XC0B C0 VSS cap_cmim w=20u l=25u
XC1A C1 VSS cap_cmim w=20u l=25u
XC1B C1 VSS cap_cmim w=20u l=25u
XC2A C2 VSS cap_cmim w=20u l=25u
XC2B C2 VSS cap_cmim w=20u l=25u
XC3A C3 VSS cap_cmim w=20u l=25u
XC3B C3 VSS cap_cmim w=20u l=25u
XC4A C4 VSS cap_cmim w=20u l=25u
XC4B C4 VSS cap_cmim w=20u l=25u
XC5A C5 VSS cap_cmim w=20u l=25u
XC5B C5 VSS cap_cmim w=20u l=25u
XC6A C6 VSS cap_cmim w=20u l=25u
XC6B C6 VSS cap_cmim w=20u l=25u
XC7A C7 VSS cap_cmim w=20u l=25u
XC7B C7 VSS cap_cmim w=20u l=25u
.ends cap_small
