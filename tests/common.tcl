# Helpers for the test files, sourced by each of them.

namespace import -force tcltest::*

# A fresh build folder for one test, set as the generators' output
proc test_build {name} {
    set dir [file join $::test_build $name]
    file delete -force $dir
    file mkdir $dir
    set honwick::build_dir $dir
    return $dir
}

# The error of a generator call, or "no error"
proc build_error {primitive name params} {
    test_build $name
    if {[catch {honwick::$primitive $name $params} message]} {
        return $message
    }
    return "no error"
}

proc written {name} {
    set dir $honwick::build_dir
    return [expr {[file exists [file join $dir mag $name.mag]] + [file exists [file join $dir spice $name.spice]]}]
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Instances of a generated subcircuit: {name nodes model w l}
proc netlist_devices {path} {
    set devices {}
    foreach line [split [honwick::read_file $path] \n] {
        if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+)u l=(\S+)u ng=1$} $line \
                -> name d g s b model w l]} {
            lappend devices [list $name [list $d $g $s $b] $model $w $l]
        }
    }
    return $devices
}

# The cell's GDS in the current build folder, written by Magic
proc write_gds {cell} {
    set path [file normalize [file join $honwick::build_dir $cell.gds]]
    load $cell -silent
    select top cell
    gds write $path
    return $path
}

# Run a command, returning {exit status, output}
proc run_command {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

# Apply a deliberate test bug, a patch file, to the copy in dir; what names
# the copied files in the error when it does not apply
proc apply_test_patch {dir patch what} {
    lassign [run_command patch -p1 --batch --forward -d $dir -i [file normalize $patch]] status output
    if {$status} {
        error "[file tail $patch] does not apply to $what: $output"
    }
}

# Benches

# The kit's model libraries and the tt corner, as signoff puts them at the top
# of a bench
proc kit_header {} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    return [list ".lib $kit/cornerMOSlv.lib mos_tt" ".lib $kit/cornerCAP.lib cap_typ" \
        ".temp 27" ".param vdd=1.2"]
}

# Run a deck in a fresh folder beside the given files: {status output}
proc run_deck {dir deck {files {}}} {
    file delete -force $dir
    file mkdir $dir
    write_text $dir/run.sp $deck
    dict for {name text} $files {
        write_text [file join $dir $name] $text
    }
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir/.spiceinit
    set here [pwd]
    cd $dir
    set ::env(PDK) ihp-sg13g2
    set result [run_command ngspice -b run.sp]
    cd $here
    return $result
}

# Run a bench deck at tt on the given netlists: {status, figures by name}
proc run_bench {name deck_path netlists pattern} {
    set dir [file normalize [file join $::test_build bench_$name]]
    set lines [split [honwick::read_file $deck_path] \n]
    set deck [join [concat [list [lindex $lines 0]] [kit_header] [list ".include cells.spice"] \
        [lrange $lines 1 end]] \n]
    lassign [run_deck $dir $deck [dict create cells.spice $netlists]] status output
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line "^${pattern} = (\\S+)\$" $output] {
        dict set figures $key $value
    }
    return [list $status $figures]
}

# Each cell's figure in the given format, or none or text where it is no number
proc bench_figures {figures cells format} {
    set out {}
    foreach cell $cells {
        if {![dict exists $figures $cell]} {
            lappend out $cell none
        } elseif {![string is double -strict [dict get $figures $cell]]} {
            lappend out $cell text
        } else {
            lappend out $cell [format $format [dict get $figures $cell]]
        }
    }
    return $out
}

# A cell's generated netlist with the subcircuit renamed to CELL_core and
# wrapped in one of the old name that adds the given lines. The core's ports
# are the wrapper's, but for those that rename maps to an inner node.
proc wrapped_cell {cell lines {rename {}}} {
    set netlist [honwick::read_file [file join build spice $cell.spice]]
    set ports [lindex [regexp -inline -line "^\\.subckt $cell (.*)\$" $netlist] 1]
    regsub -line "^\\.subckt $cell " $netlist ".subckt ${cell}_core " netlist
    regsub -line "^\\.ends $cell\$" $netlist ".ends ${cell}_core" netlist
    set inner [lmap port $ports {expr {[dict exists $rename $port] ? [dict get $rename $port] : $port}}]
    append netlist ".subckt $cell $ports\nxcore $inner ${cell}_core\n"
    append netlist [join $lines \n] "\n.ends $cell\n"
    return $netlist
}

# The generated netlists of the cells, each cell that plants names wrapped by
# the given command, which takes the cell and its plants
proc planted_netlists {cells plants wrap} {
    set text ""
    foreach cell $cells {
        if {[dict exists $plants $cell]} {
            append text [{*}$wrap $cell [dict get $plants $cell]]
        } else {
            append text [honwick::read_file [file join build spice $cell.spice]]
        }
    }
    return $text
}
