Attempts on missed rows
=======================

This is the record of each row that missed on the schematic, what we changed
and what it gave. Every run below is ``signoff sim signoff/miller_opamp.toml
BENCH --schematic`` over all thirteen corners, on the working tree before
commit cc64a22, with ``blocks/miller_opamp/sizes.tcl`` changed as listed.
Commit cc64a22 holds the result, on which every binding row is met
(doc/opamp_schematic.rst).

Phase margin and supply current, from the hand design
-----------------------------------------------------

The first netlist took the hand design of doc/sizing.rst into the primitives:
the pair in 32 fingers of 5.5 um a side, M6 in 13 units and M11 in one, M8 in
13 units and M10 in 5, M7 at 11 times M9, and Cc of two 18.25 um units. The ac
bench gave a gain of 60.39 to 65.50 dB and a UGF of 22.1 to 43.1 MHz, but a
phase margin of 42.8 to 56.2 deg, under 55 deg at twelve of the thirteen
corners, and the op bench 151.9 uA at tt against 150 uA.

Analysis: the sizing places the zero with Rz = (1 + CL/Cc)/gm6, which leaves
out the first-stage node's own capacitance. On the schematic that node carries
Cgs6 and the drains of M2, M4 and M8, so p2 sits lower than gm6/CL and the
zero lands above it. The fast corners, where the UGF is highest, lose the
most. The current is the sum of the mirror's ratios, 10 + 20 + 110 + 10 uA,
with channel-length modulation on top.

1. M8 from 13 to 10 units, which raises Rz by 1.3 and lowers the zero. The
   phase margin rose to 46.6 to 61.1 deg, still under 55 deg at the fast
   corners, and the current stayed at 151 to 153 uA.
2. M8 at 8 units, Cc from 18.25 to 20 um units (20 % more) and M7 from 11 to
   10 units. The phase margin came to 55.0 to 69.7 deg, met by 0.03 deg at ff,
   -40 C, 1.32 V, with the UGF at least 20.5 MHz and the gain at least
   60.37 dB. The current fell to 140.8 to 142.8 uA at 1.2 V.
3. M8 at 6 units. The phase margin came to 60.0 to 73.1 deg, the UGF at least
   23.0 MHz, and the loop bench gave a loop gain of at least 60.45 dB, a loop
   UGF of at least 20.02 MHz and a loop phase margin of at least 64.4 deg.
   All 40 yield samples passed at both corners.

Offset, from the bench
----------------------

The first offset bench read OUT - INP and gave a mean of -4.0 mV at tt and
-9.6 mV at ff, 125 C, which with 0.6 mV of sigma came close to or past the
6 mV row. A DC operating point at tt showed INN at 0.40003 V and OUT at
0.39599 V: the input pair's gate current of about 40 pA drops 4 mV across the
loop's 100 MOhm, while the amplifier's own inputs differ by 0.03 mV. The bench
now reads V(INN) - V(INP), and the offset came to at most 1.89 mV at mean plus
three sigma. That was a fault of the bench, not of the design, so no further
attempt was made on it.

Loop UGF margin and the yield at ss, -40 C
------------------------------------------

After attempt 3 the loop's UGF at ss, 125 C, 1.08 V was 20.02 MHz, 0.1 %
over its row, which extraction is likely to take away. We worked on its margin.

1. Cc at 19 um units. The loop UGF rose to at least 21.3 MHz, but the open-
   loop phase margin fell to 54.9 deg at ff, -40 C, 1.32 V.
2. Cc at 19.5 um units and M10 from 5 to 6 units. Every ac and loop row was
   met, with the loop UGF at least 21.7 MHz, but the yield at ss, -40 C,
   1.08 V fell to 0.85 (34 of 40): the phase margin spread from 46.3 to
   68.1 deg over the samples. A wider M10 lowers Vgs10 and with it M8's
   overdrive, so the mismatch between M6 and M11 moves Rz further.
3. Cc at 19.5 um units, M8 at 5 units and M10 at 4. The loop UGF came to at
   least 21.08 MHz, the open-loop phase margin at least 58.0 deg, and 40 of 40
   yield samples passed at both corners, with the phase margin at least
   59.5 deg at ss, -40 C. This is the design of commit cc64a22.

