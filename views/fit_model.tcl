# The parameters of the op-amp's Verilog-A model (views/veriloga/miller_opamp.va)
# at one corner of a signoff run of signoff/miller_opamp.toml, written as a
# .model card with a miller_opamp wrapper that a bench includes in place of
# the extracted netlist. The figures come from the run's values.csv and the
# ac bench's ac.dat; the offset without mismatch from benches/offset.sp run
# on the run's netlist; V(IBIAS) and INN's capacitance, which no bench
# prints, from an op and ac run of our own on that netlist.
#
# The dominant pole is ac.dat's -3 dB frequency. OUT is driven through an
# output resistance, which sets a pole with whatever OUT carries, and for
# each output resistance a zero and a lag follow in closed form from |H| = 1
# and the phase margin at the UGF, so that the model's gain, UGF and phase
# margin are the netlist's. The output resistance is then the one at which
# the model's loop gain in the buffer, where OUT also carries INN's
# capacitance, crosses 0 dB at the loop bench's UGF. Each slew limit is the
# one at which the model's own step, integrated here, passes the step
# bench's levels at the bench's rate.
#
# Run as tclsh views/fit_model.tcl [options] CORNER, from the project's root.

package require cmdline
if {[info commands honwick::read_file] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib common.tcl]
}
source [file join [file dirname [file dirname [file normalize [info script]]]] views datasheet.tcl]
if {[info commands check_model::deck] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] views check_model.tcl]
}

namespace eval fit_model {
    variable options {
        {signoff.arg build/signoff/miller_opamp "the signoff run's folder"}
        {config.arg signoff/miller_opamp.toml "the configuration that the run judged"}
        {netlist.arg "" "the extracted netlist, by default the run's netlists/miller_opamp.spice"}
        {commit.arg "" "the commit of the run, by default HEAD with -dirty for a changed tree"}
        {offset.arg "" "the offset in mV, in place of the run of benches/offset.sp"}
        {work.arg "" "the folder of the ngspice runs, by default build/views/fit/CORNER"}
        {out.arg "" "the model file, by default views/veriloga/miller_opamp_CORNER.spice"}
    }

    # Figures read from values.csv, as the benches print them
    variable figures {
        gain ac.gain_db dB
        ugf ac.ugf_mhz MHz
        pm ac.pm_deg deg
        loop_ugf loop.ugf_mhz MHz
        slew_rise step.slew_rise_vpus V/us
        slew_fall step.slew_fall_vpus V/us
        swing_lo range.swing_lo_v V
        swing_hi range.swing_hi_v V
        idd op.idd_ua uA
        cin cin.cin_ff fF
    }
}

# Commit

proc fit_model::head_commit {} {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit -dirty
    }
    return $commit
}

# Values

# The row of the configuration that prints a figure at the default input
# common mode: the one without settings, or else the only one
proc fit_model::row_of {config figure} {
    set rows [lmap row [dict get $config rows] {
        expr {[dict get $row figure] eq $figure ? $row : [continue]}
    }]
    set plain [lmap row $rows {expr {[dict size [dict get $row at]] == 0 ? $row : [continue]}}]
    if {[llength $plain] == 1} {
        return [lindex $plain 0]
    }
    if {[llength $rows] == 1} {
        return [lindex $rows 0]
    }
    error "[dict get $config path] has no single row of figure $figure"
}

# The where of a row's value at a corner, as signoff writes it: "tt vdd=1.2"
proc fit_model::where {row corner} {
    set words [list $corner]
    dict for {name value} [dict get $row at] {
        lappend words $name=$value
    }
    join $words " "
}

