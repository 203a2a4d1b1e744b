Loop gain of the op-amp as a unity-gain buffer, from a voltage probe

* A zero-volt source with 1 V of AC sits between OUT and INN. INN is a gate,
* whose impedance dwarfs OUT's, so the loop gain is -V(OUT)/V(INN). INP sits
* at 0.4 V and OUT drives 2 pF.

vsup vdd 0 {vdd}
vin inp 0 0.4
ibias ibias 0 10u
xdut vdd 0 inp inn out ibias miller_opamp
vprobe inn out dc 0 ac 1
cload out 0 2p

.control
ac dec 40 1 1g
let loop = -v(out) / v(inn)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gain_lf find gain at=10
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase at=ugf
let gain_db = gain_lf
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
