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
0.9766 mV. The benches hold VCM at 0.3 V; the comparator will choose it.

Operation
---------

While sampling, SMP is high, so every bottom plate is on VIN, and TS is high
(TSB low), so TOP is on VCM. The top switch opens first, so the charge that
it leaves on TOP does not depend on the input. Then SMP falls and every
plate goes to VREFN, which puts TOP at VCM - a (VIN - VREFN), with
a = Ctot/(Ctot + Cp) for the groups' capacitance to TOP, Ctot, and TOP's own,
Cp. In each bit cycle, MSB first, the bit's plate leaves VREFN (N low) and
goes to VREFP (P high), and it stays there if TOP is still below VCM. The
controls must break before they make: a plate on two references at once
shorts them. B1 samples VIN like the others and then stays on VREFN, and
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
must stay within the op-amp's 2 pF at cap_wcs with the switches and wiring:
256 units of 1.6 um are 1.15 pF of cap_cmim there, and 2.1 um units,
the plan's first estimate, would be 1.95 pF before any wiring.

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

The switches stand under the feet in nine columns, one a group: B1 under its
bus in the left field, B2 under its bus in the right field, and B9 to B3
spread between them. Each column holds the group's VIN switch at the top,
its VREFP switch and its VREFN switch below it, with their A straps on one
vertical line, and a Metal4 riser joins the A straps to the group's foot. B1
and B2 climb to their buses on Metal2 under the bus fields, where the array
has no Metal2. Each row of switches has a band of Metal5 tracks above it
for its reference and its controls, which the G and B straps reach on
Metal4, and the tracks end in the ports at the left edge. A Metal1 rail
under each row joins the switches' rings, and VSS climbs the left edge to the
top switch.

TOP leaves the sheet at its top edge, on a TopMetal1 tab to the top switch
above the array's middle, so that no control line and no group's bus comes
near it. TS, TSB and VCM leave the top switch upwards. In the extraction
(``signoff extract signoff/sar8.toml sar8_dac``) TOP couples 23.8 fF to VSS,
3.4 fF to VCM and 0.8 and 0.6 fF to TS and TSB, and no more than the array's
own to any group.

The switches
------------

Every bottom-plate switch is an nmos with its gate at VDD when on. VREFP is
0.53 V, and at ss, 1.08 V and -40 C an nmos there has 0.55 V of gate drive
and a pmos with its gate at 0 has 0.53 V, so a transmission gate is no
better per um of width than the nmos alone. The nmos is weak there, and
narrow fingers are weaker still: from a DC sweep of one finger on the kit's
mos_ss models, its on-resistance at 0.53 V is 73 kOhm um in fingers of 4 um,
167 kOhm um at 1 um and 300 kOhm um at 0.3 um. Each group's VREFP
switch is sized to its group, so that every group's switch and units have a
time constant near 1.5 ns at that corner, and TOP moves as one pole. The
wiring that the extraction adds to each plate slows this down (see
Settling below). The
VIN switch has the 150 ns of sampling and takes half the width. The VREFN
switch, at 0.28 V, conducts some forty times better per um and is smaller
again.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - VIN switch
     - VREFP switch
     - VREFN switch
     - VREFP switch at ss, 1.08 V, -40 C, kOhm
   * - B1, B2
     - 1
     - 1 um x 1
     - 2 um x 1
     - 0.3 um x 1
     - 57
   * - B3
     - 2
     - 1 um x 1
     - 2 um x 1
     - 0.3 um x 1
     - 57
   * - B4
     - 4
     - 1 um x 1
     - 2 um x 1
     - 0.3 um x 1
     - 57
   * - B5
     - 8
     - 2 um x 1
     - 4 um x 1
     - 0.5 um x 1
     - 18
   * - B6
     - 16
     - 2 um x 1
     - 4 um x 1
     - 1 um x 1
     - 18
   * - B7
     - 32
     - 4 um x 1
     - 4 um x 2
     - 2 um x 1
     - 9.1
   * - B8
     - 64
     - 4 um x 2
     - 4 um x 4
     - 2 um x 2
     - 4.6
   * - B9
     - 128
     - 4 um x 4
     - 4 um x 8
     - 2 um x 4
     - 2.3

Every switch is ``mos_switch`` at L = 0.13 um in its own p+ ring, with a
dummy at each end of its row. The top switch is a transmission gate of four
1 um fingers a side.

The first sizes took the VIN and VREFP switches at 0.25 um of width a unit,
down to 0.3 um. At ss_1v08_cold the dac bench then read B3 6.9 % lower at
1 MHz than at 100 kHz (9.23 against 9.91 fF). B3's plate has 10 fF to TOP
but 81 fF of wiring in all, 63 fF of it to the other groups' plates, which
their switches hold, and with its 0.5 um switch at about 0.5 MOhm that node
has a time constant near 45 ns, far beyond a bit cycle. Fingers of 2 um and
more cured it: the weights at that corner now follow the cap_cmim and
wiring of the other corners.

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
  (59 uV), from that value. Our row holds it within 30 ns: the 40 ns bit
  cycle less 5 ns for the comparator (the locked comp_delay) and 5 ns that we
  leave the logic. A leak that drifts TOP over the whole conversion is not
  a settling error, and ending the run at the bit cycle keeps it out (at
  ff_1v32_hot TOP drifts 0.8 uV/ns with the top switch open).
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
largest |DNL| and |INL| in both orders and both signs, and to failing on a
missing, empty or garbled weight file. Tests sar8-dac-post-1 to 19 hold the
post script to its figures and its settling time on written waveforms.

RESULTS_PLACEHOLDER
