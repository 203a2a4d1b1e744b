The op-amp's wiring capacitance
===============================

``make opamp-caps`` runs ``signoff extract`` on the op-amp and sums, for each
signal net, the capacitors of the netlist that it writes,
``build/extracted/miller_opamp.spice``. This is the netlist that the benches
simulate. signoff extracts the GDS that Magic writes from our layout, flat,
and cuts every net into pieces for its resistance. Each piece is named after
its schematic net (``x__a_n1970_6422t3`` is a piece of X), and each coupling
capacitor is spread evenly over four pairs of pieces.
``characterise/opamp_caps.tcl`` maps every piece to its net and adds up. The
psub rings tie the substrate to VSS, so a net's capacitance to VSS is its
capacitance to ground. The devices' own gate and junction capacitance is left
to the models, as in the pair's figures (``doc/primitives.rst``).

The figures below come from ``make opamp-caps`` on commit 91648c4. The second
column is Magic's extraction of the flattened ``build/mag/miller_opamp.mag``,
with coupling and no resistance, which the script runs beside it.

.. list-table::
   :header-rows: 1

   * - Net
     - To VSS, fF
     - To other nets, fF
     - Total, fF
     - Second extraction, fF
   * - X
     - 13.44
     - 84.99
     - 98.43
     - 98.43
   * - Y
     - 27.13
     - 124.94
     - 152.07
     - 152.07
   * - Z
     - 17.54
     - 52.19
     - 69.72
     - 71.71
   * - OUT
     - 53.46
     - 108.14
     - 161.59
     - 163.58
   * - TAIL
     - 0.00
     - 171.92
     - 171.92
     - 171.92
   * - INP
     - 1.59
     - 82.79
     - 84.38
     - 84.38
   * - INN
     - 1.50
     - 82.95
     - 84.44
     - 84.44

Which figure to trust
---------------------

We quote signoff's netlist, since it is what the benches simulate and it is
extracted from the GDS. It must be summed over the pieces of each net. Read by
whole names it has no capacitor on INN at all, because the node named ``INN``
carries only resistors, and X appears only in lower case. The script fails on
a net that it cannot find or that carries no capacitance rather than print a
zero. signoff's intermediate RC netlist is no substitute either. It lumps each
net's whole capacitance onto VSS and keeps the couplings between ports too,
which would count INN's 19.91 fF to INP twice.

The second extraction agrees to within 0.01 fF on five nets. Z and OUT read
2.0 fF more, nearly all of it between the two, in Cc. Our layout holds 1747 um2
of MIM contact, where Magic, reading back the GDS that signoff extracts, finds
1695 um2. Test opamp-caps-extractions-1 holds the two extractions within 5 %
of each other on every net.

TAIL shows nothing to VSS. TAIL includes the pair's n-well, and Magic gives no
substrate capacitance to a node that contains a well, so the TAIL trunk's run
over bare substrate is lost too. An aside extraction that kept the hierarchy,
in which TAIL's top-level wiring is a node of its own, found 0.73 fF there.
The n-well's own junction to the substrate is in neither netlist.

The matched nets
----------------

INP and INN come out 0.06 fF apart, and each coupling of one is within
0.23 fF of its mirror image on the other.

Y carries 53.64 fF more than X, and nearly all of it comes from Y's own
connections. Y is also M6's gate (the 13 units of oa_driver), M8's drain in
oa_zero, and its Metal5 trunk runs 43.56 um down to the driver, where X's
runs 24.94 um to the load. That gives Y 20.95 fF to NM11, 14.08 fF to NB,
13.69 fF more to VSS, 3.82 fF more to OUT and 1.33 fF more to Z.

Where the two sides should be mirror images, the routing leaves three small
differences:

.. list-table::
   :header-rows: 1

   * - Coupling
     - fF
     - Mirror image
     - fF
     - Difference, fF
   * - X to INN
     - 12.68
     - Y to INP
     - 12.45
     - +0.23
   * - X to INP
     - 12.85
     - Y to INN
     - 12.71
     - +0.13
   * - X to TAIL
     - 23.58
     - Y to TAIL
     - 23.86
     - -0.28

Inside oa_pair these couplings are equal side for side, so all three come
from the op-amp's own wires. All coordinates below are in um from the axis.

* At the pair, TAIL's Metal4 stub lies one track above the X and Y stubs and
  runs from the S strap (x -0.15) right to the TAIL trunk (x 3.75). It lies
  0.40 um from Y's stub (x 0.45 to 3.15) along 2.7 um and from nothing of
  X's. At the kit's 122.6 aF/um for Metal4 edges 0.40 um apart that is
  0.33 fF on Y alone.
* The input stubs enter from the left edge and end at x 1.35, past the G2
  strap. X's Metal5 trunk (x -3.0) crosses both of them and Y's (x 3.0)
  neither. X's stub (x -3.15 to -0.45) lies 1.1 um above INN's stub along
  all of its 2.7 um, and Y's stub only along the last 0.9 um. By hand this
  gives X about 0.16 fF more to INN than Y has to INP, and 0.10 fF more to
  INP than Y has to INN.
