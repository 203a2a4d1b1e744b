# Failures of the Magic driver, make and the test runner.

source [file join [file dirname [info script]] common.tcl]

proc magic_status {script} {
    lindex [run_command lib/run_magic $script] 0
}

test build-driver-1 "the driver exits 1 when the script raises an error" -body {
    magic_status tests/cases/raise_error.tcl
} -result 1

test build-driver-2 "the driver exits 1 on a script that does not parse" -body {
    magic_status tests/cases/garbled_script.tcl
} -result 1

test build-driver-3 "the driver exits 1 on a missing script" -body {
    magic_status tests/cases/no_such_script.tcl
} -result 1

test build-driver-4 "the driver exits 0 on a clean script" -body {
    magic_status tests/cases/quiet_script.tcl
} -result 0

test build-make-1 "a bad parameter in the size table fails make and writes no cell" -body {
    set dir [test_build make_bad]
    lassign [run_command make -s BUILD=$dir HONWICK_SIZES=tests/cases/bad_sizes.tcl $dir/mag/pair_n_small.mag] status output
    list [expr {$status != 0}] [string match "*parameter w = 0.2 um is below its limit of 0.3 um*" $output] \
        [file exists $dir/mag/pair_n_small.mag] [file exists $dir/spice/pair_n_small.spice]
} -result {1 1 0 0}

test build-make-2 "make for a kit other than ihp-sg13g2 fails" -body {
    set dir [test_build make_kit]
    lassign [run_command make -s BUILD=$dir PDK=nokit $dir/mag/ring_psub_small.mag] status output
    list [expr {$status != 0}] [string match "*kit nokit is not supported*" $output] [file exists $dir/mag/ring_psub_small.mag]
} -result {1 1 0}

test build-make-3 "make builds a cell from the size table" -body {
    set dir [test_build make_good]
    lassign [run_command make -s BUILD=$dir $dir/mag/ring_psub_small.mag] status output
    list $status [file exists $dir/mag/ring_psub_small.mag] [file exists $dir/spice/ring_psub_small.spice]
} -result {0 1 1}

proc runner_on {folder} {
    set ::env(HONWICK_TESTS) $folder
    lassign [run_command lib/run_magic tests/run.tcl] status output
    unset ::env(HONWICK_TESTS)
    return [list $status [lindex [regexp -inline -line {^\d+ passed, \d+ failed$} $output] 0]]
}

test build-runner-1 "the test runner exits 1 when a test fails" -body {
    runner_on tests/cases/runner_fail
} -result {1 {1 passed, 1 failed}}

test build-runner-2 "the test runner exits 0 when every test passes" -body {
    runner_on tests/cases/runner_pass
} -result {0 {2 passed, 0 failed}}

test build-runner-3 "the test runner exits 1 when it finds no test" -body {
    runner_on tests/cases
} -result {1 {0 passed, 0 failed}}
