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
fingers. Each row runs the pattern ABBA ABBA ..., where A is a finger of the
first device (gate G1, drain D1) and B one of the second (G2, D2). The two
fingers of each ABBA share a drain, and the strips between A and B are the
common source S. Both sides then have the same centroid, and each side has as
many fingers with its drain on the left as on the right. A second row runs the
swapped pattern, BAAB, so the large pair is common-centroid in both
directions. A finger count that the pattern can't centre (an odd number of
fingers a side in a row) is refused.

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
     - 0.3 (a gate contact along the gate, Cnt.a + 2 Cnt.d) to 10
   * - fingers
     - fingers a side
     - 2 to 32, an even number in each row
   * - rows
     - rows of fingers
     - 1 to 4
   * - tap
     - width of the ring's tap, um
     - 0.3 to 2

Each source and drain strip climbs on Metal1 to its own Metal2 rail above the
diffusion (S nearest, then D1 and D2). The G1 fingers are contacted above the
rails and the G2 fingers below the diffusion, each gate net on its own Metal2
bus. Five Metal3 straps (G1, D1, S, D2, G2, symmetric about S) cross every
row, join the buses and rails of their nets and carry the port labels.

Every row has a dummy finger at each end, on a diffusion island of its own one
Activ space away. Its gate, source and drain sit on one Metal1 bar that joins
the ring. An nmos pair sits in a p+ ring that is its body port B. A pmos pair
sits in an n-well ring tied to the tail S (its S strap climbs to the ring), so
its dummies are at the tail too and no p+ at VDD sits in that well. LVS drops
the dummies because all their terminals are on one net, so the netlist tests
check their connections and the structure check will check them in the
layout.

The ports are D1 D2 G1 G2 S B for pair_n and D1 D2 G1 G2 S for pair_p.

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
     - W 1 um, L 0.5 um, 2 fingers a side
     - 49.0, 55.2
   * - pair_n_medium, pair_p_medium
     - W 2 um, L 1 um, 4 fingers a side
     - 114.4, 124.6
   * - pair_n_large, pair_p_large
     - W 4 um, L 2 um, 8 fingers a side in two rows
     - 422.9, 441.1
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
on commit d1ba5e2.

Beside these sizes, ``make edges`` draws eleven cells at the edges of the
parameter ranges (``lib/edge_sizes.tcl``): the smallest finger and gate with
the narrowest tap, the widest finger with the longest gate and the widest tap,
32 fingers a side in four rows, three rows, sizes on odd 5 nm steps, a
16-finger row, and the smallest, largest and narrowest rings. CI runs
signoff's drc and lvs on them, which found no DRC violation and matched every
pair in ``make edges`` on commit 9977a99.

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

After Magic's RC extraction the six pairs balance to within 2 uV at the three
corners of the specification, against a limit of 250 uV:

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst offset, uV
     - at
   * - pair_n_small
     - 1.95
     - ss_1v08_hot
   * - pair_n_medium
     - 0.84
     - ss_1v08_hot
   * - pair_n_large
     - 0.041
     - ss_1v08_hot
   * - pair_p_small
     - 0.44
     - ff_1v32_cold
   * - pair_p_medium
     - 0.14
     - ff_1v32_cold
   * - pair_p_large
     - 0.0054
     - ff_1v32_cold

These figures come from the same run, ``signoff run signoff/primitives.toml``
on commit d1ba5e2. Such small offsets are expected, since the centroid
pattern cancels the source strips' drops and what remains comes from the
drain wiring through the output conductance. These figures say nothing about
random mismatch, which the specification takes at the op-amp.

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
