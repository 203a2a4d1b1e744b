# The op-amp's datasheet in reStructuredText, from one signoff run of its
# configuration. Every row's values come from the run's spec/values.csv and
# are judged again here against the configuration's limits, the area comes
# from the run's report.json, and the plots from the data files that the ac
# and step benches leave in their run folders.
# Run as tclsh views/datasheet.tcl [options] OUTPUT, from the project's root.

package require cmdline
package require csv
package require json
if {[info commands honwick::read_file] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib common.tcl]
}
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing yield.tcl]

namespace eval datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable options {
        {report.arg build/signoff/miller_opamp/report.json "signoff's report of the run"}
        {values.arg build/signoff/miller_opamp/spec/values.csv "the run's values, beside its bench folders"}
        {config.arg signoff/miller_opamp.toml "the configuration that the run judged"}
        {lef.arg views/lef/miller_opamp.lef "the LEF abstract"}
        {commit.arg "" "the commit of the run"}
        {noplots "write the text only, without drawing the plots"}
    }

    # Port descriptions; the directions come from the LEF and the bias
    # current from the benches
    variable ports {
        VDD   "supply"
        VSS   "ground"
        INP   "non-inverting input"
        INN   "inverting input, tied to OUT in the unity-gain buffer"
        OUT   "output"
        IBIAS "bias input, for a current sink of %s to VSS"
    }
}

# Configuration

# {corners cells rows} of the configuration, read by datasheet_rows.py
proc datasheet::configuration {path} {
    variable here
    yield::python_json "rows of $path" [file join $here datasheet_rows.py] $path
}

# A SPICE number with its scale suffix, as a plain number
proc datasheet::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} \
            $text -> number suffix]} {
        error "'$text' is no SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales [string tolower $suffix]]}
}

# A SPICE number as a figure with its unit, 2p and F giving "2 pF"
proc datasheet::spice_quantity {text unit} {
    if {![regexp -nocase {^([0-9.]+)(meg|[fpnumk])?$} $text -> number suffix]} {
        error "'$text' is no plain SPICE quantity"
    }
    set prefix [string map {meg M} [string tolower $suffix]]
    return "$number $prefix$unit"
}

# The one value that the lines matching pattern give in each bench deck
proc datasheet::deck_value {decks pattern what} {
    set found {}
    foreach deck $decks {
        set matches [regexp -all -inline -line -nocase $pattern [honwick::read_file $deck]]
        if {[llength $matches] != 2} {
            error "$deck holds no single $what"
        }
        dict set found [lindex $matches 1] $deck
    }
    if {[dict size $found] != 1} {
        error "the benches give different values of $what: [dict keys $found]"
    }
    lindex [dict keys $found] 0
}

# Conditions that the benches set: load, bias, input common mode and the
# input's edges in the step bench, {time from to} each
proc datasheet::bench_conditions {} {
    set decks {benches/ac.sp benches/step.sp}
    set load [deck_value $decks {^cload\s+out\s+\S+\s+(\S+)\s*$} "load on OUT"]
    set bias [deck_value $decks {^ibias\s+ibias\s+\S+\s+(\S+)\s*$} "bias current"]
    set vcm [deck_value benches/ac.sp {^\.param\s+vcm\s*=\s*(\S+)\s*$} "input common mode"]

    set text [honwick::read_file benches/step.sp]
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase {^vin\s+inp\s+\S+\s+pwl\s*\(([^)]*)\)} $text -> points]} {
        error "benches/step.sp has no pwl source on INP"
    }
    set edges {}
    foreach {time value} $points {next_time next_value} [lrange $points 2 end] {
        if {$next_time ne "" && $next_value != $value} {
            lappend edges [list [spice_number $time] [spice_number $value] [spice_number $next_value]]
        }
    }
    dict create load [spice_quantity $load F] bias [spice_quantity $bias A] \
        vcm [spice_number $vcm] edges $edges
}

