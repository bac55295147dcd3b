* filter_core.sp   series resistance and node capacitances of the filter core

* One thread a run. ngspice otherwise starts a thread for each core it may
* use, and on a shared machine those threads spin while other runs hold the
* cores.
.control
set num_threads=1
.endc

Xfc   vin vout g0 g1 g2 g3 g4 g5 g6 g7 vdd 0 filter_core
Vdd   vdd 0 {vdd}
Vin   vin 0 dc 0.30
Vout  vout 0 dc 0.30 ac 1

Vg0   g0 0 0
Vg1   g1 0 0
Vg2   g2 0 0
Vg3   g3 0 0
Vg4   g4 0 0
Vg5   g5 0 0
Vg6   g6 0 0
Vg7   g7 0 0

.control

* ------------------------------------------------------------------------------
* Series resistance
* ------------------------------------------------------------------------------

alter Vin dc = 0.31
op
let ohms = 0.01 / -i(Vin)
echo "r_ohm = $&ohms"
alter Vin dc = 0.30

* Shell variables carry values across analyses, because vectors stay behind in
* the plot that made them.
let supply = v(vdd)
set supply = $&supply

* ------------------------------------------------------------------------------
* Node X with every switch off
* ------------------------------------------------------------------------------

ac lin 1 100e6 100e6
let cx = -imag(i(Vout)) / (2 * pi * 100e6) * 1e15
* Share of Cx returned through the gate drivers
let gates = i(Vg0) + i(Vg1) + i(Vg2) + i(Vg3) + i(Vg4) + i(Vg5) + i(Vg6) + i(Vg7)
let cxg = imag(gates) / (2 * pi * 100e6) * 1e15
echo "cx_ff = $&cx"
echo "cxg_ff = $&cxg"

* ------------------------------------------------------------------------------
* Each path, one switch on at a time
* ------------------------------------------------------------------------------

ac lin 1 1e6 1e6
let off = -imag(i(Vout)) / (2 * pi * 1e6)
set off = $&off

foreach path 0 1 2 3 4 5 6 7
  alter Vg$path dc = $supply
  ac lin 1 1e6 1e6
  let reading = (-imag(i(Vout)) / (2 * pi * 1e6) - $off) * 1e12
  set c$path = $&reading
  echo c{$path}_pf = $&reading
  alter Vg$path dc = 0
end

compose paths values $c0 $c1 $c2 $c3 $c4 $c5 $c6 $c7
let cmean = mean(paths)
let spread = (vecmax(paths) - vecmin(paths)) / cmean * 100
echo "c_mean_pf = $&cmean"
echo "c_spread_pct = $&spread"
.endc
.end
