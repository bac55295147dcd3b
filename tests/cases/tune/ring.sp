* ring.sp   behavioural ring in place of npath_bpf for the tuning block

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* The test replaces each @NAME@ before the run, and writes table.inc and a
* copy of benches/tune.ctl beside this deck.
.param fo_mhz  = @TARGET@
.param settle  = 5n
.param temp_c  = @TEMPC@
.param periods = @PERIODS@

.csparam vdd_cs         = 1.2
.csparam fo_target      = {fo_mhz}
.csparam tune_from      = {settle}
.csparam tune_to        = {settle + (periods + 1) * 1e-6 / fo_mhz}
.csparam tune_search    = {settle + (periods + 1) * 1e-6 / fo_mhz}
.csparam tune_stop      = {settle + (periods + 1) * 1e-6 / fo_mhz + @TAIL@}
.csparam tune_periods   = {periods}
.csparam tune_runs_most = @RUNS@
.csparam tune_start_v   = @START@
.csparam tune_temp_c    = {temp_c}

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* The phase in cycles is the charge of 1 pF fed with 1 uA for each MHz of the
* law. The feed is held off at the operating point, where the leak is the
* only path of the node.
.subckt fake ctl
Bph    0  ph I = 1e-6 * (@LAW@) * (time > 0)
Cph    ph 0  1p
Rleak  ph 0  1e15
Bg0    g0 0  V = 0.6 * (1 + tanh(sin(6.283185307179586 * (v(ph) - 0.25))) / tanh(1))
.ends fake

Xdut   vctrl fake
Vctrl  vctrl 0 0.5
Btemp  tsense 0 V=temper
.temp  @TEMP@

.control
set num_threads=1
.endc

.include table.inc
.include tune.ctl

.control
let run_end = time[length(time) - 1]
echo "run_end = $&run_end"
.endc
.end