Phase margin and loop UGF after extraction
------------------------------------------

The first whole layout (commit 55588bd, the sizes of commit cc64a22 with Cc
in nine 9.165 um units) passed drc and lvs, and ``signoff run
signoff/miller_opamp.toml`` on it met every binding row but two. The open-
loop phase margin fell to 54.37 deg at ff, -40 C, 1.32 V (58.08 on the
schematic) and the loop UGF to 19.61 MHz at ss, 125 C, 1.08 V (21.09 on the
schematic). The gain stayed at 60.30 dB at ff, 125 C, 1.08 V.

Analysis: the primitives' own wiring, which the schematic leaves out, puts
about 150 fF on the first-stage output Y and 100 fF on X. Of Y's share, the
pair's drain wiring gives 72 fF, M6's gate wiring 35 fF, M8's drain 22 fF and
the load 16 fF, and our routing between the cells about 8 fF. With the 2 pF
load and Cc near 1.15 pF, a capacitance C1 on Y lowers the second pole as if
the load were larger by C1 (1 + CL/Cc), near 2.7 C1, so the phase margin goes
first where the UGF is highest, at the cold corners. The UGF of the pair in
weak inversion is about twice as high at -40 C as at 125 C, which is why the
two misses sit at opposite temperature ends.

Each attempt below is ``signoff sim signoff/miller_opamp.toml ac loop`` on
the extracted netlist over all thirteen corners, on commit 55588bd with
``blocks/miller_opamp/sizes.tcl`` changed as listed. Figures are the worst
corner's.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain, dB
     - Phase margin, deg
     - Loop UGF, MHz
   * - 1. as drawn
     - 60.30
     - 54.37
     - 19.61
   * - 2. M8 from 5 to 4 units (Rz up by a quarter)
     - 60.30
     - 48.59 (ss, -40 C, 1.08 V)
     - 21.99
   * - 3. pair from 32 to 24 fingers a side
     - 59.90
     - 59.34
     - 19.67
   * - 4. pair at 16 fingers
     - 59.21
     - 65.07
     - 19.05
   * - 5. pair at 24, Cc in 8.9 um units
     - 59.90
     - 56.64
     - 20.35
   * - 6. as 5, pair at L = 1.2 um
     - 59.81
     - 54.53
     - 19.46
   * - 7. as 5, load at L = 2.5 um
     - 60.42
     - 55.14
     - 19.73
   * - 8. as 5, M6 and M11 at L = 1.2 um
     - 60.31
     - 53.38
     - 19.76
   * - 9. as 5, current sources at L = 1.3 um
     - 60.09
     - 56.64
     - 20.43
   * - 10. as 5, current sources at W = 2.6 um, L = 1.3 um
     - 60.07
     - 56.73
     - 20.36
   * - 11. as 5, current sources at W = 3 um, L = 1.5 um
     - 60.15
     - 56.71
     - 20.39

A larger Rz (attempt 2) lifts the UGF everywhere but lowers the zero at
ss, -40 C, where M8's gate sits barely above threshold, and the margin there
collapses. A smaller pair (attempts 3 and 4) moves it towards moderate
inversion, so its gm falls less at 125 C than at -40 C relative to each other
and the phase margin at the cold corners rises, at the cost of gain. Cc in
8.9 um units (6 % less) gives the UGF back. The gain is then short by 0.1 dB.
Longer current sources raise the output resistance of M7 and the tail without
touching a pole, where a longer load or a longer M6 lowers the mirror pole or
gm6. Attempt 11 keeps the sources' W/L, and with it their overdrive and the
tail's headroom, and gives the most gain.

