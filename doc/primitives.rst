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

``honwick::caparray`` draws an array of square cap_cmim units (MiM between a
Metal5 bottom plate and a TopMetal1 top plate). The active units fill a core
of rows and columns, and one ring of dummy units stands around the core, with
no dummy inside it. Each group has its own plate net on one side of its
units, and every unit shares the plate on the other side. The parameter
``shared`` chooses which: ``bottom`` puts every bottom plate on BOT, as Cc
needs with its bottom plate on OUT, and ``top`` puts every top plate on TOP,
as a charge-redistribution DAC needs, where the comparator's node carries the
top plate and each bit drives its own bottom plate. A dummy has both plates on
the shared net.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - unit
     - side of one square MiM unit, um
     - 1.54 to 20 with the top shared, 3.74 to 20 with the bottom shared
   * - ratio
     - units of each group
     - 1 to 9 groups of 1 to 128 units
   * - shared
     - the plate that every unit shares, bottom or top
     -

The ports are T1 ... Tn BOT with the bottom shared and B1 ... Bn TOP with the
top shared. Every unit's line in the subcircuit names its top plate first.

The pattern
~~~~~~~~~~~

``honwick::caparray_pattern`` places the groups in the core. Units go in pairs
that mirror each other through the core's centre, so every group's centroid
is the centre. A group with an odd count takes the centre cell, which only one
group can, so where more counts are odd every count is doubled. A binary
array (1:1:2:...:128) cannot be doubled past 128 units, so its two lone
groups share the pair nearest the centre instead: each sits p/sqrt(2) from the
centre (p the pitch) and mirrors the other.

A unit beside the ring couples sideways to a dummy's plate, which sits on the
shared net, so that coupling counts in its group's capacitance, while a
neighbour of another group does not. At 6 um it is 1.47 fF a side with the top
shared (Metal5 plates 0.24 um apart, in the same aside extractions as below)
and about 0.46 fF with the bottom shared (TopMetal1 plates 1.64 um apart, by
the hand estimate below), against 55 fF of unit. The pattern therefore
gives every group as many ring sides per unit as the core has on average.
Where that cannot come out even it scales the counts up to four times, and
failing that it keeps the pattern with the smallest difference. 1:1 becomes
2:2 in a 2 x 2 core, 1:2 becomes 3:6 in a 3 x 3 core (both groups 1.33 sides
per unit) and 1:1:2:4 becomes 2:2:4:8 in a 4 x 4 core (one side per unit). In
the binary array's 16 x 16 core no group is more than 0.25 sides per unit
from the mean. Within each class of pairs (corner, edge, inner) the pairs are
dealt by distance from the centre, and on cores of up to 64 units pairs of
one class are then swapped between groups while that spreads each group over
the core further.

The tests in ``tests/caparray.test`` check each group's centroid, its ring
sides per unit, that every group of four units or more reaches all four
quadrants, and each group's ratio error under a 1 % gradient that reaches its
full value at the core's farthest unit. Along x, along y and along the
diagonal the error is zero for every group with a pair, and 0.067 % for the
binary array's lone groups. With the distance from the centre no pattern can
cancel it, since a group's units stand at different distances. The limits
there are 0.1 % for 1:2 (it reads 0.091 %), 0.05 % for 1:1:2:4 and 1:3, and
0.1 % for the binary array's groups of four units and more (0.056 % at worst;
its lone groups at the centre read 0.51 % low).

Plates and stubs
~~~~~~~~~~~~~~~~

