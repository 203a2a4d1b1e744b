Common-mode rejection of the op-amp at DC, by the report's large-RC loop

* Two copies of the op-amp, each at an input common mode of 0.4 V with
* 10 uA at IBIAS and 2 pF on OUT. The first is the circuit of benches/ac.sp,
* with the AC source on INP, and gives the differential gain. In the second
* the loop's 1000 uF returns to INP rather than to ground, so above the
* loop's corner near 1.6 uHz INN follows INP, both inputs carry the source,
* and OUT gives the common-mode gain. At 10 Hz the loop still leaves 1.6e-7
* of the source across the inputs, so the bench reads no CMRR above about
* 136 dB.

vsup vdd 0 {vdd}

* Differential gain
vdm inp_dm 0 dc 0.4 ac 1
ibias_dm ibias_dm 0 10u
xdm vdd 0 inp_dm inn_dm out_dm ibias_dm miller_opamp
rdc_dm out_dm inn_dm 100meg
cdc_dm inn_dm 0 1000u
cload_dm out_dm 0 2p

* Common-mode gain
vcm inp_cm 0 dc 0.4 ac 1
ibias_cm ibias_cm 0 10u
xcm vdd 0 inp_cm inn_cm out_cm ibias_cm miller_opamp
rdc_cm out_cm inn_cm 100meg
cdc_cm inn_cm inp_cm 1000u
cload_cm out_cm 0 2p

.control
ac dec 5 1 100
let differential = db(v(out_dm))
let common_mode = db(v(out_cm))
meas ac differential_db find differential at=10
meas ac common_mode_db find common_mode at=10
let cmrr_db = differential_db - common_mode_db
echo "cmrr_db = $&cmrr_db"
.endc
.end
