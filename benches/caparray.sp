Group capacitance ratios of the capacitor arrays, from an AC admittance run

* Each array's bottom plate sits at half the supply and is driven with 1 V of
* AC, and every top-plate net is held at ground through a source that reads
* its current. A group's
* capacitance is its current over 2 pi f, so it takes in the wiring between
* its top plate and the bottom plate and leaves out what couples it to the
* other groups or to the substrate. The error of a group is its capacitance
* over the first group's, against the drawn ratio of their units.

vbs bs 0 dc {vdd / 2} ac 1
vt1s t1s 0 0
vt2s t2s 0 0
x_small t1s t2s bs caparray_small

vbm bm 0 dc {vdd / 2} ac 1
vt1m t1m 0 0
vt2m t2m 0 0
x_medium t1m t2m bm caparray_medium

vbl bl 0 dc {vdd / 2} ac 1
vt1l t1l 0 0
vt2l t2l 0 0
vt3l t3l 0 0
vt4l t4l 0 0
x_large t1l t2l t3l t4l bl caparray_large

.control
ac lin 1 1meg 1meg

let c1s = abs(imag(i(vt1s)))
let c2s = abs(imag(i(vt2s)))
let worst_small = 100 * abs(c2s / c1s - 1)
echo "ratio_err_pct_caparray_small = $&worst_small"

let c1m = abs(imag(i(vt1m)))
let c2m = abs(imag(i(vt2m)))
let worst_medium = 100 * abs(c2m / c1m / 2 - 1)
echo "ratio_err_pct_caparray_medium = $&worst_medium"

let c1l = abs(imag(i(vt1l)))
let err2l = 100 * abs(abs(imag(i(vt2l))) / c1l - 1)
let err3l = 100 * abs(abs(imag(i(vt3l))) / c1l / 2 - 1)
let err4l = 100 * abs(abs(imag(i(vt4l))) / c1l / 4 - 1)
let worst_large = err2l
if err3l > worst_large
  let worst_large = err3l
end
if err4l > worst_large
  let worst_large = err4l
end
echo "ratio_err_pct_caparray_large = $&worst_large"
.endc
.end
