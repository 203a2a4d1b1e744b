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
     - W 5.5 um, L 1 um, 32 fingers a side in four rows
   * - oa_load
     - mirror_n, shared
     - M3 (diode), M4
     - W 1 um, L 2 um, 1:1 in twin rows
   * - oa_sources
     - mirror_p, shared, gate on IBIAS
     - M9 (diode), M5, M7, M12
     - W 2 um, L 1 um, 1:2:10:1 in twin rows
   * - oa_driver
     - mirror_n, named
     - M6 (gate on the first-stage output), M11 (diode)
     - W 1 um, L 1 um, 13:1 in one row
   * - oa_zero
     - mirror_n, named
     - M8 (triode, between the first-stage output and Cc), M10 (diode on M11)
     - W 1 um, L 1 um, 5:4 in one row
   * - oa_cc
     - caparray
     - Cc, top plate at M8, bottom plate at OUT
     - nine 9.165 um units in a 3 x 3 core, bottom plate shared, about 1.15 pF

M9 takes the 10 uA that IBIAS sinks, so M5 carries 20 uA, M7 100 uA and M12
10 uA. M11 and M10 stand on each other from VSS, and M8's gate sits on M10's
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
     - unity-gain buffer with a 1 V AC probe between OUT and INN; the loop
       gain is -V(OUT)/V(INN)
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
bench's (35.4 against 29.9 MHz at tt), since in the buffer INN's gate
capacitance loads OUT.

The benches are ours, so ``tests/bench_opamp.test`` holds them to a two-pole
stand-in with known figures (``tests/cases/yield_model.sp``). The ac and loop
benches read its 62 dB, 25 MHz and 65 deg to 0.1, the offset bench reads
+1.5 mV and -0.7 mV with their signs and ignores 40 pA out of INN, and the op
bench reads 123 uA of supply current plus the bias reference's 10 uA. The
yield bench prints pass = 1 only when the gain is at least 60 dB, the UGF at
least 20 MHz and the phase margin at least 55 deg: each figure just past its
limit (59.9 dB, 19.9 MHz, 54.8 deg) prints pass = 0, just inside (60.1 dB,
20.1 MHz, 55.2 deg) pass = 1, and a response that never crosses 0 dB prints
no number for pass, which voids the run.

Results
-------

Every binding row is met on the schematic at all thirteen corners, in
``signoff sim signoff/miller_opamp.toml BENCH --schematic`` for each of the
five benches on commit 6edbce3. The offset is the mean plus three sigma of 40
mismatch samples at each corner, as signoff's 3sigma statistic takes it.

