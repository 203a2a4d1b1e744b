# The size table against each signoff configuration's list of cells.

source [file join [file dirname [info script]] common.tcl]

# Exit status and the lines of rules/cell_lists.tcl
proc lists {sizes config pending} {
    set dir tests/cases/lists
    lassign [run_command tclsh rules/cell_lists.tcl $dir/$sizes $dir/$config $dir/$pending] status output
    set lines {}
    foreach line [split $output \n] {
        if {$line eq "child process exited abnormally"} {
            continue
        }
        regsub -all {tests/cases/lists/} $line {} line
        lappend lines $line
    }
    return [list $status $lines]
}

test cells-lists-1 "equal lists agree" -body {
    lists sizes_two.tcl config_two.toml pending_none
} -result {0 {{cell_lists: sizes_two.tcl and config_two.toml agree}}}

test cells-lists-2 "a cell missing from the configuration fails" -body {
    lists sizes_two.tcl config_one.toml pending_b
} -result {1 {{cell_lists: cell_b is in sizes_two.tcl but not in config_one.toml}}}

test cells-lists-3 "a cell missing from the size table fails" -body {
    lists sizes_one.tcl config_two.toml pending_none
} -result {1 {{cell_lists: cell_b is in config_two.toml but not in sizes_one.tcl, and pending_none has no row lists:drc:cell_b} {cell_lists: cell_b is in config_two.toml but not in sizes_one.tcl, and pending_none has no row lists:lvs:cell_b}}}

test cells-lists-4 "a cell not built yet passes while its drc and lvs rows are pending" -body {
    lindex [lists sizes_one.tcl config_two.toml pending_b] 0
} -result 0

test cells-lists-5 "a drc row alone does not excuse a missing cell" -body {
    lists sizes_one.tcl config_two.toml pending_b_drc
} -result {1 {{cell_lists: cell_b is in config_two.toml but not in sizes_one.tcl, and pending_b_drc has no row lists:lvs:cell_b}}}

test cells-lists-6 "rows under another configuration's name do not count" -body {
    lindex [lists sizes_one.tcl config_two.toml pending_other] 0
} -result 1

test cells-lists-7 "a cell listed twice fails" -body {
    lists sizes_two.tcl config_twice.toml pending_none
} -result {1 {{cell_lists: cell_a is listed twice in config_twice.toml}}}

test cells-lists-8 "an unclosed cells list fails" -body {
    lists sizes_two.tcl config_garbled.toml pending_none
} -result {1 {{cell_lists: config_garbled.toml: no complete 'cells = [...]' list}}}

test cells-lists-9 "an unquoted cell fails" -body {
    lists sizes_two.tcl config_bad_entry.toml pending_none
} -result {1 {{cell_lists: config_bad_entry.toml: unreadable cell entry 'cell_b'}}}

test cells-lists-10 "a size table that does not parse fails" -body {
    lindex [lists sizes_garbled.tcl config_two.toml pending_none] 0
} -result 1

test cells-lists-11 "a missing configuration fails" -body {
    lists sizes_two.tcl no_such.toml pending_none
} -result {1 {{cell_lists: there is no file no_such.toml}}}

test cells-lists-12 "a missing pending list fails" -body {
    lindex [lists sizes_two.tcl config_two.toml no_such_pending] 0
} -result 1

test cells-project-1 "the library's size table and signoff/primitives.toml agree" -body {
    lindex [run_command tclsh rules/cell_lists.tcl lib/sizes.tcl signoff/primitives.toml signoff/pending] 0
} -result 0

test cells-project-2 "the edge cells' size table and signoff/edges.toml agree" -body {
    lindex [run_command tclsh rules/cell_lists.tcl lib/edge_sizes.tcl signoff/edges.toml signoff/pending] 0
} -result 0

test cells-names-1 "the Makefile's names for one primitive" -body {
    lindex [run_command tclsh lib/cell_names.tcl lib/edge_sizes.tcl ring_psub] 1
} -result {edge_ring_psub_min edge_ring_psub_max}

test cells-names-2 "a garbled size table gives no names and fails" -body {
    lindex [run_command tclsh lib/cell_names.tcl tests/cases/lists/sizes_garbled.tcl] 0
} -result 1

test cells-make-1 "make stops when it can read no cell names" -body {
    lassign [run_command make -s -n HONWICK_SIZES=tests/cases/lists/sizes_garbled.tcl cells] status output
    list [expr {$status != 0}] [string match "*no cell names could be read*" $output]
} -result {1 1}
