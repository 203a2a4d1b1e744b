# Runs every tests/*.test file in one Magic, prints "N passed, N failed" and
# exits 1 on any failure.  Run as lib/run_magic tests/run.tcl [PATTERN];
# HONWICK_TESTS names another folder of test files.

package require tcltest 2
lappend auto_path $env(HONWICK_LIB)
package require honwick

set root [file dirname [file dirname [file normalize [info script]]]]
set tests_dir [file join $root tests]
if {[info exists env(HONWICK_TESTS)] && $env(HONWICK_TESTS) ne ""} {
    set tests_dir [file normalize $env(HONWICK_TESTS)]
}
cd $root
tcltest::configure -testdir $tests_dir -verbose {body error}
if {$argc > 0} {
    tcltest::configure -match $argv
}

set ::test_build [file join $root build tests [file tail $tests_dir]]
file delete -force $::test_build
file mkdir $::test_build

foreach file [lsort [glob -nocomplain -directory $tests_dir *.test]] {
    if {[catch {source $file} message options]} {
        puts "error while loading $file: $message"
        puts [dict get $options -errorinfo]
        incr tcltest::numTests(Failed)
    }
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
puts "$passed passed, $failed failed"
if {$skipped} {
    puts "$skipped skipped: [lsort [array names tcltest::skippedBecause]]"
}
if {$failed || $passed == 0} {
    exit 1
}
