* Test input: the two-pole stand-in of yield_model.sp, which the test renames
* miller_opamp_core, behind an output resistance rout and with a capacitance
* cinn from INN to VSS. Both are set in the .param line with the rest. In the
* unity-gain buffer with cload on OUT its loop gain is the core's, times
* 1 / (1 + s rout (cload + cinn)).
.subckt miller_opamp VDD VSS INP INN OUT IBIAS
xcore VDD VSS INP INN drive IBIAS miller_opamp_core
rout drive OUT {rout}
cinn INN VSS {cinn}
.ends miller_opamp
