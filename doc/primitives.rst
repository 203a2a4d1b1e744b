The primitive library
=====================

Each primitive is one Tcl proc in ``lib/``, in the namespace ``honwick``. It
takes a cell name and a dict of parameters, checks every parameter before it
draws anything, draws the cell in Magic, saves ``build/mag/NAME.mag``, writes
the matching subcircuit to ``build/spice/NAME.spice`` and returns a dict with
the bounding box, the pin boxes and the nets (all in um). A parameter out of
its range, off the 5 nm grid or of the wrong kind stops the proc with an error
that names the parameter and its limit, and nothing is written. The rule
values come from ``lib/tech.tcl``, keyed by their names in the SG13G2 Layout
Rules, and the three sizes of each primitive from ``lib/sizes.tcl``.

Every Magic script runs under ``lib/run_magic``. Magic in batch mode exits 0
after a Tcl error, so its driver catches the error and exits 1, and ``make``
stops there.

The differential pair
---------------------

``honwick::pair`` draws an sg13_lv_nmos or sg13_lv_pmos pair from its own
fingers. A is a finger of the first device (gate G1, drain D1) and B one of
the second (G2, D2). The fingers of one side come in twos around a shared
drain strip, with source strips between the twos, and the twos run ABBA along
the row. Four fingers a side give AABBBBAA, and a row with an odd count a side
starts with a lone finger of one side and ends with one of the other (AB, or
ABBAAB for three a side). Rows come in twins: the second row of each twin is
the first with the sides swapped, drawn upside down. Over a twin both sides
then share one centroid in x and in y, each side has as many fingers with its
drain on the left as on the right, and each side's gate and drain see the same
wiring. A pair therefore has two or four rows, and a finger count that does
not split evenly into its rows is refused.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - type
     - n (sg13_lv_nmos) or p (sg13_lv_pmos)
     -
   * - w
     - width of one finger, um
     - 0.3 (a contact across the finger, Cnt.a + 2 Cnt.c) to 20
   * - l
     - gate length, um
     - 0.13 (Gat.a) to 10
   * - fingers
     - fingers a side
     - 2 to 32, the same number in each row
   * - rows
     - rows of fingers
     - 2 or 4
   * - tap
     - width of the ring's tap, um
     - 0.3 to 2

Each source and drain strip climbs on Metal1 to its own Metal2 rail above the
diffusion (S nearest, then the two drains). One gate net is contacted above
the rails and the other below the diffusion, each on its own Metal2 bus. Five
Metal3 straps (G1, D1, S, D2, G2, symmetric about S) cross every row, join the
buses and rails of their nets and carry the port labels. A gate contact needs
0.30 um of poly (Cnt.a + 2 Cnt.d), so a shorter gate gets a 0.30 um square
poly head around its contact. The heads sit beyond the diffusion, at least
0.23 um from it, and at L = 0.13 um two neighbouring heads are 0.21 um apart,
more than Gat.b.

Every row's diffusion runs one gate pitch past each end finger and carries a
dummy gate there, so every active finger has a gate at the same pitch on both
sides on the same diffusion. Nothing in the kit's models (no SA or SB) would
show the stress of a finger at the diffusion's edge, so the layout has to
prevent it. The dummy's inner strip is the row's end strip, and its outer
strip is on the same net, so no current can flow through it. Its gate sits at
the ring's potential (B for nmos, the tail S for pmos), which keeps it off.
Rows with an even count a side end in source strips, so their dummies load
only the tail. Rows with an odd count end in D1 at one end and D2 at the
other, so each side carries one dummy a row. The pattern tests in
``tests/netlist.test`` count the strips on each net, dummies' outer strips
included, and find as many on D1 as on D2 for every drawable count.

An nmos pair sits in a p+ ring that is its body port B. A pmos pair sits in an
n-well ring tied to the tail S (its S strap climbs to the ring). A pmos
dummy's p+ strips are at S or at a drain, so none sits at VDD in that well.
Each dummy's gate pad sits on a Metal1 bar that joins the ring.

The ports are D1 D2 G1 G2 S B for pair_n and D1 D2 G1 G2 S for pair_p.

Gate and drain wiring
~~~~~~~~~~~~~~~~~~~~~

``make pair-caps`` extracts each pair with Magic, keeping coupling
capacitance and no resistance, and sums the capacitors on G1, G2, D1 and D2
(``characterise/pair_caps.tcl``). These are wiring figures. The devices' own
gate and junction capacitance comes from the models, and the drains' strips
are equal in count and size on both sides.

