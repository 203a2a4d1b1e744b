* Test input: a schematic whose instance has a node too few for its cell
.subckt amp VDD VSS INP INN OUT
Xpair X Y INN INP pair
.ends amp
.subckt pair D1 D2 G1 G2 S
.ends pair
