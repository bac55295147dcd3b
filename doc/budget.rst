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

===========================================  ========  =========  ======  ========
Run                                          Where     Simulated  Step    CPU (s)
===========================================  ========  =========  ======  ========
tones_core, short form, one corner and Fo    make char 800 ns     50 ps   18.5
tones_core, sweep, one tone                  make char 800 ns     50 ps   18.5
tones_core, half step                        make char 800 ns     25 ps   25.7
tones_core, settle of 800 ns                 make char 1,200 ns   50 ps   26.9
Q-formula check, ideal switches, one Fo      CI        683 ns     50 ps   0.25
Review case R1, 8 kit switches, schematic    CI        800 ns     50 ps   4.7
===========================================  ========  =========  ======  ========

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