# The LEF's SIZE, {width height} in um, and each pin's direction
proc datasheet::lef {path} {
    set text [honwick::read_file $path]
    if {![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path has no SIZE line"
    }
    set directions [dict create]
    foreach {all pin direction} [regexp -all -inline {PIN\s+(\S+)\s+DIRECTION\s+(\S+)\s*;} $text] {
        dict set directions $pin [string tolower $direction]
    }
    dict create width $width height $height directions $directions
}

# Signoff's report, which must hold the spec check
proc datasheet::report {path} {
    if {![file isfile $path]} {
        error "there is no report $path"
    }
    if {[catch {json::json2dict [honwick::read_file $path]} report]} {
        error "$path is no JSON report: $report"
    }
    if {![dict exists $report checks spec status]} {
        error "$path holds no spec check"
    }
    return $report
}

proc datasheet::report_figure {report name path} {
    if {![dict exists $report figures $name]} {
        error "$path has no figure $name"
    }
    set value [dict get $report figures $name]
    if {![yield::number $value]} {
        error "$path: figure $name '$value' is no number"
    }
    return $value
}

# Values

# row -> list of {corner where value}, from signoff's values.csv. Every row
# of the configuration must be there at each of its corners, with its unit
# and one value a corner (two for a 3-sigma row) from the extracted layout,
# and no other row.
proc datasheet::values {path config} {
    if {![file isfile $path]} {
        error "there is no file $path"
    }
    set corners [lmap corner [dict get $config corners] {dict get $corner name}]
    set rows [dict create]
    foreach row [dict get $config rows] {
        dict set rows [dict get $row name] $row
    }

    set values [dict create]
    foreach entry [yield::records $path {row where value unit netlist}] {
        lassign $entry number record
        set name [dict get $record row]
        set where [dict get $record where]
        set value [dict get $record value]
        set line "$path line $number"
        if {![dict exists $rows $name]} {
            error "$line: '$name' is not a row of the configuration"
        }
        set row [dict get $rows $name]
        if {![yield::number $value]} {
            error "$line: $name '$value' at $where is no number"
        }
        if {[dict get $record netlist] ne "layout"} {
            error "$line: $name at $where is from the [dict get $record netlist], not from the extracted layout"
        }
        if {[dict get $record unit] ne [dict get $row unit]} {
            error "$line: $name is in '[dict get $record unit]', not in '[dict get $row unit]'"
        }
        dict lappend values $name [list [where_corner $where $row $corners $line] $where $value]
    }

    foreach row [dict get $config rows] {
        set name [dict get $row name]
        if {![dict exists $values $name]} {
            error "$path holds no value of row $name"
        }
        check_corners $path $row [dict get $values $name] $corners
    }
    return $values
}

# The corner of a value's where, "ff_1v08_hot vcm=0.28" or "tt, 3sigma of 40
# samples", whose settings must be the row's own. A layout figure has none.
proc datasheet::where_corner {where row corners line} {
    if {[layout_row $row]} {
        return ""
    }
    set words [split [string trim [lindex [split $where ,] 0]]]
    set corner [lindex $words 0]
    if {$corner ni $corners} {
        error "$line: '$where' names no corner of the configuration"
    }
    set settings [dict create]
    foreach word [lrange $words 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value] || ![yield::number $value]} {
            error "$line: '$where' holds '$word', which is no setting"
        }
        dict set settings $name $value
    }
    set at [dict get $row at]
    if {[lsort [dict keys $settings]] ne [lsort [dict keys $at]]} {
        error "$line: '$where' does not hold the settings of row [dict get $row name] ($at)"
    }
    dict for {name value} $settings {
        if {$value != [dict get $at $name]} {
            error "$line: '$where' does not hold the settings of row [dict get $row name] ($at)"
        }
    }
    return $corner
}

# A row of a cell's size, such as miller_opamp.area_um2, which no corner bears on
proc datasheet::layout_row {row} {
    regexp {^\w+\.(area_um2|width_um|height_um)$} [dict get $row figure]
}

