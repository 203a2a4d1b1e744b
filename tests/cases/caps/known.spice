* Test input: an extracted pair with known capacitors, G1 2.25 fF, G2 1.5 fF, D1 0.25 fF, D2 3 fF
.subckt known D1 D2 G1 G2 S B
X0 D1 G1 S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u
X1 D2 G2 S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u
C0 G1 B 1.5f
C1 G1 G2 500a
C2 D1 G1 0.25f
C3 D2 B 2e-15
C4 G2 D2 1f
.ends
