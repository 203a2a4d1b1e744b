# The switch primitive: its parameters, netlist and layout, its bench, and the
# hand calculation of its on-resistance.

source [file join [file dirname [info script]] common.tcl]
source sizing/table.tcl

# Parameters

set switch_cases {
    type    {{q "type = 'q' is not one of n, p, tg"}  {n ok}  {p ok}  {tg ok}}
    w       {{0.295 "w = 0.295 um is below its limit of 0.3 um"}  {0.3 ok}
             {20.005 "w = 20.005 um is above its limit of 20.0 um"}  {20.0 ok}
             {1.003 "w = 1.003 um is off the 0.005 um grid"}  {wide "w must be a length in um, not 'wide'"}}
    l       {{0.125 "l = 0.125 um is below its limit of 0.13 um"}  {0.13 ok}
             {10.005 "l = 10.005 um is above its limit of 10.0 um"}  {10.0 ok}
             {0.1301 "l = 0.1301 um is off the 0.005 um grid"}}
    fingers {{0 "fingers = 0 is below its limit of 1"}  {1 ok}
             {17 "fingers = 17 is above its limit of 16"}  {16 ok {type tg}}
             {1.5 "fingers must be a whole number, not '1.5'"}}
    tap     {{0.295 "tap = 0.295 um is below its limit of 0.3 um"}  {0.3 ok {type tg}}
             {2.005 "tap = 2.005 um is above its limit of 2.0 um"}  {2.0 ok}}
    gate    {{G "unknown parameter gate"}}
}

set serial 0
foreach {param values} $switch_cases {
    foreach case $values {
        lassign $case value expected others
        set cell [format "switch_case%03d" [incr serial]]
        if {$expected eq "ok"} {
            test switch-params-$param-$serial "switch $param = $value is inside its limits" -body {
                test_build $cell
                set result [honwick::mos_switch $cell [dict create $param $value {*}$others]]
                list [written $cell] [llength [dict get $result bbox]]
            } -result {2 4}
        } else {
            test switch-params-$param-$serial "switch $param = '$value' is refused and nothing is written" -body {
                set message [build_error mos_switch $cell [dict create $param $value {*}$others]]
                list [string match "*$expected*" $message] [written $cell] $message
            } -match glob -result [list 1 0 *]
        }
    }
}

# Netlist and ports

# The subcircuit's line, the pins in order, and each device as
# {kind drain gate source body}, kind M for a finger and D for a dummy
proc switch_summary {cell params} {
    test_build $cell
    set result [honwick::mos_switch $cell $params]
    set path [file join $honwick::build_dir spice $cell.spice]
    set text [honwick::read_file $path]
    set devices {}
    foreach device [netlist_devices $path] {
        lassign $device name nodes
        lappend devices [concat [string index $name 0] $nodes]
    }
    list [lindex [regexp -inline -line {^\.subckt .*$} $text] 0] [dict keys [dict get $result pins]] \
        $devices [regexp -- {\sm=} $text]
}

test switch-netlist-1 "an nmos switch of three fingers alternates A and B, its dummies on BN" -body {
    switch_summary switch_net1 {type n fingers 3}
} -result {{.subckt switch_net1 A B G BN} {A B G BN} {{M A G B BN} {M B G A BN} {M A G B BN} {D A BN A BN} {D B BN B BN}} 0}

test switch-netlist-2 "a pmos switch of two fingers ends in A at both ends, its dummies on BP" -body {
    switch_summary switch_net2 {type p fingers 2}
} -result {{.subckt switch_net2 A B G BP} {A B G BP} {{M A G B BP} {M B G A BP} {D A BP A BP} {D A BP A BP}} 0}

test switch-netlist-3 "a transmission gate: the nmos on GN and BN, the pmos on GP and BP" -body {
    switch_summary switch_net3 {type tg fingers 1}
} -result {{.subckt switch_net3 A B GN GP BN BP} {A B GN GP BN BP} {{M A GN B BN} {D A BN A BN} {D B BN B BN} {M A GP B BP} {D A BP A BP} {D B BP B BP}} 0}

# Layout

proc switch_islands {cell params} {
    test_build $cell
    honwick::mos_switch $cell $params
    lassign [run_command $::env(PYTHON_EXE) tests/islands.py [write_gds $cell] $cell] status output
    list $status [split [string trim $output] \n]
}

test switch-layout-1 "an nmos switch of three fingers: its ring and one row with both dummies" -body {
    switch_islands switch_island1 {type n w 1.0 fingers 3}
} -result {0 {ring {row 5}}}

test switch-layout-2 "a transmission gate: two rings, each around one row with both dummies" -body {
    switch_islands switch_island2 {type tg w 0.4 fingers 1}
} -result {0 {ring {row 3} ring {row 3}}}

