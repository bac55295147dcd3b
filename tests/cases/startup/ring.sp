* ring.sp   behavioural ring in place of npath_bpf for the start-up checks

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* The test replaces each @NAME@ before the run, and writes a copy of
* benches/startup.ctl beside this deck. Each start runs the frequency law in
* MHz of its case, a function of time, and the seeded start keeps the order
* of the third ring mode until @THIRD@.
.param vdd         = 1.2
.param ramp        = 100n
.param run         = 1000n
.param seeded      = 0
.param control     = 0.1
.param check_from  = 500n
.param check_every = 50n

.param ramp_end = {seeded ? 0 : ramp}

.csparam vdd_cs         = {vdd}
.csparam ramp_cs        = {ramp_end}
.csparam run_cs         = {ramp_end + run}
.csparam check_from_cs  = {check_from}
.csparam check_every_cs = {check_every}

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* The phase in cycles is the charge of 1 pF fed with 1 uA for each MHz of the
* law. Phase k rises at its place in the order, in eighths of a cycle.
.subckt ring ctl
.param third = {seeded * @THIRD@}
Bph    0   ph I = 1e-6 * (time > 0) * ({seeded} ? (@SEEDED@) : (v(ctl) < 0.5 ? (@LOW@) : (@HIGH@)))
Cph    ph  0  1p
Rleak  ph  0  1e15
Bmode  odd 0  V = time < {third} ? 1 : 0
Br0p   r0p 0  V = 0.6 + 0.25 * sin(6.283185307179586 * v(ph))
Br0n   r0n 0  V = 0.6 - 0.25 * sin(6.283185307179586 * v(ph))
Bg0    g0  0  V = 0.6 * (1 + tanh(3 * sin(6.283185307179586 * (v(ph) - 0.25 - (v(odd) ? 0 : 0) / 8))) / tanh(3))
Bg1    g1  0  V = 0.6 * (1 + tanh(3 * sin(6.283185307179586 * (v(ph) - 0.25 - (v(odd) ? 3 : 1) / 8))) / tanh(3))
Bg2    g2  0  V = 0.6 * (1 + tanh(3 * sin(6.283185307179586 * (v(ph) - 0.25 - (v(odd) ? 6 : 2) / 8))) / tanh(3))
Bg3    g3  0  V = 0.6 * (1 + tanh(3 * sin(6.283185307179586 * (v(ph) - 0.25 - (v(odd) ? 1 : 3) / 8))) / tanh(3))
Bg4    g4  0  V = 0.6 * (1 + tanh(3 * sin(6.283185307179586 * (v(ph) - 0.25 - (v(odd) ? 4 : 4) / 8))) / tanh(3))
Bg5    g5  0  V = 0.6 * (1 + tanh(3 * sin(6.283185307179586 * (v(ph) - 0.25 - (v(odd) ? 7 : 5) / 8))) / tanh(3))
Bg6    g6  0  V = 0.6 * (1 + tanh(3 * sin(6.283185307179586 * (v(ph) - 0.25 - (v(odd) ? 2 : 6) / 8))) / tanh(3))
Bg7    g7  0  V = 0.6 * (1 + tanh(3 * sin(6.283185307179586 * (v(ph) - 0.25 - (v(odd) ? 5 : 7) / 8))) / tanh(3))
.ends ring

Xdut   vctrl ring
Vctrl  vctrl 0 {control}

.control
set num_threads=1
.endc

.include startup.ctl
.end
