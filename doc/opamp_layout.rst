The op-amp's layout
===================

``blocks/miller_opamp/layout.tcl`` draws the op-amp whole from the six
primitive cells that ``netlist.tcl`` draws from ``sizes.tcl``, so the layout
and the netlist always come from one set of sizes. ``make opamp`` runs it and
writes ``build/mag/miller_opamp.mag`` beside ``build/spice/miller_opamp.spice``.
The cell is 146.48 um wide and 94.63 um tall, 13,861 um2, with the
re-centred sizes (doc/recentre.rst) and the zero's devices and Cc of commit
20950a1.

.. image:: miller_opamp_layout.png

The picture was drawn by ``characterise/layout_png.py`` (``klayout -zz``,
with the kit's layer colours) from the GDS that ``make opamp-gds`` writes, on
commit 20950a1. VSS runs along the bottom, VDD along the top, the inputs and
IBIAS leave on the left and OUT on the right.

Floorplan
---------

The MOS primitives stand in one column on the axis of symmetry, each centred
on the column's axis by the middle of its Metal3 straps. From the VSS rail up:

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Space below it
   * - oa_driver
     - M6 and M11, in a p+ ring under the VSS rail
     - none
   * - oa_zero
     - M8 and M10
     - 2 um
   * - oa_load
     - M3 and M4
     - 2 um
   * - oa_pair
     - M1 and M2, in an n-well ring on TAIL
     - 2 um
   * - oa_sources
     - M9, M5, M7 and M12, in an n-well ring under the VDD rail
     - 3 um

The output stage (M6) sits at the foot of the column, away from the pair, and
the input pair and its mirror load sit on the axis. The pair's n-well is on
TAIL and stays 3 um from the sources' n-well on VDD. Every NMOS cell keeps
its p+ ring and every PMOS cell its n-well ring, as the primitives draw them.
Cc stands to the right of the column, 2 um above the VSS rail, with its
shared bottom plate on OUT and its group's top plate on Z.

The supplies run on Metal4 rails 3 um wide along the bottom and top edges,
the full width of the cell, so that a user can abut or strap them. The rings
of oa_driver and oa_sources lie under their rails and reach them through
stacks of Via1 to Via3, and the sources of M6 and M11 (and of the PMOS
sources) are carried on their Metal3 straps to the rail. The rings of oa_zero
and oa_load reach the VSS trunk through stacks of Via1 to Via4.

Routing
-------

Each cell brings its nets out on Metal3 straps near its middle. Every net of
a cell leaves its straps on a Metal4 stub, a track of its own (0.7 um pitch)
across the straps, with Via3 on its own straps, and the stubs of one net meet
on a Metal5 trunk that runs up the column:

.. list-table::
   :header-rows: 1

   * - Trunk
     - x from the axis, um
     - Joins
   * - X
     - -3.0
     - the pair's D1, the load's D1 and gate
   * - Y
     - +3.0
     - the pair's D2, the load's D2, M8's drain, M6's gate
   * - TAIL
     - 0
     - the pair's sources and M5's drain
   * - NB
     - +4.2
     - M12's drain, M10 and M8's gate
   * - NM11
     - +4.8
     - M10's source, M11
   * - VSS
     - +5.4
     - the VSS rail, M3 and M4's sources, the rings of oa_zero and oa_load
   * - OUT
     - +6.0
     - M7's and M6's drains, and a Metal4 branch under Cc's bottom plate to the
       OUT port

Z leaves M8's source on a Metal4 stub to a Metal5 pad under Cc's TopMetal1
bus and climbs to it through TopVia1. The OUT branch runs in the gap between
two rows of Cc's units, clear of the Z pad.

The matched nets are routed alike. X and Y leave the pair's drains on one
track, X to the left and Y to the right, to trunks at equal distances either
side of the axis, and again at the load. TAIL's trunk runs on the axis over
the pair's straps, so it passes both drains and both gates at the same
distance. INN and INP leave on tracks two pitches either side of the X and Y
track, and both stubs run from the left edge past the Y trunk, so each
crosses both drain trunks and the same straps. The load's VSS stub keeps two
tracks from X and Y, since it runs beside Y alone.

What cannot be made alike is that Y is also M6's gate and M8's drain, so its
trunk runs on down the column to oa_zero and oa_driver. Y carries 53 fF more
than X, nearly all of it inside oa_driver and oa_zero.

Wiring capacitance
------------------

``make opamp-caps`` sums each net's capacitors in signoff's extracted
netlist, the netlist that the benches simulate, and extracts the flattened
layout in Magic beside it (doc/opamp_wiring.rst gives the method and a hand
estimate of INN from its drawn dimensions). These figures come from the run
on commit 8afdc92, with the re-centred sizes. doc/opamp_wiring.rst quotes
the first layout's (commit 1c44047).

.. list-table::
   :header-rows: 1

   * - Net
     - To VSS, fF
     - To other nets, fF
     - Total, fF
   * - X
     - 31.35
     - 80.79
     - 112.14
   * - Y
     - 30.39
     - 112.04
     - 142.42
   * - Z
     - 18.86
     - 50.53
     - 69.39
   * - OUT
     - 59.97
     - 142.40
     - 202.37
   * - TAIL
     - 0.00
     - 171.35
     - 171.35
   * - INP
     - 2.08
     - 63.80
     - 65.88
   * - INN
     - 2.08
     - 63.79
     - 65.87

INN and INP differ by 0.01 fF. Between the matched pairs, X to INN and Y to
INP differ by 0.12 fF, X to INP and Y to INN by 0.11 fF, and X to TAIL and Y
to TAIL by 0.14 fF. X grew from 85 fF on the first layout to 112 fF with the
wider and longer load, whose drain and gate wiring it carries. Y still
carries more, 30 fF over X, because it is also M6's gate and M8's drain.
TAIL's figure to VSS is zero because Magic gives no substrate capacitance to
a net that contains a well.

The rows on the schematic and after extraction
-----------------------------------------------

The schematic figures come from ``signoff sim signoff/miller_opamp.toml ac
loop op offset yield range --schematic``, and the extracted figures from the
spec check of ``signoff run signoff/miller_opamp.toml``, both on a clean
worktree of commit ff5ddcc over the fourteen corners of the configuration,
whose own corner ff_wcs_1v08_hot is the crossing that the first layout
missed. doc/recentre.rst gives our own rows beside these and the first
layout's figures. Each figure is the worst over the corners, with the corner
that gave it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Margin after extraction
   * - gain
     - at least 60 dB
     - 60.44 (ff_1v08_hot)
     - 60.37 (ff_1v08_hot)
     - 0.37 dB
   * - ugf
     - at least 20 MHz
     - 24.17 (ff_wcs_1v08_hot)
     - 22.39 (ff_wcs_1v08_hot)
     - 2.39 MHz
   * - pm
     - at least 55 deg
     - 59.88 (ff_1v32_cold)
     - 57.17 (ff_1v32_cold)
     - 2.17 deg
   * - loop_gain
     - at least 60 dB
     - 60.51 (ff_1v08_hot)
     - 60.43 (ff_1v08_hot)
     - 0.43 dB
   * - loop_ugf
     - at least 20 MHz
     - 21.79 (ff_wcs_1v08_hot)
     - 20.50 (ff_wcs_1v08_hot)
     - 0.50 MHz
   * - loop_pm
     - at least 55 deg
     - 62.20 (ff_1v32_hot)
     - 58.96 (ff_1v32_hot)
     - 3.96 deg
   * - idd
     - at most 150 uA at 1.2 V
     - 141.66 (ff_1v08_hot)
     - 141.61 (ff_1v08_hot)
     - 8.39 uA
   * - offset
     - at most 6 mV, mean plus 3 sigma of 40 samples
     - 2.04 (ss_1v08_cold)
     - 1.90 (ss_1v08_cold)
     - 4.10 mV
   * - yield_lv
     - at least 0.95 of 40 samples
     - 1.00 at both corners
     - 1.00 at both corners
     - 2 samples
   * - area (stretch)
     - at most 20,000 um2
     - none
     - 13,625 um2
     - 6,375 um2

Extraction takes 1.8 MHz of the UGF and 2.7 deg of the phase margin, mostly
through the wiring on Y, and barely moves the gain, which is set by the
devices' output resistance at ff, 125 C, 1.08 V.

Our own rule checks
-------------------

``make check-rules`` runs ``rules/lu_b.py`` and ``rules/wide_metal.py`` on the
op-amp's GDS, as on every library cell, and both reported no violation on
commit c792f2b and on the re-centred layout of commit 8afdc92.
