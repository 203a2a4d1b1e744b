Re-centring the op-amp
======================

The first layout (commit fffe842) met every binding row after extraction at
its thirteen corners, but with 0.15 dB of gain, 0.40 MHz of loop UGF and
1.72 deg of phase margin to spare. It missed the loop UGF at the crossing of
fast MOS with cap_cmim at wcs (ff_wcs_1v08_hot, 19.84 MHz) and our own
cmr_lo at every 125 C corner (0.224 to 0.228 V against at most 0.2 V). The
re-centred op-amp keeps the circuit, the primitives and the floorplan, and
changes five of its six instances.

.. list-table::
   :header-rows: 1

   * - Instance
     - First layout
     - Re-centred
   * - oa_sources (M9, M5, M7, M12)
     - W 3 um, L 1.5 um, 1:2:10:1, so 10, 20, 100 and 10 uA
     - W 4 um, L 2 um, 1:3:9:1, so 10, 30, 90 and 10 uA
   * - oa_load (M3, M4)
     - W 1 um, L 2 um
     - W 3.5 um, L 4 um
   * - oa_driver (M6, M11)
     - W 1 um, L 1 um, 13:1
     - W 1.15 um, L 1 um, 13:1
   * - oa_zero (M8, M10)
     - W 1 um, L 1 um, 5:4
     - W 1 um, L 1 um, 3:2
   * - oa_cc
     - nine 8.9 um units, about 1.08 pF
     - nine 10.1 um units, about 1.39 pF
   * - oa_pair (M1, M2)
     - W 5.5 um, L 1 um, 24 fingers a side
     - unchanged

The supply current falls a little, from 142.1 to 141.6 uA at its worst
corner, since the 10 uA that M5 gains come from M7. The cell grows from
10,758 to 13,625 um2.

How the changes work
--------------------

The input pair runs in weak inversion, so its gm follows its current. A
tail of 30 uA in place of 20 uA raises gm1 by about 40 %, since the pair's
gm/Id falls a little at the higher current, and the UGF with it, at every
corner. We spend that on a larger Cc, which lowers the UGF
again and moves the crossover away from the second pole and the mirror
doublet, and on a longer load. The net effect is more phase margin at the
cold corners for the same UGF at the hot ones.

cmr_lo is set by the pair running out of Vsd against its drains. The
operating points below are from an ngspice run of the unity-gain buffer on
the schematic of commit 8afdc92, in a deck that prints the devices' figures. At the low
end TAIL sits at VIN + \|Vgs1\| while the drains X and Y sit at the Vgs of the
load and of M6. At ff, 125 C, 1.08 V, \|Vgs1\| is only 0.24 V, so every
millivolt taken off X and Y moves the low end down by one. The wider load
brings X from 0.332 V to 0.296 V there (at 15 uA a side against 10), and the
wider M6 keeps Y within 6 mV of X, so that M2 does not run out first. A wider
load at the same length would lose gain, because at that corner its Vds is
only 50 to 90 mV above its Vdsat and its output resistance falls quickly as
its inversion weakens. At L 4 um it keeps about the first layout's gain.

At the slow, cold corners M8 sits only just above its threshold, so Rz and
the zero move most there. With M8 and M10 at 4:4, which gave the most UGF,
the phase margin at the bottom of the ADC's span fell to 53.3 deg at ss,
-40 C with cap_cmim at bcs (doc/attempts.rst). At 3:2 M10 runs
at twice the current density, which lifts M8's gate by 31 mV at ss, -40 C,
1.08 V and by 57 mV at ff, 125 C, 1.08 V, and M8 has three units so that Rz
stays near its mark at the other corners. The price is headroom for M12,
which at ss, -40 C, 1.08 V keeps 0.122 V across it against the budget's
0.1 V, below its Vdsat of 0.152 V, so that it passes 9.0 uA where it should
pass 10 uA. With 4:4, in the same deck on the netlist of point f2 of
``finalists3.tcl``, it kept 0.153 V.

