# The comparator's comp bench: its post script (benches/sar8_comp_post.py) on
# run folders that tests/cases/sar8_comp/make_run.py writes, and the runner
# (benches/sar8_comp.py) with the deck on the ideal comparator of
# tests/cases/sar8_comp/ideal_comp.spice.

source [file join [file dirname [info script]] common.tcl]

set comp_cases tests/cases/sar8_comp
set comp_dir [file normalize [file join $::test_build sar8_comp_bench]]
file mkdir $comp_dir

# A fresh run folder from make_run.py with the given options, as a path
proc comp_run {name args} {
    set dir [file join $::comp_dir $name]
    file delete -force $dir
    lassign [run_command $::env(PYTHON_EXE) $::comp_cases/make_run.py $dir {*}$args] status output
    if {$status} {
        error "make_run: $output"
    }
    return $dir
}

# The named figures of an output, none for those not printed
proc comp_figures {output names} {
    set found {}
    foreach name $names {
        if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
            lappend found $name $value
        } else {
            lappend found $name none
        }
    }
    return $found
}

# The last line of a failed command's output, less Tcl's own
proc comp_error {output} {
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [lindex $lines end]
}

# The post script on a folder: the named figures, or its exit status, the
# figures that it printed before failing and the last line of its error
proc comp_post {dir {names {delay_ns delay_decision}}} {
    set ::env(SIGNOFF_DIR) $dir
    lassign [run_command $::env(PYTHON_EXE) benches/sar8_comp_post.py] status output
    unset ::env(SIGNOFF_DIR)
    if {$status} {
        return [list $status [comp_figures $output $names] [comp_error $output]]
    }
    return [comp_figures $output $names]
}

proc comp_made {name names args} {
    comp_post [comp_run $name {*}$args] $names
}

# Made runs. Half an LSB is 0.48828 mV, and 1 LSB 976.5625 uV.
test sar8-comp-bench-1 "the figures of six right decisions" -body {
    comp_made plain {wrong_decisions delay_ns delay_ends_ns kick_lsb kick_diff_lsb kick_residual_lsb energy_pj}
} -result {wrong_decisions 0 delay_ns 1.2000 delay_ends_ns 1.2000 kick_lsb 0.0000 kick_diff_lsb 0.0000 kick_residual_lsb 0.0000 energy_pj 0.5000}

test sar8-comp-bench-2 "a delay just inside and just past 5 ns, at half an LSB and at the ends" -body {
    list [comp_made half_inside delay_ns --delay 3=4.999] [comp_made half_past delay_ns --delay 2=5.001] \
        [comp_made ends_inside delay_ends_ns --delay 5=4.999] [comp_made ends_past delay_ends_ns --delay 6=5.001]
} -result {{delay_ns 4.9990} {delay_ns 5.0010} {delay_ends_ns 4.9990} {delay_ends_ns 5.0010}}

test sar8-comp-bench-3 "the slower of the half-LSB decisions, either way round" -body {
    list [comp_made half_3 {delay_ns delay_decision} --delay 2=1.3 --delay 3=1.5] \
        [comp_made half_2 {delay_ns delay_decision} --delay 2=1.5 --delay 3=1.3]
} -result {{delay_ns 1.5000 delay_decision 3} {delay_ns 1.5000 delay_decision 2}}

# Decision 1 starts from a latch that nothing has set, so it never counts
test sar8-comp-bench-4 "the slowest at the ends, whichever it is, and decision 1 left out" -body {
    set names {delay_ns delay_ends_ns delay_ends_decision}
    list [comp_made ends_4 $names --delay 4=2.0 --delay 5=1.5 --delay 6=1.7] \
        [comp_made ends_5 $names --delay 4=1.5 --delay 5=2.0 --delay 6=1.7] \
        [comp_made ends_6 $names --delay 4=1.7 --delay 5=1.5 --delay 6=2.0] \
        [comp_made first $names --delay 1=7.0]
} -result {{delay_ns 1.2000 delay_ends_ns 2.0000 delay_ends_decision 4} {delay_ns 1.2000 delay_ends_ns 2.0000 delay_ends_decision 5} {delay_ns 1.2000 delay_ends_ns 2.0000 delay_ends_decision 6} {delay_ns 1.2000 delay_ends_ns 1.2000 delay_ends_decision 5}}

