Sizing the op-amp
=================

We size the op-amp by section 3 of "A Classic Wide Band Operational Amplifier
Design", turned to our polarity: a pmos input pair (M1, M2), an nmos mirror
load (M3, M4) and nmos driver (M6), a pmos tail (M5) and second-stage source
(M7), and an nmos M8 in triode as the nulling resistor. Device data come from
ngspice sweeps of the kit's lv devices rather than from square-law constants,
so every step reads W, Vgs, gm, gds and Cgg from tables at the corner that
binds it.

All figures below come from ``make sizing`` on commit 37d2ae1, which writes
``build/sizing/report.txt`` (the hand design, its corners and its budgets) and
``build/sizing/study.txt`` (the gain study). They are estimates from the
tables and a small-signal model. The benches of the next issue decide.

The tables
----------

``sizing/sweep.sp`` sweeps Vgs from 0 to 1.2 V in 10 mV steps for six lengths
(0.13, 0.25, 0.5, 1, 2 and 4 um), eleven drain voltages from 0 to 1 V (Vds = 0
gives M8's triode conductance) and four source-to-body voltages from 0 to
0.6 V, for sg13_lv_nmos and sg13_lv_pmos together. ``sizing/tables.tcl`` runs
it once for each of tt, ss and ff at -40, 27 and 125 C, one ngspice thread a
run, and ``make -j2 tables`` shares the nine runs between the cores. Each run
writes ``sizing/tables/nmos_CORNER_TEMP.tbl.gz`` and ``pmos_...``, with Id/W,
gm/Id, gm/gds, Cgg/W, gm/W and gds/W at every point.

The eighteen tables are committed in ``sizing/tables``, gzipped (18 MB in all,
against 54 MB as text), and ``make sizing`` and the tests read them there.
``make tables`` regenerates all of them, which is needed only when the deck,
the table format or the kit changes. The first line of each table names its
generator and the kit it was made from: the kit on the build machine carries
no release number, so the line gives the newest heading of its
``CHANGELOG.md`` (``[Unreleased] - 2024-10-14``) and a CRC-32 of
``cornerMOSlv.lib``, ``sg13g2_moslv_mod.lib`` and ``psp103.osdi``. ``make
tables-check``, which CI runs, makes the tt, 27 C pair afresh in
``build/sizing`` and fails unless every figure is within one unit of the last
digit printed in the committed table (``sizing/compare_tables.tcl``). The bias
point must match exactly, a zero must stay zero, and the first line must be
there but may name another kit.

Every swept device is one finger 2 um wide, and the op-amp's devices are to be
drawn in 2 um fingers. The reason is that the kit's models carry a strong
width effect: at L = 1 um and Vgs = 0.39 V (tt, 27 C) an nmos finger carries
3.4 uA a um at 1 um wide, 3.6 at 2 um, 4.2 at 5 um and 6.4 at 24 um. A table
taken from one finger width is only good for devices drawn in that width, so
the procedure rounds every width up to whole 2 um fingers.

Lookups are linear between the swept points in Vgs, Vds and Vsb, and L must be
one of the swept lengths. A bias outside the sweep fails rather than
extrapolating. Test sizing-gm-1 compares the tables with ngspice at one
point: M6 of the hand design (13 fingers of 2 um, L = 1 um) at its design bias
at tt has gm = 1.1959 mS from the tables and 1.1958 mS from an ngspice
operating point of 13 such fingers.

The procedure
-------------

``sizing/opamp.tcl`` takes the targets of the plan and the design's choices
(Cc, the lengths, and gm/Id where the procedure leaves one free), and works
through these steps:

1. Cc must exceed 0.22 CL (equation 1). We start from 1 pF.
2. gm1 = 2 pi GB Cc (equation 10), at ss, 125 C with Cc at its wcs value, for
   a GB a little above the budget's 28 MHz. The pair's current follows from
   its gm/Id there, and its width from the tables once the mirror has set its
   drain voltage.
3. gm6 = 2.2 (CL/Cc) gm1 (equation 11), again at ss, 125 C. M6's current and
   width follow from its gm/Id, and M7 carries the same current.
4. The mirror takes the Vgs of M6 at tt (equation 12), so the first-stage
   output rests at Vgs6 and M6 carries its drawn current. With the mirror at a
   different length from M6, the tables give the density at that Vgs.
5. M11 is M6 scaled to the branch current (equation 14). In whole fingers the
   branch takes the current that keeps M11 at M6's density.
6. M10 sits on M11 with its body at Vgs11, at its chosen gm/Id. M8's gate
   then sits at Vgs11 + Vgs10 and its source at Vgs6, so M8 sees Vgs10 with
   the same body effect as M10.
7. Rz = (1 + CL/Cc)/gm6, and M8's width comes from the triode conductance
   (Vds = 0) of the tables at that bias. This is equation 13 in the form
   (W/L)8 = (W/L)10 (gm6/gm10) Cc/(Cc + CL), with Cc/(Cc + CL) outside the
   square root. Taken as printed, equation 13 makes M8 2.2 times too wide at
   Cc = 0.5 pF and CL = 2 pF (finding 9).
8. M9 takes IBIAS at its gm/Id, and M5, M7 and M12 are M9 scaled by their
   currents, all at one pmos length.
9. In our polarity M6 pulls OUT down, so the falling edge slews at
   SR- = I5/Cc and the rising edge at SR+ = min(I5/Cc, I7/(CL + Cc)), which
   swaps the report's equations 2 and 3 (finding 11).

The procedure then evaluates the design at all thirteen corners of the
specification. The currents are those the bias mirrors set from IBIAS, and
each device's Vgs, gm, gds and Cgg come from the tables at its own drain
voltage: the mirror's drains at Vgs3 and Vgs6, the pair's at
VCM + |Vgs1| - Vgs3, M6's at 0.4 V and M7's at VDD - 0.4 V. The DC gain is
gm1/(gds2 + gds4) times gm6/(gds6 + gds7). The first-stage node carries Cgs6
and a third of the gate charge of M2 and M4, for their drains (finding 2).
p2 = gm6 Cc/(C1 Cc + CL Cc + C1 CL), the zero sits at 1/(Cc (Rz - 1/gm6)),
Rz and C1 add a pole at 1/(Rz C1), and the mirror adds a pole at
gm3/(Cgs3 + Cgs4) with its zero at twice that. The phase margin is taken at
the unity-gain frequency gm1/(2 pi Cc) from those poles and zeros. The offset
at 3 sigma comes from the kit's Vth mismatch, 2.2 mV um for lv pmos and
3.9 mV um for lv nmos over the square root of WL, with the mirror's share
referred to the input by gm3/gm1.

The tests in ``tests/sizing.test`` feed the report's own inputs (GB 50 MHz,
Cc 0.5 pF) and get its 157 uS for gm2 (sizing-report-1), check equation 11,
both slew edges on finding 11's example (16.4 V/us on both edges with
I5 = 9 uA, Cc = 0.55 pF, I7 = 55 uA), finding 9's form of equation 13, and
Rz gm6 = 1 + CL/Cc at the design point. Rz gm6 comes out at 2.98 against 3,
since M8 is rounded to whole fingers, and the test allows 5 %.

