Input capacitance of the op-amp as a unity-gain buffer, as its source sees it

* INP carries the AC drive on 0.4 V and OUT, tied to INN, drives 2 pF. The
* capacitance is the imaginary part of the current into INP over omega.
* It is taken at 100 kHz, far below the UGF, where the loop holds INN on INP
* and so bootstraps the pair's gate-to-gate capacitance; nearer the UGF the
* current grows with the loop's error.

vsup vdd 0 {vdd}
vin inp 0 dc 0.4 ac 1
ibias ibias 0 10u
xdut vdd 0 inp out out ibias miller_opamp
cload out 0 2p

.control
ac lin 1 100k 100k
let cin_ff = real(imag(-i(vin)) / (2 * pi * real(frequency))) * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end
