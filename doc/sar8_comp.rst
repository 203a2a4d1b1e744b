The SAR ADC's comparator
========================

sar8_comp decides each bit of the 8-bit SAR ADC: it compares TOP, the DAC's
top plate, with VCM, once a bit cycle. It is a StrongARM latch (Razavi,
"The StrongARM Latch", IEEE Solid-State Circuits Magazine, 2015) with a
pmos input pair, followed by two inverters and a NAND SR latch that hold
the decision through the next reset. ``blocks/sar8/comp_layout.tcl`` draws
it from the primitives that ``comp_netlist.tcl`` draws from
``comp_sizes.tcl``, so the layout and the netlist come from one set of
sizes, and ``make comp`` writes ``build/mag/sar8_comp.mag`` beside
``build/spice/sar8_comp.spice``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - the pmos devices' sources and n-wells, but the input pair's
   * - VSS
     - ground
     - every p+ guard ring, the substrate
   * - INP
     - input
     - TOP, the DAC's top plate
   * - INN
     - input
     - VCM, on a capacitor matched to TOP's (The kickback)
   * - CLK
     - clock
     - high resets, low evaluates; the decision is taken on the falling edge
   * - OUTP, OUTN
     - output
     - OUTP high and OUTN low when INP was above INN at the last falling
       edge of CLK, held until the next one

Operation
---------

While CLK is high the tail switch is off, and five nmos switches hold TAIL,
the pair's drains X1 and X2 and the latch's nodes Q1 and Q2 at VSS. Both
inverters then give a high, which the NAND latch takes as "hold". When CLK
falls the resets open and the tail switch pulls TAIL up; the pair turns on
and charges X1 and X2, the larger current on the side of the lower input.
When X1 and X2 reach the threshold of the cross-coupled pmos, these pass the
charge on to Q1 and Q2, and the cross-coupled nmos regenerate: the side of
the lower input rises to VDD, the other falls back to VSS. INP above INN
gives Q2 high, so Q2B falls and sets OUTP high and OUTN low; INP below INN
gives the reverse. When CLK rises again the resets pull Q1 and Q2 low, both
inverters return high, and the latch holds.

TAIL is reset to VSS with the other nodes so that every decision starts from
the same state. Left floating during the reset, TAIL sinks through the pair
only slowly, to where the pair stops conducting, and its level at the next
edge then depends on the time since the last decision; in a first scratch
study on the schematic (not kept in the repository) without the TAIL
reset, TOP kept 9.5 mV of the pair's gate charge 35 ns after a decision.

Q1 and Q2 feed only an inverter each. The NAND latch's inputs load them
alike at the start of every evaluation, since both inverters then give a
high whatever the latch holds. A latch on Q1 and Q2 directly (a NOR latch,
in the same study) loaded them according to the decision it held, and with
mismatch in its own devices alone spread the offset past the study's
+-30 mV.

The input pair's type
---------------------

TOP stays within VCM - 0.25 V and VCM + 0.125 V for the span of 0.25 V,
0.05 to 0.425 V for VCM = 0.3 V (doc/recentre.rst, TOP's range), and the
comparator must decide over all of it. An nmos pair needs its gates a
threshold and some overdrive above its tail, so with an nmos pair TOP's low
end, VCM - 0.25 V, would have to sit at 0.6 V or more, VCM at 0.85 V or
more, and TOP's high end at 0.975 V or more, within a tenth of a volt of
VDD at 1.08 V, where the top switch and the pair's headroom both run out.
A pmos pair works with its gates anywhere from VSS up to its tail less a
threshold, which suits TOP's range near the bottom of the supply. The input
pair is therefore pmos, with VCM at 0.3 V, as the plan foresaw (shared
architecture, Operation). The comp bench decides with TOP at both ends of
its range at every corner (comp_delay_ends, comp_wrong).

The kickback
------------

When CLK falls, TAIL rises from VSS to near VDD and the pair's channels
form, and the charge that this draws through the pair's gate capacitance
moves both inputs up by some 0.1 V: 25.6 um2 of gate a side against TOP's
1.266 pF. TOP is floating then, on the DAC's capacitance, and would take
that step alone if INN were an ideal VCM; the decision would then be taken
on a differential input of some 100 mV, not the half LSB that TOP holds.
INN must therefore see the same capacitance as TOP, so that the step is
common to both inputs: the core will give INN a sampled copy of VCM on a
capacitor matched to TOP's (the ADC's core, step 4 of its order of work),
and the comp bench puts 1.266 pF on each input. What is left of the step in
INP - INN comes from the two sides' unequal gate charge once the inputs
differ, and from any mismatch of the two capacitors, which the core must
hold to a small fraction (1% of 100 mV is 1 mV, an offset of the whole
transfer). The step goes away again in the reset, since every node around
the pair returns to the same voltage: TAIL is reset for that too.

