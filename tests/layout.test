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
