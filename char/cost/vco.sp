* vco.sp   ring VCO of npath_bpf alone, outputs unloaded

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* The driver repeats these after the deck. CK is tied high, so the start-up
* bypass stays released as in the block once its clock runs.
.param vctrl_v = 0.5
.param stop    = 350n
.param tstep   = 50p

.csparam stop_cs  = {stop}
.csparam tstep_cs = {tstep}

* ------------------------------------------------------------------------------
* Ring and sources
* ------------------------------------------------------------------------------

Xvco   vctrl iref vdd r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n
+      vbn vdd 0 vco
Vdd    vdd 0 {vdd}
Vctrl  vctrl 0 {vctrl_v}
Iref   vdd iref 20u

.ic v(r0p)={vdd - 0.0000} v(r0n)={vdd - 0.5000} v(r1p)={vdd - 0.0190} v(r1n)={vdd - 0.4810}
+   v(r2p)={vdd - 0.0732} v(r2n)={vdd - 0.4268} v(r3p)={vdd - 0.1543} v(r3n)={vdd - 0.3457}
+   v(r4p)={vdd - 0.2500} v(r4n)={vdd - 0.2500} v(r5p)={vdd - 0.3457} v(r5n)={vdd - 0.1543}
+   v(r6p)={vdd - 0.4268} v(r6n)={vdd - 0.0732} v(r7p)={vdd - 0.4810} v(r7n)={vdd - 0.0190}
+   v(xvco.hold)=0 v(xvco.holdn)={vdd}

.control
set num_threads=1
save v(r0p) v(r0n) v(vbn)
tran $&tstep_cs $&stop_cs 0 $&tstep_cs
rusage all

set wr_vecnames
set wr_singlescale
option numdgt=9
let ring = v(r0p) - v(r0n)
wrdata wave.dat ring v(r0p) v(vbn)
.endc
.end
