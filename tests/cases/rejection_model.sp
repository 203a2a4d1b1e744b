* Test input: a two-pole stand-in for miller_opamp with a set common-mode
* gain and set supply coupling, so that the cmrr and psrr benches can be held
* to known figures. The test sets a0 (differential DC gain, V/V), f1 and f2
* (the poles, Hz), acm (common-mode DC gain, V/V, through the same poles),
* and kvdd and kvss (gains from VDD and from VSS straight to OUT, V/V) in a
* .param line ahead of this file.
.subckt miller_opamp VDD VSS INP INN OUT IBIAS
vref ref 0 0.4
g1 ref n1 INP INN {a0 / 1meg}
gcm_p ref n1 INP ref {acm / 2meg}
gcm_n ref n1 INN ref {acm / 2meg}
r1 n1 ref 1meg
c1 n1 ref {1 / (6.283185307179586 * f1 * 1meg)}
e2 m ref n1 ref 1
r2 m n2 1k
c2 n2 ref {1 / (6.283185307179586 * f2 * 1k)}
eout OUT from_vdd n2 0 1
evdd from_vdd from_vss VDD 0 {kvdd}
evss from_vss 0 VSS 0 {kvss}
rbias VDD IBIAS 10k
.ends miller_opamp
