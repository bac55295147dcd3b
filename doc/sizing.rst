==================
Filter-core sizing
==================

The sizing script, ``sizing/size.tcl`` (``make sizing``), chooses the series
resistance R, the capacitance C of each path and the switch width W of
``filter_core`` from the specification and the leaf characterisation. It
models the core as a switched RC network with linear switches, takes the loss
and rejection margins at every CI corner and at the two crossings of
transistor and passive corners, and allows for the gap that the command
circuit leaves between adjacent phases. The drawn core follows its choice,
and the test driver holds the drawn sizes to its output.


1. Model
========

Each switch is a resistor Ron while its phase is high and open otherwise.
Node X carries Cx, which is the measured capacitance of the core at VOUT
plus the 100 fF of the port, and R runs from VIN to X. Switch k conducts for
one eighth of the clock period less the gap, so during each gap no switch is
on and X charges through R alone. Its charge is then dumped into the next
path.

The response to a tone exp(j w t) is exp(j w t) times a function that repeats
every eighth of the period with the path index turned by one. One slot of
T/8 therefore holds the whole response. It has two unknowns, X and the
voltage of the conducting path at the start of the slot, and two conditions:
the path holds its charge for the rest of the period, and X at the end of the
slot equals X at its start turned by the phase of the slot. The gain at the
tone frequency is the mean of X exp(-j w t) over the slot. Within each part
of the slot the circuit is linear with constant coefficients, so every step
is a closed form, and the result is exact for linear switches.

The centre is the peak of the gain, found by golden section within one band
of the first-order centre, and the loss is read there. The far tones sit
where bench ``tones_core`` puts them, at Fo + 50 MHz and one bin inside
Fo - 50 MHz on the grid of a window of whole clock periods near 400 ns, and
the lesser rejection of the two counts.

A real switch turns on and off over its gate edges. The conduction lost on
one linear edge, as a share of the edge time, is the edge share of the leaf
characterisation. It is measured on the extracted ``sw_nmos`` at each corner
by a DC sweep of the gate (``benches/leaf.sp``), and it lies between 0.31 and
0.345. Each gap between phases therefore counts as the designed gap plus
twice the edge share times the edge, 19 ps to 21 ps for edges of 30 ps. The
gate edges are taken as 30 ps from 0 to 100%, the edge set for the last
buffer stages at ss_hot ("blotile architecture", section 8). Each further
picosecond of edge adds about 0.7 ps of gap.

Q, the bandwidth and the envelope time constant come from the first-order
model of the core: each path charged through R + Ron for 1/8 of the period,
with node X trading its charge with the paths as a conductance. C is sized
from it for 1.2 times the Q row at the corner of least R*C, which gives a Q
about 3% under that of the extracted core with ideal clocks.


2. Checks of the model
======================

The model is held to two simulations. The first is the tones bench on a core
of linear switches (``tests/cases/sizing/linear_core.sp``, R = 800 Ohm,
C = 8 pF, Ron = 60 Ohm, 250 fF at X) with edges of 1 ps, run by the test
driver at 500 MHz with no gap and with a gap of 20 ps. The test asks loss and
rejection to agree within 0.05 dB, the centre within 0.005% of Fo and the cost
of the gap in rejection within 10%. A run of the same deck at commit d5a6d6f
gave loss and rejection within 0.015 dB of the model and the centre within
0.0005%.

The second is bench ``tones_core`` on the extracted core at ss_hot_bcs and
500 MHz with ideal clocks of 30 ps edges, narrowed at half supply by the gap.
The runs before and after the resizing are given in the following table, with
the model of the same core from its leaf figures. The runs before the
resizing were made on the layout of commit 0ebf381 with the bench of commit
ca7e175 (``signoff sim signoff/crossings.toml tones_core --corner ss_hot_bcs
--at fo_mhz=500 --at gap=0,10p,20p``). Those after it are the filter-core
characterisation, section 8.

==================  ========  =========  ==========  ==============  ==========
Core                Gap (ps)  Loss (dB)  Model (dB)  Rejection (dB)  Model (dB)
==================  ========  =========  ==========  ==============  ==========
R 500 Ohm, 12.7 pF  0         1.49       1.46        15.37           15.35
R 500 Ohm, 12.7 pF  10        1.41       1.39        14.87           14.89
R 500 Ohm, 12.7 pF  20        1.34       1.33        14.36           14.39
R 800 Ohm, 8.77 pF  0         2.33       2.29        17.09           17.10
R 800 Ohm, 8.77 pF  10        2.23       2.21        16.66           16.69
R 800 Ohm, 8.77 pF  20        2.17       2.14        16.19           16.22
==================  ========  =========  ==========  ==============  ==========

