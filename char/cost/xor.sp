* xor.sp   xor_bank of npath_bpf alone, from ideal ring outputs

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* The driver repeats these after the deck, with the ring's levels, VBN and
* frequency taken from the block run. Cell k lags cell k-1 by one eighth of
* the half period of the ring, as in the block.
.param fo_mhz  = 500
.param high    = 1.2
.param low     = 0.7
.param vbn_v   = 0.44
.param cgate   = 60f
.param stop    = 350n
.param tstep   = 50p

.param middle = {(high + low) / 2}
.param half   = {(high - low) / 2}
.param fring  = {fo_mhz * 0.5e6}

.csparam stop_cs  = {stop}
.csparam tstep_cs = {tstep}

* ------------------------------------------------------------------------------
* Bank and sources
* ------------------------------------------------------------------------------

Xxor   r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n
+      vbn g0 g1 g2 g3 g4 g5 g6 g7 ck vdd 0 xor_bank
Vdd    vdd 0 {vdd}
Vbn    vbn 0 {vbn_v}

Vr0p   r0p 0 sin({middle} {half} {fring} 0 0 90)
Vr0n   r0n 0 sin({middle} {half} {fring} 0 0 270)
Vr1p   r1p 0 sin({middle} {half} {fring} 0 0 67.5)
Vr1n   r1n 0 sin({middle} {half} {fring} 0 0 247.5)
Vr2p   r2p 0 sin({middle} {half} {fring} 0 0 45)
Vr2n   r2n 0 sin({middle} {half} {fring} 0 0 225)
Vr3p   r3p 0 sin({middle} {half} {fring} 0 0 22.5)
Vr3n   r3n 0 sin({middle} {half} {fring} 0 0 202.5)
Vr4p   r4p 0 sin({middle} {half} {fring} 0 0 0)
Vr4n   r4n 0 sin({middle} {half} {fring} 0 0 180)
Vr5p   r5p 0 sin({middle} {half} {fring} 0 0 -22.5)
Vr5n   r5n 0 sin({middle} {half} {fring} 0 0 157.5)
Vr6p   r6p 0 sin({middle} {half} {fring} 0 0 -45)
Vr6n   r6n 0 sin({middle} {half} {fring} 0 0 135)
Vr7p   r7p 0 sin({middle} {half} {fring} 0 0 -67.5)
Vr7n   r7n 0 sin({middle} {half} {fring} 0 0 112.5)

* Gate capacitance of one filter switch on each phase
Cg0    g0 0 {cgate}
Cg1    g1 0 {cgate}
Cg2    g2 0 {cgate}
Cg3    g3 0 {cgate}
Cg4    g4 0 {cgate}
Cg5    g5 0 {cgate}
Cg6    g6 0 {cgate}
Cg7    g7 0 {cgate}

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
