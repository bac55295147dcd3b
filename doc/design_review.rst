=======================
npath_bpf design review
=======================

``npath_bpf`` is a pseudo 8-path switched-capacitor bandpass filter for IHP
SG13G2. A series rppd resistor feeds eight NMOS switches, each of which
connects one cap_cmim capacitor to the common node, and the eight
non-overlapping phases come from a ring VCO of eight differential cells and
eight XOR gates, with replica bias on the PMOS loads. This document tracks the
findings against the plan and gives, for each, the fix and the test or run
that must cover it. At this stage the blotile library, the filter core with
its arrays, and the leaf cells of the command circuit are drawn. Most
covering tests and runs below are therefore on the pending list under the
keys given.


1. Findings on the plan
=======================

The findings on the plan are listed in the following table. A row key of the
form ``npath_bpf:spec:ROW`` is a specification row that stands pending until
its bench exists.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot and 500 MHz with R = 1.5 kOhm, a 10 um switch (191 Ohm at
       ss_hot) and 140 fF at node X give 13.3 dB to 14.9 dB of rejection and
       3.9 dB of loss. A 20 um switch restores the rejection at 5.3 dB of
       loss. Cx also moves the centre about 2.4 MHz below the clock.
     - serious
     - R is lowered to 0.5 kOhm with C = 13.5 pF per path and a switch of
       about 45 um, at the same N*R*C (2.5 dB and 17.8 dB at ss_hot in the
       probe of "blotile architecture", section 1.1). The sizing script takes Ron at ss_hot and the whole of Cx.
       Loss and rejection are read at the fitted centre, and the
       centre_offset row bounds the centre against the clock.
     - The switched-RC model of the sizing script
       (``tests/unit/sizing.test.tcl``) predicts 2.26 dB of loss and
       15.48 dB of rejection for this case at ss_hot and 500 MHz, and the
       tones bench on a schematic of it with ideal clocks measures 2.32 dB
       and 15.85 dB, within the 0.5 dB of the test. The kit switches alone
       put 77.8 fF on node X, so the case carries 177.8 fF rather than
       140 fF. These figures come from a run of the test's decks at commit
       91db446. The core sized at the crossings (R = 800 Ohm, C = 8.77 pF,
       30 um switches, finding T3) meets loss, rejection and centre offset
       at every CI corner and Fo and at both crossings on its extracted
       netlist with ideal clocks (filter_core characterisation, sections 6
       and 7). Its Cx with the port load stands pending under
       ``unbuilt:filter_core:cx``, and the rows wait for ``npath_bpf`` under
       ``npath_bpf:spec:insertion_loss_300``, ``_400``, ``_500``,
       ``npath_bpf:spec:rejection_300``, ``_400``, ``_500`` and
       ``npath_bpf:spec:centre_offset``.
   * - R2
     - The tail node follows VDD, so a plain tail source changes its current
       by 1.2% to 5.8% for a 60 mV step (L from 0.5 um to 2 um, tt and
       ss_hot). The replica loop holds the swing but not the current, and
       finite loop gain adds about 0.5%.
     - serious
     - A second OTA holds the tail reference device at the replica's tail
       voltage, so the reference and the ring tails share VGS and VDS. The
       loop gain is at least 46 dB, and a budget by mechanism totals 0.8%.
       The ring probe of "blotile architecture", section 1.2, at tt with
       ideal amplifiers moved 1.5% per 60 mV with a fixed tail bias and less
       than 0.05% with the held tail reference.
     - Not built yet. Pushing study under ``unbuilt:study:pushing``, pushing
       bench under ``unbuilt:bench:pushing`` for
       ``npath_bpf:spec:pushing_300`` and ``npath_bpf:spec:pushing_500``, and
       the replica fault under ``unbuilt:fault:replica_removed:pushing_500``.
   * - R3
     - Separate 40 ns tuning runs restart the ring at each point. The ring
       needs 5 to 10 periods to grow and may not start at VCTRL = 0.1 V, and
       a period measure that finds no edges voids the run. fo_low, fo_high
       and tuning_monotonic then fail together on a working design.
     - serious
     - One transient with a kicked start, VCTRL stepped and each step held
       until the loops settle. A point where the ring stops prints 0 MHz.
       The V-to-I has an offset so that the ring runs at 0.1 V, and
       tuning_monotonic requires oscillation at each point.
     - Not built yet. Tuning bench under ``unbuilt:bench:tuning`` and its
       test on a deck whose ring stops at low control under
       ``unbuilt:measure_tests``, for ``npath_bpf:spec:fo_low``,
       ``npath_bpf:spec:fo_high`` and ``npath_bpf:spec:tuning_monotonic``.
   * - R4
     - With the replica removed, VPG is fixed and the cell delay (about
       0.69*Rp*C) hardly depends on the tail current. The secant search
       divides by a slope near zero, throws VCTRL out of range and crashes
       the run, which does not count as a catch.
     - serious
     - Tuning starts from a committed table of VCTRL against Fo and makes at
       most two secant steps, clamped to 0.1 V to 1.0 V with a bisection
       fallback. The remaining tuning error is printed, and the benches
       print their figures when the target is missed.
     - Not built yet. Replica fault entry on pushing_500 under
       ``unbuilt:fault:replica_removed:pushing_500``, with
       ``npath_bpf:spec:pushing_500``.
   * - R5
     - A VDD ramp excites only the common mode, so the differential modes
       grow from the same round-off in each run. At low control the stage
       gain of 4.5 to 6 exceeds the 2.6 that the third mode needs, and a
       ramp start says nothing about that mode.
     - serious
     - The startup bench adds a start at VCTRL = 0.1 V seeded by ``.ic``
       with the third-mode pattern, besides the ramps at 0.1 V and 1.0 V.
     - Not built yet. Startup bench under ``unbuilt:bench:startup`` for
       ``npath_bpf:spec:startup`` and ``npath_bpf:spec:startup_time``, and
       the seeded start over mismatch under ``unbuilt:make_mc``. The delay
       cell as built has a gain of 1.62 to 1.93 from 60 uA to 400 uA at tt,
       ss_hot and ff_cold (document "delay_cell characterisation", commit
       60e846a), under 2.6 at every swept current. The seeded start stays,
       because mismatch moves the gain and the limit of 2.6 holds for a
       stage with one pole only.
   * - R6
     - The first CI estimate of 100 CPU minutes left out the tuning
       searches, the rows at two Fo, the slower extracted netlists and the
       fault re-runs. A recount gives 210 to 370 CPU minutes, over two hours
       on two cores, because a fault re-runs its row at all corners.
     - serious
     - Rows are split by Fo so that a fault re-runs one point. Tuning starts
       from a committed table, and Monte Carlo runs at one Fo. The CPU
       budget report estimates 242 CPU minutes (section 5) against the
       plan's goal of 100, which P1 lowered from 110, and is renewed on the
       first extracted command circuit and on the first full-block run.
     - Not built yet. Budget report, renewed at steps 4, 5 and 8, under
       ``unbuilt:budget_report``.
   * - R7
     - signoff fails a figure that meets a lone maximum only by being
       negative. spur_dbc and pn_dbc_hz would fail at any value, and a
       signed shift would fail on the downward step.
     - minor
     - The locked limits define shift_pct as a magnitude. The two stretch
       figures are negative by nature and are listed in ``as_printed`` of
       their benches.
     - Not built yet. Ripple, phase-noise and pushing benches under
       ``unbuilt:bench:ripple``, ``unbuilt:bench:phasenoise`` and
       ``unbuilt:bench:pushing``, for ``unbuilt:spec:ripple_spur``,
       ``unbuilt:spec:phase_noise``, ``npath_bpf:spec:pushing_300`` and
       ``npath_bpf:spec:pushing_500``.
   * - R8
     - An opened XOR output leaves its buffer input floating near 0.68 V,
       the switching point, and the switch sticks on or off depending on
       parity and corner. If phase 0 is opened, the clock measure fails.
     - minor
     - The fault opens a phase other than the one the benches time the clock
       from. The eight phase lines are labelled in the top cell, and the
       faulted netlist is simulated at each corner before its entries are
       written.
     - Not built yet. Fault entries under ``unbuilt:fault:xor_open:lvs``,
       ``unbuilt:fault:xor_open:q`` and
       ``unbuilt:fault:xor_open:rejection_400``.
   * - R9
     - A settle of 5*tau taken from typical values is only 3.5 to 4.4 tau at
       ss_hot, which leaves 0.1 dB to 0.25 dB of error.
     - minor
     - The tones bench settles for 5*tau of the worst corner (about
       380 ns).
     - Built for the ideal-clock tones bench. It settles for 400 ns, at
       least 5 tau of ss_hot (74 ns, held by ``tests/unit/sizing.test.tcl``),
       and a settle of 800 ns moved no gain by more than 0.001 dB (tones
       bench checks, section 3). The step halving with the real clock stays
       under ``unbuilt:step_halving``.
   * - R10
     - A step-halving tolerance of 1% on a 10 ps gap is 0.1 ps, below the
       interpolation error at a 50 ps step.
     - minor
     - gap_ps has an absolute tolerance of 1 ps, and the designed gap lies
       above it plus the mismatch spread.
     - Not built yet. Phases bench test under ``unbuilt:bench:phases``.
   * - R11
     - -100 dBc/Hz at 1 MHz offset and 400 MHz is about 1.25 ps rms period
       jitter (see the note below), too small to separate from the
       simulator's numerical edge scatter in a plain noisy transient.
     - minor
     - trnoise sources are scaled up by a known factor, a noise-off run is
       subtracted, and the linearity in the factor is checked.
     - Not built yet. Phase-noise bench and its test against ``.noise`` on
       a static case under ``unbuilt:bench:phasenoise``.
   * - R12
     - A pushing of 1% per 60 mV gives a ripple spur near -24 dBc, and
       -40 dBc needs about 0.15% per 60 mV at 10 MHz. A window tied to the
       clock leaks the tone into the spur bins at about -46 dBc.
     - minor
     - The window is a multiple of 100 ns with the tone on its grid. The
       stretch row is kept as written and is expected to stay unmet until
       the bias loops are fast enough at 10 MHz (see S5).
     - Not built yet. Ripple bench under ``unbuilt:bench:ripple``, for
       ``unbuilt:spec:ripple_spur``.
   * - R13
     - The pushing steps reach 1.08 V and 1.32 V, outside the specified
       range of 1.14 V to 1.26 V.
     - minor
     - No fix. The steps are kept on purpose as a stricter condition of the
       specification, and the headroom at 1.08 V, ss, 125 C is part of the
       pushing study.
     - Not built yet. Pushing bench under ``unbuilt:bench:pushing`` and
       study under ``unbuilt:study:pushing``, for
       ``npath_bpf:spec:pushing_300`` and ``npath_bpf:spec:pushing_500``.