Sizes
-----

``blocks/sar8/comp_sizes.tcl`` holds every size. All devices are the 1.2 V
lv MOS.

.. list-table::
   :header-rows: 1

   * - Role
     - Primitive
     - Size
   * - input pair M1, M2 (INP, INN)
     - mirror, pmos, named, ratio {8 8}
     - 32 fingers of 4 um a device, L 0.2 um; n-well, sources and ring on TAIL
   * - cross-coupled pmos M3, M4
     - mirror, pmos, named, ratio {3 3}
     - 12 fingers of 2.5 um a device, L 0.2 um; n-well on VDD
   * - cross-coupled nmos M5, M6
     - pair, nmos, two rows
     - 12 fingers of 2.5 um a side, L 0.2 um
   * - tail
     - switch, pmos
     - 3 fingers of 1 um, L 0.13 um
   * - TAIL's reset
     - switch, nmos
     - 1 um, L 0.13 um
   * - resets of X1, X2, Q1, Q2
     - switch, nmos, four
     - 1 um each, L 0.13 um
   * - inverters on Q1, Q2
     - switch, pmos and nmos
     - 2 um and 1 um, L 0.13 um
   * - NAND latch
     - switch, two pmos and two nmos a gate
     - 2 um each, L 0.13 um

The input pair is a named mirror rather than a ``pair``, whose two sides
always have one width: the comparator's planted fault gives one input
device a quarter of the other's width (The fault), and a named mirror
writes that in its ratio. Its two rows put both devices' centroids on the
cell's centre, as the pair's do. The cross-coupled pmos are a named mirror
too, since each has its own source, X1 or X2, which a ``pair`` cannot give.

The offset sets most of the sizes. The row asks for the mean plus and less
three sigma within 3 mV, so sigma must stay under about 0.9 mV. The kit
gives the lv pmos a threshold spread of 2.2 mV um over the square root of
its area (``sg13g2_moslv_mismatch.lib``), so the pair's 25.6 um2 a side give
0.61 mV for the difference of the two alone. The latch's devices add their
own mismatch, divided by the gain that the pair builds on X1 and X2 before
the cross-coupled pmos turn on, about the pair's gm/Id times their
threshold. That gain is largest with the pair near weak inversion, a wide
pair on a weak tail, and the tail's current also sets how fast TAIL, X1 and
X2 move: a weaker tail, a lower offset and a slower decision. The pair's
short L keeps its gate capacitance, and with it the kickback and X1's and
X2's load, at the area that the offset needs.

A scratch study on the schematic (per-finger device lines as the netlist
writes them, the kit's mismatch, the offset found by bisection at tt, 12 to
18 samples a size, not kept in the repository, and each sigma good to about
a fifth at that count) gave these trades:

.. list-table::
   :header-rows: 1

   * - Sizes
     - Sigma of the offset at tt
     - Half-LSB delay at ss, 1.08 V
   * - pair 24 fingers of 2 um at L 0.5 um, tail 4 fingers of 1 um, M3
       and M4 2 fingers of 2 um, M5 and M6 2 fingers of 1 um, at L 0.5 um
     - 4.8 mV (24 samples)
     - not run
   * - the same with a tail of 2 fingers, M3 and M4 of 4 fingers and M5
       and M6 of 8
     - 1.85 mV
     - 3.3 ns at -40 C, 3.6 ns at 125 C
   * - pair 32 fingers of 4 um at L 0.2 um on an n-well at VDD, the tail
       and latch of the row above
     - 0.79 mV
     - 4.2 ns at 125 C
   * - the sizes above (the pair's n-well on TAIL, with 60 fF more on
       TAIL for it; tail 3 fingers; latch devices 12 fingers of 2.5 um at
       L 0.2 um)
     - 1.06 mV
     - 3.0 ns at -40 C
   * - the same with the pair and latch at L 0.35 and 0.3 um and a tail of
       4 fingers
     - 1.11 mV
     - 3.2 ns at -40 C

