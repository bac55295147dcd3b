* tones.sp   filter-core gain at tones around the clock, ideal clocks

* One thread a run. ngspice otherwise starts a thread for each core it may
* use, and on a shared machine those threads spin while other runs hold the
* cores.
.control
set num_threads=1
.endc

* ------------------------------------------------------------------------------
* Clock, window and tones
* ------------------------------------------------------------------------------

* Defaults for runs outside signoff. ngspice keeps the last definition, and
* signoff repeats the parameters it sets after the deck.
.param fo_mhz    = 400
.param amplitude = 10m
.param edge      = 30p
.param gap       = 0
.param rsource   = 50
.param window_ns = 400
.param settle_ns = 400
.param step      = 50p
.param sweep     = 0

.param period  = {1e-6 / fo_mhz}
.param cycles  = {floor(window_ns * 1e-9 / period + 0.5)}
.param window  = {cycles * period}
.param bin     = {1 / window}
.param far     = {floor(50e6 * window + 0.5)}
.param start   = {ceil(settle_ns * 1e-9 / period) * period}
.param stop    = {start + window}
.param width   = {period / 8 - edge - gap}

* Short form: four tones on both sides of the clock, none the mirror
* 2*Fo - f of another, and the two far tones. The lower far tone is moved in
* by one bin, because Fo - 50 MHz would be the mirror of Fo + 50 MHz. A
* nonzero sweep gives one tone at Fo + sweep bins instead.
.param short = {sweep == 0 ? amplitude : 0}
.param f1 = {fo_mhz * 1e6 + bin}
.param f2 = {fo_mhz * 1e6 - 2 * bin}
.param f3 = {fo_mhz * 1e6 + 3 * bin}
.param f4 = {fo_mhz * 1e6 - 4 * bin}
.param f5 = {fo_mhz * 1e6 + far * bin}
.param f6 = {fo_mhz * 1e6 - (far - 1) * bin}
.param f0 = {fo_mhz * 1e6 + sweep * bin}

.csparam fo_mhz = {fo_mhz}
.csparam cycles = {cycles}
.csparam settle = {floor(start / period + 0.5)}
.csparam far    = {far}
.csparam sweep  = {sweep}

* ------------------------------------------------------------------------------
* Filter core
* ------------------------------------------------------------------------------

Xfc    vin vout g0 g1 g2 g3 g4 g5 g6 g7 vdd 0 filter_core
Vdd    vdd 0 {vdd}
Cload  vout 0 100f

Rsrc   vin t0 {rsource}
Vt0    t0 t6 dc 0 sin(0 {amplitude - short} {f0})
Vt6    t6 t5 dc 0 sin(0 {short} {f6})
Vt5    t5 t4 dc 0 sin(0 {short} {f5})
Vt4    t4 t3 dc 0 sin(0 {short} {f4})
Vt3    t3 t2 dc 0 sin(0 {short} {f3})
Vt2    t2 t1 dc 0 sin(0 {short} {f2})
Vt1    t1 cm dc 0 sin(0 {short} {f1})
Vcm    cm 0 dc 0.30

* Phase k is high for one eighth of the period from k/8 of it, timed at half
* supply, less the gap, which is split between both edges. Every phase starts
* one period late, so all switches are open in op.
Vg0    g0 0 pulse(0 {vdd} {period + 0 * period / 8 + (gap - edge) / 2} {edge} {edge} {width} {period})
Vg1    g1 0 pulse(0 {vdd} {period + 1 * period / 8 + (gap - edge) / 2} {edge} {edge} {width} {period})
Vg2    g2 0 pulse(0 {vdd} {period + 2 * period / 8 + (gap - edge) / 2} {edge} {edge} {width} {period})
Vg3    g3 0 pulse(0 {vdd} {period + 3 * period / 8 + (gap - edge) / 2} {edge} {edge} {width} {period})
Vg4    g4 0 pulse(0 {vdd} {period + 4 * period / 8 + (gap - edge) / 2} {edge} {edge} {width} {period})
Vg5    g5 0 pulse(0 {vdd} {period + 5 * period / 8 + (gap - edge) / 2} {edge} {edge} {width} {period})
Vg6    g6 0 pulse(0 {vdd} {period + 6 * period / 8 + (gap - edge) / 2} {edge} {edge} {width} {period})
Vg7    g7 0 pulse(0 {vdd} {period + 7 * period / 8 + (gap - edge) / 2} {edge} {edge} {width} {period})

* The path capacitors start at their DC level, the common mode of VIN.
.ic v(xfc.c0)=0.30 v(xfc.c1)=0.30 v(xfc.c2)=0.30 v(xfc.c3)=0.30
+   v(xfc.c4)=0.30 v(xfc.c5)=0.30 v(xfc.c6)=0.30 v(xfc.c7)=0.30

* Saved from two steps before the window, so that the window's first segment
* is whole
.tran {step} {stop} {start - 2 * step}

.control
run

* Plan of the run for the measurement script, tones in bins of the window
echo "fo_mhz $&fo_mhz" > tones.plan
echo "cycles $&cycles" >> tones.plan
echo "settle $&settle" >> tones.plan
if sweep = 0
  let lower = 1 - far
  echo "tones 1 -2 3 -4" >> tones.plan
  echo "far $&far $&lower" >> tones.plan
else
  echo "tones $&sweep" >> tones.plan
end

set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata tones.dat v(vin) v(vout)
.endc
.end
