# rules/lu_b.py and rules/wide_metal.py on layouts that
# tests/cases/rule_cases.py draws.

source [file join [file dirname [info script]] common.tcl]

# Draw a case into its own GDS: its path
proc rule_case {name args} {
    set path [file join [test_build rules_$name] $name.gds]
    lassign [run_command $::env(PYTHON_EXE) tests/cases/rule_cases.py $path $name {*}$args] status output
    if {$status} {
        error "rule_cases: $output"
    }
    return $path
}

# Run a check on GDS CELL pairs: {exit status, VIOLATION and FAIL lines with
# the cell name left out, last line}
proc rule_run {script args} {
    lassign [run_command $::env(PYTHON_EXE) rules/$script.py {*}$args] status output
    set lines {}
    set last ""
    foreach line [split $output \n] {
        if {[regexp {^(VIOLATION|FAIL) \S+ ?(.*)$} $line -> kind rest]} {
            lappend lines "$kind $rest"
        } elseif {[regexp {^(lu_b|wide_metal): } $line]} {
            set last $line
        }
    }
    list $status $lines $last
}

proc wide {name args} {
    rule_run wide_metal [rule_case $name lines {*}$args] $name
}

proc latch {name args} {
    rule_run lu_b [rule_case $name {*}$args] $name
}

# Two pairs of separate shapes that the kit's deck lets pass (the design
# review's finding C3)

test rules-wide-1 "two 20 um Metal5 plates 0.4 um apart" -body {
    wide plates_m5 m5 20 20 0.4 20
} -result {1 {{VIOLATION Mn.f Metal5 at (20.200, 11.000): space 0.400 um beside a shape 20.000 um wide over a run of 20.000 um, limit 0.6 um}} {wide_metal: 1 violations in 1 cells}}

test rules-wide-2 "two 1 um Metal2 lines 0.22 um apart over 5 um" -body {
    wide lines_m2 m2 1 1 0.22 5
} -result {1 {{VIOLATION Mn.e Metal2 at (1.110, 3.500): space 0.220 um beside a shape 1.000 um wide over a run of 5.000 um, limit 0.24 um}} {wide_metal: 1 violations in 1 cells}}

# The reported space, width and run against the drawn ones: a 0.4 um wide
# shape, a 0.3 um one 0.23 um away along 2.5 um
test rules-wide-3 "space, width and run are the drawn ones" -body {
    lindex [wide figures m3 0.4 0.3 0.23 2.5] 1
} -result {{VIOLATION Mn.e Metal3 at (0.515, 2.250): space 0.230 um beside a shape 0.400 um wide over a run of 2.500 um, limit 0.24 um}}

# Just past and just inside each limit, for each layer group: {status count}
proc outcome {result} {
    list [lindex $result 0] [llength [lindex $result 1]]
}

foreach {name layer width other space run expected} {
    m1_e_space     m1  0.305 0.3   0.215 1.005  {1 1}
    m1_e_space_ok  m1  0.305 0.3   0.22  1.005  {0 0}
    m1_e_width_ok  m1  0.3   0.3   0.215 5.0    {0 0}
    m1_e_run_ok    m1  0.305 0.3   0.215 1.0    {0 0}
    m1_f_space     m1  10.005 0.3  0.595 10.005 {1 1}
    m1_f_space_ok  m1  10.005 0.3  0.6   10.005 {0 0}
    m1_f_width_ok  m1  10.0  0.3   0.595 20.0   {0 0}
    m1_f_run_ok    m1  10.005 0.3  0.595 10.0   {0 0}
    m2_e_space     m2  0.395 0.3   0.235 1.005  {1 1}
    m3_e_space     m3  0.395 0.3   0.235 1.005  {1 1}
    m4_e_space     m4  0.395 0.3   0.235 1.005  {1 1}
    m5_e_space     m5  0.395 0.3   0.235 1.005  {1 1}
    m2_e_space_ok  m2  0.395 0.3   0.24  1.005  {0 0}
    m5_e_space_ok  m5  0.395 0.3   0.24  1.005  {0 0}
    m2_e_width_ok  m2  0.39  0.3   0.235 5.0    {0 0}
    m4_e_run_ok    m4  0.395 0.3   0.235 1.0    {0 0}
    m2_f_space     m2  10.005 0.3  0.595 10.005 {1 1}
    m5_f_space     m5  10.005 0.3  0.595 10.005 {1 1}
    m3_f_space_ok  m3  10.005 0.3  0.6   10.005 {0 0}
    m4_f_width_ok  m4  10.0  0.3   0.595 20.0   {0 0}
    m5_f_run_ok    m5  10.005 0.3  0.595 10.0   {0 0}
    tm2_space      tm2 5.005 2.0   4.995 50.005 {1 1}
    tm2_space_ok   tm2 5.005 2.0   5.0   50.005 {0 0}
    tm2_width_ok   tm2 5.0   2.0   4.995 60.0   {0 0}
    tm2_run_ok     tm2 5.005 2.0   4.995 50.0   {0 0}
} {
    test rules-limit-$name "$layer, a shape $width um wide, $space um from another over $run um" -body {
        outcome [wide $name $layer $width $other $space $run]
    } -result $expected
}