The current sources at L 2 um raise M7's output resistance, which was a
tenth of the second stage's output conductance, and add about 0.1 dB.

The sweep
---------

``characterise/sweep.tcl`` runs the op-amp's short benches over a grid of
its sizes. A grid file names levers, each a set of named settings that
override parameters of ``blocks/miller_opamp/sizes.tcl``, and every
combination of one setting per lever is a point. For each point the script
writes a sizes file into ``build/sweep/GRID/POINT/``, draws the netlist there
(or the layout, with ``-extracted``), and runs ``signoff sim`` on
``signoff/crossings_opamp.toml`` with ``-D build=`` set to the point's
folder, so every corner of the op-amp's configuration and every crossing is
run with the benches, models and extraction that CI uses. It then reads
signoff's ``spec/values.csv`` and prints, for each row, the worst figure
over the corners with its corner and its margin to the limit, and writes all
points into ``summary.csv``. The worst is the value with the least margin, so
the least for a row with a minimum and the greatest for one with a maximum.
The rows and their limits come from the configuration and its includes,
read by ``characterise/spec_rows.py`` with Python's tomllib.

``make sweep GRID=characterise/grids/recentre.tcl`` runs a grid on the
schematic with the ac, loop, op and range benches, and ``SWEEP_EXTRACTED=1``
judges the extracted layouts instead. ``tests/sweep.test`` holds the script
to values files with each worst first and last, a value just past each kind
of limit, and missing or garbled files, rows and corners, which must fail.
A point whose run gives no value for a row of its benches, or no value at one
of the corners, fails, and so does the run.

The grid
--------

``characterise/grids/recentre.tcl`` takes each lever at the first layout's
setting and at the chosen point's, 32 points. The mismatch rows are left out
(``--samples 0``).

The grid ran as ``make sweep GRID=characterise/grids/recentre.tcl
SWEEP_JOBS=4`` on a clean worktree of commit ff5ddcc in 32 minutes, while
other jobs held the other four of the machine's eight cores. Its lever
"tail" carries the current sources' whole setting (20 uA with W 3 um,
L 1.5 um, or 30 uA with W 4 um, L 2 um), and the load is given as W/L in um.
Each figure is the worst over all 21 corners on the schematic, with our own
rows at VREFN taken at 0.24 V. The first row is the first layout's sizes and
the last the chosen point.

