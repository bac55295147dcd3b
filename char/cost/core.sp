* core.sp   filter_core of npath_bpf alone, from ideal clocks

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* The driver repeats these after the deck. The phases are those of bench
* tones_core with 30 ps edges and no gap, and VIN carries only its common
* mode, as in the block runs.
.param fo_mhz = 500
.param edge   = 30p
.param stop   = 350n
.param tstep  = 50p

.param period = {1e-6 / fo_mhz}
.param width  = {period / 8 - edge}

.csparam stop_cs  = {stop}
.csparam tstep_cs = {tstep}

* ------------------------------------------------------------------------------
* Core and sources
* ------------------------------------------------------------------------------

Xfc    vin vout g0 g1 g2 g3 g4 g5 g6 g7 vdd 0 filter_core
Vdd    vdd 0 {vdd}
Rsrc   vin cm 50
Vcm    cm 0 0.30
Cload  vout 0 100f

Vg0    g0 0 pulse(0 {vdd} {period + 0 * period / 8 - edge / 2} {edge} {edge} {width} {period})
Vg1    g1 0 pulse(0 {vdd} {period + 1 * period / 8 - edge / 2} {edge} {edge} {width} {period})
Vg2    g2 0 pulse(0 {vdd} {period + 2 * period / 8 - edge / 2} {edge} {edge} {width} {period})
Vg3    g3 0 pulse(0 {vdd} {period + 3 * period / 8 - edge / 2} {edge} {edge} {width} {period})
Vg4    g4 0 pulse(0 {vdd} {period + 4 * period / 8 - edge / 2} {edge} {edge} {width} {period})
Vg5    g5 0 pulse(0 {vdd} {period + 5 * period / 8 - edge / 2} {edge} {edge} {width} {period})
Vg6    g6 0 pulse(0 {vdd} {period + 6 * period / 8 - edge / 2} {edge} {edge} {width} {period})
Vg7    g7 0 pulse(0 {vdd} {period + 7 * period / 8 - edge / 2} {edge} {edge} {width} {period})

.ic v(xfc.c0)=0.30 v(xfc.c1)=0.30 v(xfc.c2)=0.30 v(xfc.c3)=0.30
+   v(xfc.c4)=0.30 v(xfc.c5)=0.30 v(xfc.c6)=0.30 v(xfc.c7)=0.30

.control
set num_threads=1
save v(g0) v(vout)
tran $&tstep_cs $&stop_cs 0 $&tstep_cs
rusage all

set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata wave.dat v(g0) v(vout)
.endc
.end
