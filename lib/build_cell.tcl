# Draws the named cells from the size table (HONWICK_SIZES, by default lib/sizes.tcl).

lappend auto_path $env(HONWICK_LIB)
package require honwick

honwick::check_kit [expr {[info exists env(PDK)] ? $env(PDK) : "(unset)"}]
if {[info exists env(HONWICK_BUILD)] && $env(HONWICK_BUILD) ne ""} {
    set honwick::build_dir $env(HONWICK_BUILD)
}
if {[info exists env(HONWICK_SIZES)] && $env(HONWICK_SIZES) ne ""} {
    source $env(HONWICK_SIZES)
}
if {$argc == 0} {
    error "build_cell: no cell named"
}
foreach cell $argv {
    if {![dict exists $honwick::sizes $cell]} {
        error "build_cell: $cell is not in the size table"
    }
    lassign [dict get $honwick::sizes $cell] primitive params
    set result [honwick::$primitive $cell $params]
    puts "built $cell: [dict get $result bbox]"
}
