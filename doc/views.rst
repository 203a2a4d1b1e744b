The op-amp's views
==================

A user takes the op-amp into a chip by its LEF, into a schematic by its
xschem symbol, and into a system simulation by its Verilog-A model. The
datasheet (doc/datasheet.rst) gives its figures. Every view is generated or
checked from the layout and the extracted netlist that signoff judges.

The datasheet is written by ``views/datasheet.tcl`` from the report and
values of one ``signoff run signoff/miller_opamp.toml``, and ``make
datasheet`` compares a fresh copy with the committed one, each number within
one unit of its last printed digit. It prints three significant digits and
names as the worst corners every corner whose margin prints the same as the
least. Magic's RC extraction is not repeatable past that: two extractions of
one layout split nodes and place coupling capacitors differently, and CI's
run of commit 03359ab read the greatest ugf as 45.08 MHz where the run of
commit e6f4b12, whose figures the datasheet then held at four digits, read
45.06 MHz, so the comparison failed.

LEF
---

``views/lef.tcl`` loads ``build/mag/miller_opamp.mag`` in Magic, sets the
direction and use of the six ports, and writes ``build/lef/miller_opamp.lef``
with ``lef write -hide`` in ``make``. The abstract is a CLASS BLOCK of the
cell's 143.98 by 94.63 um, with each pin on the Metal4 shape where it is
labelled and one obstruction a layer over everything else, from GatPoly to
TopMetal2.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - VDD
     - INOUT
     - POWER
   * - VSS
     - INOUT
     - GROUND
   * - INP, INN
     - INPUT
     - SIGNAL
   * - OUT
     - OUTPUT
     - SIGNAL
   * - IBIAS
     - INPUT
     - SIGNAL

``views/lef/miller_opamp.lef`` is the committed copy. signoff's lef check
judges it against the layout (size, pins on their nets, all metal under a
pin or an obstruction), and its rebuilt check holds it equal to the one that
``make`` has just written, so a layout change that is not carried into the
copy fails CI.

xschem symbol
-------------

``views/xschem/miller_opamp.sym`` is a triangle with INP (+) and INN (-) on
the left, OUT on the right, VDD above and VSS and IBIAS below. Its pins are
numbered in the subcircuit's port order, and its format line instantiates
``miller_opamp`` by that order. ``views/xschem/buffer_tb.sch`` wires it as
the unity-gain buffer of the benches: 1.2 V on VDD, 0.4 V on INP, a 10 uA
sink at IBIAS and 2 pF on OUT. The symbol carries ``spice_primitive=true``,
so that xschem writes no empty subcircuit of its own, and the netlist
includes the op-amp's netlist from elsewhere.

The tests in ``tests/xschem.test`` netlist the testbench with
``xschem -n -s -q -x`` under a HOME of their own, check that the instance's
nets follow the ports of ``build/spice/miller_opamp.spice``, and run the
netlist at tt, where the buffer's output must lie within 5 mV of its 0.4 V
input. A copy of the symbol with INP and INN swapped (a planted patch) fails
on both ports, and its output rails at 1.2 V.

Verilog-A model
---------------

``views/veriloga/miller_opamp.va`` (module ``miller_opamp_va``) has the
netlist's six ports in its order. ``make views`` compiles it with OpenVAF
into ``build/views/miller_opamp.osdi``, which ngspice loads with its
``osdi`` command. The model is a transconductance into a dominant RC node,
a zero added to that node's voltage as a signed time constant, and OUT
driven from it through an output resistance, which with the 2 pF load sets
the second pole. The transconductance's current is limited separately for
the rising and the falling edge, which gives the two slew rates, and the
dominant node is clamped smoothly at the measured swing. The input offset
is added to V(INP) - V(INN). INP and INN carry a capacitance each to VSS
and one between them, VDD draws the quiescent current, and IBIAS sits on a
diode from VDD.

Fitting
~~~~~~~