The R11 case was first stated as 1.3 fs. For phase noise falling at
20 dB/decade, the period jitter is sqrt(L) * fm / Fo^1.5, which gives 1.25 ps
for L = -100 dBc/Hz, fm = 1 MHz and Fo = 400 MHz. The fix does not depend on
the value.


2. Second review cases
======================

The five cases below were assessed by reading the plan and by arithmetic.
Nothing was simulated for them at this step. The part that each case
concerns is not built yet, and its rule is written into the part's
description on the pending list, as given in the following table.

.. list-table:: Second review cases
   :header-rows: 1
   :widths: 5 30 8 37 20

   * - ID
     - Case
     - Assessment
     - Rule in the part's description
     - Status
   * - S1
     - CI runs only tt, ss_hot and ff_cold, and the crossings run once on
       schematics with the shortest bench, before any command-circuit
       layout exists. A phase gap or pushing shift that fails only at sf,
       fs or ss at -40 C on the extracted block passes every row.
     - Holds
     - After the top-level layout, the benches of all binding rows run on
       the extracted netlist at the crossings, including ss at -40 C and
       1.14 V (whose pushing steps reach 1.08 V) and sf and fs. A failure
       stays on the pending list, which blocks release.
     - Not built yet, ``unbuilt:crossings_extracted``
   * - S2
     - The startup run is budgeted at 200 ns with a 100 ns ramp, so the
       reported time cannot exceed 100 ns against the 500 ns limit. A slow
       settle is taken as final and passes.
     - Holds
     - The run lasts at least 1 us past the ramp. A final period is
       accepted only if two windows at least 300 ns apart agree within
       0.1%, and otherwise a failing time is printed. The CPU budget counts
       about 1.2 us per startup run.
     - Not built yet, ``unbuilt:bench:startup``
   * - S3
     - The short form puts a tone on the clock frequency, where clock
       feedthrough from unequal paths and the tone's own mirror fall in the
       same bin. The peak gain then depends on leakage and on the tone's
       phase against the clock.
     - Holds
     - No tone sits on the clock frequency. The centre tone moves to a free
       grid bin inside the passband, with T lengthened if needed, no tone
       sits on the mirror 2*Fo - f of another, and the fit gives the peak.
       The full sweep follows the same rule.
     - Not built yet, ``unbuilt:bench:tones``
   * - S4
     - The noise sources are sized from one delay cell only. Noise of the
       bias circuit reaches all eight cells at once through VBN and VPG and
       moves Fo directly.
     - Holds
     - Noise sources are added for the V-to-I, the mirrors, the tail
       reference, the replica, the OTAs and the IREF mirror, sized from
       ``.noise`` of the bias circuit at VBN and VPG. Their share is printed
       separately.
     - Not built yet, ``unbuilt:bench:phasenoise``
   * - S5
     - The pushing budget of 0.8% per 60 mV allows a 10 MHz ripple spur far
       above the -40 dBc stretch row, and the ripple bench first runs after
       the bias loops are laid out.
     - Holds, with one addition
     - The ripple bench runs on the command-circuit schematic at the
       command-circuit step. The stretch row has a budget of 0.15% per
       60 mV at 10 MHz, and the bandwidths of both bias loops are derived
       from it.
     - Not built yet, ``unbuilt:bench:ripple``

