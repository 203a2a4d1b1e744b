The op-amp's benches
====================

CMRR
----

``benches/cmrr.sp`` follows section 6.3 of the report. It holds two copies of
the op-amp, both at an input common mode of 0.4 V with 10 uA at IBIAS and
2 pF on OUT, and both held open by the large-RC loop of ``benches/ac.sp``
(100 MOhm from OUT to INN, 1000 uF from INN). In the first copy the AC source
drives INP, and OUT gives the differential gain. In the second the 1000 uF
returns to INP instead of ground, so above the loop's corner near 1.6 uHz INN
follows INP and the source drives both inputs. OUT then gives the common-mode
gain, which is our form of the report's Figure 8. Both gains are read at
10 Hz, as the ac bench reads its DC gain, and cmrr_db is their difference.
At 10 Hz the loop still leaves 1.6e-7 of the source across the inputs, so
the bench cannot read a CMRR above about 136 dB.

``tests/bench_opamp.test`` holds the bench to a two-pole stand-in
(``tests/cases/rejection_model.sp``) whose common-mode gain is set. The bench
reads 69.90 dB for a stand-in set just past the row's 70 dB and 70.10 dB for
one set just inside it (tests bench_cmrr-1 and 2). A stand-in whose OUT does
not move prints no number for cmrr_db, which voids the run (bench_cmrr-3).

These are the worst figures of ``signoff sim signoff/miller_opamp.toml cmrr
psrr -j 2`` on commit b8a3d0c, over the thirteen corners, on the extracted
netlist and with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Worst after extraction
     - Worst on the schematic
   * - cmrr_db
     - cmrr_dc, at least 70 dB (stretch)
     - 66.83 dB at ff_1v08_hot
     - 66.60 dB at ff_1v08_hot

The row is missed at three hot corners. After extraction they read 66.83 dB
at ff_1v08_hot, 67.88 dB at ff_1v32_hot and 69.11 dB at tt_1v08_hot, and the
other ten corners read from 70.96 to 100.91 dB. At ff_1v08_hot the
common-mode gain is -6.7 dB, against -17.2 dB at tt, while the differential
gain falls by only 3.1 dB. The schematic misses at the same three corners.
No mismatch is applied, so these are the systematic figures.

We compared the bench at tt with equation 16 of the report. The gm and ro
are from an ngspice operating point of the schematic of commit b8a3d0c at tt,
in the bench's differential circuit, each summed over the device's fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Drain current
     - gm
     - ro
   * - M2
     - input, on INP
     - 9.96 uA
     - 247.5 uS
     - 1040 kOhm
   * - M4
     - mirror load, output side
     - 9.96 uA
     - 102.6 uS
     - 323 kOhm
   * - M5
     - tail
     - 19.92 uA
     -
     - 650 kOhm

Equation 16 as printed, (1 + gm2 ro5) gm4 (ro5 || ro4), gives
161.9 x 22.12 = 3582, or 71.1 dB. The bench reads 79.56 dB on the schematic
at tt and 80.46 dB after extraction, 8.5 dB (a factor of 2.65) above the
printed equation, so the comparison fails. Working the mirror-loaded pair
through with the tail's output resistance gives
(1 + 2 gm2 ro5) gm4 (ro2 || ro4). It differs from the printed form by the
factor of 2 on gm2 ro5 and by ro2 in place of ro5 in the parallel pair, and
it gives 322.8 x 25.26 = 8155, or 78.2 dB, 1.3 dB under the schematic's
figure (a factor of 1.17). The second stage only passes on what reaches its
gate, so the op-amp's CMRR is the first stage's. With the figures of its own
Table 3 the printed form gives 102.8 dB, the report's design objective of
102.5 dB, and the report's simulation gave 107.1 dB.

PSRR
----

``benches/psrr.sp`` follows section 6.4 of the report, one supply at a time.
It holds three copies of the op-amp, each held open by the large-RC loop at
an input common mode of 0.4 V with 2 pF on OUT. The first gives the
differential gain, as in the ac bench. The second carries 1 V of AC on VDD
and the third on VSS, with both inputs at AC ground, and OUT gives each
supply's gain. The rejection is the differential gain over the supply's
gain, read at 10 Hz (psrr_p_dc_db, psrr_n_dc_db) and at 800 kHz
(psrr_p_800k_db, psrr_n_800k_db). The sweep runs at five points a decade
from 8 Hz, so 800 kHz is one of its points.

