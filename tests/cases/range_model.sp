* Test input: a two-pole stand-in for miller_opamp with a known input range,
* output swing and input noise. The test sets a0, f1 and f2 as for
* yield_model.sp, and in the same .param line gm_lo and gm_hi (the common
* modes where gm is 10 % below its flat value), vos_lo and vos_hi (where the
* offset has moved by 1 mV from its flat value of 0), out_lo and out_hi
* (where OUT clips) and rnoise (in series with INP, the only noisy element).
* Between gm_lo + 10 mV and gm_hi - 10 mV gm is flat, and outside it falls
* by 10 % for every 10 mV. Between vos_lo + 10 mV and vos_hi - 10 mV the
* offset is 0, and outside it grows by 1 mV for every 10 mV.
.subckt miller_opamp VDD VSS INP INN OUT IBIAS
rnoise INP inp_r {rnoise}
bvos inp_in inp_r v = 0.1 * (max(0, {vos_lo} + 0.01 - v(inp_r)) + max(0, v(inp_r) - {vos_hi} + 0.01))
vref ref 0 0.4
b1 ref n1 i = {a0 / 1meg} * (v(inp_in) - v(INN))
+ * max(0.01, 1 - 10 * (max(0, {gm_lo} + 0.01 - v(inp_r)) + max(0, v(inp_r) - {gm_hi} + 0.01)))
r1 n1 ref 1meg noisy=0
c1 n1 ref {1 / (6.283185307179586 * f1 * 1meg)}
e2 m ref n1 ref 1
r2 m n2 1k noisy=0
c2 n2 ref {1 / (6.283185307179586 * f2 * 1k)}
bout OUT 0 v = min(max(v(n2), {out_lo}), {out_hi})
rbias VDD IBIAS 10k noisy=0
.ends miller_opamp