proc datasheet::check_corners {path row entries corners} {
    set name [dict get $row name]
    if {[layout_row $row]} {
        if {[llength $entries] != 1} {
            error "$path holds [llength $entries] values of row $name, not one"
        }
        return
    }
    set each [expr {[dict exists $row statistic] && [dict get $row statistic] eq "3sigma" ? 2 : 1}]
    set wanted $corners
    if {[dict exists $row corners]} {
        set wanted [dict get $row corners]
    }
    set counts [dict create]
    foreach entry $entries {
        dict incr counts [lindex $entry 0]
    }
    foreach corner $wanted {
        if {![dict exists $counts $corner]} {
            error "$path holds no value of row $name at $corner"
        }
    }
    dict for {corner count} $counts {
        if {$corner ni $wanted} {
            error "$path holds a value of row $name at $corner, which the row does not run"
        }
        if {$count != $each} {
            error "$path holds $count values of row $name at $corner, not $each"
        }
    }
}

# Judging

# How far a value lies inside a row's limits, to the nearer one; negative outside
proc datasheet::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

# {value corners} of the least margin, with every corner whose margin prints
# the same as the least one at the row's decimals, in the order of the
# configuration's corners, so that the order of the values does not matter.
# The value is the exact least, which signoff reports; the ties are taken at
# the printed precision because the extracted figures move in the digit past
# it from one extraction to the next (datasheet::decimals), and a corner
# chosen by that digit would change between runs of the same commit.
proc datasheet::worst {row entries corners places} {
    set least ""
    foreach entry $entries {
        set margin [margin $row [lindex $entry 2]]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    set printed [shown_margin $least $places]
    set value ""
    set tied {}
    foreach entry $entries {
        lassign $entry corner where number
        set margin [margin $row $number]
        if {$margin == $least} {
            set value $number
        }
        if {[shown_margin $margin $places] eq $printed} {
            lappend tied [expr {$corner eq "" ? $where : $corner}]
        }
    }
    set tied [lsort -unique $tied]
    set ordered [lmap corner $corners {expr {$corner in $tied ? $corner : [continue]}}]
    foreach place $tied {
        if {$place ni $ordered} {
            lappend ordered $place
        }
    }
    list $value $ordered
}

# {minimum typical maximum worst corners margin met places} of a row,
# typical being the values at tt, none where the row is not run there, and
# places the decimals that the row is printed with
proc datasheet::summary {row entries corners} {
    set numbers [lmap entry $entries {lindex $entry 2}]
    set typical {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "tt" || ([lindex $entry 0] eq "" && [llength $entries] == 1)} {
            lappend typical [lindex $entry 2]
        }
    }
    set minimum [tcl::mathfunc::min {*}$numbers]
    set maximum [tcl::mathfunc::max {*}$numbers]
    set places [decimals $row [concat $minimum $maximum $typical]]
    lassign [worst $row $entries $corners $places] value worst_corners
    set margin [margin $row $value]
    dict create minimum $minimum typical [lsort -real $typical] maximum $maximum \
        worst $value corners $worst_corners margin $margin met [expr {$margin >= 0}] \
        places $places
}

# Printing

# Decimals that give a row three significant digits in its largest value or
# limit. Magic's RC extraction is not repeatable: two extractions of one
# layout split nodes and place coupling capacitors differently, and the
# extracted figures move in their fourth significant digit (the greatest ugf
# read 45.06 MHz in the run of commit e6f4b12 and 45.08 MHz in CI's run of
# commit 03359ab). Three digits keep a fresh datasheet within one unit of the
# committed copy's last digit.
proc datasheet::decimals {row numbers} {
    foreach key {min max} {
        if {[dict exists $row $key]} {
            lappend numbers [dict get $row $key]
        }
    }
    set largest [tcl::mathfunc::max {*}[lmap number $numbers {expr {abs($number)}}]]
    if {$largest == 0} {
        return 3
    }
    set places [expr {2 - int(floor(log10($largest)))}]
    expr {min(max($places, 0), 6)}
}

