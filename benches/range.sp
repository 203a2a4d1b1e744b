Input common-mode range and output swing of the op-amp

* INN sits between two 100 MOhm resistors, one from OUT shifted by
* V(INP) - 0.4 V, the other from V(INP) plus vstage, and 1000 uF grounds it
* for AC, as in the report's large-RC loop. With vstage at 0 the loop holds
* OUT at 0.4 V whatever the common mode, and INN - INP is the offset there,
* read at INN since the gate current shifts OUT. With INP at 0.4 V and
* vstage swept, the op-amp is an inverting stage of gain -1 about 0.4 V.
* The load is 2 pF.

vsup vdd 0 {vdd}
vin inp 0 dc 0.4 ac 1
ibias ibias 0 10u
xdut vdd 0 inp inn out ibias miller_opamp
eshift hold shifted inp 0 1
vshift shifted out -0.4
rhold hold inn 100meg
vstage base 0 0
estage stage base inp 0 1
rstage stage inn 100meg
cdc inn 0 1000u
cload out 0 2p

.control
let supply = @vsup[dc]

* Input range, from 0.3 V outwards on each side
* The offset and gm are taken against their values at 0.3 V, the middle of
* the span that the SAR ADC samples, so that an end just inside 0.2 V or
* 0.4 V reads inside it. Between the dominant pole and the UGF, OUT/INP at
* 1 MHz is gm/(2 pi f Cc), so its ratio to the value at 0.3 V is that of the
* input pair's gm. Each AC
* point needs an operating point of its own, so gm is taken every other
* step of the offset's sweep until either has gone too far, then at the
* step between. The end lies between the last step inside and the first
* outside, where the offset has moved by 1 mV or gm has fallen by 10 %.
foreach direction -1 1
  if $direction < 0
    dc vin 0.3 -0.4 -0.02
  else
    dc vin 0.3 $&supply 0.02
  end
  set sweep = $curplot
  let vcm = v(inp)
  let vos = v(inn) - v(inp)
  let moved = abs(vos - vos[0])

  alter vin dc = vcm[0]
  ac lin 1 1meg 1meg
  let gm = mag(v(out))
  set point = $curplot
  setplot $sweep
  let gm_centre = {$point}.gm
  destroy $point

  let gm_inside = 1
  let stride = 2
  let k = 2
  while k < length(vcm)
    alter vin dc = vcm[k]
    ac lin 1 1meg 1meg
    let gm = mag(v(out))
    set point = $curplot
    setplot $sweep
    let gm_step = {$point}.gm / gm_centre
    destroy $point
    if gm_step >= 0.9 and moved[k - 1] <= 1e-3 and moved[k] <= 1e-3
      let gm_inside = gm_step
      let k = k + stride
    else
      if stride > 1
        let stride = 1
        let k = k - 1
      else
        let t = 1
        if gm_step < 0.9
          let t = (gm_inside - 0.9) / (gm_inside - gm_step)
        end
        if moved[k] > 1e-3
          let t = min(t, (1e-3 - moved[k - 1]) / (moved[k] - moved[k - 1]))
        end
        let edge = vcm[k - 1] + t * (vcm[k] - vcm[k - 1])
        if $direction < 0
          echo "cmr_lo_v = $&edge"
        else
          echo "cmr_hi_v = $&edge"
        end
        break
      end
    end
  end
end

* Output swing, with OUT driven from 0.1 V above VDD to 0.1 V below VSS
alter vin dc = 0.4
let first = 0.3 - supply
dc vstage $&first 0.5 0.01
let gain = -deriv(v(out))
meas dc gain_centre find gain at=0
let gain_ratio = gain / gain_centre
meas dc swing_lo find v(out) when gain_ratio=0.5 fall=1 from=0
meas dc swing_hi find v(out) when gain_ratio=0.5 rise=last to=0
echo "swing_lo_v = $&swing_lo"
echo "swing_hi_v = $&swing_hi"
.endc
.end
