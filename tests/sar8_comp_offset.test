# The comparator's offset bench (benches/sar8_comp_offset.sp) on the
# behavioural stand-in of tests/cases/sar8_comp_offset/stand_in.spice, with a
# set offset and delay.

source [file join [file dirname [info script]] common.tcl]

set offset_cases tests/cases/sar8_comp_offset
set offset_dir [file normalize [file join $::test_build sar8_comp_offset]]
file mkdir $offset_dir

# The deck at tt behind the stand-in with the given .param values, with the
# deck's own text mapped by deck_map: {vos_mv, the deck's complaint, the
# first error line of ngspice}, each none where there is none
proc offset_run {name params {deck_map {}}} {
    set cell [honwick::read_file $::offset_cases/stand_in.spice]
    dict for {param value} $params {
        if {![regsub -line "^\\.param $param = \\S+\$" $cell ".param $param = $value" cell]} {
            error "the stand-in has no .param $param"
        }
    }
    # The stand-in's switch and trrandom source stop ngspice with "out of
    # memory" under the KLU solver that the deck takes for the comparator,
    # and at a reltol of 1e-3 with steps of up to 100 ps its transient can
    # step past its 10 ps sampling window (a 3 ns stand-in then read as
    # undecided), so the tests run the deck's search on the sparse solver at
    # 1e-4 and 50 ps, the settings that the deck's comment compares with
    set deck_map [concat [list "reltol=1e-3 klu" "reltol=1e-4" {$&t_read 0 100p} {$&t_read 0 50p}] $deck_map]
    set lines [split [string map $deck_map [honwick::read_file benches/sar8_comp_offset.sp]] \n]
    set deck [join [concat [list [lindex $lines 0]] [kit_header] [list ".include cells.spice"] \
        [lrange $lines 1 end]] \n]
    set dir [file join $::offset_dir $name]
    lassign [run_deck $dir $deck [dict create cells.spice $cell]] status output
    write_text $dir/run.log $output
    set found {}
    foreach pattern {{^vos_mv = (\S+)$} {^comp_offset: (.*)$} {^((?:Error|ERROR).*|.*failed!)$}} {
        set matches [regexp -all -inline -line $pattern $output]
        lappend found [expr {[llength $matches] ? [string trim [lindex $matches 1]] : "none"}]
    }
    if {$status && [lindex $found 2] eq "none"} {
        lset found 2 "exit status $status"
    }
    return $found
}

# vos_mv alone, where the deck printed it and nothing failed
proc offset_value {name params} {
    lassign [offset_run $name $params] value complaint problem
    if {$complaint ne "none" || $problem ne "none"} {
        return [list $value $complaint $problem]
    }
    return $value
}

# Whether a printed vos_mv lies within the stated 0.1 mV of the set offset
proc offset_within {name offset_mv} {
    set found [offset_value $name [dict create offset ${offset_mv}m]]
    if {![string is double -strict $found]} {
        return $found
    }
    return [expr {abs($found - $offset_mv) <= 0.1 ? "within" : "$found is off"}]
}

test sar8-comp-offset-1 "a set offset is read back within 0.1 mV, either sign" -body {
    list [offset_within positive 1.2345] [offset_within negative -2.71] [offset_within small 0.013] \
        [offset_within large -87.654] [offset_within fault_size 41.75]
} -result {within within within within within}

# The interval ends at the bin of 0.2 mV that holds the offset, 12.2 to
# 12.4 mV for 12.345 mV
test sar8-comp-offset-2 "the printed value is the centre of its 0.2 mV interval" -body {
    list [offset_value centre_up [dict create offset 12.345m]] [offset_value centre_down [dict create offset -12.345m]]
} -result {12.3 -12.3}

# The range is 102.4 mV each way
test sar8-comp-offset-3 "an offset just inside the range is found, either sign" -body {
    list [offset_value inside_up [dict create offset 102.35m]] [offset_value inside_down [dict create offset -102.35m]]
} -result {102.3 -102.3}

test sar8-comp-offset-4 "an offset just past the range prints no vos_mv, either sign" -body {
    list [offset_run past_up [dict create offset 102.45m]] [offset_run past_down [dict create offset -102.45m]]
} -result {{none {the offset lies past the range of +-0.1024 V} none} {none {the offset lies past the range of +-0.1024 V} none}}

# CLK falls through VDD/2 at 0.11 ns and the decision is read at 6 ns, so
# an output that reaches VDD/2 5.85 ns after the edge counts and one at
# 5.95 ns does not. The latch starts with OUTN high, so a late decision
# reads as a zero at every step, and the search ends past +range.
test sar8-comp-offset-5 "a decision just before the read counts, one just after fails" -body {
    list [offset_value early [dict create offset 3m delay 5.85n]] [offset_run late [dict create offset 3m delay 5.95n]]
} -result {3.1 {none {the offset lies past the range of +-0.1024 V} none}}

test sar8-comp-offset-6 "an output that can't be read prints no vos_mv" -body {
    offset_run unread [dict create offset 1m] {v(outp) v(no_such_node)}
} -result {none {a decision could not be read} {Error: no such vector as v(no_such_node).}}

test sar8-comp-offset-7 "a run without the comparator fails" -body {
    offset_run no_cell [dict create offset 1m] {"sar8_comp\n" "no_such_cell\n"}
} -match glob -result {none * {*}}
