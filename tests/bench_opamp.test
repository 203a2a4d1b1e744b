# The op-amp's benches, and the yield bench's pass rule, on stand-ins with
# known figures.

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

# The loop bench on a stand-in whose OUT is driven through rout and whose INN
# carries cinn (tests/cases/loaded_model.sp), where a voltage probe alone
# misreads the loop
proc loaded_stand_in {gain_db fu_mhz pm rout cinn} {
    set core [stand_in $gain_db $fu_mhz $pm]
    if {[regsub -all -line {^(\.subckt|\.ends) miller_opamp\M} $core {\1 miller_opamp_core} core] != 2} {
        error "the stand-in holds no subcircuit miller_opamp to rename"
    }
    set line ".param rout=$rout cinn=$cinn"
    return "$core\n$line\n[honwick::read_file tests/cases/loaded_model.sp]"
}

# The loaded stand-in's own loop gain in the buffer with 2 pF on OUT, worked
# out from its poles: the two poles and a third at 1 / (2 pi rout (2 pF +
# cinn)). {gain_db ugf_mhz pm_deg}, the crossover found by bisection on log f.
proc loaded_loop {gain_db fu_mhz pm rout cinn} {
    set pi 3.141592653589793
    lassign [two_poles $gain_db $fu_mhz $pm] a0 f1 f2
    set f3 [expr {1 / (2 * $pi * $rout * (2e-12 + $cinn))}]
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 100} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2) * (1 + ($f / $f3) ** 2))}]
        if {$magnitude > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set lag [expr {atan($f / $f1) + atan($f / $f2) + atan($f / $f3)}]
    list $gain_db [expr {$f / 1e6}] [expr {180 - $lag * 180 / $pi}]
}

# The output resistance that leaves the loaded stand-in a loop phase margin of
# pm_loop, by bisection: a larger rout lowers it
proc rout_for {gain_db fu_mhz pm cinn pm_loop} {
    set low 1.0
    set high 5000.0
    for {set i 0} {$i < 60} {incr i} {
        set rout [expr {($low + $high) / 2}]
        if {[lindex [loaded_loop $gain_db $fu_mhz $pm $rout $cinn] 2] > $pm_loop} {
            set low $rout
        } else {
            set high $rout
        }
    }
    return $rout
}

# How far each figure read lies from the worked-out one, in the given format
proc loaded_errors {figures expected format} {
    lmap key {gain_db ugf_mhz pm_deg} value $expected {
        format $format [expr {abs([dict get $figures $key] - $value)}]
    }
}

# Through 500 Ohm into 2.5 pF the third pole sits at 127 MHz; the loop's
# phase margin is 54.40 deg, which a voltage probe alone reads as 56.35
test bench_loop-1 "the loop bench reads a loaded stand-in's own loop gain to a tenth" -body {
    set figures [stand_in_run loop_loaded benches/loop.sp [loaded_stand_in 62 25 65 500 0.5e-12]]
    set errors [loaded_errors $figures [loaded_loop 62 25 65 500 0.5e-12] %.3f]
    list [expr {[lindex $errors 0] < 0.1}] [expr {[lindex $errors 1] < 0.1}] [expr {[lindex $errors 2] < 0.1}]
} -result {1 1 1}

# Whether the bench reads each loaded stand-in's loop phase margin, in the
# order given, as at least 55 deg
proc loop_sides {margins} {
    lmap pm_loop $margins {
        set rout [rout_for 62 25 65 0.5e-12 $pm_loop]
        set figures [stand_in_run loop_pm_$pm_loop benches/loop.sp [loaded_stand_in 62 25 65 $rout 0.5e-12]]
        expr {[dict get $figures pm_deg] >= 55}
    }
}

test bench_loop-2 "the loop bench reads loop phase margins of 54.9 and 55.1 deg on their sides of 55" -body {
    loop_sides {54.9 55.1}
} -result {0 1}

# The same two stand-ins in the other order, with the larger output
# resistance ahead
test bench_loop-3 "the loop bench reads 55.1 and 54.9 deg on their sides of 55 in the other order" -body {
    loop_sides {55.1 54.9}
} -result {1 0}

