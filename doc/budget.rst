==================
CPU budget report
==================

Model evaluation is most of the cost of every ngspice run of the project, so
the cost of a run follows the number of device instances and the simulated
time. CI must end within 60 minutes on a machine that may have only two
cores, and "blotile architecture", section 7, sets a goal of 100 CPU minutes
for the whole CI run from the first step that runs rows on the schematic.

Every figure below is CPU time (user and system) of one ngspice process with
one thread, taken by ``/usr/bin/time`` on this machine (8 cores) while other
jobs ran beside it, so figures can vary by about 5% between repeats.


1. Cost of the filter core
==========================

The deck is bench ``tones_core`` at tt and 400 MHz: 400 ns of settle and a
window of 400 ns, 800 ns simulated in all, with eight ideal clocks of 30 ps
edges. The netlists are the extracted ``filter_core`` of the sign-off tool
(parasitics "c"), which holds one device per finger. The cost per simulated
ns of each netlist is given in the following table.

==========================================  =========  ===========  ===========
Netlist                                     MOSFETs    50 ps step   25 ps step
                                                       (ms per ns)  (ms per ns)
==========================================  =========  ===========  ===========
45 um switches, 20 fingers of 2.25 um       160        82.9         101.7
The same, fingers merged (ng = 20)          8          9.2          10.7
45 um switches, 5 fingers of 9 um           40         20.8         31.2
30 um switches, 5 fingers of 6 um (sized)   40         23.1         32.1
==========================================  =========  ===========  ===========

The first line is the netlist of commit 4fea294 and the last that of commit
785da0e, whose sign-off ended SIGNOFF OPEN. The netlists of the second and
third lines were made for this report only, the merged one by a script and the
5-finger one from a layout that was never committed. All four lines were timed
by one-off runs before commit e29b79a. The project keeps neither those
netlists nor the decks, so the figures of this section and the next cannot be
rerun from a commit. A repeat of the first line gave 79.1 ms per ns. Halving
the step costs 16% to 50% more, because the solver's own steps at the 30 ps
clock edges set much of the pace.

The sized core costs 0.023 s per simulated ns at the 50 ps step and 0.032 s at
25 ps, against 0.083 s and 0.102 s for the 20-finger switches.


2. Fewer and wider fingers
==========================

Two remedies were open: fewer and wider switch fingers, or a netlist in which
the fingers of each device are merged into one kit instance and signed off
through signoff's ``extracted`` setting. The fingers were widened, so the
extracted netlist of the sign-off tool stays the one that is simulated, with
a quarter of the instances.

A merged netlist would not have matched the per-finger one. The kit model of
sg13_lv_nmos divides the outer fringe capacitance by ng (``cfrw = 2e-16 /
ng``), so one instance of ng = 20 carried 23.7 fF from gate to drain at a gate
of 1.2 V, against 32.2 fF for twenty separate fingers, and the tone gains of
the merged core moved by up to 4.1%. Twenty instances merged with m = 20
instead agreed within 0.6%.

The gate poly of SG13G2 has a sheet resistance of 7.0 Ohm/sq (6.2 to 7.8,
SG13G2 process specification, section 2.7), and the extraction carries no
poly resistance. The gate resistance and its effect are given in the
following table, for a finger contacted at both ends (R = Rsh W / (12 L) for
each finger).

=====================  ==========  ===========  ==========  ================
Switch                 Gate (Ohm)  Cgate (fF)   tau (ps)    Delay, simulated
=====================  ==========  ===========  ==========  ================
45 um, 20 x 2.25 um    0.51        87.5         0.04        0.04 ps
45 um, 5 x 9 um        8.1         87.5         0.71        0.68 ps
30 um, 5 x 6 um        5.4         58           0.31        not simulated
=====================  ==========  ===========  ==========  ================

The simulated delay is the shift of the 50% point of the channel conductance
after a 30 ps gate edge, with each finger cut into eight segments of poly
resistance fed from both ends, by a one-off deck of the same kind. For 5
fingers of 9 um, the integral of the conductance over a 250 ps pulse fell by
0.031%. The sized switch has two thirds of that resistance and capacitance, so
its time constant of about 0.3 ps is under 1% of the edge. The 30 um line is a
hand figure scaled from the 45 um ones.


3. Runs of the sizing step
==========================

The runs that this step added, with their cost, are listed in the following
table. The tones runs of ``make char`` and of the tones checks do not run in
CI.