=======  ========  ====  ====  ====  ======  ======  ======  ========  =======  ======  ==========  ========
tail uA  load W/L  M6 W  zero  Cc    gain    ugf     pm      loop_ugf  loop_pm  cmr_lo  gain_vrefn  pm_vrefn
=======  ========  ====  ====  ====  ======  ======  ======  ========  =======  ======  ==========  ========
20       1/2       1.0   5:4   8.9   60.22   23.54   60.61   21.26     64.68    0.227   45.31       58.50
20       1/2       1.0   5:4   10.1  60.22   19.35   72.81   17.74     75.01    0.225   45.31       69.49
20       1/2       1.0   3:2   8.9   60.22   24.98   58.30   22.27     66.78    0.227   45.31       52.36
20       1/2       1.0   3:2   10.1  60.22   20.65   68.94   18.69     78.43    0.225   45.31       60.01
20       1/2       1.15  5:4   8.9   60.00   23.85   61.18   21.51     65.45    0.234   48.64       58.19
20       1/2       1.15  5:4   10.1  60.00   19.59   73.63   17.94     76.01    0.234   48.64       69.23
20       1/2       1.15  3:2   8.9   60.00   25.36   58.94   22.55     67.37    0.234   48.64       53.35
20       1/2       1.15  3:2   10.1  60.00   20.96   70.13   18.93     79.31    0.234   48.64       61.65
20       3.5/4     1.0   5:4   8.9   60.57   19.64   53.67   18.07     55.03    0.236   45.98       55.96
20       3.5/4     1.0   5:4   10.1  60.57   16.64   62.85   15.48     63.99    0.236   45.98       65.56
20       3.5/4     1.0   3:2   8.9   60.57   20.34   56.29   18.58     58.06    0.236   45.98       57.69
20       3.5/4     1.0   3:2   10.1  60.57   17.30   66.08   15.99     67.33    0.236   45.98       68.14
20       3.5/4     1.15  5:4   8.9   60.56   19.80   54.64   18.21     55.97    0.218   49.75       56.86
20       3.5/4     1.15  5:4   10.1  60.56   16.77   63.89   15.60     64.98    0.218   49.75       66.31
20       3.5/4     1.15  3:2   8.9   60.56   20.52   57.17   18.73     58.92    0.218   49.75       58.48
20       3.5/4     1.15  3:2   10.1  60.56   17.46   67.04   16.13     68.24    0.218   49.75       68.87
30       1/2       1.0   5:4   8.9   58.89   30.95   50.81   27.33     56.23    0.274   47.50       48.97
30       1/2       1.0   5:4   10.1  58.89   26.25   62.71   23.37     67.80    0.274   47.50       58.88
30       1/2       1.0   3:2   8.9   58.89   33.74   46.35   29.19     58.38    0.274   47.50       41.98
30       1/2       1.0   3:2   10.1  58.89   29.15   54.79   25.31     70.34    0.274   47.50       48.25
30       1/2       1.15  5:4   8.9   57.94   31.49   50.78   27.71     56.93    0.275   49.04       47.96
30       1/2       1.15  5:4   10.1  57.94   26.74   62.21   23.72     69.04    0.275   49.04       57.57
30       1/2       1.15  3:2   8.9   57.94   34.50   46.14   29.66     58.71    0.275   49.04       41.75
30       1/2       1.15  3:2   10.1  57.94   29.88   54.72   25.79     70.32    0.275   49.04       48.10
30       3.5/4     1.0   5:4   8.9   60.66   25.83   45.45   23.44     47.04    0.200   50.43       47.18
30       3.5/4     1.0   5:4   10.1  60.66   22.32   55.35   20.42     56.95    0.200   50.43       58.12
30       3.5/4     1.0   3:2   8.9   60.66   27.24   47.98   24.44     50.53    0.200   50.43       49.01
30       3.5/4     1.0   3:2   10.1  60.66   23.77   58.99   21.48     61.13    0.200   50.43       59.27
30       3.5/4     1.15  5:4   8.9   60.44   26.17   46.51   23.71     48.16    0.182   52.43       48.04
30       3.5/4     1.15  5:4   10.1  60.44   22.64   56.59   20.68     58.18    0.180   52.43       59.12
30       3.5/4     1.15  3:2   8.9   60.44   27.65   48.76   24.75     51.45    0.182   52.43       49.62
30       3.5/4     1.15  3:2   10.1  60.44   24.17   59.88   21.79     62.20    0.180   52.43       59.72
=======  ========  ====  ====  ====  ======  ======  ======  ========  =======  ======  ==========  ========

The grid shows the levers' parts. With the first layout's load, the 30 uA
tail raises X and loses both the gain and cmr_lo (0.27 V), which is why the
load had to grow with it. With the 20 uA tail, the long load gains 0.35 dB
but costs a sixth of the UGF. Only the 30 uA tail with the long load keeps
cmr_lo under 0.2 V, with M6 at 1.0 um by only 0.3 mV before extraction, and
there M8 and M10 at 3:2 with the larger Cc give the best phase margins, at
VREFN included.

After extraction
----------------

``characterise/grids/recentre_finalists.tcl`` runs the first layout's sizes,
the chosen point and four neighbours after extraction at all 21 corners.

The run, ``make sweep GRID=characterise/grids/recentre_finalists.tcl
SWEEP_EXTRACTED=1 SWEEP_JOBS=4`` on the worktree of commit ff5ddcc, took
11.5 minutes. Each figure is the worst over the 21 corners after extraction,
with our own rows at VREFN at 0.24 V.