The hand design
---------------

The design's choices are Cc = 1 pF, the pair at L = 1 um and gm/Id = 20, the
mirror at L = 2 um, M6 at L = 1 um and gm/Id = 8, the pmos sources at
L = 1 um with M9 at gm/Id = 10, and M10 and M8 at L = 1 um with M10 at
gm/Id = 18. The gain study below explains them.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W, um
     - L, um
     - Current, uA
   * - M1, M2
     - pmos
     - 172
     - 1
     - 10.0
   * - M3, M4
     - nmos
     - 4
     - 2
     - 10.0
   * - M5
     - pmos
     - 18
     - 1
     - 20.0
   * - M6
     - nmos
     - 26
     - 1
     - 110.2
   * - M7
     - pmos
     - 90
     - 1
     - 110.2
   * - M8
     - nmos
     - 26
     - 1
     - 0
   * - M9
     - pmos
     - 8
     - 1
     - 10.0
   * - M10
     - nmos
     - 10
     - 1
     - 8.5
   * - M11
     - nmos
     - 2
     - 1
     - 8.5
   * - M12
     - pmos
     - 8
     - 1
     - 8.5

Rz is 2509 ohm at tt. M6 carries most of the current, since gm6 must be 4.4
times gm1 at Cc = 1 pF and M6 runs at a low gm/Id to keep M4's drain, which
sits at Vgs6, well clear of its saturation voltage (see the gain study).

The budgets
-----------

Each budget of the plan, at its worst corner:

