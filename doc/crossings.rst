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
10.6 um units, about 1.53 pF at typical) and its dummies, whose plates are both
on OUT, so the crossings move Cc against the speed of the devices around it.
In the primitives only the capacitor arrays hold cap_cmim.

Corners
-------

The crossings are numbered as in the table below. Crossing 1 and crossing 2
are already corners of the op-amp's locked list, with their matching cap_cmim,
and are new only for the primitives. Crossings 3 and 4 are new for both, but
ff_wcs_1v08_hot, which the first layout missed, is now a corner of the
op-amp's configuration.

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
ones that CI judges. Both add the seven corners of crossings 3 and 4 that
neither configuration holds from ``signoff/crossings.corners.toml``, and
the eight skewed MOS corners (the section The skewed MOS corners below). The
primitives' configuration adds the three of crossings 1 and 2 itself, and
the crossing ff_wcs_1v08_hot, which ``signoff/miller_opamp.toml`` holds as a
corner of its own. signoff refuses a second name over an included one, so
each configuration keeps the included name and the target gives each run a
folder of its own under ``build/signoff/``.

The op-amp's ac, loop and range benches run at all 29 of its corners, and
the primitives' at all 22 of theirs, so each crossing can be read beside the
locked corner with the same MOS corner, supply and temperature. ``--samples 0`` leaves out the
primitives' 40-sample stretch row. The target runs both configurations before
it fails on a miss, so that every figure is printed.

On the first layout (commit 3c2c2ba) the study found one miss: the loop UGF
at ff_wcs_1v08_hot, 19.84 MHz against at least 20 MHz. Trimming Cc only moved
the miss onto the phase margin at ff_1v32_cold, so the op-amp was re-centred
(doc/recentre.rst) and ff_wcs_1v08_hot became a corner of
``signoff/miller_opamp.toml``, where every binding row is judged on every
landing. Every figure below is from one run of ``make crossings`` on commit
20950a1, whose Rz and Cc allow for INN's gate on OUT in the buffer (Attempts
on missed rows, The loop's phase margin in the buffer), on the extracted
netlists, with three runs at a time beside a signoff run (263 s).

The op-amp
----------

The table gives the ac and loop benches' figures at every corner of the run,
with our own rows at VREFN (0.28 V, the ac bench with the input common mode
there). Crossings 1 and 2 and ff_wcs_1v08_hot are corners of the op-amp's
configuration, and each other row of crossings 3 and 4 follows the corner
that it differs from only in cap_cmim.

================  ========  =======  =======  ======  ============  ============  ===========  ==========  =========  ========
Corner            Crossing  gain dB  ugf MHz  pm deg  loop_gain dB  loop_ugf MHz  loop_pm deg  gain_vrefn  ugf_vrefn  pm_vrefn
================  ========  =======  =======  ======  ============  ============  ===========  ==========  =========  ========
tt                          63.21    33.11    67.86   63.24         30.72         64.32        60.82       33.91      68.22
tt_1v08_cold                64.33    42.66    66.56   64.36         38.92         63.04        62.05       44.49      66.14
tt_1v08_hot                 61.02    24.46    68.42   61.05         22.90         64.98        57.31       24.64      69.20
tt_1v32_cold                64.53    42.41    66.20   64.56         38.90         62.68        62.16       43.75      66.16
tt_1v32_hot                 61.22    24.54    68.10   61.26         23.01         64.73        57.40       24.61      68.95
ss_1v08_cold      1         64.54    49.05    66.71   64.55         43.21         64.68        62.17       52.48      63.86
ss_bcs_1v08_cold  3         64.54    50.41    60.38   64.55         44.49         57.96        62.17       53.33      58.29
ss_1v08_hot                 61.30    24.73    72.71   61.32         23.03         69.37        57.39       25.10      73.18
ss_bcs_1v08_hot   3         61.30    26.47    65.03   61.32         24.53         61.57        57.39       26.76      65.59
ss_1v32_cold      1         64.74    43.00    69.52   64.75         39.20         66.32        62.29       44.78      68.96
ss_bcs_1v32_cold  3         64.74    45.36    62.01   64.75         41.23         58.66        62.29       46.85      61.74
ss_1v32_hot                 61.50    24.19    72.20   61.52         22.66         68.93        57.48       24.35      72.92
ss_bcs_1v32_hot   3         61.50    26.04    64.44   61.52         24.27         61.05        57.48       26.13      65.21
ff_1v08_cold                64.12    42.46    62.30   64.16         38.97         58.53        61.87       43.75      62.44
ff_wcs_1v08_cold  4         64.12    39.60    70.22   64.16         36.53         66.55        61.87       41.11      70.22
ff_1v08_hot       2         60.37    24.98    63.75   60.43         23.38         60.25        56.72       25.03      64.68
ff_wcs_1v08_hot   4         60.37    22.98    71.55   60.43         21.64         68.15        56.72       23.08      72.46
ff_1v32_cold                64.32    42.73    61.91   64.37         39.28         58.20        61.99       43.73      62.21
ff_wcs_1v32_cold  4         64.32    39.80    69.87   64.37         36.80         66.24        61.99       41.00      70.04
ff_1v32_hot                 60.56    25.15    63.53   60.63         23.55         60.08        56.80       25.11      64.49
ff_wcs_1v32_hot   4         60.56    23.13    71.33   60.63         21.79         67.99        56.80       23.15      72.28
================  ========  =======  =======  ======  ============  ============  ===========  ==========  =========  ========

