# The stand-in for lvs on the ring cells, on rings drawn at test time.

source [file join [file dirname [info script]] common.tcl]

set ring_build [test_build ring_lvs]
set env(HONWICK_BUILD) $ring_build
lassign [run_command lib/run_magic tests/cases/ring_variants.tcl] status output
if {$status} {
    error "tests/cases/ring_variants.tcl failed: $output"
}

# {exit status, the check's verdict line for the cell}
proc ring_lvs {cell} {
    set ::env(HONWICK_BUILD) $::ring_build
    lassign [run_command lib/run_magic rules/ring_lvs.tcl $cell] status output
    set line [lindex [regexp -inline -line "^(PASS|FAIL) $cell: .*$" $output] 0]
    return [list $status $line]
}

test ring_lvs-1 "a clean p+ ring passes" -body {
    ring_lvs ring_clean
} -match glob -result {0 {PASS ring_clean: *}}

test ring_lvs-2 "a clean n-well ring passes" -body {
    ring_lvs ring_clean_well
} -match glob -result {0 {PASS ring_clean_well: *}}

test ring_lvs-3 "a piece of metal on no port fails" -body {
    ring_lvs ring_detached
} -match glob -result {1 {FAIL ring_detached: node * of the layout is on no port}}

test ring_lvs-4 "a device in the layout fails" -body {
    ring_lvs ring_device
} -match glob -result {1 {FAIL ring_device: 0 devices in the schematic and 1 in the layout*}}

test ring_lvs-5 "a port named otherwise in the schematic fails" -body {
    ring_lvs ring_renamed
} -result {1 {FAIL ring_renamed: the layout's ports are 'B' and the schematic's 'VSS'}}

test ring_lvs-6 "a missing layout fails" -body {
    ring_lvs ring_missing
} -match glob -result {1 {FAIL ring_missing: there is no file *}}

test ring_lvs-7 "a garbled schematic fails" -body {
    ring_lvs ring_garbled
} -match glob -result {1 {FAIL ring_garbled: *no complete .subckt ring_garbled}}

test ring_lvs-8 "a schematic cut off before .ends fails" -body {
    ring_lvs ring_unfinished
} -match glob -result {1 {FAIL ring_unfinished: *no complete .subckt ring_unfinished}}

test ring_lvs-9 "one failing cell among passing ones fails the run" -body {
    set ::env(HONWICK_BUILD) $::ring_build
    lassign [run_command lib/run_magic rules/ring_lvs.tcl ring_clean ring_detached ring_clean_well] status output
    list $status [lindex [regexp -inline -line {^ring_lvs: .*$} $output] 0]
} -result {1 {ring_lvs: 2 passed, 1 failed}}

unset env(HONWICK_BUILD)
