* leaf.sp   on-resistance, capacitance and resistance of the leaf devices

Xsw   swd vdd sws 0 sw_nmos
Vdd   vdd 0 {vdd}
Vs    sws 0 0.3
Vd    swd 0 0.301

Xcap  ctop 0 cmim_unit
Vc    ctop 0 dc 0.3 ac 1

Xres  rp 0 0 rppd_unit
Vr    rp 0 0.01

.control
op
let ron = 0.001 / abs(i(Vd))
let rres = 0.01 / abs(i(Vr))
echo "ron_ohm = $&ron"
echo "res_ohm = $&rres"
ac lin 1 100e6 100e6
let cpf = abs(imag(i(Vc))) / (2 * pi * 100e6) * 1e12
echo "cap_pf = $&cpf"
.endc
.end
