* pushing.sp   clock shift of npath_bpf for supply steps of 60 mV

* One thread a run. ngspice otherwise starts a thread for each core it may
* use, and on a shared machine those threads spin while other runs hold the
* cores.
.control
set num_threads=1
.endc

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* benches/clocked.tcl runs this deck only where the settled states of the
* supply levels are missing or refused, as for a faulted netlist, and
* otherwise times each level from its own state. Each supply level is held
* for its settle and a window, nominal first, then 60 mV above, back to
* nominal and 60 mV below. The hold covers the fast loops only (about
* 150 ns). The swing reference filter settles with about 800 ns at ss_hot,
* so a stepped level reads about 0.1% of the shift short.
.param fo_mhz   = 500
.param settle   = 20n
.param hold     = 150n
.param periods  = 20
.param temp_c   = -1000
.param start_v  = 0
.param runs     = 2
.param step     = 60m
.param edge     = 1n

.param window   = {(periods + 1) * 1.25e-6 / fo_mhz}
.param t1       = {settle + window}
.param t2       = {t1 + hold + window}
.param t3       = {t2 + hold + window}
.param t4       = {t3 + hold + window}

.csparam vdd_cs         = {vdd}
.csparam fo_target      = {fo_mhz}
.csparam tune_from      = {settle}
.csparam tune_to        = {t1}
.csparam tune_search    = {t1}
.csparam tune_stop      = {t4}
.csparam tune_periods   = {periods}
.csparam tune_runs_most = {runs}
.csparam tune_start_v   = {start_v}
.csparam tune_temp_c    = {temp_c}
.csparam t1_cs          = {t1}
.csparam t2_cs          = {t2}
.csparam t3_cs          = {t3}
.csparam t4_cs          = {t4}
.csparam hold_cs        = {hold}

* ------------------------------------------------------------------------------
* Block and sources
* ------------------------------------------------------------------------------

Xdut   vdd 0 vin vout vctrl iref npath_bpf
Vdd    vdd 0 pwl(0 {vdd} {t1} {vdd} {t1 + edge} {vdd + step} {t2} {vdd + step}
+      {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} {vdd - step} {t4} {vdd - step})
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
* Windows of the tuned run for the measurement script
* ------------------------------------------------------------------------------

let above_from = t1_cs + hold_cs
let back_from  = t2_cs + hold_cs
let below_from = t3_cs + hold_cs
echo "vdd $&vdd_cs" > pushing.plan
echo "nominal $&tune_from $&t1_cs" >> pushing.plan
echo "above $&above_from $&t2_cs" >> pushing.plan
echo "back $&back_from $&t3_cs" >> pushing.plan
echo "below $&below_from $&t4_cs" >> pushing.plan
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata pushing.dat v(xdut.g0)
.endc
.end