# tests/cases/loop_voltage_probe.patch, a deliberate test bug, keeps only the
# voltage injection; on the loaded stand-in it reads the margin high
test bench_loop-4 "a loop bench with the voltage probe alone misreads the loaded stand-in" -body {
    set dir [file join $::test_build loop_voltage_probe]
    file delete -force $dir
    file mkdir [file join $dir benches]
    file copy benches/loop.sp [file join $dir benches loop.sp]
    apply_test_patch $dir tests/cases/loop_voltage_probe.patch benches/loop.sp
    set figures [stand_in_run loop_voltage_probe [file join $dir benches loop.sp] \
        [loaded_stand_in 62 25 65 500 0.5e-12]]
    set pm [lindex [loaded_loop 62 25 65 500 0.5e-12] 2]
    list [expr {[dict get $figures pm_deg] - $pm > 1}] [expr {[dict get $figures pm_deg] >= 55}]
} -result {1 1}

test bench_loop-5 "a loop that never crosses 0 dB prints no crossover and no margin" -body {
    set model [loaded_stand_in 62 25 65 500 0.5e-12]
    regsub -line {^\.param a0=\S+} $model {.param a0=0.1} model
    set figures [stand_in_run loop_no_crossing benches/loop.sp $model]
    list [dict exists $figures ugf_mhz] [dict exists $figures pm_deg]
} -result {0 0}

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

# The cmrr and psrr benches, on a stand-in whose common-mode gain and supply
# coupling are set
proc rejection_stand_in {gain_db fu_mhz pm extra} {
    lassign [two_poles $gain_db $fu_mhz $pm] a0 f1 f2
    set params [dict merge [dict create a0 $a0 f1 $f1 f2 $f2 acm 0 kvdd 0 kvss 0] $extra]
    set line ".param"
    dict for {name value} $params {
        append line " $name=$value"
    }
    return "$line\n[honwick::read_file tests/cases/rejection_model.sp]"
}

# The stand-in's differential gain at f Hz, V/V
proc stand_in_gain {gain_db fu_mhz pm f} {
    lassign [two_poles $gain_db $fu_mhz $pm] a0 f1 f2
    expr {$a0 / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2))}
}

# The coupling that leaves a rejection of db at f Hz on a 62 dB, 25 MHz,
# 65 deg stand-in
proc coupling_for {db f} {
    expr {[stand_in_gain 62 25 65 $f] / 10 ** ($db / 20.0)}
}

proc cmrr_run {name cmrr_db} {
    set acm [expr {10 ** ((62 - $cmrr_db) / 20.0)}]
    stand_in_run cmrr_$name benches/cmrr.sp [rejection_stand_in 62 25 65 [dict create acm $acm]]
}

# The four figures, with the couplings of VDD and VSS set by their rejections
# at 800 kHz. At DC each rejection is higher by the stand-in's fall in gain
# from 10 Hz to 800 kHz.
proc psrr_run {name p_800k n_800k} {
    set couplings [dict create kvdd [coupling_for $p_800k 800e3] kvss [coupling_for $n_800k 800e3]]
    stand_in_run psrr_$name benches/psrr.sp [rejection_stand_in 62 25 65 $couplings]
}

proc fall_800k {} {
    expr {20 * log10([stand_in_gain 62 25 65 10] / [stand_in_gain 62 25 65 800e3])}
}

test bench_cmrr-1 "a CMRR just past 70 dB reads 69.9" -body {
    rounded [cmrr_run past 69.9] cmrr_db %.2f
} -result 69.90

test bench_cmrr-2 "a CMRR just inside 70 dB reads 70.1" -body {
    rounded [cmrr_run inside 70.1] cmrr_db %.2f
} -result 70.10

test bench_cmrr-3 "a stand-in whose OUT does not move prints no CMRR" -body {
    set figures [stand_in_run cmrr_dead benches/cmrr.sp [rejection_stand_in 62 25 65 {a0 0 acm 0}]]
    dict exists $figures cmrr_db
} -result 0

test bench_psrr-1 "PSRR+ just past 40 dB at 800 kHz and PSRR- just inside, each read on its own supply" -body {
    set figures [psrr_run p_past 39.9 40.1]
    set fall [fall_800k]
    list {*}[rounded $figures {psrr_p_800k_db psrr_n_800k_db} %.2f] \
        [format %.2f [expr {[dict get $figures psrr_p_dc_db] - $fall}]] \
        [format %.2f [expr {[dict get $figures psrr_n_dc_db] - $fall}]]
} -result {39.90 40.10 39.90 40.10}