With the bottom shared, one Metal5 sheet lies under the whole array and each
unit has its own TopMetal1 plate. Each top plate climbs by TopVia2 to a
TopMetal2 stub. With the top shared, one TopMetal1 sheet lies over the whole
array, and each unit stands on its own Metal5 plate, which drops by Via4 (under
the MiM, which the kit's KLayout deck allows) to a Metal4 stub. Every stub runs
along its unit's row to a bus field beside the array, where it crosses every
group's bus (TopMetal1 or Metal3) and lands on its own. Every stub of a side
has the same length and crosses the same gaps, the same ring dummy and the
same buses. Each ring dummy ties its two plates together through a TopVia1 on
its outward side, and its tie runs along the whole side so that every stub
passes the same metal.

A stub shields its neighbour from the shared plate. In Magic extractions that we ran
aside on the working tree before commit bc4fe06, of an early 4 x 4 layout
with all four stubs of a row on one side, the two outer stubs carried 0.27 fF
more to TOP than the inner two, and caparray_large's two 2-unit groups
differed by 0.5 %. A row side therefore holds one stub, or two half a pitch
either side of the row's middle, which see their row alike. A core of three
columns keeps one side with three stubs, a core of four columns splits two
and two between a bus field on each side, and two bus fields are joined under
the array, each group's buses and their foot forming a U inside the next.
Cores of more than four columns, such as the binary array's 16 at 4 um, take more
stubs a side, and their stubs are no longer alike. A bus field stands 8.1 um
from the shared plate, beyond the extraction's 8 um side halo, wherever two or
more groups must match. The coupling left there is below what the extraction
resolves, not zero.

The routing adds coupling between groups: the plates of neighbouring units of
two groups face each other, a stub passes under or over the units of other
groups in its row, and the buses run side by side. In the run below,
caparray_small's T1 couples 12.5 fF to T2 (9 % of its total, most of it its
U bus beside T2's over 113 um), caparray_medium's B1 41.6 fF to B2, and
caparray_large's B1 20.5, 16.8 and 6.9 fF to B2, B3 and B4. With the top
shared the bottom plates are driven in a DAC, so this coupling costs drive
and not accuracy. Each group's capacitance to the substrate is 3.8 to 14.7 fF.

Plate spacing
~~~~~~~~~~~~~

Separate Metal5 plates wider than 10 um over a run above 10 um must keep
0.6 um apart (Mn.f), and the kit's deck, as signoff runs it, flags no such
pair on one layer. With the top shared, each unit's plate is 1.2 um wider than
its MiM, so from a unit of 8.805 um the units stand 1.8 um apart, and below it
1.44 um (Metal5 0.24 um apart, Mn.e). ``make check-rules`` measures these
spaces with ``rules/wide_metal.py`` (see our own rule checks below) on every
library and edge cell, and tests caparray-space-1 to 3 on arrays drawn at test
time at 20, 8.805 and 8.8 um find no violation. Test caparray-space-4 draws
the 8.805 um array at the narrow space and sees every pair of its plates
flagged at 0.240 um.

The smallest unit
~~~~~~~~~~~~~~~~~

Every unit holds its Vmim area: at least one cut of TopVia1's width, MIM.d
from the area's edge, so TV1.a + 2 MIM.d = 1.14 um across (the kit's Magic
deck asks the same of a Vmim area), with the kit's 0.2 um cap_cmim inset
around it. With the top shared that sets the smallest unit, 1.54 um. MIM.a
(1.14 um) and MIM.f (1.3 um2, so 1.145 um on the grid) ask for less. The
spaces between units do not depend on the unit (MIM.b, and Mn.e between the
Metal5 plates), and a 1.54 um unit's Metal5 plate, MIM.c wider than its MiM
all round, still holds three Metal4 stubs. With the bottom shared a unit also
holds its TopVia2 (TV2.a with TV2.c around it) 0.3 um beside the Vmim area,
which sets 3.74 um; its row's TopMetal2 stub (TM2.a and TM2.b) would need only
2.76 um. ``honwick::caparray::smallest`` works both limits out from the rules
in ``lib/tech.tcl``, and a smaller unit is refused with the limit in the
message before anything is drawn. We moved edge_caparray_min from 4 to
3.74 um, the bottom-shared limit, and edge_caparray_binary from 4 to 1.54 um.
The library's three sizes and the other edge cells are unchanged.

At 1.54 um a row side holds three stubs, so a core takes at most six columns,
and 256 units fit no better core than 128 x 2. The binary cell is
27.5 x 390.2 um, and 11.5 % of its box is MiM (1,233.2 um2 for 520 units,
dummies included). It passed signoff's drc and lvs and the structure check in
``make edges`` on the working tree over commit 889f271. A 2.1 um binary array
drawn aside from the same tree and run through signoff's drc and lvs has a
32 x 8 core and takes 8,678 um2, less than the 1.54 um cell.

