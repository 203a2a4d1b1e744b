The op-amp's benches
====================

Every bench here instantiates ``miller_opamp`` with 10 uA drawn from IBIAS and
2 pF on OUT, and signoff runs it on the extracted netlist at the thirteen
corners of ``signoff/miller_opamp.limits.toml`` and at ff_wcs_1v08_hot, a
corner of our own. The figures below are the first layout's, from the
commits that each section names. doc/recentre.rst gives the re-centred
op-amp's figures of the same rows.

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

Step response
-------------

``benches/step.sp`` runs the op-amp as a unity-gain buffer, with OUT tied to
INN, 2 pF on OUT and 10 uA drawn from IBIAS, as in section 6.2 of the
reference report. INP is driven by one piecewise-linear source whose edges
take 0.1 ns, and a single transient of 905 ns carries all five edges:

.. list-table::
   :header-rows: 1

   * - Edge at
     - INP
     - Hold
     - Measured
   * - 5 ns
     - 0.2 V to 0.4 V
     - 300 ns
     - settle_rise_ns
   * - 305 ns
     - 0.4 V to 0.2 V
     - 300 ns
     - settle_fall_ns
   * - 605 ns
     - 0.2 V to 0.1 V
     - 100 ns
     - nothing, it sets up the next edge
   * - 705 ns
     - 0.1 V to 0.6 V
     - 100 ns
     - slew_rise_vpus
   * - 805 ns
     - 0.6 V to 0.1 V
     - 100 ns
     - slew_fall_vpus

The small steps cover the span that the SAR ADC samples. The large steps
are wide enough that the input pair switches over on both edges, and the
slew rate is their slope between the 20 % and 80 % levels, 0.2 V and 0.5 V,
that is 0.3 V over the time between OUT's crossings of the two. The input's
fast edge kicks OUT, and at ss, 125 C the kick reaches past 0.2 V on the
rising edge, so each edge is timed from its last crossing of its first level.

The settling time runs from the start of the input's edge until OUT last
leaves a band of 0.2 mV, 0.1 % of the 0.2 V step, around its final value.
The final value is OUT at the end of the 300 ns hold. OUT must stay inside
the band over the last 100 ns of the hold, or the deck prints no settling
figure, because the level of an output that still rings or drifts is not a
final value. A level that OUT never crosses fails its measure, and the deck
prints no number, which voids the run in signoff.

The transient runs with a maximum step of 0.2 ns and reltol 1e-4, since the
default reltol of 1e-3 allows 0.4 mV at 0.4 V. Finer steps changed little. On
the extracted netlist at tt, a maximum step of 0.05 ns changed the slew rates
by 0.03 % and the settling times by less than 0.01 ns, and on the schematic
at tt, 0.02 ns with reltol 1e-5 changed them by 0.07 % and about 0.001 ns.
These runs were made on the deck just before commit f031953, which differs
only in how the slew levels' crossings are chosen and gives the same figures
at tt.

The bench is ours, so ``tests/bench_opamp.test`` holds it to a stand-in of
its own, ``tests/cases/step_model.sp``. It is a one-pole buffer whose output
current has a separate limit for each direction, with an optional second
pole, a kick of INP's edge onto OUT and a ripple on OUT. The tests
bench_step-1 to 10 check that the bench:

- reads 25 V/us rising with 12 V/us falling, and 12 V/us rising with
  25 V/us falling, each on its own edge to 1 %, with each edge's settling
  time to 1 % of its closed form,
- puts 9.9 V/us and 10.1 V/us on either side of the 10 V/us limit, on either
  edge,
- puts settling times of 99 ns and 101 ns on either side of the 100 ns
  limit, on either edge,
- reads a ringing output (12 % overshoot) where it last leaves the band,
  89.3 ns, not where it first enters it, 18.5 ns,
- reads 20 V/us and 15 V/us through a kick of 0.13 V that crosses the first
  level on both edges,
