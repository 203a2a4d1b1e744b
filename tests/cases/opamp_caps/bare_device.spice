* Test input: a device line with a model and no nodes
.subckt amp VDD VSS INP INN OUT
X0 sg13_lv_nmos w=1u l=1u
Cw0 INN INP 1f
.ends
