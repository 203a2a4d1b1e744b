The op-amp's benches
====================

Every bench here instantiates ``miller_opamp`` with 10 uA drawn from IBIAS and
2 pF on OUT, and signoff runs it on the extracted netlist at the thirteen
corners of ``signoff/miller_opamp.limits.toml``.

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

The input range is taken from 0.4 V outwards on each side, in 20 mV steps
down to -0.4 V and up to VDD. A DC sweep gives the offset (INN - INP) at every
step. The input pair's gm is read as OUT/INP at 1 MHz, which lies above the
dominant pole and below the UGF, where the response is gm/(2 pi f Cc). Each
of these AC points needs an operating point of its own (0.5 s on the
extracted netlist), so the bench takes gm at every other step, and at the
step between once it has gone too far. An end is where the offset has moved
by 1 mV from its value at 0.4 V or gm has fallen by 10 % from its value at
0.4 V, whichever comes first, interpolated between the last step inside and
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
     - 0.2323 V, missed
     - ss_1v32_hot
     - 0.2298 V, missed
   * - cmr_hi_v
     - cmr_hi, at least 0.4 V
     - 0.5998 V
     - ss_1v08_cold
     - 0.5994 V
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

The figures are from ``signoff sim signoff/miller_opamp.toml range noise -j
2`` on commit 472e77c, and the same with ``--schematic``. By corner, on the
extracted netlist:

.. list-table::
   :header-rows: 1

   * - Corner
     - cmr_lo_v, V
     - cmr_hi_v, V
     - swing_lo_v, V
     - swing_hi_v, V
   * - tt
     - 0.1541
     - 0.7865
     - 0.0350
     - 1.1959
   * - tt_1v08_cold
     - 0.1155
     - 0.6402
     - 0.0257
     - 1.0765
   * - tt_1v08_hot
     - 0.2277
     - 0.7263
     - 0.0584
     - 1.0654
   * - tt_1v32_cold
     - 0.1178
     - 0.8811
     - 0.0258
     - 1.3165
   * - tt_1v32_hot
     - 0.2295
     - 0.9665
     - 0.0587
     - 1.3047
   * - ss_1v08_cold
     - 0.1179
     - 0.5998
     - 0.0263
     - 1.0765
   * - ss_1v08_hot
     - 0.2302
     - 0.6810
     - 0.0601
     - 1.0707
   * - ss_1v32_cold
     - 0.1207
     - 0.8172
     - 0.0264
     - 1.3165
   * - ss_1v32_hot
     - 0.2323
     - 0.9213
     - 0.0603
     - 1.3103
   * - ff_1v08_cold
     - 0.1161
     - 0.6881
     - 0.0254
     - 1.0769
   * - ff_1v08_hot
     - 0.2296
     - 0.7789
     - 0.0576
     - 1.0575
   * - ff_1v32_cold
     - 0.1180
     - 0.9290
     - 0.0256
     - 1.3170
   * - ff_1v32_hot
     - 0.2311
     - 1.0194
     - 0.0579
     - 1.2965

The input range must cover the span the SAR ADC samples, 0.2 to 0.4 V, at
every corner. The high end is far from it: 0.60 V at ss, -40 C, 1.08 V, where
the review had put the tail's headroom near 0.43 V. The low end misses at all
six 125 C corners, by 28 to 32 mV, so the row cmr_lo stands in
``signoff/pending``. It is gm that sets both ends at every corner. A copy of
the bench that reports the two rules apart, run on the same extracted
netlists, puts the offset's 1 mV at 0.06 to 0.10 V at the cold corners and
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
never clips prints no swing. The two cases of a high end just below 0.4 V,
bench_range-7 and bench_range-8, fail. The bench takes its reference at
0.4 V, so a gm that falls before 0.4 V reads 0.405 V, and an offset that
moves before 0.4 V reads 0.41 V (with a low end of 0.39 V, which the cmr_lo
row does catch). The cmr_hi row can therefore never read below 0.4 V.

Noise
-----

``benches/noise.sp`` runs ngspice's noise analysis on the unity-gain buffer,
with INP on 0.4 V and OUT on 2 pF, and refers the noise at OUT to the source
on INP. In the buffer the noise gain is the signal gain, so that is the
op-amp's own input noise. The integral runs over 1 Hz to 10 MHz at 20 points a
decade, and the two spot densities come from single-point runs at 1 kHz and
1 MHz, since ngspice's meas does not read a noise analysis.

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
