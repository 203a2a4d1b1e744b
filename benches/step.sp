Step response of the op-amp as a unity-gain buffer: slew rates and 0.1 % settling

* INP steps from 0.2 V to 0.4 V and back, the span that the SAR ADC samples,
* then from 0.1 V to 0.6 V and back, far enough that the input pair switches
* over on both edges. Each edge takes 0.1 ns and OUT drives 2 pF.
* The default reltol of 1e-3 allows 0.4 mV at 0.4 V, twice the settling
* band, so it is tightened to 1e-4.

vsup vdd 0 {vdd}
vin inp 0 pwl(0 0.2 5n 0.2 5.1n 0.4 305n 0.4 305.1n 0.2 605n 0.2 605.1n 0.1
+ 705n 0.1 705.1n 0.6 805n 0.6 805.1n 0.1 905n 0.1)
ibias ibias 0 10u
xdut vdd 0 inp out out ibias miller_opamp
cload out 0 2p
.options reltol=1e-4

.control
tran 0.2n 905n 0 0.2n

* Slew rates, 20 % to 80 % of the large steps. The input's fast edge kicks
* OUT, at ss, 125 C past the 20 % level, so each edge is timed from its last
* crossing of its first level.
meas tran rise_20 when v(out)=0.2 rise=last from=705n to=805n
meas tran rise_80 when v(out)=0.5 rise=1 from=705n to=805n
meas tran fall_80 when v(out)=0.5 fall=last from=805n to=905n
meas tran fall_20 when v(out)=0.2 fall=1 from=805n to=905n
let slew_rise_vpus = 0.3 / (rise_80 - rise_20) / 1e6
let slew_fall_vpus = 0.3 / (fall_20 - fall_80) / 1e6

* Settling of the small steps into 0.2 mV of OUT's level at the end of each
* hold. OUT must stay in the band over the last 100 ns of the hold, or the
* figure is not printed, since a level taken from a ringing or drifting
* output would be no final value.
meas tran final_rise find v(out) at=305n
meas tran final_fall find v(out) at=605n
let error_rise = abs(v(out) - final_rise)
let error_fall = abs(v(out) - final_fall)
meas tran last_rise when error_rise=0.2m cross=last from=5n to=305n
meas tran last_fall when error_fall=0.2m cross=last from=305n to=605n
meas tran quiet_rise max error_rise from=205n to=305n
meas tran quiet_fall max error_fall from=505n to=605n
let settle_rise_ns = (last_rise - 5n) * 1e9
let settle_fall_ns = (last_fall - 305n) * 1e9

echo "slew_rise_vpus = $&slew_rise_vpus"
echo "slew_fall_vpus = $&slew_fall_vpus"
if quiet_rise < 0.2m
  echo "settle_rise_ns = $&settle_rise_ns"
end
if quiet_fall < 0.2m
  echo "settle_fall_ns = $&settle_fall_ns"
end

* INP and OUT beside the time in the run's folder, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step.dat v(inp) v(out)
.endc
.end
