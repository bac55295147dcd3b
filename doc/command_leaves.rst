==============================
blotile command-circuit leaves
==============================

The command circuit of ``npath_bpf`` is tiled from five leaf cells: the
ring's differential stage ``delay_cell``, the static CMOS gate ``xor2``, the
buffer inverter ``inv_buf``, and the two guard rings ``ptap_ring`` and
``nwell_ring``. Each is drawn by one procedure of the blotile package and
passes the kit's DRC, LVS with sizes and extraction in ``signoff run``. The
areas and wiring capacitances below come from the signoff run of commit
60e846a.


1. delay_cell
=============

1.1 Circuit
-----------

The cell steers the current of an NMOS tail between the two halves of an
NMOS pair. Each drain has a PMOS load in triode, whose gates share the line
VPG, and a cap_cmim to VDD. The replica-bias loop of the VCO drives VPG so
that a half-cell carrying the whole tail current sits VSW = 0.5 V below VDD.
The tail's drain is a port, because the tail reference of the VCO is held at
the replica's tail voltage. The cell does not invert from INP to OUTP, and the
ring closes with one crossed pair.

The devices are listed in the following table.

======  ============  ===========  ======  ===========================
Device  Type          W (um)       L (um)  Connection
======  ============  ===========  ======  ===========================
XM1     sg13_lv_nmos  20, 4 x 5    0.13    OUTN, gate INP, source TAIL
XM2     sg13_lv_nmos  20, 4 x 5    0.13    OUTP, gate INN, source TAIL
XM3     sg13_lv_pmos  14, 4 x 3.5  0.5     OUTN, gate VPG, source VDD
XM4     sg13_lv_pmos  14, 4 x 3.5  0.5     OUTP, gate VPG, source VDD
XM5     sg13_lv_nmos  20, 4 x 5    0.5     TAIL, gate VBN, source VSS
XC1     cap_cmim      9 x 9        ..      VDD to OUTN
XC2     cap_cmim      9 x 9        ..      VDD to OUTP
======  ============  ===========  ======  ===========================

The sizes come from schematic probes at tt, ss_hot and ff_cold with an ideal
replica bias, checked on the extracted cell. A ring of eight extracted cells
covers 150 MHz to 250 MHz at every CI corner with tail currents between about
90 uA (ff_cold) and 255 uA (ss_hot), so that the ring stays inside the 2.4 mA
that the current budget gives it at ss_hot. The load width sets VPG at the
greatest current and the gain at the least. Loads of 14 um by 0.5 um leave
VPG at 0.23 V at 250 uA at ss_hot, so that the replica loop keeps some range,
while 16 um loads with a 16 um pair gave a gain of only 1.48 at 100 uA at
ff_cold. The wider pair raises the gain and
lowers its gate-source voltage, which leaves the single tail device more
headroom at 1.08 V and -40 C. With 10 um capacitors the extracted ring needed
350 uA for 250 MHz at ss_hot, where VPG fell to 0.11 V, so they were made
9 um.

The small-signal gain of the extracted cell lies between 1.62 and 1.93 from
60 uA to 400 uA at the three corners, and is 1.64 or more at 80 uA. The triode
loads saturate at the full tail current, so at balance each output sits
close to VDD, where the load's small-signal resistance is low. The gain
therefore stays below the 2.6 at which the third ring mode can also grow.
The gain and delay over tail current are given in the document
"delay_cell characterisation", which ``make char`` generates.

1.2 Layout
----------

The tail sits over the VSS rail, with its sources dropping to the rail on
Metal1 and its gate bar (VBN) above it. The pair is one diffusion of eight
gates with a shared source in the middle. Its gate bars below the diffusion
are INP (left half) and INN (right half). The TAIL net joins the tail drains
and the pair sources on Metal2 at the left. The loads are one diffusion of
eight gates in NWell, with the gate bar VPG below them and the sources rising
to the NWell tap rail (VDD) on Metal1. Each output rises on Metal3 from the
pair's drain strap to the load's drain strap.

