* pushing.sp   clock shift of npath_bpf for supply steps of 60 mV

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* Defaults for runs outside signoff, which repeats its parameters after the
* deck. Each supply level is held for a settle and a window of 55 periods,
* nominal first, then 60 mV above, back to nominal and 60 mV below.
.param fo_mhz  = 500
.param settle  = 150n
.param periods = 55
.param step    = 60m
.param edge    = 1n

.param window  = {periods * 1e-6 / fo_mhz}
.param level   = {settle + window}
.param t1      = {level}
.param t2      = {t1 + level}
.param t3      = {t2 + level}
.param t4      = {t3 + level}

.csparam vdd_cs    = {vdd}
.csparam fo_target = {fo_mhz}
.csparam tune_from = {settle}
.csparam tune_to   = {t1}
.csparam tune_stop = {t4}
.csparam t1_cs     = {t1}
.csparam t2_cs     = {t2}
.csparam t3_cs     = {t3}
.csparam t4_cs     = {t4}
.csparam settle_cs = {settle}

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

.ic v(xdut.r0p)={vdd - 0.0000} v(xdut.r0n)={vdd - 0.5000} v(xdut.r1p)={vdd - 0.0190} v(xdut.r1n)={vdd - 0.4810}
+   v(xdut.r2p)={vdd - 0.0732} v(xdut.r2n)={vdd - 0.4268} v(xdut.r3p)={vdd - 0.1543} v(xdut.r3n)={vdd - 0.3457}
+   v(xdut.r4p)={vdd - 0.2500} v(xdut.r4n)={vdd - 0.2500} v(xdut.r5p)={vdd - 0.3457} v(xdut.r5n)={vdd - 0.1543}
+   v(xdut.r6p)={vdd - 0.4268} v(xdut.r6n)={vdd - 0.0732} v(xdut.r7p)={vdd - 0.4810} v(xdut.r7n)={vdd - 0.0190}
+   v(xdut.xvco.hold)=0 v(xdut.xvco.holdn)={vdd}

.include vco_table.inc
.include tune.ctl

.control
* ------------------------------------------------------------------------------
* Windows of the tuned run for the measurement script
* ------------------------------------------------------------------------------

let above_from = t1_cs + settle_cs
let back_from  = t2_cs + settle_cs
let below_from = t3_cs + settle_cs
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
