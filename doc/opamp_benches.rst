The op-amp's benches
====================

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
