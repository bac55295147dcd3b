==========================
blotile command circuit
==========================

The command circuit of ``npath_bpf`` turns VCTRL into eight non-overlapping
phases G0 to G7 at Fo, each high for one eighth of the period, which drive
the switches of ``filter_core``. It is drawn at transistor level from the
project's cells and runs its specification rows on the schematic until the
layouts of ``vco`` and ``xor_bank`` exist. It holds no ideal element.


1. Circuit
==========

1.1 Ring and bias
-----------------

Eight ``delay_cell`` stages form a ring with one crossed pair, which runs at
Fo/2. Their PMOS loads share the gate line VPG and their tails the line VBN.
The bias is made as follows.

- IREF flows into a diode (XMI) whose gate is low-pass filtered (XRG, XCG)
  and mirrored into the swing reference, the OTA tails, the bias of the
  V-to-I OTA and the offset current. Every bench of the project sinks
  20 uA into IREF from a source referred to VDD. Fo follows this current,
  so the VCTRL table and every figure of this document hold for 20 uA only.
- The swing reference REF is VDD less IREF times an rppd resistor (XRS),
  about 0.48 V at tt, filtered by XRF and a MIM capacitor to VDD (XCF).
- A replica half-cell (XR, a ``delay_cell`` with one input at VDD) carries a
  full tail current. OTA XA1 drives VPG until the replica's low output equals
  the filtered reference. VPG is decoupled to VDD by a MOS capacitor (XCPG).
- VCTRL is divided by about 3.3 (XRD1, XRD2) and converted to a current by
  OTA XA3 and the degenerated NMOS XMV, to which XMO adds an offset, so that
  the ring runs at VCTRL = 0.1 V. The sum is mirrored by XMPS and XMPT into
  the tail reference XMT (half a ring tail).
- OTA XA2 drives VBN until the drain of XMT equals the replica tail voltage,
  so that the reference and every ring tail share VGS and VDS. The replica
  tail voltage falls as VBN rises, through the replica loop, which makes a
  positive path through the second input of XA2. That input is therefore
  taken through a low-pass filter (XRT, XCT) well below both loops' unity
  gain, and a Miller capacitor (XCC) from TREF to VBN sets the tail loop's
  dominant pole. VBN is decoupled to VSS (XCBN).
- The filter resistors XRG and XRF are bypassed by XBN and XBP while HOLD is
  high. HOLD follows VDD up at power-on through its capacitor (XCH) and is
  pulled low by XMD on every pulse of a copy of phase 0 (CK), so the bypass
  is released once the ring runs and closes again if it stops.

The tail is a single device, because a cascode does not fit under the pair
at 1.08 V ("blotile architecture", section 1.2).

1.2 Converters, gates and drivers
---------------------------------

``cml2cmos`` converts one ring cell's output to full swing in both
polarities. Two equal mirror-load amplifiers with crossed inputs share one
tail, biased from VBN so that its current follows the ring's, and each
drives an inverter skewed high, because the amplifier output swings from
about VDD - VGS to VDD. Q and QN therefore come through identical paths.

Phase k is made by ``xor2`` from the converted input and output of ring cell
k. Each gate takes the complement of its first input, so it gives XNOR, and
a chain of ``inv_buf``, ``inv_pre`` and ``inv_drive`` inverts it into a pulse
of one cell delay. The pulses after rising and falling ring edges take
mirrored paths through the gate and the same converter polarities, so they
have equal widths. The chain is skewed so that the phase falls faster than
it rises, which leaves a gap between adjacent phases. ``xor2`` is drawn with
PMOS of 4 um, because with 2 um the slow rise of the XNOR widened every pulse.

The device instances of the block's schematic are counted in the following
table.

=============  ======  ========  =========================================
Part           MOSFET  Passive   Content
=============  ======  ========  =========================================
vco            88      28        ring, replica, three OTAs, bias, bypass
xor_bank       218     0         8 converters, 8 gates, 8 chains, CK buffer
filter_core    8       18        switches, resistor, capacitors
npath_bpf      314     46
=============  ======  ========  =========================================


2. Benches
==========

The clocked benches (phases, current and pushing) are run by
``benches/clocked.tcl``, which signoff calls as a command for each corner,
Fo and mismatch sample. It starts the run from the settled state of the
corner and Fo in ``benches/state/``, the voltage of every node of the command
circuit at the end of a settled run, which ``char/state.tcl`` (``make
char``) writes from bench ``settle``. Each state names the checksum of the
netlist it was taken from and its supply and control. A state of another
netlist, supply or control is refused, and the run then starts from the
operating point with the ring kicked into its fundamental mode and the
start-up bypass released, as a faulted netlist does. A state of the same
netlist that names a node the netlist lacks, or lacks one of its nodes, fails
the run.

From a state the block ``benches/tune.ctl`` runs at the state's control,
settles for 20 ns and times phase 0 over at least 20 periods. It accepts the
run within 0.5% of Fo and otherwise makes one secant step from the same
state. From the kick it starts at the VCTRL table ``benches/vco_table.inc``
(``char/vco.tcl``), settles for 150 ns and makes at most two corrections
(the table slope, then a secant, with a bisection where the slope is flat or
falling or the step leaves 0.1 V to 1.0 V). It keeps the timed run nearest
Fo, not the last, and prints its control and tuning error. A mismatch sample
starts from the nominal state, settles for 130 ns and is timed without
retuning, and a sample more than 2% off its Fo prints its gap apart and
fails the row. The benches are listed in the following table.

