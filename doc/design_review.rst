Findings of the design review
=============================

This is our table of the findings in the review of the plan, of the cases
from the second review of the plan, of the review of the dense capacitor
array (rows C1 to C4), the five findings of the review of the SAR ADC's
plan (rows S1 to S5), the four findings of the review after the
re-centring (rows R1 to R4) and the finding on the loop bench (row L1).
Each row gives the failing case in short,
its severity, what we did about it and the test or run that covers it. A
finding whose part is not built yet names the part of the work that will
carry it.

The tests named below run in ``make test``. The runs named below are
``signoff run signoff/primitives.toml``, ``signoff run
signoff/miller_opamp.toml``, ``signoff run signoff/sar8.toml``, ``make
check-rings``, ``make check-structure``,
``make check-rules``, ``make edges`` and ``make sizing``, all of which CI runs
on every build. ``make crossings`` and ``make span`` are run outside CI, and each row
that names them gives the commit of the run.

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 7 25 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - DC gain misses 60 dB at the hot corners
     - The second stage is bounded by the intrinsic gain of M6 at Vds 0.4 V,
       and the plan's search reached 59.2 dB at ff, 125 C, 1.08 V
     - high
     - Gain is the first study of the sizing
     - The gain study of ``make sizing`` (doc/sizing.rst, on commit 37d2ae1):
       over the lengths of the pair, the mirror and M6, M6's gm/Id, Cc and
       Rz, the hand design reaches 59.8 dB at ff, 125 C, 1.08 V with its
       mirror pole meeting equation 7. M6 at 2 um reaches 61.0 dB but leaves
       17 deg of phase margin. On the schematic (doc/opamp_schematic.rst,
       signoff sim on commit cc64a22) the gain is 60.37 dB at its worst
       corner, ff, 125 C, 1.08 V, and 60.45 dB in the loop bench. After
       extraction (``signoff run signoff/miller_opamp.toml`` on commit 37bdc08, with the sizes of commit 0283063) the gain is
       60.15 dB at ff, 125 C, 1.08 V and 60.21 dB in the loop bench, and the
       row is met at all thirteen corners (doc/opamp_layout.rst).
   * - 2
     - p2 rule ignores the first-stage node and the mirror doublet
     - Doublet at 23 and 46 MHz costs 17 deg at ss, 125 C, wcs
     - high
     - The sizing models the first-stage node and the mirror pole
     - ``make sizing`` places p2 with Cgs6 and part of the gate charge of M2
       and M4 at the first-stage node, adds the pole of Rz and that node, and
       the mirror's pole and zero, at every corner (the corner table of
       doc/sizing.rst). The model is an estimate, and the schematic runs
       replace it.
   * - 3
     - Mirror pole against the offset row at Cc 0.5 pF
     - Equation 7 at 10 GB allows 2.9 um2 of mirror device
     - high
     - Cc starts at 1 pF, equation 7 with a ratio of at least 3
     - The budget "mirror pole over UGF" in ``make sizing``: 3.94 at ss,
       125 C against 3, with the offset at 3 sigma at 2.42 mV against
       4.5 mV. The gain study shows the mirror at 4 um falling to 0.97. On
       the schematic the offset is 1.89 mV at mean plus three sigma at its
       worst corner, and the phase margin at least 58.0 deg (open loop) and
       63.4 deg (loop bench), doublet included (commit cc64a22). After
       extraction (``signoff run signoff/miller_opamp.toml`` on commit 37bdc08) the offset is 2.91 mV at mean plus
       three sigma at ss, -40 C, 1.08 V, and the phase margin at least
       56.72 deg open-loop and 60.34 deg in the loop bench, with the mirror
       node X at 84.8 fF of wiring.
   * - 4
     - UGF and supply current close only with a working zero
     - GB 22.7 MHz falls to 18.8 MHz after the doublet
     - high
     - gm1 targets 2 pi x 28 MHz x Cc at the worst corner
     - ``make sizing`` sizes gm1 at ss, 125 C with Cc at wcs, and its budget
       is met at 1.036 of the target. The supply current comes to 148.8 uA,
       under the 150 uA row and 49 uA over the 100 uA target. On the
       schematic (commit cc64a22) the UGF is at least 24.5 MHz open-loop and
       21.1 MHz in the loop bench, and the supply current at most 142.8 uA at
       1.2 V, over the 100 uA target. After extraction (``signoff run signoff/miller_opamp.toml`` on commit 37bdc08) the UGF
       is at least 22.61 MHz open-loop and 20.40 MHz in the loop bench, and the
       supply current at most 142.06 uA.
   * - 5
     - M8 bias stack lacks headroom
     - 0.04 to 0.09 V left for M12 at ss, -40 C, 1.08 V
     - high
     - Sweeps over Vsb, budget with the body effect of M10
     - The sweeps cover Vsb from 0 to 0.6 V, and ``make sizing`` takes M10 at
       Vsb = Vgs11: the stack leaves 0.183 V at ss, -40 C, 1.08 V against the
       0.1 V budget. Tests sizing-budget-1 to 6 hold the budget logic to
       values just past each side of its limit, in both orders. The
       schematic runs on commit cc64a22, and the extracted run
       (``signoff run signoff/miller_opamp.toml`` on commit 37bdc08), meet every binding row with M8 biased from
       that stack, but no bench prints the stack's headroom.
   * - 6
     - Magic batch mode and the test runner hide failures
     - A proc that raises an error under ``magic -dnull -noconsole`` exits 0,
       and so does a tcltest run with a failing test
     - high
     - Every Magic script runs under ``lib/run_magic``, whose driver exits 1
       on any Tcl error, so a make rule fails with it. ``tests/run.tcl``
       prints ``N passed, N failed`` and exits 1 on a failure or when it
       finds no test. The faults' build steps come with the faults.
     - Tests build-driver-1 to 4 (an error, an unparsed script, a missing
       script, a clean script), build-make-1 to 3 (a bad parameter in the
       size table fails make and writes no cell, the kit nokit fails, a good
       build passes) and build-runner-1 to 3. The faults mirror_gate and
       ring_segment in ``signoff/primitives.toml`` remake the cells with
       ``make cells`` after their patches, and the signoff run's faults check
       caught both.
   * - 7
     - M8 and M10 fit no primitive
     - Neither shares a source with another device
     - high
     - The mirror takes ``group named``, with a gate and a source for each
       device. Where two devices' units meet on a row, a dummy finger with
       its gate on the body parts their sources, so the row stays one
       diffusion with its end dummies.
     - Tests mirror-named-1 to 5 (the netlist of a named pair, a 2:1
       interdigitated pair, a group of one, three devices refused, the
       ports) and mirror-islands-2 (one diffusion island a row). The edge
       cells edge_mirror_n_named and edge_mirror_p_named pass signoff's drc
       and lvs and the structure check in ``make edges``.
   * - 8
     - pmos pair dummies forward-bias the pair's well
     - Dummies at VDD in an n-well tied to the tail: +33 % pair current at
       ff, 125 C, 1.32 V
     - medium
     - Every dummy of a pair stands on its row's diffusion with both strips
       on the row's end strip net (S, or D1 at one end and D2 at the other)
       and its gate on a Metal1 bar joined to its ring, so an nmos pair's
       dummy gates sit at the body B and a pmos pair's at the tail S, which
       also ties the n-well. A pmos dummy's p+ is at S or at a drain, never
       at VDD.
     - Tests netlist-devices-1 to 6 check that every dummy has its gate and
       body on B (nmos) or S (pmos) and both strips on one of S, D1 or D2,
       and that D1 and D2 carry as many dummies. Tests layout-islands-1 to 3
       find each row and its two dummies on one diffusion island. The
       signoff run's lvs cannot see the dummies' potential in the layout, so
       ``make check-structure`` (``rules/structure.py``, in CI) fails any row
       whose end dummy's gate is not on its body's net, for every primitive
       and every edge cell. Test structure-7 draws dummies at VDD in an
       n-well tied to the tail and sees both ends fail. In the op-amp's
       extracted netlist (``build/extracted/miller_opamp.spice``, commit
       37bdc08) the pair's 8 dummies have drain, gate, source and body on
       TAIL, and the supply current is at most 142.06 uA over the thirteen
       corners.
   * - 9
     - Equation 13 as printed sizes M8 2.2 times too wide
     - The factor Cc/(Cc + CL) belongs outside the root
     - medium
     - M8 is sized as (W/L)10 (gm6/gm10) Cc/(Cc + CL)
     - Tests sizing-triode-1 (the formula) and sizing-rz-1 (Rz gm6 = 1 + CL/Cc
       within 5 % at the design point, from the triode tables)
   * - 10
     - RC extraction on cells with no MOS
     - Magic's resistance extraction can fail on the rings and capacitor
       arrays
     - medium
     - The six rings and the three capacitor arrays have
       ``parasitics = "c"`` in ``signoff/primitives.toml``, and the pairs
       keep ``"rc"``
     - The signoff run's pex items for the six rings and the three capacitor
       arrays pass with ``"c"``, and the arrays' ratio rows are met on that
       extraction.
   * - 11
     - Slew equations on the wrong edges
     - The report's equations miss a swapped edge by a factor of 1.7
     - medium
     - SR- = I5/Cc and SR+ = min(I5/Cc, I7/(CL + Cc))
     - Tests sizing-slew-1 (finding 11's example, 16.4 V/us on both edges)
       and sizing-slew-2 (the rising edge set by I7). ``benches/step.sp`` on
       commit f031953 reads both edges at tt at 0.74 to 0.84 of I5/Cc, on
       the schematic and after extraction, where the report's I7/CL would
       put the falling edge 3.7 times higher (doc/opamp_benches.rst). Tests
       bench_step-1 to 10 hold the bench to its stand-in.
   * - 12
     - The yield row has no margin
     - 38 of 40 needs about 2 sigma of margin
     - medium
     - Budget targets at both ss, 1.08 V corners
     - ``make sizing`` meets the three yield-corner budgets in its model:
       gain 60.8 dB, UGF 29.0 MHz and phase margin 61.1 deg at their worst.
       On the schematic (commit cc64a22) ``benches/yield.sp`` passes 40 of 40
       samples at both ss, 1.08 V corners, with the phase margin at least
       59.5 deg at -40 C, and tests bench_yield-1 to 8 hold its pass rule.
       After extraction (``signoff run signoff/miller_opamp.toml`` on commit 37bdc08) 40 of 40 samples pass at both
       corners.
   * - 13
     - The shortened-input fault could not fail LVS
     - The pair proc draws and netlists from one call
     - medium
     - The fault's patch edits only M1's drawn geometry after placement
     - The faults short_input_lvs and short_input_offset in
       ``signoff/miller_opamp.toml`` (doc/opamp_faults.rst): on the CI run of
       commit 8411dee lvs found 9 pmos devices in the layout against 6 in
       the schematic, and the offset came to -18.26 mV at mean plus three
       sigma, against a first-order estimate near -10 mV at tt
   * - 14
     - Range benches measure the other stage at their ends
     - In unity gain the low end is the output floor of M6
     - low
     - Input range with the DC loop holding OUT at 0.4 V, output swing in an
       inverting stage
     - ``benches/range.sp`` (doc/opamp_benches.rst). On the extracted
       netlist at the thirteen corners (commit 472e77c) gm sets both ends of
       the input range, and the swing reaches within 61 mV of VSS and 24 mV
       of VDD
   * - R2-1
     - Ground rejection through Cc near 31 dB at 800 kHz, against the
       40 dB of the psrr_n_800k row
     - With ripple on VSS, M6's source moves with it, and above the dominant
       pole Cc ties M6's gate to OUT, so M6 acts as a diode and OUT follows
       VSS. The rejection is then the open-loop gain at 800 kHz, UGF/0.8 MHz,
       which is 31 dB at 28 MHz and 37 dB at 56 MHz.
     - medium (a stretch row)
     - The figure holds, and PSRR- is the open-loop gain at 800 kHz. The
       path is the mirror load and M6, both referred to VSS, and OUT still
       follows VSS with Cc taken out (doc/opamp_benches.rst). The
       compensation path that leaves the gate of M6 alone (Cc returned
       through a cascode) has not been compared. The row stays a stretch
       row, unmet.
     - ``benches/psrr.sp``, which read 28.82 to 34.89 dB after extraction
       in ``signoff sim signoff/miller_opamp.toml cmrr psrr`` on commit
       b8a3d0c, and 32.03 dB at tt against 32.03 dB from UGF/0.8 MHz.
       signoff prints the stretch row and refuses a pending row under which
       nothing fails
   * - R2-2
     - The buffer can't follow inputs much above 0.4 V, and no input span
       is agreed with the ADC
     - At ss, -40 C, 1.08 V the input can rise only to
       1.08 - 0.50 - 0.15 = 0.43 V before M5 leaves saturation, while an ADC
       centred on 0.4 V would ask for 0 to 0.8 V. Every row still passes,
       since the rows sit at 0.4 V.
     - medium
     - The case holds for the plan. Nothing was simulated, since the op-amp
       is not built. The rule we take: the driver is a unity-gain buffer for
       inputs from 0.2 to 0.4 V, the SAR ADC's input span is set to match,
       and the range bench fails at any corner that does not cover that
       span.
     - The rows cmr_lo (at most 0.2 V) and cmr_hi (at least 0.4 V) on
       ``benches/range.sp``. On commit 1214c1c the low end missed at the six
       125 C corners, worst 0.228 V. On the re-centred commit ff5ddcc the
       low end is at most 0.183 V (ff, 125 C, 1.32 V) and the high end at
       least 0.541 V (ss, -40 C, 1.08 V) after extraction, and both rows are
       met (doc/recentre.rst)
   * - C1
     - Units beside the dummy ring gain sideways coupling to a dummy plate on
       the shared net
     - A 6 um unit gains 0.39 fF (0.69 %) a dummy side, and in a 4 x 2 core
       no placement of 1:1:2:4 keeps every group under 0.5 %
     - high
     - The pattern gives every group as many ring sides per unit as the
       core's mean, scaling the counts where needed (1:1:2:4 as 2:2:4:8 in
       4 x 4, 1:2 as 3:6 in 3 x 3)
     - Tests caparray-sides-1 to 7; the three caparray ratio rows in
       ``signoff run signoff/primitives.toml`` (at most 0.090 % on commit
       4c7fe22)
   * - C2
     - A binary ratio cannot centre its one-unit groups
     - Every 256-unit core has an even side, and doubling would need a group
       of 256
     - medium
     - The two lone groups share the pair nearest the centre and mirror each
       other
     - Tests caparray-shape-7 and caparray-centroid-8; edge_caparray_binary in
       ``make edges``
   * - C3
     - The kit's deck flags no wide-metal space between separate shapes of
       one layer
     - Metal5 plates 20 um wide, 0.4 um apart, pass it
     - high
     - With the top shared, units stand 1.8 um apart from 8.805 um up, so the
       plates keep 0.6 um
     - ``rules/wide_metal.py`` in ``make check-rules`` on every library and
       edge cell, with tests rules-wide-1 to 4 and rules-limit-*; tests
       caparray-space-1 to 4 on arrays drawn at test time
   * - C4
     - The ratio rows cannot see what a common-centroid pattern is for
     - Magic values a cap_cmim from w and l alone
     - medium
     - Gradient tests on the pattern, and a stretch row of our own over the
       kit's capacitor mismatch
     - Tests caparray-linear-1 to 6 and caparray-radial-1 to 5; the stretch
       row caparray_large_ratio_mismatch (40 samples, at most 0.442 % on
       commit 4c7fe22)
   * - S1
     - The ADC's span starts below the buffer's input range at 125 C
     - In unity gain the buffer's input is VIN, and the first layout's low
       end was 0.224 to 0.228 V at 125 C
     - high
     - The op-amp was re-centred, and its gain, UGF and phase margin are held
       at both ends of the span as rows of our own. In unity gain the gain
       falls well before the range bench's low end, so VREFN is set where
       those rows hold, now 0.28 V (row R1)
     - The rows gain_vrefn, ugf_vrefn and pm_vrefn at 0.28 V in ``signoff run
       signoff/miller_opamp.toml`` (at least 56.72 dB, 22.41 MHz and
       57.92 deg on commit a6a4877); ``make crossings`` for the crossings and
       skewed corners; the end codes converted through the op-amp come with
       the ADC's core (sar8:spec:end_codes in ``signoff/pending``)
   * - S2
     - A quarter-LSB window at the carries is filled by the plan's own
       settling allowance
     - With TOP settled to a quarter LSB, the 63|64 transition moves by
       +0.125 LSB against the mid-scale offset's -0.25 LSB
     - medium
     - Each group's VREFP switch is sized for its plate, with all the
       wiring on it, to settle to 1/16 LSB within the bit cycle less the
       comparator's and the logic's share. Rows of our own hold the MSB's
       transient (settle) and every bit's estimate from its plate's time
       constant (bit_settle) within 30 ns. The carries' widths, in which the
       common offset cancels, come with the ADC's core
     - The rows settle and bit_settle in ``signoff run signoff/sar8.toml``
       (at most 12.71 and 15.53 ns, at ss_1v08_cold, on commit 0cc6ea2,
       doc/sar8_dac.rst); the carry runs come with the core, step 4 of the
       ADC's order of work (sar8:spec:carry_dnl in ``signoff/pending``)
   * - S3
     - The planted tail fault cannot fail comp_delay
     - A StrongARM latch at ss, 1.08 V, -40 C decides in 1.1 to 3.8 ns
       whatever its tail, against the old 10 ns
     - medium
     - The locked comp_delay row is 5 ns, and the comparator's fault puts
       one input device at a quarter of its width, which must fail
       comp_offset
     - The fault quarter_input_offset in ``signoff run
       signoff/sar8.toml`` on commit 0d51e24 (doc/sar8_comp.rst, The
       fault): a mean offset of 84.5 mV at tt and 57.3 mV at ss_1v08_cold
       under it, against 3 mV. comp_delay is met at every corner (at most
       3.76 ns at ss_1v08_cold). Not covered yet: comp_offset is missed on
       the unfaulted comparator at tt and ff_1v32_hot, so signoff's faults
       check finds that the fault can catch nothing, and both stand in
       ``signoff/pending`` (sar8:spec:comp_offset,
       sar8:faults:quarter_input_offset)
   * - S4
     - A swap of two lower bits passes the carry runs
     - 15 of the 28 possible swaps of two bits leave the codes 63, 127 and
       191 right
     - medium
     - The logic's fault swaps the controls of bits 7 and 6
     - Not yet: the core and its logic, step 4 of the ADC's order of work
       (sar8:spec:carry_dnl in ``signoff/pending``)
   * - S5
     - The mid-scale bisection cannot be the second simulation of the
       loop's DNL
     - It differs from the loop's transition only by the chain's offset, so
       a loop that doubled every DNL would still agree
     - medium
     - The loop's DNL at code 127 and its INL at mid-scale are computed from
       the extracted capacitances by the formulas (C128 less the groups of
       bits 0 to 6, over Ctot/256, less 1, and (C128/Ctot - 1/2) x 256) and
       held to the loop's within 0.02 LSB. The carries' transistor-level
       widths against the loop's come with the core
     - Test sar8-loop-hand on the weights that the dac bench wrote at tt
       in ``signoff run signoff/sar8.toml`` on commit 0cc6ea2, with tests
       sar8-loop-1 to 12; the carry comparison comes with the core
       (sar8:spec:carry_match in ``signoff/pending``)
   * - R1
     - The span's low end was set by the input range's criteria, but in unity
       gain the gain falls first
     - cmr_lo met at 0.183 V, yet 41 dB of gain at VIN = 0.2 V at ff,
       1.32 V, 125 C
     - high
     - VREFN is the lowest input at which our own gain, UGF and phase margin
       rows hold at every corner, crossing and skewed corner, plus 10 mV:
       0.28 V. The gain limit follows from the end_codes row (half an LSB
       between the end and mid-scale): 51.8 dB. The locked end_codes row
       runs at ff_1v32_hot too
     - ``make span`` on commit a6a4877 (doc/recentre.rst, The span with the
       skewed corners), with tests span-1 to span-14 of
       ``characterise/span.py``; the rows at VREFN in ``signoff run
       signoff/miller_opamp.toml``; end_codes itself comes with the ADC's
       core (sar8:spec:end_codes in ``signoff/pending``)
   * - R2
     - No skewed MOS corner was run
     - sf at 1.08 and 1.32 V, 125 C: 45.6 dB at 0.24 V against our own
       50 dB
     - medium
     - sf and fs at 1.08 and 1.32 V, -40 and 125 C join the crossings study,
       and the span is chosen over them. Every locked row that the ac and
       loop benches judge is met there; our own cmr_lo misses at sf, 125 C
       (0.2254 V against 0.2 V) and stays open after three recorded
       attempts, as honwick:crossings:cmr_lo in ``signoff/pending``
     - ``make crossings`` and ``make span`` on commit a6a4877
       (doc/crossings.rst, doc/recentre.rst); the attempts in
       doc/attempts.rst, The input range's low end at the skewed corners
   * - R3
     - The offset rows bounded a signed figure with a maximum only
     - A negative mean with a wide spread would pass a lone maximum
     - medium
     - The locked rows now hold both ends (-6 to 6 mV for the op-amp, -3 to
       3 mV for the comparator); our goal on the op-amp's offset likewise
       holds -4.5 to 4.5 mV
     - The offset row in ``signoff run signoff/miller_opamp.toml`` on commit
       a6a4877: -1.21 to 1.90 mV; the fault short_input_offset fails the
       minimum at all 13 corners, from -17.76 to -8.53 mV (doc/opamp_faults.rst).
       The comparator's row comes with the comparator (sar8:spec:comp_offset
       in ``signoff/pending``)
   * - R4
     - The span's top was left at 0.4 V although the input range reaches
       higher
     - A span of 0.24 to 0.4 V gives 0.625 mV steps
     - low
     - VREFP is the highest input at which cmr_hi, the swing and our own rows
       hold 10 mV above it: 0.53 V (cmr_hi 0.5412 V at ss_1v08_cold). Rows
       of our own at VREFP join the configuration, and cmr_hi's limit rises
       to 0.54 V. The span is 0.28 to 0.53 V, an LSB of 0.9766 mV
     - ``make span`` on commit a6a4877; the rows gain_vrefp, ugf_vrefp,
       pm_vrefp and cmr_hi in ``signoff run signoff/miller_opamp.toml``
       (at least 61.82 dB, 22.05 MHz, 56.47 deg and 0.5412 V on commit
       a6a4877)
   * - L1
     - The loop bench read its phase margin from a voltage probe alone
     - 53.27 deg by double injection at ff_1v32_cold
     - medium
     - Double injection; Rz and Cc set for INN's gate
     - Tests bench_loop-1 to 5; signoff's loop_pm, 58.20 deg
