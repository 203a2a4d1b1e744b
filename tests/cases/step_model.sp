* Test input: a one-pole stand-in for miller_opamp whose output current has a
* limit of its own in each direction, so that the step bench can be held to
* known slew rates and settling times. The test sets sr_rise and sr_fall (the
* slew rates, V/s), fu_rise and fu_fall (the unity-gain frequency while OUT
* rises or falls, Hz), f2 (a second pole, Hz), kick (the share of INP's rate of
* change, over 0.3 ns, that reaches OUT directly) and ripple (the amplitude of
* a 20 MHz sine on OUT, V) in a .param line ahead of this file.
.subckt miller_opamp VDD VSS INP INN OUT IBIAS
bdrive 0 n1 i = v(INP, INN) > 0
+ ? min(6.283185307179586 * fu_rise * 1p * v(INP, INN), sr_rise * 1p)
+ : max(6.283185307179586 * fu_fall * 1p * v(INP, INN), -sr_fall * 1p)
c1 n1 0 1p
e2 m 0 n1 0 1
r2 m n2 1k
c2 n2 0 {1 / (6.283185307179586 * f2 * 1k)}
ckick INP edge 1p
rkick edge 0 300
eout settled 0 n2 0 1
ekick kicked settled edge 0 {kick}
vripple OUT kicked sin(0 {ripple} 20meg)
rbias VDD IBIAS 10k
.ends miller_opamp
