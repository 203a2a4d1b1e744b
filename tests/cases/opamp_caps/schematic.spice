* Test input: a schematic of two instances, the top subcircuit first
.subckt amp VDD VSS INP INN OUT
Xpair X Y INN INP TAIL pair
Xload X Y X VSS VSS load
.ends amp
.subckt pair D1 D2 G1 G2 S
XM1 D1 G1 S S sg13_lv_pmos w=1u l=1u
.ends pair
.subckt load D1 D2 G S B
.ends load
