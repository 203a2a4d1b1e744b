The SAR ADC's DAC
=================

sar8_dac is the charge-redistribution DAC of the 8-bit SAR ADC. It is a
binary cap_cmim array with the top plate shared, TOP, which the comparator
reads against VCM, and it samples on the bottom plates. Group B1 is the
termination unit, B2 to B9 are bits 0 to 7, and the ratio is 1 1 2 4 8 16 32
64 128, 256 units in all. Each group's bottom plate has three nmos switches,
to VIN, VREFP and VREFN, and TOP has a transmission gate to VCM.
``blocks/sar8/dac_layout.tcl`` draws it from the primitives that
``dac_netlist.tcl`` draws from ``dac_sizes.tcl``, so the layout and the
netlist come from one set of sizes, and ``make dac`` writes
``build/mag/sar8_dac.mag`` beside ``build/spice/sar8_dac.spice``.

The span is the one that the re-centring set (doc/recentre.rst, The span
with the skewed corners): VREFN = 0.28 V and VREFP = 0.53 V, an LSB of
0.9766 mV. The benches hold VCM at 0.3 V until the comparator chooses it.

Operation
---------

While sampling, SMP is high, so every bottom plate is on VIN, and TS is high
(TSB low), so TOP is on VCM. The top switch opens first, so the charge that
it leaves on TOP does not depend on the input. Then SMP falls and every
plate goes to VREFN, which puts TOP at VCM - a (VIN - VREFN), with
a = Ctot/(Ctot + Cp) for the groups' capacitance to TOP, Ctot, and TOP's own,
Cp. In each bit cycle, MSB first, the bit's plate leaves VREFN (N low) and
goes to VREFP (P high), and it stays there if TOP is still below VCM. The
controls must break before they make, since a plate on two references at
once shorts them. B1 samples VIN like the others and then stays on VREFN, and
its VREFP switch is kept off.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - the n-well of the top switch's pmos
   * - VSS
     - ground
     - every p+ guard ring, the substrate
   * - VIN
     - input
     - the sampled input, from the op-amp in unity gain
   * - VREFP, VREFN
     - reference
     - the span's ends, 0.53 V and 0.28 V
   * - VCM
     - reference
     - TOP's level while sampling
   * - TOP
     - output
     - the shared top plate, to the comparator
   * - TS, TSB
     - control
     - the top switch's nmos and pmos gates, on while TS is high
   * - SMP
     - control
     - every group's VIN switch, on while high
   * - P1 to P9
     - control
     - group Bk's VREFP switch, on while Pk is high
   * - N1 to N9
     - control
     - group Bk's VREFN switch, on while Nk is high

The array
---------

The array is ``caparray`` with the top plate shared at a unit of 1.6 um,
4.10 fF of cap_cmim at cap_typ. At the 1.54 um limit a row holds only three
stubs a side, so 256 units fit no better core than 128 x 2, whose four
corner units go to two groups (doc/primitives.rst, The smallest unit). From
1.6 um a row holds four stubs a side and the core is 32 x 8, with one ring
of dummy units, 84 of them. The unit is no larger, because the load on VIN
must stay within the op-amp's 2 pF at cap_wcs with the switches and wiring.
There 256 units of 1.6 um are 1.15 pF of cap_cmim, and 2.1 um units, the
plan's first estimate, would be 1.95 pF before any wiring.

Floorplan
---------

.. image:: sar8_dac_layout.png

The picture was drawn by ``characterise/layout_png.py`` from the GDS that
``make dac-gds`` writes, with TopMetal1 hidden so that the units and their
stubs show. The cell is 60.79 um wide and 179.91 um tall, 10,939 um2.

The array stands on top. Its groups' buses run in the bus fields either side
of it, 8.1 um from the TopMetal1 sheet, beyond the extraction's side halo, and
each group's two buses are joined by a U foot under the array. B1 and B2
have one unit each, so the array gives them a short bus in one field and no
foot.

