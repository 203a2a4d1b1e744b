* Test input: the buffer bench with a resistor that the bench does not have
**.subckt buffer_tb
xdut vdd 0 inp out out ibias miller_opamp
vsup vdd 0 1.2
vin inp 0 0.4
ibias ibias 0 10u
rleak out inp 1k
cload out 0 2p m=1
**.ends
.end