We extracted the cell with ``signoff extract signoff/edges.toml
edge_caparray_binary`` on the same tree and ran it in ngspice with TOP driven
at 1 MHz and every group's plate at AC ground, as ``benches/caparray.sp``
does, on the kit's cap_typ models. The model's part is 1.5 fF/um2 and
40 aF/um of perimeter, 3.804 fF a unit; the wiring is what the extraction adds
between the group and TOP. The error is the group's ratio to B1 against its
drawn area's.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - MiM, um2
     - Model, fF
     - Wiring, fF
     - To TOP, fF
     - Ratio to B1
     - Error
   * - B1, B2
     - 1
     - 2.37
     - 3.804
     - 1.124
     - 4.927
     - 1.000
     - 0 %
   * - B3
     - 2
     - 4.74
     - 7.608
     - 2.247
     - 9.855
     - 2.000
     - 0.000 %
   * - B4
     - 4
     - 9.49
     - 15.215
     - 5.785
     - 21.000
     - 4.262
     - +6.548 %
   * - B5
     - 8
     - 18.97
     - 30.430
     - 10.109
     - 40.540
     - 8.227
     - +2.841 %
   * - B6
     - 16
     - 37.95
     - 60.861
     - 17.979
     - 78.839
     - 16.000
     - 0.000 %
   * - B7
     - 32
     - 75.89
     - 121.722
     - 35.957
     - 157.679
     - 32.000
     - 0.000 %
   * - B8
     - 64
     - 151.78
     - 243.443
     - 71.915
     - 315.358
     - 64.000
     - 0.000 %
   * - B9
     - 128
     - 303.56
     - 486.886
     - 143.830
     - 630.716
     - 128.000
     - 0.000 %

The groups load TOP with 1,263.8 fF at cap_typ and 1,354.9 fF at cap_wcs, and
TOP has 73.1 fF more to the substrate. The wiring is a large share at this
size, 1.12 fF a unit against 3.80 fF of model, so it keeps the ratios only
where every group's units see the same surroundings. In a two-column core
every unit faces the ring on one side at least, and the pattern's fallback
gave the four corner units, which face it on two, to B4 and B5 (1.5 and 1.25
ring sides a unit against a mean of 1.016). Each extra side adds about
0.65 fF, and that is the whole of their error; given to B9, the corners would
move its ratio by about 0.4 %. The 1.54 um binary array is drawable and
clean, but its ratios are not yet fit for an 8-bit DAC until the fallback
weighs the ring sides by the groups' sizes. The ADC's DAC takes 1.6 um
units instead, whose 32 x 8 core gives no group a corner (doc/sar8_dac.rst).

The bench
~~~~~~~~~

``benches/caparray.sp`` holds every port at AC ground through a zero-volt
source that reads its current, and drives one port with 1 V of AC at 1 MHz.
With the shared plate driven, a group's current over 2 pi f is its
capacitance to the shared plate, wiring included, and the bench prints the
worst magnitude of any group's error against its drawn ratio, in percent,
relative to the first group. Then it drives each group's plate in turn and
prints that group's total capacitance and its parts to every other port, in
fF, with the rest as its part to the substrate. The tests in
``tests/bench_caparray.test`` plant ideal capacitors in the generated
netlists: +0.3 % and -0.6 % read 0.600 % in both orders, 0.51 % and 0.49 %
read back, 12.5 fF between two groups reads 12.500 from either side, a plant
to ground reads as the substrate part, and a missing cell gives no figure.

In ``signoff run signoff/primitives.toml`` on commit 4c7fe22 the three ratio
rows were met on Magic's extraction at the three corners:

.. list-table::
   :header-rows: 1

   * - Cell
     - tt, %
     - ss_1v08_hot, %
     - ff_1v32_cold, %
   * - caparray_small
     - 0.000
     - 0.000
     - 0.000
   * - caparray_medium
     - 0.081
     - 0.075
     - 0.090
   * - caparray_large
     - 0.046
     - 0.042
     - 0.050

