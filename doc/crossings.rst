Corner crossings
================

The locked corners take cap_cmim at wcs with ss MOS and at bcs with ff MOS,
and the primitives' list takes ss only at 125 C and 1.08 V and ff only at
-40 C and 1.32 V. The specification's ranges allow the other combinations
too, so before the corners count as closed we run the shortest benches of
each block once at the crossings. These are the op-amp's ac and loop benches
on its extracted netlist, and the primitives' own pair, mirror and caparray
benches on theirs.

The kit's ``cornerCAP.lib`` scales cap_cmim's area capacitance by 0.9 at bcs
and by 1.1 at wcs. In the op-amp the cap_cmim units are Cc (oa_cc, nine
8.9 um units, about 1.08 pF at typical) and its dummies, whose plates are both
on OUT, so the crossings move Cc against the speed of the devices around it.
In the primitives only the capacitor arrays hold cap_cmim.

Corners
-------

The crossings are numbered as in the table below. Crossing 1 and crossing 2
are already corners of the op-amp's locked list, with their matching cap_cmim,
and are new only for the primitives. Crossings 3 and 4 are new for both.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corners
     - Why it is run
   * - 1, slow MOS and cold
     - ss_1v08_cold, ss_1v32_cold, cap_cmim at wcs
     - the slowest devices with their highest thresholds. The primitives
       otherwise see ss only when hot, so we take both supplies.
   * - 2, fast MOS, hot, 1.08 V
     - ff_1v08_hot, cap_cmim at bcs
     - the fast devices at their lowest mobility and the lower supply. The
       primitives otherwise see ff only at -40 C and 1.32 V.
   * - 3, cap_cmim at bcs against ss MOS
     - ss_bcs_1v08_cold, ss_bcs_1v08_hot, ss_bcs_1v32_cold, ss_bcs_1v32_hot
     - the smallest Cc with the slowest second stage, which moves the
       op-amp's crossover up towards its second pole and takes phase margin
   * - 4, cap_cmim at wcs against ff MOS
     - ff_wcs_1v08_cold, ff_wcs_1v08_hot, ff_wcs_1v32_cold, ff_wcs_1v32_hot
     - the largest Cc, which lowers the crossover, with the fast devices that
       are at their weakest when hot

``make crossings`` runs the study, and CI does not. It calls ``signoff sim``
on two configurations of our own. ``signoff/crossings_opamp.toml`` includes
``signoff/miller_opamp.toml`` and ``signoff/crossings_primitives.toml``
includes ``signoff/primitives.toml``, so the cells, benches and extraction
settings are the ones that are signed off, and the rows and limits are the
locked ones. Both add the eight corners of crossings 3 and 4 from
``signoff/crossings.corners.toml``, and the primitives' configuration adds
the three of crossings 1 and 2 itself. signoff refuses a second name over an
included one, so each configuration keeps the included name and the target
gives each run a folder of its own under ``build/signoff/``.

The op-amp's benches run at all 21 of its corners, and the primitives' at all
14 of theirs, so each crossing can be read beside the locked corner with the
same MOS corner, supply and temperature. ``--samples 0`` leaves out the
primitives' 40-sample stretch row. The target runs both configurations before
it fails on a miss, so that every figure is printed.

Every figure below is from one run of ``make crossings`` on commit 3c2c2ba,
on the extracted netlists, which took 45 s with ``-j 3``. A second run on
commit a373ad9 gave the primitives' figures unchanged and the op-amp's within
5 parts per million, which moves only the pm of ss_bcs_1v32_hot, to 59.65 deg
at two decimals.

The op-amp
----------

The table gives the six figures of the ac and loop benches at every corner of
the run. Crossings 1 and 2 are locked corners of the op-amp, and each row of
crossings 3 and 4 follows the locked corner that it differs from only in
cap_cmim.