The two capacitors stand in a column on the right, OUTN below OUTP. A
Metal3-to-Metal5 stack takes each output to the Metal5 bottom plate of its
capacitor. The TopMetal1 top plates are joined by a TopMetal1 bar that keeps
TM1.b from the plates, and a stack from Metal1 to TopMetal1 ties the bar to
the VDD rail. VBN, VPG and the two rails run across the whole transistor
column, so that cells placed side by side share them.

The ports are listed in the following table.

====  ======  ============================================
Port  Layer   Description
====  ======  ============================================
INP   Metal1  gate bar of XM1, left side
INN   Metal1  gate bar of XM2, right side
OUTP  Metal3  drain of XM2 and XM4, bottom plate of XC2
OUTN  Metal3  drain of XM1 and XM3, bottom plate of XC1
VPG   Metal1  gate line of the loads, across the cell
VBN   Metal1  gate line of the tail, across the cell
TAIL  Metal2  tail drain and pair sources
VDD   Metal1  NWell tap rail, on to the capacitor top plates
VSS   Metal1  substrate tap rail
====  ======  ============================================

1.3 Parameters
--------------

The procedure ``blotile::delay_cell`` takes the following parameters.

=======  ========  =====================================================
Name     Default   Description
=======  ========  =====================================================
-wpair   20.0 um   width of each pair device, split into -nf fingers
-wload   14.0 um   width of each load, split into -nf fingers
-lload   0.5 um    length of the loads
-wtail   20.0 um   width of the tail, split into -nf fingers
-ltail   0.5 um    length of the tail
-nf      4         fingers of each device
-cap     9.0 um    side of each square cap_cmim
=======  ========  =====================================================

Every width must split into -nf fingers on the grid.


2. xor2
=======

The gate is a static CMOS XOR of two full-swing inputs given in both
polarities, as the CML-to-CMOS converters deliver them. It has eight
transistors and no inverter. The pull-down network is (A, B) in series in
parallel with (AN, BN), and the pull-up network is (AN, B) in parallel with
(A, BN).

The pulses that follow rising and falling input edges take different paths
through the gate, so the stacks are ordered alike in both networks. A and AN
drive the devices next to Y, and B and BN those next to the rails, with the
two branches mirrored about Y. A crosses between the rows in poly under the
output, and AN has a contact on each row, joined on Metal2. AN therefore
carries about 0.2 fF more wiring than A in extraction.

The ports are listed in the following table.

====  ======  ===================================
Port  Layer   Description
====  ======  ===================================
A     Metal1  input, next to Y in both networks
AN    Metal2  complement of A
B     Metal1  input, next to the rails
BN    Metal1  complement of B
Y     Metal1  output
VDD   Metal1  NWell tap rail
VSS   Metal1  substrate tap rail
====  ======  ===================================

The procedure ``blotile::xor2`` takes -wn and -wp (the width of every NMOS
and PMOS, 1.0 um and 2.0 um by default) and -l (0.13 um). The cell ``xor2``
is drawn at -wn 1.0 and -wp 4.0, because the stacked PMOS of the default
made the pulses of the command circuit wide (schematic probes of the XOR
bank, in the command-circuit datasheet).


3. inv_buf
==========

The inverter is laid out like a standard cell, with the NMOS row over the
VSS rail, the PMOS row in NWell under the VDD rail, and gates shared by both
rows. Its parameters are -wn and -wp, the width of each finger (1.0 um and
2.0 um by default), -nf, the number of fingers of each device (1), and -l
(0.13 um). The widths are given per finger, so that a chain tapered by -nf
keeps one height, and a skewed stage is made by the ratio of -wn to -wp.
The ports are A (Metal1), Y (Metal1), VDD and VSS.

Both gates are 5.66 um tall between rail edges, with the rails at the same
heights, so that they abut. The space between the rows holds three tiers of
poly contacts, which only xor2 needs. The NWell reaches 0.24 um beyond the
cell sides to enclose the tap ends (NW.e), and a neighbour must merge it.


4. ptap_ring and nwell_ring
===========================