The switches stand under the feet in nine columns, one a group, with B1
under its bus in the left field, B2 under its bus in the right field, and
B9 to B3 spread between them. Each column holds the group's VIN switch at the top,
its VREFP switch and its VREFN switch below it, with their A straps on one
vertical line, and a Metal4 riser joins the A straps to the group's foot. B1
and B2 climb to their buses on Metal2 under the bus fields, where the array
has no Metal2. Each row of switches has a band of Metal5 tracks above it
for its reference and its controls, which the G and B straps reach on
Metal4, and the tracks end in the ports at the left edge. A Metal1 rail
under each row joins the switches' rings, and VSS climbs the left edge to the
top switch.

TOP leaves the sheet at its top edge, on a TopMetal1 tab to the top switch
above the array's middle, so that no group's bus and no control line but the
top switch's own comes near it. It is kept apart by distance, and no shield
is drawn. TS, TSB and VCM leave the top switch upwards. In the extraction
(``signoff extract signoff/sar8.toml sar8_dac``) TOP couples 23.8 fF to VSS,
3.4 fF to VCM and 0.8 and 0.6 fF to TS and TSB, and no more than the array's
own to any group.

The switches
------------

Every bottom-plate switch is an nmos with its gate at VDD when on. VREFP is
0.53 V, and at ss, 1.08 V and -40 C an nmos there has 0.55 V of gate drive
and a pmos with its gate at 0 has 0.53 V, so a transmission gate is no
better per um of width than the nmos alone. The nmos is weak there, and
narrow fingers are weaker still. In a DC sweep of one finger on the kit's
mos_ss models, its on-resistance at 0.53 V is 73 kOhm um in fingers of 4 um,
167 kOhm um at 1 um and 300 kOhm um at 0.3 um.

A plate carries more than its units. Neighbouring Metal5 plates of two
groups face each other across 0.24 um, and each group's stubs and buses run
beside the others', so that in the extraction B4's plate has 121 fF to the
other groups' plates against its 19.6 fF to TOP, and B9's 605 fF against
612.6 fF. When a bit's plate moves, the other plates are held by their
switches, so all of that is charged through the bit's switch. Each group's
VREFP switch is therefore sized for a time constant near 2.5 ns at
ss_1v08_cold on everything that its plate carries. The VIN switch has the
150 ns of sampling, during which every plate moves with VIN and the
coupling between plates carries no charge, so it takes less. The VREFN
switch, at 0.28 V, conducts some forty times better per um and is smaller
again.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - VIN switch
     - VREFP switch
     - VREFN switch
     - VREFP switch at ss_1v08_cold, kOhm
   * - B1, B2
     - 1
     - 1 um x 1
     - 2 um x 1
     - 0.3 um x 1
     - 57
   * - B3, B4
     - 2, 4
     - 1 um x 1
     - 4 um x 1
     - 0.3 um x 1
     - 18
   * - B5
     - 8
     - 2 um x 1
     - 4 um x 2
     - 0.5 um x 1
     - 9.1
   * - B6
     - 16
     - 2 um x 1
     - 4 um x 3
     - 1 um x 1
     - 6.1
   * - B7
     - 32
     - 4 um x 1
     - 4 um x 4
     - 2 um x 1
     - 4.6
   * - B8
     - 64
     - 4 um x 2
     - 4 um x 8
     - 2 um x 2
     - 2.3
   * - B9
     - 128
     - 4 um x 4
     - 4 um x 12
     - 2 um x 4
     - 1.5

Every switch is ``mos_switch`` at L = 0.13 um in its own p+ ring, with a
dummy at each end of its row. The top switch is a transmission gate of four
1 um fingers a side.

