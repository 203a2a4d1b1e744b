# The op-amp's mismatch yield, counted sample by sample, per corner.
#
# A sample counts when its gain, UGF and phase margin each meet the lower
# limit of its row in the limits file. The figures come either from the run
# folders that signoff sim or signoff run leave for the yield bench, each run's
# log holding one sample, or from a list of samples in CSV. With run folders,
# the count is set beside signoff's own mean for the yield row in values.csv.
# Run as tclsh sizing/yield.tcl [--limits FILE] runs DIR | list FILE.

package require csv
package require json
if {[info commands honwick::read_file] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib common.tcl]
}

namespace eval yield {
    variable here [file dirname [file normalize [info script]]]
    variable limits_file [file join [file dirname $here] signoff miller_opamp.limits.toml]
    variable rows {gain ugf pm}
    variable bench yield
    variable share_row yield_lv
}

# A plain decimal number, since Tcl's own test also takes nan, inf and hex
proc yield::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# The JSON that a Python helper prints, as a dict. tcllib reads no TOML, so
# the helpers read it with Python's tomllib.
proc yield::python_json {what script args} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, so the $what can't be read"
    }
    if {[catch {exec $::env(PYTHON_EXE) $script {*}$args 2>@1} text]} {
        error "no $what: $text"
    }
    return [json::json2dict $text]
}

# The rows' limits, {name unit min} each, name being what the bench prints
proc yield::limits {path} {
    variable here
    variable rows
    set found [python_json limits [file join $here spec_limits.py] $path {*}$rows]
    set limits {}
    foreach row $rows {
        set figure [dict get $found $row figure]
        lappend limits [list [lindex [split $figure .] end] [dict get $found $row unit] \
            [dict get $found $row min]]
    }
    return $limits
}

# The fields of each line that holds any, with its line number
proc yield::csv_lines {path} {
    set lines {}
    set number 0
    foreach line [split [honwick::read_file $path] \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        if {![csv::iscomplete $line]} {
            error "$path line $number: unbalanced quotes"
        }
        lappend lines [list $number [csv::split $line]]
    }
    if {[llength $lines] == 0} {
        error "$path is empty"
    }
    return $lines
}

# {number record} of each line after the header, the record a dict by the
# header's columns, which must name each of the given columns once
proc yield::records {path columns} {
    set lines [csv_lines $path]
    lassign [lindex $lines 0] number header
    foreach column $columns {
        if {[llength [lsearch -all -exact $header $column]] != 1} {
            error "$path line $number: the header must name column $column once"
        }
    }
    set records {}
    foreach entry [lrange $lines 1 end] {
        lassign $entry number fields
        if {[llength $fields] != [llength $header]} {
            error "$path line $number: [llength $fields] fields where the header has [llength $header]"
        }
        set record [dict create]
        foreach column $header field $fields {
            dict set record $column [string trim $field]
        }
        lappend records [list $number $record]
    }
    return $records
}

# Samples

proc yield::add_sample {samplesVar corner sample values where} {
    upvar 1 $samplesVar samples
    if {![regexp {^[1-9][0-9]*$} $sample]} {
        error "$where: sample '$sample' is no sample number"
    }
    if {[dict exists $samples $corner $sample]} {
        error "$where: sample $sample of $corner is listed twice"
    }
    dict set samples $corner $sample $values
}

# corner -> sample -> figure -> value, from a list whose header names corner,
# sample and every figure
proc yield::read_list {path names} {
    set samples [dict create]
    foreach entry [records $path [concat corner sample $names]] {
        lassign $entry number record
        set where "$path line $number"
        set values [dict create]
        foreach name $names {
            set value [dict get $record $name]
            if {$value eq ""} {
                error "$where: sample [dict get $record sample] of [dict get $record corner] has no $name"
            }
            if {![number $value]} {
                error "$where: $name '$value' is no number"
            }
            dict set values $name $value
        }
        add_sample samples [dict get $record corner] [dict get $record sample] $values $where
    }
    return $samples
}

# The same, from each run's log in signoff's folder of the bench's runs,
# where the bench echoes "name = value"
proc yield::read_runs {dir names} {
    variable bench
    set runs [file join $dir spec $bench]
    set folders [lsort [glob -nocomplain -type d -directory $runs *]]
    if {[llength $folders] == 0} {
        error "$runs holds no runs"
    }

    set samples [dict create]
    foreach folder $folders {
        if {![regexp {^(.+)_sample_([^_]+)$} [file tail $folder] -> corner sample]} {
            error "$folder is no sample's run"
        }
        set log [file join $folder run.log]
        if {![file isfile $log]} {
            error "there is no file $log"
        }
        set values [dict create]
        foreach line [split [honwick::read_file $log] \n] {
            if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
                continue
            }
            if {[dict exists $values $name]} {
                error "$log prints $name twice"
            }
            if {![number $value]} {
                error "$log: $name '$value' is no number"
            }
            dict set values $name $value
        }
        foreach name $names {
            if {![dict exists $values $name]} {
                error "$log has no $name"
            }
        }
        add_sample samples $corner $sample $values $log
    }
    return $samples
}

