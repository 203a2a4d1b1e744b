Group capacitance ratios of the capacitor arrays, and each group's capacitance to every other net

* Every port is held at AC ground through a zero-volt source that reads its
* current, but for the one driven with 1 V of AC. With the shared plate
* driven, a group's current gives its capacitance to that plate alone, which
* the ratios compare. With one group driven, its own current gives its total
* capacitance, and what no other port takes goes to the substrate.

* caparray_small, ratio 1:1, bottom plate shared
v_small_t1 small_t1 0 0
v_small_t2 small_t2 0 0
v_small_bot small_bot 0 dc {vdd / 2} ac 1
x_small small_t1 small_t2 small_bot caparray_small

* caparray_medium, ratio 1:2, top plate shared
v_medium_b1 medium_b1 0 0
v_medium_b2 medium_b2 0 0
v_medium_top medium_top 0 dc {vdd / 2} ac 1
x_medium medium_b1 medium_b2 medium_top caparray_medium

* caparray_large, ratio 1:1:2:4, top plate shared
v_large_b1 large_b1 0 0
v_large_b2 large_b2 0 0
v_large_b3 large_b3 0 0
v_large_b4 large_b4 0 0
v_large_top large_top 0 dc {vdd / 2} ac 1
x_large large_b1 large_b2 large_b3 large_b4 large_top caparray_large

.control
* Femtofarads from a current at 1 MHz and 1 V. Set before any run, so that it
* stays in the constants' plot where every later run can see it.
let ff = 1e15 / (2 * pi * 1e6)

* Ratios, shared plates driven
ac lin 1 1meg 1meg

let c1 = abs(imag(i(v_small_t1)))
let c2 = abs(imag(i(v_small_t2)))
let worst_small = 100 * abs(c2 / c1 - 1)
echo "ratio_err_pct_caparray_small = $&worst_small"

let c1 = abs(imag(i(v_medium_b1)))
let c2 = abs(imag(i(v_medium_b2)))
let worst_medium = 100 * abs(c2 / c1 / 2 - 1)
echo "ratio_err_pct_caparray_medium = $&worst_medium"

let c1 = abs(imag(i(v_large_b1)))
let err2 = 100 * abs(abs(imag(i(v_large_b2))) / c1 - 1)
let err3 = 100 * abs(abs(imag(i(v_large_b3))) / c1 / 2 - 1)
let err4 = 100 * abs(abs(imag(i(v_large_b4))) / c1 / 4 - 1)
let worst_large = err2
if err3 > worst_large
  let worst_large = err3
end
if err4 > worst_large
  let worst_large = err4
end
echo "ratio_err_pct_caparray_large = $&worst_large"

* Coupling, one group driven at a time
alter @v_small_bot[acmag] = 0
alter @v_medium_top[acmag] = 0
alter @v_large_top[acmag] = 0

* caparray_small T1
alter @v_small_t1[acmag] = 1
ac lin 1 1meg 1meg
let total = -imag(i(v_small_t1)) * ff
echo "c_ff_caparray_small_t1_total = $&total"
let sub = total
foreach port t2 bot
  let part = imag(i(v_small_$port)) * ff
  echo "c_ff_caparray_small_t1_$port = $&part"
  let sub = sub - part
end
echo "c_ff_caparray_small_t1_sub = $&sub"
alter @v_small_t1[acmag] = 0

* caparray_small T2
alter @v_small_t2[acmag] = 1
ac lin 1 1meg 1meg
let total = -imag(i(v_small_t2)) * ff
echo "c_ff_caparray_small_t2_total = $&total"
let sub = total
foreach port t1 bot
  let part = imag(i(v_small_$port)) * ff
  echo "c_ff_caparray_small_t2_$port = $&part"
  let sub = sub - part
end
echo "c_ff_caparray_small_t2_sub = $&sub"
alter @v_small_t2[acmag] = 0

* caparray_medium B1
alter @v_medium_b1[acmag] = 1
ac lin 1 1meg 1meg
let total = -imag(i(v_medium_b1)) * ff
echo "c_ff_caparray_medium_b1_total = $&total"
let sub = total
foreach port b2 top
  let part = imag(i(v_medium_$port)) * ff
  echo "c_ff_caparray_medium_b1_$port = $&part"
  let sub = sub - part
end
echo "c_ff_caparray_medium_b1_sub = $&sub"
alter @v_medium_b1[acmag] = 0

* caparray_medium B2
alter @v_medium_b2[acmag] = 1
ac lin 1 1meg 1meg
let total = -imag(i(v_medium_b2)) * ff
echo "c_ff_caparray_medium_b2_total = $&total"
let sub = total
foreach port b1 top
  let part = imag(i(v_medium_$port)) * ff
  echo "c_ff_caparray_medium_b2_$port = $&part"
  let sub = sub - part
end
echo "c_ff_caparray_medium_b2_sub = $&sub"
alter @v_medium_b2[acmag] = 0

* caparray_large B1
alter @v_large_b1[acmag] = 1
ac lin 1 1meg 1meg
let total = -imag(i(v_large_b1)) * ff
echo "c_ff_caparray_large_b1_total = $&total"
let sub = total
foreach port b2 b3 b4 top
  let part = imag(i(v_large_$port)) * ff
  echo "c_ff_caparray_large_b1_$port = $&part"
  let sub = sub - part
end
echo "c_ff_caparray_large_b1_sub = $&sub"
alter @v_large_b1[acmag] = 0

* caparray_large B2
alter @v_large_b2[acmag] = 1
ac lin 1 1meg 1meg
let total = -imag(i(v_large_b2)) * ff
echo "c_ff_caparray_large_b2_total = $&total"
let sub = total
foreach port b1 b3 b4 top
  let part = imag(i(v_large_$port)) * ff
  echo "c_ff_caparray_large_b2_$port = $&part"
  let sub = sub - part
end
echo "c_ff_caparray_large_b2_sub = $&sub"
alter @v_large_b2[acmag] = 0

* caparray_large B3
alter @v_large_b3[acmag] = 1
ac lin 1 1meg 1meg
let total = -imag(i(v_large_b3)) * ff
echo "c_ff_caparray_large_b3_total = $&total"
let sub = total
foreach port b1 b2 b4 top
  let part = imag(i(v_large_$port)) * ff
  echo "c_ff_caparray_large_b3_$port = $&part"
  let sub = sub - part
end
echo "c_ff_caparray_large_b3_sub = $&sub"
alter @v_large_b3[acmag] = 0

* caparray_large B4
alter @v_large_b4[acmag] = 1
ac lin 1 1meg 1meg
let total = -imag(i(v_large_b4)) * ff
echo "c_ff_caparray_large_b4_total = $&total"
let sub = total
foreach port b1 b2 b3 top
  let part = imag(i(v_large_$port)) * ff
  echo "c_ff_caparray_large_b4_$port = $&part"
  let sub = sub - part
end
echo "c_ff_caparray_large_b4_sub = $&sub"
alter @v_large_b4[acmag] = 0
.endc
.end