Before this change the G1 fingers were contacted above the rails and the G2
fingers below the row, in every row. The same tool, run on cells built from
commit 93e9d89, gave:

.. list-table::
   :header-rows: 1

   * - Cell
     - G1, fF
     - G2, fF
     - D1, fF
     - D2, fF
   * - pair_n_small, pair_p_small
     - 2.73, 2.75
     - 1.56, 1.56
     - 3.73, 3.73
     - 3.25, 3.26
   * - pair_n_medium, pair_p_medium
     - 7.60, 7.62
     - 3.93, 3.93
     - 8.35, 8.35
     - 7.52, 7.52
   * - pair_n_large, pair_p_large
     - 28.84, 28.85
     - 18.65, 18.65
     - 26.08, 26.08
     - 24.35, 24.35

G1 carried 55 to 94 % more wiring than G2, since its poly ran up under the
rails and its bus lay next to the D2 rail, and D1 carried 7 to 15 % more than
D2. Three changes balance them. Every gate's poly runs from the bottom pads to
the top pads, whichever end it is contacted at. Every gate bus spans the whole
row. The second row of each twin is the first drawn upside down with the sides
swapped, so one side's bus lies next to a drain rail in one row and the other
side's in the other. After the change, on commit 7e1a3b5:

.. list-table::
   :header-rows: 1

   * - Cell
     - G1, fF
     - G2, fF
     - D1, fF
     - D2, fF
   * - pair_n_small
     - 4.95
     - 4.95
     - 7.31
     - 7.30
   * - pair_n_medium
     - 10.17
     - 10.17
     - 12.23
     - 12.23
   * - pair_n_large
     - 30.74
     - 30.74
     - 29.61
     - 29.61
   * - pair_p_small
     - 4.97
     - 4.95
     - 7.31
     - 7.30
   * - pair_p_medium
     - 10.18
     - 10.17
     - 12.23
     - 12.23
   * - pair_p_large
     - 30.76
     - 30.74
     - 29.61
     - 29.61

The two gates now differ by at most 0.3 % and the two drains by less than
0.1 %. The ten edge cells give at most 0.6 % (edge_pair_p_min). The cost is
more gate wiring, 4.95 fF on each gate of pair_n_small against 2.73 and 1.56
fF before. Tests caps-balance-1 and 2 hold both gates and both drains within
1 % on a two-row nmos pair and on a pmos pair at L = 0.13 um with three
fingers a side a row, and caps-balance-3 adds 10 um of Metal3 to G1 and sees
more than 5 %.

A single row cannot be balanced this way. On commit 911f77b, which still drew
one-row and three-row pairs, the same run gave G1 41 % above G2 and D1 2.8 %
below D2 for one row of 32 fingers a side at L = 0.13 um, G1 31 % above G2 and
D1 1.5 % below D2 for one row of 16, and G1 10 % above G2 for three rows of
four. The pair therefore takes two or four rows only.

We compared the extracted G1 of pair_n_small, 4.95 fF, with a hand estimate
from the drawn geometry and the coefficients of the kit's Magic extraction
rules:

.. list-table::
   :header-rows: 1

   * - Part of G1
     - Estimate
     - fF
   * - Metal2 bus beside the drain rail, 0.21 um apart
     - 3.82 um at 41.0/(0.21 - 0.033) aF/um
     - 0.88
   * - Metal2 bus beside the G2 bus of the twin row, 0.34 um apart
     - 3.82 um at 41.0/(0.34 - 0.033) aF/um
     - 0.51
   * - Metal2 outer bus, fringe on both edges, and both buses' area
     - 7.64 um at 34.8 aF/um, 2.29 um2 at 18.2 aF/um2
     - 0.31
   * - Metal3 strap beside the D1 strap, 0.30 um apart
     - 7.46 um at 37.7/(0.30 - 0.045) aF/um
     - 1.10
   * - Metal3 strap, outer fringe and area
     - 7.46 um at 31.4 aF/um, 2.24 um2 at 12.0 aF/um2
     - 0.26
   * - Poly over the field, two fingers of 0.5 x 2.56 um
     - area at 87.4 aF/um2, ends at 44.5 aF/um, long edges to the
       neighbouring gates at 11.7/(0.38 - 0.023) aF/um
     - 0.65
   * - Poly beside the Metal1 strips above the diffusion, 0.085 um away
     - about 1.75 um a finger at 23.2 + 49.4 aF/um
     - 0.25
   * - Gate pads
     - Metal1 area and fringe
     - 0.11
   * - Total
     -
     - 4.07