# A value with more decimals where fewer would round it to the other side
# of its limit, so that a figure just past its limit is printed past it
proc datasheet::shown {row value decimals} {
    set met [expr {[margin $row $value] >= 0}]
    set text [format %.*f $decimals $value]
    while {$decimals < 12 && ([margin $row $text] >= 0) != $met} {
        incr decimals
        set text [format %.*f $decimals $value]
    }
    return $text
}

# A margin with more decimals where fewer would hide a miss
proc datasheet::shown_margin {margin decimals} {
    set text [format %.*f $decimals $margin]
    while {$decimals < 12 && $margin < 0 && $text >= 0} {
        incr decimals
        set text [format %.*f $decimals $margin]
    }
    if {$text == 0} {
        set text [format %.*f $decimals 0]
    }
    return $text
}

proc datasheet::limit_text {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]"
    }
    return "at most [dict get $row max]"
}

# The cells of a row in the figure tables
proc datasheet::row_cells {row summary} {
    set places [dict get $summary places]
    set typical [lmap value [dict get $summary typical] {shown $row $value $places}]
    if {[llength $typical] == 0} {
        set typical "n/a"
    }
    set result [expr {[dict get $summary met] ? "met" : "missed"}]
    if {[dict get $row stretch]} {
        append result ", stretch"
    }
    list [dict get $row name] [dict get $row unit] \
        [shown $row [dict get $summary minimum] $places] [join $typical " to "] \
        [shown $row [dict get $summary maximum] $places] [join [dict get $summary corners] ", "] \
        [limit_text $row] [shown_margin [dict get $summary margin] $places] $result
}

# Lines of a csv-table, which the comparison reads back with tcllib's csv
proc datasheet::table {title header rows} {
    set lines [list ".. csv-table:: $title" "   :header: [csv::join $header]" ""]
    foreach row $rows {
        lappend lines "   [csv::join $row]"
    }
    lappend lines ""
    return $lines
}

proc datasheet::heading {text {mark -}} {
    list $text [string repeat $mark [string length $text]] ""
}

proc datasheet::names {items} {
    if {[llength $items] < 2} {
        return [lindex $items 0]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# What a mismatch row's value at a corner is, and where it has none at tt
proc datasheet::mismatch_notes {rows} {
    set sentences {}
    foreach row $rows {
        if {[dict get $row samples] == 0} {
            continue
        }
        set name [dict get $row name]
        set samples [dict get $row samples]
        set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : ""}]
        switch -- $statistic {
            3sigma {
                lappend sentences "At each corner $name has two values, the mean of its $samples mismatch samples less and plus 3 sigma, and its typical cell gives both at tt."
            }
            mean {
                lappend sentences "At each corner $name is the mean of its $samples mismatch samples."
            }
            sigma {
                lappend sentences "At each corner $name is the standard deviation of its $samples mismatch samples."
            }
            sigma/mean {
                lappend sentences "At each corner $name is the standard deviation of its $samples mismatch samples over their mean."
            }
            default {
                lappend sentences "At each corner $name has one value for each of its $samples mismatch samples."
            }
        }
        if {[dict exists $row corners] && "tt" ni [dict get $row corners]} {
            lappend sentences "It is run only at [names [dict get $row corners]], so it has no typical value."
        }
    }
    return $sentences
}

# Lines that wrap a paragraph at 78 columns
proc datasheet::paragraph {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line ""
    return $lines
}

# Plots

# Run gnuplot on the plot script. Any message from gnuplot fails, since a
# warning can leave a plot empty.
proc datasheet::gnuplot {args} {
    variable here
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed, so the plots can't be drawn"
    }
    if {[catch {exec gnuplot -c [file join $here datasheet_plots.gp] {*}$args 2>@1} output] || $output ne ""} {
        error "gnuplot failed on [lindex $args 1]: $output"
    }
}

proc datasheet::data_file {runs bench corner name} {
    set path [file join $runs $bench $corner $name]
    if {![file isfile $path]} {
        error "there is no file $path, which benches/$bench.sp writes"
    }
    return $path
}

