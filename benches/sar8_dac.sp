Weights, sampling load and MSB settling of the SAR ADC's capacitor DAC

* Each control source holds a dc level for the AC runs, which the control
* block alters, and a waveform for the transient, which ignores that level.
* Every P1 to P8 has no waveform, so the control block must leave them low.

.param vcm = 0.3
.param t_msb = 20.5n
.csparam vdd_level = {vdd}
.csparam t_msb = {t_msb}

vsup vdd 0 {vdd}
vin vin 0 dc 0.405 ac 0
vrefp vrefp 0 0.53
vrefn vrefn 0 0.28
vcm vcm 0 {vcm}

* TOP's bench source, for the weights. The control block raises rtop to
* 1 Tohm for the load and the transient, where TOP hangs on the top switch
* alone.
vtop top_drive 0 dc {vcm} ac 1
rtop top_drive top 1m

* The transient samples VIN, opens the top switch at 5 ns and the sampling
* switches at 6 ns, puts every plate on VREFN at 7.1 ns, and moves the MSB's
* plate off VREFN at t_msb - 0.5 ns and onto VREFP at t_msb.

* Top switch and sampling switches
vts ts 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vtsb tsb 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd})
vsmp smp 0 dc 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)

* Plates to VREFP
vp1 p1 0 dc 0
vp2 p2 0 dc 0
vp3 p3 0 dc 0
vp4 p4 0 dc 0
vp5 p5 0 dc 0
vp6 p6 0 dc 0
vp7 p7 0 dc 0
vp8 p8 0 dc 0
vp9 p9 0 dc 0 pwl(0 0 {t_msb} 0 {t_msb + 0.1n} {vdd})

* Plates to VREFN
vn1 n1 0 dc {vdd} pwl(0 0 7.1n 0 7.2n {vdd})
vn2 n2 0 dc {vdd} pwl(0 0 7.1n 0 7.2n {vdd})
vn3 n3 0 dc {vdd} pwl(0 0 7.1n 0 7.2n {vdd})
vn4 n4 0 dc {vdd} pwl(0 0 7.1n 0 7.2n {vdd})
vn5 n5 0 dc {vdd} pwl(0 0 7.1n 0 7.2n {vdd})
vn6 n6 0 dc {vdd} pwl(0 0 7.1n 0 7.2n {vdd})
vn7 n7 0 dc {vdd} pwl(0 0 7.1n 0 7.2n {vdd})
vn8 n8 0 dc {vdd} pwl(0 0 7.1n 0 7.2n {vdd})
vn9 n9 0 dc {vdd} pwl(0 0 7.1n 0 7.2n {vdd} {t_msb - 0.5n} {vdd} {t_msb - 0.4n} 0)

xdut vdd 0 vin vrefp vrefn vcm top ts tsb smp p1 p2 p3 p4 p5 p6 p7 p8 p9
+ n1 n2 n3 n4 n5 n6 n7 n8 n9 sar8_dac

* The settling band of 1/16 LSB is about 60 uV at TOP. A reltol of 1e-3
* lets each timepoint's solution move by 0.3 mV at 0.3 V, and 1e-4 still by
* half the band, so it is tightened to 1e-5.
.options reltol=1e-5

.control
* Femtofarads at 1 MHz and picofarads at 10 MHz from a current at 1 V. Set
* before any run, so that these stay in the constants' plot where every
* later run can see them.
let ff = 1e15 / (2 * pi * 1e6)
let ns = 1e9 / (2 * pi * 1e6)
let pf = 1e12 / (2 * pi * 10e6)
let base = 0
let base_re = 0
let base_im = 0
let ctop_ff = 0
let sum_ff = 0
let load_pf = 0
set weights = ( c_b1_ff c_b2_ff c_b3_ff c_b4_ff c_b5_ff c_b6_ff c_b7_ff c_b8_ff c_b9_ff )
set taus = ( tau_b1_ns tau_b2_ns tau_b3_ns tau_b4_ns tau_b5_ns tau_b6_ns tau_b7_ns tau_b8_ns tau_b9_ns )

* Weights, TOP driven with the top switch open and every plate on VREFN
ac lin 1 1meg 1meg
let base = abs(imag(i(vrefp)))
let base_re = real(i(vrefp))
let base_im = imag(i(vrefp))
let ctop_ff = -imag(i(vtop)) * ff

* One group at a time on VREFP, less what VREFP takes with none there.
* The group's plate lags TOP through its switch by the time constant of the
* switch and everything on the plate, the other groups' plates included, so
* that the current's real part over its imaginary part is omega tau.
foreach k 1 2 3 4 5 6 7 8 9
  alter vn$k dc = 0
  alter vp$k dc = vdd_level
  ac lin 1 1meg 1meg
  let weight = (abs(imag(i(vrefp))) - base) * ff
  echo "$weights[$k] = $&weight"
  let tau = (real(i(vrefp)) - base_re) / (imag(i(vrefp)) - base_im) * ns
  echo "$taus[$k] = $&tau"
  let sum_ff = sum_ff + weight
  alter vp$k dc = 0
  alter vn$k dc = vdd_level
end
let cp_ff = ctop_ff - sum_ff
echo "ctop_ff = $&ctop_ff"
echo "cp_ff = $&cp_ff"

* Load on VIN while sampling, at both ends of the span and mid-span
alter rtop = 1e12
alter @vtop[acmag] = 0
alter @vin[acmag] = 1
alter vts dc = vdd_level
alter vtsb dc = 0
alter vsmp dc = vdd_level
foreach k 1 2 3 4 5 6 7 8 9
  alter vn$k dc = 0
end
set levels = ( 0.28 0.405 0.53 )
set loads = ( load_0p28_pf load_0p405_pf load_0p53_pf )
foreach k 1 2 3
  alter vin dc = $levels[$k]
  ac lin 1 10meg 10meg
  let load = -imag(i(vin)) * pf
  echo "$loads[$k] = $&load"
  if load > load_pf
    let load_pf = load
  end
end
echo "load_pf = $&load_pf"
alter vin dc = 0.405

* MSB settling at TOP from mid-span. ngspice steps finely through each
* edge by itself, so a step of at most 0.2 ns is enough for a settling time
* within the 30 ns row, and keeps the extracted netlist's run short.
tran 0.05n 60.5n 0 0.2n
let settle_start_ns = t_msb * 1e9
echo "settle_start_ns = $&settle_start_ns"
wrdata settle.txt v(top)
.endc
.end
