# Device tables of the sizing: reading the sweeps, writing and reading the
# tables, and looking figures up between their grid points.

if {[info commands honwick::read_file] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib common.tcl]
}

namespace eval sizing {
    variable columns {l vds vsb vgs id_w gm_id gm_gds cgg_w gm_w gds_w}
    variable deck [file join [file dirname [file normalize [info script]]] sweep.sp]
}

# The grid that a sweep deck covers, read from the deck itself: the devices'
# one finger width and their lengths (um), and the drain and body voltages
proc sizing::sweep_grid {path} {
    set text [honwick::read_file $path]
    set widths {}
    set lengths {}
    foreach {all w l} [regexp -all -inline -line {^xn\d+ .* w=(\S+)u l=(\S+)u$} $text] {
        lappend widths $w
        lappend lengths $l
    }
    if {[llength $lengths] == 0 || [llength [lsort -unique $widths]] != 1} {
        error "$path: no nmos devices of one finger width"
    }
    if {![regexp -line {^foreach vds (.+)$} $text -> vds] ||
        ![regexp -line {^\s*foreach vsb (.+)$} $text -> vsb]} {
        error "$path: no foreach over vds and vsb"
    }
    return [dict create finger [lindex $widths 0] lengths $lengths vds $vds vsb $vsb]
}

namespace eval sizing {
    # Width of the one finger that the sweep takes, in um
    variable finger [dict get [sweep_grid $deck] finger]
}