=========  ===================================================  ==============
Bench      Method                                               Simulated
=========  ===================================================  ==============
tuning     VCTRL from 0.1 V to 1.0 V in ten steps, each timed   1,545 ns
           over its last five periods
phases     tuned, gap, width, width spread and 20-80% edges     20 ns plus 26
           of all eight phases                                  periods
current    tuned, VDD current over whole periods, a 10 mV tone  20 ns plus 26
           at Fo + 3 MHz on VIN                                 periods
startup    VDD ramps at 0.1 V and 1.0 V and a third-mode        3 x (500 ns to
           seeded start at 0.1 V, each up to 1,000 ns after     1,000 ns) and
           the ramp                                             2 ramps
pushing    the nominal supply and 60 mV above and below it,     3 x (20 ns plus
           each from the state settled at that supply           26 periods)
=========  ===================================================  ==============

The swing reference filter settles with a time constant of about 800 ns after
a supply step (budget report, section 7.6), so the pushing bench reads each
supply level from a state settled from its own operating point at the
nominal control, where that filter already holds its final value. Where
those states are refused, the bench steps the supply in one run with holds
of 150 ns, which reads each level about 0.1% short. The hold of each tuning
step is four time constants of the tail loop at ss_hot (33 ns) and five
periods of a 250 MHz clock.

The ramps start from zero everywhere, where the ring is exactly balanced, so
cell 0 is seeded with 0.5 mV. A start counts as settled only where the mean
ring periods of two windows of 100 ns, 300 ns apart, agree within 0.1%, and
it is over only where the phases are also in order in both windows. The
third-mode seed has no fundamental part, so that mode can hold a steady
period through two windows that agree, and the order in the early window
keeps such a start running.

The control block ``benches/startup.ctl`` checks each start every 50 ns from
500 ns after its ramp, the first time at which both windows follow the ramp.
At each check it writes the waves and a plan that stops there, and
``measure/startup_stop.tcl`` applies the post script's own rule
(``clock::start``) to them. A start that is over ends there, and any other
start runs to 1,000 ns after its ramp, so the deck's rule and the post's rule
are the same. The plan of each start records its stop, and the post script
reads the start up to that stop and prints it. The figures of each start are
listed in the following table.

=====================  ====================================================
Figure                 Meaning
=====================  ====================================================
ok_NAME                1 where the start is over at its stop
t_NAME_ns              from the end of the ramp to the last ring period
                       outside 1% of the final one, or the whole run where
                       the windows disagree
period_NAME_ps         final ring period (twice the clock period), 0 where
                       the windows disagree
stop_NAME_ns           simulated time at which the start ended
=====================  ====================================================

The figures ok and t_ns are the least ok and the greatest time of the three
starts, named ramp_low, ramp_high and seeded. A start whose plan stops before
the end of its run without being over, or whose windows would reach back into
the ramp, makes the post script fail.

The edge figure is the slowest 20-80% edge of any phase. A pulse whose top
stays under 80% of VDD, or a trough that stays at or above 20%, has no such
edge, and each missing edge is counted as one whole period.


3. Figures on the schematic
===========================

The figures below come from the CI signoff run of commit 0fefb1d on a clean
clone (``.ci/run``), on the schematic of ``npath_bpf``. They are listed in
the following table.

==================  =========  =========  =========  =============
Figure              tt         ss_hot     ff_cold    Row
==================  =========  =========  =========  =============
Fo at 0.1 V (MHz)   262.48     247.67     0          <= 300
Fo at 1.0 V (MHz)   706.95     512.43     905.21     >= 500
Monotonic           1          1          0          = 1
Pushing, 300 MHz    100 %      0.80 %     0.70 % *   <= 1 %
Pushing, 500 MHz    0.86 %     5.40 %     100 %      <= 1 %
Gap, 300 MHz (ps)   149.2      -19.6      24.7 *     >= 0
Gap, 500 MHz (ps)   -15.0      -108.0     155.9      >= 0
Current, 500 MHz    3.67 mA    4.18 mA    3.37 mA    <= 6 mA
Edge, 500 MHz (ps)  52.1       62.3       41.0
Width spread, 500   0.39 %     0.15 %     1.20 %
==================  =========  =========  =========  =============

At ff_cold and VCTRL of 0.3 V and below the phases are missing or out of
order, so the tuning reaches no Fo under 553 MHz there, and the figures
marked * were taken on a clock left at 704 MHz. The ring runs there, but at
the low tail current the XNOR outputs do not fall, and at 0.1 V G0 stays at
0 V. With the drawn ``delay_cell`` in place of its schematic, Fo at 1.0 V
falls under 500 MHz at ss_hot, so fo_high misses there. A pushing figure of
100 % is a supply level at which phase 0 could not be timed. The start-up
figures of that run are void, because the deck wrote its files under a wrong
name. The start-up figures of later runs are given in ``signoff/pending``.
Every figure that misses its row is listed in ``signoff/pending``.
