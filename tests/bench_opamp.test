# The op-amp's benches, and the yield bench's pass rule, on a two-pole
# stand-in with known figures.

source [file join [file dirname [info script]] common.tcl]

# Poles of a two-pole response with DC gain a0 (dB), unity-gain frequency fu
# (MHz) and phase margin pm (deg): {a0 f1 f2} in V/V and Hz
proc two_poles {gain_db fu_mhz pm} {
    set pi 3.141592653589793
    set a0 [expr {10 ** ($gain_db / 20.0)}]
    set fu [expr {$fu_mhz * 1e6}]
    set theta1 [expr {$pi / 2}]
    for {set i 0} {$i < 50} {incr i} {
        set theta2 [expr {$pi - $pm * $pi / 180 - $theta1}]
        set f2 [expr {$fu / tan($theta2)}]
        set f1 [expr {$fu / sqrt($a0 ** 2 / (1 + ($fu / $f2) ** 2) - 1)}]
        set theta1 [expr {atan($fu / $f1)}]
    }
    return [list $a0 $f1 $f2]
}

# The stand-in with its parameters set, for the given figures
proc stand_in {gain_db fu_mhz pm {extra {}}} {
    lassign [two_poles $gain_db $fu_mhz $pm] a0 f1 f2
    set params [dict merge [dict create a0 $a0 f1 $f1 f2 $f2 vos 0 igate 0 isupply 0] $extra]
    set line ".param"
    dict for {name value} $params {
        append line " $name=$value"
    }
    return "$line\n[honwick::read_file tests/cases/yield_model.sp]"
}

# Run a bench at tt on the stand-in: the figures it prints
proc stand_in_run {name deck model} {
    lassign [run_bench $name $deck $model {(\w+)}] status figures
    return $figures
}

proc yield_run {name gain_db fu_mhz pm} {
    stand_in_run yield_$name benches/yield.sp [stand_in $gain_db $fu_mhz $pm]
}

# {pass, and whether each printed figure is on the expected side of its limit}
proc yield_case {name gain_db fu_mhz pm} {
    set figures [yield_run $name $gain_db $fu_mhz $pm]
    set sides {}
    foreach {key limit wanted} [list gain_db 60 $gain_db ugf_mhz 20 $fu_mhz pm_deg 55 $pm] {
        set value [dict get $figures $key]
        lappend sides [expr {($value >= $limit) == ($wanted >= $limit)}]
    }
    return [list [format %g [dict get $figures pass]] {*}$sides]
}

test bench_yield-1 "every figure inside its limit passes" -body {
    yield_case all 62 25 65
} -result {1 1 1 1}

test bench_yield-2 "a gain just past 60 dB fails" -body {
    yield_case gain_past 59.9 25 65
} -result {0 1 1 1}

test bench_yield-3 "a gain just inside 60 dB passes" -body {
    yield_case gain_inside 60.1 25 65
} -result {1 1 1 1}

test bench_yield-4 "a UGF just past 20 MHz fails" -body {
    yield_case ugf_past 62 19.9 65
} -result {0 1 1 1}

test bench_yield-5 "a UGF just inside 20 MHz passes" -body {
    yield_case ugf_inside 62 20.1 65
} -result {1 1 1 1}

test bench_yield-6 "a phase margin just past 55 deg fails" -body {
    yield_case pm_past 62 25 54.8
} -result {0 1 1 1}

test bench_yield-7 "a phase margin just inside 55 deg passes" -body {
    yield_case pm_inside 62 25 55.2
} -result {1 1 1 1}

test bench_yield-8 "a response that never crosses 0 dB prints no pass" -body {
    set figures [stand_in_run yield_no_crossing benches/yield.sp [stand_in 62 25 65 {a0 0.1}]]
    dict exists $figures pass
} -result 0

# The other benches on the same stand-in
proc rounded {figures keys format} {
    lmap key $keys {format $format [dict get $figures $key]}
}

test bench_opamp-1 "the ac bench reads a stand-in's gain, UGF and phase margin" -body {
    rounded [stand_in_run ac benches/ac.sp [stand_in 62 25 65]] {gain_db ugf_mhz pm_deg} %.1f
} -result {62.0 25.0 65.0}

test bench_opamp-2 "the loop bench reads the same figures in the buffer" -body {
    rounded [stand_in_run loop benches/loop.sp [stand_in 62 25 65]] {gain_db ugf_mhz pm_deg} %.1f
} -result {62.0 25.0 65.0}

# The loop's gain of 62 dB (1259) leaves the reading short by 1/1260
test bench_opamp-3 "the offset bench reads +1.5 mV and -0.7 mV with their signs" -body {
    list [rounded [stand_in_run offset_plus benches/offset.sp [stand_in 62 25 65 {vos 1.5e-3}]] vos_mv %.3f] \
         [rounded [stand_in_run offset_minus benches/offset.sp [stand_in 62 25 65 {vos -0.7e-3}]] vos_mv %.3f]
} -result {1.499 -0.699}

