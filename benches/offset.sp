Input-referred offset of the op-amp, by the report's large-RC loop

* At DC the loop holds INN at OUT's level, so the op-amp settles where its
* inputs differ by its offset, and INN - INP is that offset, with its sign.
* OUT itself sits lower by the input pair's gate current times 100 MOhm
* (4 mV at tt, 27 C on the schematic), so the offset is read at INN.

vsup vdd 0 {vdd}
vin inp 0 0.4
ibias ibias 0 10u
xdut vdd 0 inp inn out ibias miller_opamp
rdc out inn 100meg
cdc inn 0 1000u
cload out 0 2p

.control
op
let vos_mv = (v(inn) - v(inp)) * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
