* Test input: the buffer bench as xschem netlists buffer_tb.sch
**.subckt buffer_tb
xdut vdd 0 inp out out ibias miller_opamp
vsup vdd 0 1.2
vin inp 0 0.4
ibias ibias 0 10u
cload out 0 2p m=1
**.ends
.end
