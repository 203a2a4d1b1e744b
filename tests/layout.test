# Diffusion islands of drawn pairs: each row is one island that carries its dummies.

source [file join [file dirname [info script]] common.tcl]

# The islands of a cell as islands.py prints them, or its exit status
proc islands {path cell} {
    lassign [run_command $::env(PYTHON_EXE) tests/islands.py $path $cell] status output
    if {$status} {
        return "exit $status"
    }
    return [split [string trim $output] \n]
}

proc pair_islands {cell params} {
    test_build $cell
    honwick::pair $cell $params
    islands [write_gds $cell] $cell
}

test layout-islands-1 "a two-row pair at the shortest gate: two islands of two fingers a side and two dummies" -body {
    pair_islands island_n_min {type n w 0.3 l 0.13 fingers 2 rows 2}
} -result {ring {row 4} {row 4}}

test layout-islands-2 "a pmos pair in two rows of two fingers a side" -body {
    pair_islands island_p_two {type p w 1.0 l 0.5 fingers 4 rows 2}
} -result {ring {row 6} {row 6}}

test layout-islands-3 "four rows of three fingers a side" -body {
    pair_islands island_n_four {type n w 0.5 l 0.3 fingers 12 rows 4}
} -result {ring {row 8} {row 8} {row 8} {row 8}}

test layout-islands-split "a dummy on an island of its own shows as a second island" -body {
    test_build split_island
    source tests/cases/split_island.tcl
    islands [write_gds split_island] split_island
} -result {{row 1} {row 1}}

test layout-islands-missing "islands.py fails on a missing file" -body {
    islands [file join $::test_build no_such.gds] no_such
} -result {exit 1}

# Tap strips between rows, where the ring alone would leave diffusion beyond
# the latch-up rules' reach

proc lu_b_on {cell params} {
    test_build $cell
    honwick::pair $cell $params
    lassign [run_command $::env(PYTHON_EXE) rules/lu_b.py [write_gds $cell] $cell] status output
    list $status [lindex [split [string trim $output] \n] end]
}

test layout-taps-1 "two rows of 20 um fingers, 10 um long, get a strip and pass LU.b" -body {
    lu_b_on taps_wide {type n w 20.0 l 10.0 fingers 2 rows 2 tap 2.0}
} -result {0 {lu_b: 0 violations in 1 cells}}

test layout-taps-2 "four rows of 10 um fingers, 4 um long, eight a side, get strips and pass LU.b" -body {
    lu_b_on taps_four {type n w 10.0 l 4.0 fingers 16 rows 4}
} -result {0 {lu_b: 0 violations in 1 cells}}

# Rows of width w (um) and length (um), in a stack of the given count:
# whether a strip is drawn
proc beyond {w length count} {
    set w [honwick::nm $w]
    lassign [honwick::row::extent $w 3] low high
    set pitch [expr {$high - $low + $honwick::row::row_space}]
    set specs {}
    for {set r 0} {$r < $count} {incr r} {
        lappend specs [dict create flip [expr {$r % 2}]]
    }
    honwick::row::beyond_reach $w $low $high $pitch $specs [honwick::nm $length] 0 0
}

test layout-taps-3 "only where both the rows' width and their length leave diffusion beyond reach" -body {
    list [beyond 20.0 42.0 2] [beyond 18.0 42.0 2] [beyond 20.0 36.0 2] [beyond 10.0 100.0 4] [beyond 5.0 100.0 4]
} -result {1 0 0 1 0}
