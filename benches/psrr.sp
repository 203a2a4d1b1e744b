Supply rejection of the op-amp, one supply at a time, by the report's large-RC loop

* Three copies of the op-amp, each held open by the loop of benches/ac.sp at
* an input common mode of 0.4 V, with 2 pF on OUT. The first carries the AC
* source on INP and gives the differential gain. The second carries 1 V of AC
* on VDD and the third on VSS, with both inputs at AC ground, and OUT gives
* each supply's gain. The rejection is the differential gain over the
* supply's gain, at 10 Hz and at 800 kHz.
*
* The report feeds its bias chain from a quiet supply through 1 Ohm, so that
* only the two stages see the ripple, because the chain's currents follow the
* supply. Our bias is a 10 uA current that the ADC's reference sinks to VSS,
* and M9 sits inside the cell on VDD with no pin of its own, so here the whole
* op-amp takes the ripple, as it will on the chip, and the current source
* returns to VSS.

vsup vdd 0 {vdd}

* Differential gain
vdm inp_dm 0 dc 0.4 ac 1
ibias_dm ibias_dm 0 10u
xdm vdd 0 inp_dm inn_dm out_dm ibias_dm miller_opamp
rdc_dm out_dm inn_dm 100meg
cdc_dm inn_dm 0 1000u
cload_dm out_dm 0 2p

* Ripple on VDD
vsup_p vdd_p 0 dc {vdd} ac 1
vin_p inp_p 0 0.4
ibias_p ibias_p 0 10u
xp vdd_p 0 inp_p inn_p out_p ibias_p miller_opamp
rdc_p out_p inn_p 100meg
cdc_p inn_p 0 1000u
cload_p out_p 0 2p

* Ripple on VSS
vss_n vss_n 0 dc 0 ac 1
vin_n inp_n 0 0.4
ibias_n ibias_n vss_n 10u
xn vdd vss_n inp_n inn_n out_n ibias_n miller_opamp
rdc_n out_n inn_n 100meg
cdc_n inn_n 0 1000u
cload_n out_n 0 2p

* The sweep starts at 8 Hz so that 800 kHz is one of its points
.control
ac dec 5 8 8meg
let differential = db(v(out_dm))
let from_vdd = db(v(out_p))
let from_vss = db(v(out_n))
meas ac differential_dc_db find differential at=10
meas ac differential_800k_db find differential at=800k
meas ac vdd_dc_db find from_vdd at=10
meas ac vdd_800k_db find from_vdd at=800k
meas ac vss_dc_db find from_vss at=10
meas ac vss_800k_db find from_vss at=800k
let psrr_p_dc_db = differential_dc_db - vdd_dc_db
let psrr_n_dc_db = differential_dc_db - vss_dc_db
let psrr_p_800k_db = differential_800k_db - vdd_800k_db
let psrr_n_800k_db = differential_800k_db - vss_800k_db
echo "psrr_p_dc_db = $&psrr_p_dc_db"
echo "psrr_n_dc_db = $&psrr_n_dc_db"
echo "psrr_p_800k_db = $&psrr_p_800k_db"
echo "psrr_n_800k_db = $&psrr_n_800k_db"
.endc
.end
