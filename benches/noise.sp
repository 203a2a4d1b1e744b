Input-referred noise of the op-amp as a unity-gain buffer

* INP carries the source on 0.4 V and OUT drives 2 pF. In the buffer the
* noise gain is the signal gain, so ngspice's input-referred density is the
* op-amp's own. The spot densities come from single-point runs, since
* ngspice's meas does not read a noise analysis.

vsup vdd 0 {vdd}
vin inp 0 dc 0.4 ac 1
ibias ibias 0 10u
xdut vdd 0 inp out out ibias miller_opamp
cload out 0 2p

.control
noise v(out) vin dec 20 1 10meg
let noise_int_uv = inoise_total * 1e6
echo "noise_int_uv = $&noise_int_uv"

noise v(out) vin lin 1 1k 1k
let noise_1k_nv = inoise_spectrum * 1e9
echo "noise_1k_nv = $&noise_1k_nv"

noise v(out) vin lin 1 1meg 1meg
let noise_1m_nv = inoise_spectrum * 1e9
echo "noise_1m_nv = $&noise_1m_nv"
.endc
.end
