The op-amp on the schematic
===========================

The op-amp is built only from the library's primitives. ``blocks/miller_opamp/sizes.tcl``
holds the parameters of six instances, and ``blocks/miller_opamp/netlist.tcl``
(``make opamp``) draws them and writes ``build/spice/miller_opamp.spice``, the
top subcircuit with the primitives' own subcircuits after it. The netlist
carries no ideal element and no m=.

.. list-table::
   :header-rows: 1

   * - Instance
     - Primitive
     - Devices
     - Parameters
   * - oa_pair
     - pair_p
     - M1 (G1 on INN), M2 (G2 on INP)
     - W 5.5 um, L 1 um, 24 fingers a side in four rows
   * - oa_load
     - mirror_n, shared
     - M3 (diode), M4
     - W 3.5 um, L 4 um, 1:1 in twin rows
   * - oa_sources
     - mirror_p, shared, gate on IBIAS
     - M9 (diode), M5, M7, M12
     - W 4 um, L 2 um, 1:3:9:1 in twin rows
   * - oa_driver
     - mirror_n, named
     - M6 (gate on the first-stage output), M11 (diode)
     - W 1.15 um, L 1 um, 13:1 in one row
   * - oa_zero
     - mirror_n, named
     - M8 (triode, between the first-stage output and Cc), M10 (diode on M11)
     - W 1 um, L 1.3 um, 3:2 in one row
   * - oa_cc
     - caparray
     - Cc, top plate at M8, bottom plate at OUT
     - nine 10.6 um units in a 3 x 3 core, bottom plate shared, about 1.53 pF

M9 takes the 10 uA that IBIAS sinks, so M5 carries 30 uA, M7 90 uA and M12
10 uA. These are the re-centred sizes of commit ff5ddcc (doc/recentre.rst),
with the zero's devices and Cc of commit 20950a1, which allow for INN's gate
on OUT in the buffer (Attempts on missed rows, The loop's phase margin in the
buffer). M11 and M10 stand on each other from VSS, and M8's gate sits on M10's
drain. The bottom plate of Cc, with its larger parasitic capacitance, is on
OUT, which drives it.

The benches
-----------

All five benches run the op-amp with its input common mode at 0.4 V, 2 pF on
OUT and 10 uA drawn from IBIAS.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - ``benches/ac.sp``
     - the report's large-RC loop (100 MOhm, 1000 uF) holds INN at OUT's DC
       level, and INP carries the AC source
     - gain_db at 10 Hz, ugf_mhz, pm_deg
   * - ``benches/loop.sp``
     - unity-gain buffer, broken at the wire from OUT to INN by a zero-volt
       source and a current source into INN. One AC run injects 1 V, the
       other 1 A, and Middlebrook's double injection in Tian's form,
       T = (Tv Ti - 1)/(Tv + Ti + 2), gives the loop gain whatever the
       impedances on either side of the break
     - gain_db, ugf_mhz, pm_deg
   * - ``benches/op.sp``
     - unity-gain buffer, operating point
     - idd_ua, the supply current with the bias reference's 10 uA
   * - ``benches/offset.sp``
     - the large-RC loop at DC
     - vos_mv = V(INN) - V(INP)
   * - ``benches/yield.sp``
     - as ``benches/ac.sp``
     - gain_db, ugf_mhz, pm_deg, and pass

The offset is read at INN because OUT sits lower than INN by the input pair's
gate current times the 100 MOhm of the loop, 4 mV at tt, 27 C, which the first
offset runs took for offset. The ac bench's UGF comes out higher than the loop
bench's (33.11 against 30.72 MHz at tt after extraction, in ``signoff run
signoff/miller_opamp.toml`` on commit 20950a1), since in the buffer INN's
gate capacitance loads OUT.

The benches are ours, so ``tests/bench_opamp.test`` holds them to a two-pole
stand-in with known figures (``tests/cases/yield_model.sp``). The ac and loop
benches read its 62 dB, 25 MHz and 65 deg to 0.1, the offset bench reads
+1.5 mV and -0.7 mV with their signs and ignores 40 pA out of INN, and the op
bench reads 123 uA of supply current plus the bias reference's 10 uA. In
``make test`` the loop bench is also held to a second stand-in (``tests/cases/loaded_model.sp``),
the same two poles behind 500 Ohm of output resistance with 0.5 pF on INN,
whose loop gain in the buffer has a third pole at 1/(2 pi 500 Ohm 2.5 pF) and
a phase margin of 54.40 deg. The bench reads it within 0.1 deg, as it reads
stand-ins of 54.9 and 55.1 deg on their sides of 55 deg, and a copy of the
bench that keeps the voltage injection alone (the deliberate test bug
``tests/cases/loop_voltage_probe.patch``) reads 56.35 deg. The
yield bench prints pass = 1 only when the gain is at least 60 dB, the UGF at
least 20 MHz and the phase margin at least 55 deg: each figure just past its
limit (59.9 dB, 19.9 MHz, 54.8 deg) prints pass = 0, just inside (60.1 dB,
20.1 MHz, 55.2 deg) pass = 1, and a response that never crosses 0 dB prints
no number for pass, which voids the run.

Results
-------

The results below are those of the first sizes, before the layout and the
re-centring, and doc/recentre.rst gives the re-centred op-amp's figures on
the schematic and after extraction side by side.

Every binding row is met on the schematic at all thirteen corners, in
``signoff sim signoff/miller_opamp.toml ac loop op offset yield --schematic``
on commit 4d182a2. The offset is the mean plus three sigma of 40 mismatch
samples at each corner, as signoff's 3sigma statistic takes it, and the table
gives the larger of its two ends.

