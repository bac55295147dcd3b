* leaf.sp   on-resistance, capacitance and resistance of the leaf devices

* One thread a run. ngspice otherwise starts a thread for each core it may
* use, and on a shared machine those threads spin while other runs hold the
* cores.
.control
set num_threads=1
.endc

Xsw   swd swg sws 0 sw_nmos
Vdd   vdd 0 {vdd}
Vg    swg 0 {vdd}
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

* ------------------------------------------------------------------------------
* Switch on a gate edge
* ------------------------------------------------------------------------------

* Conduction lost on one linear gate edge, as a share of the edge time,
* against a step at half supply: the integral of step - g(u) / g(1) over
* the gate level u from 0 to 1, by the trapezoid rule on 200 steps.
op
let supply = v(vdd)
set supply = $&supply
let step = v(vdd) / 200
set step = $&step
dc Vg 0 $supply $step
let share = abs(i(Vd)) / abs(i(Vd)[length(i(Vd)) - 1])
let level = v(swg) / $supply
let lost = (level ge 0.5) - share
let count = length(lost)
let edge = (mean(lost) * count - 0.5 * (lost[0] + lost[count - 1])) / (count - 1)
echo "edge_share = $&edge"

* Gate charge from 0 V to the supply over a 1 ns ramp, which is slow enough
* that the channel charge follows the gate
alter @Vg[pulse] = [ 0 $supply 0.1n 1n 1n 1n 4n ]
tran 5p 1.2n
meas tran charge integ i(Vg) from=0.1n to=1.2n
let gate = abs(charge) * 1e15
echo "gate_fc = $&gate"
.endc
.end
