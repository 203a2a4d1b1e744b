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