# Counting

# {passed total worsts} of one corner, with each worst as {name value sample}.
# Samples are taken in number order and a tie keeps the lower number.
proc yield::count {corner_samples limits} {
    set numbers [lsort -integer [dict keys $corner_samples]]
    if {[lindex $numbers end] != [llength $numbers]} {
        error "samples [join $numbers {, }] are not numbered 1 to [llength $numbers]"
    }

    set passed 0
    set worst [dict create]
    foreach sample $numbers {
        set values [dict get $corner_samples $sample]
        set pass 1
        foreach limit $limits {
            lassign $limit name unit low
            set value [dict get $values $name]
            if {$value < $low} {
                set pass 0
            }
            if {![dict exists $worst $name] || $value < [lindex [dict get $worst $name] 0]} {
                dict set worst $name [list $value $sample]
            }
        }
        incr passed $pass
    }

    set worsts {}
    foreach limit $limits {
        lappend worsts [list [lindex $limit 0] {*}[dict get $worst [lindex $limit 0]]]
    }
    return [list $passed [llength $numbers] $worsts]
}

# corner -> {mean samples} of signoff's yield row in values.csv
proc yield::signoff_shares {dir} {
    variable share_row
    set path [file join $dir spec values.csv]
    set shares [dict create]
    foreach entry [records $path {row where value}] {
        lassign $entry number record
        if {[dict get $record row] ne $share_row} {
            continue
        }
        set where [dict get $record where]
        if {![regexp {^(.+), mean of ([0-9]+) samples$} $where -> corner samples]} {
            error "$path line $number: '$where' names no corner and sample count"
        }
        set mean [dict get $record value]
        if {![number $mean]} {
            error "$path line $number: $share_row '$mean' is no number"
        }
        if {[dict exists $shares $corner]} {
            error "$path holds $share_row at $corner twice"
        }
        dict set shares $corner [list $mean $samples]
    }
    if {[dict size $shares] == 0} {
        error "$path holds no $share_row row"
    }
    return $shares
}

# The lines that report each corner's count, and the disagreements with
# signoff's own means, if given
proc yield::report {samples limits {shares {}}} {
    variable share_row
    set lines {}
    set problems {}
    foreach corner [lsort [dict keys $samples]] {
        if {[catch {count [dict get $samples $corner] $limits} result]} {
            error "$corner: $result"
        }
        lassign $result passed total worsts
        lappend lines [format "%s: %d of %d samples pass, share %.3f" $corner $passed $total \
            [expr {double($passed) / $total}]]
        foreach worst $worsts limit $limits {
            lassign $worst name value sample
            lassign $limit - unit low
            lappend lines "$corner: worst $name $value $unit at sample $sample (at least $low)"
        }

        if {$shares eq ""} {
            continue
        }
        if {![dict exists $shares $corner]} {
            lappend problems "$corner: values.csv holds no $share_row here"
            continue
        }
        lassign [dict get $shares $corner] mean count
        set agreed [expr {$count == $total && abs($mean * $count - $passed) < 0.01}]
        set line "$corner: signoff's $share_row is $mean over $count samples"
        if {$agreed} {
            lappend lines "$line, as counted here"
        } else {
            lappend problems "$line, against $passed of $total here"
        }
    }
    foreach corner [dict keys $shares] {
        if {![dict exists $samples $corner]} {
            lappend problems "$corner: values.csv holds $share_row but there are no runs"
        }
    }
    return [list $lines $problems]
}

proc yield::main {arguments} {
    variable limits_file
    set limits_path $limits_file
    if {[lindex $arguments 0] eq "--limits"} {
        set limits_path [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2 || [lindex $arguments 0] ni {runs list}} {
        puts stderr "usage: tclsh sizing/yield.tcl \[--limits FILE\] runs DIR | list FILE"
        return 2
    }
    lassign $arguments mode path

    set failed [catch {
        set limits [limits $limits_path]
        set names [lmap limit $limits {lindex $limit 0}]
        if {$mode eq "runs"} {
            set samples [read_runs $path $names]
            set shares [signoff_shares $path]
        } else {
            set samples [read_list $path $names]
            set shares {}
        }
        report $samples $limits $shares
    } result]
    if {$failed} {
        puts stderr "yield: $result"
        return 1
    }

    lassign $result lines problems
    puts [join $lines \n]
    foreach problem $problems {
        puts stderr "yield: $problem"
    }
    return [expr {[llength $problems] > 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "yield.tcl"} {
    exit [yield::main $argv]
}
