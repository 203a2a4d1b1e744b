* Test input: an op-amp subcircuit whose first two ports are VSS then VDD
.subckt miller_opamp VSS VDD INP INN OUT IBIAS
.ends miller_opamp
