* current.sp   supply current of npath_bpf at one clock frequency

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* Defaults for runs outside signoff, which repeats its parameters after the
* deck. The ring starts kicked into its fundamental mode with the start-up
* bypass released, and the bias settles from its operating point.
.param fo_mhz   = 500
.param settle   = 150n
.param periods  = 60

.csparam vdd_cs    = {vdd}
.csparam fo_target = {fo_mhz}
.csparam tune_from = {settle}
.csparam tune_to   = {settle + periods * 1e-6 / fo_mhz}
.csparam tune_stop = {settle + periods * 1e-6 / fo_mhz}

* ------------------------------------------------------------------------------
* Block and sources
* ------------------------------------------------------------------------------

Xdut   vdd 0 vin vout vctrl iref npath_bpf
Vdd    vdd 0 {vdd}
Vctrl  vctrl 0 0.5
Iref   vdd iref 20u
Rsrc   vin cm2 50
Vcm    cm 0 0.30
Vtone  cm2 cm dc 0 sin(0 10m {fo_mhz * 1e6 + 3e6})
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
* Supply current of the tuned run for the measurement script
* ------------------------------------------------------------------------------

echo "fo_mhz $&fo_target" > current.plan
echo "vdd $&vdd_cs" >> current.plan
echo "from $&tune_from" >> current.plan
echo "to $&tune_stop" >> current.plan
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata current.dat v(xdut.g0) i(Vdd)
.endc
.end
