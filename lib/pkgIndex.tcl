package ifneeded honwick 0.1 [list apply {{dir} {
    foreach file {tech common row ring_psub ring_nwell pair mirror caparray switch sizes} {
        source [file join $dir $file.tcl]
    }
    package provide honwick 0.1
}} $dir]