===========================================  =========  =========  ======  ========
Run                                          Where      Simulated  Step    CPU (s)
===========================================  =========  =========  ======  ========
tones_core, short form, one corner and Fo    make char  800 ns     50 ps   18.5
tones_core, sweep, one tone                  make char  800 ns     50 ps   18.5
tones_core, half step                        make char  800 ns     25 ps   25.7
tones_core, settle of 800 ns                 make char  1,200 ns   50 ps   26.9
Q-formula check, ideal switches, one Fo      CI         683 ns     50 ps   0.25
Review case R1, 8 kit switches, schematic    CI         800 ns     50 ps   4.7
===========================================  =========  =========  ======  ========

``make char`` runs the short form at three corners and three Fo, 16 sweep runs
and three more for the checks, about 28 runs or 9 CPU minutes of simulation,
and took 41 CPU minutes in all with the leaf and delay-cell runs and the
extractions (commit 785da0e).


4. CI time
==========

``.ci/run`` on a clean clone of commit 7a76ba6, with an empty HOME and a
read-only copy of the shared folder, took 52 s of wall time and 89 s of CPU
time (user and system of all its commands) on 8 cores, and ended with 462
tests passed and SIGNOFF OPEN. That is 1.5 CPU minutes against the goal of
100. The tests' own ngspice runs (the Q-formula check and review case R1)
run in one thread each, as those of signoff do, because ngspice starts two
OpenMP threads by default and the second doubled the CPU time of the R1 run
without shortening it.


5. Estimate for the whole block
===============================

A probe of the whole block at schematic level (249 MOSFETs, "blotile
architecture", section 7) cost 0.21 s per simulated ns, of which the switched
core alone took 0.007 s. The extracted core of section 1 costs 0.023 s, so
the extracted block is expected near 0.226 s per ns if the command circuit is
drawn with few, wide fingers as the switches are. Each tuned run carries a
start and a clock-timing window of 50 periods (up to 167 ns at 300 MHz), and
the pushing bench times four settled windows (667 ns at 300 MHz). The
estimate at 0.226 s per ns is given in the following table.

=================================================  ====  ===============  =============
Item                                               Runs  Simulated (ns)   CPU (min)
=================================================  ====  ===============  =============
Build, DRC, LVS, extraction and unit tests         1                      15
tones, 3 Fo at 3 corners                           9     967 each         33
tuning                                             3     1,200 each       14
pushing, 2 Fo                                      6     834 each         19
current and phases                                 9     267 each         9
startup, 3 starts at 3 corners                     9     1,200 each       41
phase_gap_mc, 30 samples                           30    317 each         36
ripple and phase noise (stretch)                   6     700 each         16
Faults: 18 entries                                 18    867 each         59
Total                                                                     242
=================================================  ====  ===============  =============

The estimate is 242 CPU minutes against the plan's goal of 100, or about 121
minutes on two cores. The goal holds from the first step that runs rows on the
schematic, so the command-circuit step must bring this down by a factor of
about 2.4. The levers are those of the plan: a settled ring and bias state
for each corner and Fo applied with ``.ic`` (most of the tuning, start and
timing time), path capacitors started at their steady charge (most of the
400 ns tones settle, which section 3 of the tones bench checks shows is
already at its residue), fewer device instances in the command circuit, and
fault entries that share a build. None of these has been measured yet.


6. Runs of the crossing step
============================

The sizing rerun at the crossings added the runs in the following table.
The CPU times were taken on commit 9bdd2e7 in the same way as above.

===============================================  ==========  ========
Run                                              Where       CPU (s)
===============================================  ==========  ========
Sizing search, 209 designs at five corners       CI, sizing  9 to 13
Tones bench on the linear core, 0 and 20 ps gap  CI          7.4
Edge share and gate charge of the plain switch   CI          0.2
tones_core at a crossing, 500 MHz, extraction    make char   29.7
===============================================  ==========  ========

``make char`` now adds six tones runs at the crossings and the leaf and core
benches at two more corners. It took 54 CPU minutes and 15.5 minutes of wall
time on 8 cores at commit ca7e175.

``.ci/run`` on a clean clone of commit 9bdd2e7, with an empty HOME and a
read-only copy of the shared folder, took 86 s of wall time and 130 s of CPU
time on 8 cores, and 109 s of wall time and 135 s of CPU time with every
process held to two cores by taskset. Both ended with 507 tests passed and
SIGNOFF OPEN. The tests take about 37 s of CPU time, against about 28 s
before this step.


7. Cost per simulated ns by part
================================

Every part of the block was run alone and the whole block under each
simulator setting, at tt with VCTRL = 0.48211 V from the committed table
(Fo = 500.33 MHz), one ngspice thread and ``tran 50p T 0 50p`` unless a
setting says otherwise. The cost of 100 ns is the difference between a run of
250 ns and one of 350 ns from the same start, so that neither the operating
point nor the start counts. The decks are in ``char/cost/`` and every figure
of this section is printed by ``tclsh char/cost.tcl cost parts`` (add
``-keep`` to report on runs already made) at commit f5576b9.

Other workers' ngspice runs shared the 8 cores throughout (load average 3.2
to 20 at the start and end of the runs). The counters of ngspice's ``rusage
all`` are exact and repeat, but the CPU time of two identical runs of the
whole block differed by 30% (1.92 ms and 1.45 ms an iteration), and the
difference of two such times is worse still (470 ms and 160 ms per ns).
Each cost is therefore given twice: as the difference of the two CPU times,
and as the iterations per ns of that difference times the CPU time an
iteration of the longer run, which is the steadier figure. ngspice's own
load time exceeded the CPU time in some runs, so it is not used.


