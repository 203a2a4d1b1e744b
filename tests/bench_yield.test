# The yield bench's pass rule, on a two-pole stand-in with known figures.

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

# Run benches/yield.sp at tt on the stand-in: the figures it prints
proc yield_run {name gain_db fu_mhz pm} {
    lassign [two_poles $gain_db $fu_mhz $pm] a0 f1 f2
    set model [honwick::read_file tests/cases/yield_model.sp]
    set model [string map [list "{a0 / 1meg}" [expr {$a0 / 1e6}] \
        "{1 / (2 * pi * f1 * 1meg)}" [expr {1 / (2 * 3.141592653589793 * $f1 * 1e6)}] \
        "{1 / (2 * pi * f2 * 1k)}" [expr {1 / (2 * 3.141592653589793 * $f2 * 1e3)}]] $model]
    lassign [run_bench yield_$name benches/yield.sp $model {(\w+)}] status figures
    set result [dict create]
    foreach key {gain_db ugf_mhz pm_deg pass} {
        if {[dict exists $figures $key]} {
            dict set result $key [dict get $figures $key]
        }
    }
    return $result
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
    lassign [two_poles 62 25 65] a0 f1 f2
    set model [honwick::read_file tests/cases/yield_model.sp]
    set model [string map [list "{a0 / 1meg}" 1e-7 \
        "{1 / (2 * pi * f1 * 1meg)}" [expr {1 / (2 * 3.141592653589793 * $f1 * 1e6)}] \
        "{1 / (2 * pi * f2 * 1k)}" [expr {1 / (2 * 3.141592653589793 * $f2 * 1e3)}]] $model]
    lassign [run_bench yield_no_crossing benches/yield.sp $model {(\w+)}] status figures
    dict exists $figures pass
} -result 0
