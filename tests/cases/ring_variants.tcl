# Rings, clean and broken, for the tests of rules/ring_lvs.tcl.

lappend auto_path $env(HONWICK_LIB)
package require honwick
set honwick::build_dir $env(HONWICK_BUILD)

proc reopen {name} {
    load $name
    select top cell
    edit
}

honwick::ring_psub ring_clean {}
honwick::ring_nwell ring_clean_well {}

honwick::ring_psub ring_detached {}
reopen ring_detached
honwick::paint_box metal1 1000 1000 2000 2000
honwick::save_cell ring_detached

honwick::ring_psub ring_device {}
reopen ring_device
honwick::paint_box ndiff 1000 1000 2000 2000
honwick::paint_box poly 1400 800 1600 2200
honwick::save_cell ring_device

honwick::ring_psub ring_renamed {}
honwick::write_spice ring_renamed ring_psub {VSS} {}

honwick::ring_psub ring_garbled {}
set out [open [file join $honwick::build_dir spice ring_garbled.spice] w]
puts $out "this is not a netlist"
close $out

honwick::ring_psub ring_unfinished {}
set out [open [file join $honwick::build_dir spice ring_unfinished.spice] w]
puts $out ".subckt ring_unfinished B"
close $out
