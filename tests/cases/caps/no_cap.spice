* Test input: an extraction with no capacitor on D2
.subckt no_cap D1 D2 G1 G2 S B
C0 G1 B 1f
C1 G2 B 1f
C2 D1 B 1f
.ends
