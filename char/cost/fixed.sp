* fixed.sp   npath_bpf without its bias circuit, ring loads and tails fixed

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* The driver repeats these after the deck, with VPG and VBN taken from the
* settled block at the same control voltage. This is the block as the plan's
* probe built it: ring, converters, gates, chains and core, no bias loops.
.param vpg_v  = 0.3
.param vbn_v  = 0.44
.param stop   = 350n
.param tstep  = 50p

.csparam stop_cs  = {stop}
.csparam tstep_cs = {tstep}

* ------------------------------------------------------------------------------
* Block and sources
* ------------------------------------------------------------------------------

X0     r7n r7p r0p r0n vpg vbn t0 vdd 0 delay_cell
X1     r0p r0n r1p r1n vpg vbn t1 vdd 0 delay_cell
X2     r1p r1n r2p r2n vpg vbn t2 vdd 0 delay_cell
X3     r2p r2n r3p r3n vpg vbn t3 vdd 0 delay_cell
X4     r3p r3n r4p r4n vpg vbn t4 vdd 0 delay_cell
X5     r4p r4n r5p r5n vpg vbn t5 vdd 0 delay_cell
X6     r5p r5n r6p r6n vpg vbn t6 vdd 0 delay_cell
X7     r6p r6n r7p r7n vpg vbn t7 vdd 0 delay_cell
Xxor   r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n
+      vbn g0 g1 g2 g3 g4 g5 g6 g7 ck vdd 0 xor_bank
Xfc    vin vout g0 g1 g2 g3 g4 g5 g6 g7 vdd 0 filter_core
Vdd    vdd 0 {vdd}
Vpg    vpg 0 {vpg_v}
Vbn    vbn 0 {vbn_v}
Rsrc   vin cm 50
Vcm    cm 0 0.30
Cload  vout 0 100f

.ic v(r0p)={vdd - 0.0000} v(r0n)={vdd - 0.5000} v(r1p)={vdd - 0.0190} v(r1n)={vdd - 0.4810}
+   v(r2p)={vdd - 0.0732} v(r2n)={vdd - 0.4268} v(r3p)={vdd - 0.1543} v(r3n)={vdd - 0.3457}
+   v(r4p)={vdd - 0.2500} v(r4n)={vdd - 0.2500} v(r5p)={vdd - 0.3457} v(r5n)={vdd - 0.1543}
+   v(r6p)={vdd - 0.4268} v(r6n)={vdd - 0.0732} v(r7p)={vdd - 0.4810} v(r7n)={vdd - 0.0190}

.control
set num_threads=1
save v(r0p) v(r0n) v(g0)
tran $&tstep_cs $&stop_cs 0 $&tstep_cs
rusage all

set wr_vecnames
set wr_singlescale
option numdgt=9
let ring = v(r0p) - v(r0n)
wrdata wave.dat ring v(g0)
.endc
.end
