# The op-amp's sweep over a grid of sizes, on the files in tests/cases/sweep.

source [file join [file dirname [info script]] common.tcl]
source characterise/sweep.tcl

set sweep_cases tests/cases/sweep
set sweep_spec {
    corners {tt ss ff}
    rows {
        gain {min 60 figure ac.gain_db unit dB stretch false samples 0}
        idd {max 150 figure op.idd_ua unit uA stretch false samples 0}
        pm {min 55 figure ac.pm_deg unit deg stretch false samples 0 corners tt}
        offset {max 6 figure offset.vos_mv unit mV stretch false samples 40}
    }
}

# Each row's worst value and corner, and whether it lies inside its limit
proc worst_figures {name} {
    set figures {}
    dict for {row entry} [sweep::worst $::sweep_cases/$name $::sweep_spec {gain idd pm}] {
        lassign $entry value where margin unit
        lappend figures $row $value $where [expr {$margin < 0 ? "outside" : "inside"}]
    }
    return $figures
}

proc values_error {name {expected {}}} {
    catch {sweep::worst $::sweep_cases/$name $::sweep_spec $expected} message
    return $message
}

# The first line of the error in reading a configuration's rows
proc spec_rows_error {name} {
    catch {sweep::spec_rows $::sweep_cases/$name} message
    lindex [split $message \n] 0
}

# Exit status and output lines of the sweep run as a script
proc sweep_script {args} {
    lassign [run_command tclsh characterise/sweep.tcl {*}$args] status output
    set lines {}
    foreach line [split $output \n] {
        if {$line ne "child process exited abnormally"} {
            lappend lines $line
        }
    }
    list $status $lines
}

# Configuration rows
test spec_rows-1 "a configuration and its include give the corners and rows of both" -body {
    sweep::spec_rows $sweep_cases/config.toml
} -result {corners {tt ff} rows {gain {min 60 figure ac.gain_db unit dB stretch false samples 0} idd {max 150 figure op.idd_ua unit uA stretch false samples 0} pm {min 55 figure ac.pm_deg unit deg stretch true samples 0 corners tt}}}

test spec_rows-2 "an include of a missing file fails" -body {
    spec_rows_error include_missing.toml
} -result {no rows: spec_rows: [Errno 2] No such file or directory: 'tests/cases/sweep/none.toml'}

test spec_rows-3 "a row without a min or max, or with a min in text, fails" -body {
    list [spec_rows_error no_bound.toml] [spec_rows_error text_bound.toml]
} -result {{no rows: spec_rows: tests/cases/sweep/no_bound.toml: row gain has no numeric min or max} {no rows: spec_rows: tests/cases/sweep/text_bound.toml: row gain has no numeric min or max}}

test spec_rows-4 "a corner named twice fails" -body {
    spec_rows_error corner_twice.toml
} -result {no rows: spec_rows: tests/cases/sweep/corner_twice.toml: corner 'ff' is unnamed or named twice}

# Worst corners, ss just past the gain's limit and ff at 1.32 V past the current's
set worst_first {gain 59.99 ss outside idd 150.01 {ff vdd=1.32} outside pm 61.3 tt inside}

test sweep-1 "each row's worst is the least margin, coming first in the file" -body {
    worst_figures worst_first.csv
} -result $worst_first

test sweep-2 "the same values with each worst coming last give the same" -body {
    worst_figures worst_last.csv
} -result $worst_first

test sweep-3 "a min just under and a max just over their limits are missed" -body {
    sweep::report $sweep_spec [sweep::worst $sweep_cases/worst_first.csv $sweep_spec {}]
} -result [list {*}{
    {  gain            59.99 dB   at ss                       margin     -0.01  missed (at least 60)}
    {  idd            150.01 uA   at ff vdd=1.32              margin     -0.01  missed (at most 150)}
    {  pm               61.3 deg  at tt                       margin       6.3  met (at least 55)}
}]

test sweep-4 "a min just over and a max just under their limits are met" -body {
    sweep::report $sweep_spec [sweep::worst $sweep_cases/inside.csv $sweep_spec {}]
} -result [list {*}{
    {  gain            60.01 dB   at ss                       margin      0.01  met (at least 60)}
    {  idd            149.99 uA   at ff vdd=1.32              margin      0.01  met (at most 150)}
    {  pm              55.01 deg  at tt                       margin      0.01  met (at least 55)}
}]

# Values that can't be judged
test sweep-5 "a missing values.csv fails" -body {
    values_error none.csv
} -result {there is no file tests/cases/sweep/none.csv}

test sweep-6 "a value of 6O.1 fails" -body {
    values_error garbled.csv
} -result {tests/cases/sweep/garbled.csv line 3: gain '6O.1' at tt is no number}

test sweep-7 "a value of nan fails" -body {
    values_error nan.csv
} -result {tests/cases/sweep/nan.csv line 3: idd 'nan' at tt is no number}

test sweep-8 "an expected row missing from the file fails" -body {
    values_error no_idd.csv {gain idd pm}
} -result {tests/cases/sweep/no_idd.csv holds no value of row idd}

test sweep-9 "a row lacking one of the configuration's corners fails" -body {
    values_error no_ss.csv
} -result {tests/cases/sweep/no_ss.csv holds no value of row gain at ss}