- prints no settling time for an output with a 5 mV ripple, and no figure at
  all for an output that slews at 0.1 V/us and crosses neither level.

Results
~~~~~~~

The figures come from ``signoff sim signoff/miller_opamp.toml step -j 2`` on
the extracted netlist, and with ``--schematic``, on commit f031953, at all
thirteen corners. The extracted run took 145 s and the schematic run 60 s,
with two corners at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slew rise, V/us
     - Slew fall, V/us
     - Settle rise, ns
     - Settle fall, ns
   * - tt
     - 13.88
     - 13.65
     - 58.71
     - 55.03
   * - tt_1v08_cold
     - 13.29
     - 14.74
     - 50.26
     - 39.41
   * - tt_1v08_hot
     - 14.14
     - 11.43
     - 74.29
     - 83.83
   * - tt_1v32_cold
     - 13.63
     - 14.79
     - 48.97
     - 40.47
   * - tt_1v32_hot
     - 14.34
     - 11.49
     - 73.54
     - 83.10
   * - ss_1v08_cold
     - 12.10
     - 13.68
     - 55.47
     - 38.25
   * - ss_1v08_hot
     - 13.08
     - 10.64
     - 78.81
     - 85.31
   * - ss_1v32_cold
     - 12.42
     - 13.52
     - 53.56
     - 35.99
   * - ss_1v32_hot
     - 13.29
     - 10.65
     - 77.10
     - 85.06
   * - ff_1v08_cold
     - 14.88
     - 16.13
     - 47.62
     - 40.67
   * - ff_1v08_hot
     - 15.09
     - 12.30
     - 74.03
     - 80.59
   * - ff_1v32_cold
     - 15.23
     - 16.27
     - 47.07
     - 40.64
   * - ff_1v32_hot
     - 15.28
     - 12.37
     - 73.43
     - 79.90

.. list-table::
   :header-rows: 1

   * - Row (stretch)
     - Limit
     - Worst on the schematic
     - Worst after extraction
   * - slew_rise
     - at least 10 V/us
     - 13.41 (ss_1v08_cold)
     - 12.10 (ss_1v08_cold)
   * - slew_fall
     - at least 10 V/us
     - 11.08 (ss_1v08_hot)
     - 10.64 (ss_1v08_hot)
   * - settle_rise
     - at most 100 ns
     - 72.39 (ss_1v08_hot)
     - 78.81 (ss_1v08_hot)
   * - settle_fall
     - at most 100 ns
     - 76.90 (tt_1v08_hot)
     - 85.31 (ss_1v08_hot)

All four rows are met at every corner. The falling edge is slowest at 125 C,
where it nears the output's floor. With 0.1 V on INP, OUT stops at about
0.14 V at ss, 125 C, 1.08 V, so the fall slows before it reaches its 20 %
level, and part of what the row reads there is the floor rather than the
slew. Settling is slowest at 125 C as well, where the loop's UGF is lowest.

The slew rates against the hand calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In our polarity M6 pulls OUT down, so the design review (finding 11) gives
SR- = I5/Cc and SR+ = min(I5/Cc, I7/(CL + Cc)). The currents come from an
operating point of the buffer at tt with 0.4 V on INP, on the schematic of
commit f031953, summed over M5's eight fingers and M7's forty: I5 = 19.92 uA
and I7 = 101.48 uA. Cc is nine 8.9 um units at the kit's 1.5 fF/um2 and
40 aF/um, 1082 fF, which an AC run of oa_cc alone at typical confirms.

.. list-table::
   :header-rows: 1

   * - Edge
     - Hand, V/us
     - Schematic at tt, V/us
     - Extracted at tt, V/us
   * - rising, min(I5/Cc, I7/(CL + Cc))
     - min(18.41, 32.93) = 18.41
     - 15.43 (0.84 of hand)
     - 13.88 (0.75 of hand)
   * - falling, I5/Cc
     - 18.41
     - 13.92 (0.76 of hand)
     - 13.65 (0.74 of hand)