The procedures ``blotile::ptap_ring`` and ``blotile::nwell_ring`` draw a
closed ring around a given box, with a contact row along each side and
Metal1 over the whole band. The bottom and top sides run the whole length,
and the left and right sides fit between them, with their contacts kept
Cnt.b from those of the other sides. Both return the outer and inner boxes
and the four Metal1 sides.

The NWell ring has its n+ tap inside the NWell band, enclosed by NW.e. The
tap is drawn as Magic's nsd, because Magic places nBuLay under every NWell
that holds an ntap. Its -fill parameter leaves the inside as it is (none),
covers it with NWell for PMOS (nwell), or lays the ring and its inside on
nBuLay (nbl), which isolates a p-well for NMOS such as the filter switches.

The least spaces from the box to the ring are listed in the following table.

====================  ==========  ==========================================
Ring                  Least (um)  Rule
====================  ==========  ==========================================
ptap_ring             0.24        NW.f, which also covers Act.b
nwell_ring            0.31        NW.d
nwell_ring -fill nbl  0.46        nmosi.b over the 0.78 um band, and nmosi.c
====================  ==========  ==========================================

The box must hold the whole contents, poly ends included, because the p+ tap
must keep pSD.j from an NFET gate. A box under Act.a on either side, a space
under the least, or a band too narrow for a contact raises an error that
names the rule.

The procedure ``blotile::encloses`` checks that a set of boxes cuts a box off
from the outside, with boxes that meet only at a corner counted as a gap.
The tests use it on every ring, and again with each side removed and with
one side a grid step short.

signoff LVS refuses a cell whose schematic holds no device. The standalone
cells ``ptap_ring`` and ``nwell_ring`` therefore hold one transistor of
1 um by 0.13 um (NMOS and PMOS) whose body only the ring ties, so that LVS
also shows the ring reaching the body.


5. Extracted figures
====================

The bounding boxes, areas and wiring capacitances of the cells, as the
signoff run printed them, are given in the following table.

==========  ==============  ===========  ===========
Cell        Size (um)       Area (um2)   Wiring (fF)
==========  ==============  ===========  ===========
delay_cell  27.28 x 21.40   583.79       35.00
xor2        ..              23.9486      2.877
inv_buf     1.50 x 5.90     8.895        1.168
ptap_ring   2.01 x 2.76     5.8374       0.632
nwell_ring  2.99 x 3.74     11.183       0.912
==========  ==============  ===========  ===========

The xor2 row comes from the CI signoff run of commit 0fefb1d, with the cell
at -wp 4.0. Its size was not printed by that run.

Of the delay cell's wiring, OUTN carries 9.9 fF and OUTP 9.1 fF, mostly to
TAIL, VDD and VSS. Each output line crosses the tail on Metal3 on its way to
its capacitor, and the OUTN line runs further over it (3.5 fF to TAIL against
2.8 fF). The 0.8 fF difference is about 0.5% of the output load, which
skews the two edges of each cell by about that much of its delay.


6. Other sizes
==============

The procedures are also signed off for DRC, LVS and extraction at other
sizes, by ``make sizes`` within ``make check``. The cases and the areas that
the signoff run printed are given in the following table.

===========  ==================================================  ==========
Cell         Parameters                                          Area (um2)
===========  ==================================================  ==========
delay_small  -wpair 8.0 -wload 8.0 -wtail 10.0 -nf 2 -cap 8.0    441.54
ptap_tight   ptap_ring at -space 0.24 around one NMOS            5.265
ring_nbl     nwell_ring -fill nbl -space 0.46 around one NMOS    21.325
inv_wide     inv_buf -wn 2.0 -wp 6.0 -nf 3                       27.544
xor_wide     xor2 -wn 2.0 -wp 4.0                                26.969
===========  ==================================================  ==========


7. Checks
=========

DRC runs the kit's KLayout deck, without density and antenna rules. LVS
compares device kinds and sizes with the schematics in ``schematic/``.
Extraction gives capacitance only, with no wire resistance. No abutment of
cells was signed off, and no ring was drawn around a tiled cell yet.