7.1 Instances
-------------

The MOSFET instances of each part of the schematic are given in the
following table. An instance with ng > 1 is one instance to ngspice.

===========================================  ========
Part                                         MOSFETs
===========================================  ========
Ring, 8 delay cells                          40
Bias: replica, OTAs, V-to-I, start-up        48
Converters, 8 of 13                          104
XNOR gates, 8 of 8                           64
Buffer chains, 8 of 6, and the CK inverter   50
Filter core, 8 switches                      8
Whole block                                  314
===========================================  ========


7.2 Parts
---------

The ring was run with its bias and unloaded outputs, and CK tied high so
that the start-up bypass stays released. The converters, the converters with
their gates, and the whole ``xor_bank`` were driven by ideal sines at Fo/2
with the ring's levels (0.857 V to 1.200 V at R0P), VBN (0.438 V) and Fo
taken from the block and the phases of the ring, with 20 fF on each
converter output, 5 fF on each gate output and 60 fF on each phase. The
core had ideal clocks of 30 ps edges as in bench ``tones_core``. The block without bias is the ring, ``xor_bank`` and core
with VPG and VBN held by sources at the block's settled values, which is how
the plan's probe was built. The figures are given in the following table.

=======================  =======  ======  ========  ==========  ==========  =========  ===========
Part                     MOSFETs  Points  Rejected  Iterations  Iterations  CPU an     Cost
                                  per ns            per point   per ns      iteration  (ms per ns)
                                                                            (ms)
=======================  =======  ======  ========  ==========  ==========  =========  ===========
Ring and bias (526 MHz)  88       20.0    0%        3.75        75.0        0.408      31 (31)
Converters               104      20.0    0%        3.99        79.8        0.478      38 (44)
Converters and gates     168      20.0    0%        4.91        98.2        0.825      81 (96)
xor_bank                 218      56.6    32.5%     4.17        235.8       1.213      286 (382)
filter_core              8        72.8    11.8%     2.64        192.4       0.057      11 (9)
Block without bias       266      55.6    31.4%     4.24        235.8       1.399      330 (240)
Whole block              314      56.2    31.4%     4.22        237.3       1.915      455 (470)
Whole block, repeat      314      56.2    31.4%     4.22        237.3       1.453      345 (160)
=======================  =======  ======  ========  ==========  ==========  =========  ===========


The cost is the iterations per ns times the CPU time an iteration, with the
difference of the CPU times in parentheses. A step of 20 points per ns is
the 50 ps limit, so the ring, the converters and the gates never shorten it
and no point is rejected. The buffer chains do: once the chains drive the
phases, the bank and the whole block take 56 points per ns, of which 31% are
rejected, and the block runs at exactly the rate of its bank with or without
the bias circuit. The core alone takes more points than the block because
its ideal pulses put breakpoints at every edge, but it has only 8 MOSFETs.


7.3 Simulator settings
----------------------

The whole block under each setting is given in the following table. Fo is
measured over 150 ns to 350 ns from the ring's differential crossings.