We came to these sizes in two steps. The first sizes took the VIN and VREFP
switches at 0.25 um of width a unit, down to 0.3 um, for one time constant
with the units alone. At ss_1v08_cold the dac bench then read B3 6.9 %
lower at 1 MHz than at 100 kHz (9.23 against 9.91 fF). B3's plate has 10 fF
to TOP but 81 fF of wiring in all, and its 0.5 um switch, about 0.5 MOhm
there, gave that node a time constant near 45 ns. Fingers of 2 um and more
cured the weights, but the plates' time constants that the bench now prints
(see below) were still 3.6 to 7.9 ns for B4 to B8 at that corner, which by
that estimate put bits 2, 4, 5 and 6 past the 30 ns. The VREFP switches were widened again for
the plates' whole capacitance, to the sizes above.

The dac bench
-------------

``benches/sar8_dac.sp`` runs at every corner on the extracted netlist, and
``benches/sar8_dac_post.py`` reads what it wrote.

* Weights. With the top switch open, TOP is driven with 1 V of AC at 1 MHz
  and every plate is on VREFN. Then each group in turn is moved to VREFP,
  and its capacitance to TOP is the current that VREFP then carries, less
  what VREFP carries with no group on it. TOP's total capacitance comes from
  the current of its source, and Cp is that less the nine groups.
* load_pf: while sampling, VIN carries 1 V of AC at 10 MHz, a frequency that
  the 150 ns of sampling sees, and the load is the imaginary part of its
  current over 2 pi f, at VIN = 0.28, 0.405 and 0.53 V. The row takes the
  largest.
* settle_ns: the bench samples 0.405 V, opens the top switch, puts every
  plate on VREFN, and moves B9's plate from VREFN to VREFP at 20.5 ns. The
  run ends 40 ns later, at the end of the bit cycle, and the final value is
  TOP's mean over its last 5 ns, where the comparator decides. The figure is
  the last time that TOP lies more than 1/16 LSB at TOP, a (VREFP - VREFN)/4096
  (59 uV), from that value. Our row holds it within 30 ns, the 40 ns bit
  cycle less 5 ns for the comparator (the locked comp_delay) and 5 ns that we
  leave the logic. A leak that drifts TOP over the whole conversion is not
  a settling error, and ending the run at the bit cycle keeps it out (at
  ff_1v32_hot TOP drifts 0.8 uV/ns with the top switch open).
* bit_settle_ns: in the same AC runs, each group's current lags TOP's drive
  by its plate's time constant, the switch against everything on the plate,
  so that the current's real part over its imaginary part is omega tau. Bit
  b's plate moves 2^b LSB and needs ln(16 x 2^b) time constants to settle to
  1/16 LSB, and the figure is the longest of those over the eight bits. A
  second row of our own holds it within the same 30 ns. It is an estimate,
  because the other plates' own lag adds a cross term, which reads as a time
  constant of -0.1 to -0.6 ns at tt, where the switches are strong, so the
  figure means something only where the time constants are some nanoseconds.
* dnl_lsb and inl_lsb come from ``benches/sar8_loop.py`` on the nine weights.

The behavioural loop
--------------------

``benches/sar8_loop.py`` converts a ramp of 1,024 points a code with an
ideal comparator: a bit is kept while the weights kept so far and its own
stay below x Ctot, x = (VIN - VREFN)/(VREFP - VREFN). The code widths of codes
1 to 254 over their mean give the DNL, so the end points' gain and offset
drop out, and the INL of each transition is the sum of the DNL below it. A
code's width is counted in ramp points, so the figures resolve about
0.001 LSB. Tests sar8-loop-1 to 12 hold it to ideal weights (zero
everywhere), to a DNL of 0.49 and 0.51 LSB at code 127 set by B9, to the
largest \|DNL\| and \|INL\| in both orders and both signs, and to failing on a
missing, empty or garbled weight file. Tests sar8-dac-post-1 to 23 hold the
post script to its figures and its settling time on written waveforms.

The run
-------

