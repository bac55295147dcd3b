==================================
Schematic pushing study of the VCO
==================================

The ring VCO of ``npath_bpf`` (``schematic/vco.spice``) runs eight
``delay_cell`` stages from two bias lines. The PMOS loads share VPG, which
OTA XA1 drives until the low output REPN of the replica half-cell XR equals
the filtered swing reference REFF = VDD - IREF*R (R = XRS). VCTRL is divided
by XRD1 and XRD2 and turned into a current by OTA XA3 and the degenerated
NMOS XMV with XRV, to which XMO adds an offset. That current is summed in the
PMOS diode XMPS and mirrored by XMPT into the tail reference XMT. OTA XA2
drives VBN, the gate line of all tails, until the drain TREF of XMT equals
the low-pass filtered replica tail voltage RTAILF. VPG is decoupled to VDD
by XCPG, VBN to VSS by XCBN, and XCC is a Miller capacitor from TREF to VBN.
XBN and XBP bypass the bias filters until HOLD is released. The tail is a
single device with no cascode. The pushing budget by mechanism is given in
"blotile architecture", section 1.2.

The figures below come from ``signoff sim`` of bench ``pushing`` at
Fo = 500 MHz on the schematic of a scratch copy of commit 0fefb1d, with no
mismatch samples, and from plain ngspice runs of the same netlist with the
kit models. Section 7 lists the runs.


1. Method
=========

Bench ``pushing`` tunes the block to 500 MHz from ``benches/vco_table.inc``,
holds VDD for 150 ns plus 55 periods at each level (nominal, 60 mV above,
back to nominal, 60 mV below) and times phase 0 in each window.
``measure/clock_post.tcl pushing`` prints the four frequencies and
shift_pct, the larger magnitude of the two steps against nominal.

Each mechanism is removed alone in a copy of ``vco.spice``, placed in a top
cell of its own (``npath_bpf_NAME``) and run with a copy of the bench that
instantiates it. The variants are listed in the following table.

===============  =============================================================
Variant          Change against ``vco.spice``
===============  =============================================================
base             none
notail           Held tail reference removed. XMT is diode-connected, VBN is
                 joined to TREF by a 0 V source and XA2 drives a dummy node.
noreplica        Replica loop removed. VPG is held to VSS by an ideal source
                 at the base operating point of the corner, and XA1 still
                 drives it.
idealiref        IREF path made ideal. REF is held at VDD - VSW by an ideal
                 source referred to VDD and IREFF by an ideal source to VSS,
                 both at the base operating point of the corner.
nodecap          Decoupling removed. XCPG and XCBN are taken out.
===============  =============================================================

The held values were taken from an operating point of the base block at
the tuned VCTRL and the nominal supply of each corner. They are listed in
the following table.

=======  =========  ========  ========  =========
Corner   VCTRL (V)  VPG (V)   VSW (V)   IREFF (V)
=======  =========  ========  ========  =========
tt       0.48211    0.40056   0.47807   0.57245
ss_hot   0.89651    0.22054   0.50099   0.64529
ss_cold  0.43448    0.32765   0.47108   0.60012
=======  =========  ========  ========  =========

The corners tt and ss_hot are those of ``signoff/npath_bpf.toml``. The corner
ss_cold (ss, -40 C, 1.14 V, typical resistors and capacitors) comes from a
study configuration of its own, ``signoff/pushing_study.toml``, which holds
no limits, and which repeats tt and ff_cold only because signoff requires a
typical corner and two extremes. At ss_cold the bench as committed found no
operating point. Source stepping failed with the PWL supply, and the initial
point of the transient failed with the ring nodes set by ``.ic``. The
ss_cold runs therefore use copies of the bench (``pushing_split*``) in which
VDD is a DC source in series with a PWL source of the steps, the same
waveform, and in which ``.ic`` sets only HOLD and HOLDN, so that the ring
starts from the operating point. The noreplica deck at ss_cold needed two
more changes. Its ring stayed at the balanced point, so cell 0
gets a current kick of 50 uA for 1 ns, and its tuning, started from the
ff_cold table that the bench takes below -6 C, went down to VCTRL = 0.22 V,
where the ring with VPG held stops, so it starts from three points around
the base tuning of that corner instead. Every variant was tuned anew by the
bench.


2. Supply pushing at 500 MHz
============================

The shift of each variant is given in the following table. Above, back and
below are the frequencies of those windows against nominal.