We depart from the report in the bias. The report fed its bias chain from a
quiet supply through 1 Ohm resistors, so that only the two stages saw the
ripple, because the chain's currents follow the supply. Our bias is the
10 uA that the ADC's reference sinks, and M9 sits inside the cell on VDD with
no pin of its own. The whole op-amp, M9 included, therefore takes the ripple
as it will on the chip, and the bench's current source returns to VSS.

The stand-in of the CMRR tests also couples VDD and VSS straight to OUT by
set gains. With couplings set for 39.9 dB on one supply and 40.1 dB on the
other at 800 kHz, and then the other way round, the bench reads each figure
to 0.01 dB on its own supply, and the two DC figures higher by the stand-in's
fall in gain from 10 Hz to 800 kHz (tests bench_psrr-1 and 2). A stand-in
whose OUT does not move prints none of the four figures (bench_psrr-3).

These are the worst figures of the same runs on commit b8a3d0c.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Worst after extraction
     - Worst on the schematic
   * - psrr_p_800k_db
     - psrr_p_800k, at least 40 dB (stretch)
     - 68.41 dB at ss_1v08_cold
     - 70.30 dB at ss_1v08_hot
   * - psrr_n_800k_db
     - psrr_n_800k, at least 40 dB (stretch)
     - 28.82 dB at ss_1v08_hot
     - 29.14 dB at ss_1v08_hot
   * - psrr_p_dc_db
     - none
     - 74.62 dB at ss_1v08_cold
     - 74.87 dB at ss_1v08_cold
   * - psrr_n_dc_db
     - none
     - 62.23 dB at ss_1v08_hot
     - 62.57 dB at ss_1v08_hot

PSRR+ meets its row by 28 dB. PSRR- misses 40 dB at every corner, from
28.82 dB at ss_1v08_hot to 34.89 dB at ff_1v32_cold after extraction, as the
design review's finding R2-1 expected.

VSS reaches OUT with a gain of about one. After extraction it is between
-0.10 and +0.03 dB at 800 kHz and between -4.3 and +1.7 dB at 10 Hz over the
corners, so PSRR- is the open-loop gain to within 0.1 dB at 800 kHz and
4.3 dB at DC. At tt after
extraction the bench reads 31.96 dB of differential gain at 800 kHz, -0.07 dB
from VSS and 32.03 dB of PSRR-. The review estimated the open-loop gain at
800 kHz as UGF/0.8 MHz. With the ac bench's UGF of 31.98 MHz at tt after
extraction on the same commit this gives 32.03 dB (the review's 31 dB took
28 MHz). At ss_1v08_hot the UGF of 22.61 MHz gives 29.02 dB, against
28.82 dB from the bench.

To find the path we split VSS in a copy of the schematic of commit b8a3d0c at
tt into the terminals that carry it, rippled each one alone in the psrr
bench's circuit, and summed the responses at OUT. The sum agrees with all of
them rippled together.

.. list-table::
   :header-rows: 1

   * - Terminal rippled alone
     - OUT at 10 Hz
     - OUT at 800 kHz
   * - M6's source
     - 28.77 at 0 deg
     - 1.60 at -29 deg
   * - the mirror load's sources (M3, M4)
     - 27.74 at 180 deg
     - 0.79 at 101 deg
   * - the driver's body (M6, M11)
     - 3.31 at 180 deg
     - 0.20 at 154 deg
   * - the mirror load's body
     - 3.22 at 0 deg
     - 0.10 at -69 deg
   * - M11's source
     - 0.002
     - 0.09 at -179 deg
   * - the body of M8 and M10
     - 0.0001
     - 0.015
   * - all of VSS
     - 0.94 at 0 deg
     - 0.99 at -1 deg

The mirror load carries the ripple to X and Y, so the gate of M6 moves with
its source. With its current fixed by M7, M6 then holds OUT at a fixed
voltage above VSS. With all of VSS rippled, the gate-source voltage of M6
carries -60 dB of the ripple at 10 Hz and -38 dB at 800 kHz. With Cc taken
out of the copy, VSS still reaches OUT at -0.58 dB at 800 kHz, so the path
is the NMOS side's reference to VSS and not Cc, which the review had held
responsible above the dominant pole. The review's comparison with Cc
returned through a cascode has not been run.
