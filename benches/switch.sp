Switch primitives: on-resistance at 0.2, 0.3 and 0.4 V of signal, and charge injection into 100 fF

* On-resistance. A sits 0.5 mV above the signal and B 0.5 mV below it, each
* through a zero-volt source that reads its current, and a DC sweep takes the
* signal from 0.2 to 0.4 V. R is 1 mV over the mean of the current into A and
* the current out of B, so that leakage from A and B into the bulk ties drops
* out. Gates are on: an nmos gate at VDD, a pmos gate at 0.

vsup vdd 0 {vdd}
vsig sig 0 0.3
vhigh high sig 0.5m
vlow low sig -0.5m
vgate_n gate_n 0 {vdd}
vgate_p gate_p 0 0

va_n_small high a_n_small 0
vb_n_small b_n_small low 0
x_n_small a_n_small b_n_small gate_n 0 switch_n_small

va_n_medium high a_n_medium 0
vb_n_medium b_n_medium low 0
x_n_medium a_n_medium b_n_medium gate_n 0 switch_n_medium

va_n_large high a_n_large 0
vb_n_large b_n_large low 0
x_n_large a_n_large b_n_large gate_n 0 switch_n_large

va_p_small high a_p_small 0
vb_p_small b_p_small low 0
x_p_small a_p_small b_p_small gate_p vdd switch_p_small

va_p_medium high a_p_medium 0
vb_p_medium b_p_medium low 0
x_p_medium a_p_medium b_p_medium gate_p vdd switch_p_medium

va_p_large high a_p_large 0
vb_p_large b_p_large low 0
x_p_large a_p_large b_p_large gate_p vdd switch_p_large

va_tg_small high a_tg_small 0
vb_tg_small b_tg_small low 0
x_tg_small a_tg_small b_tg_small gate_n gate_p 0 vdd switch_tg_small

va_tg_medium high a_tg_medium 0
vb_tg_medium b_tg_medium low 0
x_tg_medium a_tg_medium b_tg_medium gate_n gate_p 0 vdd switch_tg_medium

va_tg_large high a_tg_large 0
vb_tg_large b_tg_large low 0
x_tg_large a_tg_large b_tg_large gate_n gate_p 0 vdd switch_tg_large

* Charge injection. A is held at 0.3 V and B carries a 100 fF hold
* capacitor. The gates turn off from 5 ns with 50 ps edges, and the step on B
* is read from 4.9 ns to 10 ns, in mV (1 mV on 100 fF is 0.1 fC).

vhold hold 0 0.3
vturn_n turn_n 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vturn_p turn_p 0 pwl(0 0 5n 0 5.05n {vdd})

x_n_small_hold hold q_n_small turn_n 0 switch_n_small
c_n_small q_n_small 0 100f
x_n_medium_hold hold q_n_medium turn_n 0 switch_n_medium
c_n_medium q_n_medium 0 100f
x_n_large_hold hold q_n_large turn_n 0 switch_n_large
c_n_large q_n_large 0 100f

x_p_small_hold hold q_p_small turn_p vdd switch_p_small
c_p_small q_p_small 0 100f
x_p_medium_hold hold q_p_medium turn_p vdd switch_p_medium
c_p_medium q_p_medium 0 100f
x_p_large_hold hold q_p_large turn_p vdd switch_p_large
c_p_large q_p_large 0 100f

x_tg_small_hold hold q_tg_small turn_n turn_p 0 vdd switch_tg_small
c_tg_small q_tg_small 0 100f
x_tg_medium_hold hold q_tg_medium turn_n turn_p 0 vdd switch_tg_medium
c_tg_medium q_tg_medium 0 100f
x_tg_large_hold hold q_tg_large turn_n turn_p 0 vdd switch_tg_large
c_tg_large q_tg_large 0 100f

.control
dc vsig 0.2 0.4 0.1

* kOhm at each level and the worst of the three
foreach cell n_small n_medium n_large p_small p_medium p_large tg_small tg_medium tg_large
  let r = 1e-3 / ((i(va_$cell) + i(vb_$cell)) / 2) / 1e3
  let at_0v2 = r[0]
  let at_0v3 = r[1]
  let at_0v4 = r[2]
  echo "ron_0v2_kohm_switch_$cell = $&at_0v2"
  echo "ron_0v3_kohm_switch_$cell = $&at_0v3"
  echo "ron_0v4_kohm_switch_$cell = $&at_0v4"
  let worst = vecmax(r)
  echo "ron_kohm_switch_$cell = $&worst"
end

tran 5p 10n

foreach cell n_small n_medium n_large p_small p_medium p_large tg_small tg_medium tg_large
  meas tran q_start_$cell find v(q_$cell) at=4.9n
  meas tran q_end_$cell find v(q_$cell) at=10n
  let step = 1e3 * (q_end_$cell - q_start_$cell)
  echo "inj_mv_switch_$cell = $&step"
end

.endc
.end