# The ac plot's curves, {label corner} each, tt and the corners of the worst
# gain and phase margin, one curve for a corner that is both
proc datasheet::ac_curves {gain_corner pm_corner} {
    set curves [dict create tt {}]
    dict lappend curves $gain_corner "worst gain"
    dict lappend curves $pm_corner "worst phase margin"
    set result {}
    dict for {corner words} $curves {
        set label $corner
        if {[llength $words]} {
            append label " ([join $words {, }])"
        }
        lappend result $label $corner
    }
    return $result
}

# The step bench's edges to plot, {small_rise small_fall large_rise large_fall}:
# the first of each sign and the largest of each sign
proc datasheet::step_edges {edges} {
    set picked {}
    foreach sign {1 -1} {
        set first ""
        set large ""
        set largest 0
        foreach edge $edges {
            lassign $edge time from to
            set swing [expr {($to - $from) * $sign}]
            if {$swing <= 0} {
                continue
            }
            if {$first eq ""} {
                set first $edge
            }
            if {$swing > $largest} {
                set largest $swing
                set large $edge
            }
        }
        if {$first eq ""} {
            error "the step bench's input has no [expr {$sign > 0 ? "rising" : "falling"}] edge"
        }
        lappend picked $first $large
    }
    lassign $picked small_rise large_rise small_fall large_fall
    list $small_rise $small_fall $large_rise $large_fall
}

# The shortest time between the input's edges, in ns
proc datasheet::step_window {edges} {
    set gaps {}
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lappend gaps [expr {([lindex $next 0] - [lindex $edge 0]) * 1e9}]
    }
    tcl::mathfunc::min {*}$gaps
}

proc datasheet::draw_plots {folder runs curves step_edges window} {
    set arguments [list ac [file join $folder datasheet_ac.png]]
    foreach {label corner} $curves {
        lappend arguments $label [data_file $runs ac $corner ac.dat]
    }
    gnuplot {*}$arguments

    set times [lmap edge $step_edges {format %.4f [expr {[lindex $edge 0] * 1e9}]}]
    gnuplot step [file join $folder datasheet_step.png] [data_file $runs step tt step.dat] \
        {*}$times [format %.4f $window]
}

# The document

proc datasheet::volts {value} {
    format %g $value
}

