# The op-amp's xschem symbol and buffer testbench, netlisted by xschem and run at tt.

source [file join [file dirname [info script]] common.tcl]

set xschem_cases tests/cases/xschem
set buffer_opamp build/spice/miller_opamp.spice

# Bench sources, each from its first net to 0
set buffer_sources {vsup 1.2 vin 0.4 ibias 10u cload 2p}

# The output may sit 5 mV from the input: the offset at tt is under 2 mV and a
# gain over 60 dB costs under 0.4 mV more, while a miswired op-amp rails.
set buffer_tolerance 0.005

# A copy of views/xschem in a fresh test folder, with a patch of tests/cases/xschem applied
proc xschem_views {name {patch ""}} {
    set dir [test_build $name]
    file mkdir [file join $dir views]
    file copy views/xschem [file join $dir views xschem]
    if {$patch ne ""} {
        lassign [run_command patch -p1 --batch --forward -d $dir \
            -i [file normalize [file join $::xschem_cases $patch]]] status output
        if {$status} {
            error "$patch does not apply to views/xschem: $output"
        }
    }
    return [file normalize [file join $dir views xschem]]
}

# Netlist buffer_tb.sch of the views folder into the test folder: the netlist's path.
# xschem writes ~/.xschem on every start, so HOME is an empty folder of the test's
# own, which also keeps a user's xschemrc out of the run. The library path holds
# only the views folder and xschem's devices, so no other miller_opamp.sym is found.
proc xschem_netlist {name views {program xschem}} {
    if {[auto_execok $program] eq ""} {
        error "xschem is not installed ($program is not on PATH), so buffer_tb.sch can't be netlisted"
    }
    set dir [file normalize [file join $::test_build $name]]
    set home [file join $dir home]
    set out [file join $dir netlist]
    file delete -force $home $out
    file mkdir $home $out

    set library "set XSCHEM_LIBRARY_PATH $views:\${XSCHEM_SHAREDIR}/xschem_library/devices"
    lassign [run_command env HOME=$home $program -n -s -q -x -o $out --tcl $library \
        [file join $views buffer_tb.sch]] status output
    write_text [file join $dir xschem.log] $output
    if {$status} {
        error "xschem failed on buffer_tb.sch (exit $status): $output"
    }
    set netlist [file join $out buffer_tb.spice]
    if {![file isfile $netlist]} {
        error "xschem wrote no netlist into $out: $output"
    }
    return $netlist
}