# The points of one wrdata file: {l vgs id gm gds cgg} for each length and Vgs
proc sizing::read_sweep {path prefix lengths} {
    set lines [split [string trim [honwick::read_file $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set model [expr {$prefix eq "n" ? "nsg13_lv_nmos" : "nsg13_lv_pmos"}]
    set points {}
    for {set k 1} {$k <= [llength $lengths]} {incr k} {
        set index [dict create]
        foreach figure {ids gm gds cgg} {
            set name "@n.x$prefix$k.$model\[$figure\]"
            set column [lsearch -exact $names $name]
            if {$column < 0} {
                error "$path has no column $name"
            }
            dict set index $figure $column
        }
        foreach line [lrange $lines 1 end] {
            set values [regexp -all -inline {\S+} $line]
            if {[llength $values] != [llength $names]} {
                error "$path: unreadable line '$line'"
            }
            set row [list [lindex $lengths [expr {$k - 1}]] [lindex $values 0]]
            foreach figure {ids gm gds cgg} {
                set value [lindex $values [dict get $index $figure]]
                if {![string is double -strict $value]} {
                    error "$path: unreadable value '$value'"
                }
                lappend row [expr {abs($value)}]
            }
            lappend points $row
        }
    }
    return $points
}

# The text of a table, plain or gzipped by its name
proc sizing::read_text {path} {
    if {[file extension $path] ne ".gz"} {
        return [honwick::read_file $path]
    }
    if {![file isfile $path]} {
        error "there is no file $path"
    }
    set in [open $path rb]
    set data [read $in]
    close $in

    # Whole, so that a cut or damaged file fails its length and CRC checks
    if {[catch {zlib gunzip $data} text]} {
        error "$path is no readable gzip file: $text"
    }
    return [encoding convertfrom utf-8 $text]
}

# The kit as its CHANGELOG.md names it, and a CRC of the lv MOS models, since
# the kit carries no release number of its own
proc sizing::kit_version {kit} {
    set log [file join $kit CHANGELOG.md]
    if {![regexp -line {^## (\[.+)$} [honwick::read_file $log] -> release]} {
        error "$log names no release"
    }
    set crc 0
    foreach part {models/cornerMOSlv.lib models/sg13g2_moslv_mod.lib osdi/psp103.osdi} {
        set path [file join $kit libs.tech ngspice $part]
        if {![file isfile $path]} {
            error "there is no file $path"
        }
        set in [open $path rb]
        set crc [zlib crc32 [read $in] $crc]
        close $in
    }
    return [format "%s %s, lv MOS models crc32 %08x" [file tail $kit] [string trim $release] $crc]
}

# Gzipped when the name ends in .gz, with the header's lines first
proc sizing::write_table {path rows header} {
    variable columns
    file mkdir [file dirname $path]
    set out [open $path.tmp wb]
    if {[file extension $path] eq ".gz"} {
        zlib push gzip $out -level 9
    }
    foreach line $header {
        puts $out "# $line"
    }
    puts $out "# per um of width: [join $columns]"
    foreach row $rows {
        lassign $row l vds vsb vgs id gm gds cgg
        set ratio [expr {$id > 0 ? $gm / $id : 0}]
        set gain [expr {$gds > 0 ? $gm / $gds : 0}]
        puts $out [format "%g %g %g %.3f %.6e %.6e %.6e %.6e %.6e %.6e" \
            $l $vds $vsb $vgs $id $ratio $gain $cgg $gm $gds]
    }
    close $out
    file rename -force $path.tmp $path
}

# A table: dict of grid key {l vds vsb} to rows sorted by Vgs, each a dict of
# the columns
proc sizing::load_table {path} {
    variable columns
    set lines [split [string trim [read_text $path]] \n]
    set first 0
    while {[string match "#*" [lindex $lines $first]]} {
        incr first
    }
    set header [lindex $lines [expr {$first - 1}]]
    if {$header ne "# per um of width: [join $columns]"} {
        error "$path is not a device table: its header is '$header'"
    }
    set table [dict create]
    foreach line [lrange $lines $first end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "$path: unreadable line '$line'"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path: unreadable value '$value'"
            }
        }
        set row [dict create]
        foreach column $columns value $values {
            dict set row $column $value
        }
        dict lappend table [lrange $values 0 2] $row
    }
    if {[dict size $table] == 0} {
        error "$path holds no rows"
    }
    return $table
}

proc sizing::grid {table position} {
    return [lsort -real -unique [lmap key [dict keys $table] {lindex $key $position}]]
}

# Neighbouring grid values around x, with the weight of the upper one
proc sizing::bracket {values x what} {
    if {$x < [lindex $values 0] - 1e-9 || $x > [lindex $values end] + 1e-9} {
        error "$what = $x is outside the table's [lindex $values 0] to [lindex $values end]"
    }
    for {set i 0} {$i < [llength $values] - 1} {incr i} {
        set a [lindex $values $i]
        set b [lindex $values [expr {$i + 1}]]
        if {$x <= $b + 1e-9} {
            return [list $a $b [expr {($x - $a) / ($b - $a)}]]
        }
    }
    return [list [lindex $values end] [lindex $values end] 0.0]
}

# A column at Vgs on one grid key, linear between the swept points
proc sizing::on_curve {rows column vgs} {
    set first [dict get [lindex $rows 0] vgs]
    set last [dict get [lindex $rows end] vgs]
    if {$vgs < $first - 1e-9 || $vgs > $last + 1e-9} {
        error "vgs = $vgs is outside the table's $first to $last"
    }
    for {set i 0} {$i < [llength $rows] - 1} {incr i} {
        set a [lindex $rows $i]
        set b [lindex $rows [expr {$i + 1}]]
        set va [dict get $a vgs]
        set vb [dict get $b vgs]
        if {$vgs <= $vb + 1e-9} {
            set t [expr {($vgs - $va) / ($vb - $va)}]
            return [expr {(1 - $t) * [dict get $a $column] + $t * [dict get $b $column]}]
        }
    }
    return [dict get [lindex $rows end] $column]
}

# A column at a bias: L on the grid, Vds and Vsb between grid points
proc sizing::lookup {table column l vds vsb vgs} {
    if {[format %g $l] ni [lmap value [grid $table 0] {format %g $value}]} {
        error "l = $l is not one of the table's lengths [grid $table 0]"
    }
    lassign [bracket [grid $table 1] $vds vds] d0 d1 td
    lassign [bracket [grid $table 2] $vsb vsb] s0 s1 ts
    set sum 0.0
    foreach d [list $d0 $d1] wd [list [expr {1 - $td}] $td] {
        foreach s [list $s0 $s1] ws [list [expr {1 - $ts}] $ts] {
            if {$wd * $ws == 0} {
                continue
            }
            set key [list [format %g $l] [format %g $d] [format %g $s]]
            if {![dict exists $table $key]} {
                error "the table has no sweep at l $l, vds $d, vsb $s"
            }
            set sum [expr {$sum + $wd * $ws * [on_curve [dict get $table $key] $column $vgs]}]
        }
    }
    return $sum
}

# The Vgs at which a column reaches a value, by bisection between the
# table's limits; the column must be monotonic in Vgs there
proc sizing::solve_vgs {table column value l vds vsb {low 0.05} {high 1.2}} {
    set f_low [expr {[lookup $table $column $l $vds $vsb $low] - $value}]
    set f_high [expr {[lookup $table $column $l $vds $vsb $high] - $value}]
    if {$f_low * $f_high > 0} {
        error "$column = $value is not reached for vgs $low to $high at l $l, vds $vds, vsb $vsb"
    }
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {($low + $high) / 2}]
        set f_mid [expr {[lookup $table $column $l $vds $vsb $mid] - $value}]
        if {$f_low * $f_mid <= 0} {
            set high $mid
        } else {
            set low $mid
            set f_low $f_mid
        }
    }
    return [expr {($low + $high) / 2}]
}