proc datasheet::document {opts} {
    variable ports
    set config [configuration [dict get $opts config]]
    set report [report [dict get $opts report]]
    set values [values [dict get $opts values] $config]
    set lef [lef [dict get $opts lef]]
    set bench [bench_conditions]
    set corners [lmap corner [dict get $config corners] {dict get $corner name}]
    set cell [lindex [dict get $config cells] 0]
    set cell_name [dict get $cell name]
    set area [report_figure $report $cell_name.area_um2 [dict get $opts report]]

    # Each row's worst value must be the one that signoff reports
    set summaries [dict create]
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set summary [summary $row [dict get $values $name] $corners]
        set reported [report_figure $report spec.$name [dict get $opts report]]
        set worst [dict get $summary worst]
        if {abs($reported - $worst) > 1e-9 * max(1.0, abs($reported))} {
            error "the worst $name is $worst in [dict get $opts values] but $reported in [dict get $opts report]"
        }
        dict set summaries $name $summary
    }

    # Supply, temperature and the ADC's span, from the corners and rows
    set supplies [lmap corner [dict get $config corners] {dict get $corner vdd}]
    set temperatures [lmap corner [dict get $config corners] {dict get $corner temp}]
    set span {}
    foreach row [dict get $config rows] {
        if {[dict exists $row at vcm]} {
            lappend span [dict get $row at vcm]
        }
    }
    set span [lsort -real -unique $span]
    if {[llength $span] != 2} {
        error "the rows set the input common mode to [llength $span] values, not the span's two ends"
    }
    lassign $span vrefn vrefp

    # The plotted corners, from the rows of the ac bench's gain and phase
    # margin at the specification's input common mode
    foreach {key figure} {gain ac.gain_db pm ac.pm_deg} {
        set plotted($key) ""
        foreach row [dict get $config rows] {
            if {[dict get $row figure] eq $figure && [dict size [dict get $row at]] == 0} {
                set plotted($key) [lindex [dict get $summaries [dict get $row name] corners] 0]
                set plotted(${key}_row) [dict get $row name]
                break
            }
        }
        if {$plotted($key) eq ""} {
            error "the configuration has no row of $figure at the specification's input common mode"
        }
    }
    set curves [ac_curves $plotted(gain) $plotted(pm)]
    set edges [step_edges [dict get $bench edges]]
    set window [step_window [dict get $bench edges]]
    if {![dict get $opts noplots]} {
        draw_plots [file dirname [dict get $opts out]] [file dirname [dict get $opts values]] \
            $curves $edges $window
    }

    # Title and purpose
    set lines [list ".. Generated by views/datasheet.tcl (make datasheet) from the signoff run of commit [dict get $opts commit]; do not edit" ""]
    lappend lines {*}[heading "$cell_name datasheet" =]
    lappend lines {*}[paragraph "$cell_name is a two-stage Miller op-amp drawn from the Honwick primitives in the 1.2 V devices of IHP SG13G2. As a unity-gain buffer it drives the input of an 8-bit SAR ADC, whose span runs from VREFN at [volts $vrefn] V to VREFP at [volts $vrefp] V."]

    # Ports
    set port_rows {}
    foreach port [dict get $cell ports] {
        if {![dict exists $ports $port]} {
            error "port $port has no description"
        }
        if {![dict exists $lef directions $port]} {
            error "[dict get $opts lef] has no pin $port"
        }
        lappend port_rows [list $port [dict get $lef directions $port] \
            [format [dict get $ports $port] [dict get $bench bias]]]
    }
    lappend lines {*}[heading Ports]
    lappend lines {*}[table Ports {Port Direction Description} $port_rows]

    # Conditions
    lappend lines {*}[heading "Operating conditions"]
    lappend lines {*}[paragraph "The figures below are taken over these conditions, on the extracted layout at each of the corners in the second table. The specification's rows run with the input common mode at [volts [dict get $bench vcm]] V, and the rows at VREFN and VREFP at the ends of the ADC's span, where the buffer's output rests too."]
    lappend lines {*}[table "Operating conditions" {Condition Value} [list \
        [list "Supply VDD" "[volts [tcl::mathfunc::min {*}$supplies]] to [volts [tcl::mathfunc::max {*}$supplies]] V"] \
        [list "Temperature" "[tcl::mathfunc::min {*}$temperatures] to [tcl::mathfunc::max {*}$temperatures] C"] \
        [list "Load on OUT" [dict get $bench load]] \
        [list "Bias current drawn from IBIAS" [dict get $bench bias]] \
        [list "Input common mode, specification's rows" "[volts [dict get $bench vcm]] V"] \
        [list "Input common mode, rows at VREFN and VREFP" "[volts $vrefn] and [volts $vrefp] V"]]]
    set corner_rows {}
    foreach corner [dict get $config corners] {
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
        lappend corner_rows [list [dict get $corner name] [dict get $corner process] $cap \
            [volts [dict get $corner vdd]] [dict get $corner temp]]
    }
    lappend lines {*}[table Corners {Corner MOS cap_cmim "VDD (V)" "Temperature (C)"} $corner_rows]

    # Figures
    lappend lines {*}[heading Figures]
    lappend lines {*}[paragraph "The figures are signoff's values from one run of ``signoff run [dict get $opts config]``, on the commit that the first line of this file's source names. Typical is the value at tt. The worst value is the one with the least margin to its limit, or to the nearer limit of a two-sided row, and the margin is negative where a row is missed. A stretch row is printed but gates nothing."]
    set header {Row Unit Minimum Typical Maximum "Worst at" Limit Margin Result}
    foreach {source title} {specification "The specification's rows" own "Rows of our own"} {
        set table_rows {}
        set chosen {}
        foreach row [dict get $config rows] {
            if {[dict get $row source] eq $source} {
                lappend table_rows [row_cells $row [dict get $summaries [dict get $row name]]]
                lappend chosen $row
            }
        }
        lappend lines {*}[table $title $header $table_rows]
        set notes [mismatch_notes $chosen]
        if {[llength $notes]} {
            lappend lines {*}[paragraph [join $notes " "]]
        }
    }

    # Misses, binding and stretch
    foreach kind {binding stretch} {
        set missed($kind) {}
    }
    foreach row [dict get $config rows] {
        if {![dict get [dict get $summaries [dict get $row name]] met]} {
            lappend missed([expr {[dict get $row stretch] ? "stretch" : "binding"}]) [dict get $row name]
        }
    }
    if {[llength $missed(binding)] == 0} {
        set text "Every binding row is met at every corner."
    } else {
        set text "The run misses the binding [expr {[llength $missed(binding)] > 1 ? "rows" : "row"}] [names $missed(binding)]."
    }
    if {[llength $missed(stretch)]} {
        append text " It misses the stretch [expr {[llength $missed(stretch)] > 1 ? "rows" : "row"}] [names $missed(stretch)], which gate nothing."
    }
    lappend lines {*}[paragraph $text]

    lappend lines "What each row measures:" ""
    foreach row [dict get $config rows] {
        lappend lines [dict get $row name] "   [dict get $row about]"
        if {[dict exists $row deck]} {
            lappend lines "   ([dict get $row deck]: [dict get $row method])"
        }
    }
    lappend lines ""

    # Layout
    lappend lines {*}[heading Layout]
    lappend lines {*}[table Layout {Figure Value} [list \
        [list "Size of the LEF abstract" "[dict get $lef width] by [dict get $lef height] um"] \
        [list "Area of the layout" "[format %.1f $area] um2"]]]

    # Plots
    set steps [lmap edge $edges {
        lassign $edge time from to
        format "%s to %s V" [volts $from] [volts $to]
    }]
    lappend lines {*}[heading Plots]
    if {$plotted(gain) eq $plotted(pm)} {
        set where "at tt and at $plotted(gain), the corner of the worst $plotted(gain_row) and of the worst $plotted(pm_row)"
    } else {
        set where "at tt, at $plotted(gain), the corner of the worst $plotted(gain_row), and at $plotted(pm), that of the worst $plotted(pm_row)"
    }
    lappend lines {*}[paragraph "The open-loop gain and phase come from the ac bench's runs with the input common mode at [volts [dict get $bench vcm]] V, $where."]
    lappend lines ".. image:: datasheet_ac.png" ""
    lappend lines {*}[paragraph "The step response comes from the step bench's run at tt, in the unity-gain buffer with [dict get $bench load] on OUT. Each edge is drawn from the time of the input's step. The steps from [lindex $steps 0] and back are those of the settling rows, and the larger ones from [lindex $steps 2] and back those of the slew rows."]
    lappend lines ".. image:: datasheet_step.png"
    return [join $lines \n]
}

proc datasheet::main {arguments} {
    variable options
    set usage "tclsh views/datasheet.tcl \[options\] OUTPUT"
    if {[catch {cmdline::getoptions arguments $options $usage} opts]} {
        puts stderr $opts
        return 2
    }
    if {[llength $arguments] != 1} {
        puts stderr [cmdline::usage $options $usage]
        return 2
    }
    dict set opts out [lindex $arguments 0]
    if {[dict get $opts commit] eq ""} {
        puts stderr "datasheet: -commit must name the commit of the run"
        return 2
    }
    if {[catch {
        file mkdir [file dirname [dict get $opts out]]
        set text [document $opts]
        set out [open [dict get $opts out] w]
        puts $out $text
        close $out
    } message]} {
        puts stderr "datasheet: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    exit [datasheet::main $argv]
}