test bench_psrr-2 "PSRR- just past 40 dB at 800 kHz and PSRR+ just inside" -body {
    set figures [psrr_run n_past 40.1 39.9]
    set fall [fall_800k]
    list {*}[rounded $figures {psrr_p_800k_db psrr_n_800k_db} %.2f] \
        [format %.2f [expr {[dict get $figures psrr_p_dc_db] - $fall}]] \
        [format %.2f [expr {[dict get $figures psrr_n_dc_db] - $fall}]]
} -result {40.10 39.90 40.10 39.90}

test bench_psrr-3 "a stand-in whose OUT does not move prints no PSRR" -body {
    set figures [stand_in_run psrr_dead benches/psrr.sp [rejection_stand_in 62 25 65 {a0 0}]]
    lmap key {psrr_p_dc_db psrr_n_dc_db psrr_p_800k_db psrr_n_800k_db} {dict exists $figures $key}
} -result {0 0 0 0}


# The step bench on a one-pole stand-in whose output current has a limit of
# its own in each direction (tests/cases/step_model.sp)

# The stand-in with its parameters set. An edge is given by its slew rate
# (V/us) and its unity-gain frequency (MHz).
proc step_stand_in {rise fall {extra {}}} {
    lassign $rise sr_rise fu_rise
    lassign $fall sr_fall fu_fall
    set params [dict create sr_rise [expr {$sr_rise * 1e6}] sr_fall [expr {$sr_fall * 1e6}] \
        fu_rise [expr {$fu_rise * 1e6}] fu_fall [expr {$fu_fall * 1e6}] f2 2e12 kick 0 ripple 0]
    set line ".param"
    dict for {name value} [dict merge $params $extra] {
        append line " $name=$value"
    }
    return "$line\n[honwick::read_file tests/cases/step_model.sp]"
}

# An edge that slews at sr (V/us) until OUT is within vlin (V) of INP
proc slewing_edge {sr vlin} {
    list $sr [expr {$sr / (2 * 3.141592653589793 * $vlin)}]
}

# An edge that never slews on the 0.2 V step and settles in t_ns: the 0.2 mV
# band is 1/1000 of the step, reached after ln(1000) time constants, plus half
# of the input's 0.1 ns edge
proc linear_edge {t_ns} {
    list 1e6 [expr {log(1000) / (2 * 3.141592653589793 * ($t_ns - 0.05) * 1e-3)}]
}

# Settling of a one-pole edge on the 0.2 V step, ns: slewing until OUT is
# within sr/wu of its level, then exponential into the 0.2 mV band
proc one_pole_settle {sr fu} {
    set wu [expr {2 * 3.141592653589793 * $fu * 1e6}]
    set vlin [expr {$sr * 1e6 / $wu}]
    if {$vlin >= 0.2} {
        return [expr {log(0.2 / 0.2e-3) / $wu * 1e9 + 0.05}]
    }
    expr {((0.2 - $vlin) / ($sr * 1e6) + log($vlin / 0.2e-3) / $wu) * 1e9 + 0.05}
}

# The last time, ns, that the error of a linear two-pole buffer's 0.2 V step
# is 0.2 mV, with the loop's unity-gain frequency fu and second pole f2 (MHz)
proc two_pole_settle {fu f2} {
    set pi 3.141592653589793
    set wu [expr {2 * $pi * $fu * 1e6}]
    set p2 [expr {2 * $pi * $f2 * 1e6}]
    set decay [expr {$p2 / 2}]
    set wd [expr {sqrt($wu * $p2 - $decay ** 2)}]
    for {set step 300000} {$step > 0} {incr step -1} {
        set t [expr {$step * 1e-12}]
        set error [expr {0.2 * exp(-$decay * $t) * (cos($wd * $t) + $decay / $wd * sin($wd * $t))}]
        if {abs($error) >= 0.2e-3} {
            return [expr {$t * 1e9 + 0.05}]
        }
    }
}

proc step_run {name model} {
    stand_in_run step_$name benches/step.sp $model
}

# Each expected figure that the run missed by more than the relative
# tolerance, with what it read; empty when all were read
proc step_misses {figures expected tolerance} {
    set misses {}
    dict for {key value} $expected {
        if {![dict exists $figures $key]} {
            lappend misses "$key none"
        } elseif {abs([dict get $figures $key] - $value) > $tolerance * $value} {
            lappend misses "$key [dict get $figures $key] against [format %.3f $value]"
        }
    }
    return $misses
}