proc switch_structure {path cell} {
    lassign [run_command $::env(PYTHON_EXE) rules/structure.py $path $cell] status output
    set lines {}
    foreach line [split $output \n] {
        if {[string match "FAIL *" $line] || [string match "PASS *" $line]} {
            lappend lines [regsub -all {\(-?[0-9.]+, -?[0-9.]+\)} $line (x,y)]
        }
    }
    return [list $status [lsort -unique $lines]]
}

# Its p+ tap comes out of the GDS with a bent piece first, whose box centre
# lies off the tap
test switch-layout-3 "the structure check passes a one-finger nmos switch" -body {
    test_build switch_structure1
    honwick::mos_switch switch_structure1 {type n w 0.4 l 0.13 fingers 1}
    switch_structure [write_gds switch_structure1] switch_structure1
} -result {0 {{PASS switch_structure1: 3 devices in 1 rows, 1 closed rings}}}

test switch-layout-4 "the structure check passes a transmission gate's two rings" -body {
    test_build switch_structure2
    honwick::mos_switch switch_structure2 {type tg w 1.0 l 0.13 fingers 3}
    switch_structure [write_gds switch_structure2] switch_structure2
} -result {0 {{PASS switch_structure2: 10 devices in 2 rows, 2 closed rings}}}

test switch-layout-5 "a 5 nm cut through a transmission gate's p+ ring fails the nmos row" -body {
    test_build switch_structure3
    set result [honwick::mos_switch switch_structure3 {type tg w 1.0 l 0.13 fingers 1}]
    lassign [lmap value [dict get $result pins BN box] {honwick::nm $value}] x0 y0 x1 y1
    set x [honwick::snap [expr {($x0 + $x1) / 2}]]
    load switch_structure3 -silent
    box values {*}[honwick::box_um [list $x $y0 [expr {$x + 5}] $y1]]
    erase
    honwick::save_cell switch_structure3
    switch_structure [write_gds switch_structure3] switch_structure3
} -result {1 {{FAIL switch_structure3: the device at (x,y) is not enclosed by a closed guard ring}}}

# The bench

set switch_cells {
    switch_n_small switch_n_medium switch_n_large switch_p_small switch_p_medium switch_p_large
    switch_tg_small switch_tg_medium switch_tg_large
}

# A switch with the given lines beside its core, whose A is the inner node A_in
proc switch_plant {cell lines} {
    wrapped_cell $cell $lines {A A_in}
}

proc run_switch_bench {name plants} {
    set netlists [planted_netlists $::switch_cells $plants switch_plant]
    run_bench $name benches/switch.sp $netlists {((?:ron|inj)_\w+)}
}

# One cell's figures: each level's on-resistance, the worst, and the step
proc switch_figures {figures cell} {
    lmap name [list ron_0v2_kohm_$cell ron_0v3_kohm_$cell ron_0v4_kohm_$cell ron_kohm_$cell inj_mv_$cell] {
        expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}
    }
}

# Whether the worst figure is the largest level, and at which level
proc worst_level {figures cell} {
    lassign [switch_figures $figures $cell] at_0v2 at_0v3 at_0v4 worst
    set levels [list $at_0v2 $at_0v3 $at_0v4]
    list [expr {$worst == [tcl::mathfunc::max {*}$levels]}] [lsearch -exact $levels $worst]
}

lassign [run_switch_bench clean {}] clean_status clean_figures

test switch-bench-1 "every cell prints positive figures, and its worst is its largest level" -body {
    set wrong {}
    foreach cell $switch_cells {
        foreach value [lrange [switch_figures $clean_figures $cell] 0 3] {
            if {![string is double -strict $value] || $value <= 0} {
                lappend wrong $cell
            }
        }
        if {[lindex [worst_level $clean_figures $cell] 0] != 1} {
            lappend wrong $cell
        }
    }
    list $clean_status [lsort -unique $wrong]
} -result {0 {}}

test switch-bench-2 "an nmos switch is worst at 0.4 V" -body {
    worst_level $clean_figures switch_n_medium
} -result {1 2}

# The switch itself sits up to 0.2 mV lower with the plant, and reads 2 Ohm less at 0.4 V
test switch-bench-3 "1 kOhm in series with A adds 1 kOhm at every level" -body {
    lassign [run_switch_bench series {switch_n_medium {"rplant A A_in 1k"}}] status figures
    set clean [switch_figures $clean_figures switch_n_medium]
    set planted [switch_figures $figures switch_n_medium]
    lmap a [lrange $clean 0 2] b [lrange $planted 0 2] {format %.2f [expr {$b - $a}]}
} -result {1.00 1.00 1.00}

