The op-amp's wiring capacitance
===============================

``make opamp-caps`` runs ``signoff extract`` on the op-amp and sums, for each
signal net, the capacitors of the netlist that it writes,
``build/extracted/miller_opamp.spice``. This is the netlist that the benches
simulate. signoff extracts the GDS that Magic writes from our layout, flat,
and cuts every net into pieces for its resistance. Each piece is named after
its schematic net (``x__a_n1418_6422t2`` is a piece of X), and each coupling
capacitor is spread evenly over four pairs of pieces.
``characterise/opamp_caps.tcl`` maps every piece to its net and adds up. The
psub rings tie the substrate to VSS, so a net's capacitance to VSS is its
capacitance to ground. The devices' own gate and junction capacitance is left
to the models, as in the pair's figures (``doc/primitives.rst``).

The figures below come from ``make opamp-caps`` on commit 1c44047. The second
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
     - 13.39
     - 71.39
     - 84.78
     - 84.78
   * - Y
     - 26.95
     - 111.13
     - 138.08
     - 138.08
   * - Z
     - 17.54
     - 51.19
     - 68.73
     - 70.64
   * - OUT
     - 52.70
     - 122.62
     - 175.32
     - 177.23
   * - TAIL
     - 0.00
     - 155.45
     - 155.45
     - 155.45
   * - INP
     - 1.82
     - 63.59
     - 65.41
     - 65.41
   * - INN
     - 1.80
     - 63.64
     - 65.43
     - 65.43

Which figure to trust
---------------------

We quote signoff's netlist, since it is what the benches simulate and it is
extracted from the GDS. It must be summed over the pieces of each net. Read by
whole names it has no capacitor on INN at all, because the node named ``INN``
carries only resistors, and X appears only in lower case. The script fails on
a net that it cannot find or that carries no capacitance rather than print a
zero. signoff's intermediate RC netlist is no substitute either. It lumps each
net's whole capacitance onto VSS and keeps the couplings between ports too,
which would count INN's 13.73 fF to INP twice.

The second extraction agrees to within 0.01 fF on five nets. Z and OUT read
1.91 fF more, all of it between the two and all of it in Cc. With Cc erased
(everything more than 31.5 um right of the axis) from the flattened layout
and from the GDS that signoff extracts, Magic gives Z and OUT the same
couplings from both. The two read Cc's plates differently. Our layout holds
1638 um2 of MIM contact, where Magic, reading back the GDS, finds 1299 um2,
out of the same 1980 um2 of MIM. Test opamp-caps-extractions-1 holds the two
extractions within 5 % of each other on every net.

TAIL shows nothing to VSS. TAIL includes the pair's n-well, and Magic gives no
substrate capacitance to a node that contains a well, so any run of TAIL's
wiring over bare substrate is lost too. TAIL's trunk runs on the axis over the
n-wells of oa_pair and oa_sources and crosses bare substrate only in the
3.0 um between them, about 0.17 fF by the kit's Metal5 rules. The n-well's own
junction to the substrate is in neither netlist.

The matched nets
----------------

INP and INN come out 0.03 fF apart. Each coupling of X to the inputs and to
TAIL is within 0.13 fF of its mirror image on Y.

Y carries 53.30 fF more than X, and nearly all of it comes from Y's own
connections. Y is also M6's gate (the 13 units of oa_driver), M8's drain in
oa_zero, and its Metal5 trunk runs 43.56 um down to the driver, where X's
runs 24.94 um to the load. That gives Y 20.95 fF to NM11, 13.94 fF more to
NB, 13.56 fF more to VSS, 3.82 fF more to OUT and 1.32 fF more to Z.

The routing draws the two sides alike where it can. TAIL's trunk runs on the
axis over the pair's S strap, both input stubs reach past both drain trunks,
and the load's VSS stub keeps two tracks from the X and Y stubs. These
differences remain:

.. list-table::
   :header-rows: 1

   * - Coupling
     - fF
     - Mirror image
     - fF
     - Difference, fF
   * - X to INN
     - 10.92
     - Y to INP
     - 10.81
     - +0.11
   * - X to INP
     - 10.23
     - Y to INN
     - 10.18
     - +0.05
   * - X to TAIL
     - 19.51
     - Y to TAIL
     - 19.39
     - +0.13
   * - INN to IBIAS
     - 0.05
     - INP to IBIAS
     - 0.01
     - +0.04
   * - INN to VDD
     - 0.05
     - INP to VDD
     - 0.01
     - +0.04
   * - INN to NB
     - 0.15
     - INP to NB
     - 0.20
     - -0.06
   * - INN to OUT
     - 0.18
     - INP to OUT
     - 0.19
     - -0.01
   * - INN to TAIL
     - 28.38
     - INP to TAIL
     - 28.41
     - -0.03
   * - INN to VSS
     - 1.80
     - INP to VSS
     - 1.82
     - -0.02