After extraction the delay grows by about a quarter (The figures), so a
schematic delay much over 3.5 ns at ss, 1.08 V would not keep the locked
5 ns. The sizes chosen keep the delay's margin; their offset is at the
edge of the row, and the run below gives its figure at the three corners.

Floorplan
---------

.. image:: sar8_comp_layout.png

The picture was drawn by ``characterise/layout_png.py`` (``-rd width=450``)
from the GDS that ``make comp-gds`` writes. The cell is 48.13 by 60.67 um.
Its two halves mirror about a vertical line.
The centre column holds, from the bottom, the VSS rail on Metal4, the
cross-coupled nmos, the cross-coupled pmos, the input pair and the tail
switch under the VDD rail, each centred on the axis, so the pair's common
centroid sits on it. Each wing holds one side's resets of X and Q, its
inverter and its NAND, the left wing the right one flipped; TAIL's reset
sits in the right wing's top slot. Metal4 stubs run from the primitives'
straps to Metal5 trunks in the channels beside the column, and the wings'
trunks have one length. INP and INN enter on Metal4 at the left edge, CLK,
OUTP and OUTN leave at the right edge, and CLK crosses the cell over the
VSS rail, away from the inputs, which cross its two trunks alike.

The latches' outermost buses are one side's gates, Q1 below and Q2 above,
so grounded Metal1 and Metal2 plates at one distance below and above each
latch give both an equal neighbour. Metal1 tabs over each plate's corners
tie it to the side of a ring, and each plate stands 0.22 um from the cells
beside it. The plates below and above the cross-coupled nmos face its ring's
0.4 um Metal1 side over 9.62 um, across a hole that the tabs close at its
ends, and 0.22 um is the space that rule M1.e asks beside Metal1 wider than
0.3 um over a run of more than 1 um. On the layout's first draft, without
them, the extraction held a few tenths of a fF more on one of Q1 and Q2 and
the extracted comparator about 1 mV of offset; a fifth of a fF more on one
side of X or Q moved its trip point by over 0.5 mV.
After extraction X1 and X2 carry 78.25 fF each, Q1 and Q2 62.53 fF, Q1B and
Q2B 13.17 and 13.19 fF, and TAIL 93.5 fF, most of it inside the
primitives' own cells. The extraction leaves out the input pair's n-well
(about 31 by 17 um) on TAIL, whose junction to the substrate loads TAIL
further.

``make comp`` builds the cell in about a second, and it is clean in
signoff's drc, lvs (with pins and sizes) and pex, and in ``make
check-rules``, whose ``rules/wide_metal.py`` measures the wide-metal spaces
that the kit's deck leaves unmeasured, the holes between the plates and the
ring among them (``doc/primitives.rst``, Our own rule checks).

The benches
-----------

The comp bench
~~~~~~~~~~~~~~

``benches/sar8_comp.py`` is the comp bench's command: at each corner it
runs ``benches/sar8_comp.sp`` on the extracted cell behind signoff's header
for that corner, and ``benches/sar8_comp_post.py`` reads the waveforms; at
tt it also runs the noise deck and its fit (Noise). The deck clocks six
decisions 20 ns apart, CLK low for 10 ns of each: TOP at the trip point
less, plus and less half an LSB (0.488 mV, 0.25 V/512), then at the high
end of its range (0.425 V), the low end (0.05 V) and the high end again,
so that every decision flips the SR latch. The trip point is found first,
on the same capacitors, by eight halvings of -5.12 to 5.12 mV (to 40 uV),
each a run of the first decision alone, and it holds the comparator's own
offset and what the kickback adds to it; the operating point starts the
SR latch with OUTN high, as a decision below the trip point leaves it.
From a start between the latch's two states the search had found -0.58 mV
at tt_1v08_hot where the latch in its states gives 0.14 mV. INP and INN each hang on 1.266 pF, the DAC's
array at tt (1.2257 pF) and TOP's own 40 fF, loaded from ideal sources
through ideal switches and floating from 0.5 ns before each falling edge
until 15 ns after it. Each output carries 10 fF for the logic. The
half-LSB step that TOP really takes is a = Ctot/(Ctot + Cp), 0.968, of the
bench's, so the bench's input is about 3% larger than the DAC's.

The post script prints:

- delay_ns: from CLK's falling edge through VDD/2 to the held decision,
  when both latch outputs have crossed VDD/2 (the later one), the worse of
  the two half-LSB decisions that flip the latch each way (the locked row
  comp_delay, 5 ns), and trip_mv, the trip point;
