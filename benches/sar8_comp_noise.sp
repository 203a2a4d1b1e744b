Input-referred noise of the SAR ADC's comparator, from repeated decisions

* ngspice's transient has no device noise, so the input pair's channel
* thermal noise is injected where it arises: a current from TAIL to X1 and
* one from TAIL to X2, each sqrt(4 k T gamma gm(t)) n(t). Here n(t) is a
* unit Gaussian sequence with a one-sided density of 1/Hz, and gm(t) is the
* pair device's transconductance at each instant, from two replicas of it
* whose terminals copy the cell's, with gates 1 mV apart. The input steps
* through seven levels around the comparator's threshold, one per clock
* period, and each decision's input and outcome go to noise_decisions.txt,
* from which benches/sar8_comp_noise_fit.py fits the probability of a one
* to a Gaussian's cumulative curve.
*
* Each n(t) is a pwl of sgauss samples, one every tn and linear between
* them, which repeats from the run's seed. The samples fill only t_window
* after each falling edge of CLK, which on the schematic at tt holds 98.7%
* of the noise's variance, and are zero elsewhere. A trrandom source has the
* same density, but it sets a breakpoint every tn for the whole run, and at
* 10 ps that took 4.4 s for each decision on the schematic. A tn of 50 ps
* loses 0.3% of sigma at tt, from the threshold's response to charge
* injected at X1 along the evaluation.
*
* gamma is S_id / (4 k T gm) of one device in a .noise run at tt, 100 MHz
* to 1 GHz (above the flicker noise). For the first input pair (48 um,
* L 0.5 um) at the biases of its integration it was 1.35 to 1.47. For this
* one (128 um, L 0.2 um, gate 0.3 V, drain 0.2 V) a scratch run gave 1.39
* with its source at 0.8 V (0.4 mA), rising to 1.75 at 1.1 V (4.2 mA), far
* past the integration's current. The replicas' current difference also holds their
* charges' displacement currents while TAIL and X1 move, which lower the
* figure by about 6% at tt, and where the device leaves saturation late in
* the evaluation, S_id / (4 k T gm) rises well above gamma.

* On the comparator's first extracted draft at tt, decisions within
* microvolts of the threshold took up to 4 ns, and the reset needed 3 ns to
* leave under 12 uV of X1 - X2, hence a clock period of 8 ns. The run takes
* 140 decisions, 20 at each level, to fit CI's time: the fit's standard
* error is then about 15% of sigma.
.param vcm = 0.3
.param t_first = 0.5n
.param t_clk = 8n
.param t_eval = 5n
.param level = 100u
.param decisions = 140
.param tn = 50p
.param t_window = 1n
.param gamma = 1.4

* The input device, sar8::comp's input pair in blocks/sar8/comp_sizes.tcl
.param pair_w = 4u
.param pair_l = 0.2u
.param pair_fingers = 32

.csparam t_first = {t_first}
.csparam t_clk = {t_clk}
.csparam t_eval = {t_eval}
.csparam decisions = {decisions}
.csparam tn = {tn}
.csparam t_window = {t_window}
.csparam vcm = {vcm}
.csparam half = {vdd / 2}

vsup vdd 0 {vdd}
vclk clk 0 pulse({vdd} 0 {t_first} 20p 20p {t_eval - 20p} {t_clk})

* Levels 0, +level, -level, +2 level, -2 level, +4 level and -4 level, in
* turn, each set in the middle of the reset before its decision
.param t_set = {t_first - (t_clk - t_eval) / 2}
vinn inn 0 {vcm}
vin0 in0 0 {vcm}
vin1 in1 in0 pulse(0 {level} {t_set + t_clk} 10p 10p {t_clk - 10p} {7 * t_clk})
vin2 in2 in1 pulse(0 {-level} {t_set + 2 * t_clk} 10p 10p {t_clk - 10p} {7 * t_clk})
vin3 in3 in2 pulse(0 {2 * level} {t_set + 3 * t_clk} 10p 10p {t_clk - 10p} {7 * t_clk})
vin4 in4 in3 pulse(0 {-2 * level} {t_set + 4 * t_clk} 10p 10p {t_clk - 10p} {7 * t_clk})
vin5 in5 in4 pulse(0 {4 * level} {t_set + 5 * t_clk} 10p 10p {t_clk - 10p} {7 * t_clk})
vin6 inp in5 pulse(0 {-4 * level} {t_set + 6 * t_clk} 10p 10p {t_clk - 10p} {7 * t_clk})

xdut vdd 0 inp inn clk outp outn sar8_comp

* The SR latch starts with OUTN high, as in benches/sar8_comp_offset.sp
.nodeset v(outp)=0 v(outn)={vdd}

* Replicas of INP's device: source and body on TAIL, drain on X1
e1s rep1_s 0 xdut.tail 0 1
e1d rep1_x 0 xdut.x1 0 1
e1g rep1_g 0 inp 0 1
v1g rep1_h rep1_g 1m
v1a rep1_x rep1_da 0
v1b rep1_x rep1_db 0
xrep1a rep1_da rep1_g rep1_s rep1_s sg13_lv_pmos w={pair_w * pair_fingers} l={pair_l} ng={pair_fingers}
xrep1b rep1_db rep1_h rep1_s rep1_s sg13_lv_pmos w={pair_w * pair_fingers} l={pair_l} ng={pair_fingers}
bgm1 gm1 0 v = (i(v1b) - i(v1a)) / 1m