.. list-table::
   :header-rows: 1

   * - Point
     - Gain, dB
     - UGF, MHz
     - PM, deg
     - Loop UGF, MHz
     - Loop PM, deg
     - cmr_lo, V
     - gain_vrefn, dB
     - ugf_vrefn, MHz
     - pm_vrefn, deg
   * - first layout
     - 60.15
     - 21.80
     - 56.72
     - 19.84
     - 60.34
     - 0.229
     - 44.48
     - 19.56
     - 56.19
   * - chosen
     - 60.37
     - 22.39
     - 57.17
     - 20.50
     - 58.96
     - 0.183
     - 52.20
     - 21.88
     - 57.56
   * - chosen, Cc 9.9 um
     - 60.37
     - 22.85
     - 55.54
     - 20.89
     - 57.31
     - 0.184
     - 52.20
     - 22.31
     - 56.16
   * - chosen, Cc 10.3 um
     - 60.37
     - 21.96
     - 58.77
     - 20.11
     - 60.52
     - 0.183
     - 52.20
     - 21.45
     - 58.92
   * - chosen, M6 W 1.1 um
     - 60.46
     - 22.28
     - 56.88
     - 20.41
     - 58.62
     - 0.187
     - 51.63
     - 21.67
     - 57.39
   * - chosen, M8 and M10 at 4:4
     - 60.37
     - 23.34
     - 57.23
     - 21.17
     - 60.53
     - 0.183
     - 52.20
     - 23.15
     - 53.65

The first layout's figures at 0.4 V repeat those of its own runs
(doc/crossings.rst), and at 0.24 V it would miss gain_vrefn and ugf_vrefn.
Each neighbour of the chosen point wins one figure and loses another that
sits near its limit or goal. A smaller Cc brings the loop UGF closer to its
goal (20.89 MHz) and takes the phase margin under 57 deg. M8 and M10 at 4:4
reach the goal (21.17 MHz) but take the phase margin at VREFN under 55 deg
on the crossing ss_bcs_1v08_cold (53.65 deg). A larger Cc gives phase margin
and leaves the loop UGF 0.11 MHz above its limit, and a narrower M6 gives
0.09 dB of gain for 0.3 deg of phase margin and 4 mV of cmr_lo.

The chosen point
----------------

The schematic's figures come from ``signoff sim signoff/miller_opamp.toml ac
loop op offset yield range --schematic`` on a clean worktree of commit
ff5ddcc, and the extracted ones from the spec check of ``signoff run
signoff/miller_opamp.toml`` on the same worktree, both over the fourteen
corners of the configuration, the crossing ff_wcs_1v08_hot included. Each
figure is the worst over the corners, with its corner. The offset is the
larger end of mean and 3 sigma of 40 samples, and the yield the share of 40
samples at ss, 1.08 V, both temperatures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Margin after extraction
   * - gain
     - at least 60 dB
     - 60.44 (ff_1v08_hot)
     - 60.37 (ff_1v08_hot)
     - 0.37 dB
   * - ugf
     - at least 20 MHz
     - 24.17 (ff_wcs_1v08_hot)
     - 22.39 (ff_wcs_1v08_hot)
     - 2.39 MHz
   * - pm
     - at least 55 deg
     - 59.88 (ff_1v32_cold)
     - 57.17 (ff_1v32_cold)
     - 2.17 deg
   * - loop_gain
     - at least 60 dB
     - 60.51 (ff_1v08_hot)
     - 60.43 (ff_1v08_hot)
     - 0.43 dB
   * - loop_ugf
     - at least 20 MHz
     - 21.79 (ff_wcs_1v08_hot)
     - 20.50 (ff_wcs_1v08_hot)
     - 0.50 MHz
   * - loop_pm
     - at least 55 deg
     - 62.20 (ff_1v32_hot)
     - 58.96 (ff_1v32_hot)
     - 3.96 deg
   * - idd
     - at most 150 uA at 1.2 V
     - 141.66 (ff_1v08_hot)
     - 141.61 (ff_1v08_hot)
     - 8.39 uA
   * - offset
     - at most 6 mV (the locked row then; now -6 to 6 mV)
     - 2.04 (ss_1v08_cold)
     - 1.90 (ss_1v08_cold)
     - 4.10 mV
   * - yield_lv
     - at least 0.95
     - 1.00 at both corners
     - 1.00 at both corners
     - 2 samples
   * - cmr_lo (ours)
     - at most 0.2 V
     - 0.180 (ff_1v32_hot)
     - 0.183 (ff_1v32_hot)
     - 17 mV
   * - cmr_hi (ours)
     - at least 0.4 V
     - 0.544 (ss_1v08_cold)
     - 0.541 (ss_1v08_cold)
     - 141 mV
   * - gain_vrefn (ours)
     - at least 50 dB at 0.24 V
     - 52.43 (ff_1v08_hot)
     - 52.20 (ff_1v08_hot)
     - 2.20 dB
   * - ugf_vrefn (ours)
     - at least 20 MHz at 0.24 V
     - 23.65 (ff_wcs_1v08_hot)
     - 21.88 (ff_wcs_1v08_hot)
     - 1.88 MHz
   * - pm_vrefn (ours)
     - at least 55 deg at 0.24 V
     - 60.83 (ff_1v32_cold)
     - 58.19 (ff_1v32_cold)
     - 3.19 deg