# 5 mV is 5.1200 LSB and 3 mV 3.0720 LSB
test sar8-comp-bench-5 "the largest kick on INP at half an LSB, of either sign and either way round" -body {
    list [comp_made kick_3 kick_lsb --kick 2=3 --kick 3=-5] [comp_made kick_2 kick_lsb --kick 2=-5 --kick 3=3] \
        [comp_made kick_ends kick_lsb --kick 4=50 --kick 5=-50]
} -result {{kick_lsb 5.1200} {kick_lsb 5.1200} {kick_lsb 0.0000}}

test sar8-comp-bench-6 "the kick on INP - INN is the difference of the two kicks, either way round" -body {
    set names {kick_lsb kick_diff_lsb}
    list [comp_made diff_3 $names --kick 2=3 --kick-n 2=1 --kick 3=-2 --kick-n 3=1] \
        [comp_made diff_2 $names --kick 2=-2 --kick-n 2=1 --kick 3=3 --kick-n 3=1]
} -result {{kick_lsb 3.0720 kick_diff_lsb 3.0720} {kick_lsb 3.0720 kick_diff_lsb 3.0720}}

# 0.125 LSB is 122.07 uV
test sar8-comp-bench-7 "a residual just inside and just past 1/8 LSB, of either sign" -body {
    lmap {name residual} {inside 4=121.9 past 4=122.2 negative_inside 6=-121.9 negative_past 6=-122.2} {
        comp_made residual_$name kick_residual_lsb --residual $residual
    }
} -result {{kick_residual_lsb 0.1248} {kick_residual_lsb 0.1251} {kick_residual_lsb 0.1248} {kick_residual_lsb 0.1251}}

test sar8-comp-bench-8 "the largest residual over all six decisions, either way round" -body {
    set names {kick_residual_lsb kick_residual_decision}
    list [comp_made residual_1 $names --residual 1=-100 --residual 6=80] \
        [comp_made residual_6 $names --residual 1=80 --residual 6=-100]
} -result {{kick_residual_lsb 0.1024 kick_residual_decision 1} {kick_residual_lsb 0.1024 kick_residual_decision 6}}

test sar8-comp-bench-9 "energy just inside and just past 1 pJ, the larger of decisions 2 and 3 either way round" -body {
    list [comp_made energy_inside energy_pj --energy 2=0.999 --energy 3=0.999] \
        [comp_made energy_past energy_pj --energy 2=1.001] [comp_made energy_3 energy_pj --energy 2=0.6 --energy 3=0.7] \
        [comp_made energy_2 energy_pj --energy 2=0.7 --energy 3=0.6] [comp_made energy_ends energy_pj --energy 4=5]
} -result {{energy_pj 0.9990} {energy_pj 1.0010} {energy_pj 0.7000} {energy_pj 0.7000} {energy_pj 0.5000}}

# A wrong answer also leaves the next decision without a flip of the latch,
# so that its delay can't be taken: the run prints wrong_decisions, which
# fails its row, and leaves out the delays, whose rows then fail as
# unmeasured
test sar8-comp-bench-10 "a wrong decision is counted and the delays that it leaves unmeasured are not printed" -body {
    set names {wrong_decisions delay_ns}
    list [comp_made wrong_3 $names --wrong 3] [comp_made wrong_1 $names --wrong 1] [comp_made wrong_6 $names --wrong 6]
} -result {{wrong_decisions 1 delay_ns none} {wrong_decisions 1 delay_ns none} {wrong_decisions 1 delay_ns none}}

# Missing and garbled runs
test sar8-comp-bench-10a "a log without trip_v, or with a garbled one, fails" -body {
    list [lindex [comp_post [comp_run no_trip --no-trip]] 2] [lindex [comp_post [comp_run bad_trip --trip 0.1x]] 0]
} -match glob -result {{*run.log: no trip_v} 1}

test sar8-comp-bench-11 "a missing or empty comp.txt or run.log fails" -body {
    set empty [comp_run empty]
    write_text $empty/comp.txt ""
    set no_log [comp_run no_log]
    file delete $no_log/run.log
    list [comp_post [comp_run no_wave --no-wave]] [comp_post $empty] [comp_post $no_log] [comp_post [comp_run no_lsb --no-lsb]]
} -match glob -result {{1 {delay_ns none delay_decision none} {sar8_comp_post: */no_wave/comp.txt: No such file or directory}} {1 {delay_ns none delay_decision none} {sar8_comp_post: */empty/comp.txt: empty}} {1 {delay_ns none delay_decision none} {sar8_comp_post: */no_log/run.log: No such file or directory}} {1 {delay_ns none delay_decision none} {sar8_comp_post: */no_lsb/run.log: no lsb_v}}}

