# The choice of the ADC's span from the op-amp's ac and range benches
# (characterise/span.py), on the values that tests/cases/span/make_ac.py
# writes and on tests/cases/span/range.csv.

source [file join [file dirname [info script]] common.tcl]

set span_cases tests/cases/span
set span_dir [file join $::test_build span]
file mkdir $span_dir

# The ac values with some overridden, {row corner vcm value} each, as a path
proc span_ac {name args} {
    set path [file join $::span_dir $name.csv]
    lassign [run_command $::env(PYTHON_EXE) $::span_cases/make_ac.py $path {*}$args] status output
    if {$status} {
        error "make_ac: $output"
    }
    return $path
}

proc span_range {name text} {
    set path [file join $::span_dir $name.csv]
    write_text $path "row,where,value,unit,netlist\n$text"
    return $path
}

# The lines of the chosen span, or the exit status and the error
proc span_lines {ac {range ""}} {
    if {$range eq ""} {
        set range $::span_cases/range.csv
    }
    lassign [run_command $::env(PYTHON_EXE) characterise/span.py $ac $range] status output
    if {$status} {
        set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
        return [list $status [lindex $lines end]]
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(vrefn_v|vrefp_v|lsb_mv|high_end) = (.*)$} $line -> name value]
                || [regexp {^(gain_limit_vrefn_db|gain_limit_vrefp_db) = ([^,]*),} $line -> name value]} {
            lappend found $name $value
        }
    }
    return $found
}

proc span_ends {ac {range ""}} {
    set found [span_lines $ac $range]
    if {[llength $found] == 2} {
        return $found
    }
    list [dict get $found vrefn_v] [dict get $found vrefp_v]
}

# The base case: the widest pair of ends on the grid, 0.21 and 0.29 V. The
# LSB is 80 mV / 256 = 0.3125 mV; the least V/A at mid-scale is b's
# 250 mV / 2000 = 0.125 mV; so the limit at VREFN is
# 20 log10(210 / (0.15625 + 0.125)) = 57.46 dB, and at VREFP
# 20 log10(290 / 0.28125) = 60.27 dB, each worked out for this case.
test span-1 "the base case gives the widest span and the limits worked out for it" -body {
    span_lines [span_ac base]
} -result {high_end {0.3000 V, cmr_hi at b} vrefn_v 0.210 vrefp_v 0.290 lsb_mv 0.3125 gain_limit_vrefn_db 57.46 gain_limit_vrefp_db 60.27}

test span-2 "a gain at 0.20 V just under the derived 57.46 dB moves VREFN up" -body {
    span_ends [span_ac gain_past gain a 0.2 57.45]
} -result {0.220 0.290}

test span-3 "a UGF of 19.99 MHz below VREFN at either corner moves VREFN up" -body {
    list [span_ends [span_ac ugf_a ugf a 0.2 19.99]] [span_ends [span_ac ugf_b ugf b 0.2 19.99]]
} -result {{0.220 0.290} {0.220 0.290}}

# With VREFP at 0.28 V the LSB shrinks, and VREFN at 0.21 V would then need
# 58.01 dB at 0.20 V (worked out for this case), so VREFN moves up as well
test span-4 "a phase margin of 54.99 deg above VREFP moves VREFP down" -body {
    list [span_ends [span_ac pm_a pm a 0.3 54.99]] [span_ends [span_ac pm_b pm b 0.3 54.99]]
} -result {{0.220 0.280} {0.220 0.280}}

test span-5 "a gain above VREFP just under its derived 60.27 dB moves VREFP down" -body {
    span_ends [span_ac gain_top gain b 0.3 60.26]
} -result {0.220 0.280}

test span-6 "a high end of the input range just under VREFP plus 10 mV moves VREFP down" -body {
    list [span_ends [span_ac high_end] [span_range inside \
            "cmr_hi,a,0.4,V,layout\ncmr_hi,b,0.3,V,layout\nswing_hi,a,1,V,layout\nswing_hi,b,1,V,layout\n"]] \
        [span_ends [span_ac high_end] [span_range past \
            "cmr_hi,a,0.4,V,layout\ncmr_hi,b,0.2999,V,layout\nswing_hi,a,1,V,layout\nswing_hi,b,1,V,layout\n"]]
} -result {{0.210 0.290} {0.220 0.280}}