=============  ======  ========  ==========  ==========  ===========  ========  ========
Setting        Points  Rejected  Iterations  Iterations  Cost         Fo (MHz)  Fo shift
               per ns            per point   per ns      (ms per ns)
=============  ======  ========  ==========  ==========  ===========  ========  ========
trap, trtol 7  56.2    31.4%     4.22        237.3       345 to 455   500.326
trtol 15       24.5    11.6%     4.98        122.0       188 (125)    499.959   -0.073%
step 25 ps     56.3    14.9%     4.16        233.9       353 (392)    500.652   +0.065%
step 100 ps    55.5    31.5%     4.24        235.6       354 (392)    500.321   -0.001%
gear           95.0    33.5%     3.96        376.1       589 (671)    500.109   -0.043%
=============  ======  ========  ==========  ==========  ===========  ========  ========


The step of 50 ps does not bind on the whole block, so 100 ps changes
nothing, and 25 ps only turns rejected points into accepted ones (56.3 points
per ns, of which 14.9% rejected, against 31.4%). It moved Fo by +0.065%,
which is the size of the step error of the 50 ps runs. Gear costs 58% more.
A trtol of 15 halves the iterations per ns, against the 11% saving that the
plan's probe showed, and moves Fo by -0.073% (-0.14% against the 25 ps run).
It may be used only once the step-halving check of the tones bench passes
with the real clock at that setting, which has not been run.


7.4 Cost per MOSFET
-------------------

Every part costs between 4.6 us and 6.1 us of CPU time per MOSFET and
iteration (ring and bias 4.6, converters 4.6, converters and gates 4.9, bank
5.6, block without bias 5.3, whole block 4.6 to 6.1, the spread of the
machine). The cost of a run is therefore the number of instances times the
iterations per ns that the fastest edges set, times about 4.9 us. For the
first schematic that is 314 x 237.3 x 4.9 us = 0.37 s per ns, or 1.16 ms per
ns for each MOSFET, which is the 1.15 ms that the CI run of 0.36 s per ns
gives.

The figure of 1.15 ms against the probe's 0.84 ms is a difference of rate,
not of devices. The bias circuit adds 48 instances but no time point, so it
costs 15% of the block, and the block without it still costs 5.3 us an
instance and iteration at 236 iterations per ns. At the same cost an
iteration, the probe's 0.84 ms means about 170 iterations per ns, 28% fewer,
which can only come from the edges of its own converters, static XORs of 12
transistors and drivers. The probe's deck was not kept, so its rate was not
measured. The spread of 30% in CPU time
between identical runs on a shared machine is as large as the difference
itself, so a comparison of costs per ns across machines or days must use the
counters.


7.5 Device budget
-----------------

At 4.9 us per MOSFET and iteration, 0.14 s per ns allows 28,600 MOSFET
iterations per ns. The first schematic uses 74,500 (314 x 237.3). No device
count meets the budget at the rate of the present chains with trtol = 7,
because it would allow only 120 instances. With trtol = 15 (122 iterations
per ns), the whole block may hold 234 instances, which the revisions of the
ring and bias and of the phases must keep within the following table.

===========================================  =====  ========
Part                                         Now    Budget
===========================================  =====  ========
Ring, 8 delay cells                          40     40
Bias: replica, OTAs, V-to-I, start-up        48     40
Converters                                   104    48
XNOR gates                                   64     48
Buffer chains and the CK inverter            50     50
Filter core                                  8      8
Whole block                                  314    234
Iterations per ns (trtol = 15)               122    122
===========================================  =====  ========

Every instance is evaluated at every iteration, so a device in the quiet bias
circuit costs as much as one in a chain, and a part may take instances from
another only if the total stays within 234. A revision whose chains or
switches have faster edges raises the rate, and the budget then falls in
proportion. Each revision is measured with ``tclsh char/cost.tcl cost parts``
against the 122 iterations per ns and the 234 instances. The 4.9 us is a
figure of this machine, so the budget holds on the CI machine only if its
cost an iteration is no higher.


7.6 Settling of the bias loops
------------------------------

