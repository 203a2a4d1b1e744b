# The pair bench against offsets planted in series with one gate.

source [file join [file dirname [info script]] common.tcl]

set pair_cells {pair_n_small pair_n_medium pair_n_large pair_p_small pair_p_medium pair_p_large}

# The generated netlists, each cell named in plants wrapped with a source of
# the given volts in series with the named gate.
proc planted_netlists {plants} {
    set text ""
    foreach cell $::pair_cells {
        set netlist [honwick::read_file [file join build spice $cell.spice]]
        if {[dict exists $plants $cell]} {
            lassign [dict get $plants $cell] gate volts
            regsub -line "^\\.subckt $cell " $netlist ".subckt ${cell}_core " netlist
            regsub -line "^\\.ends $cell\$" $netlist ".ends ${cell}_core" netlist
            set ports [expr {[string match pair_n* $cell] ? "D1 D2 G1 G2 S B" : "D1 D2 G1 G2 S"}]
            set inner [string map [list $gate ${gate}_inner] $ports]
            append netlist ".subckt $cell $ports\nvplant $gate ${gate}_inner dc $volts\nxcore $inner ${cell}_core\n.ends $cell\n"
        }
        append text $netlist
    }
    return $text
}

# Run benches/pair.sp at tt on the given netlists; {status figures}
proc run_pair_bench {name netlists} {
    set dir [file normalize [file join $::test_build bench_$name]]
    file delete -force $dir
    file mkdir $dir
    write_text $dir/cells.spice $netlists
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir/.spiceinit
    set lines [split [honwick::read_file benches/pair.sp] \n]
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set deck [join [list [lindex $lines 0] ".lib $kit/cornerMOSlv.lib mos_tt" ".temp 27" \
        ".param vdd=1.2" ".include cells.spice" {*}[lrange $lines 1 end]] \n]
    write_text $dir/run.sp $deck
    set here [pwd]
    cd $dir
    set ::env(PDK) ihp-sg13g2
    lassign [run_command ngspice -b run.sp] status output
    cd $here
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line {^(vos_uv_\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return [list $status $figures]
}

# Each cell's figure rounded to 0.1 uV, or its text where it is no number
proc figures_of {figures} {
    set out {}
    foreach cell $::pair_cells {
        set key vos_uv_$cell
        if {![dict exists $figures $key]} {
            lappend out $cell none
        } elseif {![string is double -strict [dict get $figures $key]]} {
            lappend out $cell text
        } else {
            lappend out $cell [format %.1f [dict get $figures $key]]
        }
    }
    return $out
}

test bench_pair-1 "with nothing planted every pair balances within 0.1 uV" -body {
    lassign [run_pair_bench clean [planted_netlists {}]] status figures
    list $status [figures_of $figures]
} -result {0 {pair_n_small 0.0 pair_n_medium 0.0 pair_n_large 0.0 pair_p_small 0.0 pair_p_medium 0.0 pair_p_large 0.0}}

test bench_pair-2 "251 uV on an nmos G1 and 99 uV on a pmos G2 land on their own cells" -body {
    lassign [run_pair_bench plant_a [planted_netlists {pair_n_small {G1 251u} pair_p_large {G2 99u}}]] status figures
    list $status [figures_of $figures]
} -result {0 {pair_n_small 251.0 pair_n_medium 0.0 pair_n_large 0.0 pair_p_small 0.0 pair_p_medium 0.0 pair_p_large 99.0}}

test bench_pair-3 "the same offsets the other way round" -body {
    lassign [run_pair_bench plant_b [planted_netlists {pair_n_small {G2 99u} pair_p_large {G1 251u}}]] status figures
    list $status [figures_of $figures]
} -result {0 {pair_n_small 99.0 pair_n_medium 0.0 pair_n_large 0.0 pair_p_small 0.0 pair_p_medium 0.0 pair_p_large 251.0}}

test bench_pair-4 "a negative planted offset reads as its magnitude" -body {
    lassign [run_pair_bench plant_c [planted_netlists {pair_p_small {G1 -251u} pair_n_large {G2 -99u}}]] status figures
    list $status [figures_of $figures]
} -result {0 {pair_n_small 0.0 pair_n_medium 0.0 pair_n_large 99.0 pair_p_small 251.0 pair_p_medium 0.0 pair_p_large 0.0}}

test bench_pair-5 "an offset just inside the 2 mV sweep is read" -body {
    lassign [run_pair_bench plant_d [planted_netlists {pair_n_medium {G1 1.95m}}]] status figures
    lrange [figures_of $figures] 2 3
} -result {pair_n_medium 1950.0}

test bench_pair-6 "an offset just past the sweep gives no number for that cell" -body {
    lassign [run_pair_bench plant_e [planted_netlists {pair_n_medium {G1 2.05m}}]] status figures
    lindex [figures_of $figures] 3
} -match regexp -result {^(none|text)$}

test bench_pair-7 "a missing cell gives no figure at all" -body {
    set netlists [planted_netlists {}]
    regsub {\.subckt pair_p_medium .*?\.ends pair_p_medium\n} $netlists "" netlists
    lassign [run_pair_bench missing $netlists] status figures
    dict size $figures
} -result 0
