* settle.sp   settled state of npath_bpf at one clock frequency

* One thread a run. ngspice otherwise starts a thread for each core it may
* use, and on a shared machine those threads spin while other runs hold the
* cores.
.control
set num_threads=1
.endc

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* The ring starts kicked into its fundamental mode with the start-up bypass
* released and is tuned from the VCTRL table, or run once at start_v. The
* bias starts from its operating point at the supply of the run, where the
* slow filter of the swing reference already holds its final value, and the
* last time point of the nearest run is the state.
.param fo_mhz   = 500
.param settle   = 400n
.param periods  = 50
.param temp_c   = -1000
.param start_v  = 0

.csparam vdd_cs         = {vdd}
.csparam fo_target      = {fo_mhz}
.csparam tune_from      = {settle}
.csparam tune_to        = {settle + (periods + 1) * 1e-6 / fo_mhz}
.csparam tune_search    = {settle + (periods + 1) * 1e-6 / fo_mhz}
.csparam tune_stop      = {settle + (periods + 1) * 1e-6 / fo_mhz}
.csparam tune_periods   = {periods}
.csparam tune_runs_most = {start_v > 0 ? 1 : 3}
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

.ic v(xdut.r0p)={vdd - 0.0000} v(xdut.r0n)={vdd - 0.5000} v(xdut.r1p)={vdd - 0.0190} v(xdut.r1n)={vdd - 0.4810}
+   v(xdut.r2p)={vdd - 0.0732} v(xdut.r2n)={vdd - 0.4268} v(xdut.r3p)={vdd - 0.1543} v(xdut.r3n)={vdd - 0.3457}
+   v(xdut.r4p)={vdd - 0.2500} v(xdut.r4n)={vdd - 0.2500} v(xdut.r5p)={vdd - 0.3457} v(xdut.r5n)={vdd - 0.1543}
+   v(xdut.r6p)={vdd - 0.4268} v(xdut.r6n)={vdd - 0.0732} v(xdut.r7p)={vdd - 0.4810} v(xdut.r7n)={vdd - 0.0190}
+   v(xdut.xvco.hold)=0 v(xdut.xvco.holdn)={vdd}

.include vco_table.inc
.include tune.ctl

.control
* ------------------------------------------------------------------------------
* Every vector of the nearest run for the state script
* ------------------------------------------------------------------------------

echo "fo_mhz $&fo_target" > settle.plan
echo "vdd $&vdd_cs" >> settle.plan
echo "from $&tune_from" >> settle.plan
echo "to $&tune_stop" >> settle.plan
set filetype=binary
write settle.raw
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata settle.dat v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
.endc
.end
