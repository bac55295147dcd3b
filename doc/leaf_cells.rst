==========================
blotile filter-core leaves
==========================

The filter core of ``npath_bpf`` is built from three leaf devices: the NMOS
path switch ``sw_nmos``, the MIM half-unit ``cmim_unit`` and the rppd unit
``rppd_unit``. Each is drawn by one procedure of the blotile package, so the
arrays can place it again at other sizes, and each passes the kit's DRC, LVS
with sizes and extraction in ``signoff run``. The sizes, wiring and
extracted capacitances of section 4 come from ``signoff run
signoff/npath_bpf.toml`` at commit 91db446, and the corner table of section 5
names its own run.


1. sw_nmos
==========

The switch has 5 gates of 6 um by 0.13 um on one diffusion strip, for
W = 30 um, the width that the sizing script gives. Every gate is tied to a
contacted poly bar at both ends, and the two Metal1 gate bars are joined by
Metal1 rails at the sides. The 6 diffusion columns alternate between source
and drain and leave on two Metal2 straps, so source and drain each have 3
columns, one of them at an end. ``switch_bank`` ties the sources to the
common node X, because its X strap and path pins then stack up without
crossing. A p+ tap strip below the lower gate bar ties the body.

The fingers are few and wide because Magic extracts one device per finger
and each costs a model evaluation in every simulation (CPU budget report,
sections 1 and 2). The gate resistance of a 6 um finger fed from both ends is
about 27 Ohm, 5.4 Ohm for the five together, which with the gate capacitance
gives a time constant near 0.3 ps against clock edges of 30 ps.

The ports are listed in the following table.

====  ======  ================================================
Port  Layer   Description
====  ======  ================================================
D     Metal2  drain, upper strap
G     Metal1  gate, upper bar (the lower bar is the same net)
S     Metal2  source, lower strap
B     Metal1  body tap strip
====  ======  ================================================

1.1 Parameters
--------------

The procedure ``blotile::sw_nmos`` takes the following parameters.

=========  ========  =========================================================
Parameter  Default   Rule
=========  ========  =========================================================
-w         30.0 um   total width, a whole number of grid steps per finger
-l         0.13 um   at least Gat.a
-nf        5         fingers, each at least Cnt.a + 2 Cnt.c wide
=========  ========  =========================================================


2. cmim_unit
============

The half-unit is one cap_cmim of 60 um by 75 um (4,500 um2, 6.75 pF), under
the per-device limit of MIM.g. The TopMetal1 plate covers the MIM and holds
the TopVia1 array, and the Metal5 bottom plate encloses the MIM by MIM.c. A
TopMetal1 strap leaves to the right and a Metal5 strap to the left, both
2 um wide.

The ports are listed in the following table.

====  =========  ================================
Port  Layer      Description
====  =========  ================================
TOP   TopMetal1  top plate, towards the switch
BOT   Metal5     bottom plate, towards VSS
====  =========  ================================

The procedure ``blotile::cmim_unit`` takes -w and -l (the MIM sides, within
MIM.a, MIM.f and MIM.g) and -strap (the strap width, at least TM1.a).


3. rppd_unit
============

The unit is an rppd body of 4 um by 3.6 um, with its current along the
3.6 um side (0.9 squares). One row of 11 poly contacts sits Rppd.c beyond
each end of the SalBlock. ``res_array`` draws two units of 4 um by 5.905 um
with the same procedure, in series for the 800 Ohm of the filter. A p+ tap
strip 1 um below the poly carries the substrate terminal.

Magic writes no EXTBlock (111/0) for rppd, and without it the kit's
extraction finds no resistor. The procedure therefore marks the poly with
EXTBlock grown by Rppd.b, and ``blotile::write_cell`` adds the marker to the
GDS after Magic has written it.

The ports are listed in the following table.

=====  ======  =====================
Port   Layer   Description
=====  ======  =====================
PLUS   Metal1  left head
MINUS  Metal1  right head
SUB    Metal1  substrate tap strip
=====  ======  =====================

The procedure ``blotile::rppd_unit`` takes -w (at least Rppd.a), -l (at least
Rppd.e) and -tap_gap (at least Rppd.b + EXTB.c + pSD.c1).


