# The yield counter and the offset's spread, on lists and run folders in
# tests/cases/yield and on signoff's own 40-sample run in tests/fixtures.

source [file join [file dirname [info script]] common.tcl]

set yield_cases tests/cases/yield

# Exit status and output lines of a command
proc command_lines {args} {
    lassign [run_command {*}$args] status output
    set lines {}
    foreach line [split $output \n] {
        if {$line ne "child process exited abnormally"} {
            lappend lines $line
        }
    }
    list $status $lines
}

proc sizing_script {script args} {
    command_lines tclsh sizing/$script {*}$args
}

proc counter {args} {
    sizing_script yield.tcl {*}$args
}

# The toy list, counted by reading each record: at ss_1v08_cold samples 2, 4
# and 6 are each just past one limit, 3, 5 and 7 just inside and 8 on all
# three, so 1, 3, 5, 7 and 8 pass. Every ss_1v08_hot sample passes. Each
# worst at ss_1v08_cold follows a better sample, and each at ss_1v08_hot
# comes first, with the gain of sample 4 tied to it.
set toy_count [list {*}{
    {ss_1v08_cold: 5 of 8 samples pass, share 0.625}
    {ss_1v08_cold: worst gain_db 59.99 dB at sample 2 (at least 60)}
    {ss_1v08_cold: worst ugf_mhz 19.99 MHz at sample 4 (at least 20)}
    {ss_1v08_cold: worst pm_deg 54.99 deg at sample 6 (at least 55)}
    {ss_1v08_hot: 4 of 4 samples pass, share 1.000}
    {ss_1v08_hot: worst gain_db 60.40 dB at sample 1 (at least 60)}
    {ss_1v08_hot: worst ugf_mhz 20.50 MHz at sample 1 (at least 20)}
    {ss_1v08_hot: worst pm_deg 56.00 deg at sample 1 (at least 55)}
}]

test yield-1 "the toy list's count, share and worst samples" -body {
    counter list $yield_cases/toy.csv
} -result [list 0 $toy_count]

test yield-2 "the toy list in reverse order counts the same" -body {
    counter list $yield_cases/toy_reversed.csv
} -result [list 0 $toy_count]

test yield-3 "the limits come from the limits file, here a gain of at least 60.5 dB" -body {
    lassign [counter --limits $yield_cases/limits_tight.toml list $yield_cases/toy.csv] status lines
    list $status [lindex $lines 0] [lindex $lines 4]
} -result {0 {ss_1v08_cold: 3 of 8 samples pass, share 0.375} {ss_1v08_hot: 2 of 4 samples pass, share 0.500}}

# Lists that can't be counted
test yield-4 "a sample missing one figure fails the count" -body {
    counter list $yield_cases/missing_figure.csv
} -result {1 {{yield: tests/cases/yield/missing_figure.csv line 3: sample 2 of ss_1v08_cold has no ugf_mhz}}}

test yield-5 "a figure that is no number fails" -body {
    counter list $yield_cases/garbled_number.csv
} -result {1 {{yield: tests/cases/yield/garbled_number.csv line 3: gain_db '6O.10' is no number}}}

test yield-6 "a figure of nan fails" -body {
    counter list $yield_cases/nan.csv
} -result {1 {{yield: tests/cases/yield/nan.csv line 3: pm_deg 'nan' is no number}}}

test yield-7 "a line with an unbalanced quote fails" -body {
    counter list $yield_cases/garbled_quote.csv
} -result {1 {{yield: tests/cases/yield/garbled_quote.csv line 3: unbalanced quotes}}}

test yield-8 "a line short of a field fails" -body {
    counter list $yield_cases/short_line.csv
} -result {1 {{yield: tests/cases/yield/short_line.csv line 3: 4 fields where the header has 5}}}

test yield-9 "a list without a figure's column fails" -body {
    counter list $yield_cases/no_column.csv
} -result {1 {{yield: tests/cases/yield/no_column.csv line 1: the header must name column pm_deg once}}}

test yield-10 "samples 1 and 3 without 2 fail" -body {
    counter list $yield_cases/gap.csv
} -result {1 {{yield: ss_1v08_cold: samples 1, 3 are not numbered 1 to 2}}}

test yield-11 "a sample listed twice fails" -body {
    counter list $yield_cases/twice.csv
} -result {1 {{yield: tests/cases/yield/twice.csv line 4: sample 2 of ss_1v08_cold is listed twice}}}

test yield-12 "an empty list and a missing one fail" -body {
    list [counter list $yield_cases/empty.csv] [counter list $yield_cases/none.csv]
} -result {{1 {{yield: tests/cases/yield/empty.csv is empty}}} {1 {{yield: there is no file tests/cases/yield/none.csv}}}}

# Limits that can't be read
test yield-13 "a limits file without the pm row fails" -body {
    lindex [counter --limits $yield_cases/limits_no_pm.toml list $yield_cases/toy.csv] 0
} -result 1

test yield-14 "a pm row with a max in place of a min fails" -body {
    lindex [counter --limits $yield_cases/limits_pm_max.toml list $yield_cases/toy.csv] 0
} -result 1

