* converters.sp   CML-to-CMOS converters of npath_bpf alone, from ideal ring outputs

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
.param cload   = 20f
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

XC0    r0p r0n q0 qn0 vbn vdd 0 cml2cmos
XC1    r1p r1n q1 qn1 vbn vdd 0 cml2cmos
XC2    r2p r2n q2 qn2 vbn vdd 0 cml2cmos
XC3    r3p r3n q3 qn3 vbn vdd 0 cml2cmos
XC4    r4p r4n q4 qn4 vbn vdd 0 cml2cmos
XC5    r5p r5n q5 qn5 vbn vdd 0 cml2cmos
XC6    r6p r6n q6 qn6 vbn vdd 0 cml2cmos
XC7    r7p r7n q7 qn7 vbn vdd 0 cml2cmos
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

* Each output drives the gates of two XNOR inputs, as in the bank
Cq0    q0 0 {cload}
Cq1    q1 0 {cload}
Cq2    q2 0 {cload}
Cq3    q3 0 {cload}
Cq4    q4 0 {cload}
Cq5    q5 0 {cload}
Cq6    q6 0 {cload}
Cq7    q7 0 {cload}
Cn0    qn0 0 {cload}
Cn1    qn1 0 {cload}
Cn2    qn2 0 {cload}
Cn3    qn3 0 {cload}
Cn4    qn4 0 {cload}
Cn5    qn5 0 {cload}
Cn6    qn6 0 {cload}
Cn7    qn7 0 {cload}

.control
set num_threads=1
save v(r0p) v(r0n) v(q0)
tran $&tstep_cs $&stop_cs 0 $&tstep_cs
rusage all

set wr_vecnames
set wr_singlescale
option numdgt=9
let ring = v(r0p) - v(r0n)
wrdata wave.dat ring v(q0)
.endc
.end
