Loop gain of the op-amp as a unity-gain buffer, by double injection

* The loop is broken at the wire from OUT to INN by a zero-volt source,
* vprobe, and a current source, iprobe, into INN. A first AC run drives
* 1 V through vprobe and a second 1 A through iprobe, and Middlebrook's
* double injection combines them in Tian's form into the loop gain whatever
* the impedances on either side of the break. INN's gate loads OUT near the
* crossover, so neither probe alone reads it. INP sits at 0.4 V and OUT
* drives 2 pF.

vsup vdd 0 {vdd}
vin inp 0 0.4
ibias ibias 0 10u
xdut vdd 0 inp inn out ibias miller_opamp
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0
cload out 0 2p

.control
* Voltage injection
ac dec 40 1 1g
set voltage_run = $curplot

* Current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g

* Tv = -V(OUT)/V(INN) and Ti = I(OUT side)/I(INN side) give
* T = (Tv Ti - 1)/(Tv + Ti + 2); both are multiplied out over V(INN) and the
* INN side's current, which is zero for an ideal gate
let vout = {$voltage_run}.v(out)
let vinn = {$voltage_run}.v(inn)
let iout = i(vprobe)
let iinn = 1 - iout
let loop = (-vout * iout - vinn * iinn) / (vinn * iout - vout * iinn + 2 * vinn * iinn)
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