Magic values a cap_cmim from its width and length alone, so these rows see
only the wiring, and the corners scale only the units. The stretch row
caparray_large_ratio_mismatch of our own runs the same bench on 40 fixed-seed
samples of the kit's capacitor mismatch (1 % over the square root of a unit's
area in um2, 0.17 % for a 6 um unit). In the same run every sample met 0.5 %:
the worst group read 0.038 to 0.442 %, 0.19 % on average. That is the spread
the unit's sigma predicts: a group of 8 units against the group of 2 spreads
by 0.17 % x sqrt(1/8 + 1/2) = 0.13 %, one of 2 against 2 by 0.17 %, and the
worst of three such errors averages near 0.2 %.

We compared caparray_small's T1 at tt with an estimate from its drawn
geometry and the coefficients of the kit's Magic extraction rules, with
Magic's spreading of a fringe over its 8 um halo. Its wiring to BOT (the
bench's 114.81 fF less the two units' 109.92 fF of model) came to 4.89 fF
extracted against 4.83 fF estimated, mostly the top plates' sideways coupling
to the ring (1.83 fF) and their fringe onto the bare Metal5 between the MiMs
(1.35 fF). To T2 it came to 12.52 fF against 13.94 fF (+11 %), of which the
two U buses side by side give 9.2 fF, and to the substrate 7.45 fF against
6.78 fF (-9 %). The estimate's script was run aside and is not kept.

Areas
~~~~~

The areas are signoff's, from ``signoff run signoff/primitives.toml`` and
``make edges`` on commit 4c7fe22, and the share is the active units' MiM area
over the cell's. The rows of edge_caparray_min and edge_caparray_binary, which
moved to the smallest units, come from ``make edges`` on the working tree over
commit 889f271.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units, shared plate
     - Core, scale
     - Area, um2
     - Active MiM, um2
     - Share
   * - caparray_small
     - 1:1 at 6 um, bottom
     - 2 x 2, 2
     - 2688.4
     - 144
     - 5.4 %
   * - caparray_medium
     - 1:2 at 6 um, top
     - 3 x 3, 3
     - 1959.8
     - 324
     - 16.5 %
   * - caparray_large
     - 1:1:2:4 at 6 um, top
     - 4 x 4, 2
     - 3885.4
     - 576
     - 14.8 %
   * - edge_caparray_min
     - 1 at 3.74 um, bottom
     - 1 x 1, 1
     - 386.1
     - 14.0
     - 3.6 %
   * - edge_caparray_max
     - 1:2 at 20 um, bottom
     - 3 x 3, 3
     - 13407.8
     - 3600
     - 26.9 %
   * - edge_caparray_four
     - 8:1:2:3 at 4.505 um, bottom
     - 14 x 2, 2
     - 7770.3
     - 568
     - 7.3 %
   * - edge_caparray_top
     - 1:1:2:4 at 20 um, top
     - 4 x 4, 2
     - 21978.0
     - 6400
     - 29.1 %
   * - edge_caparray_binary
     - 1:1:2:4:8:16:32:64:128 at 1.54 um, top
     - 128 x 2, 1
     - 10746.7
     - 607.1
     - 5.6 %

caparray_large took 12,159.4 um2 for 288 um2 of capacitor in the column
layout of commit 1dd7370. It now takes 3,885.4 um2 (under a third of that) for
twice the capacitor, since its counts are doubled. The op-amp's Cc (oa_cc,
``blocks/miller_opamp/sizes.tcl``) is now nine units of 9.165 um in a 3 x 3
core with the bottom shared, 62.1 x 58.6 um (3,640 um2) against 8,212 um2 for two 19.5 um units, with the same
capacitance within 0.015 % (test caparray-area-3). The layout's attempts
later trimmed Cc to nine 8.9 um units, 3,481 um2 and 5.7 % less capacitance
(doc/attempts.rst), the re-centring grew it to nine 10.1 um units,
4,226 um2 (doc/recentre.rst), and allowing for INN's gate on OUT in the
buffer to nine 10.6 um units, 4,557 um2 (test caparray-area-2). The small arrays spend
most of their area on the bus fields that keep 8.1 um from the shared plate,
so the share grows with the array.

