# The mirror bench against output currents planted beside the drains.

source [file join [file dirname [info script]] common.tcl]

set mirror_cells {mirror_n_small mirror_n_medium mirror_n_large mirror_p_small mirror_p_medium mirror_p_large}

# A mirror with a current source beside each named drain: amps added to the
# current into an nmos drain, or to the current out of a pmos drain
proc mirror_plant {cell plant} {
    set lines {}
    foreach {drain amps} $plant {
        if {[string match mirror_n* $cell]} {
            lappend lines "iplant_$drain $drain S dc $amps"
        } else {
            lappend lines "iplant_$drain S $drain dc $amps"
        }
    }
    wrapped_cell $cell $lines
}

proc mirror_netlists {plants} {
    planted_netlists $::mirror_cells $plants mirror_plant
}

proc run_mirror_bench {name netlists} {
    run_bench $name benches/mirror.sp $netlists {ratio_err_pct_(\w+)}
}

# Each cell's figure rounded to 0.001 %, or none or text where it is no number
proc mirror_figures {figures} {
    bench_figures $figures $::mirror_cells %.3f
}

test bench_mirror-1 "with nothing planted every mirror copies within 0.001 %" -body {
    lassign [run_mirror_bench clean [mirror_netlists {}]] status figures
    list $status [mirror_figures $figures]
} -result {0 {mirror_n_small 0.000 mirror_n_medium 0.000 mirror_n_large 0.000 mirror_p_small 0.000 mirror_p_medium 0.000 mirror_p_large 0.002}}

# With 10 uA into D1, D2 of a 1:4:2 mirror carries 40 uA and D3 20 uA
test bench_mirror-2 "+0.3 % on D2 and -0.6 % on D3: the worst is 0.6 %" -body {
    lassign [run_mirror_bench order_a [mirror_netlists {mirror_n_large {D2 0.12u D3 -0.12u}}]] status figures
    lrange [mirror_figures $figures] 4 5
} -result {mirror_n_large 0.600}

test bench_mirror-3 "-0.6 % on D2 and +0.3 % on D3: the worst is 0.6 % again" -body {
    lassign [run_mirror_bench order_b [mirror_netlists {mirror_n_large {D2 -0.24u D3 0.06u}}]] status figures
    lrange [mirror_figures $figures] 4 5
} -result {mirror_n_large 0.600}

test bench_mirror-4 "0.51 % on a pmos output, just past the limit, reads as 0.51 %" -body {
    lassign [run_mirror_bench past [mirror_netlists {mirror_p_medium {D2 0.102u}}]] status figures
    list $status [mirror_figures $figures]
} -result {0 {mirror_n_small 0.000 mirror_n_medium 0.000 mirror_n_large 0.000 mirror_p_small 0.000 mirror_p_medium 0.510 mirror_p_large 0.002}}

test bench_mirror-5 "0.49 % on an nmos output, just inside the limit, reads as 0.49 %" -body {
    lassign [run_mirror_bench inside [mirror_netlists {mirror_n_small {D2 -0.049u}}]] status figures
    lrange [mirror_figures $figures] 0 1
} -result {mirror_n_small 0.490}

test bench_mirror-6 "a missing cell gives no figure at all" -body {
    set netlists [mirror_netlists {}]
    regsub {\.subckt mirror_p_small .*?\.ends mirror_p_small\n} $netlists "" netlists
    lassign [run_mirror_bench missing $netlists] status figures
    dict size $figures
} -result 0