Both edges come out at 0.74 to 0.84 of I5/Cc. A factor of two either way
would put them near 0.4 or 1.5. The report's equation 3, which gives the
falling edge to M7 as I7/CL, would put it at 50.7 V/us, 3.7 times what the
bench reads, so the comparison tells the edges apart even though our sizes
give both the same hand figure.

The shortfall comes mostly from the input pair's gate capacitance, which the
hand calculation leaves out. A transient of the bench's large steps on the
same schematic at tt, averaging each current between the 20 % and 80 %
levels, shows where the tail current goes. On the rising edge M5 gives
18.8 uA, of which M1 carries 13.4 uA into the mirror and M2 0.1 uA, while
TAIL follows OUT up at 13.7 V/us. The other 5.3 uA charges about 0.39 pF on
TAIL, which we take to be mostly the gate of M2, since INP holds still. On the falling edge
M5 gives 21.5 uA, M2 carries 17.5 uA into Y and M1 0.2 uA, and 17.4 uA flows
in Cc. TAIL moves by only 28 mV, so most of the missing 3.7 uA leaves TAIL
through M1's gate, which falls with OUT. After extraction, TAIL's 155 fF of
wiring to other nets (doc/opamp_wiring.rst) adds to this, and the rising
edge falls from 15.43 to 13.88 V/us at tt.

Input range and output swing
----------------------------

``benches/range.sp`` holds the op-amp in one circuit for both measurements.
INN sits between two 100 MOhm resistors and is grounded for AC by 1000 uF, as
in the report's large-RC loop:

.. list-table::
   :header-rows: 1

   * - Element
     - From
     - To INN
   * - rhold
     - OUT shifted by V(INP) - 0.4 V (eshift, vshift)
     - 100 MOhm
   * - rstage
     - V(INP) plus vstage (estage, vstage)
     - 100 MOhm
   * - cdc
     - ground
     - 1000 uF

At DC the op-amp settles where INN - INP is its offset, so OUT = 0.4 V -
vstage, plus twice the offset and the gate current's drop. With vstage at 0
the loop holds OUT at 0.4 V whatever the common mode on INP, so the output
stage stays where it is and only the input stage sees the common mode move.
With INP at 0.4 V and vstage swept, the op-amp is an inverting stage of gain
-1 about 0.4 V, and only the output stage moves.

The input range is taken from 0.3 V, the middle of the sampled span,
outwards on each side, in 20 mV steps down to -0.4 V and up to VDD. A DC sweep gives the offset (INN - INP) at every
step. The input pair's gm is read as OUT/INP at 1 MHz, which lies above the
dominant pole and below the UGF, where the response is gm/(2 pi f Cc). Each
of these AC points needs an operating point of its own (0.5 s on the
extracted netlist), so the bench takes gm at every other step, and at the
step between once it has gone too far. An end is where the offset has moved
by 1 mV from its value at 0.3 V or gm has fallen by 10 % from its value at
0.3 V, whichever comes first, interpolated between the last step inside and
the first outside. A side whose sweep ends before either happens prints no
figure.

The output swing is taken from one DC sweep of vstage, 10 mV a step, which
drives OUT from 0.1 V above VDD to 0.1 V below VSS. The stage's gain is
-dV(OUT)/dvstage, and each end is the output level where that gain has fallen
to half its value at 0.4 V. A measure that finds no such level prints no
number, and signoff voids the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Worst, extracted
     - At
     - Worst, schematic
   * - cmr_lo_v
     - cmr_lo, at most 0.2 V
     - 0.2279 V, missed
     - ss_1v32_hot
     - 0.2298 V, missed (at the reference of 0.4 V)
   * - cmr_hi_v
     - cmr_hi, at least 0.4 V
     - 0.5506 V
     - ss_1v08_cold
     - 0.5994 V (at the reference of 0.4 V)
   * - swing_lo_v
     - none
     - 0.0603 V
     - ss_1v32_hot
     - 0.0548 V
   * - swing_hi_v
     - none
     - 1.2965 V, 23.5 mV under VDD
     - ff_1v32_hot
     - 1.2978 V, 22.2 mV under VDD