# name -> value of each figure at the corner, from the extracted layout
proc fit_model::values {path config corner} {
    variable figures
    if {![file isfile $path]} {
        error "there is no file $path"
    }
    set wanted [dict create]
    foreach {name figure unit} $figures {
        set row [row_of $config $figure]
        if {[dict get $row unit] ne $unit} {
            error "row [dict get $row name] of [dict get $config path] is in '[dict get $row unit]', not $unit"
        }
        dict set wanted [dict get $row name] [list $name [where $row $corner] $unit]
    }

    set found [dict create]
    foreach entry [yield::records $path {row where value unit netlist}] {
        lassign $entry number record
        set row [dict get $record row]
        if {![dict exists $wanted $row]} {
            continue
        }
        lassign [dict get $wanted $row] name where unit
        if {[dict get $record where] ne $where} {
            continue
        }
        set line "$path line $number"
        set value [dict get $record value]
        if {![yield::number $value]} {
            error "$line: $row '$value' at $where is no number"
        }
        if {[dict get $record unit] ne $unit} {
            error "$line: $row at $where is in '[dict get $record unit]', not $unit"
        }
        if {[dict get $record netlist] ne "layout"} {
            error "$line: $row at $where is from the [dict get $record netlist], not from the extracted layout"
        }
        if {[dict exists $found $name]} {
            error "$line: $row at $where is given twice"
        }
        dict set found $name $value
    }

    dict for {row entry} $wanted {
        lassign $entry name where
        if {![dict exists $found $name]} {
            error "$path holds no value of row $row at $where"
        }
    }
    return $found
}

# {frequency gain} pairs of the ac bench's ac.dat, in Hz and dB
proc fit_model::ac_curve {path} {
    if {![file isfile $path]} {
        error "there is no file $path, which benches/ac.sp writes"
    }
    set lines [split [string trim [honwick::read_file $path]] \n]
    if {[lindex $lines 0 0] ne "frequency" || [lindex $lines 0 1] ne "gain"} {
        error "$path has no header 'frequency gain phase'"
    }
    set curve {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path line $number: [llength $fields] fields, not 3"
        }
        foreach field $fields {
            if {![yield::number $field]} {
                error "$path line $number: '$field' is no number"
            }
        }
        lappend curve [lrange $fields 0 1]
    }
    if {[llength $curve] < 2} {
        error "$path holds no curve"
    }
    return $curve
}

# The frequency at which the gain has fallen 3 dB below the DC gain,
# interpolated in log frequency
proc fit_model::corner_frequency {curve gain_db path} {
    set level [expr {$gain_db - 10 * log10(2)}]
    foreach point [lrange $curve 1 end] previous [lrange $curve 0 end-1] {
        lassign $previous f0 g0
        lassign $point f1 g1
        if {$g1 <= $level} {
            set t [expr {($g0 - $level) / ($g0 - $g1)}]
            return [expr {10 ** (log10($f0) + $t * (log10($f1) - log10($f0)))}]
        }
    }
    error "the gain of $path does not fall 3 dB"
}

# Deck settings

proc fit_model::deck_number {deck pattern what} {
    datasheet::spice_number [datasheet::deck_value [list $deck] $pattern $what]
}

# The step bench's large edges as {from to} and its 20 and 80 % levels
proc fit_model::step_levels {} {
    set edges [dict get [datasheet::bench_conditions] edges]
    set rise {}
    set fall {}
    foreach edge $edges {
        lassign $edge time from to
        if {$to > $from && ($rise eq "" || $to - $from > [lindex $rise 1] - [lindex $rise 0])} {
            set rise [list $from $to]
        }
        if {$to < $from && ($fall eq "" || $from - $to > [lindex $fall 0] - [lindex $fall 1])} {
            set fall [list $from $to]
        }
    }
    if {$rise eq "" || $fall eq ""} {
        error "benches/step.sp has no rising and falling edge"
    }
    set text [honwick::read_file benches/step.sp]
    foreach name {rise_20 rise_80 fall_80 fall_20} {
        if {![regexp -line "^meas tran $name when v\\(out\\)=(\\S+) " $text -> level($name)]} {
            error "benches/step.sp has no measure $name on v(out)"
        }
    }
    dict create rise $rise fall $fall \
        rise_levels [list $level(rise_20) $level(rise_80)] fall_levels [list $level(fall_80) $level(fall_20)]
}

# Model

# The zero and lag time constants {tzero tlag} that leave |H| = magnitude
# and a lag of phi (rad) to a factor (1 + jw tzero) / (1 + jw tlag) at w.
# With a = atan(w tlag) and b = atan(w tzero), cos a / cos b = magnitude and
# a - b = phi. Empty where only a negative tlag would do.
proc fit_model::zero_lag {magnitude phi w} {
    set numerator [expr {1 - $magnitude * cos($phi)}]
    set denominator [expr {$magnitude * sin($phi)}]
    if {$denominator == 0 || $numerator / $denominator < 0} {
        return {}
    }
    set a [expr {atan($numerator / $denominator)}]
    list [expr {tan($a - $phi) / $w}] [expr {tan($a) / $w}]
}