* Replicas of INN's device: source and body on TAIL, drain on X2
e2s rep2_s 0 xdut.tail 0 1
e2d rep2_x 0 xdut.x2 0 1
e2g rep2_g 0 inn 0 1
v2g rep2_h rep2_g 1m
v2a rep2_x rep2_da 0
v2b rep2_x rep2_db 0
xrep2a rep2_da rep2_g rep2_s rep2_s sg13_lv_pmos w={pair_w * pair_fingers} l={pair_l} ng={pair_fingers}
xrep2b rep2_db rep2_h rep2_s rep2_s sg13_lv_pmos w={pair_w * pair_fingers} l={pair_l} ng={pair_fingers}
bgm2 gm2 0 v = (i(v2b) - i(v2a)) / 1m

* Channel noise. gm is floored at 1 pS, because Newton's iterates can take
* it just below zero, where the square root fails.
vn1 n1 0 dc 0 pwl(0 0 1 0)
vn2 n2 0 dc 0 pwl(0 0 1 0)
bn1 xdut.tail xdut.x1 i = sqrt(4 * 1.380649e-23 * (temper + 273.15) * gamma * max(v(gm1), 1e-12)) * v(n1)
bn2 xdut.tail xdut.x2 i = sqrt(4 * 1.380649e-23 * (temper + 273.15) * gamma * max(v(gm2), 1e-12)) * v(n2)

.options reltol=1e-4

.control
* The levels' centre: a noiseless bisection of INP's base level over
* +-5.12 mV to 40 uV, with the noise sources still at zero, so that the
* levels sit around the comparator's own threshold. The first extracted
* draft sat at -0.9 mV at tt, past levels around zero. A threshold past the range
* ends the run with a line that the fit refuses.
let lo = -5.12m
let hi = 5.12m
let centre = 0
let q1_v = 0
let q2_v = 0
let t_centre = t_first + t_eval - 10p
let t_end = t_first + t_eval
let k = 0
while k lt 8
  let centre = (lo + hi) / 2
  alter vin0 dc = vcm + centre
  tran 20p $&t_end 0 50p
  meas tran q2_v find v(xdut.q2) at=$&t_centre
  meas tran q1_v find v(xdut.q1) at=$&t_centre
  if q2_v gt q1_v
    let hi = centre
  else
    let lo = centre
  end
  destroy all
  let k = k + 1
end
let centre = (lo + hi) / 2
if lo = -5.12m or hi = 5.12m
  echo "the threshold lies past +-5.12 mV" > noise_decisions.txt
  quit
end
alter vin0 dc = vcm + centre

* Noise samples. Each window holds samples 1 to j_last - 1 and is zero at
* sample 0 and j_last, so that it ramps in and out over one tn.
let j_last = floor(t_window / tn)
let points = decisions * (j_last + 1)
let sigma = 1 / sqrt(2 * tn)
let noise1 = sgauss(vector(points)) * sigma
let noise2 = sgauss(vector(points)) * sigma
let pwl1 = vector(2 * points + 2)
let pwl2 = vector(2 * points + 2)
let pwl1[0] = 0
let pwl1[1] = 0
let pwl2[0] = 0
let pwl2[1] = 0
let i = 0
let k = 0
let j = 0
while k lt decisions
  let j = 0
  while j le j_last
    let at = 2 * i + 2
    let pwl1[at] = t_first + k * t_clk + j * tn
    let pwl2[at] = pwl1[at]
    if j gt 0 and j lt j_last
      let pwl1[at + 1] = noise1[i]
      let pwl2[at + 1] = noise2[i]
    else
      let pwl1[at + 1] = 0
      let pwl2[at + 1] = 0
    end
    let i = i + 1
    let j = j + 1
  end
  let k = k + 1
end
alter @vn1[pwl] = pwl1
alter @vn2[pwl] = pwl2

* At most 50 ps a step, as in benches/sar8_comp_offset.sp. With 0.2 ns the
* schematic stopped on a time step too small in one regeneration.
let t_stop = t_first + decisions * t_clk
tran 20p $&t_stop 0 50p

* Each decision: the input at the falling edge, Q2 against Q1 and whether
* either has fired just before CLK rises again, and what the reset left of
* X1 - X2 and Q1 - Q2 at the falling edge. The outcome is read at Q1 and Q2,
* because on the extracted draft the SR latch followed them 0.6 to 0.9 ns
* later, which the evaluation phase need not hold.
let input_v = v(inp) - v(inn)
let output_v = v(xdut.q2) - v(xdut.q1)
let fired_v = abs(v(xdut.q1) - v(xdut.q2))
let left_v = abs(v(xdut.x1) - v(xdut.x2)) + abs(v(xdut.q1) - v(xdut.q2))
echo -n > noise_decisions.txt
let in_k = 0
let out_k = 0
let fired_k = 0
let left_k = 0
let k = 0
while k lt decisions
  let t_fall = t_first + k * t_clk
  let t_fired = t_fall + t_eval - 10p

  * A failed measure leaves its value at 1 kV, and the line then says so
  let in_k = 1e3
  let out_k = 1e3
  let fired_k = 1e3
  let left_k = 1e3
  meas tran in_k find input_v at=$&t_fall
  meas tran out_k find output_v at=$&t_fired
  meas tran fired_k find fired_v at=$&t_fired
  meas tran left_k find left_v at=$&t_fall
  let input_uv = in_k * 1e6
  let one = out_k gt 0
  let fired = fired_k gt half
  let left_uv = left_k * 1e6
  if in_k ge 1e3 or out_k ge 1e3 or fired_k ge 1e3 or left_k ge 1e3
    echo "measure failed" >> noise_decisions.txt
  else
    echo "$&input_uv $&one $&fired $&left_uv" >> noise_decisions.txt
  end
  let k = k + 1
end
.endc
.end