The settle of each supply level of the pushing bench and the hold of each
step of the tuning bench are set by the bias loops. The block was started as
bench ``phases`` starts it, with VCTRL from the table, stepped at 300 ns by
60 mV on VDD or by 0.1 V on VCTRL with an edge of 1 ns, and run to 2,500 ns
(deck ``char/cost/step.sp``, ``tclsh char/cost.tcl settle_ss_hot settle_tt
settle_ff_cold`` at commit f5576b9). Fo is taken period by period from the
rising crossings of R0P - R0N. The time constant is a fit of one exponential
to Fo from 200 ns after the step, and the settle times are those after which
a 20 ns running mean of Fo stays within 0.05% and 0.01% of the fitted final
value. The figures are given in the following table. Below 0.4 V the ff_cold
table has no point, so its 500 MHz runs use 0.33081 V from ring-only timing.

=======  =====  ==========  ======  =========  ========  =======  ====  =====  =======
Corner   Fo     VCTRL (V)   Step    Fo before  Fo final  Shift    tau   0.05%  0.01%
         (MHz)                      (MHz)      (MHz)              (ns)  (ns)   (ns)
=======  =====  ==========  ======  =========  ========  =======  ====  =====  =======
ss_hot   500    0.89651     +60 mV  499.994    520.248   +4.051%  783   954    > 2,200
ss_hot   500    0.89651     -60 mV  499.994    473.560   -5.287%  734   651    1,813
ss_hot   300    0.21369     +60 mV  293.543    294.234   +0.236%  612   674    1,701
ss_hot   300    0.21369     -60 mV  293.543    291.875   -0.568%  624   764    1,813
ss_hot          0.5 to 0.6  +0.1 V  403.059    435.166   +7.966%        81     109
tt       500    0.48211     +60 mV  500.330    503.438   +0.621%  739   858    2,161
tt       500    0.48211     -60 mV  500.330    496.747   -0.716%  759   872    > 2,200
tt       300    0.15626     -60 mV  302.224    301.524   -0.232%  724   918    > 2,200
ff_cold  500    0.33081     -60 mV  501.082    499.302   -0.355%  616   687    1,965
ff_cold  553    0.4         -60 mV  553.196    551.025   -0.393%  579   683    1,928
=======  =====  ==========  ======  =========  ========  =======  ====  =====  =======

Four time constants of the slowest case are 3.1 us. The slow tail is the
swing reference. Its filtered node REFF settles with a time constant of
0.58 us (ff_cold) to 0.82 us (ss_hot), that of the rhigh filter resistor
into the cmim to VDD. The mirror device that draws IREF through the swing
resistor carries about 0.7% more current with 60 mV more drain voltage, so
VDD - REFF moves by about 3.5 mV after the step, and it does so through that
filter. RTAIL, RTAILF and TREF follow
it through the replica loop with the same time constant, VPG and VBN come
within 0.1 mV of their final levels about 250 ns after the step, and IREFF,
VG and SRC return with about 55 ns.
Fo first overshoots (521.0 MHz 100 ns after the +60 mV step at ss_hot and
500 MHz) and comes back within about 150 ns, and the slow tail then carries
0.1% to 0.15% of Fo. A settle of 150 ns, as the pushing bench has, therefore
reads each shifted level about 0.1% off its final value. The recount of the
plan counted pushing runs of 782 ns to 1,048 ns with three settles of four
loop time constants. With four time constants of 2.3 us to 3.1 us, a pushing
run would need about 10 us, unless the slow tail is made small enough that
the fast loops set the settle.

The step of VCTRL is not exponential. Fo dips to 379.6 MHz in the first
10 ns, overshoots to 454.0 MHz 30 ns after the step, rings with a period of
about 50 ns and holds 0.01% after 109 ns, while REFF moves by only 0.05 mV.
The tuning bench's hold of 110 ns is therefore just long enough at 0.01%.

In three runs the step of +60 mV stopped every phase: tt at 300 MHz (the last
rise of G0 64 ns after the step) and ff_cold at 500 MHz and at 0.4 V (within
4 ns). CK then stops, HOLD rises to VDD through its pull-up and the start-up
bypass closes again, so those runs do not show the working block and are
left out of the table. The 300 MHz run at ff_cold was not made.


8. Settled starts and run lengths
=================================

The clocked benches (phases, current and pushing) start from a settled state
of the command circuit for their corner and Fo, applied with ``.ic`` by the
runner ``benches/clocked.tcl``, and time 20 periods after a settle of 20 ns
(command circuit, section 2). ``char/state.tcl`` writes the 21 states of
``benches/state/`` from bench ``settle``: nine nominal states, each tuned from
the VCTRL table after a kicked start and 400 ns of settle, and the supply
levels 60 mV above and below the corner supply at 300 MHz and 500 MHz, each
run once at the nominal control from its own operating point. The states
name commit 11f7e4e. Their nine nominal runs took 19.3 minutes of wall time
and 71 CPU minutes on 8 cores beside other work, and the twelve levels, made
in two calls, about 58 CPU minutes.

