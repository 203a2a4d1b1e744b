# The sizing procedure: the report's own figures, the tables, and the budgets.

source [file join [file dirname [info script]] common.tcl]
source sizing/opamp.tcl

test sizing-report-1 "the report's GB of 50 MHz and Cc of 0.5 pF give its 157 uS for gm2" -body {
    format %.0f [expr {[sizing::gm_input 50e6 0.5e-12] * 1e6}]
} -result 157

test sizing-report-2 "equation 11: gm6 = 2.2 (CL/Cc) gm1" -body {
    format %.1f [expr {[sizing::gm_driver 157e-6 2e-12 0.5e-12] * 1e6}]
} -result 1381.6

# Finding 11: I5 = 9 uA, Cc = 0.55 pF, I7 = 55 uA, CL = 2 pF
test sizing-slew-1 "both edges slew at I5/Cc when M7 can charge CL and Cc faster" -body {
    list [format %.1f [expr {[sizing::slew_fall 9e-6 0.55e-12] * 1e-6}]] \
         [format %.1f [expr {[sizing::slew_rise 9e-6 55e-6 0.55e-12 2e-12] * 1e-6}]]
} -result {16.4 16.4}

test sizing-slew-2 "the rising edge follows I7/(CL + Cc) when that is the smaller" -body {
    format %.2f [expr {[sizing::slew_rise 9e-6 20e-6 0.55e-12 2e-12] * 1e-6}]
} -result 7.84

test sizing-triode-1 "finding 9's M8: (W/L)10 (gm6/gm10) Cc/(Cc + CL)" -body {
    format %.3f [sizing::w_over_l_triode 5.0 400e-6 100e-6 0.5e-12 2e-12]
} -result 4.000

set design [sizing::design $sizing::choices]
set typical [sizing::evaluate $design tt_27_1v20]

# M8 is drawn in whole 2 um fingers, which moves Rz by up to half a finger
test sizing-rz-1 "at the design point Rz gm6 = 1 + CL/Cc, within 5 %" -body {
    set target [expr {1 + 2e-12 / [dict get $design cc]}]
    expr {abs([dict get $typical rz_gm6] / $target - 1) < 0.05}
} -result 1

# M6 at its design bias in ngspice, against the tables
test sizing-gm-1 "M6's gm from the tables is within 5 % of an ngspice operating point" -body {
    set w [dict get $design M6 w]
    set l [dict get $design M6 l]
    set vgs [dict get $typical vgs6]
    set table_gm [dict get [sizing::operate nmos tt 27 $l $w 0.4 0 [dict get $design M6 i]] gm]
    set lines [list "* M6 at its design bias, one instance a finger" {*}[kit_header] \
        "vg g 0 $vgs" "vd d 0 0.4"]
    set count [expr {round($w / $sizing::finger)}]
    set sum {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines [format "xm%d d g 0 0 sg13_lv_nmos w=%gu l=%gu" $k $sizing::finger $l]
        lappend sum "@n.xm$k.nsg13_lv_nmos\[gm\]"
    }
    lappend lines ".control" "op" "let gm_total = [join $sum { + }]" "print gm_total" ".endc" ".end"
    lassign [run_deck [file normalize [file join $::test_build sizing_gm]] [join $lines \n]] status output
    if {$status || ![regexp {gm_total = (\S+)} $output -> ngspice_gm]} {
        error "ngspice gave no gm: $output"
    }
    list [expr {$table_gm > 100e-6}] [expr {abs($table_gm / $ngspice_gm - 1) < 0.05}]
} -result {1 1}

# Budgets: the least or greatest value wins, whatever the order
test sizing-budget-1 "a minimum budget picks the least value, in either order" -body {
    list [sizing::budget {a 0.151 b 0.149} min 0.15] [sizing::budget {b 0.149 a 0.151} min 0.15]
} -match glob -result {{0 b 0.149 -0.00*} {0 b 0.149 -0.00*}}