=========  ========  ============  =========  ========  =========  ============
Variant    Corner    Fo nom (MHz)  Above (%)  Back (%)  Below (%)  shift_pct
=========  ========  ============  =========  ========  =========  ============
base       tt        500.34        +0.733     -0.043    -0.862     0.861
base       ss_hot    500.00        +4.179     -0.038    -5.403     5.403
base       ss_cold   499.93        +0.754     -0.044    -0.941     0.941
notail     tt        501.29        +2.113     -0.037    -2.287     2.287
notail     ss_hot    499.66        +5.338     -0.042    -6.449     6.449
notail     ss_cold   499.89        +2.653     -0.043    -2.934     2.934
noreplica  tt        500.32        +32.568    +0.013    -56.193    56.194
noreplica  ss_hot    500.00        +21.836    +0.017    -44.788    44.788
noreplica  ss_cold   499.93        +40.309    +0.057    -65.17     100 (65.17)
idealiref  tt        500.33        +0.789     +0.001    -0.896     0.896
idealiref  ss_hot    500.01        +4.261     -0.002    -5.467     5.467
idealiref  ss_cold   499.95        +0.810     -0.005    -0.984     0.984
nodecap    tt        500.95        +0.932     -0.162    -1.212     1.211
nodecap    ss_hot    500.20        +4.171     -0.038    -5.396     5.397
nodecap    ss_cold   499.86        +0.810     -0.329    -2.054     2.053
=========  ========  ============  =========  ========  =========  ============

In the noreplica run at ss_cold the ring ran at 174.1 MHz in the below
window, 18 periods in place of the 20 that the post script needs, so the
script printed 0 MHz and shift_pct = 100. The below figure and the shift in
parentheses were counted from the same waveform of phase 0.

The base meets the 1% limit at tt and ss_cold and misses it at ss_hot by
more than five times. Without XCPG and XCBN the bias loops run into a limit
cycle at tt and ss_cold. The frequency of single ring periods then swings
by 19% (tt) and 38% (ss_cold) peak to peak with a period near 48 ns at tt,
so the nodecap figures at those corners are window averages of a modulated
clock and no pushing figure. At ss_hot the nodecap run stayed steady.


3. Budget against measurement
=============================

3.1 Contributions
-----------------

The measured contribution of a mechanism is stated here as the shift_pct
with that mechanism removed less the shift_pct of the base at the same
corner. The lines of the budget are compared with it in the following table.

==================================  ======  =========  =======  =======  =======
Budget line                         Budget  Variant    tt       ss_hot   ss_cold
==================================  ======  =========  =======  =======  =======
Tail current                        0.3%    notail     +1.426   +1.046   +1.993
Swing, through finite loop gain     0.2%    noreplica  +55.33   +39.39   +64.23
IREF path                           0.1%    idealiref  +0.035   +0.064   +0.043
Junction and converter capacitance  0.2%    none       not run  not run  not run
Decoupling (no line)                none    nodecap    +0.350   -0.006   +1.112
Total (base shift)                  0.8%    base       0.861    5.403    0.941
==================================  ======  =========  =======  =======  =======

These differences are not the shares of the base shift. The notail figure is
how much the held tail reference removes, and the noreplica figure is the
whole swing error that the replica loop suppresses. The residual of the
swing error through finite loop gain can only be estimated from it, as the
noreplica shift divided by the DC loop gain of the replica loop (section 5),
which gives about 0.07% at tt, 0.60% at ss_hot and 0.06% at ss_cold. The
ss_hot estimate exceeds the 0.2% line. The idealiref contribution is
positive, so the error of the IREF path works against the other errors and
lowers the base shift by a few hundredths of a percent. No variant removes
the junction and converter capacitance, and that line was not measured. The
decoupling has no line in the budget, and its nodecap figures at tt and
ss_cold come from a clock in a limit cycle (section 2).

The total of 0.8% is missed at every corner (0.861%, 5.403% and 0.941%).
The base stays under the 1% limit at tt and ss_cold and not at ss_hot.

3.2 Bias at the supply levels
-----------------------------

The bias of the base at the tuned VCTRL, from operating points at each
supply level with the ring at its balanced DC point, is given in the
following table. SRC is the source of XMV, which XA3 should hold at DIV,
and VSW is VDD less the replica low output.

=======  =======  ======  ======  ===========  ===========  ==========  =======
Corner   VDD (V)  DIV     SRC     XMV VDS (V)  XMV VDSAT    Ring tail   VSW (V)
                  (V)     (V)                  (V)          (uA)
