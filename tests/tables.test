# The committed device tables against ones made afresh: sizing/compare_tables.tcl
# on the tables in tests/cases/tables.

source [file join [file dirname [info script]] common.tcl]
source sizing/compare_tables.tcl

set tables_cases tests/cases/tables
set tables_dir [file join $::test_build tables]
file mkdir $tables_dir

proc compare_with_good {name} {
    sizing::compare_tables $::tables_cases/good.tbl [file join $::tables_cases $name]
}

# The script's exit status and its lines
proc compare_script {args} {
    lassign [run_command tclsh sizing/compare_tables.tcl {*}$args] status output
    list $status [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
}

# Comparison

test tables-compare-1 "equal tables pass" -body {
    compare_with_good good.tbl
} -result {}

test tables-compare-2 "a figure one unit off in its last printed digit passes" -body {
    compare_with_good within.tbl
} -result {}

test tables-compare-3 "a figure just past one unit of its last digit fails, naming line and values" -body {
    compare_with_good past.tbl
} -result {{tests/cases/tables/good.tbl:4: id_w committed 1.010899e-05, regenerated 1.01090001e-05}}

test tables-compare-4 "a zero that is no longer zero fails, however small" -body {
    compare_with_good zero.tbl
} -result {{tests/cases/tables/good.tbl:7: id_w committed 0.000000e+00, regenerated 1.000000e-20}}

test tables-compare-5 "a bias point off the committed grid fails" -body {
    compare_with_good grid.tbl
} -result {{tests/cases/tables/good.tbl:5: vgs committed 0.510, regenerated 0.515}}

test tables-compare-6 "another kit in the first line is no figure and passes" -body {
    compare_with_good other_kit.tbl
} -result {}

test tables-compare-7 "a table without the first line fails, on either side" -body {
    list [compare_with_good no_header.tbl] \
        [sizing::compare_tables $tables_cases/no_header.tbl $tables_cases/good.tbl]
} -result {{{tests/cases/tables/no_header.tbl:1: no header saying how the table was made: '# nmos at tt, 27 C, from sizing/sweep.sp'}} {{tests/cases/tables/no_header.tbl:1: no header saying how the table was made: '# nmos at tt, 27 C, from sizing/sweep.sp'}}}

test tables-compare-8 "a missing line and an extra line fail" -body {
    list [compare_with_good missing_line.tbl] [compare_with_good extra_line.tbl]
} -result {{{tests/cases/tables/good.tbl:7: missing from tests/cases/tables/missing_line.tbl}} {{tests/cases/tables/good.tbl:8: extra line in tests/cases/tables/extra_line.tbl: '1 0.4 0 0.530 1.254123e-05 6.877081e+00 2.320000e+01 7.341000e-15 8.631000e-05 3.720000e-06'}}}

test tables-compare-9 "an extra column fails" -body {
    compare_with_good extra_column.tbl
} -result {{tests/cases/tables/good.tbl:5: 10 columns committed, 11 regenerated, 10 in a table}}

test tables-compare-10 "a garbled number fails, on either side" -body {
    list [compare_with_good garbled.tbl] \
        [sizing::compare_tables $tables_cases/garbled.tbl $tables_cases/good.tbl]
} -result {{{tests/cases/tables/good.tbl:4: gm_id regenerated: garbled number '7.5766x9e+00'}} {{tests/cases/tables/garbled.tbl:4: gm_id committed: garbled number '7.5766x9e+00'}}}

test tables-compare-11 "a missing table fails" -body {
    compare_with_good no_such.tbl
} -result {{there is no file tests/cases/tables/no_such.tbl}}

test tables-compare-12 "a gzipped table equal to the plain one passes" -body {
    set path [file join $tables_dir good.tbl.gz]
    set out [open $path wb]
    zlib push gzip $out
    puts -nonewline $out [honwick::read_file $tables_cases/good.tbl]
    close $out
    compare_with_good $path
} -result {}

test tables-compare-13 "a gzipped table cut short fails" -body {
    set data [zlib gzip [honwick::read_file $tables_cases/good.tbl]]
    set path [file join $tables_dir cut.tbl.gz]
    set out [open $path wb]
    puts -nonewline $out [string range $data 0 end-4]
    close $out
    string match "*/cut.tbl.gz is no readable gzip file*" [lindex [compare_with_good $path] 0]
} -result 1

test tables-compare-14 "a file under a gzip name that is not gzipped fails" -body {
    string match "*/not_gzip.tbl.gz is no readable gzip file*" [lindex [compare_with_good not_gzip.tbl.gz] 0]
} -result 1

# The script itself

test tables-script-1 "the script fails on a difference and prints both values" -body {
    compare_script $tables_cases/good.tbl $tables_cases/good.tbl $tables_cases/good.tbl $tables_cases/past.tbl
} -result {1 {{tables: tests/cases/tables/good.tbl equals tests/cases/tables/good.tbl within the last printed digit} {tests/cases/tables/good.tbl:4: id_w committed 1.010899e-05, regenerated 1.01090001e-05} {tables: tests/cases/tables/past.tbl does not match tests/cases/tables/good.tbl}}}

test tables-script-2 "the script passes on equal tables" -body {
    lindex [compare_script $tables_cases/good.tbl $tables_cases/within.tbl] 0
} -result 0

test tables-script-3 "the script fails when a table of a pair is not given" -body {
    lindex [compare_script $tables_cases/good.tbl] 0
} -result 2

# Reading

test tables-load-1 "the reader takes the first line and the grid from a table" -body {
    dict keys [sizing::load_table $tables_cases/good.tbl]
} -result {{1 0.4 0} {1 0 0}}

test tables-load-2 "a comment among the rows is an unreadable line" -body {
    catch {sizing::load_table $tables_cases/mid_comment.tbl} message
    set message
} -result {tests/cases/tables/mid_comment.tbl: unreadable line '# a comment among the rows'}

# The printed-number reader that the tables' and the datasheet's comparisons share
test tables-number-1 "a number's last printed digit, with a zero-led exponent read as decimal" -body {
    list [honwick::printed_number 1.50e-08] [honwick::printed_number -12.5] [honwick::printed_number 7]
} -result {{1.5e-8 1e-10} {-12.5 0.1} {7.0 1.0}}

test tables-number-2 "a garbled number and one without a digit before its point fail" -body {
    list [catch {honwick::printed_number 6O.1} message] $message [catch {honwick::printed_number .5}]
} -result {1 {garbled number '6O.1'} 1}

test tables-number-3 "the datasheet's comparison takes a zero-led exponent within its last digit" -body {
    source views/check_datasheet.tcl
    list [check_datasheet::cells_match "2.0e-08 fF" "2.1e-08 fF"] [check_datasheet::cells_match "2.0e-08 fF" "2.2e-08 fF"]
} -result {1 0}
