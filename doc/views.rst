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
cell's 146.48 by 94.63 um, with each pin on the Metal4 shape where it is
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
a zero added to that node's voltage as a signed time constant, a lag after
it, and OUT driven from the lagged node through an output resistance, which
sets a pole with the 2 pF load and, in the buffer, with INN's capacitance
too. The transconductance's current is limited separately for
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
   * - rout, tzero, tlag
     - solved so that the model's UGF and phase margin are the ac bench's
       with the 2 pF load, and its loop gain, with INN's cin and cdiff beside
       the load, crosses 0 dB at the loop bench's UGF. For each rout the
       zero and the lag follow in closed form, and rout is found by stepping
       up from 10 Ohm and bisecting the first step that crosses the loop's
       UGF. tzero is negative for a right-half-plane zero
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
of commit 20950a1. At tt the model has a DC gain of 1447.6 (63.21 dB), its
dominant pole at 21.72 kHz, a left-half-plane zero of 6.60 ns (24.1 MHz), a
lag of 3.75 ns (42.4 MHz), an output resistance of 1887 Ohm, whose pole is
at 42.2 MHz with the 2 pF load and at 34.3 MHz in the buffer, an offset of
0.371 mV and slew limits of 15.5 and 15.1 V/us.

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
its sign means little, so the check also takes mismatch sample 16 of
signoff's offset row, whose offset at tt is 1.33 mV. It fits the model's
offset at tt to it and requires the model to keep the sample's sign at the
other two corners. CI runs the check after signoff.

After ``signoff run signoff/miller_opamp.toml`` on commit 20950a1, ``make
check-model`` with the cards fitted to that run passed in 93 s. The least
margins were:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - Model
     - Difference
     - Limit
   * - loop phase margin
     - ff_1v08_hot
     - 60.25 deg
     - 59.79 deg
     - -0.45 deg
     - 3 deg
   * - loop gain
     - ff_1v08_hot
     - 60.43 dB
     - 60.37 dB
     - -0.06 dB
     - 0.5 dB
   * - slew rate, falling
     - ff_1v08_hot
     - 13.51 V/us
     - 13.49 V/us
     - -0.14 %
     - 10 %
   * - loop UGF
     - tt
     - 30.72 MHz
     - 30.73 MHz
     - +0.02 %
     - 5 %

The open-loop gain, UGF and phase margin agree within 0.001 dB, 0.02 % and
0.002 deg and the loop UGF within 0.03 %, since the fit solves for them, and
the offsets within 0.3 uV. The loop's phase margin, which no parameter is solved for, agrees
within 0.46 deg at all three corners. Sample 16 reads 1.330, 0.833 and
1.260 mV at tt, ff_1v08_hot and ff_1v32_cold, and the model fitted to it
1.329 mV at all three.

One step bench run at tt took 0.13 s on the model and 11.2 s on the extracted
netlist (ngspice alone on one core, with other work on the machine's other
cores, on commit e6f4b12), about 90 times faster.

The tests in ``tests/check_model.test`` apply two planted patches to copies
of the model: one flips the offset's sign, which fails at all three corners
and for the sample, and one doubles the output pole's frequency, which
fails on UGF and phase margin. Both fail the check against the extracted
netlist's figures of the same run, which the tests keep in
``tests/fixtures/check_model/``. ``tests/fit_model.test`` works out the
response of the card that it fits to its own fixture from the card's
parameters, at the UGF and at the loop UGF, and holds it to ``|H| = 1``, the
phase margin and ``|T| = 1``.

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

* Noise.
* The ends of the input common-mode range, and the gain's dependence on the
  input common mode: the netlist's gain changes by about 4 dB between
  VREFN and VREFP, the model's not at all.
* Supply and temperature dependence between the fitted corners. Each corner
  has its own card, and the model rejects the supply perfectly (no PSRR and
  no CMRR).
* The output pole comes from the output resistance and what OUT carries,
  and the zero and lag are fitted with the 2 pF load, so the model holds
  only near that load.
* Settling. Settling is not a fitted figure, and in the step runs of the
  check above at tt the model settles the rising step in 45.1 ns against the
  netlist's 47.0 ns, and the falling step in 45.5 ns against 37.7 ns.
* The input pair's gate current, about 40 pA.
