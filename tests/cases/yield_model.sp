* Test input: a two-pole stand-in for miller_opamp, so that the yield bench's
* pass rule can be held to a known gain (a0), first pole (f1) and second pole
* (f2). tests/bench_yield.test sets the three parameters.
.subckt miller_opamp VDD VSS INP INN OUT IBIAS
vref ref 0 0.4
g1 ref n1 INP INN {a0 / 1meg}
r1 n1 ref 1meg
c1 n1 ref {1 / (2 * pi * f1 * 1meg)}
e2 m ref n1 ref 1
r2 m n2 1k
c2 n2 ref {1 / (2 * pi * f2 * 1k)}
eout OUT 0 n2 0 1
rbias VDD IBIAS 10k
.ends miller_opamp
