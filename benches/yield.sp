Gain, UGF and phase margin of one mismatch sample, and whether all three pass

* The open-loop response by the report's large-RC loop, as benches/ac.sp
* measures it. pass is 1 only when the gain is at least 60 dB, the UGF at
* least 20 MHz and the phase margin at least 55 deg, the rows of the
* specification; a measure that fails voids the run.

vsup vdd 0 {vdd}
vin inp 0 dc 0.4 ac 1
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
let pass = (gain_db ge 60) and (ugf_mhz ge 20) and (pm_deg ge 55)
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "pass = $&pass"
.endc
.end