The estimate is 18 % below the extraction. It leaves out the crossings of the
buses and straps with other nets and the shielding that Magic works out, but
it would catch an extraction or a tally that was off by a factor of 2. The
tally itself is checked against a second reading of the same netlist: test
caps-ngspice-1 drives G1 of pair_n_small's extracted capacitors at 1 GHz in
ngspice with every other node at AC ground and finds the same capacitance
within 1 %.

The mirror
----------

``honwick::mirror`` draws a ratioed group of sg13_lv_nmos or sg13_lv_pmos
unit devices on the same rows as the pair. A unit is two fingers around a
drain strip with a source strip on each side, so a device of ratio r has 2r
fingers, and every row ends in source strips. The units run in an order that
spreads each device along the row: at each place the device that has fallen
furthest behind its share goes next (1:2 gives B A B, 1:4:2 gives B C B A B C
B). In the centroid pattern a second row takes the reverse order and is drawn
upside down, so every device's centroid lies on the cell's centre whatever the
ratio. The interdigitated pattern is the first row alone.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - type
     - n (sg13_lv_nmos) or p (sg13_lv_pmos)
     -
   * - w, l
     - width and length of one finger, um
     - w 0.3 to 20, l 0.13 to 10
   * - ratio
     - units of each device
     - 1 to 4 devices of 1 to 16 units
   * - pattern
     - centroid (two rows) or interdigitated (one row)
     -
   * - group
     - shared (one gate G and one source S) or named (a gate and a source
       for each device)
     -
   * - tap
     - width of the ring's tap, um
     - 0.3 to 2

In a shared group (a mirror) the ports are D1 ... Dn G S B. In a named group
the ports are D1 ... Dn G1 ... Gn S1 ... Sn B, for matched devices that share
neither gate nor source, such as M8 with M10 or M6 with M11. Where units of
two named devices meet, a dummy finger with its gate on B parts their source
strips, so the row stays one diffusion. Its gate pad is tied straight down to
the ring, under the gate bus (straight up in the upside-down row). A named
group holds one or two devices, since one gate bus runs above the rows and one
below. The ring is the body B for both types, and every dummy's gate sits on
it.

``benches/mirror.sp`` feeds 10 uA a unit into D1, which the bench ties to the
gate, and holds every other drain at D1's voltage through a follower and a
zero-volt source that reads its current. It prints, for each cell, the worst
magnitude of any output's error against its drawn ratio, in percent. The tests
in ``tests/bench_mirror.test`` plant currents beside the outputs: +0.3 % on D2
with -0.6 % on D3 of mirror_n_large, and the reverse, both read as 0.600 %,
and 0.51 % and 0.49 % read as 0.510 % and 0.490 %.

The capacitor array
-------------------

``honwick::caparray`` draws cap_cmim units (MiM over a common Metal5 bottom
plate) with one top-plate net for each group. The active units stand in one
column, placed so that the column reads the same from either end, which puts
every group's centroid on the array's centre. Where more than one group has an
odd count, every count is doubled first. The largest group takes the ends.
A dummy unit stands between every two active units and on both sides of each,
so every active unit has the same neighbours. The dummies' top plates are
joined on TopMetal1 and tied to the bottom plate through TopVia1.

Each active top plate climbs by TopVia2 to a TopMetal2 stub. Every stub has the
same length, runs over the right-hand dummy to the bus field, and lands on its
group's TopMetal1 bus there. The bus field stands 10 um from the bottom plate.

Two earlier layouts missed the ratio rows, in signoff runs on the working tree
before commit 1dd7370. In the first, the active units stood next to each other
between one dummy row at each end, and the bus field stood 5 um from the
plate. The group at the ends of the column, beside the dummy rows, carried
1.5 fF more wiring to the bottom plate than the inner group, and
caparray_small was 1.2 to 1.4 % off its ratio. With a dummy between every two
active units, caparray_medium came to 0.09 %, but caparray_small was still
1.1 to 1.3 % off and caparray_large 3.2 to 3.8 %, since the group whose bus ran
longer beside the plate carried 1.4 fF more (in caparray_small). With the bus
field moved out to 8, 10, 12 and 20 um, Magic extractions of caparray_small
that we ran aside (their script is not kept) gave both groups 6.84 fF of
wiring to the bottom plate, and we took 10 um. The coupling left at 10 um is
below what the extraction resolves, not zero.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - unit
     - side of one square MiM unit, um
     - 4 to 20
   * - ratio
     - units of each group
     - 1 to 4 groups of 1 to 8 units