.. list-table::
   :header-rows: 1

   * - Budget
     - Result
     - Worst corner
     - Worst
     - Limit
     - Margin
   * - tail headroom, VDD - VCM - \|Vgs1\|, V
     - met
     - ss, -40 C, 1.08 V
     - 0.258
     - 0.15
     - 0.108
   * - M8 bias stack, VDD - Vgs11 - Vgs10 with M10's body effect, V
     - met
     - ss, -40 C, 1.08 V
     - 0.183
     - 0.1
     - 0.083
   * - supply current, uA
     - met
     - tt, 27 C, 1.2 V
     - 148.8
     - 150
     - 1.2
   * - supply current against the 100 uA target, uA
     - missed
     - tt, 27 C, 1.2 V
     - 148.8
     - 100
     - -48.8
   * - gm1 over 2 pi 28 MHz Cc (Cc at wcs)
     - met
     - ss, 125 C, 1.08 V
     - 1.036
     - 1
     - 0.036
   * - mirror pole over the UGF (equation 7)
     - met
     - ss, 125 C, 1.08 V
     - 3.94
     - 3
     - 0.94
   * - DC gain, dB
     - missed
     - ff, 125 C, 1.08 V
     - 59.8
     - 60
     - -0.2
   * - DC gain at tt, dB
     - missed
     - tt, 27 C, 1.2 V
     - 63.4
     - 64
     - -0.6
   * - gain at the yield corners, dB
     - met
     - ss, 125 C, 1.08 V
     - 60.8
     - 60.5
     - 0.3
   * - UGF at the yield corners, MHz
     - met
     - ss, 125 C, 1.08 V
     - 29.0
     - 21
     - 8.0
   * - phase margin at the yield corners, deg
     - met
     - ss, 125 C, 1.08 V
     - 61.1
     - 58
     - 3.1
   * - phase margin at every corner, deg
     - missed
     - ff, -40 C, 1.08 V
     - 47.6
     - 55
     - -7.4
   * - slower slew rate, V/us
     - met
     - ss, -40 C, 1.08 V
     - 18.2
     - 10
     - 8.2
   * - offset at 3 sigma, mV
     - met
     - ff, -40 C, 1.08 V
     - 2.42
     - 4.5
     - 2.08

Four budgets are missed in the hand design. The gain misses 60 dB at ff,
125 C by 0.2 dB and 64 dB at tt by 0.6 dB. The phase margin at the fast
corners is 47.6 to 47.7 deg, since the UGF there rises to 58 MHz while the
zero, which Rz places at gm6/CL with C1 left out, lands above p2 (133 against
70 MHz at ff, -40 C). The supply current sits 1.2 uA under the 150 uA row and
49 uA over the plan's 100 uA target. These are the rows that the schematic
runs of the next issue have to work on, with the zero and the current as the
first things to move.

The gain study
--------------

The gain row is the design's hardest (finding 1). In our polarity the
first stage's gain is gm1/(gds2 + gds4) and the second's gm6/(gds6 + gds7),
and at ff, 125 C both are held down by the nmos devices, M4 and M6. ``make
sizing`` runs the procedure over the pair's length (0.5 and 1 um), the
mirror's (1, 2 and 4 um), M6's (1 and 2 um), M6's gm/Id (8, 10 and 13), Cc (1
and 1.5 pF) and a factor of 1 or 1.3 on Rz, 144 designs in all. The mirror's
gm/Id follows from its length, since it takes M6's Vgs. Some of its rows,
each with Rz at its formula unless noted:

.. list-table::
   :header-rows: 1

   * - Pair L, mirror L, M6 L, M6 gm/Id, Cc
     - Worst gain, dB
     - Least PM, deg
     - Mirror pole over UGF
     - Mirror gm/Id at tt
     - Current, uA
   * - 1, 2, 1, 8, 1 pF (the design)
     - 59.8
     - 47.6
     - 3.94
     - 10.3
     - 148.8
   * - the design with Rz 1.3 times larger
     - 59.8
     - 51.6
     - 3.94
     - 10.3
     - 148.8
   * - 1, 4, 1, 8, 1 pF
     - 61.2
     - 33.3
     - 0.97
     - 10.4
     - 148.8
   * - 1, 1, 1, 8, 1 pF
     - 57.2
     - 54.2
     - 11.9
     - 13.2
     - 148.8
   * - 1, 2, 2, 8, 1 pF
     - 61.0
     - 17.0
     - 3.26
     - 12.1
     - 149.1
   * - 1, 2, 1, 10, 1 pF
     - 57.7
     - 40.9
     - 2.84
     - 13.4
     - 128.0
   * - 1, 2, 1, 13, 1 pF
     - 56.0
     - 31.1
     - 2.19
     - 16.2
     - 104.4
   * - 0.5, 2, 1, 8, 1 pF
     - 58.7
     - 57.6
     - 3.94
     - 10.3
     - 148.8
   * - 0.5, 1, 1, 8, 1 pF
     - 56.4
     - 64.0
     - 11.9
     - 13.2
     - 148.8
   * - 1, 2, 1, 8, 1.5 pF
     - 59.8
     - 46.7
     - 3.95
     - 10.3
     - 158.8

What the study shows:

- The mirror's length buys gain, 57.2 dB at 1 um, 59.8 at 2 um and 61.2 at
  4 um, but at 4 um the mirror pole falls to the UGF and the phase margin
  collapses. Equation 7 with a ratio of 3 (finding 3) allows 2 um.