=======  =======  ======  ======  ===========  ===========  ==========  =======
tt       1.14     0.1451  0.1335  0.301        0.186        203.16      0.4782
tt       1.20     0.1451  0.1348  0.358        0.185        205.43      0.4804
tt       1.26     0.1451  0.1360  0.415        0.183        207.34      0.4825
ss_hot   1.08     0.2697  0.1787  0.116        0.290        235.72      0.5167
ss_hot   1.14     0.2697  0.1933  0.144        0.283        253.93      0.5155
ss_hot   1.20     0.2697  0.2048  0.179        0.277        268.25      0.5150
ss_cold  1.08     0.1307  0.1199  0.232        0.153        184.31      0.4730
ss_cold  1.14     0.1307  0.1213  0.289        0.151        186.77      0.4760
ss_cold  1.20     0.1307  0.1224  0.347        0.150        188.76      0.4787
=======  =======  ======  ======  ===========  ===========  ==========  =======

The tail current of the ring follows VDD through the V-to-I converter,
which the budget does not name. At tt and ss_cold SRC sits 10 mV to 12 mV
below DIV and rises by about 1% for 60 mV while DIV stays put, so XA3 does
not hold the source of XMV against its drain (PSUM), which moves with VDD.
At tt the ring tail current moves by +0.93% and -1.10% and the swing by
+0.44% and -0.46%. With Fo proportional to I/VSW that accounts for about
+0.49% and -0.65% of the measured +0.73% and -0.86%. At ss_hot, where
500 MHz needs VCTRL = 0.9 V, XMV is in its linear region (VDS of 0.12 V to
0.18 V against a VDSAT of 0.28 V), SRC sits 65 mV to 91 mV below DIV, and
the tail current moves by +5.6% and -7.2%. These operating points place the
cause of the ss_hot miss in the V-to-I converter at the top of the control
range rather than in the ring. No variant with an ideal converter was run to
confirm it.


4. Headroom of the tail
=======================

The design has no cascoded tail. The headroom of the single tail at
VDD = 1.08 V, the lowest level of the pushing steps, is given in the
following table from operating points of the base at the tuned VCTRL of the
corner. The ring tail (X0.XM5) is taken at the balanced point of the ring, which
a cell passes at every edge, and the replica tail (XR.XM5) carries the full
current through one side, as a ring cell does between edges.

=======  =========  =============  ===============  ==========  ============
Corner   VDD (V)    Ring tail VDS  Replica tail     Tail VDSAT  Ring tail
                    (V)            VDS (V)          (V)         current (uA)
=======  =========  =============  ===============  ==========  ============
ss_hot   1.08       0.426          0.447            0.252       235.7
ss_cold  1.08       0.391          0.413            0.153       184.3
=======  =========  =============  ===============  ==========  ============

The tail keeps 0.17 V (ss_hot) and 0.24 V (ss_cold) above its saturation
voltage at 1.08 V. A cascode would need about twice the VDSAT below the
pair. That is 0.50 V at ss_hot, more than the 0.43 V there, so a cascode
does not fit at that corner. At ss_cold it is 0.31 V against 0.39 V, which
leaves 0.08 V by this estimate. The device that runs out of headroom at
ss_hot is XMV of the V-to-I converter (section 3.2).


5. Loop gain
============

Each loop was broken at the non-inverting input of its OTA in an AC
analysis of ``vco`` alone at the tuned VCTRL, with CK at VDD so that HOLD is
low and the bypass switches are open. A 1 GH inductor closes the loop at DC
and a 1 F capacitor couples the source in, and T = -v(return)/v(injected).
The replica loop is broken at XA1 INP (return node REPN) and the tail loop at
XA2 INP (return node TREF). The ring sits at its balanced DC point, not
running. The ss_cold rows were added to the tt and ss_hot rows that the
study asked for. The phase margin is 180 degrees plus the phase of T at the
unity-gain frequency. The results are given in the following table.

======  =======  ============  =========  =========  ============  =========
Loop    Corner   Break         DC T (dB)  UGF (MHz)  Phase margin  T at 10
                                                     (deg)         MHz (dB)
======  =======  ============  =========  =========  ============  =========
VPG     tt       XA1 INP       57.7       45.8       32            20.4
VPG     ss_hot   XA1 INP       37.5       21.8       56            9.4
VPG     ss_cold  XA1 INP       60.6       63.6       19            23.2
VBN     tt       XA2 INP       31.5       14.4       61            3.4
VBN     ss_hot   XA2 INP       30.3       9.0        67            -0.9
VBN     ss_cold  XA2 INP       30.5       12.4       65            2.1
======  =======  ============  =========  =========  ============  =========