2.1 Assessment
--------------

**S1.** The plan runs the crossings at step 6 on schematics, one step before
the command-circuit layout, and not on an extracted netlist. Phase k ends and
phase k+1 begins on the same converter edge, and the gap is the difference
between the falling and rising paths through the XOR and buffer. With edges
near 30 ps, a 10% to 20% imbalance between NMOS and PMOS at sf or fs moves the
gap by 3 ps to 6 ps, enough to consume a margin of a few picoseconds. The tail
headroom (about 0.48 V) is quoted only at ss, 125 C, 1.08 V, while thresholds
are highest at -40 C, and neither CI nor the pushing bench reaches ss at -40
C.

**S2.** A 200 ns run with a 100 ns ramp leaves 100 ns after the ramp. For a
period error of 20% that decays with 300 ns, the true time to 1% is 300 ns *
ln(20) = 899 ns. At the end of the run the error is still 14.3%, and with that
period taken as final the 1% band is entered at about 77 ns, which passes.
Under the new rule, windows at 700 ns and 1000 ns after the ramp read 1.94%
and 0.71% and disagree by far more than 0.1%, and a failing time is printed.
Nine startup runs (three starts at three corners) of 1.2 us at 0.4 s per ns
take about 72 CPU minutes instead of 12, which raises the CI estimate from
about 245 to about 305 CPU minutes.

