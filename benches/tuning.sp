* tuning.sp   clock frequency of npath_bpf with VCTRL stepped

* One thread a run. ngspice otherwise starts a thread for each core it may
* use, and on a shared machine those threads spin while other runs hold the
* cores.
.control
set num_threads=1
.endc

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* VCTRL steps from 0.1 V to 1.0 V in ten levels. The first is held for the
* start and the loops to settle, each later one for four time constants of
* the tail loop at ss_hot (33 ns, the slowest after a control step) and five
* periods of a 250 MHz clock.
.param first = 150n
.param hold  = 155n
.param edge  = 1n

.param e1  = {first}
.param e2  = {e1 + hold}
.param e3  = {e2 + hold}
.param e4  = {e3 + hold}
.param e5  = {e4 + hold}
.param e6  = {e5 + hold}
.param e7  = {e6 + hold}
.param e8  = {e7 + hold}
.param e9  = {e8 + hold}
.param e10 = {e9 + hold}

.csparam vdd_cs = {vdd}
.csparam e1_cs  = {e1}
.csparam e2_cs  = {e2}
.csparam e3_cs  = {e3}
.csparam e4_cs  = {e4}
.csparam e5_cs  = {e5}
.csparam e6_cs  = {e6}
.csparam e7_cs  = {e7}
.csparam e8_cs  = {e8}
.csparam e9_cs  = {e9}
.csparam e10_cs = {e10}

* ------------------------------------------------------------------------------
* Block and sources
* ------------------------------------------------------------------------------

Xdut   vdd 0 vin vout vctrl iref npath_bpf
Vdd    vdd 0 {vdd}
Vctrl  vctrl 0 pwl(0 0.1 {e1} 0.1 {e1 + edge} 0.2 {e2} 0.2 {e2 + edge} 0.3
+      {e3} 0.3 {e3 + edge} 0.4 {e4} 0.4 {e4 + edge} 0.5 {e5} 0.5 {e5 + edge} 0.6
+      {e6} 0.6 {e6 + edge} 0.7 {e7} 0.7 {e7 + edge} 0.8 {e8} 0.8 {e8 + edge} 0.9
+      {e9} 0.9 {e9 + edge} 1.0)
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
tran 50p $&e10_cs 0 50p

echo "vdd $&vdd_cs" > tuning.plan
echo "vctrl 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0" >> tuning.plan
echo "ends $&e1_cs $&e2_cs $&e3_cs $&e4_cs $&e5_cs $&e6_cs $&e7_cs $&e8_cs $&e9_cs $&e10_cs" >> tuning.plan
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata tuning.dat v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
.endc
.end
