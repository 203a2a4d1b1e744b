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
       at wcs, 89.0 fF at bcs) against 1.53 pF
     - spec:pm
     - -16.12 deg at ff_1v32_cold, under 55 deg at all fourteen corners
   * - half_m7_pm
     - ``half_m7.patch``
     - M7, the third output of oa_sources, at 4 units instead of 9, so the
       second stage runs on about 40 uA
     - spec:pm
     - 39.24 deg at ff_1v32_cold, under 55 deg at all fourteen corners
   * - half_m7_gain
     - ``half_m7.patch``
     - as half_m7_pm
     - spec:gain
     - 53.79 dB at ff_1v08_hot, under 60 dB at five corners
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
     - mean less 3 sigma of -17.73 mV, negative at every corner

The figures come from the faults check of ``signoff run
signoff/miller_opamp.toml`` on commit 20950a1, the re-centred op-amp
(doc/recentre.rst) with Rz and Cc set for INN's gate on OUT, which caught
all five entries in 864 s with five cores. On the same run, without a
fault, the phase margin was 61.91 deg and the gain 60.37 dB at their worst
corners, and the offset 2.01 mV. The half-width fault takes 4 of M7's 9 units, the nearest whole
count under half. On the first layout (commit 8411dee, with M7 at 5 of 10
units and Cc at nine 8.9 um units) the same entries were caught with
-16.02 deg, 36.53 deg, 57.02 dB and -18.26 mV.

The shortened input device
--------------------------

short_input changes only the layout, so ``build/spice/oa_pair.spice`` still
has 24 fingers a side. The six dead fingers keep their gate on INN and their
source on TAIL, so no net is shorted and no gate floats. The count of six was
taken from the patched layout, not from the patch: the GDS of oa_pair,
written by Magic after the patch and ``make -B opamp`` on commit ff5ddcc, was
read with KLayout's Python module, and for every poly gate the diffusion
strips on both sides and their contact cuts were listed. Three strips have
no cut, all in the pair's first row, and each is the drain of two fingers
on INN, so six of M1's 24 fingers carry no current. The unpatched layout has
no strip without cuts. A Magic extraction of the patched pair gives the same
three floating drains, each with two fingers. signoff's lvs counts each of
them as a device of its own, which is why it reports 9 pmos devices against
6, 15 nets against 12 and three gates on INN. The re-centring left oa_pair as
it was, so the count of the first layout's fault is the same.

M1 loses a width fraction of 6/24 = 0.25, and the offset is about that
fraction over the pair's gm/Id. The gm/Id was read from one finger of M1 at
the operating point of the offset bench on the schematic of commit ff5ddcc,
in a copy of the deck that prints the device's gm and drain current. The table
sets the estimate beside the mean and sigma of the 40 samples of
V(INN) - V(INP) that the fault's run printed in its run logs
(``faults/short_input_offset/run/spec/offset/CORNER_sample_N/run.log`` in
the faults check of ff5ddcc above).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm/Id, 1/V
     - Estimate, mV
     - Mean of 40 samples, mV
     - Sigma, mV
   * - tt_1v08_cold
     - 28.2
     - 8.9
     - -10.03
     - 0.43
   * - tt
     - 22.9
     - 10.9
     - -12.55
     - 0.43
   * - tt_1v08_hot
     - 18.0
     - 13.9
     - -16.27
     - 0.42

The printed offset is 13 to 17 % above the estimate at all three
temperatures, with the sign of a weaker M1, because a quarter of the width is
not a small change. The pair runs in weak inversion, where the offset goes
with the logarithm of the width ratio, and ln(24/18)/22.9 = 12.6 mV is close
to the 12.55 mV at tt. The sigma is half the first layout's 0.92 mV, because
the mirror load now has 56 um2 of gate area a device instead of 8 um2. By the
kit's 3.9 mV um over the root of the area and a gm ratio of the load to the
pair near 0.4, the load's share of the sigma falls from about 0.8 to 0.3 mV,
beside the pair's own 0.27 mV.

The locked offset row bounds both ends of the signed figure: signoff's
3sigma statistic writes the mean less three sigma and the mean plus three
sigma of the 40 samples at each corner, and both must lie within -6 and
6 mV. A negative offset is judged against the minimum as a positive one is
against the maximum, so a mean of -2 mV with a sigma of 1.5 mV (-6.5 mV at
its lower end) now fails. M1's missing fingers make the offset negative, and
the fault fails the minimum at every corner. In the faults check of
``signoff run signoff/miller_opamp.toml`` on commit a6a4877, all 26 ends
over the 13 corners of the row lie under -6 mV, from -17.76 mV (mean less
3 sigma at ff_1v32_hot, mean -16.49 mV, sigma 0.42 mV) to -8.53 mV (mean
plus 3 sigma at ss_1v08_cold, mean -9.83 mV, sigma 0.43 mV), so even the
upper end of the spread is 2.5 mV past the minimum. The design's own run
on the same commit reads -1.21 to 1.90 mV, inside both ends. The means and
sigmas were worked out from the 40 printed values of each corner's run logs
(``faults/short_input_offset/run/spec/offset/CORNER_sample_N/run.log``),
and their ends agree with signoff's -17.7645 and -8.5317 mV.