Attempt 11 went into commit 0283063. On it ``signoff sim signoff/miller_opamp.toml
op offset yield`` on the extracted netlist gave 142.06 uA, 2.91 mV at mean plus
three sigma and 40 of 40 yield samples at both corners, and the same benches
on the schematic (``--schematic``) met every row. The routing changes that
followed (commits 6aa786b and the pair's tracks) moved no figure by more than
the table in doc/opamp_layout.rst shows.

The re-centring
---------------

On commit fffe842 the extracted op-amp met every binding row at its thirteen
corners with 0.15 dB of gain, 0.40 MHz of loop UGF and 1.72 deg of phase
margin to spare, missed the loop UGF at the crossing ff_wcs_1v08_hot
(19.84 MHz) and missed our own cmr_lo at every 125 C corner. We set goals
of 60.5 dB, 21 MHz, 57 deg, 145 uA and 4.5 mV on the worst corner
(doc/recentre.rst) and searched with ``characterise/sweep.tcl``, which runs
the ac, loop, op and range benches of one grid point at a time through
``signoff sim`` on ``signoff/crossings_opamp.toml``. Each grid below is a
file in ``characterise/grids/``. The first five and the first two rounds of
finalists were run on the working tree that became commit 6882a21, whose
sizes are those of fffe842, on the schematic and at a few corners given with
``-corners``. The later rounds name their own base in the grid file. Our own
rows at VREFN (gain_vrefn, ugf_vrefn and pm_vrefn) were taken at 0.2 V in
these runs and at 0.23 V from the zero grids on.

1. Load and M6 (``stage1.tcl``, 54 points, 6 corners). A wider load and a
   wider M6 lower X and Y, the drains of the input pair, which is what moves
   cmr_lo. Load W 1.5 um with M6 W 1.5 um took cmr_lo from 0.225 to 0.178 V
   but the gain from 60.22 to 59.10 dB. At the same L, a device in weaker
   inversion has a proportionally larger gds for its current, and at ff,
   125 C, 1.08 V the load's Vds is only 50 to 90 mV above its Vdsat, so its
   output resistance falls fast. A longer load wins some of it back (W 3 um,
   L 4 um with M6 W 1.5 um: 60.51 dB, 0.175 V) but halves the mirror pole,
   and the UGF at ff_wcs_1v08_hot fell to 20.3 MHz and the phase margin at
   ff_1v32_cold to 56.6 deg. The gain in unity gain at 0.2 V stayed between
   29 and 50 dB at the hot corners whatever the sizes (see doc/recentre.rst).
2. Thirty of the 140 uA in the tail (``stage2.tcl``, 36 points, 8 corners).
   M5 at 3 units and M7 at 9 (sources ratio 1:3:9:1) raise gm1 by half at
   the same supply current, and Cc from 8.9 to 10 um units gives most of it
   back as phase margin. Load W 3 um, L 4 um and M6 W 1.25 um with Cc 10 um
   gave 59.97 dB, 23.39 MHz, 57.07 deg and a loop UGF of 21.22 MHz.
3. The current sources' length and the load (``stage3.tcl``, 36 points).
   Sources at L 2 um and W 4 um add 0.12 dB through M7's output resistance
   and take 0.4 uA less. M6 at L 1.2 um adds 0.8 dB but costs 4 deg.
4. Rz, by M8's width (``stage4.tcl``, 20 points, 10 corners). A wider M8
   lowers Rz and lost phase margin at every point: M8 and M10 at 8:4 gave
   46.3 deg where 5:4 gave 56.65 deg (load W 3.5 um, L 4 um, M6 W 1.25 um,
   Cc 10 um).
5. A larger Rz (``stage5.tcl``, 20 points, 10 corners). M8 and M10 at 4:4
   lift the UGF by 12 % and the phase margin at 0.4 V by 1.7 deg, but the
   phase margin at VREFN fell to 50.6 deg. At 4:3, M10 runs at a higher
   current density, so M8 sits further above its threshold where it is
   weakest, at the slow cold corners, and pm_vrefn rose to 59.6 deg.

The finalists of these grids were run after extraction at all 21 corners
(``finalists.tcl``, ``finalists2.tcl`` and ``finalists3.tcl``, each with
``-extracted``). The figures are the worst over the 21 corners.

.. list-table::
   :header-rows: 1

   * - Point
     - Gain, dB
     - UGF, MHz
     - PM, deg
     - Loop UGF, MHz
     - Loop PM, deg
     - cmr_lo, V
   * - c1: tail 30 uA, load W 3.5 L 4, M6 W 1.25, 4:4, Cc 10.5
     - 60.16
     - 22.81
     - 59.76
     - 20.67
     - 64.27
     - 0.177
   * - c4: as c1 with load W 4, M6 W 1.5 L 1.2
     - 60.40
     - 22.48
     - 56.37
     - 20.36
     - 61.30
     - 0.168
   * - c5: c1 with Cc 10.25
     - 60.16
     - 23.31
     - 58.17
     - 21.11
     - 62.31
     - 0.178
   * - c6: c1 with the pair at 28 fingers a side
     - 60.43
     - 23.08
     - 56.23
     - 20.49
     - 61.90
     - 0.184
   * - f2: c5 with M6 W 1.15, Cc 10.1
     - 60.37
     - 23.34
     - 57.23
     - 21.17
     - 60.53
     - 0.183
   * - f3: c5 with M6 W 1.1, Cc 10.05
     - 60.46
     - 23.30
     - 56.85
     - 21.15
     - 59.80
     - 0.187

Two more attempts on the gain did not reach the schematic's 60.5 dB either.
With M12 at 5 uA (sources 2:7:18:1, the mirror's unit limit raised to 32 for
the run only), its 5 uA went into the tail, and M6 and M11 were drawn at one
current density (18:1). The gain fell to 59.61 dB (``bias_current.tcl`` and
``bias_zero.tcl``), since the load then carries 17.5 uA a side. With M6 at
W 1.0 um on c5 (``driver_width.tcl``, schematic, 21 corners) the gain rose
to 60.66 dB, but cmr_lo rose to 0.200 V, since Y then sits above X, and the
loop UGF fell to 21.83 MHz before extraction.

f2 met every row and goal at 0.4 V but the gain's, and at VREFN its phase
margin fell to 53.3 deg at the crossing ss_bcs_1v08_cold, where the UGF is
highest (56 MHz) and Rz most above its mark (``zero_vrefn.tcl``). M8 and M10
at 3:2 (``zero_dense.tcl``) held pm_vrefn at 57.45 deg there, at a loop UGF
of 20.50 MHz. That is the zero of the chosen point.

The final round (``final_zero32.tcl``, ``-extracted``, all 21 corners, on the
working tree of commit 46dd330, with the grid's own base) set M6's
width against Cc with M8 and M10 at 3:2. gain_vrefn is taken here at
0.23 V.

.. list-table::
   :header-rows: 1

   * - M6 W, um
     - Cc unit, um
     - Gain, dB
     - UGF, MHz
     - PM, deg
     - Loop UGF, MHz
     - Loop PM, deg
     - pm_vrefn, deg
     - gain_vrefn, dB
     - cmr_lo, V
   * - 1.1
     - 9.9
     - 60.46
     - 22.73
     - 55.26
     - 20.80
     - 57.01
     - 55.90
     - 49.44
     - 0.187
   * - 1.1
     - 10.1
     - 60.46
     - 22.28
     - 56.88
     - 20.41
     - 58.62
     - 57.28
     - 49.44
     - 0.187
   * - 1.1
     - 10.3
     - 60.46
     - 21.85
     - 58.48
     - 20.02
     - 60.19
     - 58.62
     - 49.44
     - 0.187
   * - 1.15
     - 9.9
     - 60.37
     - 22.85
     - 55.54
     - 20.89
     - 57.31
     - 56.06
     - 50.19
     - 0.184
   * - 1.15
     - 10.1
     - 60.37
     - 22.39
     - 57.17
     - 20.50
     - 58.96
     - 57.45
     - 50.18
     - 0.183
   * - 1.15
     - 10.3
     - 60.37
     - 21.96
     - 58.77
     - 20.11
     - 60.52
     - 58.80
     - 50.18
     - 0.183
   * - 1.2
     - 9.9
     - 60.27
     - 22.96
     - 55.78
     - 20.98
     - 57.58
     - 56.26
     - 52.67
     - 0.180
   * - 1.2
     - 10.1
     - 60.27
     - 22.50
     - 57.43
     - 20.59
     - 59.26
     - 57.70
     - 52.67
     - 0.180
   * - 1.2
     - 10.3
     - 60.27
     - 22.07
     - 59.03
     - 20.20
     - 60.84
     - 59.06
     - 52.67
     - 0.180

Each 0.2 um of Cc's unit trades about 0.4 MHz of loop UGF for 1.6 deg of
phase margin, and each 0.05 um of M6's width about 0.1 dB of gain for 3 to
4 mV of cmr_lo and 0.7 to 2.5 dB of gain at VREFN. We took M6 at 1.15 um and
Cc at 10.1 um, which keeps the gain row's margin, the scarcest, at 0.37 dB
and puts the phase margin on its goal. M6 at 1.2 um would give 0.1 dB of it
for a lower VREFN. doc/recentre.rst gives the chosen point's figures from
the runs of its own commit.

The input range's low end at the skewed corners
-----------------------------------------------

The crossings study with the skewed MOS corners (doc/crossings.rst) found
our own cmr_lo missed at sf, 125 C: 0.2247 V at 1.08 V and 0.2254 V at
1.32 V after extraction, against at most 0.2 V, while it is at most
0.183 V at every other corner. At sf the PMOS pair is fast and the NMOS
devices slow, so the pair's |Vgs| is least and M6's Vgs greatest. The
range bench holds OUT at 0.4 V, so the first-stage output rests at Vgs6,
and M2's source-drain voltage at the low end is VIN + |Vgs2| - Vgs6.

The three attempts below are ``tclsh characterise/sweep.tcl -j 8 -benches
"ac loop op range"`` on the schematic at all 29 corners of
``signoff/crossings_opamp.toml`` (the 14 of the configuration, 7 cap_cmim
crossings and the 8 skewed corners), on a worktree of commit 418bde1 with
the grid files ``characterise/grids/skewed_load.tcl`` and
``characterise/grids/skewed_driver.tcl`` that commit a6a4877 holds. Each
figure is the worst over the 29 corners; cmr_lo's worst is at sf_1v32_hot
in every point, and gain_vrefn is the gain at 0.24 V. Extraction adds about
3 mV to cmr_lo and takes about 0.07 dB of gain at 0.4 V.

1. A wider or shorter mirror load, to lower Vgs3. It made cmr_lo worse
   (0.2226 V at W 3.5 um, 0.2316 V at 4.5 um, 0.2355 V at 5.5 um, 0.2375 V
   at 7 um, all at L 4 um, and 0.2293 V at W 3.5 um, L 3 um), and each step
   cost gain at 0.4 V (59.90 dB at 5.5 um). The load's own Vgs is not the
   limit; M2's drain is held at Vgs6 whatever the load.
2. The pair in 20 fingers a side in place of 24, to raise |Vgs2|. cmr_lo
   fell by 7 mV to 0.2157 V and the gain at 0.24 V rose by 1.3 dB, but the
   gain at 0.4 V fell to 60.08 dB at ff_1v08_hot (60.44 dB with 24), and
   the loop UGF to 21.16 MHz.
3. M6 wider, to lower Vgs6: 1.3 and 1.5 um a unit in place of 1.15 um, with
   24 and 20 pair fingers.

.. list-table::
   :header-rows: 1

   * - M6 W, um
     - Pair fingers
     - cmr_lo, V
     - Gain at 0.24 V, dB
     - Gain, dB
     - UGF, MHz
     - PM, deg
     - Loop UGF, MHz
   * - 1.15
     - 24
     - 0.2226
     - 46.24
     - 60.44
     - 24.17
     - 59.88
     - 21.79
   * - 1.3
     - 24
     - 0.2133
     - 49.20
     - 60.10
     - 24.49
     - 60.52
     - 22.02
   * - 1.3
     - 20
     - 0.2058
     - 50.15
     - 59.74
     - 23.40
     - 61.96
     - 21.39
   * - 1.5
     - 24
     - 0.2030
     - 51.83
     - 59.45
     - 24.80
     - 61.07
     - 22.25
   * - 1.5
     - 20
     - 0.1958
     - 52.41
     - 59.09
     - 23.67
     - 62.80
     - 21.59

Analysis: cmr_lo at sf, 125 C and the locked gain at ff, 125 C, 1.08 V pull
M6 the opposite ways. A wider M6 lowers Vgs6 and the low end, but runs M6
at a higher gm/Id, nearer weak inversion at the hot corners, where its
intrinsic gain at L = 1 um is lower, and the gain row has only 0.37 dB to
spare after extraction. The one point that meets cmr_lo (0.1958 V) misses
the gain by 0.91 dB on the schematic, and the point that keeps the most of
the gain (M6 at 1.3 um, 60.10 dB on the schematic, about 60.03 dB after
extraction) still misses cmr_lo by 13 mV. The first-stage current could buy
|Vgs2| back only through the supply current, which has 3.4 uA to its goal.
We keep the design and list cmr_lo at the skewed corners in
``signoff/pending`` as honwick:crossings:cmr_lo, with its best figure after
extraction, 0.2254 V at sf_1v32_hot. The span's low end is set by rows of
our own that the design meets there (doc/recentre.rst), so the ADC's span
is not narrowed by this miss.

The loop's phase margin in the buffer
-------------------------------------

Once the loop bench measured by double injection (commit 11480da), ``signoff
sim signoff/miller_opamp.toml loop`` on the extracted op-amp of commit
3710342 missed loop_pm at the four ff corners: 53.27 deg at ff_1v32_cold,
53.66 deg at ff_1v08_cold, 54.20 deg at ff_1v32_hot and 54.37 deg at
ff_1v08_hot, against at least 55 deg and our goal of 57 deg. The open-loop
phase margin was still 57.17 deg and the loop UGF at least 21.24 MHz
(ff_wcs_1v08_hot).

Analysis: in the buffer OUT drives INN, the gate of M1's 24 fingers, and
with the loop broken there INN presents M1's gate to the tail node, about
0.46 pF at tt (cin and cdiff of the model card that ``views/fit_model.tcl``
fitted at tt to the signoff run of commit e6f4b12). The ac bench holds INN
at AC ground through 1000 uF, so the response that Rz and Cc were set
against never carried it. In the loop it adds to the 2 pF load, the second
pole falls by about a fifth, and the zero that Rz = (1 + CL/Cc)/gm6 places
on the second pole sits too high. With 2.46 pF in place of 2 pF and Cc at
1.39 pF that rule asks for an Rz about 13 % larger. A larger Cc instead
moves the crossover down, away from the lowered pole, at the cost of UGF,
whose least is at ff_wcs_1v08_hot. The ff corners, where the UGF is
highest, lose the most.

Each attempt below is a point of ``tclsh characterise/sweep.tcl -extracted
-benches "ac loop psrr" -j 2`` on commit 11480da, with the sizes of commit
3710342 changed as its grid file sets. The first grid
(``characterise/grids/loop_cc.tcl``) ran on ``signoff/miller_opamp.toml``,
its fourteen corners, and the second (``characterise/grids/loop_cc_fine.tcl``)
on ``signoff/crossings_opamp.toml``, all 29 corners of the crossings study.
Each figure is the worst over the corners of its run; pm_vrefn is the
open-loop phase margin at VREFN (0.28 V), where M8's gate sits lowest above
its threshold at ss, -40 C. The zero is given as M8:M10 and their length.

.. list-table::
   :header-rows: 1

   * - Zero
     - Cc unit, um
     - Loop PM, deg
     - Loop UGF, MHz
     - PM, deg
     - UGF, MHz
     - pm_vrefn, deg
     - psrr_n_800k, dB
   * - 3:2, L 1 um
     - 10.1
     - 53.27
     - 21.24
     - 57.17
     - 22.39
     - 57.92
     - 29.66
   * - 3:2, L 1 um
     - 10.4
     - 55.68
     - 20.67
     - 59.56
     - 21.75
     - 60.31
     - 29.17
   * - 3:2, L 1 um
     - 10.7
     - 58.02
     - 20.11
     - 61.88
     - 21.11
     - 62.62
     - 28.70
   * - 5:4, L 1 um
     - 10.1
     - 50.96
     - 20.09
     - 54.25
     - 21.05
     - 55.80
     - 29.66
   * - 5:4, L 1 um
     - 10.4
     - 53.19
     - 19.50
     - 56.44
     - 20.38
     - 58.01
     - 29.18
   * - 5:4, L 1 um
     - 10.7
     - 55.34
     - 18.91
     - 58.57
     - 19.73
     - 60.16
     - 28.71
   * - 3:3, L 1 um
     - 10.1
     - 54.92
     - 23.85
     - 57.84
     - 25.68
     - 52.62
     - 29.67
   * - 3:3, L 1 um
     - 10.4
     - 57.18
     - 23.37
     - 59.17
     - 25.12
     - 53.61
     - 29.19
   * - 3:3, L 1 um
     - 10.7
     - 59.33
     - 22.93
     - 60.32
     - 24.62
     - 54.43
     - 28.72
   * - 4:4, L 1 um
     - 10.1
     - 54.23
     - 22.00
     - 57.95
     - 23.34
     - 58.22
     - 29.67
   * - 4:4, L 1 um
     - 10.4
     - 56.61
     - 21.45
     - 60.30
     - 22.72
     - 60.52
     - 29.19
   * - 4:4, L 1 um
     - 10.7
     - 58.89
     - 20.93
     - 62.56
     - 22.13
     - 62.74
     - 28.72
   * - 3:2, L 1.2 um
     - 10.1
     - 54.03
     - 22.06
     - 57.84
     - 23.41
     - 58.32
     - 29.63
   * - 3:2, L 1.2 um
     - 10.4
     - 56.41
     - 21.52
     - 60.22
     - 22.79
     - 60.67
     - 29.15
   * - 3:2, L 1.2 um
     - 10.7
     - 58.73
     - 21.00
     - 62.51
     - 22.19
     - 62.96
     - 28.68

The first point is the design of commit 3710342. A wider M8 (5:4) lowers Rz
and loses margin everywhere. A wider M10 (3:3) runs at a lower current
density, so M8's gate sits lower and Rz grows the most of these levers, as
the UGF shows (25.68 MHz at Cc 10.1 um). It meets the loop's phase margin
with Cc at 10.4 um, but at ss_1v08_cold M8 is then barely on and the phase
margin at VREFN falls to 52.6 to 54.4 deg. M8 and M10 at 4:4, or both at
L 1.2 um, raise Rz by less and leave the least pm_vrefn at ff_1v32_cold.
Each 0.3 um of Cc's unit gives 2.1 to 2.4 deg of loop phase margin for 0.4
to 0.6 MHz of loop UGF and costs 0.47 to 0.49 dB of psrr_n_800k. The second
grid, at all 29 corners, sets the zero's length and M10's width against Cc
between 10.5 and 10.7 um.

.. list-table::
   :header-rows: 1

   * - Zero
     - Cc unit, um
     - Loop PM, deg
     - Loop UGF, MHz
     - PM, deg
     - UGF, MHz
     - pm_vrefn, deg
     - psrr_n_800k, dB
   * - 3:2, L 1.2 um
     - 10.5
     - 57.19
     - 21.34
     - 60.60
     - 22.59
     - 58.87
     - 28.99
   * - 3:2, L 1.2 um
     - 10.6
     - 57.96
     - 21.17
     - 61.25
     - 22.38
     - 59.47
     - 28.84
   * - 3:2, L 1.2 um
     - 10.7
     - 58.73
     - 21.00
     - 61.90
     - 22.19
     - 60.05
     - 28.68
   * - 3:2, L 1.3 um
     - 10.5
     - 57.31
     - 21.81
     - 59.76
     - 23.17
     - 57.73
     - 28.98
   * - 3:2, L 1.3 um
     - 10.6
     - 57.96
     - 21.64
     - 60.38
     - 22.98
     - 58.29
     - 28.83
   * - 3:2, L 1.3 um
     - 10.7
     - 58.61
     - 21.47
     - 61.00
     - 22.78
     - 58.84
     - 28.67
   * - 4:4, L 1 um
     - 10.5
     - 57.34
     - 21.27
     - 59.88
     - 22.52
     - 57.01
     - 29.03
   * - 4:4, L 1 um
     - 10.6
     - 58.00
     - 21.10
     - 60.51
     - 22.32
     - 57.55
     - 28.87
   * - 4:4, L 1 um
     - 10.7
     - 58.66
     - 20.93
     - 61.13
     - 22.12
     - 58.08
     - 28.72
   * - 4:4, L 1.1 um
     - 10.5
     - 56.81
     - 21.78
     - 59.01
     - 23.15
     - 55.87
     - 29.02
   * - 4:4, L 1.1 um
     - 10.6
     - 57.44
     - 21.61
     - 59.59
     - 22.96
     - 56.35
     - 28.87
   * - 4:4, L 1.1 um
     - 10.7
     - 58.09
     - 21.44
     - 60.21
     - 22.76
     - 56.88
     - 28.71

We took M8 and M10 at L 1.3 um with Cc in 10.6 um units (commit 20950a1).
Against its neighbours it keeps the most loop UGF for its loop phase margin,
and with Cc at 10.6 um in place of 10.7 um it gives up 0.76 deg of the
loop's phase margin for 0.17 MHz of loop UGF and 0.16 dB of psrr_n_800k.
Its least loop phase margin over the 29 corners is at the crossing
ss_bcs_1v08_cold, where M8 is weakest and Cc smallest, 0.24 deg under its
least at the configuration's corners.

A change to the circuit that worsens a listed miss by more than a tenth of
its shortfall is left out. That bound is 1.03 dB for psrr_n_800k (29.66 dB
against at least 40 dB), 0.29 dB for cmrr_dc (67.09 dB against 70 dB) and
2.5 mV for cmr_lo at sf, 125 C (0.2254 V against 0.2 V). The chosen point
takes psrr_n_800k from 29.66 to 28.83 dB at ss_1v08_hot, 0.83 dB. cmrr_dc
and cmr_lo are DC figures and moved little: cmrr_dc reads 67.09 dB at
ss_1v32_cold as before, and cmr_lo at sf_1v32_hot 0.2248 V, 0.6 mV lower
(``make crossings`` on commit 20950a1).

In ``signoff run signoff/miller_opamp.toml`` on commit 20950a1 every
binding row was met after extraction, with SIGNOFF PASS. The worst figures
were:

.. list-table::
   :header-rows: 1

   * - Row
     - Commit 3710342
     - Commit 20950a1
     - At
   * - loop_pm, deg
     - 53.27
     - 58.20
     - ff_1v32_cold
   * - loop_ugf, MHz
     - 21.24
     - 21.64
     - ff_wcs_1v08_hot
   * - pm, deg
     - 57.17
     - 61.91
     - ff_1v32_cold
   * - ugf, MHz
     - 22.39
     - 22.98
     - ff_wcs_1v08_hot
   * - pm_vrefp, deg
     - 56.47
     - 61.59
     - ff_1v32_cold
   * - settle_rise, ns
     - 77.22
     - 56.72
     - ff_1v08_hot
   * - slew_fall, V/us
     - 12.38
     - 11.68
     - ff_wcs_1v08_hot
   * - psrr_n_800k, dB
     - 29.66
     - 28.83
     - ss_1v08_hot

The figures of commit 3710342 are from ``signoff sim
signoff/miller_opamp.toml ac loop op range cmrr psrr step noise cin`` on the
extracted netlist of that design with the double-injection loop bench
(commit 11480da). The gain and the supply current are unchanged to the
printed digits, and the ends of the input range and the swing move by under
1 mV. The offset's 40 samples read -1.33 to
2.01 mV against -1.21 to 1.90 mV, because the mismatch is drawn afresh for
the new extracted netlist: at tt sample 8 read 1.27 mV before and -0.56 mV
after (``signoff sim signoff/miller_opamp.toml offset --corner tt --samples
40`` on the earlier design), while the model cards' systematic offset at tt
is 0.371 mV in both. The larger Cc slows the edges: the slew rates fall by
6 to 7 % and stay over 10 V/us. The rising step settles 20 ns sooner at
ff_1v08_hot, with the larger phase margin.