# Ports of a subcircuit, in the order of its .subckt line
proc buffer_ports {path cell} {
    if {![regexp -line "^\\.subckt $cell\\s+(.+)\$" [honwick::read_file $path] -> ports]} {
        error "$path has no .subckt line of $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# The bench's lines by element, the op-amp's under opamp: {elements problems}.
# Every line must be a comment, .end, the op-amp or one of the bench sources.
proc buffer_read {path ports} {
    set elements [dict create]
    set problems {}
    set ended 0
    set number 0
    foreach line [split [honwick::read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {[regexp {^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING} $line -> instance symbol]} {
            lappend problems "xschem found no symbol $symbol for $instance"
            continue
        }
        if {$words eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {$ended} {
            lappend problems "line $number follows .end: $line"
            continue
        }
        if {$name eq ".end" && [llength $words] == 1} {
            set ended 1
            continue
        }

        if {[string match x* $name] && [llength $words] > 1 && [lindex $words end] eq "miller_opamp"} {
            set key opamp
        } elseif {[dict exists $::buffer_sources $name]} {
            set key $name
        } else {
            lappend problems "line $number not understood: $line"
            continue
        }
        if {[dict exists $elements $key]} {
            lappend problems "line $number repeats $key: $line"
            continue
        }
        dict set elements $key $words
    }

    if {!$ended} {
        lappend problems "the netlist has no .end"
    }
    if {![dict exists $elements opamp]} {
        lappend problems "no instance of miller_opamp"
    } else {
        set instance [dict get $elements opamp]
        set count [expr {[llength $instance] - 2}]
        if {$count != [llength $ports]} {
            lappend problems "[lindex $instance 0] has $count nets for the [llength $ports] ports of miller_opamp"
        }
    }
    dict for {name value} $::buffer_sources {
        if {![dict exists $elements $name]} {
            lappend problems "no line of $name"
            continue
        }
        set words [dict get $elements $name]
        if {[llength $words] < 4 || [lindex $words 2] ne "0" || [lindex $words 3] ne $value
                || [lrange $words 4 end] ni {{} m=1}} {
            lappend problems "$name reads '$words', not from a net to 0 at $value"
        }
    }
    return [list $elements $problems]
}

# Each port's net against the bench's wiring as a unity-gain buffer
proc buffer_port_problems {elements ports} {
    set output [lindex [dict get $elements cload] 1]
    set expected [dict create VDD [lindex [dict get $elements vsup] 1] VSS 0 \
        INP [lindex [dict get $elements vin] 1] INN $output OUT $output \
        IBIAS [lindex [dict get $elements ibias] 1]]
    set problems {}
    foreach port $ports net [lrange [dict get $elements opamp] 1 end-1] {
        if {![dict exists $expected $port]} {
            lappend problems "port $port is no port of the bench"
        } elseif {$net ne [dict get $expected $port]} {
            lappend problems "port $port on net $net, not [dict get $expected $port]"
        }
    }
    foreach port [dict keys $expected] {
        if {$port ni $ports} {
            lappend problems "miller_opamp has no port $port"
        }
    }
    return $problems
}

# The output's DC level at tt against the input's, from ngspice in a folder of the test
proc buffer_dc_problems {name netlist elements} {
    set output [lindex [dict get $elements cload] 1]
    set input [lindex [dict get $elements vin] 3]
    set lines [list "Unity-gain buffer from xschem's netlist of buffer_tb.sch" {*}[kit_header] \
        ".include miller_opamp.spice"]
    foreach line [split [honwick::read_file $netlist] \n] {
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend lines $line
        }
    }
    lappend lines .control op "let vout = v($output)" {echo "vout = $&vout"} .endc .end

    set dir [file join $::test_build $name ngspice]
    set ::env(OMP_NUM_THREADS) 1
    lassign [run_deck $dir [join $lines \n] \
        [dict create miller_opamp.spice [honwick::read_file $::buffer_opamp]]] status log
    write_text [file join $dir ngspice.log] $log
    if {$status || ![regexp -line {^vout = (\S+)$} $log -> vout] || ![string is double -strict $vout]} {
        return [list "ngspice gave no DC output, see [file join $dir ngspice.log]"]
    }
    if {abs($vout - $input) > $::buffer_tolerance} {
        return [list [format "output at %.2f V, not within %g mV of the input's %g V" \
            $vout [expr {$::buffer_tolerance * 1e3}] $input]]
    }
    return {}
}

# Problems of a bench netlist: its lines, the op-amp's ports, then its DC output
# once the lines are good. Empty for a good buffer.
proc buffer_problems {name netlist} {
    set ports [buffer_ports $::buffer_opamp miller_opamp]
    lassign [buffer_read $netlist $ports] elements problems
    if {$problems ne {}} {
        return $problems
    }
    concat [buffer_port_problems $elements $ports] [buffer_dc_problems $name $netlist $elements]
}

proc xschem_problems {name {patch ""}} {
    set views [xschem_views $name $patch]
    buffer_problems $name [xschem_netlist $name $views]
}

proc case_problems {name} {
    test_build $name
    buffer_problems $name [file join $::xschem_cases $name.spice]
}

# Netlisting
test xschem-1 "the testbench netlists to the op-amp's instance and the four bench sources" -body {
    set netlist [xschem_netlist netlist [xschem_views netlist]]
    lassign [buffer_read $netlist [buffer_ports $buffer_opamp miller_opamp]] elements problems
    list [dict get $elements opamp] $problems
} -result {{xdut vdd 0 inp out out ibias miller_opamp} {}}

test xschem-2 "the buffer's ports follow the .subckt's order and its output sits within 5 mV of 0.4 V" -body {
    xschem_problems good
} -result {}

test xschem-3 "the symbol with INP and INN swapped puts each on the other's net and rails the output" -body {
    xschem_problems swap_inputs swap_inputs.patch
} -result {{port INP on net out, not inp} {port INN on net inp, not out} {output at 1.20 V, not within 5 mV of the input's 0.4 V}}

test xschem-4 "a missing symbol file fails" -body {
    set views [xschem_views no_symbol]
    file delete [file join $views miller_opamp.sym]
    buffer_problems no_symbol [xschem_netlist no_symbol $views]
} -result {{xschem found no symbol miller_opamp for xdut} {no instance of miller_opamp}}

test xschem-5 "without xschem on PATH the netlisting fails and says so" -body {
    catch {xschem_netlist no_xschem [xschem_views no_xschem] no_such_xschem} message
    set message
} -result {xschem is not installed (no_such_xschem is not on PATH), so buffer_tb.sch can't be netlisted}

# Garbled netlists
test xschem-6 "a netlist without the op-amp's line fails" -body {
    case_problems no_instance
} -result {{no instance of miller_opamp}}

test xschem-7 "an op-amp line short of two nets fails" -body {
    case_problems short_instance
} -result {{xdut has 4 nets for the 6 ports of miller_opamp}}

test xschem-8 "a netlist cut short in a line, without .end, fails" -body {
    case_problems cut_short
} -result {{the netlist has no .end} {cload reads 'cload out', not from a net to 0 at 2p}}

test xschem-9 "a line that is no part of the bench fails" -body {
    case_problems stray_line
} -result {{line 7 not understood: rleak out inp 1k}}

# Port order from the .subckt line
test xschem-10 "the ports are taken in the order of the .subckt line" -body {
    set netlist [file join $xschem_cases good.spice]
    set ports [buffer_ports [file join $xschem_cases supplies_swapped.spice] miller_opamp]
    lassign [buffer_read $netlist $ports] elements problems
    list $ports $problems [buffer_port_problems $elements $ports]
} -result {{VSS VDD INP INN OUT IBIAS} {} {{port VSS on net vdd, not 0} {port VDD on net 0, not vdd}}}

test xschem-11 "an op-amp netlist without its .subckt line fails" -body {
    catch {buffer_ports [file join $xschem_cases good.spice] miller_opamp} message
    set message
} -result {tests/cases/xschem/good.spice has no .subckt line of miller_opamp}

test xschem-12 "a bench that ngspice can't run fails the DC check" -body {
    test_build dc_fails
    set netlist [file join $xschem_cases short_instance.spice]
    lassign [buffer_read $netlist [buffer_ports $buffer_opamp miller_opamp]] elements
    set problems [buffer_dc_problems dc_fails $netlist $elements]
    list [llength $problems] [string match "ngspice gave no DC output, see *" [lindex $problems 0]]
} -result {1 1}