``views/fit_model.tcl CORNER`` writes ``views/veriloga/miller_opamp_CORNER.spice``:
a ``.model`` card with the fitted parameters and a ``miller_opamp`` wrapper,
so that a bench runs on the model when it includes this file in place of the
netlist. Its first line names the signoff run and the corner. The parameters
come from that run's figures on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken from
   * - gain, pole1
     - the ac bench's DC gain, and the -3 dB frequency of its curve (ac.dat)
   * - second pole, tzero
     - solved in closed form so that the model's UGF and phase margin are
       the ac bench's; tzero is negative for a right-half-plane zero
   * - slew_rise, slew_fall
     - the step bench's slew rates, the model's own edge integrated to its
       20 and 80 % levels
   * - swing_lo, swing_hi
     - the range bench
   * - iq
     - the op bench's supply current less the 10 uA that IBIAS carries
   * - cin
     - the cin bench (a stretch row of our own, 75 to 80 fF)
   * - cdiff, vsg_bias, vov_bias
     - an ac and op run of the fit's own on the extracted netlist, since no
       bench prints INN's capacitance at the UGF or V(IBIAS)
   * - vos
     - benches/offset.sp run by the fit on the extracted netlist without
       mismatch

The cards at tt, ff_1v08_hot and ff_1v32_cold are fitted to the signoff run
of commit e6f4b12. At tt the model has a DC gain of 1447.7 (63.21 dB), its
dominant pole at 23.83 kHz, the second pole at 79.7 MHz with the 2 pF load,
a right-half-plane zero of 0.44 ns, an offset of 0.371 mV and slew limits of
16.6 and 15.8 V/us.

The check
~~~~~~~~~

``make check-model`` (``views/check_model.tcl``) runs the ac, loop, offset
and step benches, as they are, on the model and on the extracted netlist
that the last signoff run judged, at tt and at the corners of the least gain
and the least phase margin in that run, in decks built as signoff builds
them. Gain must agree within 0.5 dB, UGF within 5 %, phase margin within
3 deg, both slew rates within 10 %, and the offset within 0.2 mV with the
same sign. The loop bench's figures take the limits of their open-loop
counterparts. The systematic offset is only -0.10 mV at ff_1v08_hot, where
its sign means little, so the check also takes mismatch sample 24 of
signoff's offset row, whose offset at tt is 1.49 mV. It fits the model's
offset at tt to it and requires the model to keep the sample's sign at the
other two corners. CI runs the check after signoff.

On commit e6f4b12 (``make check-model`` in a worktree of that commit after
its signoff run, with the cards fitted to that run, in 51 s) the check
passed. The least margins were:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - Model
     - Difference
     - Limit
   * - loop UGF
     - tt
     - 28.93 MHz
     - 29.99 MHz
     - +3.65 %
     - 5 %
   * - loop UGF
     - ff_1v32_cold
     - 37.34 MHz
     - 38.46 MHz
     - +3.01 %
     - 5 %
   * - loop phase margin
     - ff_1v08_hot
     - 59.12 deg
     - 60.15 deg
     - +1.03 deg
     - 3 deg
   * - loop gain
     - ff_1v08_hot
     - 60.43 dB
     - 60.37 dB
     - -0.06 dB
     - 0.5 dB
   * - slew rate, falling
     - ff_1v08_hot
     - 14.29 V/us
     - 14.27 V/us
     - -0.15 %
     - 10 %

The open-loop gain, UGF and phase margin agree to 0.03 % or better, since the
fit solves for them, and the offsets to 0.3 uV. Sample 24 reads 1.491,
0.991 and 1.423 mV at tt, ff_1v08_hot and ff_1v32_cold, and the model fitted
to it 1.490 mV at all three. The loop UGF is high because the model's
output impedance is a resistor, while the netlist's rises with frequency as
Cc's feedback weakens, so INN's capacitance loads the real output more.

One step bench run at tt took 0.13 s on the model and 11.2 s on the extracted
netlist (ngspice alone on one core, with other work on the machine's other
cores), about 90 times faster.

The tests in ``tests/check_model.test`` apply two planted patches to copies
of the model: one flips the offset's sign, which fails at all three corners
and for the sample, and one doubles the second pole's frequency, which
fails on UGF and phase margin. Both fail the check against the extracted
netlist's figures of the same run, which the tests keep in
``tests/fixtures/check_model/``.

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

* Noise.
* The ends of the input common-mode range, and the gain's dependence on the
  input common mode: the netlist's gain changes by about 4 dB between
  VREFN and VREFP, the model's not at all.
* Supply and temperature dependence between the fitted corners. Each corner
  has its own card, and the model rejects the supply perfectly (no PSRR and
  no CMRR).
* The second pole comes from the output resistance and the load, so the
  model holds only near the 2 pF that it was fitted with.
* Settling. The model's edges are nearly symmetric, so in the step runs of
  the check above at tt it settles the falling step in 41.8 ns against the
  netlist's 32.5 ns, and the rising step in 41.3 ns against 45.8 ns.
  Settling is not a fitted figure.
* The input pair's gate current, about 40 pA.