test sar8-comp-bench-12 "a garbled, nan or zero LSB fails" -body {
    lmap {name text} {garbled 9.765625e-O4 nan nan zero 0} {
        lindex [comp_post [comp_run lsb_$name --lsb $text]] 2
    }
} -match glob -result {{sar8_comp_post: */lsb_garbled/run.log line 3: '9.765625e-O4' is not a number} {sar8_comp_post: */lsb_nan/run.log line 3: 'nan' is not a finite number} {sar8_comp_post: */lsb_zero/run.log line 3: an LSB of 0 V is not positive}}

test sar8-comp-bench-13 "a garbled value, a short line, another header and a time out of order fail" -body {
    set found {}
    foreach {name from to} {
        garbled_value { 2.5000000000e-08 } { 2.5OOOOOOOOOe-08 }
        short_line { 2.5000000000e-08 1.2000000000e+00 } { 2.5000000000e-08 }
        header {v(outp) v(outn)} {v(outn) v(outp)}
        reversed { 2.5000000000e-08 } { 2.4000000000e-08 }
    } {
        set dir [comp_run $name]
        set text [honwick::read_file $dir/comp.txt]
        if {[string first $from $text] < 0} {
            error "$name: no '$from' in comp.txt"
        }
        write_text $dir/comp.txt [string map [list $from $to] $text]
        lappend found [lindex [comp_post $dir] 2]
    }
    return $found
} -match glob -result {{sar8_comp_post: */garbled_value/comp.txt line *: '2.5OOOOOOOOOe-08' is not a number} {sar8_comp_post: */short_line/comp.txt line *: 8 columns, not 9} {sar8_comp_post: */header/comp.txt line 1: the columns are time v(vdd) v(clk) v(load) v(inp) v(inn) v(outn) v(outp) i(vsup), not time v(vdd) v(clk) v(load) v(inp) v(inn) v(outp) v(outn) i(vsup)} {sar8_comp_post: */reversed/comp.txt line *: time 2.4000000000e-08 does not follow *}}

# The last decision's reset ends at 125 ns
test sar8-comp-bench-14 "a run of five decisions, or one cut short before the last reset ends, fails" -body {
    lmap {name options} {five {--decisions 5 --end 105} no_rise {--end 114} short {--end 124.8} long_enough {--end 124.95}} {
        set result [comp_post [comp_run cut_$name {*}$options]]
        expr {[llength $result] == 3 ? [lindex $result 2] : $result}
    }
} -result {{sar8_comp_post: CLK falls 5 times, not 6} {sar8_comp_post: decision 6: CLK does not rise after its fall at 105.000 ns} {sar8_comp_post: 124.900 ns is outside the run, 0.000 to 124.800 ns} {delay_ns 1.2000 delay_decision 3}}

test sar8-comp-bench-15 "a run without SIGNOFF_DIR fails" -body {
    lassign [run_command $::env(PYTHON_EXE) benches/sar8_comp_post.py] status output
    list $status [comp_error $output]
} -result {1 {sar8_comp_post: SIGNOFF_DIR is not set}}

# The runner on the ideal comparator at tt, its .param line replaced. It
# sees CLK cross VDD/2 at the first time point after the crossing, so its
# outputs come up to 20 ps late.
set comp_standin {offset 0 delay_high 1.2n delay_low 1.2n kick_p 0 kick_n 0 leak 1e15 load 1e15}

# {status output} of the runner in a folder on a netlist, at tt's header
# under the name of the corner given
proc comp_runner {dir netlist corner options} {
    write_text $dir/header.spice "[join [kit_header] \n]\n"
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_HEADER) $dir/header.spice
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(PDK) ihp-sg13g2
    set result [run_command $::env(PYTHON_EXE) benches/sar8_comp.py {*}$options]
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        unset ::env($key)
    }
    return $result
}

proc comp_param_line {params} {
    return ".param [join [lmap {key value} $params {string cat $key " = " $value}] { }]"
}

# {status figures last-line} of the runner with the stand-in's parameters
# changed as given, at the corner given
proc comp_bench {name changes {corner tt} {options {}} {names {}}} {
    set dir [file join $::comp_dir bench_$name]
    file delete -force $dir
    file mkdir $dir
    set standin [honwick::read_file $::comp_cases/ideal_comp.spice]
    set first [comp_param_line $::comp_standin]
    if {[string first $first $standin] < 0} {
        error "ideal_comp.spice has no line '$first'"
    }
    set line [comp_param_line [dict merge $::comp_standin $changes]]
    write_text $dir/cells.spice [string map [list $first $line] $standin]
    lassign [comp_runner $dir $dir/cells.spice $corner $options] status output
    if {$names eq ""} {
        set names {wrong_decisions delay_ns delay_decision delay_ends_ns}
    }
    list $status [comp_figures $output $names] [expr {$status ? [comp_error $output] : ""}]
}