test sizing-budget-2 "a maximum budget picks the greatest value, in either order" -body {
    list [sizing::budget {a 149e-6 b 151e-6} max 150e-6] [sizing::budget {b 151e-6 a 149e-6} max 150e-6]
} -match glob -result {{0 b 151e-6 -1.0*e-6} {0 b 151e-6 -1.0*e-6}}

test sizing-budget-3 "just past the tail headroom fails and just inside passes" -body {
    list [lindex [sizing::budget {x 0.1499} min 0.15] 0] [lindex [sizing::budget {x 0.1501} min 0.15] 0]
} -result {0 1}

test sizing-budget-4 "just past the supply current fails and just inside passes" -body {
    list [lindex [sizing::budget {x 150.1e-6} max 150e-6] 0] [lindex [sizing::budget {x 149.9e-6} max 150e-6] 0]
} -result {0 1}

test sizing-budget-5 "a budget with no value fails" -body {
    catch {sizing::budget {} min 1.0} message
    set message
} -result {no values to judge}

test sizing-budget-6 "a budget with a word for a value fails" -body {
    catch {sizing::budget {a 0.2 b high} min 0.15} message
    set message
} -result {the value at b is no number: 'high'}

test sizing-budget-7 "the hand design's budgets cover every row of the plan's table" -body {
    lmap row [sizing::budgets [sizing::evaluate_all $design]] {lindex $row 0}
} -result {{tail headroom, V} {M8 bias stack, V} {supply current, uA} {supply current against 100 uA, uA} {gm1 over 2 pi 28 MHz Cc} {mirror pole over UGF} {DC gain, dB} {DC gain at tt, dB} {gain at the yield corners, dB} {UGF at the yield corners, MHz} {PM at the yield corners, deg} {PM, deg} {slower slew rate, V/us} {offset at 3 sigma, mV}}

# Tables
proc table_error {path} {
    catch {sizing::load_table $path} message
    return $message
}

test sizing-table-1 "a missing table fails" -body {
    table_error tests/cases/sizing/no_such.tbl
} -result {there is no file tests/cases/sizing/no_such.tbl}

test sizing-table-2 "a line cut short fails" -body {
    table_error tests/cases/sizing/short_line.tbl
} -result {tests/cases/sizing/short_line.tbl: unreadable line '1 0.4 0 0.500 9.676178e-06 7.671971e+00'}

test sizing-table-3 "a word where a number belongs fails" -body {
    table_error tests/cases/sizing/word.tbl
} -result {tests/cases/sizing/word.tbl: unreadable value 'seven'}

test sizing-table-4 "a table with other columns fails" -body {
    string match "*is not a device table*" [table_error tests/cases/sizing/other_header.tbl]
} -result 1

test sizing-table-5 "a bias outside the swept range fails rather than extrapolating" -body {
    catch {sizing::lookup [sizing::table nmos tt 27] gm_w 1 1.5 0 0.5} message
    set message
} -result {vds = 1.5 is outside the table's 0 to 1}

test sizing-table-6 "a length off the swept grid fails" -body {
    catch {sizing::lookup [sizing::table nmos tt 27] gm_w 0.7 0.4 0 0.5} message
    set message
} -result {l = 0.7 is not one of the table's lengths 0.13 0.25 0.5 1 2 4}

test sizing-table-7 "between grid points the lookup is linear" -body {
    set table [sizing::table nmos tt 27]
    set low [sizing::lookup $table id_w 1 0.4 0 0.50]
    set high [sizing::lookup $table id_w 1 0.4 0 0.51]
    set middle [sizing::lookup $table id_w 1 0.4 0 0.505]
    expr {abs($middle - ($low + $high) / 2) < 1e-12}
} -result 1

test sizing-grid-1 "the tables take their grid from the sweep deck" -body {
    dict get [sizing::sweep_grid sizing/sweep.sp] finger
} -result 2

test sizing-grid-2 "a deck with two finger widths and no sweep loops fails" -body {
    catch {sizing::sweep_grid tests/cases/sizing/no_grid.sp} message
    set message
} -result {tests/cases/sizing/no_grid.sp: no nmos devices of one finger width}