The rows at VREFN in this table are those of commit ff5ddcc, at 0.24 V with
a gain of at least 50 dB. The section The span with the skewed corners below
moves them to 0.28 V with a limit derived from the ADC's end codes, and adds
rows at VREFP.

Against the first layout (commit fffe842) after extraction, the gain's
margin grew from 0.15 to 0.37 dB, the loop UGF's from 0.40 MHz at
ss_1v08_hot (and -0.16 MHz at ff_wcs_1v08_hot, then not a corner) to
0.50 MHz, and the phase margin's from 1.72 to 2.17 deg. The offset fell
from 2.91 to 1.90 mV, since the load's larger area halves its mismatch, and
cmr_lo moved from 0.228 to 0.183 V. Extraction costs the re-centred
op-amp 1.8 MHz of UGF and 2.7 deg of phase margin, against 1.9 MHz and
3.9 deg on the first layout. The wiring on X grew from 85 to 112 fF with the
wider load, and Y's from 138 to 142 fF (``make opamp-caps`` on commit
8afdc92, doc/opamp_layout.rst).

The stretch rows of the same run: psrr_p_800k 67.5 dB (ss_1v08_cold),
psrr_n_800k 29.7 dB (ss_1v08_hot, missed at every corner as before),
cmrr_dc 67.1 dB (ss_1v32_cold, missed there only), slew 13.6 V/us rising and
12.4 V/us falling (ff_wcs_1v08_hot), settling 77.2 ns rising (ff_1v08_hot)
and 57.5 ns falling (ff_1v32_hot), swing 0.047 to 1.055 V, integrated noise
56.2 uV (ss_1v08_hot) and 13,625 um2 of area. doc/opamp_benches.rst gives
the first layout's figures of the same benches and their methods.

Goals
-----

The goals are ours and sit inside the specification's limits, which do not
change. Each is judged at the worst corner of the configuration after
extraction, in the run of the table above.

.. list-table::
   :header-rows: 1

   * - Goal
     - Worst after extraction
     - Met
     - Held as
   * - gain at least 60.5 dB
     - 60.37 dB (ff_1v08_hot)
     - no, 0.13 dB short
     -
   * - ugf at least 21 MHz
     - 22.39 MHz (ff_wcs_1v08_hot)
     - yes
     - ``[[goal]]`` on spec.ugf
   * - loop_ugf at least 21 MHz
     - 20.50 MHz (ff_wcs_1v08_hot)
     - no, 0.50 MHz short
     -
   * - pm at least 57 deg
     - 57.17 deg (ff_1v32_cold)
     - yes
     - ``[[goal]]`` on spec.pm
   * - loop_pm at least 57 deg
     - 58.96 deg (ff_1v32_hot)
     - yes
     - ``[[goal]]`` on spec.loop_pm
   * - idd at most 145 uA
     - 141.61 uA
     - yes
     - ``[[goal]]`` on spec.idd
   * - offset at most 4.5 mV
     - 1.90 mV (ss_1v08_cold)
     - yes
     - ``[[goal]]`` on spec.offset

