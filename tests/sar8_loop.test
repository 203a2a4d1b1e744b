# The SAR ADC's conversion loop, benches/sar8_loop.py, on DAC weights

source [file join [file dirname [info script]] common.tcl]
package require csv

set sar8_loop_dir [file join $::test_build sar8_loop]
file mkdir $sar8_loop_dir

# A weights file of B1 to B9 in units of 4.7 fF, binary but for the groups
# given
proc sar8_text {args} {
    set units [dict merge {B1 1 B2 1 B3 2 B4 4 B5 8 B6 16 B7 32 B8 64 B9 128} $args]
    set text "group,c_ff\n"
    dict for {group value} $units {
        append text "$group,[expr {$value * 4.7}]\n"
    }
    return $text
}

proc sar8_file {name text} {
    set path [file join $::sar8_loop_dir $name.csv]
    write_text $path $text
    return $path
}

# The loop's figures by name, or the exit status and the error's last line
proc sar8_loop {path args} {
    lassign [run_command $::env(PYTHON_EXE) benches/sar8_loop.py $path {*}$args] status output
    if {$status} {
        set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
        return [list $status [lindex $lines end]]
    }
    set found [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

# The mid-scale DNL and INL from the weights alone, {dnl_127 inl_128}: code
# 127 is as wide as B9 less B2 to B8, and transition 128 sits at B9's share
# of all nine groups
proc sar8_loop_hand {path} {
    set lines [split [string trim [honwick::read_file $path]] \n]
    if {[lindex $lines 0] ne "group,c_ff"} {
        error "$path: no header group,c_ff"
    }
    set weights {}
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] group value
        dict set weights $group $value
    }
    set total 0.0
    foreach n {1 2 3 4 5 6 7 8 9} {
        set total [expr {$total + [dict get $weights B$n]}]
    }
    set b9 [dict get $weights B9]
    set lower [expr {$total - [dict get $weights B1] - $b9}]
    list [expr {($b9 - $lower) / ($total / 256) - 1}] [expr {($b9 / $total - 0.5) * 256}]
}

# Whether the loop's mid-scale figures lie within 0.02 LSB of the formulas
proc sar8_mid_scale {path} {
    set found [sar8_loop $path]
    lassign [sar8_loop_hand $path] dnl inl
    list [expr {abs([dict get $found dnl_127_lsb] - $dnl) <= 0.02}] \
        [expr {abs([dict get $found inl_128_lsb] - $inl) <= 0.02}]
}

# B8 and B9 in units for a DNL of p at codes 63 and 191 and of q at code 127.
# With B8 = 1 + a over B2 to B7 and B9 = 1 + b - a over B2 to B8, the end
# points' LSB is (254 + a + b)/254 units, which solves to the lines below.
proc sar8_dnl_pair {p q} {
    set scale [expr {251.0 / (251 - 2 * $p - $q)}]
    set a [expr {(1 + $p) * $scale - 1}]
    set b [expr {(1 + $q) * $scale - 1 + $a}]
    list [expr {64 + $a}] [expr {128 + $b}]
}

test sar8-loop-1 "binary weights give DNL and INL within the ramp's resolution" -body {
    set found [sar8_loop [sar8_file binary [sar8_text]]]
    list [expr {[dict get $found dnl_lsb] <= 2.0 / 1024}] [expr {[dict get $found inl_lsb] <= 2.0 / 1024}] \
        [dict get $found resolution_lsb]
} -result {1 1 0.000977}

# B9 short of 128 units by d leaves code 127 1 - d wide, so
# DNL_127 = (1 - d)/((256 - d)/256) - 1 = -255 d/(256 - d): d = 0.49098 gives
# -0.49 and d = 0.51098 gives -0.51
test sar8-loop-2 "a DNL at code 127 just inside and just past half an LSB" -body {
    lmap {d worked} {0.49098 0.49 0.51098 0.51} {
        set found [sar8_loop [sar8_file short_$d [sar8_text B9 [expr {128 - $d}]]]]
        set dnl [dict get $found dnl_lsb]
        list [expr {abs($dnl - $worked) <= 0.005}] [expr {$dnl < 0.5}] [dict get $found dnl_code] \
            [expr {[dict get $found dnl_signed_lsb] < 0}]
    }
} -result {{1 1 127 1} {1 0 127 1}}

test sar8-loop-3 "B9 below B2 to B8 misses code 127, which counts -1" -body {
    set found [sar8_loop [sar8_file missing_code [sar8_text B9 126.5]]]
    list [dict get $found dnl_code] [dict get $found dnl_signed_lsb] [dict get $found dnl_127_lsb]
} -result {127 -1.0000 -1.0000}

# Codes 63 and 191 are equally wide, so 63 stands for either of them
test sar8-loop-4 "the largest DNL is found in either order and with either sign" -body {
    lmap {p q} {0.30 -0.40  -0.40 0.30  -0.30 0.40  0.40 -0.30} {
        lassign [sar8_dnl_pair $p $q] b8 b9
        set found [sar8_loop [sar8_file dnl_${p}_$q [sar8_text B8 $b8 B9 $b9]]]
        list [expr {[dict get $found dnl_code] % 128}] [format %.2f [dict get $found dnl_signed_lsb]]
    }
} -result {{127 -0.40} {63 -0.40} {127 0.40} {63 0.40}}

