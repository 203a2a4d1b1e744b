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
     - at most 6 mV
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

Our own cmr_lo is met after extraction at every corner, at most 0.183 V
(ff_1v32_hot) against 0.2 V, and no crossing reads higher (the final round
of doc/attempts.rst ran the range bench at all 21 corners). The high end and
the swing are far from their rows. By the range bench alone the ADC could
therefore use VREFN from 0.193 V, which clears the worst low end by 10 mV,
up to VREFP of 0.531 V, 10 mV under the least cmr_hi (0.541 V at
ss_1v08_cold), since the swing's high end is 1.055 V.

In unity gain, however, the buffer's output rests at VIN too, so at a low
input both the pair's Vsd and M6's Vds shrink, and the DC gain falls long
before the range bench's criteria (a 1 mV move of the offset or a 10 % fall
of gm, with OUT held at 0.4 V) mark the end. We ran the ac bench at input
common modes from 0.20 to 0.26 V (``signoff sim signoff/crossings_opamp.toml
ac --at vcm=...`` on the worktree of commit ff5ddcc, after extraction, at
all 21 corners):

.. list-table::
   :header-rows: 1

   * - Input common mode, V
     - Least gain, dB
     - Least UGF, MHz
     - Least phase margin, deg
   * - 0.20
     - 40.97 (ff_1v32_hot)
     - 19.63 (ff_wcs_1v08_hot)
     - 57.14 (ss_bcs_1v08_cold)
   * - 0.21
     - 44.59 (ff_1v32_hot)
     - 20.48
     - 57.24
   * - 0.22
     - 47.66 (ff_1v32_hot)
     - 21.10
     - 57.35
   * - 0.23
     - 50.18 (ff_1v32_hot)
     - 21.56
     - 57.45
   * - 0.24
     - 52.20 (ff_1v08_hot)
     - 21.88
     - 57.56
   * - 0.25
     - 53.77 (ff_1v08_hot)
     - 22.09
     - 57.67
   * - 0.26
     - 55.00 (ff_1v08_hot)
     - 22.24
     - 57.77

At tt the gain at 0.2 V is still 56.6 dB, but at the hot corners it is 41 to
43 dB. A gain A leaves the buffer's output short of VIN by VIN/A, and the
ADC judges its end codes after the offset at mid-scale, so what counts is
the difference of VIN/A between VREFN and mid-scale. For a span of 0.24 to
0.4 V, mid-scale is 0.32 V, where the gain at ff_1v08_hot is 58.61 dB
(0.38 mV short). A gain of 50 dB at VREFN (0.76 mV short at 0.24 V) moves
the 0|1 transition by 0.38 mV against mid-scale, 0.6 of a 0.625 mV step and
inside the 1 LSB of the ADC's end_codes row, and the 52.20 dB measured there
moves it by 0.21 mV. For the plan's span of 0.2 to 0.4 V, the 41 dB at 0.2 V
against 57.84 dB at 0.3 V would move it by 1.4 mV, about two steps of
0.78 mV. The gains at 0.3 and 0.32 V come from two more runs of the same
command.

We therefore hold the buffer's own rows at the bottom of the span with the
locked rows' UGF and phase margin limits and a gain of at least 50 dB, and
take VREFN as the lowest input, on a 10 mV grid, at which all three hold at
every corner and crossing (0.23 V) plus the same 10 mV of clearance. The
span that the ADC may use is then

.. list-table::
   :header-rows: 1

   * - End
     - Level
     - Set by
   * - VREFN
     - 0.24 V
     - gain_vrefn, 50.18 dB at 0.23 V at ff_1v32_hot, plus 10 mV
   * - VREFP
     - 0.531 V
     - cmr_hi, 0.541 V at ss_1v08_cold, less 10 mV

The rows gain_vrefn, ugf_vrefn and pm_vrefn of ``signoff/miller_opamp.toml``
run the ac bench with the input common mode at 0.24 V at every corner, after
extraction. The locked rows sit at 0.4 V. An ADC span of 0.24 to 0.4 V is
0.16 V wide (0.625 mV a step), and the plan's 0.2 to 0.4 V span is not
available from this buffer at the hot corners. A VREFP above 0.4 V would
need rows of our own at VREFP as well.