proc step_printed {figures} {
    lmap key {slew_rise_vpus slew_fall_vpus settle_rise_ns settle_fall_ns} {dict exists $figures $key}
}

test bench_step-1 "rising at 25 V/us and falling at 12 V/us, each edge's slew and settling" -body {
    set rise [slewing_edge 25 0.05]
    set fall [slewing_edge 12 0.05]
    step_misses [step_run rise_faster [step_stand_in $rise $fall]] [dict create \
        slew_rise_vpus 25 slew_fall_vpus 12 \
        settle_rise_ns [one_pole_settle {*}$rise] settle_fall_ns [one_pole_settle {*}$fall]] 0.01
} -result {}

test bench_step-2 "rising at 12 V/us and falling at 25 V/us, each edge's slew and settling" -body {
    set rise [slewing_edge 12 0.05]
    set fall [slewing_edge 25 0.05]
    step_misses [step_run fall_faster [step_stand_in $rise $fall]] [dict create \
        slew_rise_vpus 12 slew_fall_vpus 25 \
        settle_rise_ns [one_pole_settle {*}$rise] settle_fall_ns [one_pole_settle {*}$fall]] 0.01
} -result {}

# {rise at least 10 V/us, fall at least 10 V/us}
proc slew_sides {name rise fall} {
    set figures [step_run $name [step_stand_in [slewing_edge $rise 0.05] [slewing_edge $fall 0.05]]]
    lmap key {slew_rise_vpus slew_fall_vpus} {expr {[dict get $figures $key] >= 10}}
}

test bench_step-3 "a rise at 9.9 V/us is under 10 V/us and a fall at 10.1 V/us over it" -body {
    slew_sides rise_under 9.9 10.1
} -result {0 1}

test bench_step-4 "a rise at 10.1 V/us is over 10 V/us and a fall at 9.9 V/us under it" -body {
    slew_sides fall_under 10.1 9.9
} -result {1 0}

# {rise within 100 ns, fall within 100 ns}
proc settle_sides {name rise fall} {
    set figures [step_run $name [step_stand_in [linear_edge $rise] [linear_edge $fall]]]
    lmap key {settle_rise_ns settle_fall_ns} {expr {[dict get $figures $key] <= 100}}
}

test bench_step-5 "a rise settling in 99 ns is within 100 ns and a fall in 101 ns is not" -body {
    settle_sides fall_over 99 101
} -result {1 0}

test bench_step-6 "a rise settling in 101 ns is not within 100 ns and a fall in 99 ns is" -body {
    settle_sides rise_over 101 99
} -result {0 1}

# fu 20 MHz and f2 25 MHz ring with 12 % overshoot and a period of 54 ns. The
# error of an ideal step first enters the band at 18.5 ns and last leaves it
# at 89.3 ns.
test bench_step-7 "a ringing output settles when it last leaves the band" -body {
    set edge [list 1e6 20]
    step_misses [step_run ringing [step_stand_in $edge $edge {f2 25e6}]] [dict create \
        settle_rise_ns [two_pole_settle 20 25] settle_fall_ns [two_pole_settle 20 25]] 0.01
} -result {}

# A kick of 0.3 takes OUT 0.13 V along the large step's 0.1 ns edge: from
# 0.1 V past the 20 % level (0.2 V) on the rise, from 0.6 V past the 80 %
# level (0.5 V) on the fall
test bench_step-8 "a kick from the input's edge past the first level is not read as the slew" -body {
    step_misses [step_run kick [step_stand_in [slewing_edge 20 0.05] [slewing_edge 15 0.05] {kick 0.3}]] \
        [dict create slew_rise_vpus 20 slew_fall_vpus 15] 0.01
} -result {}

test bench_step-9 "an output that still ripples at the end of the hold prints no settling time" -body {
    set edge [slewing_edge 20 0.05]
    step_printed [step_run ripple [step_stand_in $edge $edge {ripple 5e-3}]]
} -result {1 1 0 0}

test bench_step-10 "an output that slews at 0.1 V/us crosses neither level and prints no figure" -body {
    set edge [slewing_edge 0.1 0.05]
    step_printed [step_run slow [step_stand_in $edge $edge]]
} -result {0 0 0 0}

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

# With gm and the offset taken at 0.4 V these two cases failed, reading
# 0.405 V and 0.41 V; the bench now takes them at 0.3 V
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