# 40 pA through the loop's 100 MOhm would move OUT by 4 mV; at INN only the
# stand-in's finite gain shows, 4 mV over 62 dB
test bench_opamp-4 "40 pA out of INN does not read as offset" -body {
    set vos [dict get [stand_in_run offset_leak benches/offset.sp [stand_in 62 25 65 {igate 40e-12}]] vos_mv]
    expr {abs($vos) < 0.01}
} -result 1

test bench_opamp-5 "the op bench counts the supply current and the bias reference's 10 uA" -body {
    rounded [stand_in_run op benches/op.sp [stand_in 62 25 65 {isupply 123e-6}]] idd_ua %.2f
} -result 133.00

# The range and noise benches on a stand-in with a known input range, output
# swing and input noise (tests/cases/range_model.sp). Its defaults put every
# knee and clip far outside the benches' sweeps.
proc range_model {extra} {
    lassign [two_poles 62 25 65] a0 f1 f2
    set params [dict merge [dict create a0 $a0 f1 $f1 f2 $f2 gm_lo -10 gm_hi 10 vos_lo -10 vos_hi 10 \
        out_lo -10 out_hi 10 rnoise 1] $extra]
    set line ".param"
    dict for {name value} $params {
        append line " $name=$value"
    }
    return "$line\n[honwick::read_file tests/cases/range_model.sp]"
}

proc range_run {name extra} {
    stand_in_run range_$name benches/range.sp [range_model $extra]
}

test bench_range-1 "gm 10 % down at 0.19 V is a low end inside the cmr_lo row" -body {
    rounded [range_run gm_lo_inside {gm_lo 0.19}] cmr_lo_v %.3f
} -result 0.190

test bench_range-2 "gm 10 % down at 0.21 V is a low end past the cmr_lo row" -body {
    rounded [range_run gm_lo_past {gm_lo 0.21}] cmr_lo_v %.3f
} -result 0.210

test bench_range-3 "an offset moved by 1 mV at 0.19 V is a low end inside the cmr_lo row" -body {
    rounded [range_run vos_lo_inside {vos_lo 0.19}] cmr_lo_v %.3f
} -result 0.190

test bench_range-4 "an offset moved by 1 mV at 0.21 V is a low end past the cmr_lo row" -body {
    rounded [range_run vos_lo_past {vos_lo 0.21}] cmr_lo_v %.3f
} -result 0.210

test bench_range-5 "gm 10 % down at 0.41 V is a high end inside the cmr_hi row" -body {
    rounded [range_run gm_hi_inside {gm_hi 0.41}] cmr_hi_v %.3f
} -result 0.410

test bench_range-6 "an offset moved by 1 mV at 0.41 V is a high end inside the cmr_hi row" -body {
    rounded [range_run vos_hi_inside {vos_hi 0.41}] cmr_hi_v %.3f
} -result 0.410

# The bench takes gm and the offset at 0.4 V as its reference, so a high end
# just below 0.4 V still reads above it, and both cases fail: the gm case
# reads 0.405 V, and the offset case 0.41 V with a low end of 0.39 V
test bench_range-7 "gm 10 % down at 0.39 V is a high end past the cmr_hi row" -body {
    expr {[dict get [range_run gm_hi_past {gm_hi 0.39}] cmr_hi_v] < 0.4}
} -result 1

test bench_range-8 "an offset moved by 1 mV at 0.39 V is a high end past the cmr_hi row" -body {
    expr {[dict get [range_run vos_hi_past {vos_hi 0.39}] cmr_hi_v] < 0.4}
} -result 1

test bench_range-9 "each end is the nearer of the offset's and gm's" -body {
    rounded [range_run nearer {gm_lo 0.25 vos_lo 0.15 gm_hi 0.7 vos_hi 0.6}] {cmr_lo_v cmr_hi_v} %.3f
} -result {0.250 0.600}

test bench_range-10 "a range beyond both sweeps prints no end" -body {
    set figures [range_run no_end {}]
    list [dict exists $figures cmr_lo_v] [dict exists $figures cmr_hi_v]
} -result {0 0}

test bench_range-11 "an output clipped at 0.1 V and 1.1 V swings between them" -body {
    rounded [range_run clipped {out_lo 0.1 out_hi 1.1}] {swing_lo_v swing_hi_v} %.2f
} -result {0.10 1.10}

test bench_range-12 "an output that never clips prints no swing" -body {
    set figures [range_run unclipped {}]
    list [dict exists $figures swing_lo_v] [dict exists $figures swing_hi_v]
} -result {0 0}

# 10 kOhm at 27 C: sqrt(4 k T R) is 12.87 nV/sqrt(Hz), and 40.71 uV over
# 1 Hz to 10 MHz
test bench_noise-1 "10 kOhm in series with INP reads its own noise" -body {
    rounded [stand_in_run noise_10k benches/noise.sp [range_model {rnoise 10k}]] \
        {noise_1k_nv noise_1m_nv noise_int_uv} %.2f
} -result {12.87 12.87 40.71}

test bench_noise-2 "40 kOhm reads twice the density of 10 kOhm" -body {
    rounded [stand_in_run noise_40k benches/noise.sp [range_model {rnoise 40k}]] \
        {noise_1k_nv noise_1m_nv noise_int_uv} %.2f
} -result {25.75 25.75 81.43}