test span-7 "the least high end is found with the corners in either order, and the swing counts" -body {
    list [dict get [span_lines [span_ac order] [span_range a_low \
            "cmr_hi,a,0.31,V,layout\ncmr_hi,b,0.4,V,layout\nswing_hi,a,1,V,layout\nswing_hi,b,1,V,layout\n"]] high_end] \
        [dict get [span_lines [span_ac order] [span_range b_low \
            "cmr_hi,b,0.31,V,layout\ncmr_hi,a,0.4,V,layout\nswing_hi,b,1,V,layout\nswing_hi,a,1,V,layout\n"]] high_end] \
        [dict get [span_lines [span_ac order] [span_range swing_low \
            "cmr_hi,a,0.4,V,layout\ncmr_hi,b,0.4,V,layout\nswing_hi,a,1,V,layout\nswing_hi,b,0.305,V,layout\n"]] high_end]
} -result {{0.3100 V, cmr_hi at a} {0.3100 V, cmr_hi at b} {0.3050 V, swing_hi at b}}

test span-8 "the least mid-scale V/A sets the limit with either corner holding it" -body {
    # a and b swap their gains at mid-scale, so that a holds the least V/A
    list [dict get [span_lines [span_ac mid_b]] gain_limit_vrefn_db] \
        [dict get [span_lines [span_ac mid_a gain a 0.25 66.0206 gain b 0.25 62]] gain_limit_vrefn_db]
} -result {57.46 57.46}

test span-9 "no span that passes fails" -body {
    span_lines [span_ac none ugf a 0.21 19 ugf a 0.22 19 ugf a 0.29 19 ugf a 0.3 19]
} -result {1 {span: no span passes}}

# Missing and garbled inputs
test span-10 "a missing file of either bench fails" -body {
    list [span_lines $span_dir/missing.csv] [span_lines [span_ac present] $span_dir/missing.csv]
} -match glob -result {{1 {span: *missing.csv: * No such file or directory*}} {1 {span: *missing.csv: * No such file or directory*}}}

test span-11 "a garbled value and a nan fail" -body {
    list [span_lines [span_ac garbled gain a 0.25 6O.1]] [span_lines [span_ac nan pm b 0.22 nan]]
} -match glob -result {{1 {span: *line 5: '6O.1' is not a number}} {1 {span: *line 39: 'nan' is not a finite number}}}

test span-12 "a value missing at one corner and input fails" -body {
    set path [span_ac short]
    set lines [lsearch -all -inline -not [split [honwick::read_file $path] \n] {ugf,b vcm=0.25,*}]
    write_text $path [join $lines \n]
    span_lines $path
} -result {1 {span: ugf has no value at b vcm=0.25}}

test span-13 "a value given twice, a place without vcm and a wrong unit fail" -body {
    set path [span_ac twice]
    write_text $path "[honwick::read_file $path]gain,a vcm=0.21,60,dB,layout\n"
    set place [span_ac place]
    write_text $place [string map {{gain,a vcm=0.21,} {gain,a,}} [honwick::read_file $place]]
    set unit [span_ac unit]
    write_text $unit [string map {{pm,b vcm=0.3,60,deg} {pm,b vcm=0.3,60,rad}} [honwick::read_file $unit]]
    list [span_lines $path] [span_lines $place] [span_lines $unit]
} -match glob -result {{1 {span: *: gain at a vcm=0.21 is given twice}} {1 {span: *: 'a' is not 'CORNER vcm=V'}} {1 {span: *: pm in 'rad', not deg}}}

test span-14 "a file without the header, a short line and a range without a corner fail" -body {
    set path [span_ac header]
    write_text $path [join [lrange [split [honwick::read_file $path] \n] 1 end] \n]
    set short [span_ac short_line]
    write_text $short [string map {{gain,a vcm=0.21,62.0,dB,layout} {gain,a vcm=0.21,62.0,dB}} \
        [honwick::read_file $short]]
    list [span_lines $path] [span_lines $short] \
        [span_lines [span_ac corners] [span_range one_corner \
            "cmr_hi,a,0.4,V,layout\nswing_hi,a,1,V,layout\nswing_hi,b,1,V,layout\n"]]
} -match glob -result {{1 {span: *: no header row,where,value,unit,netlist}} {1 {span: *line 3: 4 fields, not 5}} {1 {span: cmr_hi has no value at b}}}

