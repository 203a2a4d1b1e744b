Supply current of the op-amp as a unity-gain buffer at an input of 0.4 V

* IBIAS sinks the 10 uA of the bias reference, which flows from VDD through
* M9, so the supply current counts it.

vsup vdd 0 {vdd}
vin inp 0 0.4
ibias ibias 0 10u
xdut vdd 0 inp out out ibias miller_opamp
cload out 0 2p

.control
op
let idd_ua = -i(vsup) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
