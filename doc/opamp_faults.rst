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
     - Result
   * - cc_cut
     - ``cc_cut.patch``
     - Cc as four 4 um units in ``sizes.tcl``, 98.6 fF at typical (108.2 fF
       at wcs, 89.0 fF at bcs) against 1.15 pF
     - spec:pm
     - not judged: pm fails without the fault
   * - half_m7_pm
     - ``half_m7.patch``
     - M7, the third output of oa_sources, at 5 units instead of 10, so the
       second stage runs on about 50 uA
     - spec:pm
     - not judged: pm fails without the fault
   * - half_m7_gain
     - ``half_m7.patch``
     - as half_m7_pm
     - spec:gain
     - caught
   * - short_input_lvs
     - ``short_input.patch``
     - the contacts of the four D1 strips in the first row of oa_pair erased
       after the pair is placed, so eight of M1's 32 fingers have a drain
       that reaches no metal
     - lvs:miller_opamp
     - caught
   * - short_input_offset
     - ``short_input.patch``
     - as short_input_lvs
     - spec:offset
     - caught

The figures below come from ``signoff run signoff/miller_opamp.toml --only
faults -j 2`` on commit 92767a1, which ran on the extracted layout and took 35
minutes (2075 s), 20 of them for the rows on the layout without a fault.
Without a fault, pm is 54.37 deg at ff_1v32_cold, below its 55 deg, so signoff
counts neither pm entry. With Cc cut, pm falls to -20.2 deg at the same
corner. With M7 at half width it falls to 34.4 deg there, and the gain to
57.23 dB at ff_1v08_hot against 60.30 dB without the fault. Both pm entries
and ``honwick:fault:cc_cut`` stay in ``signoff/pending`` until pm is met on
the layout.

The shortened input device
--------------------------

short_input only changes the layout, so ``build/spice/oa_pair.spice`` still
has 32 fingers a side. The eight dead fingers keep their gate on INN and their
source on TAIL, so no net is shorted and no gate floats. We chose the count
from a first-order estimate. M1 loses a width fraction of 8/32 = 0.25, and the
offset is about that fraction over the pair's gm/Id. The gm/Id is read from
XM1_1 at the operating point of the offset bench, on the schematic of commit
55588bd. The table compares the estimate with the 40 samples of
V(INN) - V(INP) that the offset bench printed in the faults run.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm/Id, 1/V
     - Estimate, mV
     - Mean of 40 samples, mV
     - Mean - 3 sigma, mV
   * - tt_1v08_cold
     - 32.8
     - 7.6
     - -8.97
     - -11.48
   * - tt
     - 26.1
     - 9.6
     - -11.33
     - -13.86
   * - tt_1v08_hot
     - 20.0
     - 12.5
     - -14.85
     - -17.33

The printed offset is about 18 % above the estimate at all three temperatures,
because 0.25 is not a small fraction. The pair runs in weak inversion, where
the offset goes with the logarithm of the width ratio, and ln(32/24) / 26.1 =
11.0 mV is close to the 11.33 mV at tt. Sigma is 0.82 to 0.84 mV at every
corner. The worst figure is -17.47 mV at ff_1v32_hot.

Note that the offset row is a lone maximum of 6 mV on a signed figure, and
M1's missing fingers make the offset negative. signoff fails the row only
because a figure that meets a lone maximum by being negative fails. If
vos_mv were listed in the bench's ``as_printed``, the row would pass, since
mean + 3 sigma is between -6.40 and -12.50 mV at every corner. The limit by
itself bounds only a positive offset.