The extracted figures are from ``signoff sim signoff/miller_opamp.toml range
noise -j 4`` on commit 1214c1c, where the bench takes its reference at 0.3 V.
The schematic's figures and the swing's come from the first form of the
bench, with its reference at 0.4 V, on commit 472e77c (``--schematic``); the
swing does not depend on the reference, and the extracted swing figures of
both runs agree. By corner, on the extracted netlist of commit 1214c1c:

.. list-table::
   :header-rows: 1

   * - Corner
     - cmr_lo_v, V
     - cmr_hi_v, V
     - swing_lo_v, V
     - swing_hi_v, V
   * - tt
     - 0.1530
     - 0.7419
     - 0.0350
     - 1.1959
   * - tt_1v08_cold
     - 0.1154
     - 0.5965
     - 0.0257
     - 1.0765
   * - tt_1v08_hot
     - 0.2238
     - 0.6867
     - 0.0584
     - 1.0654
   * - tt_1v32_cold
     - 0.1167
     - 0.8349
     - 0.0258
     - 1.3165
   * - tt_1v32_hot
     - 0.2250
     - 0.9255
     - 0.0587
     - 1.3047
   * - ss_1v08_cold
     - 0.1181
     - 0.5505
     - 0.0263
     - 1.0765
   * - ss_1v08_hot
     - 0.2267
     - 0.6388
     - 0.0601
     - 1.0707
   * - ss_1v32_cold
     - 0.1194
     - 0.7888
     - 0.0264
     - 1.3165
   * - ss_1v32_hot
     - 0.2279
     - 0.8774
     - 0.0603
     - 1.3103
   * - ff_1v08_cold
     - 0.1156
     - 0.6443
     - 0.0254
     - 1.0769
   * - ff_1v08_hot
     - 0.2255
     - 0.7383
     - 0.0576
     - 1.0575
   * - ff_1v32_cold
     - 0.1168
     - 0.8833
     - 0.0256
     - 1.3170
   * - ff_1v32_hot
     - 0.2265
     - 0.9774
     - 0.0579
     - 1.2965

The input range must cover the span the SAR ADC samples, 0.2 to 0.4 V, at
every corner. The high end is far from it: 0.55 V at ss, -40 C, 1.08 V, where
the review had put the tail's headroom near 0.43 V. The low end misses at all
six 125 C corners, by 24 to 28 mV, so the row cmr_lo stands in
``signoff/pending``. On commit 472e77c, with the reference at 0.4 V, gm set
both ends at every corner. A copy of that bench that reports the two rules
apart, run on the extracted netlists of that commit, puts the offset's 1 mV at 0.06 to 0.10 V at the cold corners and
0.17 to 0.22 V at the hot ones (0.05 V at tt), against gm's 0.12 V and
0.23 V. At the tt and ff hot corners the offset alone would miss the row as
well, at 0.21 and 0.22 V.

At ss, 125 C, 1.32 V, in an operating point of the bench's loop on the
schematic, the load holds the pair's drains at its Vgs, 0.42 V, while the
pair's source sits only 0.31 to 0.32 V above its gates, so the pair runs out
of source-drain voltage as the input falls. At an input of 0.23 V a finger of
M2 has 0.124 V from source to drain against a saturation voltage of 0.145 V.
Its own gm there is only 1.5 % below its value at 0.4 V, but its drain
conductance is eleven times larger, and OUT/INP is 9.7 % down at the bench's
1 MHz and 9.5 % at 10 MHz. The bench reads that transconductance of the
first stage, not the device's gm.

