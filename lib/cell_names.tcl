# Prints the cells of a size table, or only those of the named primitives.
# Usage: tclsh lib/cell_names.tcl SIZES [PRIMITIVE...]

if {$argc < 1} {
    puts stderr "usage: tclsh lib/cell_names.tcl SIZES \[PRIMITIVE...\]"
    exit 2
}
namespace eval honwick {}
if {[catch {source [lindex $argv 0]} message]} {
    puts stderr "cell_names: $message"
    exit 1
}
if {![info exists honwick::sizes] || [catch {dict size $honwick::sizes}]} {
    puts stderr "cell_names: [lindex $argv 0] holds no size table"
    exit 1
}
set primitives [lrange $argv 1 end]
set names {}
dict for {cell entry} $honwick::sizes {
    if {[llength $primitives] == 0 || [lindex $entry 0] in $primitives} {
        lappend names $cell
    }
}
puts [join $names]