**S3.** A 10 mV tone with 4.3 dB of loss gives 6.10 mV. An in-phase leakage of
0.5 mV makes 6.60 mV, which reads as 3.6 dB and passes the 4 dB row. A
least-squares fit of the second-order response (Q = 37 at 400 MHz) with the
peak tone 8.2% high and the other four tones exact gives Q = 40.1 for a fit in
dB and 41.6 for a linear fit, 8% to 12% high, and both pass the row at 40.
With the plan's bandwidth of 5.9 MHz, a 200 ns window has 5 MHz bins and no
free bin inside the passband other than Fo. T must therefore grow to about 400
ns (2.5 MHz bins), which adds about 12 CPU minutes over the nine tones runs.

**S4.** A device at 50 uA with gm/I = 10/V has gm = 0.5 mS and a relative
current noise of 4kT*gm/I^2 = 3.3e-15 per Hz at 300 K. Fo follows the tail
current with a sensitivity of one, and bias noise is common to all eight
tails. At 400 MHz this gives L(1 MHz) = Fo^2 * 3.3e-15 / (2 * (1 MHz)^2) =
-95.8 dBc/Hz (-97.5 dBc/Hz with a noise factor of 2/3). Three such devices
give about -91 dBc/Hz, against the -100 dBc/Hz limit. The tail noise of a
single cell is averaged over eight independent cells and counts 9 dB less.
Filtering VBN or VPG helps little, because 1% settling within 500 ns needs a
time constant under about 110 ns (a corner above about 1.5 MHz), which removes
at most 2 dB at 1 MHz.

