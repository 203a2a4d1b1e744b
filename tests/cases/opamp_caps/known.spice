* Test input: an extraction in pieces with known capacitors, as signoff writes it
* X: VSS 3, Y 0.25. Y: VSS 3, X 0.25. INN: INP 2, TAIL 4. INP: INN 2, TAIL 4.
* TAIL: INN 4, INP 4, VDD 1000. OUT is on a device only.
.subckt amp VDD VSS INP INN OUT
X0 x__a_1t0 INN__label3xt1 tail__w_1t0 tail__w_1t0 sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5.5u l=1u
X1 y__a_2t0 INP__label2xt1 tail__w_1t1 tail__w_1t0 sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5.5u l=1u
X2 x__a_1t1 x__a_1t1 VSS VSS sg13_lv_nmos w=1u l=2u
X3 y__a_2t1 x__a_1t1 VSS__label1xt3 VSS sg13_lv_nmos w=1u l=2u
X4 OUT__label4xt0 y__a_2t1 VSS VSS sg13_lv_nmos w=1u l=1u
Rw0 INN INN__label3xt1 10.5
Rw1 x__a_1t0 x__a_1t1 3
Cw0 INN__label3xt1 INP__label2xt1 1f
Cw1 INN INP 1e-15
Cw2 x__a_1t0 VSS 2.5e-15
Cw3 x__a_1t1 VSS__label1xt3 500a
Cw4 y__a_2t0 VSS 3f $ **FLOATING
Cw5 x__a_1t0 y__a_2t1 0.25f
Cw6 tail__w_1t0 INN 4f
Cw7 tail__w_1t1 INP__label2xt1 4f
Cw8 x__a_1t0 x__a_1t1 7f
Cw9 tail__w_1t0 VDD 1p
.ends