test sweep-10 "a row that the configuration does not have fails" -body {
    values_error unknown_row.csv
} -result {tests/cases/sweep/unknown_row.csv line 5: row 'cmrr' is not a row of the configuration}

test sweep-11 "a line short of a field fails" -body {
    values_error short_line.csv
} -result {tests/cases/sweep/short_line.csv line 3: 4 fields where the header has 5}

# Grids and points
test sweep-12 "levers of 2 and 3 settings give 6 points, in the levers' order" -body {
    lmap point [sweep::points [sweep::read_grid $sweep_cases/grid.tcl]] {lindex $point 0}
} -result {load_w1.5_m6_w1.5 load_w1.5_m6_l1.5 load_w1.5_m6_cc10 load_l3_m6_w1.5 load_l3_m6_l1.5 load_l3_m6_cc10}

test sweep-13 "each point carries the overrides of its settings" -body {
    lmap point [sweep::points [sweep::read_grid $sweep_cases/grid.tcl]] {lrange $point 1 2}
} -result [list {*}{
    {{load load_w1.5 driver m6_w1.5} {oa_load {w 1.5} oa_driver {w 1.5}}}
    {{load load_w1.5 driver m6_l1.5} {oa_load {w 1.5} oa_driver {l 1.5}}}
    {{load load_w1.5 driver m6_cc10} {oa_load {w 1.5} oa_driver {w 2.0} oa_cc {unit 10.0}}}
    {{load load_l3 driver m6_w1.5} {oa_load {l 3.0} oa_driver {w 1.5}}}
    {{load load_l3 driver m6_l1.5} {oa_load {l 3.0} oa_driver {l 1.5}}}
    {{load load_l3 driver m6_cc10} {oa_load {l 3.0} oa_driver {w 2.0} oa_cc {unit 10.0}}}
}]

test sweep-14 "a garbled grid, a lever of an odd number of words and an empty grid fail" -body {
    lmap name {grid_garbled grid_odd grid_empty} {
        catch {sweep::read_grid $sweep_cases/$name.tcl} message
        set message
    }
} -result {{tests/cases/sweep/grid_garbled.tcl: missing close-brace} {tests/cases/sweep/grid_odd.tcl: lever load needs pairs of setting name and overrides} {tests/cases/sweep/grid_empty.tcl names no lever}}

test sweep-15 "an override changes exactly the named parameters of the base" -body {
    sweep::apply [sweep::base_cells $sweep_cases/base.tcl] {oa_load {w 1.5} oa_driver {l 1.5} oa_load {l 3.0}}
} -result [list {*}{
    oa_load {mirror {type n w 1.5 l 3.0 ratio {1 1}}}
    oa_driver {mirror {type n w 1.0 l 1.5 ratio {13 1}}}
    oa_cc {caparray {unit 8.9 ratio 9}}
}]

test sweep-16 "an override of a cell or a parameter that the base lacks fails" -body {
    set cells [sweep::base_cells $sweep_cases/base.tcl]
    list [catch {sweep::apply $cells {oa_pair {w 5.5}}} message] $message \
        [catch {sweep::apply $cells {oa_load {m 2}}} message] $message
} -result {1 {override of cell oa_pair, which the sizes do not hold} 1 {override of oa_load's parameter m, which the sizes do not set}}

# Whole runs
test sweep-17 "a point that can't be applied fails before it is drawn or simulated" -body {
    set out [file join $::test_build sweep_unset]
    set result [sweep_script -config $sweep_cases/config.toml -base $sweep_cases/base.tcl \
        -out $out $sweep_cases/grid_unset.tcl]
    list {*}$result [file exists [file join $out load_m2]]
} -result {1 {{point load_m2: load load_m2} {  FAILED: override of oa_load's parameter m, which the sizes do not set} {sweep: 1 of 1 points failed}} 0}

test sweep-18 "a point named by -only that the grid does not have fails" -body {
    sweep_script -config $sweep_cases/config.toml -base $sweep_cases/base.tcl \
        -out [file join $::test_build sweep_only] -only nosuch $sweep_cases/grid.tcl
} -result {1 {{sweep: no point nosuch in tests/cases/sweep/grid.tcl}}}

# Rows that a point's run must give
test sweep-19 "the expected rows follow the benches run and leave the mismatch rows out" -body {
    list [sweep::expected_rows $sweep_spec {ac op}] [sweep::expected_rows $sweep_spec {ac}] \
        [sweep::expected_rows $sweep_spec {offset}]
} -result {{gain idd pm} {gain pm} {}}

test sweep-20 "a lever that names a setting twice, and two points of one name, fail" -body {
    catch {sweep::read_grid $sweep_cases/grid_twice.tcl} twice
    catch {sweep::points [sweep::read_grid $sweep_cases/grid_clash.tcl]} clash
    list $twice $clash
} -result {{tests/cases/sweep/grid_twice.tcl: lever load names a setting twice} {two points are both named a_b_c}}

test sweep-21 "without PYTHON_EXE the configuration's rows can't be read, which fails" -body {
    lassign [run_command env -u PYTHON_EXE tclsh characterise/sweep.tcl $sweep_cases/grid.tcl] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {sweep: PYTHON_EXE is not set, so the rows can't be read}}