The swing reference settles with a time constant of 0.58 us to 0.82 us
after a supply step (section 7.6), so four time constants do not fit a CI
run. Each supply level of the pushing bench is therefore read from its own
settled state, which puts the filtered node at its final value from the
operating point. At tt and 500 MHz these levels gave 503.46 MHz and
496.72 MHz, and at ss_hot 520.27 MHz and 473.62 MHz, against 503.438 MHz,
496.747 MHz, 520.248 MHz and 473.560 MHz fitted to the end of the 2,500 ns
step runs of section 7.6, which agree within 0.013%.

Every bench deck sets ``num_threads=1``. Without it ngspice starts a thread
for each core of its affinity mask, whatever OMP_NUM_THREADS says. One warm
phases run at tt and 500 MHz took 30 s of CPU time held to one core, 31 s on
two free cores, and 364 s on two cores that another run already held,
because the idle thread spins. With the setting it took 25.7 s on two cores.
The CI run of commit 0fefb1d had no such setting.


8.1 Runs of each bench
----------------------

The runs of the rows on the schematic in one CI run are given in the
following table. The CPU time of a run is its wall time in the CI run of
commit 7eed4da held to six cores, where no more runs than cores ran at once,
each in one thread. The simulated time counts the tuning and timing of every
run, not its operating point.

============================  ====  ==================  ========  ========
Bench                         Runs  Simulated each      CPU (s)   s per ns
============================  ====  ==================  ========  ========
tuning, 3 corners             3     1,545 ns            2,002     0.43
phases, 2 Fo at 3 corners     6     72 ns to 107 ns     283       0.5
phase_gap_mc, 30 samples      30    182 ns              2,164     0.40
current, 3 corners            3     72 ns               109       0.5
pushing, 3 levels, 2 Fo at    18    72 ns to 107 ns     608       0.4
3 corners
startup, 3 starts at 3        3     3 x 1,100 ns        2,487     0.25
corners
Total                         63    about 21,000 ns     7,653
============================  ====  ==================  ========  ========

The short runs cost more per ns, because each carries an operating point of
several seconds. The startup runs are cheaper per ns, because the ring is
quiet for most of the ramp. Only the seeded start at tt ended early, so the
early stop saved about 3% of the startup time (command circuit, section 2).
Eight of the nine starts have windows that disagree or phases out of order
1 us after their ramp, so they run to the length of the rule.


8.2 Checks of the levers
------------------------

The new start was set against the old one at one point of each bench, with
the same timing window. The old start is the kick from the operating point
with a settle of 150 ns and tuning from the table, which the runner still
takes where no state is usable. The runs were made by ``signoff sim`` at
commit ef6b4ab (phases and current, 21-period windows) and 3e992e6
(pushing). The figures are given in the following table.

=====================  ===============  ===============  ========  ==========
Figure                 Old start        New start        Change    Tolerance
=====================  ===============  ===============  ========  ==========
Fo, tt, 500 MHz        500.35 MHz       500.38 MHz       0.006%    0.05%
Least gap, tt, 500     -11.26 ps        -10.18 ps        1.08 ps   1 ps
MHz
Current, tt, 500 MHz   3.6690 mA        3.6722 mA        0.087%    0.5%
Pushing, ss_hot, 500   5.409%           5.277%           0.132%    0.05%
MHz
=====================  ===============  ===============  ========  ==========

Two changes exceed their tolerance. The least gap is the least of about 160
pulse gaps, which scatter by about 4 ps from pulse to pulse at the 50 ps
step, so the least of two runs from different starts differs by about that
much. The gaps of phase pair 0 alone spread over about 8 ps in each run
(-12.3 ps to -4.2 ps with the old start, -13.4 ps to -5.5 ps with the new). The
pushing figure changed because the old stepped run read each level 150 ns
after the step, before the swing reference had settled. The new figure
agrees with the fitted final values of the 2,500 ns step runs of section 7.6
(-5.287%) within 0.01% of absolute value, while the old one is 0.12% off.


8.3 Row figures before and after
--------------------------------

