* edge.sp   edge share and gate charge of a plain 30 um switch at tt

.lib cornerMOSlv.lib mos_tt
Xm    swd swg sws 0 sg13_lv_nmos w=30u l=0.13u ng=5
Vg    swg 0 dc 0 ac 1 pwl(0 0 1u 1.2)
Vs    sws 0 0.3
Vd    swd 0 0.301

.control
set num_threads=1

* Conduction over a gate ramp of 1 us, slow enough that the capacitive
* currents stay under 0.1% of the channel current
tran 1n 1u
let full = abs(i(Vd)[length(i(Vd)) - 1])
let lost = (time ge 0.5u) - abs(i(Vd)) / full
meas tran loss integ lost from=0 to=1u
let share = loss / 1u
echo "edge_share = $&share"

* Gate charge as the small-signal gate capacitance summed over the gate
* level in 12 steps, by the trapezoid rule. Shell variables carry the sums
* across the plots of the analyses.
set total = 0
set level = 0
repeat 13
  alter Vg dc = $level
  ac lin 1 1e6 1e6
  let weight = 0.1 - 0.05 * (($level lt 0.05) + ($level gt 1.15))
  let sum = $total + weight * abs(imag(i(Vg))) / (2 * pi * 1e6)
  set total = $&sum
  let next = $level + 0.1
  set level = $&next
end
let charge = $total * 1e15
echo "gate_fc = $&charge"
.endc
.end
