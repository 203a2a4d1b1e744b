# The pair bench against offsets planted in series with one gate.

source [file join [file dirname [info script]] common.tcl]

set pair_cells {pair_n_small pair_n_medium pair_n_large pair_p_small pair_p_medium pair_p_large}

# A pair with a source of the given volts in series with one gate
proc pair_plant {cell plant} {
    lassign $plant gate volts
    wrapped_cell $cell [list "vplant $gate ${gate}_inner dc $volts"] [dict create $gate ${gate}_inner]
}

proc pair_netlists {plants} {
    planted_netlists $::pair_cells $plants pair_plant
}

proc run_pair_bench {name netlists} {
    run_bench $name benches/pair.sp $netlists {vos_uv_(\w+)}
}

# Each cell's figure rounded to 0.1 uV, or none or text where it is no number
proc figures_of {figures} {
    bench_figures $figures $::pair_cells %.1f
}

test bench_pair-1 "with nothing planted every pair balances within 0.1 uV" -body {
    lassign [run_pair_bench clean [pair_netlists {}]] status figures
    list $status [figures_of $figures]
} -result {0 {pair_n_small 0.0 pair_n_medium 0.0 pair_n_large 0.0 pair_p_small 0.0 pair_p_medium 0.0 pair_p_large 0.0}}

test bench_pair-2 "251 uV on an nmos G1 and 99 uV on a pmos G2 land on their own cells" -body {
    lassign [run_pair_bench plant_a [pair_netlists {pair_n_small {G1 251u} pair_p_large {G2 99u}}]] status figures
    list $status [figures_of $figures]
} -result {0 {pair_n_small 251.0 pair_n_medium 0.0 pair_n_large 0.0 pair_p_small 0.0 pair_p_medium 0.0 pair_p_large 99.0}}

test bench_pair-3 "the same offsets the other way round" -body {
    lassign [run_pair_bench plant_b [pair_netlists {pair_n_small {G2 99u} pair_p_large {G1 251u}}]] status figures
    list $status [figures_of $figures]
} -result {0 {pair_n_small 99.0 pair_n_medium 0.0 pair_n_large 0.0 pair_p_small 0.0 pair_p_medium 0.0 pair_p_large 251.0}}

test bench_pair-4 "a negative planted offset reads as its magnitude" -body {
    lassign [run_pair_bench plant_c [pair_netlists {pair_p_small {G1 -251u} pair_n_large {G2 -99u}}]] status figures
    list $status [figures_of $figures]
} -result {0 {pair_n_small 0.0 pair_n_medium 0.0 pair_n_large 99.0 pair_p_small 251.0 pair_p_medium 0.0 pair_p_large 0.0}}

test bench_pair-5 "an offset just inside the 2 mV sweep is read" -body {
    lassign [run_pair_bench plant_d [pair_netlists {pair_n_medium {G1 1.95m}}]] status figures
    lrange [figures_of $figures] 2 3
} -result {pair_n_medium 1950.0}

test bench_pair-6 "an offset just past the sweep gives no number for that cell" -body {
    lassign [run_pair_bench plant_e [pair_netlists {pair_n_medium {G1 2.05m}}]] status figures
    lindex [figures_of $figures] 3
} -match regexp -result {^(none|text)$}

test bench_pair-7 "a missing cell gives no figure at all" -body {
    set netlists [pair_netlists {}]
    regsub {\.subckt pair_p_medium .*?\.ends pair_p_medium\n} $netlists "" netlists
    lassign [run_pair_bench missing $netlists] status figures
    dict size $figures
} -result 0
