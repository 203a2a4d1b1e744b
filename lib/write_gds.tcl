# Writes build/gds/CELL.gds from each named cell's layout, for rules/structure.py.

set build [expr {[info exists env(HONWICK_BUILD)] && $env(HONWICK_BUILD) ne "" ? $env(HONWICK_BUILD) : "build"}]
if {$argc == 0} {
    error "write_gds: no cell named"
}
file mkdir [file join $build gds]
foreach cell $argv {
    set layout [file join $build mag $cell.mag]
    if {![file isfile $layout]} {
        error "there is no file $layout"
    }
    load [file rootname $layout]
    select top cell
    gds write [file join $build gds $cell.gds]
}