The figures below come from ``signoff run signoff/sar8.toml`` on a clean
worktree of commit 0cc6ea2. It ended SIGNOFF OPEN. The drc, lvs (ports
and sizes) and pex checks passed on sar8_dac, every row of the DAC was met
and the cut-unit fault was caught twice, while the comparator's and the
core's rows stay in ``signoff/pending`` until their parts are built.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - dac_load
     - at most 2 pF
     - 1.904 pF
     - ss_1v32_hot
   * - dnl
     - at most 0.5 LSB
     - 0.322 LSB
     - ff_1v08_cold
   * - inl
     - at most 0.5 LSB
     - 0.388 LSB
     - ff_1v08_cold
   * - dnl_mismatch (40 samples)
     - at most 0.5 LSB
     - 0.351 LSB
     - tt, sample 12
   * - settle (our own)
     - at most 30 ns
     - 12.71 ns
     - ss_1v08_cold
   * - bit_settle (our own)
     - at most 30 ns
     - 15.53 ns
     - ss_1v08_cold
   * - dnl_127_sigma (our own, stretch)
     - at most 0.17 LSB
     - 0.082 LSB
     - tt, 40 samples

The weights against the drawn areas
-----------------------------------

At tt each unit is 4.096 fF of cap_cmim (1.5 fF/um2 on 2.56 um2 and
40 aF/um on 6.4 um). The wiring is what the extraction adds between the
group and TOP, and the error is the group's weight against its share of
Ctot, in LSB of Ctot/256 = 4.788 fF.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - cap_cmim, fF
     - Wiring, fF
     - To TOP, fF
     - Wiring a unit, fF
     - Error, LSB
   * - B1
     - 1
     - 4.096
     - 0.536
     - 4.632
     - 0.536
     - -0.032
   * - B2
     - 1
     - 4.096
     - 0.536
     - 4.632
     - 0.536
     - -0.032
   * - B3
     - 2
     - 8.192
     - 0.960
     - 9.152
     - 0.480
     - -0.088
   * - B4
     - 4
     - 16.384
     - 3.177
     - 19.562
     - 0.794
     - +0.086
   * - B5
     - 8
     - 32.768
     - 6.542
     - 39.310
     - 0.818
     - +0.211
   * - B6
     - 16
     - 65.536
     - 10.496
     - 76.032
     - 0.656
     - -0.119
   * - B7
     - 32
     - 131.072
     - 21.986
     - 153.058
     - 0.687
     - -0.031
   * - B8
     - 64
     - 262.144
     - 44.499
     - 306.643
     - 0.695
     - +0.047
   * - B9
     - 128
     - 524.288
     - 88.357
     - 612.645
     - 0.690
     - -0.039

No group's bus reaches TOP, because the bus fields stand beyond the
extraction's halo, and so do the switches and their wiring. What the wiring adds is the
units' own surroundings. A unit beside the dummy ring faces a dummy's Metal5
plate, which is on TOP, and each such side adds about 0.65 fF. The 32 x 8
core has 0.3125 ring sides a unit on average, and the pattern gives each
group that share only where its count allows. B4 and B5 have 0.5, B6 0.25
and B1 to B3 none. That is nearly the whole of their error, and it sets the
DNL. Code 15 (B6 against B2 to B5) and its images are the widest miss,
-0.296 LSB at tt. A pattern that shared the ring sides out by absolute
weight rather than by each group's count would take it to about 0.23 LSB by
our estimate of 0.65 fF a side, but we have not drawn one.

