* Test input: a capacitor with an unreadable value
.subckt bad_value D1 D2 G1 G2 S B
C0 G1 B 1.5x
C1 G2 B 1f
C2 D1 B 1f
C3 D2 B 1f
.ends
