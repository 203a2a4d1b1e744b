# The DAC bench's post script (benches/sar8_dac_post.py) on run folders that
# tests/cases/sar8_dac_post/make_run.py writes, and the deck on a DAC of
# ideal parts.

source [file join [file dirname [info script]] common.tcl]

set dac_cases tests/cases/sar8_dac_post
set dac_dir [file normalize [file join $::test_build sar8_dac_post]]
file mkdir $dac_dir

# A fresh run folder from make_run.py with the given options, as a path
proc dac_run {name args} {
    set dir [file join $::dac_dir $name]
    file delete -force $dir
    lassign [run_command $::env(PYTHON_EXE) $::dac_cases/make_run.py $dir {*}$args] status output
    if {$status} {
        error "make_run: $output"
    }
    return $dir
}

# The named figures that the post script prints on a folder, or its exit
# status and the last line of its error
proc dac_post {dir {names {settle_ns settle_tol_uv}}} {
    set ::env(SIGNOFF_DIR) $dir
    lassign [run_command $::env(PYTHON_EXE) benches/sar8_dac_post.py] status output
    unset ::env(SIGNOFF_DIR)
    if {$status} {
        set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
        return [list $status [lindex $lines end]]
    }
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

proc dac_settle {name args} {
    dict get [dac_post [dac_run $name {*}$args]] settle_ns
}

# Settling. The band is 60.096154 uV, worked out in make_run.py, and the
# samples come every 10 ps, so an exponential that enters the band 5 ps
# after a sample leaves that sample as the last one outside.
test sar8-dac-post-1 "settling just inside and just past 30 ns, and the band" -body {
    list [dac_post [dac_run inside --cross 29.995]] [dac_post [dac_run past --cross 30.015]]
} -result {{settle_ns 29.9900 settle_tol_uv 60.10} {settle_ns 30.0100 settle_tol_uv 60.10}}

test sar8-dac-post-2 "a fall onto the final value settles as a rise does" -body {
    list [dac_settle fall_inside --from 0.4225 --cross 29.995] [dac_settle fall_past --from 0.4225 --cross 30.015]
} -result {29.9900 30.0100}

# The rise enters the band at 2.005 ns; a step of 100 uV below and one above
# follow at 10 and 15 ns, each 0.2 ns long, in both orders
test sar8-dac-post-3 "the last excursion counts, above or below the final value" -body {
    list [dac_settle overshoot_last --cross 2.005 --bump 10 -100 0.2 --bump 15 100 0.2] \
        [dac_settle undershoot_last --cross 2.005 --bump 10 100 0.2 --bump 15 -100 0.2]
} -result {15.2000 15.2000}

test sar8-dac-post-4 "an excursion of 60.0 uV stays in the band and one of 60.2 uV leaves it, either way" -body {
    lmap offset {60.0 60.2 -60.0 -60.2} {
        dac_settle bump_$offset --cross 2.005 --bump 20 $offset 0.2
    }
} -result {2.0000 20.2000 2.0000 20.2000}

# A sample outside the band before P9 rises does not count
test sar8-dac-post-5 "a waveform already in the band gets the first sample after the start" -body {
    list [dac_settle flat --from 0.3] [dac_settle flat_early --from 0.3 --bump -5 100 0.2]
} -result {0.0100 0.0100}

# The run ends 150 ns after the start, so its last 5 ns begin at 145 ns; the
# samples there come every 0.5 ns
test sar8-dac-post-6 "an excursion in the last 5 ns is no final value, one just before them is" -body {
    list [dac_post [dac_run late --cross 2.005 --bump 145.5 100 0]] [dac_settle before_end --cross 2.005 --bump 144.5 100 0]
} -match glob -result {{1 {sar8_dac_post: not settled by the end: * uV from the final value in the last 5 ns, past the band of 60.1 uV}} 144.5000}

# The last 5 ns move 85 uV, but each of them lies within 43 uV of their
# mean, so the figure lands at 144 ns, just before them and far past the
# 30 ns row
test sar8-dac-post-7 "a waveform still drifting at the end gives the time just before its last 5 ns" -body {
    dac_settle drift --cross 200
} -result 144.0000

test sar8-dac-post-8 "a run that ends 4.99 ns after the start fails, one of 5.01 ns does not" -body {
    list [dac_post [dac_run short --from 0.3 --end 4.99]] [dac_settle long_enough --from 0.3 --end 5.01]
} -result {{1 {sar8_dac_post: the waveform ends 4.990 ns after the start, under the 5 ns of its final value}} 0.0100}

# Missing and garbled waveforms
test sar8-dac-post-9 "a missing or empty settle.txt fails" -body {
    set empty [dac_run empty]
    write_text $empty/settle.txt ""
    list [dac_post [dac_run no_wave --no-wave]] [dac_post $empty]
} -match glob -result {{1 {sar8_dac_post: */no_wave/settle.txt: No such file or directory}} {1 {sar8_dac_post: */empty/settle.txt: no samples}}}

test sar8-dac-post-10 "a garbled value, a lone column, a header and a time out of order fail" -body {
    set found {}
    foreach {name from to} {
        garbled_value { 2.05000000e-08  1.775000000e-01 } { 2.05000000e-08  1.775OOOOOOe-01 }
        one_column { 2.05000000e-08  1.775000000e-01 } { 2.05000000e-08 }
        reversed { 2.05000000e-08 } { 2.03000000e-08 }
    } {
        set dir [dac_run $name]
        write_text $dir/settle.txt [string map [list $from $to] [honwick::read_file $dir/settle.txt]]
        lappend found [dac_post $dir]
    }
    set header [dac_run header]
    write_text $header/settle.txt "time v(top)\n[honwick::read_file $header/settle.txt]"
    lappend found [dac_post $header]
} -match glob -result {{1 {sar8_dac_post: */garbled_value/settle.txt line 2051: '1.775OOOOOOe-01' is not a number}} {1 {sar8_dac_post: */one_column/settle.txt line 2051: 1 columns, not time and value}} {1 {sar8_dac_post: */reversed/settle.txt line 2051: time 2.03000000e-08 does not follow 2.04900000e-08}} {1 {sar8_dac_post: */header/settle.txt line 1: 'time' is not a number}}}

# Figures of run.log
test sar8-dac-post-11 "weights.csv holds the weights and TOP's parasitic" -body {
    set dir [dac_run weights]
    dac_post $dir
    honwick::read_file $dir/weights.csv
} -result "group,c_ff\nB1,4.0\nB2,4.0\nB3,8.0\nB4,16.0\nB5,32.0\nB6,64.0\nB7,128.0\nB8,256.0\nB9,512.0\nTOP,16.0\n"

# An MSB of 520 fF, 2 LSB over, gives the loop a DNL of 1.9764 LSB at code
# 127, and ideal weights give none
test sar8-dac-post-12 "the last value printed under a name is the one taken" -body {
    set names {dnl_127_lsb dnl_lsb}
    list [dac_post [dac_run last_ideal --earlier c_b9_ff=520] $names] \
        [dac_post [dac_run last_over --earlier c_b9_ff=512 --figure c_b9_ff=520] $names] \
        [dac_post [dac_run last_garbled_first --earlier c_b9_ff=5l2] $names]
} -result {{dnl_127_lsb 0.0000 dnl_lsb 0.0000} {dnl_127_lsb 1.9764 dnl_lsb 1.9764} {dnl_127_lsb 0.0000 dnl_lsb 0.0000}}

test sar8-dac-post-13 "a missing figure or run.log fails" -body {
    set missing [dac_run no_log]
    file delete $missing/run.log
    list [dac_post [dac_run no_b4 --drop c_b4_ff]] [dac_post [dac_run no_cp --drop cp_ff --drop ctop_ff]] \
        [dac_post [dac_run no_start --drop settle_start_ns]] [dac_post $missing]
} -match glob -result {{1 {sar8_dac_post: */no_b4/run.log: no c_b4_ff}} {1 {sar8_dac_post: */no_cp/run.log: no ctop_ff, cp_ff}} {1 {sar8_dac_post: */no_start/run.log: no settle_start_ns}} {1 {sar8_dac_post: */no_log/run.log: No such file or directory}}}

test sar8-dac-post-14 "a garbled or nan figure fails, the last one printed too" -body {
    list [dac_post [dac_run garbled_b2 --figure c_b2_ff=4.O96]] [dac_post [dac_run nan_b5 --figure c_b5_ff=nan]] \
        [dac_post [dac_run garbled_last --earlier c_b9_ff=512 --figure c_b9_ff=5l2]] \
        [dac_post [dac_run garbled_start --figure settle_start_ns=20.5ns]]
} -match glob -result {{1 {sar8_dac_post: */garbled_b2/run.log line 3: '4.O96' is not a number}} {1 {sar8_dac_post: */nan_b5/run.log line 6: 'nan' is not a finite number}} {1 {sar8_dac_post: */garbled_last/run.log line 11: '5l2' is not a number}} {1 {sar8_dac_post: */garbled_start/run.log line 22: '20.5ns' is not a number}}}

# A B1 of 1e-9 fF passes and shrinks the band to 1020 / 1040 of 61.035 uV
test sar8-dac-post-15 "a weight of zero or below fails, and so does a negative parasitic" -body {
    list [dac_post [dac_run zero_b3 --figure c_b3_ff=0]] [dac_post [dac_run negative_b1 --figure c_b1_ff=-4]] \
        [dac_post [dac_run tiny_b1 --figure c_b1_ff=1e-9] settle_tol_uv] [dac_post [dac_run negative_cp --figure cp_ff=-1]]
} -match glob -result {{1 {sar8_dac_post: c_b3_ff of 0 fF is not positive}} {1 {sar8_dac_post: c_b1_ff of -4 fF is not positive}} {settle_tol_uv 59.86} {1 {sar8_dac_post: */negative_cp/weights.csv line 11: TOP of -1.0 fF is negative}}}

test sar8-dac-post-16 "a run without SIGNOFF_DIR fails" -body {
    lassign [run_command $::env(PYTHON_EXE) benches/sar8_dac_post.py] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {sar8_dac_post: SIGNOFF_DIR is not set}}

# Each bit's settling from its plate's time constant: bit b (group B(b + 2))
# takes ln(16 x 2^b) of them, ln 2048 = 7.624619 for the MSB and
# ln 64 = 4.158883 for bit 2 (B4). 3.9333 and 3.9359 ns on B9 give 29.98991
# and 30.00974 ns, and 7.2 ns on B4 gives 29.94396 ns.
test sar8-dac-post-20 "a bit's settling just inside and just past 30 ns" -body {
    list [dac_post [dac_run bit_inside --figure tau_b9_ns=3.9333] {bit_settle_ns bit_settle_bit}] \
        [dac_post [dac_run bit_past --figure tau_b9_ns=3.9359] {bit_settle_ns bit_settle_bit}]
} -result {{bit_settle_ns 29.9899 bit_settle_bit 7} {bit_settle_ns 30.0097 bit_settle_bit 7}}

test sar8-dac-post-21 "the slowest bit is found whichever of two bits it is" -body {
    list [dac_post [dac_run bit_b4 --figure tau_b4_ns=7.2 --figure tau_b9_ns=3.0] {bit_settle_ns bit_settle_bit}] \
        [dac_post [dac_run bit_b9 --figure tau_b4_ns=3.0 --figure tau_b9_ns=3.9] {bit_settle_ns bit_settle_bit}]
} -result {{bit_settle_ns 29.9440 bit_settle_bit 2} {bit_settle_ns 29.7360 bit_settle_bit 7}}

# The termination unit never moves in a conversion, so B1's time constant
# counts for nothing; time constants under zero stay under zero
test sar8-dac-post-22 "B1 is left out, and negative time constants give a negative figure" -body {
    set negative {}
    foreach n {1 2 3 4 5 6 7 8 9} {
        lappend negative --figure tau_b${n}_ns=-0.5
    }
    list [dac_post [dac_run bit_b1 --figure tau_b1_ns=100] bit_settle_ns] \
        [dac_post [dac_run bit_negative {*}$negative] bit_settle_ns]
} -result {{bit_settle_ns 7.6246} {bit_settle_ns -1.3863}}

test sar8-dac-post-23 "a missing or garbled time constant fails" -body {
    list [dac_post [dac_run no_tau --drop tau_b6_ns]] [dac_post [dac_run garbled_tau --figure tau_b7_ns=2.1ns]]
} -match glob -result {{1 {sar8_dac_post: */no_tau/run.log: no tau_b6_ns}} {1 {sar8_dac_post: */garbled_tau/run.log line * '2.1ns' is not a number}}}

# The deck on ideal parts: the weights leave out the 2 fF from TOP to VREFP,
# which cp_ff takes with the 10 fF to VSS. VIN drives the array's 1.024 pF
# and its junction's 1 pF / sqrt(1 + VR / 0.7 V), with VR = VIN from VSS,
# most at 0.28 V, and VR = 1.2 V - VIN from VDD, most at 0.53 V.
proc dac_deck {name junction} {
    set dir [file normalize [file join $::dac_dir deck_$name]]
    set lines [split [honwick::read_file benches/sar8_dac.sp] \n]
    set deck [join [concat [list [lindex $lines 0]] [kit_header] [list ".include cells.spice"] \
        [lrange $lines 1 end]] \n]
    set cells [string map [list "dload VSS VIN junction" $junction] \
        [honwick::read_file $::dac_cases/stub_dac.spice]]
    lassign [run_deck $dir $deck [dict create cells.spice $cells]] status output
    write_text $dir/run.log $output
    if {$status} {
        error "the deck failed: $output"
    }
    set figures [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $dir $figures]
}

test sar8-dac-post-17 "the deck's weights, TOP and parasitic on ideal parts" -body {
    lassign [dac_deck low "dload VSS VIN junction"] dir figures
    bench_figures $figures {c_b1_ff c_b2_ff c_b3_ff c_b4_ff c_b5_ff c_b6_ff c_b7_ff c_b8_ff c_b9_ff ctop_ff cp_ff} %.3f
} -result {c_b1_ff 4.000 c_b2_ff 4.000 c_b3_ff 8.000 c_b4_ff 16.000 c_b5_ff 32.000 c_b6_ff 64.000 c_b7_ff 128.000 c_b8_ff 256.000 c_b9_ff 512.000 ctop_ff 1036.000 cp_ff 12.000}

test sar8-dac-post-18 "the deck's load is the largest of the three, at either end of the span" -body {
    set found {}
    foreach {name junction} {low "dload VSS VIN junction" high "dload VIN VDD junction"} {
        lassign [dac_deck $name $junction] dir figures
        lappend found [bench_figures $figures {load_0p28_pf load_0p405_pf load_0p53_pf load_pf} %.4f]
    }
    return $found
} -result {{load_0p28_pf 1.8691 load_0p405_pf 1.8199 load_0p53_pf 1.7783 load_pf 1.8691} {load_0p28_pf 1.6813 load_0p405_pf 1.7082 load_0p53_pf 1.7387 load_pf 1.7387}}

test sar8-dac-post-19 "the post script reads the deck's own run folder" -body {
    lassign [dac_deck post "dload VSS VIN junction"] dir figures
    set found [dac_post $dir {dnl_lsb inl_lsb settle_ns settle_tol_uv}]
    list [dict get $figures settle_start_ns] [dict get $found dnl_lsb] [dict get $found inl_lsb] \
        [expr {[dict get $found settle_ns] > 0 && [dict get $found settle_ns] < 2}] [dict get $found settle_tol_uv]
} -result {20.5 0.0000 0.0000 1 60.33}
