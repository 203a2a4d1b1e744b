The op-amp's 200-sample Monte Carlo
===================================

The specification judges mismatch on 40 fixed-seed samples. ``make mc200``
runs five times as many on the extracted op-amp, to see how far the worst
sample moves. It is not part of CI. The target makes three runs of ``signoff
sim`` and reads their output with two scripts of our own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Samples
     - Folder
     - Read by
   * - yield
     - ss_1v08_cold, ss_1v08_hot
     - 200 each
     - ``build/mc200/yield``
     - ``sizing/yield.tcl``
   * - offset
     - tt
     - 200
     - ``build/mc200/offset``
     - ``sizing/offset.tcl``

signoff sim extracts the layout itself, so the target only needs ``make
opamp``. The samples are signoff's fixed seeds 1 to 200, so samples 1 to 40
are the 40 that the yield_lv and offset rows judge. ``MC200_JOBS`` sets how
many runs signoff makes at once (3 unless given).

The yield counter
-----------------

``sizing/yield.tcl`` counts, at each corner, the samples whose gain_db,
ugf_mhz and pm_deg each meet the row gain, ugf or pm, and prints the count,
the share, and the worst sample of each figure with its value. signoff's
``spec/values.csv`` holds only each row's statistic (for yield_lv, the mean
of the bench's pass figure), so the counter reads the samples' own figures
from the run folders, ``spec/yield/CORNER_sample_N/run.log``, where the bench
echoes ``gain_db = 64.7631`` and so on. It then reads yield_lv from
values.csv and fails unless signoff's mean over the same number of samples
gives the same count.

The three limits and the figures' names come from the rows in
``signoff/miller_opamp.limits.toml``. tcllib has no TOML reader, so a small
helper, ``sizing/spec_limits.py``, reads the rows with Python's tomllib and
hands them over as JSON. We chose this over a copy of the limits in Tcl,
because the locked file is then the only place they are written, and
``--limits FILE`` points the counter at another file. The helper refuses a
row with a max, as the counter judges lower limits only.

A sample passes when every figure is at least its limit, so a figure on the
limit passes, as in ``benches/yield.sp``. The worst sample of a figure is the
one with the least value. Samples are taken in number order, and a tie keeps
the lower number. The counter fails, rather than counting, on a run whose log
lacks a figure, prints it twice or prints something that is no plain decimal
number (nan included), on a missing run (the samples of a corner must be
numbered 1 to N), and on a values.csv that is missing, garbled or without
yield_lv at a counted corner.

``tclsh sizing/yield.tcl list FILE`` counts a list of samples instead, in CSV
with a header that names corner, sample and the three figures. The tests use
it for the toy list in ``tests/cases/yield/toy.csv``, whose count of 5 of 8 at
ss_1v08_cold and 4 of 4 at ss_1v08_hot was made by reading each record. At
ss_1v08_cold it holds one sample just past each limit (59.99 dB, 19.99 MHz,
54.99 deg), one just inside each (60.01 dB, 20.01 MHz, 55.01 deg) and one on
all three. Each worst at ss_1v08_cold follows a better sample and each at
ss_1v08_hot comes first, and the list is also counted in reverse order. A
list with a sample missing a figure, a garbled line, a short line, a missing
column or a sample twice must fail, and each does (``tests/yield.test``).

``sizing/offset.tcl`` takes the offset from values.csv. For a row with
statistic 3sigma signoff writes two values at a corner, the mean less and
plus 3 sigma, with sigma taken over n - 1. Their midpoint is the mean and half
their span is 3 sigma. It fails unless there are exactly two, over the same
sample count and unit.

The counter against signoff's own figure
----------------------------------------

On commit 69d520e we ran ``signoff sim signoff/miller_opamp.toml yield
--corner ss_1v08_cold --samples 40 -j 3`` on the extracted netlist. signoff
printed ``row yield_lv, met: 1 (at least 0.95) at ss_1v08_cold, mean of 40
samples``, and the counter found 40 of 40. Its worst samples equal the least
values of the ranges that signoff printed for the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Counter's worst
     - signoff's least
   * - gain_db
     - 64.7388 dB, sample 25
     - 64.739
   * - ugf_mhz
     - 41.0458 MHz, sample 19
     - 41.046
   * - pm_deg
     - 63.2583 deg, sample 36
     - 63.258

The run's values.csv, its 40 logs and signoff's printed lines are kept in
``tests/fixtures/yield_ss_1v08_cold``, and tests yield-23 and yield-24 repeat
this comparison.

The figures of 200 samples
--------------------------

``make mc200 MC200_JOBS=6`` ran on the op-amp of commit 20950a1 in 212 s,
with six runs at a time on the build machine's eight cores. Every sample passed at both corners, and signoff's yield_lv agreed
with the count at both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Passed
     - Worst gain
     - Worst UGF
     - Worst phase margin
   * - ss_1v08_cold
     - 200 of 200
     - 64.5214 dB, sample 175
     - 44.5810 MHz, sample 101
     - 59.6234 deg, sample 45
   * - ss_1v08_hot
     - 200 of 200
     - 61.2901 dB, sample 183
     - 23.6155 MHz, sample 101
     - 72.4153 deg, sample 96

Sample 101 gives the least UGF at both corners. The gain at ss_1v08_hot is
the figure nearest its limit, 1.29 dB above it at the worst sample, against
a sigma over the samples of 0.004 dB. The UGF at ss_1v08_hot has a sigma of
0.47 MHz and its worst sample is 3.6 MHz above the row. The phase margin at
ss_1v08_cold spreads most, with a sigma of 1.36 deg, since there M8's gate
sits least above its threshold and mismatch between M6 and M11 moves Rz;
its worst sample is 4.6 deg above the row, where the re-centred op-amp of
commit ff5ddcc, with its smaller Rz, gave 63.31 deg.

The offset at tt over the 200 samples has a mean of 0.332 mV and 3 sigma of
1.407 mV, so the mean less and plus 3 sigma are -1.075 and 1.739 mV.
signoff printed the same two values and a sigma of 0.469 mV for the run.
The mismatch is drawn afresh for each extracted netlist, and on commit
ff5ddcc the same target gave -0.887 and 1.686 mV, 3 sigma being 1.286 mV.
The 3 sigma is about half the first layout's 2.578 mV, since the mirror
load's mismatch, the largest share, fell with its area
(doc/opamp_faults.rst).

On the first layout (commit 4aa1fb2, 378 s on six shared cores) every
sample passed as well. Its worst gain was 60.97 dB and its worst UGF
21.74 MHz at ss_1v08_hot, and its worst phase margin 61.97 deg at
ss_1v08_cold.

Note that signoff extracts the layout again for each run, and the
extraction's resistor network comes out with other node names each time. On
the first layout, samples 1 to 40 of ss_1v08_cold in the 200-sample run
differed from the 40-sample run above by up to 0.0002 in the last printed
digit.