The replica loop has 37.5 dB at ss_hot, less than the 46 dB of the plan,
and only 32 degrees (tt) and 19 degrees (ss_cold) of phase margin, which
fits the limit cycle of the nodecap variant at those two corners, where
XCPG no longer loads the output of XA1. T of the tail loop is negative at DC
(phase 180 degrees). With XA2 INP broken, VBN still closes the path through
the replica tail, RTAILF and XA2 INN, which is positive and has a gain above
one at DC, so the DC figure there is a ratio of the two paths and not the
gain of XA2. Above the corner of the RTAILF filter T takes the sign of a
negative loop. Neither figure was checked against a transient step.


6. Supply ripple at 10 MHz
==========================

The supply ripple case was run at tt only, with the base and with nodecap.
A copy of the bench (``benches/ripple_study.sp``) puts a sine of 20 mV peak
at 10 MHz, phase 0, on VDD from the start and runs 600 ns with no steps,
tuned to 500 MHz as before. The frequency of each ring period was taken
from every second rising crossing of phase 0 at VDD/2. In each 100 ns window
from 200 ns on, a constant and a 10 MHz sine were fitted to those
frequencies. The peak deviation is the fitted amplitude against the
constant, and the largest over the four windows is given in the following
table with the largest half peak-to-peak spread of the single periods.

=========  ================  ==================  ==================
Variant    Fo (MHz)          Peak deviation at   Half peak-to-peak
                             10 MHz (%)          spread (%)
=========  ================  ==================  ==================
base       500.28 to 500.30  0.429               0.483
nodecap    501.1 to 503.7    0.92                9.70
=========  ================  ==================  ==================