test rules-wide-4 "two wide shapes that find each other are told once" -body {
    outcome [wide both_wide m2 1 1 0.2 5]
} -result {1 1}

# A notch or a hole within one shape, between its wide part and the rest of
# it, which the kit's deck does not flag either

proc joined {name args} {
    rule_run wide_metal [rule_case $name joined {*}$args] $name
}

test rules-notch-1 "a 0.24 um Metal1 bar joined to a 0.4 um one, 0.21 um apart over 9.62 um" -body {
    joined plate_hole m1 0.4 0.24 0.21 9.62
} -result {1 {{VIOLATION M1.e Metal1 at (0.505, 5.810): notch 0.210 um beside a shape 0.400 um wide over a run of 9.620 um, limit 0.22 um}} {wide_metal: 1 violations in 1 cells}}

# The wide side on the left and on the right: the width reported is the wide
# side's either way
test rules-notch-2 "the wide side of a hole, left or right, is the width reported" -body {
    list [lindex [joined hole_left m3 0.4 0.3 0.23 2.5] 1] [lindex [joined hole_right m3 0.3 0.4 0.23 2.5] 1]
} -result {{{VIOLATION Mn.e Metal3 at (0.515, 2.250): notch 0.230 um beside a shape 0.400 um wide over a run of 2.500 um, limit 0.24 um}} {{VIOLATION Mn.e Metal3 at (0.415, 2.250): notch 0.230 um beside a shape 0.400 um wide over a run of 2.500 um, limit 0.24 um}}}

test rules-notch-3 "a hole between two wide sides is told once" -body {
    outcome [joined hole_both_wide m2 1 1 0.2 5]
} -result {1 1}

foreach {name layer width other space run open expected} {
    m1_e_hole         m1  0.305  0.3 0.215 1.005  {}   {1 1}
    m1_e_hole_ok      m1  0.305  0.3 0.22  1.005  {}   {0 0}
    m1_e_hole_right   m1  0.3    0.305 0.215 1.005 {}  {1 1}
    m1_e_hole_width   m1  0.3    0.3 0.215 5.0    {}   {0 0}
    m1_e_hole_run     m1  0.305  0.3 0.215 1.0    {}   {0 0}
    m1_e_notch        m1  0.305  0.3 0.215 1.005  open {1 1}
    m1_e_notch_ok     m1  0.305  0.3 0.22  1.005  open {0 0}
    m1_f_hole         m1  10.005 0.3 0.595 10.005 {}   {1 1}
    m2_e_hole         m2  0.395  0.3 0.235 1.005  {}   {1 1}
    m5_e_hole_ok      m5  0.395  0.3 0.24  1.005  {}   {0 0}
    m4_f_hole_ok      m4  10.005 0.3 0.6   10.005 {}   {0 0}
    tm2_hole          tm2 5.005  2.0 4.995 50.005 {}   {1 1}
    tm2_hole_ok       tm2 5.005  2.0 5.0   50.005 {}   {0 0}
} {
    test rules-notch-$name "$layer, one shape $width um wide joined to one $other um wide, $space um apart over $run um [expr {$open eq {} ? {round a hole} : {in a notch}}]" -body {
        outcome [joined $name $layer $width $other $space $run {*}$open]
    } -result $expected
}