================  ========  =======  =======  ======  ============  ============  ===========
Corner            Crossing  gain dB  ugf MHz  pm deg  loop_gain dB  loop_ugf MHz  loop_pm deg
================  ========  =======  =======  ======  ============  ============  ===========
tt                          63.29    31.97    63.70   63.31         28.55         66.97
tt_1v08_cold                64.55    41.34    62.94   64.56         36.16         67.08
tt_1v08_hot                 60.71    23.39    63.71   60.74         21.15         66.53
tt_1v32_cold                64.81    41.35    62.17   64.83         36.34         66.15
tt_1v32_hot                 60.97    23.58    63.27   61.00         21.34         66.12
ss_1v08_cold      1         64.77    44.15    67.08   64.78         37.48         73.20
ss_bcs_1v08_cold  3         64.77    47.46    58.19   64.78         40.48         64.01
ss_1v08_hot                 61.00    22.61    68.98   61.01         20.40         71.93
ss_bcs_1v08_hot   3         61.00    25.27    60.39   61.01         22.68         63.53
ss_1v32_cold      1         65.03    40.97    66.97   65.04         35.69         71.53
ss_bcs_1v32_cold  3         65.03    44.86    57.85   65.04         39.06         62.39
ss_1v32_hot                 61.25    22.61    68.18   61.27         20.45         71.09
ss_bcs_1v32_hot   3         61.25    25.31    59.64   61.27         22.77         62.74
ff_1v08_cold                64.31    42.20    57.32   64.34         37.21         60.93
ff_wcs_1v08_cold  4         64.31    37.92    66.36   64.34         33.58         69.80
ff_1v08_hot       2         60.15    24.57    58.40   60.21         22.22         61.17
ff_wcs_1v08_hot   4         60.15    21.80    66.65   60.21         19.84 (miss)  69.20
ff_1v32_cold                64.57    42.65    56.72   64.61         37.64         60.34
ff_wcs_1v32_cold  4         64.57    38.30    65.75   64.61         33.96         69.20
ff_1v32_hot                 60.40    24.81    58.09   60.47         22.43         60.90
ff_wcs_1v32_hot   4         60.40    22.02    66.36   60.47         20.04         68.94
================  ========  =======  =======  ======  ============  ============  ===========

One figure misses. At ff_wcs_1v08_hot the loop gain crosses unity at
19.84 MHz, under the loop_ugf row's 20 MHz. With cap_cmim at bcs, at the
locked corner ff_1v08_hot, it crosses at 22.22 MHz. Moving cap_cmim from bcs
to wcs lowers loop_ugf by 10.7 % and the open-loop ugf by 11.3 % (24.57 to
21.80 MHz), while both phase margins rise by about 8 deg. ff_wcs_1v32_hot
reads 20.04 MHz, just inside the row. Among the locked corners the least
loop_ugf is 20.40 MHz, at ss_1v08_hot.

Crossing 3 costs phase margin as expected, down to 57.85 deg (pm) and 62.39
deg (loop_pm) at ss_bcs_1v32_cold. Both stay above the least locked figures,
56.72 and 60.34 deg at ff_1v32_cold. The gains do not depend on cap_cmim and
are the same as at the matching locked corners.

We tried to mend it by trimming Cc, which raises the UGF everywhere and
takes phase margin at the cold fast corners. Each try is ``signoff sim
signoff/crossings_opamp.toml ac loop`` on the extracted netlist at all 21
corners, on commit 57063a4 with only Cc's unit changed in
``blocks/miller_opamp/sizes.tcl``.

.. list-table::
   :header-rows: 1

   * - Cc's unit
     - loop_ugf at ff_wcs_1v08_hot
     - pm at ff_1v32_cold
     - loop_pm at ff_1v32_cold
   * - 8.9 um (the design)
     - 19.84 MHz
     - 56.72 deg
     - 60.34 deg
   * - 8.8 um
     - 20.12 MHz
     - 55.68 deg
     - 59.31 deg
   * - 8.75 um
     - 20.26 MHz
     - 55.17 deg
     - 58.77 deg

A unit of 8.8 um meets the crossing by 0.12 MHz but leaves 0.68 deg of phase
margin at ff_1v32_cold, a locked corner, and 8.75 um leaves 0.17 deg. Cc alone
only moves the miss from the crossing onto the locked corners' phase margin,
since the UGF at 125 C and the phase margin at -40 C pull it in opposite
directions, as doc/attempts.rst describes for the layout. Mending it for good
takes more second-stage current (gm6) or a smaller first-stage node, and the
supply current has 8 uA left under its row. We keep Cc at 8.9 um, so
ff_wcs_1v08_hot is not a corner of ``signoff/miller_opamp.toml``, where it
would fail loop_ugf in CI, and honwick:crossings stays open in
``signoff/pending`` with this figure and reason.

The primitives
--------------

Every row holds at every crossing. The pairs' offsets are in uV and the
mirrors' and arrays' ratio errors in percent, each the figure of the row with
the cell's name.

