# The op-amp's Verilog-A model against its extracted netlist, bench by bench.
#
# The ac, loop, offset and step benches run on both at tt and at the corners
# of the least gain and the least phase margin in signoff's values, in decks
# that signoff would assemble, and every figure must agree within its limit;
# the loop's figures take the limits of their open-loop counterparts. One
# mismatch sample's offset, fitted into the model at tt, must also agree
# there and keep its sign at the other two corners.
# Run as tclsh views/check_model.tcl MODE [options] ..., from the project's root.

package require cmdline
package require csv
package require json
if {[info commands honwick::read_file] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib common.tcl]
}
if {[info commands yield::records] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] sizing yield.tcl]
}

namespace eval check_model {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable typical tt

    # Figure -> {unit kind limit}: an absolute difference, a relative one in
    # percent of the extracted netlist's value, or an offset, whose sign
    # must also agree
    variable figures {
        ac.gain_db          {dB absolute 0.5}
        ac.ugf_mhz          {MHz relative 5}
        ac.pm_deg           {deg absolute 3}
        loop.gain_db        {dB absolute 0.5}
        loop.ugf_mhz        {MHz relative 5}
        loop.pm_deg         {deg absolute 3}
        offset.vos_mv       {mV offset 0.2}
        step.slew_rise_vpus {V/us relative 10}
        step.slew_fall_vpus {V/us relative 10}
    }

    # The sample's offset at tt must be over this, in mV, for its sign to
    # mean more than the systematic offset's
    variable sample_least 1

