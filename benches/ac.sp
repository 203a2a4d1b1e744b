Open-loop response of the op-amp, by the report's large-RC loop

* INP carries the AC source on the input common mode vcm, 0.4 V unless a
* row sets it. INN is held at OUT's DC level through 100 MOhm and 1000 uF,
* whose corner near 1.6 uHz leaves the loop open at every frequency of the
* sweep, so OUT rests at vcm as in the unity-gain buffer. The load is 2 pF.

.param vcm=0.4

vsup vdd 0 {vdd}
vin inp 0 dc {vcm} ac 1
ibias ibias 0 10u
xdut vdd 0 inp inn out ibias miller_opamp
rdc out inn 100meg
cdc inn 0 1000u
cload out 0 2p

.control
ac dec 40 1 1g
let gain = db(v(out) / v(inp))
let phase = 180 / pi * cph(v(out) / v(inp))
meas ac gain_lf find gain at=10
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase at=ugf
let gain_db = gain_lf
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* Gain and phase beside the frequency in the run's folder, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain phase
.endc
.end