**S5.** A budget of 0.8% per 60 mV is 0.27% for 20 mV, or 1.07 MHz at 400 MHz.
At 10 MHz the modulation index is beta = 0.107, and each sideband is at
20*log10(beta/2) = -25.5 dBc, 14.5 dB above the limit. The stored signal is
demodulated and remodulated by the same clock. The clock's phase modulation
therefore reaches VOUT high-passed by the baseband pole near 3 MHz, which
passes 96% at 10 MHz. The -40 dBc row needs beta = 0.02, which is 0.2 MHz or
0.05% for 20 mV and 0.15% per 60 mV. The junction and converter capacitance
line of the pushing budget (0.2%) is not a loop effect and alone exceeds
0.15%. That line must therefore be reduced as well as the loop bandwidths set.


3. Review of the plan changes
=============================

The findings on the second turn of the plan (the fixes of the second review,
the measured budget, filter_core and the rows on the schematic) are those of
the document "Design review of the first plan", section "Review of the plan
changes". Four of them are serious and one is minor. The failing cases
and their figures are those of the review, and the fixes are now in "blotile
architecture", sections 3 and 7. The findings are listed in the following
table, and their status is explained in section 3.1.

.. list-table:: Findings on the plan changes
   :header-rows: 1
   :widths: 5 27 8 27 21 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - The budget leaves out the start of each tuned run and its timing
       window of 50 periods (100 ns to 167 ns), and the four settled
       windows of the pushing bench (667 ns at 300 MHz against a line of
       600 ns). A recount gives 250 to 330 CPU minutes. The schematic rows
       of plan step 5 alone take about 124, which is 62 minutes on two
       cores. With 15 serial minutes for build and tests, a goal of 110 CPU
       minutes gives 62.5 minutes on two cores.
     - serious
     - The goal is lowered to 100 CPU minutes and holds from the first step
       that runs rows on the schematic. The first lever is a settled state
       of the ring and bias for each corner and Fo, written by ``make char``
       and applied with ``.ic``.
     - Budget reports of the sizing and command-circuit steps, measured on
       a clean clone, under ``unbuilt:budget_report``.
     - Not covered yet
   * - P2
     - Magic extracts one instance per finger. The extracted core with
       switches of 20 fingers and ideal clocks costs 0.068 s per ns, against
       0.006 s per ns with one ng = 20 instance per switch. The switches and
       the multi-finger drivers raise the block to about 0.35 s per ns and
       the estimate by about 80 CPU minutes.
     - serious
     - Fewer and wider fingers where the gate resistance allows, or a
       merged-finger netlist through signoff's ``extracted``, compared once
       with the per-finger netlist.
     - Budget report of the sizing step, on the extracted ``filter_core``,
       for the switches. Budget report of the command-circuit step for the
       drivers, under ``unbuilt:budget_report``.
     - Partly covered
   * - P3
     - With IREF = 20 uA the VSW resistor alone gives about -98 dBc/Hz and
       the IREF diode about -95 dBc/Hz, and the replica loop passes both up
       to its unity gain. A filter with the corner this needs takes
       microseconds to settle and breaks the 500 ns start-up row, and the
       OTAs must slew the decoupled nodes across the ramp.
     - serious
     - The swing reference and the IREF mirror gate are filtered, and each
       filter resistor is bypassed by a start-up switch that is released
       once the ring runs. The OTAs of decoupled nodes get slew boost, and
       the replica current is counted apart.
     - Startup bench covering the release in every start case, phase-noise
       bench with the bias share, and the current row, under
       ``unbuilt:bench:startup``, ``unbuilt:bench:phasenoise`` and
       ``unbuilt:bench:current``, for ``npath_bpf:spec:startup``,
       ``npath_bpf:spec:startup_time``, ``npath_bpf:spec:supply_current``
       and ``unbuilt:spec:phase_noise``.
     - Not covered yet
   * - P4
     - 300 periods at 400 MHz last less than one cycle of 1 MHz. Bias noise
       shaped by the loops and read through the white-FM formula comes out
       about 17 dB low. trnoise draws a new sequence on every run, so the
       figure falls on either side of -100 dBc/Hz by chance.
     - serious
     - The bias share is computed without random draws, from ``.noise`` at
       VBN, VPG and the swing reference times the measured sensitivities.
       trnoise is kept for the ring's white noise only, with tolerances of
       at least three standard errors.
     - Phase-noise bench and its ``.noise`` check under
       ``unbuilt:bench:phasenoise``, for ``unbuilt:spec:phase_noise``.
     - Not covered yet
   * - P5
     - With tones on one side of the clock only, a least-squares fit turns
       1% of amplitude error into 2.5% to 6% of Q. Amplitudes with a ring
       clock moved 1% to 3% between solver settings, so a step-halving
       tolerance of 1% on Q fails a sound bench.
     - minor
     - Tones on both sides of the clock at Fo + 1/T, Fo - 2/T, Fo + 3/T and
       Fo - 4/T. Tones at +/-1 and +/-2 bins would sit on each other's
       mirrors. The Q tolerance is the fit's propagated error (about 2%),
       and the step halving is made with the real clock.
     - Tones bench tests in ``tests/unit/measure.test.tcl``, and the
       step-halving run at the command-circuit step under
       ``unbuilt:step_halving``.
     - Partly covered