``signoff run`` names a row's worst figure spec.ROW, and the goals in
``signoff/miller_opamp.toml`` bound those figures, so a change that eats one
of these margins fails CI.

The loop figures of both tables were read with a voltage probe alone, which
reads the phase margin high where INN's gate loads OUT. By double injection
this point's loop phase margin was 53.27 deg at ff_1v32_cold, under both its
goal and its row, and commit 20950a1 changed Rz and Cc for it (Attempts on
missed rows, The loop's phase margin in the buffer). Its run met the goal
at 58.20 deg and reached the loop UGF's goal too, at 21.64 MHz.

Two goals are missed after the attempts that doc/attempts.rst records. The
best gain after extraction was 60.46 dB (f3, M6 at W 1.1 um and Cc at
10.05 um), with the phase margin at 56.85 deg and cmr_lo at 0.187 V. M6 at
L 1.2 um gave 60.40 dB and 56.37 deg, a pair of 28 fingers a side 60.43 dB
and a loop UGF of 20.49 MHz, and moving M12's 5 uA into the tail lost gain.
At ff, 125 C, 1.08 V both stages are held by devices near the edge of
saturation. The load's Vds is 50 to 90 mV above its Vdsat, and M6 at
L = 1 um has an intrinsic gain of 24 there. Every lever that raises either
stage's gain (a narrower or longer M6, a narrower load, a wider pair) costs
the UGF, the phase margin or cmr_lo, which all sit near their own goals, and
the supply current has only the 3.4 uA up to its goal to buy them back. The
bias branches' 20 uA cannot shrink without a second unit in M9, and M7 would
then need 18 units, past the mirror's limit of 16.

The best loop UGF after extraction was 21.17 MHz (f2, the chosen point with
M8 and M10 at 4:4), but its phase margin at VREFN fell to 53.3 deg at the
crossing ss_bcs_1v08_cold, which would have made that crossing a failing
corner. Cc at 9.9 um units gave 20.89 MHz with the phase margin at
55.54 deg. The loop UGF sits below the open-loop UGF (22.39 MHz at the same
corner), because in the buffer the input pair's gate capacitance loads OUT,
and at ff_wcs_1v08_hot Cc is at its largest, so the goal would need about 2.5 %
more gm1 at that corner with no phase margin lost at the cold ones.

The input range and the span of the ADC
---------------------------------------

On the re-centred commit ff5ddcc our own cmr_lo was met after extraction at
the 21 corners of the study then, at most 0.183 V (ff_1v32_hot) against
0.2 V, and the high end and the swing were far from their rows. In unity
gain, however, the buffer's output rests at VIN too, so at a low input both
the pair's Vsd and M6's Vds shrink, and the DC gain falls long before the
range bench's criteria (a 1 mV move of the offset or a 10 % fall of gm, with
OUT held at 0.4 V) mark the end. The ac bench at input common modes from
0.20 to 0.26 V (``signoff sim signoff/crossings_opamp.toml ac --at
vcm=...`` on the worktree of commit ff5ddcc, after extraction, at those 21
corners) gave a least gain of 40.97 dB at 0.20 V and 52.20 dB at 0.24 V, and
that commit set VREFN at 0.24 V with a gain of our own of at least 50 dB
there. The next section replaces that choice: the skewed MOS corners, which
that study did not run, take the gain at 0.24 V down to 45.60 dB.

The span with the skewed corners
--------------------------------

The span is chosen from ``make span`` on commit a6a4877, which took 10
minutes on three cores. It runs the ac bench after extraction at input
common modes from 0.20 to 0.57 V in 10 mV steps, and the range bench, at all
29 corners of ``signoff/crossings_opamp.toml``: the 14 of the op-amp's
configuration, the 7 cap_cmim crossings and the 8 skewed MOS corners (sf and
fs at 1.08 and 1.32 V, -40 and 125 C). ``characterise/span.py`` reads both
benches' ``spec/values.csv`` and applies these rules:

* VREFN is the lowest input at which our own rows at the span's low end
  (gain, UGF of at least 20 MHz and phase margin of at least 55 deg) hold at
  every one of the 29 corners, plus 10 mV.
* VREFP is the highest input at which the input range's high end (cmr_hi)
  and the output swing's lie at least 10 mV above it and the same rows hold
  10 mV above it.
* The gain limit at each end follows from the ADC's end_codes row (at most
  1 LSB), of which the buffer takes half. A buffer of gain A leaves OUT short
  of VIN by VIN/A, and the ADC judges its end transitions after the offset at
  mid-scale, so at every corner VEND/A(VEND) less VMID/A(VMID) must stay
  within half an LSB. The limit is VEND / (LSB/2 + the least VMID/A(VMID)
  over the corners); a corner whose gain meets it then meets the half LSB
  whatever its own gain at mid-scale.
* Of the spans that pass on the 10 mV grid, the widest is chosen, since a
  larger LSB eases the comparator's noise and offset and the DAC's settling.

The least figures over the 29 corners at the low end:

.. list-table::
   :header-rows: 1

   * - Input common mode, V
     - Least gain, dB
     - Least UGF, MHz
     - Least phase margin, deg
   * - 0.20
     - 31.10 (sf_1v32_hot)
     - 18.45 (sf_1v32_hot)
     - 57.12 (ss_bcs_1v08_cold)
   * - 0.22
     - 38.87 (sf_1v32_hot)
     - 21.10 (ff_wcs_1v08_hot)
     - 57.32 (ss_bcs_1v08_cold)
   * - 0.24
     - 45.60 (sf_1v32_hot)
     - 21.88 (ff_wcs_1v08_hot)
     - 57.54 (ss_bcs_1v08_cold)
   * - 0.25
     - 48.39 (sf_1v08_hot)
     - 22.10 (ff_wcs_1v08_hot)
     - 57.64 (ss_bcs_1v08_cold)
   * - 0.26
     - 50.74 (sf_1v08_hot)
     - 22.25 (ff_wcs_1v08_hot)
     - 57.74 (ss_bcs_1v08_cold)
   * - 0.27
     - 52.68 (sf_1v08_hot)
     - 22.35 (ff_wcs_1v08_hot)
     - 57.84 (ss_bcs_1v08_cold)
   * - 0.28
     - 54.26 (sf_1v08_hot)
     - 22.41 (ff_wcs_1v08_hot)
     - 57.91 (ff_1v32_cold)
   * - 0.30
     - 56.53 (sf_1v08_hot)
     - 22.48 (ff_wcs_1v08_hot)
     - 57.78 (ff_1v32_cold)

At the top, the least gain rises with the input (61.82 dB at 0.53 V and
61.90 dB at 0.54 V, both at ff_1v08_hot), the least UGF falls slowly
(22.02 MHz at 0.54 V) and so does the least phase margin (56.41 deg at
0.54 V, ff_1v32_cold). The least cmr_hi over the 29 corners is 0.5412 V at
ss_1v08_cold (the skewed corners' least is 0.5631 V at fs_1v08_cold), and
the least high end of the swing 1.0551 V, so the range bench sets the top.

The span
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Set by
   * - VREFN
     - 0.28 V
     - the gain at 0.27 V, least 52.68 dB at sf_1v08_hot, over its limit of
       51.79 dB; at 0.26 V the least gain, 50.74 dB at sf_1v08_hot, is under
       the limit that a VREFN of 0.27 V would need (51.25 dB)
   * - VREFP
     - 0.53 V
     - cmr_hi, 0.5412 V at ss_1v08_cold, less 10 mV, on the 10 mV grid
   * - Span
     - 0.25 V
     -
   * - LSB
     - 0.9766 mV
     - the span over 256
   * - Mid-scale
     - 0.405 V
     -

This is the span that the ADC uses; every ADC document takes it from here.
Against the plan's 0.2 to 0.4 V, it is 25 % wider, and its LSB is 1.56 times
the 0.625 mV of the earlier 0.24 to 0.4 V.

The rows at the span's ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The least V/A at mid-scale over the 29 corners is 0.2326 mV (ss_1v32_cold,
interpolated between 0.40 and 0.41 V). Half an LSB is 0.4883 mV. So the
gain limit at VREFN is 20 log10(280 mV / (0.4883 + 0.2326) mV) = 51.79 dB,
and at VREFP 20 log10(530 / 0.7209) = 57.33 dB. The rows of our own in
``signoff/miller_opamp.toml`` round each up to 0.1 dB: gain_vrefn at least
51.8 dB at 0.28 V and gain_vrefp at least 57.4 dB at 0.53 V, each with UGF
and phase margin rows at the locked limits (20 MHz, 55 deg), at every corner
of the configuration after extraction. cmr_hi is tightened from 0.4 V to
0.54 V, VREFP plus 10 mV, and the swing_hi stretch row likewise. cmr_lo and
swing_lo keep their 0.2 V, which no limit eases.