Every figure meets its row at every corner and crossing, so no other
crossing joins the configuration. The least loop UGF is still at
ff_wcs_1v08_hot, 21.64 MHz, where cap_cmim at wcs makes Cc largest, and the
least phase margins at VREFN and in the loop are at ss_bcs_1v08_cold, 58.29
and 57.96 deg, where Cc is smallest and the crossover highest. Moving
cap_cmim from bcs to wcs at ff, 125 C, 1.08 V lowers the loop UGF by 7.4 %
(23.38 to 21.64 MHz), and from wcs to bcs at ss, -40 C, 1.08 V it takes
6.3 deg of the phase margin (66.71 to 60.38 deg). The gains do not depend
on cap_cmim and are the same as at the matching corners.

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

The primitives are unchanged by the re-centring and by the change of Rz and
Cc, and the runs on commits ff5ddcc and 20950a1 gave the figures of the
tables below, from the run on commit 3c2c2ba, at every printed digit.

The pair and mirror benches give the same figures, to four digits, at both
supplies and both cap_cmim corners, so for them the crossings add only the MOS
corner and the temperature. The worst pair offset is 0.00131 uV
(pair_p_medium) and the worst mirror ratio error 0.0478 % (mirror_n_large),
both at ff and -40 C, where the locked corner ff_1v32_cold already reads them.
The arrays' errors follow the cap_cmim corner. The wiring's capacitance does
not scale with the corner, so it is a larger share of each group at bcs, where
caparray_medium reads 0.0898 % against 0.0746 % at wcs. Crossings 3 and 4 read
within 0.0001 % of the locked corner with the same cap_cmim corner.

The skewed MOS corners
----------------------

The locked corners move both MOS types together, so a fast PMOS pair over a
slow NMOS load (sf) or the other way round (fs) is seen nowhere else. The
review after the re-centring (shared design review, R2) found the gain at
an input common mode of 0.24 V at sf, 125 C under our own 50 dB, while every
row at 0.4 V was met there. ``signoff/crossings.corners.toml`` therefore
holds sf and fs at 1.08 and 1.32 V, at -40 and 125 C, with cap_cmim typical,
and both configurations of the study run them.

The figures below are from the run of ``make crossings`` on commit 20950a1
that gave the op-amp's table above, after extraction, and its rows at VREFN
and VREFP are those of the span that doc/recentre.rst chooses (0.28 and
0.53 V). The target fails, because cmr_lo is missed at
sf, 125 C, and prints every figure before it does.

The op-amp, at 0.4 V:

============  =======  =======  ======  ============  ============  ===========  ==========  ==========
Corner        gain dB  ugf MHz  pm deg  loop_gain dB  loop_ugf MHz  loop_pm deg  cmr_lo V    cmr_hi V
============  =======  =======  ======  ============  ============  ===========  ==========  ==========
sf_1v08_cold  64.10    44.95    65.79   64.14         40.52         62.64        0.135       0.612
sf_1v08_hot   60.79    25.08    68.58   60.84         23.37         65.19        0.224       0.696
sf_1v32_cold  64.30    43.55    65.85   64.34         39.65         62.50        0.136       0.852
sf_1v32_hot   60.98    25.00    68.22   61.04         23.34         64.87        0.225       0.936
fs_1v08_cold  64.49    41.24    66.91   64.50         37.90         63.21        0.039       0.563
fs_1v08_hot   61.03    23.94    68.28   61.05         22.49         64.81        0.132       0.640
fs_1v32_cold  64.69    41.46    66.42   64.70         38.24         62.80        0.041       0.802
fs_1v32_hot   61.23    24.11    67.98   61.25         22.68         64.59        0.133       0.879
============  =======  =======  ======  ============  ============  ===========  ==========  ==========

The op-amp at the span's ends, VREFN 0.28 V and VREFP 0.53 V:

============  ==========  =========  ========  ==========  =========  ========
Corner        gain_vrefn  ugf_vrefn  pm_vrefn  gain_vrefp  ugf_vrefp  pm_vrefp
============  ==========  =========  ========  ==========  =========  ========
sf_1v08_cold  61.37       47.01      64.94     65.88       42.38      66.87
sf_1v08_hot   54.26       25.02      69.54     62.68       24.49      68.18
sf_1v32_cold  61.48       44.92      65.69     66.23       42.08      65.92
sf_1v32_hot   54.32       24.81      69.27     63.04       24.62      67.61
fs_1v08_cold  62.48       42.96      66.72     65.97       38.26      68.57
fs_1v08_hot   58.22       24.18      69.00     62.42       23.30      68.05
fs_1v32_cold  62.60       42.73      66.52     66.31       40.17      66.24
fs_1v32_hot   58.32       24.24      68.77     62.78       23.74      67.36
============  ==========  =========  ========  ==========  =========  ========

Every locked row of the ac and loop benches is met at the skewed corners,
each with more margin than at the locked corners: the least gain there is
60.79 dB (sf_1v08_hot) against 60.37 dB at ff_1v08_hot, the least loop UGF
22.49 MHz (fs_1v08_hot) against 21.64 MHz, the least phase margin
65.79 deg against 61.91 deg and the least loop phase margin 62.50 deg
against 58.20 deg. The rows at the span's ends are met too; the
gain at VREFN is least at sf, 125 C (54.26 dB against 51.8 dB), which is
why that corner sets VREFN (doc/recentre.rst). The op, offset and yield
benches are not run at the crossings.

Our own cmr_lo is missed at sf, 125 C: 0.2240 V at 1.08 V and 0.2248 V at
1.32 V, against at most 0.2 V. At sf the pair's |Vgs| is least and M6's
Vgs, at which the first-stage output rests, is greatest, so M2 runs out of
source-drain voltage first. Three recorded attempts (doc/attempts.rst, The
input range's low end at the skewed corners) found no design that meets it
and keeps the locked gain row, so it stays open in ``signoff/pending`` as
honwick:crossings:cmr_lo with that figure. cmr_hi's least at the skewed
corners is 0.5631 V (fs_1v08_cold), over the 0.5411 V of ss_1v08_cold that
sets VREFP.

The primitives' rows hold at every skewed corner. The pair and mirror
figures stay within the span of the locked corners except two, which are
far inside their limits: pair_n_small's offset reads 1.99e-05 uV and
pair_p_small's 1.33e-06 uV at fs, 125 C (1.94e-05 and 1.18e-06 uV at most
elsewhere, against 250 uV). The arrays read as at tt, since the skewed
corners take cap_cmim typical.
