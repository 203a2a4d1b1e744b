Delay, kickback and energy of the SAR ADC's comparator

* Six decisions, one every 20 ns from CLK's first fall at 5 ns, with CLK
* low (evaluate) for 10 ns of each period: TOP at the comparator's trip
* point less, plus and less half an LSB, then at its high end, its low end
* and its high end again, so that every decision flips the SR latch.
* benches/sar8_comp_post.py reads the waveforms.
*
* The trip point is where a decision with the DAC's capacitance on both
* inputs turns over, the comparator's own offset with what the clock's
* kickback adds to it. The control block finds it first, by bisecting the
* first decision's TOP level (the rest of the run left out), and prints it
* as trip_v, so that the half-LSB decisions are taken half an LSB either
* side of it.

.param vcm = 0.3
.param lsb = {0.25 / 256}
.param top_high = 0.425
.param top_low = 0.05
.param trip = 0
.param first = {vcm + trip - lsb / 2}
.csparam lsb_level = {lsb}
.csparam vcm_level = {vcm}

vsup vdd 0 {vdd}
vclk clk 0 pulse({vdd} 0 4.975n 50p 50p 9.95n 20n)

* TOP (INP) and the sampled copy of VCM (INN) each hang on the DAC's
* 1.266 pF, the array's 1.2257 pF at tt and TOP's own 40 fF. Each is loaded
* from an ideal source through an ideal switch while LOAD is high, and
* floats from 0.5 ns before CLK falls until 15 ns after, through the
* decision and 5 ns into the reset, so that what a whole cycle leaves on
* TOP can be seen before the next load. TOP's source moves 12 ns after each
* fall, while its switch is open.
.model load_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
vload load 0 pulse(1 0 4.5n 10p 10p 15.48n 20n)
vtop top_source 0 pwl(0 {first} 17n {first} 17.1n {vcm + trip + lsb / 2}
+ 37n {vcm + trip + lsb / 2} 37.1n {vcm + trip - lsb / 2} 57n {vcm + trip - lsb / 2} 57.1n {top_high}
+ 77n {top_high} 77.1n {top_low} 97n {top_low} 97.1n {top_high})
vcm vcm 0 {vcm}
stop top_source inp load 0 load_switch
sinn vcm inn load 0 load_switch
ctop inp 0 1.266p
cinn inn 0 1.266p

* The SAR logic's register input and its wiring on each output
coutp outp 0 10f
coutn outn 0 10f

xdut vdd 0 inp inn clk outp outn sar8_comp

* The operating point leaves the SR latch with OUTN high, as a decision that
* TOP is below VCM does, and every run of the trip point's search starts
* from it, as the second decision starts after the first. Left to itself
* the operating point can put the latch between its states: at tt_1v08_hot
* the search then found the trip point at -0.58 mV, and the decision at
* half an LSB above it answered low, where with OUTN high it found 0.14 mV
* and every decision was right. The same search on the second decision,
* after a first one at -5 mV, gave 0.125 mV.
.nodeset v(outp)=0 v(outn)={vdd}

* TOP's residual is bound at 122 uV, and at the default reltol of 1e-3 a
* floating input drifts by up to 55 uV over a cycle in the comparator's
* schematic. At 1e-4 it drifts by under 15 uV. The KLU solver and the trip
* point's search at 1e-3 and steps of up to 100 ps keep the run short for
* CI: on the extracted comparator at tt (commit 0d51e24's extraction) the
* run took 24.5 s against 40.6 s on the sparse solver with the search at
* 1e-4 and 50 ps, and every figure came out the same to the digits printed
* (each run alone on one core).
.options reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* The trip point: eight halvings of -5.12 to 5.12 mV, to 40 uV, each a
* transient of the first decision alone, read 9.9 ns after its edge. A trip
* point past the range ends the run without the figures.
option reltol=1e-3
let lo = -5.12m
let hi = 5.12m
let k = 0
while k lt 8
  let vd = (lo + hi) / 2
  let level = vcm_level + vd
  alterparam first = $&level
  reset
  tran 10p 14.9n 0 100p
  meas tran outp_v find v(outp) at=14.9n
  meas tran outn_v find v(outn) at=14.9n
  if outp_v gt outn_v
    let hi = vd
  else
    let lo = vd
  end
  destroy all
  let k = k + 1
end
* A trip point past the range leaves the log without trip_v and the folder
* without comp.txt, which the post script refuses
if lo = -5.12m or hi = 5.12m
  echo "sar8_comp: the trip point lies past +-5.12 mV"
else
  let trip_found = (lo + hi) / 2
  let level = vcm_level + trip_found - lsb_level / 2
  alterparam trip = $&trip_found
  alterparam first = $&level
  option reltol=1e-4
  reset

  * The run ends before CLK's seventh fall, which starts at 124.975 ns
  tran 10p 124.95n 0 50p
  echo "lsb_v = $&lsb_level"
  echo "trip_v = $&trip_found"
  wrdata comp.txt v(vdd) v(clk) v(load) v(inp) v(inn) v(outp) v(outn) i(vsup)
end
.endc
.end
