# The capacitor-array bench against capacitance planted beside a group.

source [file join [file dirname [info script]] common.tcl]

set caparray_cells {caparray_small caparray_medium caparray_large}

# The generated netlists, each cell named in plants wrapped with an ideal
# capacitor of the given farads between the named top plate and BOT
proc caparray_netlists {plants} {
    set text ""
    foreach cell $::caparray_cells {
        set netlist [honwick::read_file [file join build spice $cell.spice]]
        if {[dict exists $plants $cell]} {
            set ports [lindex [regexp -inline -line "^\\.subckt $cell (.*)\$" $netlist] 1]
            regsub -line "^\\.subckt $cell " $netlist ".subckt ${cell}_core " netlist
            regsub -line "^\\.ends $cell\$" $netlist ".ends ${cell}_core" netlist
            append netlist ".subckt $cell $ports\nxcore $ports ${cell}_core\n"
            foreach {top farads} [dict get $plants $cell] {
                append netlist "cplant_$top $top BOT $farads\n"
            }
            append netlist ".ends $cell\n"
        }
        append text $netlist
    }
    return $text
}

proc kit_header {} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    return [list ".lib $kit/cornerCAP.lib cap_typ" ".temp 27" ".param vdd=1.2"]
}

# Run a deck in a fresh folder, beside the given files: {status output}
proc run_ngspice {dir deck {files {}}} {
    file delete -force $dir
    file mkdir $dir
    write_text $dir/run.sp $deck
    dict for {name text} $files {
        write_text [file join $dir $name] $text
    }
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir/.spiceinit
    set here [pwd]
    cd $dir
    set ::env(PDK) ihp-sg13g2
    set result [run_command ngspice -b run.sp]
    cd $here
    return $result
}

# One 6 um unit's capacitance at tt, 27 C, from its AC current
proc unit_farads {} {
    set deck [join [concat [list "* one cap_cmim unit"] [kit_header] [list \
        "vb b 0 dc 0.6 ac 1" "vt t 0 0" "xc t b cap_cmim w=6u l=6u" \
        ".control" "ac lin 1 1meg 1meg" "let c = abs(imag(i(vt))) / (2 * pi * 1e6)" \
        "print c" ".endc" ".end"]] \n]
    lassign [run_ngspice [file normalize [file join $::test_build unit_farads]] $deck] status output
    if {$status || ![regexp {c = (\S+)} $output -> value]} {
        error "the unit capacitance run failed: $output"
    }
    return $value
}

# Run benches/caparray.sp at tt on the given netlists; {status figures}
proc run_caparray_bench {name netlists} {
    set dir [file normalize [file join $::test_build bench_$name]]
    set lines [split [honwick::read_file benches/caparray.sp] \n]
    set deck [join [concat [list [lindex $lines 0]] [kit_header] [list ".include cells.spice"] \
        [lrange $lines 1 end]] \n]
    lassign [run_ngspice $dir $deck [dict create cells.spice $netlists]] status output
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line {^ratio_err_pct_(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return [list $status $figures]
}

proc caparray_figures {figures} {
    set out {}
    foreach cell $::caparray_cells {
        if {![dict exists $figures $cell]} {
            lappend out $cell none
        } elseif {![string is double -strict [dict get $figures $cell]]} {
            lappend out $cell text
        } else {
            lappend out $cell [format %.3f [dict get $figures $cell]]
        }
    }
    return $out
}

set unit_c [unit_farads]

test bench_caparray-1 "with nothing planted every group keeps its ratio" -body {
    lassign [run_caparray_bench clean [caparray_netlists {}]] status figures
    list $status [caparray_figures $figures]
} -result {0 {caparray_small 0.000 caparray_medium 0.000 caparray_large 0.000}}

# The large array's groups hold 2, 2, 4 and 8 units
test bench_caparray-2 "+0.3 % on T3 and -0.6 % on T4: the worst is 0.6 %" -body {
    set plants [list caparray_large [list T3 [expr {0.003 * 4 * $unit_c}] T4 [expr {-0.006 * 8 * $unit_c}]]]
    lassign [run_caparray_bench order_a [caparray_netlists $plants]] status figures
    lrange [caparray_figures $figures] 4 5
} -result {caparray_large 0.600}

test bench_caparray-3 "-0.6 % on T3 and +0.3 % on T4: the worst is 0.6 % again" -body {
    set plants [list caparray_large [list T3 [expr {-0.006 * 4 * $unit_c}] T4 [expr {0.003 * 8 * $unit_c}]]]
    lassign [run_caparray_bench order_b [caparray_netlists $plants]] status figures
    lrange [caparray_figures $figures] 4 5
} -result {caparray_large 0.600}

test bench_caparray-4 "0.51 % on the medium array's T2, just past the limit, reads as 0.51 %" -body {
    set plants [list caparray_medium [list T2 [expr {0.0051 * 2 * $unit_c}]]]
    lassign [run_caparray_bench past [caparray_netlists $plants]] status figures
    list $status [caparray_figures $figures]
} -result {0 {caparray_small 0.000 caparray_medium 0.510 caparray_large 0.000}}

test bench_caparray-5 "0.49 % on the small array's T2, just inside the limit, reads as 0.49 %" -body {
    set plants [list caparray_small [list T2 [expr {0.0049 * 2 * $unit_c}]]]
    lassign [run_caparray_bench inside [caparray_netlists $plants]] status figures
    lrange [caparray_figures $figures] 0 1
} -result {caparray_small 0.490}

test bench_caparray-6 "a missing cell gives no figure at all" -body {
    set netlists [caparray_netlists {}]
    regsub {\.subckt caparray_medium .*?\.ends caparray_medium\n} $netlists "" netlists
    lassign [run_caparray_bench missing $netlists] status figures
    dict size $figures
} -result 0