    # Lines of an ngspice log that void its run, as signoff reads them
    variable error_pattern {^\s*((Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit}
    variable failed_measure {(?i)^\s*(error: measure\s+\S+|\.?meas(ure)?\s+\w+\s+\S+.*failed!)}
}

# Corners

# {name corner ...} of the configuration, in signoff's order, each corner a
# dict of process, vdd, temp, res, cap, hbt and params
proc check_model::config_corners {config} {
    variable here
    set corners [dict create]
    foreach corner [yield::python_json "corners of $config" [file join $here model_corners.py] $config] {
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}

# {corner value} of the least value of a row of signoff's values.csv over
# the given corners. Each corner must hold one value; a tie goes to the
# corner that comes first.
proc check_model::least {path row corners} {
    set found [dict create]
    foreach entry [yield::records $path {row where value}] {
        lassign $entry number record
        if {[dict get $record row] ne $row} {
            continue
        }
        set where [dict get $record where]
        set value [dict get $record value]
        if {$where ni $corners} {
            error "$path line $number: $row at '$where', which is no corner of the configuration"
        }
        if {[dict exists $found $where]} {
            error "$path line $number: $row at $where is given twice"
        }
        if {![yield::number $value]} {
            error "$path line $number: $row '$value' at $where is no number"
        }
        dict set found $where $value
    }

    set least {}
    foreach corner $corners {
        if {![dict exists $found $corner]} {
            error "$path holds no $row at $corner"
        }
        set value [dict get $found $corner]
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $corner $value]
        }
    }
    return $least
}

# {corners lines}: tt and the corners of the least gain and the least phase
# margin, each once, and lines that say why each was taken
proc check_model::pick_corners {values config} {
    variable typical
    set names [dict keys [config_corners $config]]
    if {$typical ni $names} {
        error "$config has no corner $typical"
    }
    set corners [list $typical]
    set lines {}
    foreach {row words unit} {gain "least gain" dB pm "least phase margin" deg} {
        lassign [least $values $row $names] corner value
        lappend lines "$words, $value $unit, at $corner"
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    return [list $corners $lines]
}

# Decks

# The lines that signoff puts before a deck's body at a corner
proc check_model::header {corner} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set process [dict get $corner process]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines [list \
        ".lib $kit/cornerMOSlv.lib mos_$process" \
        ".lib $kit/cornerMOShv.lib mos_$process" \
        ".lib $kit/cornerRES.lib res_[dict get $corner res]" \
        ".lib $kit/cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib $kit/cornerHBT.lib hbt_[dict get $corner hbt]" \
        ".lib $kit/cornerDIO.lib dio_$diode" \
        ".include $kit/sg13g2_bondpad.lib" \
        ".option seed=1" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
    dict for {name value} [dict get $corner params] {
        lappend lines ".param $name=$value"
    }
    return $lines
}

# A bench's deck at a corner on the netlist in cells.spice beside it
proc check_model::deck {bench_path name corner} {
    set lines [split [honwick::read_file $bench_path] \n]
    set title "* $name at [dict get $corner name]: [dict get $corner process],\
        [dict get $corner vdd] V, [dict get $corner temp] C, cap [dict get $corner cap]"
    join [concat [list $title] [header $corner] [list ".include cells.spice"] [lrange $lines 1 end]] \n
}

# The run's folder with its deck, netlist and start-up file: the kit's
# .spiceinit, one thread, then the model's OSDI library if there is one
proc check_model::prepare {dir deck netlist osdi} {
    file delete -force $dir
    file mkdir $dir
    set out [open [file join $dir run.sp] w]
    puts $out $deck
    close $out
    file copy $netlist [file join $dir cells.spice]

    set init [honwick::read_file $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
    append init "\nset num_threads=1\n"
    if {$osdi ne ""} {
        append init "osdi '[file normalize $osdi]'\n"
    }
    set out [open [file join $dir .spiceinit] w]
    puts -nonewline $out $init
    close $out
}

# Run ngspice on the folder's deck: {status text} with its log, status
# being empty or why the run failed
proc check_model::simulate {dir minutes} {
    set log [file join $dir run.log]
    set here [pwd]
    cd $dir
    # stdbuf keeps a message on stderr from landing inside a printed number
    set failed [catch {
        exec env -u SPICE_USERINIT_DIR PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
            timeout [expr {$minutes * 60}] stdbuf -oL ngspice -b run.sp >& run.log
    } message options]
    cd $here

    set status ""
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            set status "ngspice did not run: $message"
        } elseif {[lindex $code 2] == 124} {
            set status "ngspice took over $minutes minutes"
        } else {
            set status "ngspice exited with status [lindex $code 2]"
        }
    }
    set text ""
    if {[file isfile $log]} {
        set text [honwick::read_file $log]
    } elseif {$status eq ""} {
        set status "ngspice left no log"
    }
    return [list $status $text]
}

# Logs

# {values problems} of the named figures in a bench's log: each must be
# printed once as "name = number", and the log must hold no error
proc check_model::read_log {text names} {
    variable error_pattern
    variable failed_measure
    set values [dict create]
    set problems {}
    foreach line [split $text \n] {
        if {[regexp $error_pattern $line] && ![regexp $failed_measure $line]} {
            lappend problems "ngspice error: [string range [string trim $line] 0 119]"
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            lappend problems "$name is printed twice"
        } elseif {![yield::number $value]} {
            lappend problems "$name '$value' is no number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend problems "no line '$name = number'"
        }
    }
    if {[llength $problems]} {
        return [list {} $problems]
    }
    return [list $values {}]
}

# Running the benches on one netlist

# The benches whose figures are compared, each with its figures' names
proc check_model::bench_figures {} {
    variable figures
    set benches [dict create]
    foreach figure [dict keys $figures] {
        lassign [split $figure .] bench name
        dict lappend benches $bench $name
    }
    return $benches
}

# Run the benches at the corners on a netlist, {corner} in its path standing
# for the corner's name, and write the figures to a CSV of corner, figure
# and value. Every run is made before a missing or garbled figure fails.
proc check_model::run_netlist {opts} {
    variable root
    set csv_path [dict get $opts csv]
    file delete -force $csv_path
    set all_corners [config_corners [dict get $opts config]]
    set benches [bench_figures]
    foreach bench [dict get $opts benches] {
        if {![dict exists $benches $bench]} {
            error "bench $bench has no figures to compare (benches: [join [dict keys $benches] {, }])"
        }
    }
    set osdi [dict get $opts osdi]
    if {$osdi ne "" && ![file isfile $osdi]} {
        error "there is no model library $osdi"
    }

    set rows [list [csv::join {corner figure value}]]
    set problems {}
    set runs 0
    foreach name [dict get $opts corners] {
        if {![dict exists $all_corners $name]} {
            error "no corner $name in [dict get $opts config]"
        }
        set corner [dict get $all_corners $name]
        set netlist [string map [list "{corner}" $name] [dict get $opts netlist]]
        if {![file isfile $netlist]} {
            error "there is no netlist $netlist"
        }
        foreach bench [dict get $opts benches] {
            set dir [file join [dict get $opts out] $bench $name]
            set deck [deck [file join $root benches $bench.sp] $bench $corner]
            prepare $dir $deck $netlist $osdi
            incr runs
            lassign [simulate $dir [dict get $opts minutes]] status text
            set names [dict get $benches $bench]
            lassign [read_log $text $names] values found
            if {$status ne ""} {
                set found [linsert $found 0 $status]
            }
            if {[llength $found]} {
                lappend problems "$bench at $name ([file join $dir run.log]): [join $found {; }]"
                continue
            }
            foreach figure $names {
                lappend rows [csv::join [list $name $bench.$figure [dict get $values $figure]]]
            }
            puts "$bench at $name: [join [lmap figure $names {list $figure [dict get $values $figure]}] {, }]"
        }
    }
    if {[llength $problems]} {
        error "[llength $problems] of $runs runs failed\n[join $problems \n]"
    }
    file mkdir [file dirname $csv_path]
    set out [open $csv_path w]
    puts $out [join $rows \n]
    close $out
}

# The mismatch sample's offsets

# Write the sample's vos_mv at the corners, from signoff's logs of the
# offset row, to a CSV of corner, figure and value
proc check_model::sample_offsets {runs sample corners csv_path} {
    file delete -force $csv_path
    set rows [list [csv::join {corner figure value}]]
    foreach corner $corners {
        set log [file join $runs ${corner}_sample_$sample run.log]
        lassign [read_log [honwick::read_file $log] vos_mv] values problems
        if {[llength $problems]} {
            error "$log: [join $problems {; }]"
        }
        lappend rows [csv::join [list $corner offset.vos_mv [dict get $values vos_mv]]]
    }
    file mkdir [file dirname $csv_path]
    set out [open $csv_path w]
    puts $out [join $rows \n]
    close $out
}

# Comparison

# corner -> figure -> value of a CSV that run_netlist writes, and its
# corners in order. Every figure must be known and a number.
proc check_model::read_figures {path {wanted {}}} {
    variable figures
    if {$wanted eq ""} {
        set wanted [dict keys $figures]
    }
    set found [dict create]
    set corners {}
    foreach entry [yield::records $path {corner figure value}] {
        lassign $entry number record
        set corner [dict get $record corner]
        set figure [dict get $record figure]
        set value [dict get $record value]
        if {$figure ni $wanted} {
            error "$path line $number: '$figure' is none of [join $wanted {, }]"
        }
        if {![yield::number $value]} {
            error "$path line $number: $figure '$value' at $corner is no number"
        }
        if {[dict exists $found $corner $figure]} {
            error "$path line $number: $figure at $corner is given twice"
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
        dict set found $corner $figure $value
    }
    if {[llength $corners] == 0} {
        error "$path holds no figures"
    }
    foreach corner $corners {
        foreach figure $wanted {
            if {![dict exists $found $corner $figure]} {
                error "$path holds no $figure at $corner"
            }
        }
    }
    return [list $corners $found]
}

# {difference text verdict}: the model's difference from the extracted
# netlist's value, in the figure's unit or in percent, and ok or OUTSIDE
proc check_model::judge {figure reference value} {
    variable figures
    lassign [dict get $figures $figure] unit kind limit
    if {$kind eq "relative"} {
        if {$reference == 0} {
            return [list inf "none, to zero" OUTSIDE]
        }
        set difference [expr {100.0 * ($value - $reference) / abs($reference)}]
        set text [format "%+.3g %%" $difference]
    } else {
        set difference [expr {$value - $reference}]
        set text [format "%+.4g %s" $difference $unit]
    }
    if {abs($difference) > $limit} {
        set verdict OUTSIDE
    } elseif {$kind eq "offset" && ![same_sign $value $reference]} {
        set verdict "OUTSIDE, sign"
    } else {
        set verdict ok
    }
    return [list $difference $text $verdict]
}

proc check_model::same_sign {a b} {
    expr {($a > 0 && $b > 0) || ($a < 0 && $b < 0) || ($a == 0 && $b == 0)}
}

proc check_model::limit_text {figure} {
    variable figures
    lassign [dict get $figures $figure] unit kind limit
    switch -- $kind {
        absolute { return "$limit $unit" }
        relative { return "$limit %" }
        offset { return "$limit mV, same sign" }
    }
}

# figure -> {corner share} of the corner where each figure's difference is
# the largest share of its limit; a tie keeps the corner that comes first
proc check_model::largest {corners differences} {
    variable figures
    set largest [dict create]
    dict for {figure entry} $figures {
        set limit [lindex $entry 2]
        foreach corner $corners {
            set share [expr {abs(double([dict get $differences $corner $figure])) / $limit}]
            if {![dict exists $largest $figure] || $share > [lindex [dict get $largest $figure] 1]} {
                dict set largest $figure [list $corner $share]
            }
        }
    }
    return $largest
}

# {lines judged outside} of the model's figures against the extracted
# netlist's, corner by corner
proc check_model::compare_figures {reference_path model_path} {
    variable figures
    lassign [read_figures $reference_path] corners reference
    lassign [read_figures $model_path] model_corners model
    if {[lsort $corners] ne [lsort $model_corners]} {
        error "$model_path holds the corners [join $model_corners {, }], $reference_path [join $corners {, }]"
    }

    set lines {}
    set judged 0
    set outside 0
    set differences [dict create]
    set format "  %-20s %12s %12s %14s  %-18s %s"
    foreach corner $corners {
        lappend lines "at $corner" [format $format figure extracted model difference limit verdict]
        foreach figure [dict keys $figures] {
            set value [dict get $model $corner $figure]
            set base [dict get $reference $corner $figure]
            lassign [judge $figure $base $value] difference text verdict
            dict set differences $corner $figure $difference
            incr judged
            if {$verdict ne "ok"} {
                incr outside
            }
            lappend lines [format $format $figure $base $value $text [limit_text $figure] $verdict]
        }
    }

    lappend lines "largest differences over the corners, as shares of their limits"
    dict for {figure entry} [largest $corners $differences] {
        lassign $entry corner share
        set text [lindex [judge $figure [dict get $reference $corner $figure] \
            [dict get $model $corner $figure]] 1]
        lappend lines [format "  %-20s %14s at %-18s %4.0f %% of %s" $figure $text $corner \
            [expr {100 * $share}] [limit_text $figure]]
    }
    return [list $lines $judged $outside]
}

# {lines judged outside} of the sample: its offset at tt must be over
# sample_least, the model fitted to it must lie within the offset's limit
# there, and keep the sample's sign at the other corners
proc check_model::compare_sample {sample offsets_path model_path corners} {
    variable typical
    variable figures
    variable sample_least
    set limit [lindex [dict get $figures offset.vos_mv] 2]
    lassign [read_figures $offsets_path offset.vos_mv] sample_corners observed
    lassign [read_figures $model_path offset.vos_mv] model_corners model
    foreach {path found} [list $offsets_path $sample_corners $model_path $model_corners] {
        if {[lsort $found] ne [lsort $corners]} {
            error "$path holds the corners [join $found {, }], not [join $corners {, }]"
        }
    }

    set at_typical [dict get $observed $typical offset.vos_mv]
    set lines [list "sample $sample, the model's offset fitted at $typical to the sample's $at_typical mV"]
    set format "  %-20s %12s %12s %14s  %-18s %s"
    lappend lines [format $format corner sample model difference limit verdict]
    set judged 0
    set outside 0
    foreach corner [concat $typical [lsearch -all -inline -not -exact $corners $typical]] {
        set base [dict get $observed $corner offset.vos_mv]
        set value [dict get $model $corner offset.vos_mv]
        set difference [expr {$value - $base}]
        if {$corner eq $typical} {
            set within [expr {abs($difference) <= $limit}]
            set limit_text "$limit mV"
        } else {
            set within [same_sign $value $base]
            set limit_text "same sign"
        }
        incr judged
        if {!$within} {
            incr outside
        }
        lappend lines [format $format $corner $base $value [format "%+.4g mV" $difference] \
            $limit_text [expr {$within ? "ok" : "OUTSIDE"}]]
    }

    set over [expr {abs($at_typical) > $sample_least}]
    incr judged
    if {!$over} {
        incr outside
    }
    lappend lines [format $format "size at $typical" $at_typical "" "" "over $sample_least mV" \
        [expr {$over ? "ok" : "OUTSIDE"}]]
    return [list $lines $judged $outside]
}

# Print the comparison and return the verdict line
proc check_model::compare {opts reference_path model_path} {
    lassign [compare_figures $reference_path $model_path] lines judged outside
    puts [join $lines \n]
    if {[dict get $opts sample] ne ""} {
        lassign [read_figures $reference_path] corners
        lassign [compare_sample [dict get $opts sample] [dict get $opts sample_offsets] \
            [dict get $opts sample_model] $corners] lines sample_judged sample_outside
        puts [join $lines \n]
        incr judged $sample_judged
        incr outside $sample_outside
    }
    if {$outside} {
        return "MODEL CHECK FAIL: $outside of $judged figures outside"
    }
    return "MODEL CHECK PASS"
}

# The whole check

# The sample's model: the model fitted at tt by views/fit_model.tcl from the
# signoff run, with the sample's offset in place of the netlist's
proc check_model::fit_sample {opts offset out} {
    variable here
    variable typical
    set fit [list tclsh [file join $here fit_model.tcl] -signoff [dict get $opts signoff] \
        -config [dict get $opts config] -offset $offset -work [file join [file dirname $out] fit] \
        -out $out $typical]
    if {[catch {exec {*}$fit 2>@1} message]} {
        error "views/fit_model.tcl could not fit the sample's offset: $message"
    }
    if {![file isfile $out]} {
        error "views/fit_model.tcl wrote no $out"
    }
}

# Both sides and the sample, then the comparison; returns the verdict line
proc check_model::check {opts} {
    variable typical
    set signoff [dict get $opts signoff]
    set out [dict get $opts out]
    set sample [dict get $opts sample]
    if {![regexp {^[1-9][0-9]*$} $sample]} {
        error "the sample '$sample' is no sample number"
    }
    foreach path [list [file join $signoff report.json] [dict get $opts extracted] [dict get $opts osdi]] {
        if {![file isfile $path]} {
            error "there is no file $path"
        }
    }

    lassign [pick_corners [file join $signoff spec values.csv] [dict get $opts config]] corners lines
    puts "corners from [file join $signoff spec values.csv]: $typical, [join $lines {; }]"
    set run [dict create config [dict get $opts config] minutes [dict get $opts minutes] \
        corners $corners benches [dict keys [bench_figures]]]

    puts "extracted netlist [dict get $opts extracted]"
    run_netlist [dict merge $run [dict create netlist [dict get $opts extracted] osdi "" \
        out [file join $out extracted] csv [file join $out extracted.csv]]]
    puts "model [dict get $opts model]"
    run_netlist [dict merge $run [dict create netlist [dict get $opts model] osdi [dict get $opts osdi] \
        out [file join $out model] csv [file join $out model.csv]]]

    set sample_dir [file join $out sample_$sample]
    set offsets [file join $sample_dir offsets.csv]
    sample_offsets [file join $signoff spec offset] $sample $corners $offsets
    lassign [read_figures $offsets offset.vos_mv] - observed
    set sample_model [file join $sample_dir miller_opamp_$typical.spice]
    puts "sample $sample's model $sample_model"
    fit_sample $opts [dict get $observed $typical offset.vos_mv] $sample_model
    run_netlist [dict merge $run [dict create netlist $sample_model osdi [dict get $opts osdi] \
        benches offset out [file join $sample_dir runs] csv [file join $sample_dir model.csv]]]

    compare [dict create sample $sample sample_offsets $offsets sample_model [file join $sample_dir model.csv]] \
        [file join $out extracted.csv] [file join $out model.csv]
}

# Modes

proc check_model::usage {} {
    return [join {
        "usage: tclsh views/check_model.tcl MODE [options] ..."
        "  corners -values CSV [-config FILE]"
        "  run -netlist PATH [-osdi FILE] [-corners LIST] [-benches LIST] [-out DIR] CSV"
        "  sample -runs DIR -sample N [-corners LIST] CSV"
        "  compare [-sample N -sample_offsets CSV -sample_model CSV] EXTRACTED_CSV MODEL_CSV"
        "  check [-signoff DIR] [-extracted FILE] [-model PATH] [-osdi FILE] [-sample N] [-out DIR]"
    } \n]
}

proc check_model::options {mode} {
    set config {config.arg signoff/miller_opamp.toml "signoff configuration whose corners are run"}
    set minutes {minutes.arg 10 "time allowed for each ngspice run"}
    dict get [dict create \
        corners [list $config {values.arg "" "signoff's values.csv"}] \
        run [list $config $minutes \
            {netlist.arg "" "netlist of the op-amp, {corner} standing for the corner's name"} \
            {osdi.arg "" "compiled Verilog-A model that the netlist needs"} \
            {corners.arg tt "corners to run"} \
            {benches.arg "ac loop offset step" "benches to run"} \
            {out.arg build/check_model/run "folder for the runs"}] \
        sample [list {runs.arg build/signoff/miller_opamp/spec/offset "signoff's runs of the offset row"} \
            {sample.arg "" "mismatch sample number"} \
            {corners.arg tt "corners to read"}] \
        compare [list {sample.arg "" "mismatch sample number"} \
            {sample_offsets.arg "" "the sample's offsets from signoff's logs"} \
            {sample_model.arg "" "the offsets of the model fitted to the sample"}] \
        check [list $config $minutes \
            {signoff.arg build/signoff/miller_opamp "signoff's output of the op-amp's run"} \
            {extracted.arg build/extracted/miller_opamp.spice "extracted netlist"} \
            {model.arg "views/veriloga/miller_opamp_{corner}.spice" "the model's card and wrapper at each corner"} \
            {osdi.arg build/views/miller_opamp.osdi "compiled Verilog-A model"} \
            {sample.arg 24 "mismatch sample whose offset the model is fitted to"} \
            {out.arg build/check_model "folder for the runs and figures"}]] $mode
}

proc check_model::main {arguments} {
    set mode [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
    if {$mode ni {corners run sample compare check}} {
        puts stderr [usage]
        return 2
    }
    if {[catch {cmdline::getoptions arguments [options $mode] "tclsh views/check_model.tcl $mode"} opts]} {
        puts stderr $opts
        return 2
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1

    set failed [catch {
        switch -- $mode {
            corners {
                lassign [pick_corners [dict get $opts values] [dict get $opts config]] corners lines
                puts [join $corners]
            }
            run {
                if {[llength $arguments] != 1 || [dict get $opts netlist] eq ""} {
                    error [usage]
                }
                dict set opts csv [lindex $arguments 0]
                run_netlist $opts
            }
            sample {
                if {[llength $arguments] != 1 || ![regexp {^[1-9][0-9]*$} [dict get $opts sample]]} {
                    error [usage]
                }
                sample_offsets [dict get $opts runs] [dict get $opts sample] [dict get $opts corners] \
                    [lindex $arguments 0]
            }
            compare {
                if {[llength $arguments] != 2} {
                    error [usage]
                }
                set verdict [compare $opts {*}$arguments]
            }
            check {
                set verdict [check $opts]
            }
        }
    } message]
    if {$failed} {
        if {$mode in {compare check}} {
            # The verdict stays the last line, after any runs that failed
            set lines [split $message \n]
            if {[llength $lines] > 1} {
                puts [join [lrange $lines 1 end] \n]
            }
            puts "MODEL CHECK FAIL: [lindex $lines 0]"
        } else {
            puts stderr "check_model: $message"
        }
        return 1
    }
    if {[info exists verdict]} {
        puts $verdict
        return [string match "MODEL CHECK FAIL*" $verdict]
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "check_model.tcl"} {
    exit [check_model::main $argv]
}
