* Test input: the buffer bench without the op-amp's instance line
**.subckt buffer_tb
vsup vdd 0 1.2
vin inp 0 0.4
ibias ibias 0 10u
cload out 0 2p m=1
**.ends
.end