The switch
----------

``honwick::mos_switch`` draws the switches of the SAR ADC's DAC and
comparator: an sg13_lv_nmos switch, an sg13_lv_pmos switch, or a transmission
gate of one of each with the same W, L and fingers. The proc is not called
``switch``, since a proc of that name in the namespace ``honwick`` would hide
Tcl's own ``switch`` from every other proc there.

Each device is one row of fingers on one gate net, whose strips alternate
between A and B, starting with A. A row with an even count ends in A at both
ends, and one with an odd count ends in A at the left and B at the right. As
in the pair, the diffusion runs one gate pitch past each end finger and
carries a dummy there, whose two strips are on the row's end net and whose
gate sits on the device's ring. An nmos sits in a p+ ring, its bulk tie BN,
and a pmos in an n-well ring, its bulk tie BP. A transmission gate draws the
pmos ring upside down 0.6 um above the nmos ring (NW.f asks for 0.24 um), and
its A and B straps run on across the gap between them.

The gates are contacted below the row and both rails run above it, so the
gate bus lies away from A and B. With the gate contacted above, its bus ran
beside B's rail, and switch_n_small extracted 0.66 fF from G to B against
0.23 fF to A. Below, it is 0.34 fF to B and 0.44 fF to A, and the bench's step
on 100 fF at tt fell from -10.3 to -6.6 mV (both in runs of
``signoff run signoff/primitives.toml`` on the working tree of commit
889f271).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - type
     - n (sg13_lv_nmos), p (sg13_lv_pmos) or tg (both)
     -
   * - w, l
     - width and length of one finger, um
     - w 0.3 to 20, l 0.13 to 10
   * - fingers
     - fingers of each device
     - 1 to 16
   * - tap
     - width of the rings' tap, um
     - 0.3 to 2

.. list-table::
   :header-rows: 1

   * - Type
     - Ports, in order
     - Meaning
   * - n
     - A B G BN
     - the two signal terminals, the gate and the p+ ring (substrate tie)
   * - p
     - A B G BP
     - the two signal terminals, the gate and the n-well ring (well tie)
   * - tg
     - A B GN GP BN BP
     - the signal terminals, the nmos and pmos gates, and both rings

A, B and the gates are labelled on their Metal3 straps, and BN and BP on
their rings' Metal1.

Switch sizes
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cells
     - Parameters
     - Use
     - Area (n, p, tg), um2
   * - switch_n_small, switch_p_small, switch_tg_small
     - W 0.4 um, L 0.13 um, 1 finger
     - the DAC's LSB switch, a minimum device
     - 17.7, 21.4, 43.5
   * - switch_n_medium, switch_p_medium, switch_tg_medium
     - W 1 um, L 0.13 um, 1 finger
     - the comparator's reset devices
     - 20.0, 24.0, 48.7
   * - switch_n_large, switch_p_large, switch_tg_large
     - W 1 um, L 0.13 um, 3 fingers
     - the DAC's MSB switch, about 2.2 kOhm at 1.08 V
     - 25.3, 29.7, 60.2

``make edges`` adds the narrowest nmos, pmos and transmission gate
(W 0.3 um, L 0.13 um, one finger, a 0.3 um tap), an nmos on odd 5 nm steps
(W 1.005 um, L 0.135 um, two fingers, a 0.305 um tap) and the largest
transmission gate (W 20 um, L 10 um, 16 fingers, a 2 um tap). All five passed
signoff's drc and lvs, the structure check and both rule scripts on the
working tree of commit 889f271.

The switch bench
~~~~~~~~~~~~~~~~