The output swing reaches within 61 mV of VSS and 24 mV of VDD. The stage's
gain halves only where the op-amp's own gain has fallen to about 2, so these
figures mark where the output clips. The op-amp's own gain, -dV(OUT)/dV(INN)
from the same sweep, halves much earlier. A copy of the bench's swing sweep
on the extracted netlists of the run above puts that at 0.183 V and 1.017 V
of OUT at tt, and at 0.227 to 0.233 V of OUT at the four 125 C corners where
we read it (tt_1v08_hot, ss_1v08_hot, ss_1v32_hot, ff_1v08_hot). In a buffer
at 0.2 V and 125 C both stages are past these points: the output stage has
lost more than half the gain it has at 0.4 V, and the input pair more than
10 % of its gm.

A range run takes 14 to 34 s a corner on the extracted netlist and 6 to 12 s
on the schematic, most of it in the AC points of the input range, and a noise
run 1 to 5 s. At ``-j 2`` the thirteen corners of both benches took 173 s on
the extracted netlists and 64 s on the schematic.

``tests/bench_opamp.test`` holds the bench to a stand-in
(``tests/cases/range_model.sp``): the two-pole model with a gm that falls by
10 % every 10 mV past set knees, an offset that grows by 1 mV every 10 mV past
others, an output that clips at set levels, and its only noise from a
resistor in series with INP. gm and the offset read 0.190 V and 0.210 V for
low ends put at 0.19 and 0.21 V, and 0.410 V for high ends at 0.41 V. Each
end is the nearer of the two rules, a range beyond both sweeps prints no end,
and an output clipped at 0.1 and 1.1 V reads 0.10 and 1.10 V, while one that
never clips prints no swing. With its reference at 0.4 V the bench could
never read a high end below 0.4 V: the two cases of a high end just below it,
bench_range-7 and bench_range-8, failed, reading 0.405 V and 0.41 V. The
reference moved to 0.3 V, and both cases now read under 0.4 V and pass.

Noise
-----

``benches/noise.sp`` runs ngspice's noise analysis on the unity-gain buffer,
with INP on 0.4 V and OUT on 2 pF, and refers the noise at OUT to the source
on INP. In the buffer the noise gain is the signal gain, so that is the
op-amp's own input noise. The integral runs over 1 Hz to 10 MHz at 20 points a
decade, and the two spot densities come from single-point runs at 1 kHz and
1 MHz, since ngspice's meas does not read a noise analysis.

signoff runs a bench only where a row reads one of its figures, so the noise
bench, and the swing of the range bench, have stretch rows of our own in
``signoff/miller_opamp.toml``. noise_int is at most 113 uV rms, half the
quantisation noise of the 8-bit ADC on its 0.2 V span (0.2 V / 256 / sqrt(12)
= 226 uV). swing_lo is at most 0.2 V and swing_hi at least 0.4 V, the span the
buffer must carry. They gate nothing, and the spot densities appear only in
the bench's logs.

.. list-table::
   :header-rows: 1

   * - Corner
     - noise_1k_nv, nV/sqrt(Hz)
     - noise_1m_nv, nV/sqrt(Hz)
     - noise_int_uv, uV rms
   * - tt
     - 137.84
     - 15.11
     - 49.84
   * - tt_1v08_cold
     - 117.63
     - 12.08
     - 39.79
   * - tt_1v08_hot
     - 161.84
     - 19.74
     - 65.61
   * - tt_1v32_cold
     - 117.40
     - 11.98
     - 39.43
   * - tt_1v32_hot
     - 161.62
     - 19.64
     - 65.24
   * - ss_1v08_cold
     - 121.21
     - 12.18
     - 40.30
   * - ss_1v08_hot
     - 167.06
     - 19.89
     - 66.55
   * - ss_1v32_cold
     - 120.94
     - 12.05
     - 39.84
   * - ss_1v32_hot
     - 166.79
     - 19.77
     - 66.11
   * - ff_1v08_cold
     - 114.00
     - 11.98
     - 39.29
   * - ff_1v08_hot
     - 156.61
     - 19.60
     - 64.75
   * - ff_1v32_cold
     - 113.81
     - 11.89
     - 38.99
   * - ff_1v32_hot
     - 156.41
     - 19.51
     - 64.43

