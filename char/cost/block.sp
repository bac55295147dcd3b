* block.sp   npath_bpf at one control voltage, for the cost of a run

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* The driver repeats these after the deck, with any .options of the run.
* The ring starts kicked into its fundamental mode with the start-up bypass
* released, as in bench phases.
.param vctrl_v = 0.5
.param stop    = 350n
.param tstep   = 50p

.csparam stop_cs  = {stop}
.csparam tstep_cs = {tstep}

* ------------------------------------------------------------------------------
* Block and sources
* ------------------------------------------------------------------------------

Xdut   vdd 0 vin vout vctrl iref npath_bpf
Vdd    vdd 0 {vdd}
Vctrl  vctrl 0 {vctrl_v}
Iref   vdd iref 20u
Rsrc   vin cm 50
Vcm    cm 0 0.30
Cload  vout 0 100f

.ic v(xdut.r0p)={vdd - 0.0000} v(xdut.r0n)={vdd - 0.5000} v(xdut.r1p)={vdd - 0.0190} v(xdut.r1n)={vdd - 0.4810}
+   v(xdut.r2p)={vdd - 0.0732} v(xdut.r2n)={vdd - 0.4268} v(xdut.r3p)={vdd - 0.1543} v(xdut.r3n)={vdd - 0.3457}
+   v(xdut.r4p)={vdd - 0.2500} v(xdut.r4n)={vdd - 0.2500} v(xdut.r5p)={vdd - 0.3457} v(xdut.r5n)={vdd - 0.1543}
+   v(xdut.r6p)={vdd - 0.4268} v(xdut.r6n)={vdd - 0.0732} v(xdut.r7p)={vdd - 0.4810} v(xdut.r7n)={vdd - 0.0190}
+   v(xdut.xvco.hold)=0 v(xdut.xvco.holdn)={vdd}

.control
set num_threads=1
save v(xdut.r0p) v(xdut.r0n) v(xdut.g0) v(xdut.vbn)
tran $&tstep_cs $&stop_cs 0 $&tstep_cs
rusage all

set wr_vecnames
set wr_singlescale
option numdgt=9
let ring = v(xdut.r0p) - v(xdut.r0n)
wrdata wave.dat ring v(xdut.r0p) v(xdut.g0) v(xdut.vbn)
.endc
.end
