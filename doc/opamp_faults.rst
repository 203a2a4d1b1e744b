Faults planted in the op-amp
============================

``signoff/miller_opamp.toml`` plants three faults in the op-amp, each a patch
in ``tests/faults/`` that signoff applies to a copy of the project before
``make -B opamp`` rebuilds the layout and the netlist. A fault that two rows
must catch has an entry for each row.

.. list-table::
   :header-rows: 1

   * - Entry
     - Patch
     - Fault
     - Must fail
     - Caught with
   * - cc_cut
     - ``cc_cut.patch``
     - Cc as four 4 um units in ``sizes.tcl``, 98.6 fF at typical (108.2 fF
       at wcs, 89.0 fF at bcs) against 1.08 pF
     - spec:pm
     - -16.02 deg at ff_1v32_cold, under 55 deg at all thirteen corners
   * - half_m7_pm
     - ``half_m7.patch``
     - M7, the third output of oa_sources, at 5 units instead of 10, so the
       second stage runs on about 50 uA
     - spec:pm
     - 36.53 deg at ff_1v32_cold, under 55 deg at all thirteen corners
   * - half_m7_gain
     - ``half_m7.patch``
     - as half_m7_pm
     - spec:gain
     - 57.02 dB at ff_1v08_hot, under 60 dB at two corners
   * - short_input_lvs
     - ``short_input.patch``
     - the contacts of the three D1 strips in the first row of oa_pair erased
       after the pair is placed, so six of M1's 24 fingers have a drain that
       reaches no metal
     - lvs:miller_opamp
     - 9 pmos devices in the layout against 6 in the schematic, and three
       gates on INN with no drain
   * - short_input_offset
     - ``short_input.patch``
     - as short_input_lvs
     - spec:offset
     - mean plus three sigma of -18.26 mV, negative at every corner

The figures come from the faults check of ``signoff run
signoff/miller_opamp.toml`` in ``.ci/run`` on a clean clone of commit
8411dee, which caught all five entries in 762 s on two cores. On the same
run, without a fault, the phase margin was 56.72 deg and the gain 60.15 dB at
their worst corners, and the offset 2.91 mV.

The shortened input device
--------------------------

short_input changes only the layout, so ``build/spice/oa_pair.spice`` still
has 24 fingers a side. The six dead fingers keep their gate on INN and their
source on TAIL, so no net is shorted and no gate floats. We chose the count
from a first-order estimate before the run. M1 loses a width fraction of
6/24 = 0.25, and the offset is about that fraction over the pair's gm/Id. The
gm/Id was read from one finger of M1 at the operating point of the offset
bench on the schematic of commit 2852d03 (the present sizes), in a copy of the
deck that prints the device's gm and drain current. The table sets the
estimate beside the mean of the 40 samples of V(INN) - V(INP) that the
fault's run printed.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm/Id, 1/V
     - Estimate, mV
     - Mean of 40 samples, mV
     - Sigma, mV
   * - tt_1v08_cold
     - 30.9
     - 8.1
     - -9.38
     - 0.92
   * - tt
     - 24.8
     - 10.1
     - -11.78
     - 0.93
   * - tt_1v08_hot
     - 19.2
     - 13.0
     - -15.37
     - 0.91

The printed offset is 16 to 18 % above the estimate at all three
temperatures, with the sign of a weaker M1, because a quarter of the width is
not a small change. The pair runs in weak inversion, where the offset goes
with the logarithm of the width ratio, and ln(24/18)/24.8 = 11.6 mV is close
to the 11.78 mV at tt.

Note that the offset row is a lone maximum of 6 mV on the signed figure, and
M1's missing fingers make the offset negative. signoff fails the row here
because a figure that meets a lone maximum only by being negative fails, and
says so in its message. The limit by itself bounds only the upper end of the
offset's spread: a mean of -2 mV with a sigma of 1.5 mV would pass the row
with 6.5 mV at its lower end. A fault that weakened M2 instead would push the
offset positive and fail the maximum directly.