- delay_ends_ns: the same at TOP's ends, the worst of three (a row of our
  own, 5 ns), and wrong_decisions, the decisions whose held answer is not
  the sign of INP - INN less the trip point just before the edge (a row of
  our own, none);
- kick_lsb: TOP's step from just before the edge to the held decision, the
  larger of the two half-LSB decisions, and kick_diff_lsb the same step of
  INP - INN (printed, no limit);
- kick_residual_lsb: TOP's change over a whole clock cycle, from just
  before an edge to just before its source is switched back on, the
  largest of the six (a row of our own, 0.125 LSB: with the DAC's settling
  to 1/16 LSB it keeps TOP within 3/16 LSB at the next decision);
- energy_pj: VDD times the integral of its current over one clock period at
  half an LSB, the clock's own drive left out (a stretch row of our own,
  1 pJ).

A missing or garbled waveform file or log, a trip point past its range, or
a run cut short fails the bench with exit status 1, and signoff then counts
its rows as not measured. A decision whose latch does not flip counts in
wrong_decisions, and the delays that it leaves unmeasured are not printed,
so their rows fail as not measured.

The comp_offset bench
~~~~~~~~~~~~~~~~~~~~~

``benches/sar8_comp_offset.sp`` holds INN at VCM and INP at VCM + vd on
ideal sources, so it measures the comparator's own offset, without the
kickback. One run is one mismatch sample, and signoff runs 40 at each of
tt, ss_1v08_cold and ff_1v32_hot. The run bisects vd within itself: each
step alters INP's source and runs one transient with one falling edge, and
reads OUTP against OUTN 5.9 ns after it; the mismatch that the run drew
holds across the steps. Ten halvings of -102.4 to 102.4 mV leave an
interval of 0.2 mV, whose centre it prints as vos_mv, within 0.1 mV of the
trip point: the resolution, 0.2 mV, is under a tenth of the row's 3 mV.
Where one end of the range never moved, one more step decides at that end,
and an offset past the range, or a step that could not be read, leaves the
run without a vos_mv, so the row fails. The operating point starts the SR
latch with OUTN high; the trip point read from the other state differed by
about 0.1 mV on the comparator's first draft. The row's 3sigma statistic is
the mean of the 40 values less and plus three standard deviations.

CI runs this deck 240 times, 120 for the row and 120 for the fault, so it
takes a step of at most 100 ps, a reltol of 1e-3 and the KLU solver. On the
extracted comparator at tt, on the first mismatch sample, that gave
0.9 mV, as did the sparse solver with the same steps, and 50 ps with 1e-4,
13 halvings of 409.6 mV and the sparse solver gave 0.85 mV, each within the
0.2 mV interval of the others.

Noise
~~~~~

ngspice's transient holds no device noise, so ``benches/sar8_comp_noise.sp``
injects the input pair's channel thermal noise where it arises: a current
from TAIL to X1 and one from TAIL to X2, each sqrt(4 k T gamma gm(t)) n(t),
through the cell's labelled inner nets (a top-level element reaches
``xdut.x1``). n(t) is a unit Gaussian sequence with a one-sided density of
1/Hz, a piecewise-linear source of samples 50 ps apart drawn with the run's
seed, filled only in the first nanosecond after each falling edge, where
nearly all of the decision's noise enters. gm(t) is the input device's
transconductance at each instant, from two replicas of it in the deck
(32 fingers of 4 um, L 0.2 um, whose size a test holds to
``comp_sizes.tcl``) that copy the cell's TAIL, gate and drain, with gates
1 mV apart. gamma is 1.4: a scratch .noise run of one such device at tt
(not kept in the repository) gave S_id/(4 k T gm) = 1.39 with its source
at 0.8 V and 0.4 mA, rising to 1.75 at 4.2 mA.

The deck first finds the comparator's trip point by a noiseless bisection,
then takes 140 decisions, 8 ns apart, at seven levels around it (0, plus
and less 100, 200 and 400 uV), and writes each decision's input and outcome.
``benches/sar8_comp_noise_fit.py`` fits the probability of a one against
the input to a Gaussian's cumulative curve by maximum likelihood, and
prints its sigma as noise_uv (the stretch row comp_noise, 200 uV at tt),
with the fit's standard error, about 15% of sigma at 140 decisions. It
fails on a missing or garbled file, all ones or all zeros, a fit that does
not converge, more than 1% of decisions unresolved when CLK rises, or a
reset that leaves more than a tenth of sigma on X1 - X2. Only the input
pair's thermal noise is injected: the reset switches' kT/C on X1 and X2,
the latch's devices and the tail's are left out.