# Whether a figure lies from low to high
proc comp_within {figures name low high} {
    set value [dict get $figures $name]
    expr {[string is double -strict $value] && $value >= $low && $value <= $high}
}

test sar8-comp-bench-16 "the stand-in's delay is read back within 20 ps, at half an LSB and at the ends" -body {
    lassign [comp_bench delay {}] status figures
    list $status [dict get $figures wrong_decisions] [comp_within $figures delay_ns 1.2 1.22] \
        [comp_within $figures delay_ends_ns 1.2 1.22]
} -result {0 0 1 1}

test sar8-comp-bench-17 "a stand-in 5 ns slow is past the limit, one 4.97 ns slow is within it" -body {
    lassign [comp_bench slow {delay_high 5n delay_low 5n}] status slow
    lassign [comp_bench fast_enough {delay_high 4.97n delay_low 4.97n}] status fast
    list [comp_within $slow delay_ns 5.0001 5.02] [comp_within $slow delay_ends_ns 5.0001 5.02] \
        [comp_within $fast delay_ns 4.97 4.9999] [comp_within $fast delay_ends_ns 4.97 4.9999]
} -result {1 1 1 1}

test sar8-comp-bench-18 "unequal delays for OUTP high and OUTP low, either way round" -body {
    lassign [comp_bench high_slow {delay_high 1.5n}] status high
    lassign [comp_bench low_slow {delay_low 1.5n}] status low
    list [dict get $high delay_decision] [comp_within $high delay_ns 1.5 1.52] \
        [dict get $low delay_decision] [comp_within $low delay_ns 1.5 1.52]
} -result {2 1 3 1}

# The bench finds the trip point first, to 40 uV, and takes the half-LSB
# decisions either side of it, so an offset of half an LSB or 3 mV is read
# back as the trip point with every decision right. The trip point's range
# is 5.12 mV each way: an offset past it leaves the run without figures.
test sar8-comp-bench-19 "the trip point is the stand-in's offset, either sign, and one past its range fails" -body {
    set found [lmap {name offset_mv} {half 0.49 half_negative -0.49 three 3} {
        lassign [comp_bench offset_$name [list offset ${offset_mv}m] tt {} {wrong_decisions trip_mv}] \
            status figures message
        list $status [dict get $figures wrong_decisions] \
            [expr {abs([dict get $figures trip_mv] - $offset_mv) <= 0.04}]
    }]
    lassign [comp_bench offset_past [list offset 5.2m] tt {} {wrong_decisions trip_mv}] status figures message
    lappend found [list $status [string match "*/run.log: no lsb_v" $message] \
        [string match "*the trip point lies past*" [honwick::read_file $::comp_dir/bench_offset_past/comp/run.log]]]
} -result {{0 0 1} {0 0 1} {0 0 1} {1 1 1}}

# The stand-in's capacitors take 10 fF and 4 fF of a 1.2 V step onto
# 1.266 pF: 9.4044 mV on INP (9.6301 LSB) and 3.7795 mV on INN. Its leak
# acts over 14.995 ns, from 0.1 ns before the clock's fall to 0.1 ns before
# the next load, and takes from TOP at 0.425 V 0.425 V x (1 - exp(-14.995 ns
# / (R x 1.266 pF))): 0.1288 LSB with 40 Mohm, 0.1227 LSB with 42 Mohm. Its
# load takes 1.44 V^2 / R over 20 ns, 1 pJ at 28.8 kohm.
test sar8-comp-bench-20 "kicks, residual and energy of the stand-in, each just inside and past its limit" -body {
    set names {kick_lsb kick_diff_lsb kick_residual_lsb energy_pj}
    list [lindex [comp_bench kicks {kick_p 10f kick_n 4f} tt {} {kick_lsb kick_diff_lsb kick_residual_lsb}] 1] \
        [lindex [comp_bench leak_past {leak 40meg} tt {} kick_residual_lsb] 1] \
        [lindex [comp_bench leak_inside {leak 42meg} tt {} kick_residual_lsb] 1] \
        [lindex [comp_bench load_past {load 28.5k} tt {} energy_pj] 1] \
        [lindex [comp_bench load_inside {load 29.1k} tt {} energy_pj] 1]
} -result {{kick_lsb 9.6301 kick_diff_lsb 5.7599 kick_residual_lsb 0.0000} {kick_residual_lsb 0.1288} {kick_residual_lsb 0.1227} {energy_pj 1.0105} {energy_pj 0.9897}}