# B2 = 1 + e and B9 = 128 + b units. b tilts each half of the INL to about
# -b/2 just under mid-scale and +b/2 just over it, and e moves every even
# transition by -e, which sets the two peaks apart; without it transitions
# k and 255 - k of a binary DAC have nearly equal and opposite INL. Worked
# out for each case, transitions 126 to 129 have the INL
#   e  0.1026, b  0.6062: -0.40 -0.30  0.20  0.30
#   e  0.0974, b -0.6033:  0.20  0.30 -0.40 -0.30
#   e -0.1021, b -0.6033:  0.40  0.30 -0.20 -0.30
#   e -0.0979, b  0.6062: -0.20 -0.30  0.40  0.30
test sar8-loop-5 "the largest INL is found in either order and with either sign" -body {
    lmap {e b} {0.1026 0.6062  0.0974 -0.6033  -0.1021 -0.6033  -0.0979 0.6062} {
        set found [sar8_loop [sar8_file inl_${e}_$b [sar8_text B2 [expr {1 + $e}] B9 [expr {128 + $b}]]]]
        list [dict get $found inl_code] [format %.2f [dict get $found inl_signed_lsb]]
    }
} -result {{126 -0.40} {128 -0.40} {126 0.40} {128 0.40}}

test sar8-loop-6 "the mid-scale figures follow the formulas with B3, B8 and B9 off" -body {
    sar8_mid_scale [sar8_file mid_scale [sar8_text B3 2.2 B8 63.6 B9 128.7]]
} -result {1 1}

# The fixture is the weights.csv that the dac bench wrote at tt in signoff run
# signoff/sar8.toml on commit 0cc6ea2, copied from
# build/signoff/sar8/spec/dac/tt
test sar8-loop-hand "the fixture's mid-scale figures follow the formulas" -body {
    sar8_mid_scale tests/fixtures/sar8_dac/weights_tt.csv
} -result {1 1}

test sar8-loop-7 "TOP of 0 fF and a ramp of one point per code run" -body {
    list [dict get [sar8_loop [sar8_file top_zero "[sar8_text]TOP,0\n"]] dnl_lsb] \
        [dict get [sar8_loop [sar8_file one_point [sar8_text]] --points 1] resolution_lsb]
} -result {0.0000 1.000000}

# Missing and garbled inputs
test sar8-loop-8 "a missing file, an empty file and a wrong header fail" -body {
    list [sar8_loop $sar8_loop_dir/missing.csv] [sar8_loop [sar8_file empty ""]] \
        [sar8_loop [sar8_file header [string map {group,c_ff group,c} [sar8_text]]]] \
        [sar8_loop [sar8_file no_header [join [lrange [split [sar8_text] \n] 1 end] \n]]]
} -match glob -result {{1 {sar8_loop: *missing.csv: No such file or directory}} {1 {sar8_loop: *empty.csv: empty file}} {1 {sar8_loop: *header.csv: no header group,c_ff}} {1 {sar8_loop: *no_header.csv: no header group,c_ff}}}

test sar8-loop-9 "a missing, repeated or unknown group and an extra column fail" -body {
    list [sar8_loop [sar8_file no_b5 [string map {B5,37.6\n {}} [sar8_text]]]] \
        [sar8_loop [sar8_file twice "[sar8_text]B3,9.4\n"]] \
        [sar8_loop [sar8_file unknown "[sar8_text]B10,4.7\n"]] \
        [sar8_loop [sar8_file column [string map {B4,18.8 B4,18.8,fF} [sar8_text]]]]
} -match glob -result {{1 {sar8_loop: *no_b5.csv: no group B5}} {1 {sar8_loop: *twice.csv line 11: group B3 is given twice}} {1 {sar8_loop: *unknown.csv line 11: unknown group 'B10'}} {1 {sar8_loop: *column.csv line 5: 3 fields, not 2}}}

test sar8-loop-10 "a value that is no number, not finite, not positive or a negative TOP fails" -body {
    list [sar8_loop [sar8_file garbled [string map {B4,18.8 B4,18.8O} [sar8_text]]]] \
        [sar8_loop [sar8_file nan [string map {B7,150.4 B7,nan} [sar8_text]]]] \
        [sar8_loop [sar8_file zero [string map {B6,75.2 B6,0} [sar8_text]]]] \
        [sar8_loop [sar8_file top "[sar8_text]TOP,-0.001\n"]]
} -match glob -result {{1 {sar8_loop: *garbled.csv line 5: '18.8O' is not a number}} {1 {sar8_loop: *nan.csv line 8: 'nan' is not a finite number}} {1 {sar8_loop: *zero.csv line 7: B6 of 0 fF is not positive}} {1 {sar8_loop: *top.csv line 11: TOP of -0.001 fF is negative}}}

test sar8-loop-11 "a ramp of no points per code fails" -body {
    sar8_loop [sar8_file points [sar8_text]] --points 0
} -match glob -result {2 {*error: --points must be at least 1}}

# A tie at a transition keeps the bit clear, as TOP is then not below VCM
test sar8-loop-12 "the module's lists and a conversion either side of mid-scale" -body {
    set script {
import sys
sys.path.insert(0, "benches")
import sar8_loop
weights = dict(zip(["B%d" % n for n in range(1, 10)], [1.0, 1, 2, 4, 8, 16, 32, 64, 128]))
found = sar8_loop.figures(weights, 16)
print(len(found["dnl"]), found["dnl"][0], found["dnl"][255], len(found["inl"]), found["inl"][0],
      found["inl"][1], found["inl"][255])
print(sar8_loop.convert(weights, 0.5), sar8_loop.convert(weights, 0.5 + 1e-9),
      sar8_loop.convert(weights, 0.0), sar8_loop.convert(weights, 0.999))
print(sar8_loop.read_weights("tests/fixtures/sar8_dac/weights_tt.csv")["TOP"])
}
    run_command $::env(PYTHON_EXE) -B -c $script
} -result {0 {256 None None 256 None 0.0 0.0
127 128 0 255
39.3835}}
