* Test input: a schematic whose instance is of a cell with no subcircuit
.subckt amp VDD VSS INP INN OUT
Xpair X Y INN INP TAIL pair
.ends amp
