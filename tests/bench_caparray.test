# The capacitor-array bench against capacitance planted beside a group.

source [file join [file dirname [info script]] common.tcl]

set caparray_cells {caparray_small caparray_medium caparray_large}

# An array with an ideal capacitor of the given farads between each named
# pair of nodes: two ports, or a port and ground (0)
proc caparray_plant {cell plant} {
    set lines {}
    set k 0
    foreach {a b farads} $plant {
        lappend lines "cplant_[incr k] $a $b $farads"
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

proc run_coupling_bench {name netlists} {
    run_bench $name benches/caparray.sp $netlists {c_ff_(\w+)}
}

# One group's coupling figures to 0.001 fF, the last digit the bench prints
# below 1 pF. A part that rounds to zero from below reads 0.000.
proc coupling_figures {figures cell group parts} {
    set names [lmap part $parts {string cat $cell _ $group _ $part}]
    set out {}
    foreach {name value} [bench_figures $figures $names %.3f] {
        lappend out [string range $name [string length ${cell}_] end] [regsub {^-(0\.0+)$} $value {\1}]
    }
    return $out
}

proc femtofarads {farads} {
    format %.3f [expr {$farads * 1e15}]
}

set unit_c [unit_farads]

test bench_caparray-1 "with nothing planted every group keeps its ratio" -body {
    lassign [run_caparray_bench clean [caparray_netlists {}]] status figures
    list $status [caparray_figures $figures]
} -result {0 {caparray_small 0.000 caparray_medium 0.000 caparray_large 0.000}}

# The large array's groups hold 2, 2, 4 and 8 units, the medium's 3 and 6
test bench_caparray-2 "+0.3 % on B3 and -0.6 % on B4: the worst is 0.6 %" -body {
    set plants [list caparray_large [list B3 TOP [expr {0.003 * 4 * $unit_c}] B4 TOP [expr {-0.006 * 8 * $unit_c}]]]
    lassign [run_caparray_bench order_a [caparray_netlists $plants]] status figures
    lrange [caparray_figures $figures] 4 5
} -result {caparray_large 0.600}

test bench_caparray-3 "-0.6 % on B3 and +0.3 % on B4: the worst is 0.6 % again" -body {
    set plants [list caparray_large [list B3 TOP [expr {-0.006 * 4 * $unit_c}] B4 TOP [expr {0.003 * 8 * $unit_c}]]]
    lassign [run_caparray_bench order_b [caparray_netlists $plants]] status figures
    lrange [caparray_figures $figures] 4 5
} -result {caparray_large 0.600}

test bench_caparray-4 "0.51 % on the medium array's B2, just past the limit, reads as 0.51 %" -body {
    set plants [list caparray_medium [list B2 TOP [expr {0.0051 * 6 * $unit_c}]]]
    lassign [run_caparray_bench past [caparray_netlists $plants]] status figures
    list $status [caparray_figures $figures]
} -result {0 {caparray_small 0.000 caparray_medium 0.510 caparray_large 0.000}}

test bench_caparray-5 "0.49 % on the small array's T2, just inside the limit, reads as 0.49 %" -body {
    set plants [list caparray_small [list T2 BOT [expr {0.0049 * 2 * $unit_c}]]]
    lassign [run_caparray_bench inside [caparray_netlists $plants]] status figures
    lrange [caparray_figures $figures] 0 1
} -result {caparray_small 0.490}

test bench_caparray-6 "a missing cell gives no figure at all" -body {
    set netlists [caparray_netlists {}]
    regsub {\.subckt caparray_medium .*?\.ends caparray_medium\n} $netlists "" netlists
    lassign [run_caparray_bench missing $netlists] status figures
    dict size $figures
} -result 0

# Coupling of each group, one group driven at a time

# Each cell's ports, groups first and the shared plate last
set caparray_ports {caparray_small {t1 t2 bot} caparray_medium {b1 b2 top} caparray_large {b1 b2 b3 b4 top}}

test bench_caparray-7 "every group prints its total, a part to each other port and one to the substrate" -body {
    set expected {}
    dict for {cell ports} $caparray_ports {
        foreach group [lrange $ports 0 end-1] {
            foreach part [concat total [lsearch -all -inline -exact -not $ports $group] sub] {
                lappend expected ${cell}_${group}_$part
            }
        }
    }
    lassign [run_coupling_bench coupling_names [caparray_netlists {}]] status figures
    set missing {}
    foreach name $expected {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    set extra {}
    foreach name [dict keys $figures] {
        if {$name ni $expected} {
            lappend extra $name
        }
    }
    list $status [llength $expected] missing $missing extra $extra
} -result {0 40 missing {} extra {}}

test bench_caparray-8 "with nothing planted a group couples to its shared plate alone" -body {
    lassign [run_coupling_bench coupling_clean [caparray_netlists {}]] status figures
    list $status [coupling_figures $figures caparray_large b4 {total b1 b2 b3 top sub}]
} -result [list 0 [list b4_total [femtofarads [expr {8 * $unit_c}]] b4_b1 0.000 b4_b2 0.000 \
    b4_b3 0.000 b4_top [femtofarads [expr {8 * $unit_c}]] b4_sub 0.000]]

test bench_caparray-9 "12.5 fF between B3 and B4 reads 12.500 fF from either side" -body {
    lassign [run_coupling_bench between [caparray_netlists {caparray_large {B3 B4 12.5e-15}}]] status figures
    concat [coupling_figures $figures caparray_large b3 {total b4 sub}] \
        [coupling_figures $figures caparray_large b4 {b3 sub}]
} -result [list b3_total [femtofarads [expr {4 * $unit_c + 12.5e-15}]] b3_b4 12.500 b3_sub 0.000 \
    b4_b3 12.500 b4_sub 0.000]

test bench_caparray-10 "7.25 fF from the medium array's B2 to ground reads as its part to the substrate" -body {
    lassign [run_coupling_bench ground [caparray_netlists {caparray_medium {B2 0 7.25e-15}}]] status figures
    concat [coupling_figures $figures caparray_medium b2 {total b1 top sub}] \
        [coupling_figures $figures caparray_medium b1 {sub}]
} -result [list b2_total [femtofarads [expr {6 * $unit_c + 7.25e-15}]] b2_b1 0.000 \
    b2_top [femtofarads [expr {6 * $unit_c}]] b2_sub 7.250 b1_sub 0.000]

test bench_caparray-11 "4 fF from T1 to T2 and 9 fF from T1 to ground read apart" -body {
    lassign [run_coupling_bench apart_a [caparray_netlists {caparray_small {T1 T2 4e-15 T1 0 9e-15}}]] status figures
    concat [coupling_figures $figures caparray_small t1 {t2 sub}] \
        [coupling_figures $figures caparray_small t2 {t1 sub}]
} -result {t1_t2 4.000 t1_sub 9.000 t2_t1 4.000 t2_sub 0.000}

test bench_caparray-12 "9 fF from T1 to T2 and 4 fF from T1 to ground read apart" -body {
    lassign [run_coupling_bench apart_b [caparray_netlists {caparray_small {T1 T2 9e-15 T1 0 4e-15}}]] status figures
    concat [coupling_figures $figures caparray_small t1 {t2 sub}] \
        [coupling_figures $figures caparray_small t2 {t1 sub}]
} -result {t1_t2 9.000 t1_sub 4.000 t2_t1 9.000 t2_sub 0.000}

test bench_caparray-13 "1, 2 and 3 fF from B1 to B2, B3 and B4 each land on their own names" -body {
    set plants {caparray_large {B1 B2 1e-15 B1 B3 2e-15 B1 B4 3e-15}}
    lassign [run_coupling_bench names [caparray_netlists $plants]] status figures
    concat [coupling_figures $figures caparray_large b1 {b2 b3 b4 sub}] \
        [coupling_figures $figures caparray_large b2 b1] \
        [coupling_figures $figures caparray_large b3 b1] \
        [coupling_figures $figures caparray_large b4 b1]
} -result {b1_b2 1.000 b1_b3 2.000 b1_b4 3.000 b1_sub 0.000 b2_b1 1.000 b3_b1 2.000 b4_b1 3.000}

test bench_caparray-14 "a missing cell gives no coupling figure rather than a zero" -body {
    set netlists [caparray_netlists {}]
    regsub {\.subckt caparray_medium .*?\.ends caparray_medium\n} $netlists "" netlists
    lassign [run_coupling_bench coupling_missing $netlists] status figures
    list [expr {$status != 0}] [coupling_figures $figures caparray_medium b1 {total b2 top sub}] [dict size $figures]
} -result {1 {b1_total none b1_b2 none b1_top none b1_sub none} 0}