# 100 Ohm plus 8 kOhm falling to zero at 0.5 V in series, read at A
test switch-bench-4 "a resistance falling with the level makes 0.2 V the worst" -body {
    set plant {bplant A A_in i = v(A, A_in) / (100 + 8k * (0.5 - v(A)) / 0.3)}
    lassign [run_switch_bench falling [dict create switch_n_medium [list $plant]]] status figures
    worst_level $figures switch_n_medium
} -result {1 0}

test switch-bench-5 "a resistance peaking at 0.3 V makes 0.3 V the worst" -body {
    set plant {bplant A A_in i = v(A, A_in) / (100 + 10k * exp(-(v(A) - 0.3) * (v(A) - 0.3) / 0.0025))}
    lassign [run_switch_bench peaking [dict create switch_tg_large [list $plant]]] status figures
    worst_level $figures switch_tg_large
} -result {1 1}

# B's own junction and overlap capacitance, about 5 fF, shares the charge
test switch-bench-6 "1 fC drawn from the hold capacitor after turn-off moves the step by -9.5 mV" -body {
    lassign [run_switch_bench charge {switch_n_small {"iplant B 0 pulse(0 1u 6n 10p 10p 990p)"}}] status figures
    set clean [lindex [switch_figures $clean_figures switch_n_small] 4]
    set planted [lindex [switch_figures $figures switch_n_small] 4]
    format %.1f [expr {$planted - $clean}]
} -result -9.5

test switch-bench-7 "a missing cell gives no figure at all" -body {
    set netlists [planted_netlists $switch_cells {} switch_plant]
    regsub {\.subckt switch_p_medium .*?\.ends switch_p_medium\n} $netlists "" netlists
    lassign [run_bench missing benches/switch.sp $netlists {((?:ron|inj)_\w+)}] status figures
    list [expr {$status != 0}] [dict size $figures]
} -result {1 0}

test switch-bench-8 "a garbled device line gives no figure at all" -body {
    set netlists [planted_netlists $switch_cells {} switch_plant]
    regsub {(XMN_1 A GN B BN sg13_lv_nmos) w=1.000u} $netlists {\1 w=wide} netlists
    lassign [run_bench garbled benches/switch.sp $netlists {((?:ron|inj)_\w+)}] status figures
    list [expr {$status != 0}] [dict size $figures]
} -result {1 0}

# Hand calculation
#
# In triode at Vds -> 0 the switch is a conductance gds = W gds_w. The kit's
# table at tt and 27 C gives gds_w a um at L = 0.13 um, Vds = 0, Vgs = 1.2 -
# 0.3 V and Vsb = 0.3 V (between its 0.2 and 0.4 V sweeps). switch_n_medium
# is one finger of 1.0 um, so R = 1 / (1.0 um x gds_w).

# The committed table where the tree holds one, else the one that make tables built
proc tt_table {} {
    foreach path {sizing/tables/nmos_tt_27.tbl.gz build/sizing/nmos_tt_27.tbl} {
        if {[file isfile $path]} {
            return $path
        }
    }
    error "there is no nmos table at tt, 27 C in sizing/tables or build/sizing"
}

proc hand_ron_kohm {} {
    set table [sizing::load_table [tt_table]]
    set gds_w [sizing::lookup $table gds_w 0.13 0 0.3 0.9]
    return [expr {1.0 / (1.0 * $gds_w) / 1e3}]
}

# A factor of two from the hand figure lies far outside 25 %
proc hand_agrees {bench hand} {
    expr {abs($bench / $hand - 1) <= 0.25}
}

test switch-hand-1 "switch_n_medium at tt and 0.3 V agrees with 1 / gds within 25 %" -body {
    set hand [hand_ron_kohm]
    set bench [lindex [switch_figures $clean_figures switch_n_medium] 1]
    list [format %.2f $hand] [format %.2f $bench] [hand_agrees $bench $hand]
} -result {1.29 1.41 1}

test switch-hand-2 "a switch of twice the resistance fails the hand check" -body {
    set hand [hand_ron_kohm]
    set plant [format "rplant A A_in %.1f" [expr {$hand * 1e3}]]
    lassign [run_switch_bench doubled [dict create switch_n_medium [list $plant]]] status figures
    hand_agrees [lindex [switch_figures $figures switch_n_medium] 1] $hand
} -result 0

test switch-hand-3 "the check's bounds: 25 % off agrees, 26 % either way does not" -body {
    list [hand_agrees 1.25 1.0] [hand_agrees 0.75 1.0] [hand_agrees 1.26 1.0] [hand_agrees 0.74 1.0]
} -result {1 1 0 0}

test switch-hand-4 "a missing table fails" -body {
    catch {sizing::load_table build/sizing/no_such.tbl} message
    set message
} -result "there is no file build/sizing/no_such.tbl"
