* Test input: the buffer bench cut short in the load's line
**.subckt buffer_tb
xdut vdd 0 inp out out ibias miller_opamp
vsup vdd 0 1.2
vin inp 0 0.4
ibias ibias 0 10u
cload out