``benches/switch.sp`` holds A 0.5 mV above the signal and B 0.5 mV below it,
each through a zero-volt source, and sweeps the signal over 0.2, 0.3 and
0.4 V. The on-resistance is 1 mV over the mean of the current into A and the
current out of B, so leakage from A and B into the bulk ties drops out. The
gates are on: an nmos gate at the corner's VDD and a pmos gate at 0, with BN
at 0 and BP at VDD. The bench prints each level and the worst of the three, in
kOhm. For the charge injection it holds A at 0.3 V, puts 100 fF on B, turns
the gates off at 5 ns with 50 ps edges and prints the step on B from 4.9 to
10 ns, in mV (1 mV on 100 fF is 0.1 fC).

Our rows hold the worst on-resistance of the DAC's two ends. The MSB switch
charges its 128-unit group, about 0.9 pF, and its step of 128 LSB must settle
to 1/16 LSB, ln 2048 = 7.6 time constants, within the 40 ns bit cycle. That
gives R <= 40 ns / (7.6 x 0.9 pF) = 5.8 kOhm for switch_n_large and
switch_tg_large. The LSB switch settles one unit of about 7 fF from one LSB
to 1/16 LSB, ln 16 = 2.8 time constants, so switch_n_small and
switch_tg_small are held to 2.0 MOhm. The medium size waits for the
comparator's load before it gets a row. The p switches serve levels near VDD,
and at 0.2 to 0.4 V, with at most 0.4 V of gate drive, they are hardly on.
Their figures are printed but not held.

After extraction, in ``signoff run signoff/primitives.toml`` on the working
tree of commit 889f271:

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst R, kOhm (tt, ss_1v08_hot, ff_1v32_cold)
     - R at 0.3 V and tt, kOhm
     - Step at tt, mV
   * - switch_n_small
     - 6.18, 15.8, 3.26
     - 3.99
     - -6.6
   * - switch_n_medium
     - 2.20, 5.26, 1.23
     - 1.46
     - -11.5
   * - switch_n_large
     - 0.755, 1.77, 0.429
     - 0.506
     - -24.1
   * - switch_p_small
     - 1.69e6, 2.79e5, 4.29e6
     - 8.64e4
     - 5.6
   * - switch_p_medium
     - 7.22e5, 9.92e4, 2.48e6
     - 3.33e4
     - 9.0
   * - switch_p_large
     - 2.41e5, 3.33e4, 8.30e5
     - 1.11e4
     - 17.2
   * - switch_tg_small
     - 6.17, 15.7, 3.25
     - 3.99
     - -1.0
   * - switch_tg_medium
     - 2.20, 5.22, 1.22
     - 1.46
     - -2.5
   * - switch_tg_large
     - 0.754, 1.76, 0.429
     - 0.506
     - -7.0

Every nmos and transmission gate is worst at 0.4 V, where its gate drive is
least. The MSB switch reads 1.77 kOhm at ss_1v08_hot against its 5.8 kOhm, and
the LSB switch 15.8 kOhm against 2.0 MOhm. In the transmission gate the pmos
adds almost nothing at these levels, but its opposite charge cancels most of
the nmos's step.

The tests in ``tests/switch.test`` run the bench at tt on the schematic. A
1 kOhm resistor planted in series with A adds 1.00 kOhm at every level. A
planted resistance that falls with the level moves the worst to 0.2 V, one
that peaks at 0.3 V moves it there, and the clean nmos is worst at 0.4 V. A
1 fC current pulse drawn from B after turn-off moves the step by -9.5 mV,
since B's own junction and overlap capacitance, about 5 fF, shares the
charge. A missing cell and a garbled device line give no figure at all.

The hand check
~~~~~~~~~~~~~~