The ports are T1 ... Tn BOT, and every unit's line in the subcircuit names its
top plate first. Each unit is 6 x 6 um in the library's three cells.

``benches/caparray.sp`` sets each array's bottom plate at half the supply,
drives it with 1 V of AC at 1 MHz and holds every top-plate net at ground
through a source that reads its current. A group's capacitance is that
current over 2 pi f. It therefore takes in the wiring between the group's top
plate and the bottom plate, which is the capacitance that shares charge with
the bottom plate, and leaves out what couples the group to another group or
to the substrate. The bench prints the worst magnitude of any group's error
against its drawn ratio, in percent. The tests in
``tests/bench_caparray.test`` plant ideal capacitors beside the groups, sized
from one unit's capacitance at tt, and read back 0.600 % for +0.3 % and -0.6 %
in both orders, and 0.510 % and 0.490 % for single plants.

The guard rings
---------------

``honwick::ring_psub`` draws a p+ substrate ring, and ``honwick::ring_nwell``
an n+ tap ring in an n-well that fills the ring and reaches NW.e beyond it.
Each side is tap diffusion with one line of contacts under Metal1, and the
ring's one net (B unless given) is labelled on its bottom side. The pair draws
its ring through the same procs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - inside_width, inside_height
     - the box inside the ring, um
     - 1 to 200
   * - tap
     - width of the tap, um
     - 0.3 to 2
   * - net
     - the ring's net
     - a SPICE node name

The sizes
---------

.. list-table::
   :header-rows: 1

   * - Cell
     - Parameters
     - Area, um2
   * - pair_n_small, pair_p_small
     - W 1 um, L 0.5 um, 2 fingers a side in two rows
     - 56.2, 62.9
   * - pair_n_medium, pair_p_medium
     - W 2 um, L 1 um, 4 fingers a side in two rows
     - 123.0, 132.5
   * - pair_n_large, pair_p_large
     - W 4 um, L 2 um, 8 fingers a side in two rows
     - 407.1, 424.8
   * - mirror_n_small, mirror_p_small
     - 1:1, W 1 um, L 1 um
     - 101.7, 110.4
   * - mirror_n_medium, mirror_p_medium
     - 1:2, W 2 um, L 1 um
     - 154.9, 165.6
   * - mirror_n_large, mirror_p_large
     - 1:4:2, W 2 um, L 2 um
     - 508.7, 531.2
   * - caparray_small
     - 1:1, 6 um units
     - 2807.0
   * - caparray_medium
     - 1:2, 6 um units
     - 2179.6
   * - caparray_large
     - 1:1:2:4, 6 um units
     - 12159.4
   * - ring_psub_small, ring_nwell_small
     - 5 x 5 um inside
     - 34.3, 39.4
   * - ring_psub_medium, ring_nwell_medium
     - 10 x 20 um inside
     - 226.5, 240.0
   * - ring_psub_large, ring_nwell_large
     - 40 x 40 um inside
     - 1669.5, 1704.0

The areas are signoff's figures from ``signoff run signoff/primitives.toml``
on commit 1dd7370. Since only one active unit in six stands in a capacitor
array, with dummies around it, the arrays are large for their capacitance.

``lib/sizes.tcl`` is the one list of the library's cells. The Makefile reads
the cell names from it, and ``rules/cell_lists.tcl`` (``make check-lists``,
and tests cells-project-1 and 2) fails when a signoff configuration lists
other cells than its size table. A configured cell that the table lacks passes
only while ``signoff/pending`` holds its drc and lvs rows, which is how the
mirror and capacitor-array cells stand until they are drawn.

Beside these sizes, ``make edges`` draws 23 cells at the edges of the
parameter ranges (``lib/edge_sizes.tcl``). For the pair: the narrowest finger
at L = 0.13 um with the narrowest tap, nmos and pmos; 32 fingers a side at
L = 0.13 um, nmos and pmos; the widest finger with the longest gate and the
widest tap; 32 fingers a side in four rows; five fingers a side a row at
L = 0.135 um; sizes on odd 5 nm steps; and twelve wide fingers a side in four
rows. For the mirror: one unit at the smallest size in one row, four devices
of 1:2:3:4 at L = 0.13 um, the widest and longest finger, 16:1, and a named
pair of each type, one of them interdigitated at L = 0.13 um. For the
capacitor array: one unit at the smallest size, 1:2 at the largest unit, and
8:1:2:3 on an odd 5 nm step. And the smallest, largest and narrowest rings.
CI runs signoff's drc and lvs and the structure check on them. In the CI run
on commit 7afe204 they found no DRC violation, matched every cell that holds a
device, and passed the structure check.