Extracted alone, oa_pair gives G1 and G2, and D1 and D2, the same couplings
to within 0.03 fF (G1 to S 28.01 fF, G2 to S 27.98 fF, the rest within
0.01 fF), so the differences come from the wires and cells around it. Below,
x is in um from the axis and y in um from the bottom edge of the VSS rail.

* NB's trunk (x 4.2) and OUT's (x 6.0) run up the right side of the pair,
  0.90 um and 2.70 um beyond Y's trunk (x 3.0). Nothing runs beside X's trunk
  (x -3.0) on the left. These two trunks take part of the fringe that Y's
  trunk would send down to the pair's wiring. They also pass 0.60 um and
  2.40 um beyond the ends of the input stubs and couple 0.07 fF more to INP's
  than to INN's.
* X's and Y's trunks climb to the X and Y stubs on the pair's middle track
  (y 48.21). INN's stub runs two tracks below it and INP's two tracks above,
  so both trunks cross INN's stub and both end 1.10 um short of INP's.
* TAIL's stub at the pair is 0.60 um long (x -0.30 to 0.30), the least that
  keeps the Metal4 area of rule M4.d, and lies one track above INP's stub,
  0.40 um from it. Nothing lies as near INN's stub. TAIL's trunk starts at
  this stub and crosses neither input stub.
* The pair's G1 and G2 straps end 4.3 um below oa_sources, which is not a
  mirror image about the axis (its IBIAS straps lie left of the axis, its NB
  and VDD straps right of it). Everything above y = 66 gives INN its 0.05 fF
  to IBIAS and 0.05 fF to VDD, where INP gets 0.01 fF of each.
* The load's VSS stub (x 0.75 to 5.55) runs 1.10 um above Y's stub
  (x 0.15 to 3.15) along 2.4 um and does not reach X's.

We sized each by erasing it from the flattened layout of commit 1c44047 and
extracting again as the second column does. Erasing the load's VSS stub takes
0.14 fF from Y's VSS figure and 0.08 fF from X's. The others give:

.. list-table::
   :header-rows: 1

   * - Erased
     - X-INN minus Y-INP, fF
     - X-INP minus Y-INN, fF
     - X-TAIL minus Y-TAIL, fF
     - INN minus INP, fF
   * - Nothing
     - +0.11
     - +0.05
     - +0.13
     - +0.03
   * - NB's and OUT's trunks from y 29.5 to 66
     - +0.06
     - -0.01
     - +0.02
     - +0.10
   * - X's and Y's trunks where they cross INN's stub
     - +0.08
     - +0.07
     - +0.13
     - -0.02
   * - TAIL's stub at the pair
     - +0.11
     - +0.05
     - +0.13
     - +0.08
   * - All three
     - +0.03
     - +0.01
     - +0.02
     - +0.10
   * - Everything above y = 66 (oa_sources, the VDD rail and the trunks there)
     - +0.11
     - +0.05
     - +0.13
     - +0.04

The shapes do not add exactly, because each shields part of the others. With
all three erased, INN still carries 0.10 fF more than INP, 0.08 fF of it to
IBIAS and VDD above the pair. We have not traced the last 0.03 fF or less of
each X and Y coupling to a single shape. No difference exceeds 0.13 fF, and
on the couplings to the inputs and to TAIL none exceeds 1.1 %.

A hand estimate of INN
----------------------

INN in the extraction is oa_pair's own G1 wiring plus what the op-amp adds.
Extracting oa_pair alone, as ``pair_caps.tcl`` does, gives G1 62.12 fF, so
the op-amp's Metal4 stub, its Via3 and the wires that cross the G1 strap add
3.32 fF. We estimated both parts from the drawn dimensions and the nominal
rules of the kit's ``ihp-sg13g2-extract.tech``. Every area couples to what
lies under it and every edge fringes in full to what lies below. A neighbour
on the same layer adds c / (s + offset) per um of facing edge, and two lines
that cross add their overlap and the fringe of each one's edges onto the
other. ``tests/opamp_hand.tcl`` holds the estimate.

