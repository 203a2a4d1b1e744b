Input-referred offset of the SAR ADC's comparator, by bisection

* INN sits at the span's common mode and INP at vcm + vd. Each step of the
* search alters INP's source and runs one transient with one falling edge
* of CLK, so the whole search sees the one mismatch sample that the run
* draws. A step reads OUTP against OUTN 5.9 ns after the edge; the extracted
* comparator holds its decision 3.76 ns after the edge at half an LSB at
* ss_1v08_cold.
*
* The search bisects vd from -range to +range in steps halvings, 102.4 mV
* and 10, to an interval of 0.2 mV, and prints its centre as vos_mv, which
* is within 0.1 mV of the threshold: the resolution is 0.2 mV, under a tenth
* of the row's 3 mV. The range holds twice the 42 mV that one input device
* at a quarter of its width gave at tt on the schematic of a first choice of
* sizes; on the extracted cell that fault gives 84.5 mV at tt and more than
* the range at ff_1v32_hot, where its runs then print no value and the row
* fails for want of them. Where one end of
* the interval never moved, one more step decides at that end, and a
* decision there against vd's sign means that the offset lies past the
* range. The deck then prints no vos_mv, so the run has no value and the
* row fails. So does a step whose measure failed.

.param vcm = 0.3
.param t_edge = 0.1n
.param t_read = 6n
.csparam vcm = {vcm}
.csparam t_read = {t_read}

vsup vdd 0 {vdd}
vclk clk 0 pulse({vdd} 0 {t_edge} 20p 20p 20n 40n)
vinn inn 0 {vcm}
vinp inp 0 {vcm}

xdut vdd 0 inp inn clk outp outn sar8_comp

* The operating point leaves the SR latch with OUTN high, which the
* decision keeps or flips. Without this the latch starts between its
* states, falls to one of them during the evaluation, and its kickback moves
* the threshold by up to 0.1 mV.
.nodeset v(outp)=0 v(outn)={vdd}

* CI runs this deck 240 times (40 samples at three corners, and again for
* the input-device fault), so each run is kept short: a step of at most
* 100 ps, a reltol of 1e-3 and the KLU solver. On the extracted comparator
* at tt, on the first mismatch sample, that run took 4.4 s and gave 0.5 mV;
* with steps of at most 50 ps, a reltol of 1e-4 and the sparse solver it
* took 11.2 s and gave 0.5 mV, and with the read at 9 ns both gave 0.5 mV
* (each run alone on one core).
.options reltol=1e-3 klu

.control
let range = 0.1024
let steps = 10
let lo = -range
let hi = range
let vd = 0
let decide = 0
let one = 0
let past = 0
let failed = 0
let outp_v = 0
let outn_v = 0
let k = 0

while k le steps
  let decide = 1
  if k lt steps
    let vd = (lo + hi) / 2
  else
    let decide = 0
    if lo = -range
      let vd = lo
      let decide = 1
    end
    if hi = range
      let vd = hi
      let decide = 1
    end
  end

  if decide
    alter vinp dc = vcm + vd
    tran 20p $&t_read 0 100p

    * A failed measure leaves -1 V, which no output reaches
    let outp_v = -1
    let outn_v = -1
    meas tran outp_v find v(outp) at=$&t_read
    meas tran outn_v find v(outn) at=$&t_read
    if outp_v lt -0.5 or outn_v lt -0.5
      let failed = 1
    end
    let one = outp_v gt outn_v

    if k lt steps
      if one
        let hi = vd
      else
        let lo = vd
      end
    else
      if (vd gt 0 and not one) or (vd lt 0 and one)
        let past = 1
      end
    end
    destroy all
  end
  let k = k + 1
end

let vos_mv = (lo + hi) / 2 * 1000
if failed
  echo "comp_offset: a decision could not be read"
else
  if past
    echo "comp_offset: the offset lies past the range of +-$&range V"
  else
    echo "vos_mv = $&vos_mv"
  end
end
.endc
.end