The review also corrects the supply of the cold crossing. The crossing at ss
and -40 C runs at 1.14 V, the bottom of the specified range, and its pushing
steps reach 1.08 V. The plan now carries this supply.

3.1 Status
----------

The current work is plan step 4 ("blotile architecture", section 9). The
command-circuit step is plan step 5.

**P1.** Not covered yet. The first budget report is written at step 4. The
settled-state start of the ring and bias is left to the command-circuit step,
because there is no ring yet. The plan's goal of 100 CPU minutes ("blotile
architecture", section 7) applies from the first step that runs rows on the
schematic.

**P2.** Partly covered. The switches of ``filter_core`` are redrawn from 20
fingers of 2.25 um to 5 fingers, of 6 um at the sized width of 30 um, which
cuts the switch instances from 160 to 40. The cost per simulated ns before
and after the change is given in the CPU budget report, section 1, and the
gate-resistance check in its section 2. The multi-finger drivers of the
command circuit are not drawn yet, and their instance count belongs to the
budget report of the command-circuit step.

**P3.** Not covered yet. It belongs to the command-circuit step, with the
startup bench covering the release of the bypass switches, the phase-noise
bench with the bias share, and the replica current counted apart.

**P4.** Not covered yet. It belongs to the phase-noise bench at plan step 6
or to the stretch rows.

**P5.** Partly covered. The tones bench places its tones at Fo + 1/T,
Fo - 2/T, Fo + 3/T and Fo - 4/T, and its far tones at Fo + 50 MHz and one bin
inside Fo - 50 MHz. The measurement code prints the fit's propagated Q error
(``q_err_pct``) for 1% of amplitude error on each tone, and it is tested in
``tests/unit/measure.test.tcl``. The fit takes the complex gains, so the error
is about 1.1% at tt and 400 MHz rather than the 2% of a fit to magnitudes. A
step-halving run of the tones bench on the extracted ``filter_core`` with
ideal clocks moved no gain by more than 0.041 dB and Q by 0.15% (tones bench
checks, section 2). The step-halving check with the real clock belongs to the
command-circuit step, because amplitudes with ideal clocks do not show the
effect of clock timing.


4. Review of the plan changes after the filter-core figures
============================================================

The findings on the plan changes made once the filter core was measured are
those of the document "Design review of the first plan", section "Review of
the plan changes after the filter-core figures". The failing cases and their
figures are those of the review, and the fixes are now in "blotile
architecture", sections 1.1, 5, 7 and 8. The severities are the project's
reading of the review. The findings are listed in the following table, and
their status is explained in section 4.1.

