* Test input: a capacitor whose value is no number
.subckt amp VDD VSS INP INN OUT
Cw0 INN INP 1.5x
.ends