- M6's length buys gain too (61.0 dB at 2 um against 59.8 at 1 um), but its
  gate capacitance at the first-stage node takes the phase margin down to
  17 deg (finding 2).
- M6's inversion level matters as much. At gm/Id = 13 M6 needs less current,
  but its Vgs, which is also the drain voltage of M4, falls to 0.20 V at ff,
  125 C (0.33 V at gm/Id = 8), close to M4's saturation voltage, and the
  mirror runs at a higher gm/Id with it. At gm/Id = 8 the gain is 3.8 dB
  higher than at 13 and the current 44 uA more.
- A shorter pair lowers the first-stage node's capacitance and buys phase
  margin (57.6 against 47.6 deg) at 1.1 dB of gain.
- The zero carries the margin at the fast corners. With Rz 1.3 times the
  formula's value the zero moves down towards p2 and the least margin rises
  from 47.6 to 51.6 deg at no cost in gain or current.
- Cc moves little here, since gm1 and gm6 scale with it, and 1.5 pF costs
  10 uA.

No point of the grid meets every budget at once. The design point is the best
gain whose mirror pole meets equation 7 without giving up most of the phase
margin (M6 at 2 um gains 1.2 dB more and loses 31 deg), with Rz at its formula
so that the procedure stays the report's. It leaves the fast-corner phase margin, where
the zero is the first thing to move, and the current to the schematic runs. If
three recorded attempts and an analysis there show the 60 dB row out of reach,
it stays printed as unmet, as the plan says.

From the hand design to the schematic
-------------------------------------

``blocks/miller_opamp/sizes.tcl`` holds the design that the schematic runs
settled on (doc/opamp_schematic.rst, commit cc64a22), as the report's Table 3
follows its Table 2. Each device is drawn by a primitive, so its width is a
whole number of that primitive's fingers or units.

.. list-table::
   :header-rows: 1

   * - Device
     - Hand design, W/L um, uA
     - On the schematic, W/L um, uA
     - Drawn as
   * - M1, M2
     - 172/1, 10.0
     - 176/1, 10
     - 32 fingers of 5.5 um a side, four rows
   * - M3, M4
     - 4/2, 10.0
     - 4/2, 10
     - 4 fingers of 1 um each, twin rows
   * - M5
     - 18/1, 20.0
     - 16/1, 20
     - 2 units of two 2 um fingers in each twin row
   * - M6
     - 26/1, 110.2
     - 26/1, 100
     - 13 units of two 1 um fingers, one row
   * - M7
     - 90/1, 110.2
     - 80/1, 100
     - 10 units in each twin row
   * - M8
     - 26/1
     - 10/1
     - 5 units of two 1 um fingers, one row
   * - M9
     - 8/1, 10
     - 8/1, 10
     - 1 unit in each twin row
   * - M10
     - 10/1, 8.5
     - 8/1, 10
     - 4 units, with M8
   * - M11
     - 2/1, 8.5
     - 2/1, 10
     - 1 unit, with M6
   * - M12
     - 8/1, 8.5
     - 8/1, 10
     - 1 unit in each twin row
   * - Cc
     - 1 pF
     - about 1.15 pF
     - two 19.5 um cap_cmim units at commit cc64a22, nine 9.165 um units in
       the dense array since

The column "On the schematic" gives the sizes of commit cc64a22. The
layout's extraction later changed three of them (doc/attempts.rst, commit
0283063): the pair to 24 fingers a side (132/1), M5, M7, M9 and M12 to
fingers of 3 um at L = 1.5 um with the same W/L, and Cc to nine 8.9 um units,
about 1.08 pF. The re-centring changed the current split, the load, M6, the
zero and Cc again (doc/recentre.rst).

Two departures matter. M8 is 2.6 times narrower, so Rz is about 2.6 times
the formula's value, since the formula's zero, placed without the
first-stage node's capacitance, sat above p2 and the fast corners missed their
phase margin (doc/attempts.rst). M7 carries 100 uA rather than 110 uA, which
brought the supply current from 152 uA to 142 uA at 1.2 V. The fingers also
differ from the tables' 2 um in several devices, which the schematic runs
take in and the hand design did not.

What the model leaves out
-------------------------

The evaluation takes the currents as the mirrors' ratios set them, with no
channel-length modulation in the copies, and fixes the nodes at the voltages
above rather than solving the circuit. The first-stage node's capacitance is
an estimate (Cgs6 and a third of the gate charge of M2 and M4), and the
phase margin adds the angles of the poles and zeros listed above, which is
rough where they sit near the UGF. Drain voltages beyond the tables' 0 to 1 V
are taken at the table's edge. The model does not include the supply's own
effect on the devices beyond their drain voltages, so the 1.08 and 1.32 V
corners differ only there.
