# Draws the op-amp's primitives and writes build/spice/miller_opamp.spice: the
# top subcircuit, made only of their instances, followed by their subcircuits.

lappend auto_path $env(HONWICK_LIB)
package require honwick
honwick::check_kit [expr {[info exists env(PDK)] ? $env(PDK) : "(unset)"}]
set here [file dirname [file normalize [info script]]]
set sizes_file [file join $here sizes.tcl]
if {[info exists env(HONWICK_OPAMP_SIZES)] && $env(HONWICK_OPAMP_SIZES) ne ""} {
    set sizes_file $env(HONWICK_OPAMP_SIZES)
}
source $sizes_file
if {[info exists env(HONWICK_BUILD)] && $env(HONWICK_BUILD) ne ""} {
    set honwick::build_dir $env(HONWICK_BUILD)
}

# Each instance: its cell and its nets in the order of the cell's ports
set instances {
    Xpair    oa_pair    {X Y INN INP TAIL}
    Xload    oa_load    {X Y X VSS VSS}
    Xsources oa_sources {IBIAS TAIL OUT NB IBIAS VDD VDD}
    Xdriver  oa_driver  {OUT NM11 Y NM11 VSS VSS VSS}
    Xzero    oa_zero    {Y NB NB NB Z NM11 VSS}
    Xcc      oa_cc      {Z OUT}
}

array set drawn [honwick::block_netlist miller_opamp \
    "blocks/miller_opamp/netlist.tcl from its sizes.tcl" {VDD VSS INP INN OUT IBIAS} \
    $miller_opamp::cells $instances]