The figures at every corner
---------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Ctot, fF
     - Cp, fF
     - load, pF
     - DNL, LSB (code)
     - INL, LSB (transition)
     - DNL at 127, LSB
     - INL at 128, LSB
     - settle, ns
   * - tt
     - 1225.7
     - 39.4
     - 1.795
     - -0.296 (47)
     - +0.357 (76)
     - -0.112
     - -0.039
     - 2.39
   * - tt_1v08_cold
     - 1225.4
     - 39.4
     - 1.790
     - -0.296 (207)
     - +0.357 (76)
     - -0.113
     - -0.040
     - 5.01
   * - tt_1v08_hot
     - 1226.1
     - 39.6
     - 1.797
     - -0.295 (15)
     - +0.357 (76)
     - -0.113
     - -0.040
     - 3.31
   * - tt_1v32_cold
     - 1225.4
     - 39.2
     - 1.795
     - -0.295 (15)
     - +0.357 (76)
     - -0.112
     - -0.039
     - 1.87
   * - tt_1v32_hot
     - 1226.1
     - 39.4
     - 1.801
     - -0.295 (15)
     - +0.357 (76)
     - -0.111
     - -0.039
     - 2.02
   * - ss_1v08_cold
     - 1323.4
     - 39.9
     - 1.888
     - -0.274 (15)
     - +0.329 (76)
     - -0.097
     - -0.033
     - 12.71
   * - ss_1v08_hot
     - 1324.4
     - 39.9
     - 1.897
     - -0.274 (15)
     - +0.331 (76)
     - -0.105
     - -0.037
     - 2.18
   * - ss_1v32_cold
     - 1323.7
     - 39.4
     - 1.897
     - -0.274 (47)
     - +0.331 (76)
     - -0.103
     - -0.036
     - 2.02
   * - ss_1v32_hot
     - 1324.4
     - 39.7
     - 1.904
     - -0.274 (47)
     - +0.331 (76)
     - -0.103
     - -0.036
     - 2.19
   * - ff_1v08_cold
     - 1127.1
     - 39.2
     - 1.690
     - -0.322 (47)
     - +0.388 (76)
     - -0.121
     - -0.043
     - 1.07
   * - ff_1v08_hot
     - 1127.7
     - 39.4
     - 1.695
     - -0.322 (47)
     - +0.387 (76)
     - -0.121
     - -0.043
     - 2.69
   * - ff_1v32_cold
     - 1127.1
     - 39.0
     - 1.693
     - -0.322 (79)
     - +0.387 (76)
     - -0.121
     - -0.043
     - 1.60
   * - ff_1v32_hot
     - 1127.7
     - 39.2
     - 1.698
     - -0.322 (175)
     - +0.387 (76)
     - -0.121
     - -0.043
     - 1.88


The cap corner scales the cap_cmim and not the wiring, so Ctot moves by
-8 % at cap_bcs and +8 % at cap_wcs and the errors with it, from 0.274 LSB
of DNL at ss to 0.322 at ff. The code of the largest \|DNL\| hops between 15,
47, 79 and the like, because every code with the same run of trailing ones
is equally wide in a binary DAC and one ramp point decides among them. Cp,
TOP's capacitance to everything but the groups, is 39 to 40 fF, so that
a = Ctot/(Ctot + Cp) is 0.966 to 0.971.

The load
--------

At tt VIN drives 1.795 pF while sampling. The netlist holds 1.226 pF of it
between the plates and TOP (1.049 pF of cap_cmim and 0.177 pF of wiring)
and 0.239 pF of wiring from the plates and VIN to VSS, the references and
the controls. The other 0.33 pF is the switches' own, the channels and both
junctions of the 36 um of VIN switches, which are on, and the plate side of
the 145 um of VREFP and VREFN switches, which are off, about 1.8 fF a um of
width. The load is largest at ss_1v32_hot, 1.904 pF, 5 % under the
op-amp's 2 pF, and it grew by 0.06 pF when the VREFP switches were widened
for their plates.

Mismatch
--------