The base deviates by 0.42% to 0.43% in every window, which is about 1.3% for
60 mV at 10 MHz, against the 0.15% that the ripple row needs ("blotile
architecture", section 1.2). It misses that figure by a factor of about
nine, and per millivolt it is larger than the DC shift at tt. In the nodecap
run the limit cycle of the bias loops swamps the ripple, the fitted 10 MHz
part ranges from 0.13% to 0.92% between windows, and the figure says nothing
about the decoupling at 10 MHz.


7. Runs
=======

The scratch copy was taken from commit 0fefb1d of the project (clean tree)
together with the shared folder, and every run was made from its root with
PDK=ihp-sg13g2. Each ``signoff sim`` ran on the schematic with ``--samples 0``
and ``-j 4``, one at a time. The files of the study stayed in the scratch
copy and are not part of the project: the variants
``schematic/vco_NAME.spice`` and ``schematic/npath_bpf_NAME.spice``, the
bench copies ``benches/pushing_NAME.sp``, ``benches/pushing_split*.sp`` and
``benches/ripple_study*.sp``, the variant cells and benches added to the
copy's ``signoff/npath_bpf.toml``, the study configuration
``signoff/pushing_study.toml``, and the scripts ``study/opdeck.py``
(operating points), ``study/loopgain.py`` (loop-gain decks),
``study/ripple_fm.py`` (ripple deviation) and ``study/windows.py`` (spread
of single periods in the pushing windows). In the commands below, SCRATCH
stands for the root of that copy::

    cd $SCRATCH
    PDK=ihp-sg13g2 signoff sim signoff/npath_bpf.toml pushing --corner tt,ss_hot \
        --at fo_mhz=500 --samples 0 -j 4 --out build/study/base
    cd build/study/op
    python3 ../../../study/opdeck.py tt 0.48211 1.2 op_tt.sp
    PDK=ihp-sg13g2 ngspice -b op_tt.sp
    python3 ../../../study/opdeck.py ss_hot 0.89651 1.14 op_ss_hot.sp
    PDK=ihp-sg13g2 ngspice -b op_ss_hot.sp
    cd $SCRATCH
    PDK=ihp-sg13g2 signoff sim signoff/npath_bpf.toml pushing_notail \
        pushing_noreplica pushing_idealiref pushing_nodecap --corner tt,ss_hot \
        --at fo_mhz=500 --samples 0 -j 4 --out build/study/variants
    cd build/study/loop
    python3 ../../../study/loopgain.py ../../../schematic/vco.spice \
        ../base/netlists/npath_bpf.schematic.spice tt 0.48211 .
    python3 ../../../study/loopgain.py ../../../schematic/vco.spice \
        ../base/netlists/npath_bpf.schematic.spice ss_hot 0.89651 .
    PDK=ihp-sg13g2 ngspice -b loop_replica_tt.sp        # and loop_tail_tt.sp,
                                                        # loop_*_ss_hot.sp
    cd $SCRATCH/build/study/op                       # supply levels, section 3.2
    python3 ../../../study/opdeck.py tt 0.48211 VDD hr_tt_VDD.sp
    PDK=ihp-sg13g2 ngspice -b hr_tt_VDD.sp              # VDD 1.14, 1.20, 1.26
    python3 ../../../study/opdeck.py ss_hot 0.89651 VDD hr_ss_hot_VDD.sp
    PDK=ihp-sg13g2 ngspice -b hr_ss_hot_VDD.sp          # VDD 1.08, 1.14, 1.20
    cd $SCRATCH
    PDK=ihp-sg13g2 signoff sim signoff/pushing_study.toml pushing pushing_notail \
        pushing_nodecap --corner ss_cold --at fo_mhz=500 --samples 0 -j 4 \
        --out build/study/cold1                         # no operating point, stopped
    PDK=ihp-sg13g2 signoff sim signoff/pushing_study.toml pushing_split \
        pushing_split_notail pushing_split_nodecap --corner ss_cold \
        --at fo_mhz=500 --samples 0 -j 4 --out build/study/cold2
                                                        # ring .ic still in, no
                                                        # initial point, stopped
    PDK=ihp-sg13g2 signoff sim signoff/pushing_study.toml pushing_split \
        pushing_split_notail pushing_split_nodecap --corner ss_cold \
        --at fo_mhz=500 --samples 0 -j 4 --out build/study/cold3
                                                        # ended from outside
                                                        # (exit 143), run again:
    PDK=ihp-sg13g2 signoff sim signoff/pushing_study.toml pushing_split \
        pushing_split_notail pushing_split_nodecap --corner ss_cold \
        --at fo_mhz=500 --samples 0 -j 4 --out build/study/cold4
    cd build/study/op
    python3 ../../../study/opdeck.py ss_cold 0.43448 VDD op_ss_cold_VDD.sp
    PDK=ihp-sg13g2 ngspice -b op_ss_cold_VDD.sp         # VDD 1.08, 1.14, 1.20
    cd $SCRATCH
    PDK=ihp-sg13g2 signoff sim signoff/pushing_study.toml pushing_split_noreplica \
        pushing_split_idealiref --corner ss_cold --at fo_mhz=500 --samples 0 \
        -j 4 --out build/study/cold5                    # noreplica: ring did not
                                                        # start
    cd build/study/loop
    python3 ../../../study/loopgain.py ../../../schematic/vco.spice \
        ../base/netlists/npath_bpf.schematic.spice ss_cold 0.43448 .
    PDK=ihp-sg13g2 ngspice -b loop_replica_ss_cold.sp   # and loop_tail_ss_cold.sp
    cd $SCRATCH
    PDK=ihp-sg13g2 signoff sim signoff/pushing_study.toml pushing_split_noreplica \
        --corner ss_cold --at fo_mhz=500 --samples 0 -j 4 --out build/study/cold6
                                                        # with the kick, tuning
                                                        # went to 0.22 V
    PDK=ihp-sg13g2 signoff sim signoff/pushing_study.toml pushing_split_noreplica \
        --corner ss_cold --at fo_mhz=500 --samples 0 -j 4 --out build/study/cold7
    PDK=ihp-sg13g2 signoff sim signoff/pushing_study.toml ripple_study \
        ripple_study_nodecap --corner tt --at fo_mhz=500 --samples 0 -j 4 \
        --out build/study/ripple
    python3 study/ripple_fm.py \
        build/study/ripple/spec/ripple_study/tt_fo_mhz_500.0 200e-9
    python3 study/ripple_fm.py \
        build/study/ripple/spec/ripple_study_nodecap/tt_fo_mhz_500.0 200e-9

Besides these, short plain ngspice probes of the ss_cold bench were run to
find why it had no operating point (the DC supply, the ``.ic`` lines and the
current kick), and ``study/windows.py`` was run on the pushing waveforms of
base, notail, noreplica, idealiref and nodecap.

The following were not run: a variant for the junction and converter
capacitance line of the budget, a variant with an ideal V-to-I converter,
pushing at 300 MHz, a ripple case at ss_hot or ss_cold, a transient check of
the loop-gain figures, and any run of an extracted netlist.
