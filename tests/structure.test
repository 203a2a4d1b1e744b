# rules/structure.py on layouts that tests/cases/structure_cases.tcl draws.

source [file join [file dirname [info script]] common.tcl]
source tests/cases/structure_cases.tcl

# Draw a case, write its GDS, and run the check: {exit status, FAIL lines}
proc structure_run {case} {
    set cell structure_$case
    test_build $cell
    structure_cases::$case $cell
    structure_on [write_gds $cell] $cell
}

proc structure_on {path cell} {
    lassign [run_command $::env(PYTHON_EXE) rules/structure.py $path $cell] status output
    set lines {}
    foreach line [split $output \n] {
        if {[string match "FAIL *" $line] || [string match "PASS *" $line]} {
            lappend lines [regsub -all {\(-?[0-9.]+, -?[0-9.]+\)} $line (x,y)]
        }
    }
    return [list $status $lines]
}

test structure-1 "a clean pair passes" -body {
    structure_run clean
} -result {0 {{PASS structure_clean: 8 devices in 2 rows, 1 closed rings}}}

test structure-2 "a 5 nm gap in the ring leaves every device outside a closed ring" -body {
    lassign [structure_run ring_gap] status lines
    list $status [llength $lines] [lindex $lines 0]
} -result {1 8 {FAIL structure_ring_gap: the device at (x,y) is not enclosed by a closed guard ring}}

# The erased side also held the left dummies' ties, so their gates float too
test structure-3 "a ring without its left side fails" -body {
    lassign [structure_run ring_no_left] status lines
    list $status [llength $lines] [lindex $lines 0]
} -result {1 10 {FAIL structure_ring_no_left: the device at (x,y) is not enclosed by a closed guard ring}}

test structure-4 "a ring without its right side fails" -body {
    lassign [structure_run ring_no_right] status lines
    list $status [llength $lines] [lindex $lines 0]
} -result {1 10 {FAIL structure_ring_no_right: the device at (x,y) is not enclosed by a closed guard ring}}

test structure-5 "a row without its left dummy fails at that end only" -body {
    structure_run no_left_dummy
} -match glob -result {1 {{FAIL structure_no_left_dummy: the row at (x,y) lacks its dummy at the left end: the end device at (x,y) joins two nets, *}}}

test structure-6 "a row without its right dummy fails at that end only" -body {
    structure_run no_right_dummy
} -match glob -result {1 {{FAIL structure_no_right_dummy: the row at (x,y) lacks its dummy at the right end: the end device at (x,y) joins two nets, *}}}

test structure-7 "dummies at VDD in a well tied to the tail fail at both ends" -body {
    structure_run dummy_at_vdd
} -result {1 {{FAIL structure_dummy_at_vdd: the row at (x,y) lacks its dummy at the left end: the dummy at (x,y) has its gate on VDD, not on its n-well (S)} {FAIL structure_dummy_at_vdd: the row at (x,y) lacks its dummy at the right end: the dummy at (x,y) has its gate on VDD, not on its n-well (S)}}}

test structure-8 "a capacitor array whose active units reach its edge fails" -body {
    lassign [structure_run array_open] status lines
    list $status [llength $lines] [lindex $lines 0]
} -result {1 2 {FAIL structure_array_open: the active unit at (x,y) lies on the array's edge, outside its dummies}}

test structure-15 "a shared-bottom array without one dummy of its left ring column fails" -body {
    structure_run array_no_left_unit
} -result {1 {{FAIL structure_array_no_left_unit: the array's ring lacks a dummy at (x,y)}}}

test structure-16 "a shared-top array without one dummy of its top ring row fails" -body {
    structure_run array_no_top_unit
} -result {1 {{FAIL structure_array_no_top_unit: the array's ring lacks a dummy at (x,y)}}}

test structure-17 "a clean shared-top array passes" -body {
    structure_run array_top_clean
} -result {0 {{PASS structure_array_top_clean: 36 units, 16 active}}}

test structure-9 "a ring cell with a 5 nm gap fails" -body {
    structure_run ring_cell_gap
} -result {1 {{FAIL structure_ring_cell_gap: the tap at (x,y) is not a closed ring}}}

test structure-14 "a pair with no ring at all leaves its dummies' bodies untied" -body {
    lassign [structure_run no_ring] status lines
    list $status [lsearch -all -inline -glob $lines "*lacks its dummy*"]
} -result {1 {{FAIL structure_no_ring: the row at (x,y) lacks its dummy at the left end: no tap ties the body of the device at (x,y)} {FAIL structure_no_ring: the row at (x,y) lacks its dummy at the right end: no tap ties the body of the device at (x,y)} {FAIL structure_no_ring: the row at (x,y) lacks its dummy at the left end: no tap ties the body of the device at (x,y)} {FAIL structure_no_ring: the row at (x,y) lacks its dummy at the right end: no tap ties the body of the device at (x,y)}}}

test structure-10 "a missing file fails" -body {
    structure_on [file join $::test_build no_such.gds] no_such
} -match glob -result {1 {{FAIL no_such: there is no file *no_such.gds}}}

test structure-11 "a garbled GDS fails" -body {
    set path [file join [test_build structure_garbled] garbled.gds]
    write_text $path "this is not a GDS stream\n"
    lindex [structure_on $path garbled] 0
} -result 1

test structure-12 "a GDS without the named cell fails" -body {
    test_build structure_named
    structure_cases::clean structure_named
    structure_on [write_gds structure_named] other
} -match glob -result {1 {{FAIL other: * holds no cell other}}}

test structure-13 "the check fails with no arguments" -body {
    lindex [run_command $::env(PYTHON_EXE) rules/structure.py] 0
} -result 2