The fault
---------

``tests/faults/quarter_input.patch`` sets the input pair's ratio in
``comp_sizes.tcl`` from {8 8} to {8 2}, so M2, on INN, keeps 8 of its 32
fingers and the layout and the netlist both follow; ``make -B comp``
rebuilds the cell, which stays clean in drc and lvs. Its head gives the
hand estimate: with the pair in weak inversion a device's current goes as
its width times exp(Vsg/(n UT)), so equal currents need n UT ln 4 more Vsg
on M2, 47 mV at 27 C for n = 1.3, and the trip point moves to
INP - INN = +47 mV; M2's smaller drain lets X2 rise faster for its current
and takes some of that back. The scratch study gave +41.8 mV at tt on the
schematic of the sizes with a tail of two fingers.

In the run of commit 0d51e24 the faulted comparator read a mean offset of
84.5 mV (sigma 1.23 mV) at tt and 57.3 mV (sigma 0.93 mV) at ss_1v08_cold,
and at ff_1v32_hot every run went past the search's 102.4 mV and printed no
value. The hand estimate's weak inversion gives the least offset for a
width ratio; with the tail of three fingers the pair runs nearer moderate
inversion, where a quarter of the width needs about twice the overdrive,
and the offset comes out larger. But the unfaulted comparator already
misses comp_offset at tt and ff_1v32_hot, so signoff's faults check finds
that the entry quarter_input_offset can catch nothing, and it stands in
``signoff/pending`` until the row is met.

What is open
------------

- comp_offset is missed at tt and ff_1v32_hot (Offset), and with it the
  fault's entry cannot count. The next attempt raises the pair's gain
  before the latch or the latch devices' area at the same delay.
- The noise figure injects the input pair's thermal noise only, with a
  constant gamma, and its 140 decisions leave a standard error of about
  15%; the noise run takes about as long as the rest of the comp bench's
  thirteen corners.
- The trip point with both inputs on 1.266 pF is found from a start with
  OUTN high; the trip point after a high decision was not measured, so
  the latch's hysteresis is known only to stay under half an LSB, since
  every decision of the sequences was right.
- The core must give INN a capacitance matched to TOP's (The kickback),
  or the clock's common step of some 0.13 V becomes an offset of the same
  size.
- The extraction leaves out the input pair's n-well on TAIL.
- comp_energy, a stretch row of our own at 1 pJ, is missed at eight
  corners.

The figures
-----------

