* Test input: an extraction cut short in the middle of a line
.subckt amp VDD VSS INP INN OUT
X0 x__a_1t0 INN__label3xt1 tail__w_1t0 tail__w_1t0 sg13_lv_pmos w=5.5u l=1u
Cw0 INN__label3xt1 INP__label2xt1 1f
Cw1 INN INP