test sar8-comp-bench-21 "a missing netlist, or one without sar8_comp, fails the run" -body {
    set dir [file join $::comp_dir bench_no_cell]
    file mkdir $dir
    write_text $dir/other.spice [string map {sar8_comp other_comp} [honwick::read_file $::comp_cases/ideal_comp.spice]]
    lmap netlist [list $dir/missing.spice $dir/other.spice] {
        lassign [comp_runner $dir $netlist tt {}] status output
        list $status [string match "sar8_comp: ngspice on benches/sar8_comp.sp: *; see */run.log" [comp_error $output]]
    }
} -result {{1 1} {1 1}}

# Noise. The runner runs the noise deck and its fit only at the corners of
# --noise-at; the fit of the case prints as noise_uv each value that the
# deck echoes as noise_seen.
proc comp_noise {name echoes corner {deck ""} {fit ""}} {
    set dir [file join $::comp_dir noise_$name]
    file mkdir $dir
    if {$deck eq ""} {
        set deck $dir/noise.sp
        set lines [list "Noise of the ideal comparator" "vsup vdd 0 {vdd}" \
            "xdut vdd 0 vdd vdd vdd outp outn sar8_comp" ".control" "op"]
        foreach echo $echoes {
            lappend lines "echo \"noise_seen = $echo\""
        }
        write_text $deck "[join [concat $lines {.endc .end}] \n]\n"
    }
    if {$fit eq ""} {
        set fit $::comp_cases/noise_fit.py
    }
    comp_bench noise_$name {} $corner [list --noise-at tt,ff_1v32_hot --noise-deck $deck --noise-fit $fit] {noise_uv delay_ns}
}

test sar8-comp-bench-22 "noise_uv at the corners named and at no other" -body {
    list [lrange [comp_noise tt 123.4 tt] 0 1] [lrange [comp_noise ff 56.7 ff_1v32_hot] 0 1] \
        [lrange [comp_noise ss 123.4 ss_1v08_cold] 0 1]
} -match glob -result {{0 {noise_uv 123.4 delay_ns 1.2*}} {0 {noise_uv 56.7 delay_ns 1.2*}} {0 {noise_uv none delay_ns 1.2*}}}

test sar8-comp-bench-23 "a missing noise deck or fit fails at a corner named, after the transient's figures" -body {
    list [comp_noise no_deck {} tt tests/cases/sar8_comp/absent.sp] \
        [comp_noise no_fit 1 tt "" tests/cases/sar8_comp/absent.py]
} -match glob -result {{1 {noise_uv none delay_ns 1.2*} {sar8_comp: there is no tests/cases/sar8_comp/absent.sp, so noise_uv can't be measured}} {1 {noise_uv none delay_ns 1.2*} {sar8_comp: there is no tests/cases/sar8_comp/absent.py, so noise_uv can't be measured}}}

test sar8-comp-bench-24 "a noise_uv that is garbled, absent or printed twice fails" -body {
    lmap {name echoes} {garbled 12O none {} twice {1 2} nan nan} {
        lindex [comp_noise $name $echoes tt] 2
    }
} -match glob -result {{sar8_comp: tests/cases/sar8_comp/noise_fit.py printed noise_uv = 12O, which is no finite number} {sar8_comp: tests/cases/sar8_comp/noise_fit.py printed noise_uv 0 times, not once} {sar8_comp: tests/cases/sar8_comp/noise_fit.py printed noise_uv 2 times, not once} {sar8_comp: tests/cases/sar8_comp/noise_fit.py printed noise_uv = nan, which is no finite number}}

test sar8-comp-bench-25 "a noise deck that ngspice can't run fails" -body {
    set deck [file join $::comp_dir noise_broken.sp]
    write_text $deck "Broken noise deck\nvsup vdd 0 {vdd}\nxdut vdd 0 vdd vdd vdd outp outn no_such_cell\n.control\nop\n.endc\n.end\n"
    lindex [comp_noise broken {} tt $deck] 2
} -match glob -result {sar8_comp: ngspice on */noise_broken.sp: *; see */noise/run.log}