* At the load, VSS's stub (x 0.75 to 5.55) lies 0.40 um from Y's stub
  (x 0.15 to 3.15) along 2.4 um, which adds about 0.29 fF to Y's VSS figure
  with nothing to match it on X.

Each is 1 to 2 % of its coupling. Drawing the TAIL stub at the pair and the
VSS stub at the load the same distance either side of the axis, and ending
both input stubs beyond both drain trunks (or bringing INP in from the right
as INN's mirror image), would balance them.

INN by hand
-----------

INN in the extraction is oa_pair's own G1 wiring plus what the op-amp adds.
Extracting oa_pair alone, as ``pair_caps.tcl`` does, gives G1 79.19 fF, so
the op-amp's Metal4 stub, its Via3 and the wires that cross the G1 strap add
5.26 fF. We estimated both parts from the drawn dimensions and the nominal
rules of the kit's ``ihp-sg13g2-extract.tech``. Every area couples to what
lies under it and every edge fringes in full to what lies below. A neighbour
on the same layer adds c / (s + offset) per um of facing edge, and two lines
that cross add their overlap and the fringe of each one's edges onto the
other. ``tests/opamp_hand.tcl`` holds the estimate.

The stub is 25.58 um by 0.30 um, from the left edge to 0.15 um past the G2
strap, and lies 0.40 um from INP's stub of the same span. Test
opamp-caps-hand-geometry reads these from the built layout, and G1's drawn
Metal1, Metal2 and Metal3 from Magic's extraction of oa_pair.

.. list-table::
   :header-rows: 1

   * - Part of INN
     - fF
   * - Metal4 stub beside INP's stub, 25.58 um at 49.526/(0.40 + 0.004) aF/um
     - 3.14
   * - Metal4 stub's area and edges over the substrate, at 8.948 aF/um2 and 29.083 aF/um
     - 1.57
   * - Metal4 stub beside the X and Y stubs, 1.1 um away, along 2.7 and 0.9 um
     - 0.16
   * - Six Metal4 and Metal3 crossings (four straps under the stub, the X and INP stubs over the G1 strap) and the X trunk over the stub
     - 0.42
   * - **The stub**
     - **5.29**
   * - Metal3 strap beside the D1 strap, 33.26 um at 37.679/(0.30 - 0.045) aF/um
     - 4.91
   * - Metal3 strap's area and edges
     - 2.21
   * - 32 crossings of the G1 strap and buses with the other nets' Metal2 lines and straps
     - 1.85
   * - Metal2 buses beside the D2 rail, 0.21 um apart, in two rows of 25.14 um
     - 11.64
   * - Metal2 buses beside a G2 bus, 0.34 um apart, three times 25.14 um
     - 10.07
   * - Metal2 buses' area and edges
     - 7.55
   * - Poly over the field, 32 fingers of 1.0 by 2.56 um, area and edges
     - 17.31
   * - Poly beside 16 G2 and 4 dummy fingers, 0.38 um apart
     - 1.68
   * - Metal1 strips beside the gates over the diffusion, 64 edges of 5.48 um at 49.378 aF/um
     - 17.32
   * - Metal1 strips beside the poly above the diffusion, and the gate pads' ends
     - 4.46
   * - **oa_pair's G1**
     - **79.00**

By the net on the other side:

.. list-table::
   :header-rows: 1

   * - Other net
     - Stub by hand
     - Added by the op-amp
     - INN by hand
     - INN extracted
   * - INP
     - 3.26
     - 3.44
     - 15.13
     - 19.91
   * - X
     - 0.30
     - 0.51
     - 17.27
     - 12.68
   * - Y
     - 0.10
     - 0.21
     - 12.20
     - 12.71
   * - TAIL
     - 0.06
     - 0.34
     - 38.11
     - 37.17
   * - VSS
     - 1.57
     - 0.30
     - 1.57
     - 1.50
   * - OUT, NB, VDD and IBIAS
     -
     - 0.47
     -
     - 0.47
   * - Total
     - 5.29
     - 5.26
     - 84.29
     - 84.44

The totals agree to 1 %, which is closer than such an estimate deserves. The
split shows why. Magic sends most of the stub's fringe to the wires beside
and under it within its 8 um side halo, where we sent it all to the
substrate. In oa_pair we put 4.8 fF too much on X and 4.6 fF too little on
INP. Our largest single guess is the Metal1 strips' fringe onto the gates
over the diffusion, which the kit's rules apply to gates and which we count
in full, half of it on X. The estimate could not tell X from INP, but it
would catch a tally or an extraction that was off by a factor of 2. Tests
opamp-caps-hand-1 and opamp-caps-hand-2 hold the stub within 25 % of what the
op-amp adds and the whole of INN within 25 % of signoff's figure.