In triode at Vds -> 0 a switch is the conductance gds = W gds_w. The nmos
table at tt and 27 C (``make tables``, ``sizing/table.tcl``) gives
gds_w = 0.775 mS a um at L = 0.13 um, Vds = 0, Vgs = 1.2 - 0.3 = 0.9 V and
Vsb = 0.3 V, half-way between its 0.2 and 0.4 V sweeps. switch_n_medium is
one finger of 1 um, so R = 1 / (1 um x 0.775 mS/um) = 1.29 kOhm. The bench
reads 1.41 kOhm on the schematic at tt and 0.3 V (1.46 kOhm after
extraction), 9.6 % above. The table's devices are 2 um fingers, whose current
a um is a little higher than a 1 um finger's. Test switch-hand-1 requires the
two to agree within 25 %, which catches a factor of two. Test switch-hand-2
plants the hand figure's 1.29 kOhm in series with A, which doubles the
resistance, and sees the check fail.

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
     - 1:1, 6 um units, bottom shared
     - 2688.4
   * - caparray_medium
     - 1:2, 6 um units, top shared
     - 1959.8
   * - caparray_large
     - 1:1:2:4, 6 um units, top shared
     - 3885.4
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
on commit 1dd7370, and for the capacitor arrays on commit 4c7fe22.

``lib/sizes.tcl`` is the one list of the library's cells. The Makefile reads
the cell names from it, and ``rules/cell_lists.tcl`` (``make check-lists``,
and tests cells-project-1 and 2) fails when a signoff configuration lists
other cells than its size table. A configured cell that the table lacks passes
only while ``signoff/pending`` holds its drc and lvs rows, which is how the
mirror and capacitor-array cells stand until they are drawn.

Beside these sizes, ``make edges`` draws 30 cells at the edges of the
parameter ranges (``lib/edge_sizes.tcl``). For the pair: the narrowest finger
at L = 0.13 um with the narrowest tap, nmos and pmos; 32 fingers a side at
L = 0.13 um, nmos and pmos; the widest finger with the longest gate and the
widest tap; 32 fingers a side in four rows; five fingers a side a row at
L = 0.135 um; sizes on odd 5 nm steps; and twelve wide fingers a side in four
rows. For the mirror: one unit at the smallest size in one row, four devices
of 1:2:3:4 at L = 0.13 um, the widest and longest finger, 16:1, and a named
pair of each type, one of them interdigitated at L = 0.13 um. For the
capacitor array: one unit at the smallest size, 1:2 at the largest unit and
8:1:2:3 on an odd 5 nm step, all with the bottom shared; 1:1:2:4 at the
largest unit with the top shared (edge_caparray_top, whose Metal5 plates are
the widest); and the binary 8-bit ratio at the smallest unit with the top
shared (edge_caparray_binary, 256 units). For the switch: the narrowest
nmos, pmos and transmission gate, an nmos on odd 5 nm steps and the widest
and longest transmission gate (the section The switch). And the smallest,
largest and narrowest rings. CI runs signoff's drc and lvs and the structure
check on them. In the CI run on commit 7afe204 they found no DRC violation, matched
every cell that holds a device, and passed the structure check, and so did
the capacitor arrays' five cells in ``make edges`` on commit 4c7fe22.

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

Our own rule checks
-------------------

The kit's deck, as signoff runs it, leaves two kinds of rule unmeasured, and
two scripts of ours measure them on each cell's GDS (``make check-rules``,
which CI runs on every library and edge cell). Each prints every violation
with its rule, place and measured figures, and a last line with the count,
and exits 1 on a violation or on a cell it cannot read, a cell with no shapes
among them.

``rules/lu_b.py`` measures LU.b: every part of an N+ area outside an n-well
(Activ without pSD) lies within 20 um of a substrate tie (p+ Activ outside a
well). The kit's deck flags only an N+ device that no sized tie touches at
all. The script grows the ties by a 20 um disc (a polygon of 512 sides, under
0.4 nm short of the circle) and reports each part of the N+ area left outside
with its greatest distance from the nearest tie, taken at its corners and at
points inside it.

``rules/wide_metal.py`` measures the wide-metal spaces between separate shapes
of one layer, and across a notch or a hole within one shape: 0.22 um beside a
part of Metal1 wider than 0.3 um (M1.e) and 0.24 um beside a part of Metal2 to
Metal5 wider than 0.39 um (Mn.e), over a run above 1 um; 0.6 um where both
width and run pass 10 um (M1.f, Mn.f); and 5 um beside TopMetal2 wider than
5 um over a run above 50 um (TM2.bR). The kit's deck writes these as a layer's
separation from its own sized copy, which flags no pair of separate shapes,
nor a notch or a hole within one shape: the kit's ``run_drc.py`` with
``--table=metal1``, run on the comparator of commit edff76d, passed its two
holes 0.21 um high between a 0.24 um Metal1 bar and a 0.4 um ring side that
tabs join into one shape. The script takes each shape's parts wider than the
rule's width and checks their space to every other shape of the layer, and to
the edges of the same shape that face them across a notch or a hole, facing
over more than the run. It reports the space (``space`` between shapes,
``notch`` within one), the wide shape's width across the facing edge and the
run.