Every row figure on the schematic in the CI run of commit 0fefb1d (first
schematic, old starts, 60-period windows) and in the CI run of commit
7eed4da (settled states, 20 periods with a quarter to spare, settled supply
levels) is given in the following table, as tt / ss_hot / ff_cold.

=====================  ===========================  ===========================
Row                    0fefb1d                      7eed4da
=====================  ===========================  ===========================
fo_low (MHz)           262.5 / 247.7 / 0            262.5 / 247.7 / 0
fo_high (MHz)          707.0 / 512.4 / 905.2        707.0 / 512.4 / 905.7
tuning_monotonic       1 / 1 / 0                    1 / 1 / 0
pushing_300 (%)        100 / 0.80 / 0.70            100 / 0.65 / 100
pushing_500 (%)        0.86 / 5.40 / 100            0.72 / 5.28 / 100
supply_current (mA)    3.67 / 4.18 / 3.37           3.67 / 4.18 / 3.38
phase_gap, 300 MHz     149.2 / -19.6 / 24.7         150.7 / -19.4 / 92.4
(ps)
phase_gap, 500 MHz     -15.0 / -108.0 / 155.9       -10.2 / -107.7 / 155.9
(ps)
phase_gap_mc (ps)      sample 18 stopped            -1000 (15 of 30 samples
                                                    more than 2% off Fo)
startup                void                         0 / 0 / 0
startup_time (ns)      void                         1000 / 1000 / 1000
=====================  ===========================  ===========================

The changes beyond the tolerances of section 8.2 have these causes.

- Pushing moved by the settled levels. At tt and 300 MHz and at ff_cold the
  phases stop at the supply plus 60 mV (G0 to G7 swing 18 mV at tt, 1.26 V
  and 0.153 V of control), which the old stepped runs read as an untimed
  window. At ff_cold and 300 MHz the old run held the clock at 704 MHz and
  the new one at 553 MHz, the nominal state's nearest timed run.
- The least gap at 300 MHz at ff_cold moved with that clock (553 MHz against
  704 MHz). At tt and 500 MHz it moved by the pulse scatter of section 8.2.
- phase_gap_mc now times each sample without retuning. Mismatch moves the
  clock by -7.6% to +5.2% at the nominal control, so 15 samples fail on
  their tuning error, and the measured gaps of all 30 lie from -121.0 ps to
  -25.1 ps against -10.2 ps at the nominal point.


8.4 CI time
-----------

``.ci/run`` on a clean clone of commit 7eed4da, with an empty HOME and a
read-only copy of the shared folder, held to six cores by taskset, took
2,381 s of wall time and 8,972 s of CPU time (150 CPU minutes), and ended
with 990 tests passed and SIGNOFF OPEN. The spec runs of section 8.1 took
7,653 s of it and the replica fault, whose netlist refuses the states and
so runs the stepped pushing bench from the kick at three corners, about
1,300 s. The same clone held to two cores (taskset -c 0,1), run beside it on
the other cores, took 5,475 s of wall time (91 minutes) and 8,781 s of CPU
time with the same result, against the 45 minutes asked of this step and the
60-minute limit. The CI time is
therefore still over the plan's goal of 100 CPU minutes by half, and the
cost per simulated ns of section 7 is the reason: the runs of section 8.1
simulate about 21,000 ns, half the recount of the plan, at 0.25 s to 0.5 s
per ns.


8.5 Projection
--------------

The next steps add the runs given in the following table, at the costs
measured above (0.45 s per ns for a tuned run of the schematic) and at the
plan's 0.25 s per ns for the extracted netlist with merged fingers.

==============================================  ====  =========  ===========  ===========
Item                                            Runs  Simulated  Schematic    Extracted
                                                      each       (CPU min)    (CPU min)
==============================================  ====  =========  ===========  ===========
This CI run                                                      150
tones, 3 Fo at 3 corners (issue 15)             9     800 ns     54           30
tones for the switch-width and XOR-open         15    800 ns     90           50
fault entries at 3 corners
Total with the tones rows                                        294          230
==============================================  ====  =========  ===========  ===========

Without a lower cost per ns the tones rows double the CI time. The device
budget of section 7.5 with trtol = 15 (about 0.14 s per ns, once the step
halving with the real clock allows that setting) would bring the runs of
this CI run to about 50 CPU minutes and add about 45 for the tones rows,
which meets the goal of 100 CPU minutes with little margin.
