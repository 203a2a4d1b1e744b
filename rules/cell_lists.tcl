# Fails when a signoff configuration and a size table list different cells.
#
# A cell of the configuration that the size table lacks passes only while the
# pending list holds its drc and lvs rows, which say it is not built yet.
# Usage: tclsh rules/cell_lists.tcl SIZES CONFIG PENDING

source [file join [file dirname [file normalize [info script]]] .. lib common.tcl]

namespace eval cell_lists {}

proc cell_lists::size_table {path} {
    namespace eval ::honwick {}
    set ::honwick::sizes ""
    if {[catch {uplevel #0 [list source $path]} message]} {
        error "$path: $message"
    }
    if {[catch {dict keys $::honwick::sizes} names] || [llength $names] == 0} {
        error "$path holds no size table"
    }
    return $names
}

# The configuration's name and the cells of its [library] list
proc cell_lists::config {path} {
    set text [honwick::read_file $path]
    set name [file rootname [file tail $path]]
    regexp -line {^name\s*=\s*"([^"]+)"\s*$} $text -> name
    if {![regexp {(?:^|\n)cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "$path: no complete 'cells = \[...\]' list"
    }
    set cells {}
    foreach line [split $body \n] {
        regsub {#.*$} $line {} line
        foreach item [split $line ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {![regexp {^"([a-z][a-z0-9_]*)"$} $item -> cell]} {
                error "$path: unreadable cell entry '$item'"
            }
            lappend cells $cell
        }
    }
    if {[llength $cells] == 0} {
        error "$path: the cells list is empty"
    }
    return [list $name $cells]
}

proc cell_lists::pending_keys {path} {
    set keys {}
    foreach line [split [honwick::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend keys [lindex [regexp -inline {^\S+} $line] 0]
    }
    return $keys
}

# Every disagreement, one line each
proc cell_lists::compare {sizes config pending} {
    set table [size_table $sizes]
    lassign [config $config] name cells
    set keys [pending_keys $pending]
    set problems {}
    foreach cell $table {
        if {$cell ni $cells} {
            lappend problems "$cell is in $sizes but not in $config"
        }
    }
    foreach cell $cells {
        if {$cell in $table} {
            continue
        }
        foreach check {drc lvs} {
            if {"$name:$check:$cell" ni $keys} {
                lappend problems "$cell is in $config but not in $sizes, and $pending has no row $name:$check:$cell"
            }
        }
    }
    foreach cell [lsort -unique $cells] {
        if {[llength [lsearch -all -exact $cells $cell]] > 1} {
            lappend problems "$cell is listed twice in $config"
        }
    }
    return $problems
}

if {[info exists argv0] && [file tail $argv0] eq "cell_lists.tcl"} {
    if {$argc != 3} {
        puts stderr "usage: tclsh rules/cell_lists.tcl SIZES CONFIG PENDING"
        exit 2
    }
    if {[catch {cell_lists::compare {*}$argv} problems]} {
        puts "cell_lists: $problems"
        exit 1
    }
    foreach problem $problems {
        puts "cell_lists: $problem"
    }
    if {[llength $problems]} {
        exit 1
    }
    puts "cell_lists: [lindex $argv 0] and [lindex $argv 1] agree"
}