These are the extracted figures of the run above, on commit 472e77c. The worst
corner is ss, 125 C, 1.08 V for all three: 167.06 nV/sqrt(Hz) at 1 kHz,
19.89 nV/sqrt(Hz) at 1 MHz and 66.55 uV rms. The schematic reads within 0.7 %
of them (167.02, 19.85 and 66.14 at the same corner). There are no rows on
noise.

At 1 kHz flicker noise dominates, and at 1 MHz the thermal noise of the pair
and its mirror. We compare the 1 MHz figure at tt with the pair's
thermal noise, 8kT gamma/(3 gm1) a device and twice that for the pair, and the
mirror's, 8kT gamma/(3 gm3) a device referred to the input by (gm3/gm1)^2::

    v^2 = 2 (8kT/3) (gamma1 + gamma3 gm3/gm1) / gm1

The small-signal values come from an ngspice operating point of the noise
bench's buffer on the schematic at tt, 27 C, 1.2 V (commit 472e77c), read
from the model's outputs for one finger of M2 and of M4 (gm, ids, sid, sfl and
fknee of ``n.xdut.xpair.xm2_1.nsg13_lv_pmos`` and
``n.xdut.xload.xm2_1.nsg13_lv_nmos``):

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Current a finger
     - gm a finger
     - gm of the side
     - Flicker corner
   * - M1, M2 (pair)
     - 24
     - 0.415 uA
     - 10.31 uS (gm/Id 24.8)
     - gm1 = 247.5 uS
     - 48 kHz
   * - M3, M4 (mirror)
     - 4
     - 2.49 uA
     - 25.66 uS (gm/Id 10.3)
     - gm3 = 102.6 uS
     - 253 kHz

With kT at 300.15 K and gm3/gm1 = 0.415:

.. list-table::
   :header-rows: 1

   * - Estimate at 1 MHz, tt
     - nV/sqrt(Hz)
   * - gamma = 1 for both, as for long channels
     - 11.24
   * - gamma1 = 1.85, the kit's thermal-noise factor FNTO of the lv PMOS, and gamma3 = 1
     - 14.22
   * - the model's own drain noise sid of each finger
     - 14.42
   * - the same with the model's flicker noise sfl/f at 1 MHz added
     - 15.06
   * - ``benches/noise.sp``, schematic
     - 15.07
   * - ``benches/noise.sp``, extracted
     - 15.11

The kit's lv PMOS carries FNTO = 1.85, and the model's sid of a pair finger is
1.85 times 8kT gm/3, so the long-channel gamma comes out 21 % under the
estimate with the kit's factor. That estimate is 5.6 % under the bench. The
model gives the mirror's fingers a gamma of 1.15, and the flicker noise still
counts at 1 MHz, since the mirror's flicker corner lies at 253 kHz. With both,
the estimate meets the bench to 0.1 %. The pair gives 80 % of the thermal
noise power and the mirror 20 %. The noise of the second stage does not show
at 1 MHz, where Cc refers it to the input through 2 pi f Cc/gm1, about 0.03.

The same operating point accounts for the 1 kHz figure. The flicker noise
there, from sfl/f, comes 58 % from the mirror and 42 % from the pair, and the
sum with the thermal noise is 137.8 nV/sqrt(Hz), against the bench's 137.82 on
the schematic.

``tests/bench_opamp.test`` holds the bench to the stand-in with 10 kOhm in
series with INP, which reads sqrt(4kTR) = 12.87 nV/sqrt(Hz) at both spot
frequencies and 40.71 uV over 1 Hz to 10 MHz, and with 40 kOhm, which reads
twice the density.
