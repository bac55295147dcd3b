* cap_array.spice   path capacitors, two cap_cmim halves per path

.subckt cap_array C0 C1 C2 C3 C4 C5 C6 C7 VSS
XC0A C0 VSS cap_cmim w=47.6u l=60u
XC0B C0 VSS cap_cmim w=47.6u l=60u
XC1A C1 VSS cap_cmim w=47.6u l=60u
XC1B C1 VSS cap_cmim w=47.6u l=60u
XC2A C2 VSS cap_cmim w=47.6u l=60u
XC2B C2 VSS cap_cmim w=47.6u l=60u
XC3A C3 VSS cap_cmim w=47.6u l=60u
XC3B C3 VSS cap_cmim w=47.6u l=60u
XC4A C4 VSS cap_cmim w=47.6u l=60u
XC4B C4 VSS cap_cmim w=47.6u l=60u
XC5A C5 VSS cap_cmim w=47.6u l=60u
XC5B C5 VSS cap_cmim w=47.6u l=60u
XC6A C6 VSS cap_cmim w=47.6u l=60u
XC6B C6 VSS cap_cmim w=47.6u l=60u
XC7A C7 VSS cap_cmim w=47.6u l=60u
XC7B C7 VSS cap_cmim w=47.6u l=60u
.ends cap_array
