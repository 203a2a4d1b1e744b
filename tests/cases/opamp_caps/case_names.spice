* Test input: a schematic with two nets whose names differ only in case
.subckt amp VDD vdd VSS
Xload VDD vdd VSS load
.ends amp
.subckt load A B C
.ends load
