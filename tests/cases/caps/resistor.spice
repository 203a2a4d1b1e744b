* Test input: a resistor, which the capacitance tally does not read
.subckt resistor D1 D2 G1 G2 S B
C0 G1 B 1f
C1 G2 B 1f
C2 D1 B 1f
C3 D2 B 1f
R0 G1 G1_1 10
.ends