The sizes are those that the layout's extraction asked for (doc/attempts.rst,
commit 0283063): the pair has 24 fingers a side where it had 32, the current
sources are drawn at W 3 um and L 1.5 um where they were at 2 um and 1 um, and
Cc is nine units of 8.9 um where it was nine of 9.165 um (two units of
19.5 um before the dense capacitor array). The kit's model gives a unit
1.5 fF/um2 of area and 40 aF/um of perimeter at typical, so Cc comes to about
1082 fF, 5.7 % less than before. doc/opamp_layout.rst sets these figures
beside the extracted ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain, dB
     - UGF, MHz
     - PM, deg
     - loop gain, dB
     - loop UGF, MHz
     - loop PM, deg
     - IDD at 1.2 V, uA
     - offset, mV
   * - tt
     - 63.37
     - 35.2
     - 68.1
     - 63.40
     - 31.0
     - 71.4
     - 141.3
     - 2.72
   * - tt_1v08_cold
     - 64.64
     - 46.0
     - 67.3
     - 64.66
     - 39.4
     - 71.9
     - 141.3
     - 2.78
   * - tt_1v08_hot
     - 60.80
     - 25.5
     - 67.9
     - 60.84
     - 22.9
     - 70.6
     - 141.6
     - 2.78
   * - tt_1v32_cold
     - 64.89
     - 45.9
     - 66.5
     - 64.91
     - 39.6
     - 70.9
     - 141.3
     - 2.75
   * - tt_1v32_hot
     - 61.05
     - 25.8
     - 67.5
     - 61.09
     - 23.1
     - 70.2
     - 141.6
     - 2.78
   * - ss_1v08_cold
     - 64.86
     - 49.4
     - 71.7
     - 64.87
     - 40.7
     - 78.6
     - 140.6
     - 2.84
   * - ss_1v08_hot
     - 61.10
     - 24.5
     - 73.4
     - 61.11
     - 21.9
     - 76.2
     - 141.0
     - 2.64
   * - ss_1v32_cold
     - 65.12
     - 45.4
     - 71.7
     - 65.13
     - 38.7
     - 76.6
     - 140.6
     - 2.80
   * - ss_1v32_hot
     - 61.35
     - 24.5
     - 72.6
     - 61.36
     - 22.0
     - 75.3
     - 141.0
     - 2.66
   * - ff_1v08_cold
     - 64.39
     - 47.1
     - 61.2
     - 64.44
     - 40.8
     - 65.3
     - 142.0
     - 2.73
   * - ff_1v08_hot
     - 60.22
     - 27.0
     - 62.2
     - 60.29
     - 24.2
     - 65.0
     - 142.1
     - 2.91
   * - ff_1v32_cold
     - 64.64
     - 47.6
     - 60.6
     - 64.69
     - 41.3
     - 64.7
     - 142.0
     - 2.70
   * - ff_1v32_hot
     - 60.46
     - 27.3
     - 61.9
     - 60.55
     - 24.4
     - 64.8
     - 142.1
     - 2.92

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - At
   * - gain
     - at least 60 dB
     - 60.22 dB
     - ff_1v08_hot
   * - ugf
     - at least 20 MHz
     - 24.52 MHz
     - ss_1v08_hot
   * - pm
     - at least 55 deg
     - 60.61 deg
     - ff_1v32_cold
   * - loop_gain
     - at least 60 dB
     - 60.29 dB
     - ff_1v08_hot
   * - loop_ugf
     - at least 20 MHz
     - 21.90 MHz
     - ss_1v08_hot
   * - loop_pm
     - at least 55 deg
     - 64.68 deg
     - ff_1v32_cold
   * - idd
     - at most 150 uA at 1.2 V
     - 142.1 uA
     - ff_1v08_hot at 1.2 V
   * - offset
     - at most 6 mV, mean and 3 sigma of 40 samples
     - 2.92 mV (by magnitude, at the lower end; signoff judges the upper
       end, 2.84 mV at ss_1v08_cold)
     - ff_1v32_hot
   * - yield_lv
     - at least 0.95 (38 of 40)
     - 1.00 (40 of 40) at both corners
     - ss_1v08_cold, ss_1v08_hot

The margins are thin where the plan said they would be. The gain has
0.22 dB at ff, 125 C, 1.08 V, the loop's UGF 1.9 MHz at ss, 125 C, 1.08 V,
and the open-loop phase margin 5.6 deg at ff, -40 C, 1.32 V. Extraction takes
part of the last two (doc/opamp_layout.rst).

At ss, -40 C, 1.08 V the open-loop response spreads with mismatch. With the
sizes of commit cc64a22, over the 40 yield samples the UGF ran from 46 to
63 MHz and the phase margin from 59.5 to 69 deg, against 24 to 26 MHz and 70 to 73 deg at 125 C. There M8's gate sits
only 65 mV above its threshold (in the operating point of the ac bench at that
corner, without mismatch), and a mismatch between M6 and M11 moves its gate
against its source, so Rz and the zero move with it. An earlier step with M10 at 12 um
(see doc/attempts.rst) left 6 of 40 samples below 55 deg there.

What is open
------------

The layout is drawn (doc/opamp_layout.rst), and ``signoff run
signoff/miller_opamp.toml`` in CI judges every binding row on the extracted
netlist. The other benches (CMRR, PSRR, the step response, the input range
and output swing, and noise) are described with their figures in
doc/opamp_benches.rst.
