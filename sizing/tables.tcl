# Runs sizing/sweep.sp at one MOS corner and temperature and writes the
# nmos and pmos tables to build/sizing. Usage: tclsh sizing/tables.tcl CORNER TEMP
# (TEMP as m40, 27 or 125), from the project's root.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing table.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh sizing/tables.tcl CORNER TEMP"
    exit 2
}
lassign $argv corner temp
if {$corner ni {tt ss ff} || $temp ni {m40 27 125}} {
    puts stderr "tables: no corner $corner at $temp; the corners are tt, ss and ff at m40, 27 and 125"
    exit 2
}
set celsius [string map {m -} $temp]
set out [file join $root build sizing]
set run [file join $out run_${corner}_$temp]
file delete -force $run
file mkdir $run
file copy [file join $root sizing sweep.sp] $run
file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run
set header [open [file join $run corner.sp] w]
puts $header ".lib cornerMOSlv.lib mos_$corner"
puts $header ".temp $celsius"
close $header

set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
set here [pwd]
cd $run
set status [catch {exec ngspice -b sweep.sp > sweep.log 2>@1} message]
cd $here
if {$status} {
    puts stderr "tables: ngspice failed at $corner, $temp: $message (see $run/sweep.log)"
    exit 1
}

# One row a bias point: l vds vsb vgs, then the figures per um of width
set grid [sizing::sweep_grid [file join $root sizing sweep.sp]]
set lengths [dict get $grid lengths]
foreach type {nmos pmos} prefix {n p} {
    set rows {}
    foreach vds [dict get $grid vds] {
        foreach vsb [dict get $grid vsb] {
            set path [file join $run sweep_${vds}_$vsb.txt]
            if {[catch {sizing::read_sweep $path $prefix $lengths} points]} {
                puts stderr "tables: $points"
                exit 1
            }
            foreach point $points {
                lassign $point l vgs id gm gds cgg
                lappend rows [list $l $vds $vsb $vgs {*}[lmap value [list $id $gm $gds $cgg] \
                    {expr {$value / $sizing::finger}}]]
            }
        }
    }
    sizing::write_table [file join $out ${type}_${corner}_$temp.tbl] $rows \
        "$type at $corner, $celsius C, from sizing/sweep.sp by sizing/tables.tcl"
}