.. list-table:: Findings on the plan changes after the filter-core figures
   :header-rows: 1
   :widths: 5 27 8 27 21 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - With every run as long as its own rules need and the faulted
       rebuilds counted, one CI run simulates about 41,200 ns, 160 CPU
       minutes at 0.23 s per ns and about 95 minutes on two cores. The
       schematic probe's 0.21 s per ns cannot fall to the 0.13 s per ns that
       60 minutes would need by removing devices alone.
     - serious
     - The recount of the plan, section 7. The goal of 100 CPU minutes
       stays, and each budget report also measures CI restricted to two
       cores against the 60-minute limit. Every lever is needed: start-up
       runs that stop once their windows agree, merged fingers with m, and
       the XOR and converter with the fewest instances.
     - Budget reports of the command-circuit, tones and layout steps with a
       two-core measurement, under ``unbuilt:budget_report``.
     - Not covered yet
   * - T2
     - A fit to magnitudes alone raises the error gain of Q from about 2 to
       about 5 when the tones window falls from 400 ns to 200 ns, and
       amplitudes with a ring clock moved 1% to 3% between solver settings.
       The project's fit takes the complex gains, so the finding holds only
       for a magnitude fit.
     - medium
     - A window under 400 ns only where the short form matches the full
       sweep and the step halving holds with the real clock at that window.
     - Tones bench checks with the real clock, under
       ``unbuilt:step_halving`` and ``unbuilt:tones_short_vs_full``.
     - Not covered yet
   * - T3
     - At the crossing of ss transistors (125 C, 1.14 V) with bcs passives,
       the extracted core with ideal 30 ps clocks gave 15.37 dB of
       rejection at 500 MHz with no gap, 14.87 dB with 10 ps and 14.36 dB
       with 20 ps, against the 15 dB row. The row fails with the gap that
       the phases need.
     - serious
     - The sizing script takes its margins at that crossing and at the
       crossing of ff transistors with wcs passives, with the measured Cx
       and an allowance for the designed gap, and keeps at least 1 dB.
     - ``make sizing`` and ``tests/unit/sizing.test.tcl``, the crossings of
       the leaf and filter-core characterisation, and the rows at the
       crossings on ``npath_bpf`` under ``unbuilt:crossings_schematic`` and
       ``unbuilt:crossings_extracted``.
     - Covered for the core with ideal clocks
   * - T4
     - signoff checks the listed cells side by side, so ``cap_array``,
       ``filter_core`` and ``npath_bpf`` would hold 214,668 um2 of MIM
       against the 174,800 um2 of MIM.gR, and the pending item would stand
       at every release.
     - serious
     - ``cap_array`` leaves the list of cells once ``npath_bpf`` is listed,
       decoupling uses MOS capacitors, and 27,188 um2 remain for other MIM.
     - DRC of the top-level step, under ``unbuilt:cell:npath_bpf``.
     - Not covered yet
   * - T5
     - A 750 ns start-up run cannot confirm a start later than about 280 ns
       to 450 ns, so a start at 400 ns that meets the 500 ns row would be
       printed as failing. Four 50-period windows at 300 MHz need 667 ns,
       more than the 600 ns pushing run, and settles of 2.1 loop time
       constants leave 0.05% to 0.2% in the reading.
     - medium
     - Run lengths as the rules need (start-up 967 ns after the ramp,
       pushing 782 ns at 500 MHz and 1,048 ns at 300 MHz), with start-up
       runs that stop early only once their windows agree.
     - Startup and pushing benches and their tests with a start just past
       500 ns, under ``unbuilt:bench:startup`` and ``unbuilt:bench:pushing``.
     - Not covered yet

4.1 Status
----------

The current work is the sizing rerun of plan step 5 ("blotile architecture",
section 9), before the command circuit.

**T1.** Not covered yet. It belongs to the command-circuit step, the first
that runs rows on the schematic.

**T2.** Not covered yet. The tones window stays at 400 ns until the checks
with the real clock are made on ``npath_bpf``.

**T3.** Covered for the filter core with ideal clocks. The sizing script
models the core as a switched RC network with linear switches, each gap
counted as the designed gap of 20 ps plus the conduction lost on two gate
edges of 30 ps (Filter-core sizing, section 1). It takes the rejection at the
designed gap and the loss at no gap, at the three CI corners and at the two
crossings, and keeps at least 1 dB of both. It chose R = 800 Ohm and
C = 8.77 pF with the switch of 30 um, in place of 500 Ohm and 12.7 pF. The
resized core gives 16.19 dB of rejection at the crossing and 500 MHz with a
gap of 20 ps and 2.82 dB of loss at the other crossing with no gap
(filter-core characterisation, sections 7 and 8), 1.19 dB and 1.18 dB from
the rows, and the model agrees with both within 0.1 dB (Filter-core sizing,
section 2). The real clock and the crossings on ``npath_bpf`` remain under
``unbuilt:crossings_schematic`` and ``unbuilt:crossings_extracted``.