The model without the edge share gives 16.08 dB for the first line, 0.7 dB
high, so the edge term is what brings it to the bench. The test driver holds
the model to the runs after the resizing: the rejection with a gap of 20 ps
within 0.3 dB, and the cost of that gap within 25%.


3. Inputs and conditions
========================

The script reads the limits from the locked limits file: the Q row, the
tuning range, the centre offset, the least phase gap, and each loss and
rejection row with its clock frequency. It reads the characterised switch
width from ``schematic/sw_nmos.spice``, the MIM unit from
``schematic/cmim_unit.spice``, and from the leaf characterisation
(``doc/leaf_char.rst``) Ron, the edge share and the gate charge of the
switch, the capacitance of the MIM unit, and R, C of one path and Cx of the
drawn core at each corner. A design of other sizes scales R and C with the
drawn core's corner ratios, Ron inversely with W, and Cx with W.

The five corners are the three CI corners and two crossings, run outside CI
from ``signoff/crossings.toml``. The crossings are listed in the following
table.

===========  =======  =======  ========  ====  ====  =====================
Corner       Process  VDD (V)  Temp (C)  rppd  cmim  Sets
===========  =======  =======  ========  ====  ====  =====================
ss_hot_bcs   ss       1.14     125       bcs   bcs   the least rejection
ff_cold_wcs  ff       1.26     -40       wcs   wcs   the greatest loss
===========  =======  =======  ========  ====  ====  =====================

A gap lowers the loss and the centre offset and costs rejection. The loss
and the offset are therefore taken at the least gap that the phase_gap row
allows (0 ps), and the rejection at the designed gap of 20 ps.


4. Search
=========

The script searches R from 300 Ohm to 1.2 kOhm in steps of 50 Ohm and W from
20 um to 70 um in steps of 5 um. For each pair, C follows from the Q row, and
a design whose halves would exceed MIM.g is dropped. A design counts only
where its lesser margin of loss and rejection is at least 1 dB at every corner
and row and its centre offset stays within the row. Of these, designs within
0.25 dB of the largest lesser margin count as equal, and the one of least C
wins, because the capacitors are most of the area. The runner-up is the next
by the same rule.

The output of the script at the drawn sizes is included below. The drive
column is the gate charge of the eight switches at 500 MHz, the greatest over
the corners, without the buffer chains. The MIM area counts the sixteen
halves.

.. literalinclude:: sizing_output.txt
   :language: none


5. Result
=========

The choice keeps the switch of 30 um and raises R to 800 Ohm at a smaller C,
so the gate load of the command circuit stays as it was and the MIM area of
``cap_array`` falls by 30%. The runner-up (700 Ohm, 35 um) has 0.06 dB more
margin for 17% more gate drive and 14% more MIM. The design of widest margin
(450 Ohm, 55 um) has 0.23 dB more for 83% more gate drive and 74% more MIM.
The old and new sizes are given in the following table.

=====================  ======================  ======================
Quantity               Before                  After
=====================  ======================  ======================
R                      500 Ohm                 800 Ohm
rppd units             4 um x 3.6 um           4 um x 5.905 um
C per path             12.7 pF                 8.77 pF
cap_cmim halves        55.5 um x 75 um         47.6 um x 60 um
Switch                 30 um, 5 fingers        30 um, 5 fingers
MIM of cap_array       71,556 um2              49,919 um2
=====================  ======================  ======================

The MIM areas were measured on the GDS of ``cap_array`` with its dummy ring,
and that after the resizing at commit ca7e175.

With the resized core, the rejection at ss_hot_bcs and 500 MHz with a gap of
20 ps is 16.19 dB on the extracted core, 1.19 dB above the row, and the
greatest loss, at ff_cold_wcs and 500 MHz with no gap, is 2.82 dB, 1.18 dB
under the row (filter-core characterisation, sections 7 and 8). The clocks
are ideal, so the cost of the real command circuit still has to be measured
on ``npath_bpf``.
