Ratio error of the mirror primitives, drains held at the input's voltage

* D1 is the input: it takes 10 uA a unit and is tied to the gate. Every other
* drain is held at the input's voltage by a follower, through a zero-volt
* source that reads its current. The error of an output is its current over
* the input's, against the drawn ratio of their units.

.param iunit=10u

vsup vdd 0 {vdd}

* mirror_n_small, ratio 1:1
iin_n_small vdd in_n_small {iunit*1}
vin_n_small in_n_small d1_n_small 0
x_n_small d1_n_small d2_n_small d1_n_small 0 0 mirror_n_small
e2_n_small h2_n_small 0 d1_n_small 0 1
vo2_n_small h2_n_small d2_n_small 0

* mirror_n_medium, ratio 1:2
iin_n_medium vdd in_n_medium {iunit*1}
vin_n_medium in_n_medium d1_n_medium 0
x_n_medium d1_n_medium d2_n_medium d1_n_medium 0 0 mirror_n_medium
e2_n_medium h2_n_medium 0 d1_n_medium 0 1
vo2_n_medium h2_n_medium d2_n_medium 0

* mirror_n_large, ratio 1:4:2
iin_n_large vdd in_n_large {iunit*1}
vin_n_large in_n_large d1_n_large 0
x_n_large d1_n_large d2_n_large d3_n_large d1_n_large 0 0 mirror_n_large
e2_n_large h2_n_large 0 d1_n_large 0 1
vo2_n_large h2_n_large d2_n_large 0
e3_n_large h3_n_large 0 d1_n_large 0 1
vo3_n_large h3_n_large d3_n_large 0

* mirror_p_small, ratio 1:1
iin_p_small in_p_small 0 {iunit*1}
vin_p_small d1_p_small in_p_small 0
x_p_small d1_p_small d2_p_small d1_p_small vdd vdd mirror_p_small
e2_p_small h2_p_small 0 d1_p_small 0 1
vo2_p_small d2_p_small h2_p_small 0

* mirror_p_medium, ratio 1:2
iin_p_medium in_p_medium 0 {iunit*1}
vin_p_medium d1_p_medium in_p_medium 0
x_p_medium d1_p_medium d2_p_medium d1_p_medium vdd vdd mirror_p_medium
e2_p_medium h2_p_medium 0 d1_p_medium 0 1
vo2_p_medium d2_p_medium h2_p_medium 0

* mirror_p_large, ratio 1:4:2
iin_p_large in_p_large 0 {iunit*1}
vin_p_large d1_p_large in_p_large 0
x_p_large d1_p_large d2_p_large d3_p_large d1_p_large vdd vdd mirror_p_large
e2_p_large h2_p_large 0 d1_p_large 0 1
vo2_p_large d2_p_large h2_p_large 0
e3_p_large h3_p_large 0 d1_p_large 0 1
vo3_p_large d3_p_large h3_p_large 0

* Tight tolerances, since the errors are read to a thousandth of a percent
.options reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
op

let err2_n_small = 100 * abs(i(vo2_n_small) / i(vin_n_small) * 1 / 1 - 1)
let worst_n_small = err2_n_small
echo "ratio_err_pct_mirror_n_small = $&worst_n_small"

let err2_n_medium = 100 * abs(i(vo2_n_medium) / i(vin_n_medium) * 1 / 2 - 1)
let worst_n_medium = err2_n_medium
echo "ratio_err_pct_mirror_n_medium = $&worst_n_medium"

let err2_n_large = 100 * abs(i(vo2_n_large) / i(vin_n_large) * 1 / 4 - 1)
let err3_n_large = 100 * abs(i(vo3_n_large) / i(vin_n_large) * 1 / 2 - 1)
let worst_n_large = err2_n_large
if err3_n_large > worst_n_large
  let worst_n_large = err3_n_large
end
echo "ratio_err_pct_mirror_n_large = $&worst_n_large"

let err2_p_small = 100 * abs(i(vo2_p_small) / i(vin_p_small) * 1 / 1 - 1)
let worst_p_small = err2_p_small
echo "ratio_err_pct_mirror_p_small = $&worst_p_small"

let err2_p_medium = 100 * abs(i(vo2_p_medium) / i(vin_p_medium) * 1 / 2 - 1)
let worst_p_medium = err2_p_medium
echo "ratio_err_pct_mirror_p_medium = $&worst_p_medium"

let err2_p_large = 100 * abs(i(vo2_p_large) / i(vin_p_large) * 1 / 4 - 1)
let err3_p_large = 100 * abs(i(vo3_p_large) / i(vin_p_large) * 1 / 2 - 1)
let worst_p_large = err2_p_large
if err3_p_large > worst_p_large
  let worst_p_large = err3_p_large
end
echo "ratio_err_pct_mirror_p_large = $&worst_p_large"

.endc
.end
