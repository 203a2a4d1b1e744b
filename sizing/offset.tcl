# The offset's mean and 3 sigma at one corner, from signoff's values.csv.
#
# For a row with statistic "3sigma", signoff writes two values at a corner,
# the mean less and plus 3 sigma (sigma of the samples, n - 1). Their midpoint
# is the mean and half their span is 3 sigma.
# Run as tclsh sizing/offset.tcl DIR CORNER, DIR holding signoff's spec/ folder.

source [file join [file dirname [file normalize [info script]]] yield.tcl]

namespace eval offset {
    variable row offset
}

# {mean three_sigma low high unit samples}
proc offset::spread {dir corner} {
    variable row
    set path [file join $dir spec values.csv]
    set values {}
    set units {}
    set counts {}
    foreach entry [yield::records $path {row where value unit}] {
        lassign $entry number record
        if {[dict get $record row] ne $row} {
            continue
        }
        set where [dict get $record where]
        if {![regexp {^(.+), 3sigma of ([0-9]+) samples$} $where -> at samples]} {
            error "$path line $number: '$where' names no corner and 3 sigma sample count"
        }
        if {$at ne $corner} {
            continue
        }
        set value [dict get $record value]
        if {![yield::number $value]} {
            error "$path line $number: $row '$value' is no number"
        }
        lappend values $value
        lappend units [dict get $record unit]
        lappend counts $samples
    }

    if {[llength $values] != 2} {
        error "$path holds [llength $values] values of $row at $corner, not the two of mean less and plus 3 sigma"
    }
    if {[lindex $units 0] ne [lindex $units 1] || [lindex $counts 0] != [lindex $counts 1]} {
        error "$path gives the two values of $row at $corner in different units or sample counts"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set mean [expr {($low + $high) / 2.0}]
    set three_sigma [expr {($high - $low) / 2.0}]
    return [list $mean $three_sigma $low $high [lindex $units 0] [lindex $counts 0]]
}

if {[info exists argv0] && [file tail $argv0] eq "offset.tcl"} {
    if {$argc != 2} {
        puts stderr "usage: tclsh sizing/offset.tcl DIR CORNER"
        exit 2
    }
    lassign $argv dir corner
    if {[catch {offset::spread $dir $corner} result]} {
        puts stderr "offset: $result"
        exit 1
    }
    lassign $result mean three_sigma low high unit samples
    puts [format "%s: offset over %d samples, mean %.3f %s, 3 sigma %.3f %s, mean less and plus 3 sigma %.3f and %.3f %s" \
        $corner $samples $mean $unit $three_sigma $unit $low $high $unit]
}