Commit cc64a22 drew Cc as two units of 19.5 um. The dense capacitor array
draws it as nine units of 9.165 um. The kit's model gives a unit 1.5 fF/um2
of area (1.65 at wcs, 1.35 at bcs) and 40 aF/um of perimeter, so the nine
units come to 1147.16 fF against 1146.99 fF at typical (+0.015 %), -0.04 % at
wcs and +0.08 % at bcs. The larger perimeter makes up for the smaller area. We reran all five benches
at the thirteen corners on commit 6edbce3: no row's worst corner moved, the
gain is unchanged to 0.01 dB, and the UGF and phase margin moved by less than
0.03 MHz and 0.05 deg. The tables below are from that run.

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
     - 63.71
     - 35.4
     - 66.1
     - 63.74
     - 29.9
     - 70.4
     - 141.7
     - 1.77
   * - tt_1v08_cold
     - 65.01
     - 47.3
     - 64.6
     - 65.03
     - 38.4
     - 71.0
     - 141.7
     - 1.82
   * - tt_1v08_hot
     - 60.97
     - 25.3
     - 66.2
     - 61.01
     - 21.9
     - 69.6
     - 142.1
     - 1.62
   * - tt_1v32_cold
     - 65.33
     - 47.1
     - 63.9
     - 65.36
     - 38.6
     - 69.7
     - 141.7
     - 1.79
   * - tt_1v32_hot
     - 61.28
     - 25.6
     - 65.7
     - 61.33
     - 22.2
     - 69.1
     - 142.1
     - 1.59
   * - ss_1v08_cold
     - 65.25
     - 53.3
     - 66.6
     - 65.26
     - 40.2
     - 77.6
     - 140.8
     - 1.89
   * - ss_1v08_hot
     - 61.27
     - 24.5
     - 71.8
     - 61.29
     - 21.1
     - 75.3
     - 141.4
     - 1.73
   * - ss_1v32_cold
     - 65.58
     - 47.4
     - 68.5
     - 65.59
     - 38.0
     - 75.5
     - 140.8
     - 1.85
   * - ss_1v32_hot
     - 61.59
     - 24.5
     - 70.9
     - 61.61
     - 21.2
     - 74.3
     - 141.4
     - 1.71
   * - ff_1v08_cold
     - 64.74
     - 47.8
     - 58.8
     - 64.80
     - 39.5
     - 64.3
     - 142.6
     - 1.75
   * - ff_1v08_hot
     - 60.37
     - 26.7
     - 60.5
     - 60.45
     - 23.1
     - 63.9
     - 142.8
     - 1.49
   * - ff_1v32_cold
     - 65.06
     - 48.4
     - 58.1
     - 65.13
     - 40.1
     - 63.4
     - 142.6
     - 1.72
   * - ff_1v32_hot
     - 60.67
     - 27.0
     - 60.1
     - 60.77
     - 23.4
     - 63.6
     - 142.8
     - 1.47

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - At
   * - gain
     - at least 60 dB
     - 60.37 dB
     - ff_1v08_hot
   * - ugf
     - at least 20 MHz
     - 24.47 MHz
     - ss_1v32_hot
   * - pm
     - at least 55 deg
     - 58.08 deg
     - ff_1v32_cold
   * - loop_gain
     - at least 60 dB
     - 60.45 dB
     - ff_1v08_hot
   * - loop_ugf
     - at least 20 MHz
     - 21.09 MHz
     - ss_1v08_hot
   * - loop_pm
     - at least 55 deg
     - 63.44 deg
     - ff_1v32_cold
   * - idd
     - at most 150 uA at 1.2 V
     - 142.8 uA
     - ff_1v08_hot at 1.2 V
   * - offset
     - at most 6 mV, mean and 3 sigma of 40 samples
     - 1.89 mV
     - ss_1v08_cold
   * - yield_lv
     - at least 0.95 (38 of 40)
     - 1.00 (40 of 40) at both corners
     - ss_1v08_cold, ss_1v08_hot

The margins are thin where the plan said they would be. The gain has 0.37 dB
at ff, 125 C, 1.08 V, the loop's UGF 1.1 MHz at ss, 125 C, 1.08 V, and the
open-loop phase margin 3 deg at ff, -40 C. Extraction adds wiring capacitance
at the first-stage node and at OUT, so the layout is likely to take the
loop's UGF and the fast-corner phase margin first.

At ss, -40 C, 1.08 V the open-loop response spreads with mismatch: over the 40
yield samples the UGF ran from 46 to 63 MHz and the phase margin from 59.5 to
69 deg, against 24 to 26 MHz and 70 to 73 deg at 125 C. There M8's gate sits
only 65 mV above its threshold (in the operating point of the ac bench at that
corner, without mismatch), and a mismatch between M6 and M11 moves its gate
against its source, so Rz and the zero move with it. An earlier step with M10 at 12 um
(see doc/attempts.rst) left 6 of 40 samples below 55 deg there.

What is open
------------

The layout is not drawn, so every row stays in ``signoff/pending`` with its
schematic result in the reason. ``signoff run signoff/miller_opamp.toml``,
which CI runs whole, reports the layout missing for drc, lvs and pex and
every row without a value; it produced no separate schematic item for a row,
so the schematic figures above come from ``signoff sim``. The stretch rows
(psrr, cmrr, slew, settling, area) have no bench yet.
