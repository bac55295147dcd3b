* header.sp   operating point of npath_bpf for the deck header

Xdut   vdd 0 vin vout vctrl iref npath_bpf
Vdd    vdd 0 {vdd}
Vctrl  vctrl 0 0.5
Iref   vdd iref 20u
Rsrc   vin cm 50
Vcm    cm 0 0.30
Cload  vout 0 100f

.control
op
let vbn_v = v(xdut.vbn)
print vbn_v
.endc
.end