test yield-15 "a garbled limits file fails" -body {
    lindex [counter --limits $yield_cases/limits_garbled.toml list $yield_cases/toy.csv] 0
} -result 1

test yield-16 "without PYTHON_EXE the limits can't be read, which fails" -body {
    command_lines env -u PYTHON_EXE tclsh sizing/yield.tcl list $yield_cases/toy.csv
} -result {1 {{yield: PYTHON_EXE is not set, so the limits can't be read}}}

# signoff's run folders
test yield-17 "three runs, one just past the gain limit, agree with values.csv" -body {
    counter runs $yield_cases/runs_good
} -result {0 {{ss_1v08_cold: 2 of 3 samples pass, share 0.667} {ss_1v08_cold: worst gain_db 59.99 dB at sample 2 (at least 60)} {ss_1v08_cold: worst ugf_mhz 44.8811 MHz at sample 2 (at least 20)} {ss_1v08_cold: worst pm_deg 64.9012 deg at sample 2 (at least 55)} {ss_1v08_cold: signoff's yield_lv is 0.6666666666666666 over 3 samples, as counted here}}}

test yield-18 "a count that values.csv does not share fails" -body {
    set result [counter runs $yield_cases/runs_disagree]
    list [lindex $result 0] [lindex $result 1 end]
} -result {1 {yield: ss_1v08_cold: signoff's yield_lv is 1.0 over 3 samples, against 2 of 3 here}}

test yield-19 "a run whose log lacks the phase margin fails" -body {
    counter runs $yield_cases/runs_missing
} -result {1 {{yield: tests/cases/yield/runs_missing/spec/yield/ss_1v08_cold_sample_2/run.log has no pm_deg}}}

test yield-20 "a garbled figure in a run's log fails" -body {
    counter runs $yield_cases/runs_garbled
} -result {1 {{yield: tests/cases/yield/runs_garbled/spec/yield/ss_1v08_cold_sample_2/run.log: ugf_mhz '44.8x11' is no number}}}

test yield-21 "runs without values.csv fail" -body {
    counter runs $yield_cases/runs_no_values
} -result {1 {{yield: there is no file tests/cases/yield/runs_no_values/spec/values.csv}}}

test yield-22 "a missing run fails" -body {
    counter runs $yield_cases/runs_gap
} -result {1 {{yield: ss_1v08_cold: samples 1, 3 are not numbered 1 to 2}}}

# signoff sim's 40 samples of the yield bench at ss_1v08_cold on the extracted
# op-amp of commit 69d520e. The counter's share must be the mean that signoff
# printed, and its worst samples the least values of signoff's ranges.
set fixture tests/fixtures/yield_ss_1v08_cold

test yield-23 "the counter agrees with signoff's printed mean over 40 samples" -body {
    lassign [counter runs $fixture] status lines
    regexp -line {^row yield_lv, met: (\S+) .* at ss_1v08_cold, mean of (\d+) samples$} \
        [honwick::read_file $fixture/signoff.out] -> mean samples
    regexp {(\d+) of (\d+) samples pass} [lindex $lines 0] -> passed total
    list $status [expr {$total == $samples && $passed == round($mean * $samples)}] [lindex $lines end]
} -result {0 1 {ss_1v08_cold: signoff's yield_lv is 1.0 over 40 samples, as counted here}}

test yield-24 "the worst samples are the least of signoff's printed ranges" -body {
    lassign [counter runs $fixture] status lines
    set printed [honwick::read_file $fixture/signoff.out]
    lmap line [lrange $lines 1 3] {
        regexp {worst (\w+) (\S+) } $line -> name value
        regexp "$name=(\[^.\]+\\.\\d+)\\.\\." $printed -> least
        expr {abs($value - $least) < 0.001}
    }
} -result {1 1 1}

# The offset's mean and 3 sigma
proc spread {case {corner tt}} {
    sizing_script offset.tcl $::yield_cases/$case $corner
}

set tt_spread {0 {{tt: offset over 200 samples, mean 0.750 mV, 3 sigma 2.500 mV, mean less and plus 3 sigma -1.750 and 3.250 mV}}}

test offset-1 "the mean and 3 sigma at tt, with another corner's rows beside them" -body {
    spread offset_good
} -result $tt_spread

test offset-2 "the two values in the other order give the same" -body {
    spread offset_reversed
} -result $tt_spread

test offset-3 "one value at tt fails" -body {
    spread offset_one
} -result {1 {{offset: tests/cases/yield/offset_one/spec/values.csv holds 1 values of offset at tt, not the two of mean less and plus 3 sigma}}}

test offset-4 "a garbled value fails" -body {
    spread offset_garbled
} -result {1 {{offset: tests/cases/yield/offset_garbled/spec/values.csv line 3: offset '3.2.5' is no number}}}

test offset-5 "values over different sample counts fail" -body {
    spread offset_counts
} -result {1 {{offset: tests/cases/yield/offset_counts/spec/values.csv gives the two values of offset at tt in different units or sample counts}}}

test offset-6 "a corner without the row fails, as does a folder without values.csv" -body {
    list [lindex [spread offset_good ff_1v32_hot] 0] [lindex [spread runs_no_values] 0]
} -result {1 1}
