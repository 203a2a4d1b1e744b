* Test input: a two-pole stand-in for miller_opamp, so that the op-amp's
* benches can be held to known figures. The test sets a0 (DC gain, V/V), f1
* and f2 (the poles, Hz), vos (an offset in series with INP, V), igate (a
* current out of INN, A) and isupply (a current from VDD to VSS, A) in a
* .param line ahead of this file.
.subckt miller_opamp VDD VSS INP INN OUT IBIAS
vos inp_in INP {vos}
vref ref 0 0.4
g1 ref n1 inp_in INN {a0 / 1meg}
r1 n1 ref 1meg
c1 n1 ref {1 / (6.283185307179586 * f1 * 1meg)}
e2 m ref n1 ref 1
r2 m n2 1k
c2 n2 ref {1 / (6.283185307179586 * f2 * 1k)}
eout OUT 0 n2 0 1
igate INN VSS {igate}
isupply VDD VSS {isupply}
rbias VDD IBIAS 10k
.ends miller_opamp