On the first layout the stub is 34.04 um by 0.30 um, from the left edge to
0.30 um past Y's trunk. INP's stub of the same span lies 2.50 um above it, with the X and Y
stubs between the two, 1.10 um above INN's along 2.70 um each. X's and Y's
trunks cross it on Metal5, and its last 14.50 um lie over the pair's n-well,
which is TAIL. Test opamp-caps-hand-geometry reads these from the built
layout, and G1's drawn Metal1, Metal2 and Metal3 from Magic's extraction of
oa_pair.

.. list-table::
   :header-rows: 1

   * - Part of INN
     - fF
   * - Metal4 stub beside INP's stub where no X or Y stub lies between, 28.64 um at 49.526/(2.50 + 0.004) aF/um
     - 0.57
   * - Metal4 stub's area and edges over the substrate, 19.54 um at 8.948 aF/um2 and 29.083 aF/um
     - 1.20
   * - Metal4 stub's area and edges over the pair's n-well, 14.50 um
     - 0.89
   * - Metal4 stub beside the X and Y stubs, 1.10 um away, along 2.70 um each
     - 0.24
   * - Six Metal4 and Metal3 crossings (four straps under the stub, the X and INP stubs over the G1 strap) and the X and Y trunks over the stub
     - 0.48
   * - **The stub**
     - **3.38**
   * - Metal3 strap beside the D1 strap, 33.26 um at 37.679/(0.30 - 0.045) aF/um
     - 4.91
   * - Metal3 strap's area and edges
     - 2.21
   * - 32 crossings of the G1 strap and buses with the other nets' Metal2 lines and straps
     - 1.85
   * - Metal2 buses beside the D2 rail, 0.21 um apart, in two rows of 19.62 um
     - 9.09
   * - Metal2 buses beside a G2 bus, 0.34 um apart, three times 19.62 um
     - 7.86
   * - Metal2 buses' area and edges
     - 5.89
   * - Poly over the field, 24 fingers of 1.0 by 2.56 um, area and edges
     - 12.98
   * - Poly beside 12 G2 and 4 dummy fingers, 0.38 um apart
     - 1.34
   * - Metal1 strips beside the gates over the diffusion, 48 edges of 5.48 um at 49.378 aF/um
     - 12.99
   * - Metal1 strips beside the poly above the diffusion, and the gate pads' ends
     - 3.34
   * - **oa_pair's G1**
     - **62.46**

Each row of the pair holds six fingers a side, which do not fill whole ABBA
groups. A row has three places where a G1 finger faces a G2 finger, and one G1
finger at an end, beside a dummy.

By the net on the other side:

.. list-table::
   :header-rows: 1

   * - Other net
     - Stub, estimated
     - Added by the op-amp
     - INN, estimated
     - INN extracted
   * - INP
     - 0.69
     - 0.89
     - 10.02
     - 13.73
   * - X
     - 0.30
     - 0.50
     - 14.37
     - 10.92
   * - Y
     - 0.24
     - 0.35
     - 9.79
     - 10.18
   * - TAIL
     - 0.95
     - 0.37
     - 30.47
     - 28.38
   * - VSS
     - 1.20
     - 0.79
     - 1.20
     - 1.80
   * - OUT, NB, VDD and IBIAS
     -
     - 0.43
     -
     - 0.43
   * - Total
     - 3.38
     - 3.32
     - 65.84
     - 65.43

The stub comes within 2 % of what the op-amp adds and the whole of INN
within 1 %, which is closer than such an estimate deserves. The split shows
why. Magic sends much of the stub's fringe to the wires beside and under it
within its 8 um side halo, where we sent it all to the substrate and the
well. In oa_pair we put 3.64 fF too much on X and 3.51 fF too little on INP.
Our largest single guess is the Metal1 strips' fringe onto the gates over the
diffusion, which the kit's rules apply to gates and which we count in full,
half of it on X. The estimate cannot tell X from INP, but it would catch a
tally or an extraction that was off by a factor of 2. Tests opamp-caps-hand-1
and opamp-caps-hand-2 hold the stub within 25 % of what the op-amp adds and
the whole of INN within 25 % of signoff's figure.

The re-centred layout (doc/recentre.rst) is wider, so its stub is 41.54 um
long, with the same 14.50 um over the n-well and the same neighbours. The
estimate then gives the stub 3.98 fF, against 3.75 fF that the op-amp adds
to oa_pair's unchanged G1 in ``make opamp-caps`` on commit 8afdc92 (INN
65.87 fF), 6 % more, and INN 66.44 fF against 65.87 fF. The per-net table
above stays the first layout's.
