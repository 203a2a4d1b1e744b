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
