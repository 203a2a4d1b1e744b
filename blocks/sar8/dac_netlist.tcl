# Draws the DAC's primitives and writes build/spice/sar8_dac.spice: the top
# subcircuit, made only of their instances, followed by their subcircuits.

lappend auto_path $env(HONWICK_LIB)
package require honwick
honwick::check_kit [expr {[info exists env(PDK)] ? $env(PDK) : "(unset)"}]
set here [file dirname [file normalize [info script]]]
source [file join $here dac_sizes.tcl]
if {[info exists env(HONWICK_BUILD)] && $env(HONWICK_BUILD) ne ""} {
    set honwick::build_dir $env(HONWICK_BUILD)
}

namespace eval sar8::dac {
    # The ports, in the subcircuit's order
    variable ports [concat {VDD VSS VIN VREFP VREFN VCM TOP TS TSB SMP} \
        [lmap k {1 2 3 4 5 6 7 8 9} {set k P$k}] [lmap k {1 2 3 4 5 6 7 8 9} {set k N$k}]]
}

# Each instance: its cell and its nets in the order of the cell's ports
proc sar8::dac::instances {} {
    variable groups
    set instances [list Xarray sar8_dac_array {B1 B2 B3 B4 B5 B6 B7 B8 B9 TOP}]
    dict for {group entry} $groups {
        lassign $entry units vin vrefp vrefn
        set k [string range $group 1 end]
        lappend instances Xin$k [switch_cell $vin] [list $group VIN SMP VSS]
        lappend instances Xp$k [switch_cell $vrefp] [list $group VREFP P$k VSS]
        lappend instances Xn$k [switch_cell $vrefn] [list $group VREFN N$k VSS]
    }
    lappend instances Xtop sar8_dac_top {TOP VCM TS TSB VSS VDD}
    return $instances
}

array set drawn [honwick::block_netlist sar8_dac \
    "blocks/sar8/dac_netlist.tcl from its dac_sizes.tcl" $sar8::dac::ports \
    [sar8::dac::cells] [sar8::dac::instances]]