**T4.** Not covered yet. The resized ``cap_array`` holds 49,919 um2 of MIM on
its GDS in place of 71,556 um2, so three copies and ``cmim_unit`` would hold
154,258 um2 and no longer reach MIM.gR. The fix of the plan still stands,
because the decoupling of the command circuit has not been drawn.

**T5.** Not covered yet. It belongs to the startup and pushing benches of the
command-circuit step.


5. Review of the revision after the first schematic
===================================================

The findings on the revision of the command circuit after its first
schematic are those of the document "Design review of the first plan",
section "Review of the revision after the first schematic". The fixes are in
"blotile architecture", sections 1.2.1, 7 and 9. The findings are listed in
the following table, and their status is explained in section 5.1.

.. list-table:: Findings on the revision after the first schematic
   :header-rows: 1
   :widths: 5 27 8 27 21 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - U1
     - The chain alone gives +14 ps to +33 ps of gap on ideal pulses, so a
       gap window of 0 to 20 ps with XNOR widths within 5% of To/8 fails
       at ff_cold and 300 MHz and reaches 45.5 ps at the ss/bcs crossing,
       while every sub-rule holds.
     - serious
     - The gap is budgeted once, and the core is sized for the largest gap
       of the budget before the chain is sized.
     - The filter-core resize and phase revision, under
       ``npath_bpf:spec:phase_gap/schematic`` and
       ``unbuilt:crossings_schematic``.
     - Not covered yet
   * - U2
     - Loads in triode at the greatest current saturate at the least
       current of the 5:1 span, where the replica loop's margin fell from
       54 to 21 degrees at ss_hot on the first schematic.
     - serious
     - Loop gain and margin held at each corner's least and greatest
       current, at the corner's supply and 60 mV below it.
     - The ring and bias revision, under ``unbuilt:study:pushing``.
     - Not covered yet
   * - U3
     - The levers bring the runs back to the plan's recount of about
       41,200 ns, which at the first schematic's 0.36 s per ns is still
       about 250 CPU minutes.
     - serious
     - Settled starts, 20-period windows, samples from the settled state,
       early-stopping starts, the cost per simulated ns measured by part,
       and a device budget for the revisions.
     - The budget report (sections 7 and 8) and the CI runs it names, under
       ``unbuilt:budget:cost_per_ns`` and ``unbuilt:budget:ci_time`` while
       CI exceeds its limit.
     - Partly covered
   * - U4
     - The third-mode seed has no fundamental component, so the third mode
       can hold steady past two windows 300 ns apart. A start that stops
       once its windows agree would print a failure that the full run
       would have passed.
     - medium
     - A start stops early only where both agreeing windows show the
       phases in order, and otherwise runs to 1000 ns after its ramp.
     - ``clock::start``, shared by the startup deck and its post script,
       and the tests of ``clock.test.tcl`` and ``clock_post.test.tcl``
       on synthetic runs and on a behavioural ring with a steady third
       mode.
     - Covered

5.1 Status
----------

**U3.** Partly covered. The clocked benches (phases, current and pushing)
start from a settled state of the corner and Fo, written by ``make char``,
and time 20 periods. Pushing reads each supply level from a state settled at
that supply, because the swing reference filter settles with about 800 ns
after a supply step. The cost per simulated ns and the CI times are in the
budget report, sections 7 and 8.

**U4.** Covered. On the schematic at ff_cold, the seeded start showed two
windows that agreed from 650 ns after the start with the phases out of
order, so a rule on the windows alone would have stopped it there. The new
startup deck ran it to 1000 ns.


6. Findings on the block's own clock
====================================

The finding on the drawn ring cell and the block's own clock is given in the
following table.

.. list-table:: Findings on the block's own clock
   :header-rows: 1
   :widths: 5 35 8 20 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - The drawn ``delay_cell`` takes fo_high under 500 MHz at ss_hot, ff
       transistors lose the low end of the tuning, and the block's clock
       misses loss at ss_hot and rejection at ff_cold.
     - serious
     - Ring and phase revisions
     - ``signoff/pending``
     - Open