# {tzero tlag} that give the open-loop UGF and phase margin with the
# dominant pole and the output pole of rout into load, or empty
proc fit_model::open_loop {gain pole1 ugf pm rout load} {
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $ugf}]
    set magnitude [expr {$gain / hypot(1, $w / (2 * $pi * $pole1)) / hypot(1, $w * $rout * $load)}]
    set phi [expr {$pi - $pm * $pi / 180 - atan($w / (2 * $pi * $pole1)) - atan($w * $rout * $load)}]
    zero_lag [expr {1 / $magnitude}] $phi $w
}

# The model's gain at f: the dominant pole, the zero, the lag and the output
# pole of time constant tau
proc fit_model::gain_at {f gain pole1 tzero tlag tau} {
    set w [expr {2 * acos(-1) * $f}]
    expr {$gain * hypot(1, $w * $tzero) / (hypot(1, $f / $pole1) * hypot(1, $w * $tlag) * hypot(1, $w * $tau))}
}

# The frequency at which the model's gain falls through 1, by bisection in
# log f between 1 Hz and 10 GHz
proc fit_model::crossover {gain pole1 tzero tlag tau} {
    if {[gain_at 1e10 $gain $pole1 $tzero $tlag $tau] >= 1} {
        error "the model's gain does not fall to 1 below 10 GHz"
    }
    set low 1.0
    set high 1e10
    for {set count 0} {$count < 100} {incr count} {
        set f [expr {sqrt($low * $high)}]
        if {[gain_at $f $gain $pole1 $tzero $tlag $tau] > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    return $f
}

# At an output resistance, the model's loop crossover less loop_ugf, with
# the zero and lag that meet the open-loop figures: {error tzero tlag}, or
# empty where no zero and lag meet them
proc fit_model::loop_error {gain pole1 ugf pm loop_ugf load cinn rout} {
    set pair [open_loop $gain $pole1 $ugf $pm $rout $load]
    if {![llength $pair]} {
        return {}
    }
    lassign $pair tzero tlag
    set f [crossover $gain $pole1 $tzero $tlag [expr {$rout * ($load + $cinn)}]]
    list [expr {$f - $loop_ugf}] $tzero $tlag
}

# The output resistance at which the model meets the open-loop UGF and
# phase margin with load on OUT and crosses 0 dB at loop_ugf with load and
# INN's capacitance cinn: {rout tzero tlag}. The search steps up from
# 10 Ohm, 40 steps a decade, to the first step across loop_ugf on which
# both ends have a solution, and bisects it.
proc fit_model::output_resistance {gain pole1 ugf pm loop_ugf load cinn} {
    set figures [list $gain $pole1 $ugf $pm $loop_ugf $load $cinn]
    set previous {}
    for {set step 0} {$step <= 160} {incr step} {
        set rout [expr {10 ** (1 + $step / 40.0)}]
        set found [loop_error {*}$figures $rout]
        if {[llength $found] && [llength $previous]
                && ([lindex $found 0] <= 0) != ([lindex $previous 1] <= 0)} {
            lassign $previous low low_error
            set high $rout
            for {set count 0} {$count < 60} {incr count} {
                set rout [expr {sqrt($low * $high)}]
                set found [loop_error {*}$figures $rout]
                if {![llength $found]} {
                    error "the model has no zero and lag at an output resistance of [number $rout] Ohm"
                }
                if {([lindex $found 0] <= 0) == ($low_error <= 0)} {
                    set low $rout
                    set low_error [lindex $found 0]
                } else {
                    set high $rout
                }
            }
            return [concat $rout [lrange $found 1 2]]
        }
        set previous [expr {[llength $found] ? [list $rout [lindex $found 0]] : {}}]
    }
    error "no output resistance from 10 Ohm to 100 kOhm gives a loop UGF of [number [expr {$loop_ugf / 1e6}]] MHz"
}

# The rates of the dominant node, the lagged node and OUT on an edge: the
# node moves at slew * tanh(error / vl), with vl = slew / (2 pi GBW), the
# lagged node follows it with the zero added, and OUT follows that through
# the output resistance into what it carries
proc fit_model::edge_rates {slew vl tau2 tzero tlag swing node lag out} {
    set rate [expr {$slew * tanh(($swing - $out) / $vl)}]
    set zeroed [expr {$node + $tzero * $rate}]
    if {$tlag > 0} {
        set lag_rate [expr {($zeroed - $lag) / $tlag}]
    } else {
        set lag_rate 0.0
        set lag $zeroed
    }
    list $rate $lag_rate [expr {($lag - $out) / $tau2}]
}

# The model's 20 to 80 % rate on an edge of the unity-gain buffer, by
# fourth-order Runge-Kutta. The input's step reaches OUT at once through
# cdiff, as the kick. Distances are from the edge's start, and the first
# level's time is taken at its last upward crossing, as the bench takes it.
proc fit_model::step_rate {slew gbw tau2 tzero tlag kick swing first last} {
    set vl [expr {$slew / (2 * acos(-1) * $gbw)}]
    set step [expr {min($tau2, 1 / (2 * acos(-1) * $gbw)) / 40}]
    if {$tlag > 0} {
        set step [expr {min($step, $tlag / 40)}]
    }
    set node 0.0
    set lag 0.0
    set out [expr {$kick * $swing}]
    set time 0.0
    set crossed ""
    set common [list $slew $vl $tau2 $tzero $tlag $swing]
    for {set count 0} {$count < 1000000} {incr count} {
        lassign [edge_rates {*}$common $node $lag $out] n1 l1 o1
        lassign [edge_rates {*}$common [expr {$node + $step / 2 * $n1}] [expr {$lag + $step / 2 * $l1}] \
            [expr {$out + $step / 2 * $o1}]] n2 l2 o2
        lassign [edge_rates {*}$common [expr {$node + $step / 2 * $n2}] [expr {$lag + $step / 2 * $l2}] \
            [expr {$out + $step / 2 * $o2}]] n3 l3 o3
        lassign [edge_rates {*}$common [expr {$node + $step * $n3}] [expr {$lag + $step * $l3}] \
            [expr {$out + $step * $o3}]] n4 l4 o4
        set previous $out
        set node [expr {$node + $step / 6 * ($n1 + 2 * $n2 + 2 * $n3 + $n4)}]
        set lag [expr {$lag + $step / 6 * ($l1 + 2 * $l2 + 2 * $l3 + $l4)}]
        set out [expr {$out + $step / 6 * ($o1 + 2 * $o2 + 2 * $o3 + $o4)}]
        set time [expr {$time + $step}]

        foreach level [list $first $last] {
            if {$previous < $level && $out >= $level} {
                set at [expr {$time - $step * ($out - $level) / ($out - $previous)}]
                if {$level == $first} {
                    set crossed $at
                } elseif {$crossed eq ""} {
                    error "the model's edge passes $last V before it rises through $first V"
                } else {
                    return [expr {($last - $first) / ($at - $crossed)}]
                }
            }
        }
    }
    error "the model's edge does not reach $last V"
}

# The slew limit that gives the measured rate on the model's own edge
proc fit_model::slew_limit {measured gbw tau2 tzero tlag kick swing first last} {
    set slew $measured
    for {set count 0} {$count < 50} {incr count} {
        set next [expr {$slew * $measured / [step_rate $slew $gbw $tau2 $tzero $tlag $kick $swing $first $last]}]
        if {abs($next - $slew) < 1e-6 * $slew} {
            return $next
        }
        set slew $next
    }
    error "the slew limit does not converge from $measured V/s"
}

# Runs

# Run a deck on the netlist as the model check runs its benches, and return
# the figures that it prints, each of the given names required
proc fit_model::run {dir deck netlist names} {
    check_model::prepare $dir $deck $netlist ""
    lassign [check_model::simulate $dir 10] status text
    if {$status ne ""} {
        error "[file join $dir run.sp]: $status"
    }
    lassign [check_model::read_log $text $names] found problems
    if {[llength $problems]} {
        error "[file join $dir run.log]: [join $problems {; }]"
    }
    return $found
}

# V(VDD) - V(IBIAS) at the bench's bias current and at a tenth more, and
# INN's capacitance with INP held, taken at the UGF in the loop bench's
# probe. The probe carries INN's current alone, and with INP held the
# pair's gate-to-gate capacitance counts whole, as in the loop bench.
proc fit_model::probe_deck {corner level ibias load frequency} {
    set lines [list "Bias level and open-loop capacitance at INN, for views/fit_model.tcl" \
        {*}[check_model::header $corner] ".include cells.spice" \
        "vsup vdd 0 {vdd}" "vin inp 0 [number $level]" "ibias ibias 0 [number $ibias]" \
        "xdut vdd 0 inp inn out ibias miller_opamp" "vprobe inn out dc 0 ac 1" "cload out 0 [number $load]" \
        ".control" "op" "let vsg_v = v(vdd) - v(ibias)" {echo "vsg_v = $&vsg_v"} \
        "ac lin 1 [number $frequency] [number $frequency]" \
        "let cinn_ff = real(imag(-i(vprobe) / v(inn)) / (2 * pi * real(frequency))) * 1e15" \
        {echo "cinn_ff = $&cinn_ff"} \
        "alter ibias dc = [number [expr {1.1 * $ibias}]]" "op" "let vsg_more_v = v(vdd) - v(ibias)" \
        {echo "vsg_more_v = $&vsg_more_v"} ".endc" ".end"]
    join $lines \n
}

proc fit_model::number {value} {
    format %.6g $value
}

proc fit_model::fit {opts} {
    set name [dict get $opts corner]
    set signoff [dict get $opts signoff]
    set config [datasheet::configuration [dict get $opts config]]
    dict set config path [dict get $opts config]
    set corners [check_model::config_corners [dict get $opts config]]
    if {![dict exists $corners $name]} {
        error "[dict get $opts config] has no corner $name"
    }
    set corner [dict get $corners $name]

    # Figures of the run
    set values [values [file join $signoff spec values.csv] $config $name]
    set curve [ac_curve [file join $signoff spec ac $name ac.dat]]
    set netlist [dict get $opts netlist]
    if {$netlist eq ""} {
        set netlist [file join $signoff netlists miller_opamp.spice]
    }
    if {![file isfile $netlist]} {
        error "there is no netlist $netlist"
    }
    set offset [dict get $opts offset]
    if {$offset ne "" && ![yield::number $offset]} {
        error "the offset '$offset' is no number of mV"
    }

    # Bench settings
    set load [deck_number benches/ac.sp {^cload\s+out\s+\S+\s+(\S+)\s*$} "load on OUT"]
    set ibias [deck_number benches/op.sp {^ibias\s+ibias\s+\S+\s+(\S+)\s*$} "bias current"]
    set vout_ref [deck_number benches/offset.sp {^vin\s+inp\s+\S+\s+(\S+)\s*$} "level of INP"]
    set steps [step_levels]

    # Runs of the netlist at the corner
    set work [dict get $opts work]
    if {$work eq ""} {
        set work [file join build views fit $name]
    }
    if {$offset eq ""} {
        set offset [dict get [run [file join $work offset] \
            [check_model::deck benches/offset.sp offset $corner] $netlist vos_mv] vos_mv]
    }
    set probe [run [file join $work probe] \
        [probe_deck $corner $vout_ref $ibias $load [expr {[dict get $values ugf] * 1e6}]] \
        $netlist {vsg_v cinn_ff vsg_more_v}]

    # Input capacitance, cdiff being what INN adds with INP held
    set cin [expr {[dict get $values cin] * 1e-15}]
    set cdiff [expr {[dict get $probe cinn_ff] * 1e-15 - $cin}]
    if {$cdiff < 0} {
        error "INN's open-loop capacitance [dict get $probe cinn_ff] fF is below cin"
    }

    # Small signal. In the ac bench OUT carries the load alone, and in the
    # buffer INN's capacitance too.
    set gain [expr {10 ** ([dict get $values gain] / 20.0)}]
    set pole1 [corner_frequency $curve [dict get $values gain] [file join $signoff spec ac $name ac.dat]]
    set ugf [expr {[dict get $values ugf] * 1e6}]
    set carried [expr {$load + $cin + $cdiff}]
    lassign [output_resistance $gain $pole1 $ugf [dict get $values pm] \
        [expr {[dict get $values loop_ugf] * 1e6}] $load [expr {$cin + $cdiff}]] rout tzero tlag
    set gbw [expr {$gain * $pole1}]

    # Slew limits, each edge's levels as distances from its start
    set tau2 [expr {$rout * $carried}]
    set kick [expr {$cdiff / $carried}]
    lassign [dict get $steps rise] low high
    lassign [dict get $steps rise_levels] first last
    set slew_rise [slew_limit [expr {[dict get $values slew_rise] * 1e6}] $gbw $tau2 $tzero $tlag $kick \
        [expr {$high - $low}] [expr {$first - $low}] [expr {$last - $low}]]
    lassign [dict get $steps fall] high low
    lassign [dict get $steps fall_levels] first last
    set slew_fall [slew_limit [expr {[dict get $values slew_fall] * 1e6}] $gbw $tau2 $tzero $tlag $kick \
        [expr {$high - $low}] [expr {$high - $first}] [expr {$high - $last}]]

    # Bias diode, its overdrive from the rise for a tenth more current
    set vsg [dict get $probe vsg_v]
    set rise [expr {[dict get $probe vsg_more_v] - $vsg}]
    if {$rise <= 0} {
        error "V(VDD) - V(IBIAS) does not rise with the bias current"
    }
    set vov [expr {2 * $rise / 0.1}]

    set iq [expr {[dict get $values idd] * 1e-6 - $ibias}]
    if {$iq < 0} {
        error "the supply current [dict get $values idd] uA is below the bias current"
    }

    set parameters [list \
        gain $gain pole1 $pole1 tzero $tzero tlag $tlag rout $rout \
        vos [expr {$offset * 1e-3}] vout_ref $vout_ref \
        slew_rise $slew_rise slew_fall $slew_fall \
        swing_lo [dict get $values swing_lo] swing_hi [dict get $values swing_hi] \
        iq $iq ibias_ref $ibias vsg_bias $vsg vov_bias $vov cin $cin cdiff $cdiff]
    set pi [expr {acos(-1)}]
    dict create parameters $parameters pole2 [expr {1 / (2 * $pi * $rout * $load)}] offset $offset values $values
}

proc fit_model::model_text {name commit fitted} {
    set values [dict get $fitted values]
    set lines [list "* Generated by views/fit_model.tcl from the signoff run of commit $commit at $name; do not edit"]
    lappend lines [format "* gain %s dB, UGF %s MHz, phase margin %s deg, loop UGF %s MHz, output pole %.4g MHz, offset %s mV" \
        [dict get $values gain] [dict get $values ugf] [dict get $values pm] [dict get $values loop_ugf] \
        [expr {[dict get $fitted pole2] / 1e6}] [dict get $fitted offset]]
    lappend lines ".model miller_opamp_fit miller_opamp_va"
    foreach {key value} [dict get $fitted parameters] {
        lappend lines "+ $key=[number $value]"
    }
    lappend lines "" ".subckt miller_opamp VDD VSS INP INN OUT IBIAS" \
        "Nmodel VDD VSS INP INN OUT IBIAS miller_opamp_fit" ".ends miller_opamp"
    join $lines \n
}

proc fit_model::main {arguments} {
    variable options
    set usage "tclsh views/fit_model.tcl \[options\] CORNER"
    if {[catch {cmdline::getoptions arguments $options $usage} opts]} {
        puts stderr $opts
        return 2
    }
    if {[llength $arguments] != 1} {
        puts stderr [cmdline::usage $options $usage]
        return 2
    }
    set name [lindex $arguments 0]
    dict set opts corner $name
    if {[catch {
        set commit [dict get $opts commit]
        if {$commit eq ""} {
            set commit [head_commit]
        }
        set out [dict get $opts out]
        if {$out eq ""} {
            set out views/veriloga/miller_opamp_$name.spice
        }
        set text [model_text $name $commit [fit $opts]]
        file mkdir [file dirname $out]
        set channel [open $out w]
        puts $channel $text
        close $channel
    } message]} {
        puts stderr "fit_model: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "fit_model.tcl"} {
    exit [fit_model::main $argv]
}
