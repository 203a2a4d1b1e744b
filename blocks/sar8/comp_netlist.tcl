# Draws the comparator's primitives and writes build/spice/sar8_comp.spice: the
# top subcircuit, made only of their instances, followed by their subcircuits.

lappend auto_path $env(HONWICK_LIB)
package require honwick
honwick::check_kit [expr {[info exists env(PDK)] ? $env(PDK) : "(unset)"}]
set here [file dirname [file normalize [info script]]]
source [file join $here comp_sizes.tcl]
if {[info exists env(HONWICK_BUILD)] && $env(HONWICK_BUILD) ne ""} {
    set honwick::build_dir $env(HONWICK_BUILD)
}

namespace eval sar8::comp {
    # The ports, in the subcircuit's order
    variable ports {VDD VSS INP INN CLK OUTP OUTN}
}

# Each instance: its cell and its nets in the order of the cell's ports
proc sar8::comp::instances {} {
    set instances {
        Xtail       sar8_comp_tail       {VDD TAIL CLK VDD}
        Xtail_reset sar8_comp_tail_reset {TAIL VSS CLK VSS}
        Xinput      sar8_comp_input      {X1 X2 INP INN TAIL TAIL TAIL}
        Xlatch_p    sar8_comp_latch_p    {Q1 Q2 Q2 Q1 X1 X2 VDD}
        Xlatch_n    sar8_comp_latch_n    {Q1 Q2 Q2 Q1 VSS VSS}
    }

    # Resets
    foreach node {X1 X2} {
        lappend instances Xreset_[string tolower $node] sar8_comp_reset_x [list $node VSS CLK VSS]
    }
    foreach node {Q1 Q2} {
        lappend instances Xreset_[string tolower $node] sar8_comp_reset_q [list $node VSS CLK VSS]
    }

    # Inverters
    foreach node {Q1 Q2} {
        set name [string tolower $node]
        lappend instances Xinv_${name}_p sar8_comp_inverter_p [list VDD ${node}B $node VDD]
        lappend instances Xinv_${name}_n sar8_comp_inverter_n [list ${node}B VSS $node VSS]
    }

    # NAND gates: the output, the set or reset input, the other output and
    # the node between the nmos
    foreach {out input other inner} {OUTP Q2B OUTN NP OUTN Q1B OUTP NN} {
        set name [string tolower $out]
        lappend instances X${name}_p1 sar8_comp_nand_p [list VDD $out $input VDD]
        lappend instances X${name}_p2 sar8_comp_nand_p [list VDD $out $other VDD]
        lappend instances X${name}_n1 sar8_comp_nand_n [list $out $inner $input VSS]
        lappend instances X${name}_n2 sar8_comp_nand_n [list $inner VSS $other VSS]
    }
    return $instances
}

array set drawn [honwick::block_netlist sar8_comp \
    "blocks/sar8/comp_netlist.tcl from its comp_sizes.tcl" $sar8::comp::ports \
    [sar8::comp::cells] [sar8::comp::instances]]