The kit's cap_cmim takes a factor agauss(1, 0.01) for each instance (with
mm_ok set) and scales the instance's whole capacitance by
1 + (factor - 1)/sqrt(w l / 1 um2). Every unit therefore varies on its own,
by 1 %/1.6 = 0.625 % (1 sigma) of its 4.096 fF, 0.0256 fF, and the wiring
does not vary. The DNL at code 127 sets B9's 128 units against the 127 of
B2 to B8, so its sigma is sqrt(255) x 0.0256 fF over the LSB of 4.788 fF,
0.085 LSB. The 40 samples at tt give a sigma of 0.082 LSB about a mean of
-0.109 LSB (the systematic -0.112), within the 11 % that 40 samples allow.
The largest \|DNL\| of a sample lies between 0.236 and 0.351 LSB, so the
systematic 0.296 at code 15, where the spread is only sqrt(31) x 0.0256 fF,
0.030 LSB, still dominates. The MOS mismatch of the switches varies too and
does not reach the weights.

Settling
--------

At ss_1v08_cold TOP settles to 1/16 LSB 12.71 ns after the MSB's plate
starts for VREFP, and within 5.01 ns at every other corner. The plates' time
constants at that corner are 0.3 to 2.5 ns (B9 2.04 ns, B7 2.45 ns), so the
slowest bit needs 15.53 ns by the estimate (B9, ln 2048 x 2.04 ns), which is
within 25 % of the transient's 12.71 ns for the same plate. The transient
settles faster than the estimate because its gate drive is larger while the
plate is still low.

The plates' wiring is what slows the switches down. On the first sizes the
schematic netlist, which has no wiring, settled in 5.4 ns at
ss_1v08_cold and the extracted netlist in 17.3 ns, with B9's plate carrying
666 fF of wiring to other nets beside its 612.6 fF to TOP. We did not run
the schematic again on the final sizes.

The hand checks
---------------

* The loop's DNL at code 127 and INL at mid-scale: test sar8-loop-hand
  computes (C128 - the groups of bits 0 to 6)/(Ctot/256) - 1 and
  (C128/Ctot - 1/2) x 256 from the weights that the bench wrote at tt in
  this run (``tests/fixtures/sar8_dac/weights_tt.csv``), -0.112 and
  -0.039 LSB, and holds the loop's figures to them within 0.02 LSB. The
  formula's INL takes the termination and B2 alike, which they are here
  (4.632 fF each). Where they differ by d LSB, the two part by about d/2.
* The weights against the drawn areas, in the table above.
* The settling: the post script's settling time is held by tests
  sar8-dac-post-1 to 8 to exponentials whose crossing of the band was worked
  out beforehand, and the bit estimate by tests sar8-dac-post-20 to 23. The
  transient and the estimate agree within 25 % at ss_1v08_cold.
* The load, against the capacitors and wiring of the netlist, above.

The fault
---------

``tests/faults/cut_msb_unit.patch`` leaves the first B9 unit that the array
draws without its Via4, in the layout only. In this run lvs failed on it,
with 10 cap_cmim in the layout against 9 in the schematic once the units of
a group, which are in parallel, count as one, and with the loose bottom
plate's net, which matches nothing. The dnl row failed at all 13 corners.
Code 127 went missing, a DNL of -1, against the hand estimate of
-0.97 LSB that the patch's head works out. At tt B9 lost 3.90 fF, and the
loose plate, which still couples to B8 and B6, added 0.48 fF to them, which
takes the code over the edge.

CI
--

The ADC's part of CI is ``signoff run signoff/sar8.toml``, 53 runs of the dac
bench (13 corners and 40 samples, 15 to 20 s each on the extracted netlist)
and the two fault entries. On a clean clone of commit 0cc6ea2 with an empty
HOME, held to two cores, it took 576 s of the 2256 s that ``.ci/run`` took,
within the 20 minutes that the plan gives the ADC.

That run and the one above agree in every figure but the settling times,
which moved by up to 0.12 ns (12.69 against 12.71 ns at ss_1v08_cold).
Magic's resistance extraction does not always attach a device to the same
tap of a wire, so the RC netlist differs from one extraction to the next,
and only the transient sees it.