4. Extracted figures
====================

The sizes and wiring capacitances of the three cells, as the signoff run
printed them, are given in the following table.

=========  ================  ===========  =============
Cell       Size (um)         Area (um2)   Wiring (fF)
=========  ================  ===========  =============
sw_nmos    3.86 x 7.25       27.985       10.335
cmim_unit  66.00 x 76.20     5029.2       56.446
rppd_unit  4.82 x 5.53       26.655       2.956
=========  ================  ===========  =============

Of the switch's wiring, 4.5 fF lies between D and S (the two Metal2 straps)
and 1.5 fF between the gate and each of them. Of the capacitor's, 41 fF lies
between the bottom plate and the substrate and 9.9 fF between the top plate
and the substrate.

The extracted rppd netlist holds the resistor body as a separate node with
1.63 fF to SUB and 0.13 fF to each head. The rppd model carries its own body
capacitance, so this extra node counts about 1.6 fF twice. The error is
under 1% of the capacitance at node X and is left as it is.


5. Corner figures
=================

Ron is taken with 1 mV across the switch, its source at 0.30 V and its gate
at the corner supply. R is taken with 10 mV across the unit, and C at
100 MHz with the bottom plate grounded.

The edge share is the conduction that the switch loses on one linear gate
edge, as a share of the edge time, against a step at half supply. It is the
integral over the gate level u from 0 to 1 of the step less g(u)/g(1), from a
DC sweep of the gate in 200 steps. The gate charge is the charge that the
gate takes from 0 V to the corner supply over a ramp of 1 ns. R core, C path
and Cx are the series resistance, the mean capacitance of one path and the
capacitance of node X of the drawn ``filter_core``, from its bench ``core``
(filter_core characterisation, section 2). The sizing script reads this
table.

.. include:: leaf_char.rst

At tt, R lies within 0.2% of the hand value of 260 Ohm/sq over 0.9 squares
plus the two heads (251.2 Ohm). C lies within 0.3% of 1.5 fF/um2 over the
area, 0.04 fF/um over the edge and 15 fF of plate wiring (6.776 pF). Ron
equals that of a plain 30 um device of 5 fingers simulated in ngspice
(38.02 Ohm at tt), since the extraction adds no wire resistance. The edge
share lies within 1% of that of the plain device from a slow gate ramp in a
transient (0.338 at tt). The gate charge is about 13% above that of the plain
device from its small-signal gate capacitance summed over the gate level
(42.2 fC at tt), which is the gate wiring of the extracted cell. The test
driver repeats these five comparisons on every run.

Ron at ss_hot is 57 Ohm, 6.4% of the 891 Ohm of the core at that corner,
against the Ron near 10% of R at ss_hot of "blotile architecture", section
1.1. At the crossing of ss transistors with bcs passives it is 7.8% of R, the
greatest share, which sets the least rejection.


6. Other sizes
==============

The procedures are also signed off for DRC, LVS and extraction at the edges
of their parameters, by ``make sizes`` within ``make check``. The sizes and
the areas that the signoff run printed are given in the following table.

============  ===========================  ===========
Cell          Parameters                   Area (um2)
============  ===========================  ===========
sw_narrow     -w 19.6 -nf 20 (0.98 um)     26.128
sw_single     -w 2.0 -nf 1 -l 0.5          7.2051
cmim_small    -w 7.0 -l 7.0                106.6
cmim_largest  -w 75.0 -l 75.0 (MIM.g)      6172.2
rppd_least    -w 0.5 -l 0.5                3.4916
rppd_long     -w 2.0 -l 20.0               74.907
============  ===========================  ===========

Fingers of sw_nmos must hold three contacts (0.98 um or more), so that each
Metal2 strap has room for a Via1. A Metal1 pad over fewer contacts than M1.d
needs is grown, outwards on the rppd heads.


7. Checks
=========

DRC runs the kit's KLayout deck, without density and antenna rules. LVS
compares device kinds and sizes with the schematics in ``schematic/``.
Extraction gives capacitance only, with no wire resistance.