The pair bench
--------------

``benches/pair.sp`` holds both drains of each pair at one voltage (0.8 V for
nmos, 0.3 V for pmos), feeds its tail from an ideal source (10, 20 and 40 uA
for the small, medium and large pair) and sweeps the differential input from
-2 to 2 mV around a common mode of 0.6 V (nmos) or 0.4 V (pmos). The offset is
the input at which the two drain currents are equal, printed as its magnitude
in uV. The solver's tolerances are tightened, since a default reltol leaves
tens of uV of error in a balance of two currents. An offset beyond the sweep
prints no number, so it fails rather than passes.

The tests in ``tests/bench_pair.test`` plant 251 uV and 99 uV in series with
one gate of two cells, in both orders and both signs, and the bench reads them
back to 0.1 uV on the schematic at tt.

After Magic's RC extraction the six pairs balance to within 0.002 uV at the
three corners of the specification, against a limit of 250 uV:

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst offset, uV
     - at
   * - pair_n_small
     - 0.000018
     - ss_1v08_hot
   * - pair_n_medium
     - 0.00098
     - ss_1v08_hot
   * - pair_n_large
     - 0.00010
     - ss_1v08_hot
   * - pair_p_small
     - 0.0000012
     - ss_1v08_hot
   * - pair_p_medium
     - 0.0013
     - ff_1v32_cold
   * - pair_p_large
     - 0.00069
     - ff_1v32_cold

These figures come from ``signoff run signoff/primitives.toml`` on commit
7e1a3b5. With the one-row layouts of commit d1ba5e2 the worst was 1.95 uV
(pair_n_small). Now that each twin of rows mirrors the other's wiring, what is
left is far below the 0.1 uV to which the bench reads a planted offset, so the
layout adds no systematic offset that this bench can resolve. These figures
say nothing about random mismatch, which the specification takes at the
op-amp.

The structure check
-------------------

LVS sees neither the guard rings nor the dummies' potentials, and extraction
does not either. ``rules/structure.py`` reads the GDS that Magic writes from
each cell (``make check-structure``, which CI runs) and extracts its
connectivity with KLayout. A MOS cell fails when a device is not enclosed by a
closed tap ring, when a row of devices (one diffusion island) does not begin
and end with a dummy, or when a dummy's gate is not at its body's potential,
the substrate for nmos and its n-well for pmos. An end device counts as a
dummy when its source and drain are one net. A ring cell fails when its tap
is not a closed loop. A capacitor array fails when an active unit (one whose
top plate is not tied to its bottom plate) lies on the array's outer edge.

The tests in ``tests/structure.test`` draw their layouts at test time
(``tests/cases/structure_cases.tcl``): a clean pair, a 5 nm gap in the ring, a
ring without its left side and one without its right, a row without its left
dummy and one without its right, dummies at VDD in an n-well tied to the tail,
a pair with no ring at all, a capacitor array whose right column of dummies
is erased, a ring cell with a 5 nm gap, a missing file, a garbled GDS and a
GDS without the named cell.

The check does not know the nets' voltages. It cannot tell that a pmos
dummy's strips sit above its well, only that its gate is on the well's net,
and it takes the first ring it finds around a device without checking that
the ring is on the body's net.

Faults
------

``signoff/primitives.toml`` plants two faults, each a patch in
``tests/faults/`` that signoff applies to a copy of the project before it
remakes the cells. ``mirror_gate`` joins a mirror's G strap to its D2 strap
above the rows, in the layout only, and lvs must fail on mirror_n_medium.
``ring_segment`` erases the left side of every p+ substrate ring, and
``make check-structure`` must fail and print that a device is not enclosed by
a closed guard ring. Both were caught in the run on commit 1dd7370.

What is open
------------

signoff's lvs refuses an analog cell whose schematic holds no device, and a
guard ring holds none. The six ring cells therefore stay in
``signoff/pending`` with a reason that starts with 'tool:', and
``make check-rings`` stands in. It extracts each ring with Magic and passes it
only when its ports are the schematic's, in order, every extracted node is one
of those ports, and neither side holds a device. Its tests in
``tests/ring_lvs.test`` draw a clean ring of each kind, a ring with a detached
piece of metal, one with a stray transistor, one whose schematic names
another port, a missing layout, and two garbled schematics.
