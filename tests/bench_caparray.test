# The capacitor-array bench against capacitance planted beside a group.

source [file join [file dirname [info script]] common.tcl]

set caparray_cells {caparray_small caparray_medium caparray_large}

# An array with an ideal capacitor of the given farads between each named top
# plate and BOT
proc caparray_plant {cell plant} {
    set lines {}
    foreach {top farads} $plant {
        lappend lines "cplant_$top $top BOT $farads"
    }
    wrapped_cell $cell $lines
}

proc caparray_netlists {plants} {
    planted_netlists $::caparray_cells $plants caparray_plant
}

# One 6 um unit's capacitance at tt, 27 C, from its AC current
proc unit_farads {} {
    set deck [join [concat [list "* one cap_cmim unit"] [kit_header] [list \
        "vb b 0 dc 0.6 ac 1" "vt t 0 0" "xc t b cap_cmim w=6u l=6u" \
        ".control" "ac lin 1 1meg 1meg" "let c = abs(imag(i(vt))) / (2 * pi * 1e6)" \
        "print c" ".endc" ".end"]] \n]
    lassign [run_deck [file normalize [file join $::test_build unit_farads]] $deck] status output
    if {$status || ![regexp {c = (\S+)} $output -> value]} {
        error "the unit capacitance run failed: $output"
    }
    return $value
}

proc run_caparray_bench {name netlists} {
    run_bench $name benches/caparray.sp $netlists {ratio_err_pct_(\w+)}
}

proc caparray_figures {figures} {
    bench_figures $figures $::caparray_cells %.3f
}

set unit_c [unit_farads]

test bench_caparray-1 "with nothing planted every group keeps its ratio" -body {
    lassign [run_caparray_bench clean [caparray_netlists {}]] status figures
    list $status [caparray_figures $figures]
} -result {0 {caparray_small 0.000 caparray_medium 0.000 caparray_large 0.000}}

# The large array's groups hold 2, 2, 4 and 8 units
test bench_caparray-2 "+0.3 % on T3 and -0.6 % on T4: the worst is 0.6 %" -body {
    set plants [list caparray_large [list T3 [expr {0.003 * 4 * $unit_c}] T4 [expr {-0.006 * 8 * $unit_c}]]]
    lassign [run_caparray_bench order_a [caparray_netlists $plants]] status figures
    lrange [caparray_figures $figures] 4 5
} -result {caparray_large 0.600}

test bench_caparray-3 "-0.6 % on T3 and +0.3 % on T4: the worst is 0.6 % again" -body {
    set plants [list caparray_large [list T3 [expr {-0.006 * 4 * $unit_c}] T4 [expr {0.003 * 8 * $unit_c}]]]
    lassign [run_caparray_bench order_b [caparray_netlists $plants]] status figures
    lrange [caparray_figures $figures] 4 5
} -result {caparray_large 0.600}

test bench_caparray-4 "0.51 % on the medium array's T2, just past the limit, reads as 0.51 %" -body {
    set plants [list caparray_medium [list T2 [expr {0.0051 * 2 * $unit_c}]]]
    lassign [run_caparray_bench past [caparray_netlists $plants]] status figures
    list $status [caparray_figures $figures]
} -result {0 {caparray_small 0.000 caparray_medium 0.510 caparray_large 0.000}}

test bench_caparray-5 "0.49 % on the small array's T2, just inside the limit, reads as 0.49 %" -body {
    set plants [list caparray_small [list T2 [expr {0.0049 * 2 * $unit_c}]]]
    lassign [run_caparray_bench inside [caparray_netlists $plants]] status figures
    lrange [caparray_figures $figures] 0 1
} -result {caparray_small 0.490}

test bench_caparray-6 "a missing cell gives no figure at all" -body {
    set netlists [caparray_netlists {}]
    regsub {\.subckt caparray_medium .*?\.ends caparray_medium\n} $netlists "" netlists
    lassign [run_caparray_bench missing $netlists] status figures
    dict size $figures
} -result 0
