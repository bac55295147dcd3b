* phases.sp   command phases of npath_bpf at one clock frequency

* One thread a run. ngspice otherwise starts a thread for each core it may
* use, and on a shared machine those threads spin while other runs hold the
* cores.
.control
set num_threads=1
.endc

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* benches/clocked.tcl runs this deck. It adds the cells, the start (a settled
* state or the kick) and the parameters of the corner after the deck. The
* window holds a quarter more than the periods asked at Fo, so that a clock
* up to 20% slow still spans them.
.param fo_mhz   = 500
.param settle   = 20n
.param periods  = 20
.param temp_c   = -1000
.param start_v  = 0
.param runs     = 2

.csparam vdd_cs         = {vdd}
.csparam fo_target      = {fo_mhz}
.csparam tune_from      = {settle}
.csparam tune_to        = {settle + (periods + 1) * 1.25e-6 / fo_mhz}
.csparam tune_search    = {settle + (periods + 1) * 1.25e-6 / fo_mhz}
.csparam tune_stop      = {settle + (periods + 1) * 1.25e-6 / fo_mhz}
.csparam tune_periods   = {periods}
.csparam tune_runs_most = {runs}
.csparam tune_start_v   = {start_v}
.csparam tune_temp_c    = {temp_c}

* ------------------------------------------------------------------------------
* Block and sources
* ------------------------------------------------------------------------------

Xdut   vdd 0 vin vout vctrl iref npath_bpf
Vdd    vdd 0 {vdd}
Vctrl  vctrl 0 0.5
Iref   vdd iref 20u
Rsrc   vin cm 50
Vcm    cm 0 0.30
Cload  vout 0 100f
Btemp  tsense 0 V=temper

.include vco_table.inc
.include tune.ctl

.control
* ------------------------------------------------------------------------------
* Phases of the tuned run for the measurement script
* ------------------------------------------------------------------------------

echo "fo_mhz $&fo_target" > phases.plan
echo "vdd $&vdd_cs" >> phases.plan
echo "from $&tune_from" >> phases.plan
echo "to $&tune_stop" >> phases.plan
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata phases.dat v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
.endc
.end