These are the figures of ``signoff run signoff/sar8.toml`` on commit
0d51e24, on the extracted cell (Magic's RC extraction), whose spec check
took 613 s on eight cores with the DAC's bench beside it. After that run
the comp bench took the KLU solver, and its trip point's search a reltol of
1e-3 and steps of up to 100 ps, to fit CI's time; on that run's extraction
at tt it then gave every figure the same to the digits printed, in 24.5 s
against 40.6 s (``benches/sar8_comp.sp``). Delays are in ns,
the trip point in mV, the kicks and the residual in LSB, the energy in pJ.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_ns
     - delay_ends_ns
     - wrong
     - trip point
     - kick_lsb
     - kick_diff_lsb
     - kick_residual_lsb
     - energy_pj
   * - tt
     - 2.139
     - 1.662
     - 0
     - 0.14
     - 132.7
     - 0.248
     - 0.041
     - 1.165
   * - tt_1v08_cold
     - 2.824
     - 2.226
     - 0
     - 0.06
     - 118.8
     - 0.232
     - 0.038
     - 0.886
   * - tt_1v08_hot
     - 2.656
     - 2.015
     - 0
     - 0.14
     - 118.7
     - 0.275
     - 0.036
     - 0.988
   * - tt_1v32_cold
     - 1.702
     - 1.340
     - 0
     - 0.22
     - 148.8
     - 0.203
     - 0.039
     - 1.404
   * - tt_1v32_hot
     - 1.847
     - 1.400
     - 0
     - 0.34
     - 147.8
     - 0.284
     - 0.040
     - 1.540
   * - ss_1v08_cold
     - 3.761
     - 2.947
     - 0
     - 0.02
     - 115.9
     - 0.203
     - 0.036
     - 0.849
   * - ss_1v08_hot
     - 3.369
     - 2.595
     - 0
     - 0.06
     - 116.4
     - 0.206
     - 0.038
     - 0.936
   * - ss_1v32_cold
     - 2.050
     - 1.617
     - 0
     - 0.14
     - 145.8
     - 0.135
     - 0.044
     - 1.348
   * - ss_1v32_hot
     - 2.207
     - 1.694
     - 0
     - 0.22
     - 145.0
     - 0.211
     - 0.042
     - 1.465
   * - ff_1v08_cold
     - 2.134
     - 1.673
     - 0
     - 0.10
     - 122.3
     - 0.284
     - 0.032
     - 0.929
   * - ff_1v08_hot
     - 2.088
     - 1.568
     - 0
     - 0.22
     - 122.6
     - 0.326
     - 0.032
     - 1.049
   * - ff_1v32_cold
     - 1.381
     - 1.081
     - 0
     - 0.38
     - 153.3
     - 0.277
     - 0.043
     - 1.470
   * - ff_1v32_hot
     - 1.522
     - 1.141
     - 0
     - 0.54
     - 153.4
     - 0.344
     - 0.053
     - 1.634

The locked comp_delay is met at every corner, at most 3.76 ns at
ss_1v08_cold against 5 ns; on the schematic the same bench read 3.21 ns
there, so the extraction adds about 17%. Every decision was right, with TOP
at either end of its range too, and what a cycle leaves on TOP is at most
0.053 LSB. The trip point, with the DAC's capacitance on both inputs and
the clock's kickback, lies within 0.54 mV of zero at every corner. The
common step that the clock puts on TOP is 116 to 153 LSB (0.11 to 0.15 V),
of which 0.13 to 0.34 LSB remains in INP - INN at the held decision. The
stretch row comp_energy, 1 pJ of our own, is missed at eight corners, with
up to 1.63 pJ at ff_1v32_hot.

Offset
~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean less 3 sigma
     - Mean plus 3 sigma
     - Samples from
   * - tt
     - 0.155
     - 1.159
     - -3.32
     - 3.63
     - -2.5 to 2.5
   * - ss_1v08_cold
     - -0.045
     - 0.815
     - -2.49
     - 2.40
     - -1.5 to 1.9
   * - ff_1v32_hot
     - 0.740
     - 2.389
     - -6.43
     - 7.91
     - -4.3 to 6.5

(mV, 40 samples at each corner, sigma with n - 1.) The locked comp_offset
is missed at tt and at ff_1v32_hot and met at ss_1v08_cold, and stays in
``signoff/pending`` with these figures. The spread grows with the tail's
current, at ff and 1.32 V most, as the scratch study's trades predicted:
the pair leaves weak inversion and its gain before the latch turns on
falls, so the latch's devices count for more. The comparator needs more of
that gain or larger latch devices at the same delay; that is the next
attempt, and none is recorded yet.

Noise and its hand estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the fit gave noise_uv = 128.7 uV with a standard error of 20.1 uV,
the centre at 222 uV (the trip point with the inputs on ideal sources and
the noise sources' replicas beside them), from 140 decisions of which none
was left unresolved, and with at most 7.3 uV left on X1 - X2 and Q1 - Q2 by
each reset. The stretch row comp_noise, 200 uV, is met.

A hand estimate of the integration phase: each input device's channel
noise, 4 k T gamma gm, integrates on its drain node, X1 or X2, of
capacitance Cx, while the pair carries the signal current gm v. Over the
time T that the nodes take to reach the cross-coupled pmos's threshold Vt,
Cx Vt = (I/2) T, the input-referred variance of the two devices is
4 k T gamma/(gm T), and with gm = (I/2)/(n UT) in weak inversion it becomes
(k T/Cx) x 4 gamma n UT/Vt: the nodes' kT/C, over the pair's gain to them,
Vt/(n UT), times 4 gamma. With Cx = 78.25 fF (the extracted X1), Vt =
0.35 V, n = 1.3 and gamma = 1.4 at 27 C it gives 169 uV; with Vt = 0.45 V,
149 uV. The reset switches leave kT/Cx, 230 uV, on each node, which over
that gain of 10.4 adds some 31 uV to the difference of the two.
The fit's 129 +- 20 uV lies within about two
of its standard errors of the estimate; weak inversion gives the largest
gm for the current, so the estimate leans high where the pair is not quite
there, and the deck injects the pair's noise only.