As a check of the derivation at one point, from the same run's values at
sf_1v08_hot: the gain at 0.28 V is 54.26 dB, A = 516, so OUT stands
0.28 V / 516 = 0.542 mV short of VIN; at mid-scale the gain is 60.89 dB
(60.79 at 0.40 V and 60.99 at 0.41 V), A = 1107, 0.366 mV short. The end
transition therefore moves 0.177 mV against mid-scale, 0.18 LSB, inside the
half LSB. ``characterise/span.py`` prints the largest such share over the
corners, 0.185 LSB at VREFN (sf_1v32_hot) and 0.046 LSB at VREFP
(ff_wcs_1v08_hot).

``signoff run signoff/miller_opamp.toml`` on commit a6a4877 meets them at
the 14 corners of the configuration:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst after extraction
     - Margin
   * - gain_vrefn
     - at least 51.8 dB at 0.28 V
     - 56.72 dB (ff_1v08_hot)
     - 4.92 dB
   * - ugf_vrefn
     - at least 20 MHz at 0.28 V
     - 22.41 MHz (ff_wcs_1v08_hot)
     - 2.41 MHz
   * - pm_vrefn
     - at least 55 deg at 0.28 V
     - 57.92 deg (ff_1v32_cold)
     - 2.92 deg
   * - gain_vrefp
     - at least 57.4 dB at 0.53 V
     - 61.82 dB (ff_1v08_hot)
     - 4.42 dB
   * - ugf_vrefp
     - at least 20 MHz at 0.53 V
     - 22.05 MHz (ff_wcs_1v08_hot)
     - 2.05 MHz
   * - pm_vrefp
     - at least 55 deg at 0.53 V
     - 56.47 deg (ff_1v32_cold)
     - 1.47 deg
   * - cmr_hi
     - at least 0.54 V
     - 0.5412 V (ss_1v08_cold)
     - 1.2 mV

The configuration's corners do not hold the skewed ones, where the gain at
0.28 V is least (54.26 dB at sf_1v08_hot, 2.46 dB over its limit); ``make
crossings`` judges the same rows there (doc/crossings.rst). cmr_hi's margin
of 1.2 mV is thin by construction: VREFP sits 10 mV under the least high
end, on the 10 mV grid. Our own cmr_lo stays at 0.2 V and is missed at sf,
125 C (doc/attempts.rst), 55 mV under VREFN.

TOP's range
~~~~~~~~~~~

After sampling, TOP falls to VCM - a (VIN - VREFN) and, in the first bit
cycle, rises by a (VREFP - VREFN)/2 (shared architecture, Operation), with
a = Ctot/(Ctot + Cp) under 1. For the span of 0.25 V, TOP therefore stays
within VCM - 0.25 V and VCM + 0.125 V, and the comparator's input pair must
work over that range at every corner: for a VCM of 0.3 V, from 0.05 to
0.425 V.
