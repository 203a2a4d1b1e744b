* Test input: an extraction in which G2 appears nowhere
.subckt no_net D1 D2 G1 S B
X0 D1 G1 S B sg13_lv_nmos w=1u l=0.5u
C0 G1 B 1f
C1 D1 B 1f
C2 D2 B 1f
.ends