================  ========  ============  =============  ============  ============  =============  ============
Corner            Crossing  pair_n_small  pair_n_medium  pair_n_large  pair_p_small  pair_p_medium  pair_p_large
================  ========  ============  =============  ============  ============  =============  ============
tt                          1.52e-05      0.000962       0.000101      3.94e-07      0.00128        0.000595
ss_1v08_cold      1         1.22e-05      0.000955       0.0001        4.53e-12      0.0013         0.000681
ss_1v32_cold      1         1.22e-05      0.000955       0.0001        4.53e-12      0.0013         0.000681
ss_1v08_hot                 1.84e-05      0.000977       0.000102      1.18e-06      0.00126        0.00049
ss_bcs_1v08_cold  3         1.22e-05      0.000955       0.0001        4.53e-12      0.0013         0.000681
ss_bcs_1v08_hot   3         1.84e-05      0.000977       0.000102      1.18e-06      0.00126        0.00049
ss_bcs_1v32_cold  3         1.22e-05      0.000955       0.0001        4.53e-12      0.0013         0.000681
ss_bcs_1v32_hot   3         1.84e-05      0.000977       0.000102      1.18e-06      0.00126        0.00049
ff_1v08_hot       2         1.94e-05      0.000974       0.000101      1.07e-06      0.00128        0.000515
ff_1v32_cold                1.34e-05      0.000952       9.94e-05      3.41e-07      0.00131        0.000693
ff_wcs_1v08_cold  4         1.34e-05      0.000952       9.94e-05      3.41e-07      0.00131        0.000693
ff_wcs_1v08_hot   4         1.94e-05      0.000974       0.000101      1.07e-06      0.00128        0.000515
ff_wcs_1v32_cold  4         1.34e-05      0.000952       9.94e-05      3.41e-07      0.00131        0.000693
ff_wcs_1v32_hot   4         1.94e-05      0.000974       0.000101      1.07e-06      0.00128        0.000515
================  ========  ============  =============  ============  ============  =============  ============

================  ========  ==============  ===============  ==============  ==============  ===============  ==============
Corner            Crossing  mirror_n_small  mirror_n_medium  mirror_n_large  mirror_p_small  mirror_p_medium  mirror_p_large
================  ========  ==============  ===============  ==============  ==============  ===============  ==============
tt                          5.22e-05        0.0323           0.0386          0.000154        0.0223           0.0237
ss_1v08_cold      1         2.07e-05        0.0394           0.0456          5.93e-05        0.0256           0.0253
ss_1v32_cold      1         2.07e-05        0.0394           0.0456          5.93e-05        0.0256           0.0253
ss_1v08_hot                 2.53e-05        0.0243           0.0293          8.24e-05        0.0188           0.0193
ss_bcs_1v08_cold  3         2.07e-05        0.0394           0.0456          5.93e-05        0.0256           0.0253
ss_bcs_1v08_hot   3         2.53e-05        0.0243           0.0293          8.24e-05        0.0188           0.0193
ss_bcs_1v32_cold  3         2.07e-05        0.0394           0.0456          5.93e-05        0.0256           0.0253
ss_bcs_1v32_hot   3         2.53e-05        0.0243           0.0293          8.24e-05        0.0188           0.0193
ff_1v08_hot       2         0.000179        0.0243           0.032           0.00046         0.0186           0.025
ff_1v32_cold                9.44e-05        0.04             0.0478          0.000204        0.0256           0.0276
ff_wcs_1v08_cold  4         9.44e-05        0.04             0.0478          0.000204        0.0256           0.0276
ff_wcs_1v08_hot   4         0.000179        0.0243           0.032           0.00046         0.0186           0.025
ff_wcs_1v32_cold  4         9.44e-05        0.04             0.0478          0.000204        0.0256           0.0276
ff_wcs_1v32_hot   4         0.000179        0.0243           0.032           0.00046         0.0186           0.025
================  ========  ==============  ===============  ==============  ==============  ===============  ==============

================  ========  ==============  ===============  ==============
Corner            Crossing  caparray_small  caparray_medium  caparray_large
================  ========  ==============  ===============  ==============
tt                          0               0.0815           0.0456
ss_1v08_cold      1         0               0.0746           0.0417
ss_1v32_cold      1         0               0.0746           0.0417
ss_1v08_hot                 0               0.0746           0.0417
ss_bcs_1v08_cold  3         0               0.0898           0.0503
ss_bcs_1v08_hot   3         0               0.0898           0.0502
ss_bcs_1v32_cold  3         0               0.0898           0.0503
ss_bcs_1v32_hot   3         0               0.0898           0.0502
ff_1v08_hot       2         0               0.0898           0.0502
ff_1v32_cold                0               0.0898           0.0503
ff_wcs_1v08_cold  4         0               0.0746           0.0417
ff_wcs_1v08_hot   4         0               0.0746           0.0417
ff_wcs_1v32_cold  4         0               0.0746           0.0417
ff_wcs_1v32_hot   4         0               0.0746           0.0417
================  ========  ==============  ===============  ==============

The pair and mirror benches give the same figures, to four digits, at both
supplies and both cap_cmim corners, so for them the crossings add only the MOS
corner and the temperature. The worst pair offset is 0.00131 uV
(pair_p_medium) and the worst mirror ratio error 0.0478 % (mirror_n_large),
both at ff and -40 C, where the locked corner ff_1v32_cold already reads them.
The arrays' errors follow the cap_cmim corner. The wiring's capacitance does
not scale with the corner, so it is a larger share of each group at bcs, where
caparray_medium reads 0.0898 % against 0.0746 % at wcs. Crossings 3 and 4 read
within 0.0001 % of the locked corner with the same cap_cmim corner.