The tests in ``tests/rules.test`` draw their layouts at test time
(``tests/cases/rule_cases.py``). For each layer group, Metal1, Metal2 to
Metal5 and TopMetal2, and for both runs, a space just under the limit fails
and the limit itself passes, as do a width and a run just at their
thresholds. The design review's two cases, two 20 um Metal5 plates 0.4 um
apart and two 1 um Metal2 lines 0.22 um apart over 5 um, fail. One case draws
a 0.4 um line beside a 0.3 um one, 0.23 um away over 2.5 um, and the script
reports exactly those three figures. Cases of one shape join the two lines by
a tab across each end of the space into a hole, or across one end into a
notch: M1.e's space, width and run each just past and at its limit, with the
wide line on the left and on the right, in a hole and in a notch; M1.f, Mn.e
on Metal2 and Metal5, Mn.f on Metal4 and TM2.bR just past or at their
spaces; a hole between two wide lines, told once; the 0.4 um and 0.3 um lines
0.23 um apart, whose width is reported as 0.4 um with the wide line on either
side; and a 0.24 um Metal1 bar joined to a 0.4 um one 0.21 um away over
9.62 um, reported with those figures. Test rules-comp-1 draws the comparator
with a deliberate test patch that puts its plates 0.21 um from the latch's
cell, and the script finds both holes. One case draws an N+ square whose far
corner is 20.1 um from its tie and the script reports 20.100 um (19.9 um passes).
Two ties at 21 and 30 um are measured to the nearer in either order, an N+
strip between two ties 50 um apart fails at its middle, 25 um from each, an
N+ area with no tie fails, and N+ inside an n-well is left out. A missing
file, a garbled one, one of no bytes, a cell with no shapes and a missing
cell fail.

The first run of ``make check-rules``, on the working tree of commit 3a2b821,
found LU.b violations in edge_pair_n_max and edge_mirror_n_max: their two rows
of 20 um fingers left parts of the diffusion between the rows 21.0 to 21.1 um
from the ring, which stood too far both across and along. The rows now take a tap strip between them wherever the
ring alone would leave a part of a row's diffusion farther than 19.5 um from
it (``row::beyond_reach``): a p+ strip for nmos rows, an n+ strip in the well
for pmos rows, across the ring's inside and joined to its sides, 0.6 um from
the rows' pads. It lies between a row and its upside-down twin, so both sides
of a pair see it alike. Only those two edge cells take strips; every library
cell and the op-amp's primitives are drawn as before. Tests layout-taps-1 and
2 draw a two-row pair of 20 um fingers and a four-row pair of 10 um fingers
that pass LU.b with their strips, and layout-taps-3 checks where strips are
drawn.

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
is not a closed loop. A capacitor array is read as a grid, whose columns are
the distinct left edges of its MiM boxes and whose rows their distinct bottom
edges. It fails when a unit in the outer rows or columns is active (its two
plates on different nets), or when a place there holds no unit at all, so
every unit of the ring must be a dummy on the shared net and none may be left
out.

The tests in ``tests/structure.test`` draw their layouts at test time
(``tests/cases/structure_cases.tcl``): a clean pair, a 5 nm gap in the ring, a
ring without its left side and one without its right, a row without its left
dummy and one without its right, dummies at VDD in an n-well tied to the tail,
a pair with no ring at all, a capacitor array whose right column of dummies
is erased, one without a dummy of its left ring column (bottom shared) and
one without a dummy of its top ring row (top shared), a clean array with the
top shared, a ring cell with a 5 nm gap, a missing file, a garbled GDS and a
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
