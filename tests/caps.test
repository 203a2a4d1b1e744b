# The pairs' wiring capacitance tally, on written netlists and against ngspice.

source [file join [file dirname [info script]] common.tcl]
source characterise/pair_caps.tcl

proc tally_case {name} {
    set totals [pair_caps::tally tests/cases/caps/$name.spice {G1 G2 D1 D2}]
    set rounded {}
    dict for {net value} $totals {
        lappend rounded $net [format %.3f $value]
    }
    return $rounded
}

proc tally_error {name} {
    catch {pair_caps::tally tests/cases/caps/$name.spice {G1 G2 D1 D2}} message
    regsub {^tests/cases/caps/} $message {} message
    return $message
}

test caps-tally-1 "each net sums the capacitors on it, in any unit" -body {
    tally_case known
} -result {G1 2.250 G2 1.500 D1 0.250 D2 3.000}

test caps-tally-2 "a resistor line fails" -body {
    tally_error resistor
} -result {resistor.spice: unparsed line 'R0 G1 G1_1 10'}

test caps-tally-3 "an unreadable value fails" -body {
    tally_error bad_value
} -result {unreadable value '1.5x'}

test caps-tally-4 "a net that appears nowhere fails" -body {
    tally_error no_net
} -result {no_net.spice: net G2 is on no device or port}

test caps-tally-5 "a net without capacitance fails" -body {
    tally_error no_cap
} -result {no_cap.spice: no capacitance on net D2}

test caps-tally-6 "a missing file fails" -body {
    tally_error no_such
} -result {there is no file tests/cases/caps/no_such.spice}

# ngspice drives G1 of the extracted capacitors alone at 1 GHz with every
# other node at AC ground, and reads the capacitance from the current.
proc ngspice_gate_cap {netlist dir} {
    set ports {}
    set nodes {}
    set lines {}
    foreach line [split [honwick::read_file $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt { set ports [lrange $words 2 end]; lappend lines $line }
            C* { lappend nodes {*}[lrange $words 1 2]; lappend lines $line }
            .ends { lappend lines $line }
        }
    }
    set deck [list "* G1 capacitance of an extracted netlist's capacitors" ".subckt caps $ports"]
    set index 0
    foreach node [lsort -unique $nodes] {
        if {$node ni $ports} {
            lappend deck "Rleak[incr index] $node 0 1e12"
        }
    }
    lappend deck {*}[lrange $lines 1 end]
    lappend deck "Xcaps $ports caps"
    foreach port $ports {
        if {$port eq "G1"} {
            lappend deck "Vdrive G1 0 dc 0 ac 1"
        } else {
            lappend deck "V$port $port 0 dc 0 ac 0"
        }
    }
    lappend deck ".ac lin 1 1e9 1e9" ".control" "run" \
        "let c_ff = -imag(i(Vdrive)) / (2 * pi * 1e9) * 1e15" "print c_ff" ".endc" ".end"
    write_text [file join $dir caps.sp] [join $deck \n]\n
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir/.spiceinit
    lassign [run_command sh -c "cd $dir && ngspice -b caps.sp"] status output
    if {$status || ![regexp {c_ff\s*=\s*(\S+)} $output -> value]} {
        error "ngspice failed: $output"
    }
    return $value
}

test caps-ngspice-1 "the tally of pair_n_small's G1 equals ngspice's reading of the same netlist" -body {
    set dir [file normalize [test_build caps_ngspice]]
    set netlist [pair_caps::extract_cell pair_n_small build $dir]
    set tally [dict get [pair_caps::tally $netlist {G1}] G1]
    set simulated [ngspice_gate_cap $netlist $dir]
    list [expr {$tally > 1.0}] [expr {abs($simulated / $tally - 1) < 0.01}]
} -result {1 1}

# G1 over G2 and D1 over D2, in percent from one, of a pair drawn in the test
proc balance {cell params {extra ""}} {
    set dir [test_build $cell]
    set result [honwick::pair $cell $params]
    if {$extra ne ""} {
        load $cell -silent
        lassign [dict get $result pins G1 box] x0 y0 x1 y1
        box values $x0 $y1 $x1 [expr {$y1 + $extra}]
        paint metal3
        honwick::save_cell $cell
    }
    set totals [pair_caps::tally [pair_caps::extract_cell $cell $dir $dir] {G1 G2 D1 D2}]
    dict with totals {}
    return [list [format %.1f [expr {100 * ($G1 / $G2 - 1)}]] [format %.1f [expr {100 * ($D1 / $D2 - 1)}]]]
}

test caps-balance-1 "an nmos pair's two gates and two drains carry the same wiring" -body {
    lassign [balance caps_balance_n {type n w 1.0 l 0.5 fingers 2 rows 2}] gates drains
    list [expr {abs($gates) <= 1}] [expr {abs($drains) <= 1}]
} -result {1 1}

test caps-balance-2 "a pmos pair with odd rows of three fingers a side balances too" -body {
    lassign [balance caps_balance_p {type p w 0.6 l 0.13 fingers 6 rows 2}] gates drains
    list [expr {abs($gates) <= 1}] [expr {abs($drains) <= 1}]
} -result {1 1}

test caps-balance-3 "10 um of extra Metal3 on G1 shows in the balance" -body {
    lassign [balance caps_balance_extra {type n w 1.0 l 0.5 fingers 2 rows 2} 10] gates drains
    list [expr {$gates > 5}] [expr {abs($drains) <= 1}]
} -result {1 1}