# tests/cases/sar8_comp/plate_space.patch, a deliberate test bug, puts the
# comparator's grounded plates 0.21 um from the nmos latch's ring again. The
# tabs join each plate's Metal1 to the ring's 0.4 um side, which runs the
# plate's 9.62 um length, so each plate leaves a hole 0.21 um high beside it.
test rules-comp-1 "the comparator with its plates 0.21 um from the nmos latch's ring fails M1.e twice" -body {
    set dir [test_build rules_comp_plates]
    file mkdir [file join $dir blocks sar8]
    foreach path [glob blocks/sar8/comp_*.tcl] {
        file copy $path [file join $dir blocks sar8]
    }
    apply_test_patch $dir tests/cases/sar8_comp/plate_space.patch blocks/sar8/comp_layout.tcl
    set build [file join $dir build]
    foreach script [list [file join $dir blocks sar8 comp_layout.tcl] lib/write_gds.tcl] \
            arguments {{} sar8_comp} {
        lassign [run_command env HONWICK_BUILD=$build lib/run_magic $script {*}$arguments] status output
        if {$status} {
            error "[file tail $script]: $output"
        }
    }
    rule_run wide_metal [file join $build gds sar8_comp.gds] sar8_comp
} -result {1 {{VIOLATION M1.e Metal1 at (0.000, 2.895): notch 0.210 um beside a shape 0.400 um wide over a run of 9.620 um, limit 0.22 um} {VIOLATION M1.e Metal1 at (0.000, 15.605): notch 0.210 um beside a shape 0.400 um wide over a run of 9.620 um, limit 0.22 um}} {wide_metal: 2 violations in 1 cells}}

# LU.b

test rules-lu-1 "an N+ area 19.9 um from its tie passes" -body {
    latch lu_inside ties 19.9 40
} -result {0 {} {lu_b: 0 violations in 1 cells}}

test rules-lu-2 "an N+ area 20.1 um from its tie fails with its distance" -body {
    latch lu_past ties 20.1 40
} -result {1 {{VIOLATION LU.b at (0.950, 0.500): N+ area 20.100 um from its nearest substrate tie, limit 20 um}} {lu_b: 1 violations in 1 cells}}

test rules-lu-3 "ties at 21 and 30 um: the nearer one is measured" -body {
    lindex [latch lu_order_a ties 21 30] 1
} -result {{VIOLATION LU.b at (0.500, 0.500): N+ area 21.000 um from its nearest substrate tie, limit 20 um}}

test rules-lu-4 "the same ties drawn the other way round" -body {
    lindex [latch lu_order_b ties 21 30 far-first] 1
} -result {{VIOLATION LU.b at (0.500, 0.500): N+ area 21.000 um from its nearest substrate tie, limit 20 um}}

test rules-lu-5 "ties at 15 and 40 um, in either order, pass" -body {
    list [lindex [latch lu_near_a ties 15 40] 0] [lindex [latch lu_near_b ties 15 40 far-first] 0]
} -result {0 0}

test rules-lu-6 "an N+ strip 50 um long between two ties fails at its middle, 25 um from each" -body {
    lassign [latch lu_between between 50] status lines
    regexp {at \(([0-9.]+), [0-9.]+\): N\+ area ([0-9.]+) um} [lindex $lines 0] -> x far
    list $status [llength $lines] [format %.1f $x] [expr {$far > 24.9 && $far <= 25.0}]
} -result {1 1 25.0 1}

test rules-lu-7 "an N+ area with no tie in the cell fails" -body {
    latch lu_alone alone
} -result {1 {{VIOLATION LU.b at (1.000, 1.000): N+ area and no substrate tie in the cell, limit 20 um}} {lu_b: 1 violations in 1 cells}}

test rules-lu-8 "N+ inside an n-well is no N+ area of the rule" -body {
    lindex [latch lu_well well] 0
} -result 0

# Inputs that cannot be read

foreach script {lu_b wide_metal} {
    test rules-input-$script-1 "$script: a missing GDS fails" -body {
        lrange [rule_run $script [file join $::test_build no_such.gds] no_such] 0 1
    } -match glob -result {1 {{FAIL there is no file *no_such.gds}}}

    test rules-input-$script-2 "$script: a garbled GDS fails" -body {
        set path [file join [test_build rules_garbled_$script] garbled.gds]
        write_text $path "this is not a GDS stream\n"
        lindex [rule_run $script $path garbled] 0
    } -result 1

    test rules-input-$script-3 "$script: a file of no bytes fails" -body {
        set path [file join [test_build rules_nothing_$script] nothing.gds]
        write_text $path ""
        lindex [rule_run $script $path nothing] 0
    } -result 1

    test rules-input-$script-4 "$script: a cell with no shapes fails" -body {
        lrange [rule_run $script [rule_case empty_$script empty] empty_$script] 0 1
    } -match glob -result {1 {{FAIL *the cell empty_* holds no shapes}}}

    test rules-input-$script-5 "$script: a GDS without the named cell fails" -body {
        lindex [rule_run $script [rule_case named_$script alone] other] 0
    } -result 1

    test rules-input-$script-6 "$script: no arguments is a usage error" -body {
        lindex [run_command $::env(PYTHON_EXE) rules/$script.py] 0
    } -result 2
}
