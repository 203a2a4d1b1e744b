# Helpers shared by the primitives.

namespace eval honwick {
    variable build_dir build
    # While set, painting is mirrored about this horizontal line, in nm
    variable mirror_axis ""
}

# Parameters
#
# A spec is a list of {name kind default ...}: kind "length" takes a minimum
# and a maximum in um and must sit on the layout grid, "count" takes integer
# limits, "units" a list of whole numbers with their limits and the most
# entries, "choice" a list of words and "net" a SPICE node name.
proc honwick::check_params {cell spec params} {
    set known {}
    foreach entry $spec {
        lappend known [lindex $entry 0]
    }
    foreach key [dict keys $params] {
        if {$key ni $known} {
            error "$cell: unknown parameter $key (known: [join $known {, }])"
        }
    }

    set result [dict create]
    foreach entry $spec {
        lassign $entry name kind default
        set value [expr {[dict exists $params $name] ? [dict get $params $name] : $default}]
        switch -- $kind {
            length {
                if {![string is double -strict $value]} {
                    error "$cell: parameter $name must be a length in um, not '$value'"
                }
                check_range $cell $name $value " um" {*}[lrange $entry 3 4]
                set grid [rule grid]
                set steps [expr {$value / $grid}]
                if {abs($steps - round($steps)) > 1e-6} {
                    error "$cell: parameter $name = $value um is off the $grid um grid"
                }
                dict set result $name [nm $value]
            }
            count {
                if {![string is integer -strict $value]} {
                    error "$cell: parameter $name must be a whole number, not '$value'"
                }
                check_range $cell $name $value "" {*}[lrange $entry 3 4]
                dict set result $name [expr {int($value)}]
            }
            units {
                lassign [lrange $entry 3 5] low high most
                if {[catch {llength $value} entries] || $entries < 1 || $entries > $most} {
                    error "$cell: parameter $name must be a list of 1 to $most whole numbers, not '$value'"
                }
                foreach item $value {
                    if {![string is integer -strict $item]} {
                        error "$cell: parameter $name must be a list of whole numbers, not '$value'"
                    }
                    check_range $cell $name $item "" $low $high
                }
                dict set result $name [lmap item $value {expr {int($item)}}]
            }
            choice {
                set words [lindex $entry 3]
                if {$value ni $words} {
                    error "$cell: parameter $name = '$value' is not one of [join $words {, }]"
                }
                dict set result $name $value
            }
            net {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                    error "$cell: parameter $name = '$value' is not a net name"
                }
                dict set result $name $value
            }
            default {
                error "$cell: parameter $name has an unknown kind $kind"
            }
        }
    }
    return $result
}

proc honwick::check_range {cell name value unit low high} {
    if {$value < $low} {
        error "$cell: parameter $name = $value$unit is below its limit of $low$unit"
    }
    if {$value > $high} {
        error "$cell: parameter $name = $value$unit is above its limit of $high$unit"
    }
}

proc honwick::check_cell_name {name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "cell name '$name' must be lower case letters, digits and underscores"
    }
}

# Files

proc honwick::read_file {path} {
    if {![file isfile $path]} {
        error "there is no file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Load a cell that the build wrote and extract it into scratch after the given
# "extract" settings; returns the .ext file
proc honwick::extract_built {cell build scratch {settings {}}} {
    set layout [file join $build mag $cell.mag]
    if {![file isfile $layout]} {
        error "there is no file $layout"
    }
    load [file rootname $layout]
    return [extract_loaded $cell $scratch $settings]
}

# Extract the loaded cell into scratch after the given "extract" settings
proc honwick::extract_loaded {cell scratch {settings {}}} {
    select top cell
    extract path $scratch
    foreach setting $settings {
        extract {*}$setting
    }
    extract all
    return [file join $scratch $cell.ext]
}

# Units
#
# Geometry is kept in integer nm and painted in um, on the 5 nm grid.
proc honwick::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

# A printed number's value and one unit of its last printed digit, or an error
proc honwick::printed_number {text} {
    if {![regexp {^[-+]?[0-9]+(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$} $text -> decimals exponent]} {
        error "garbled number '$text'"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    scan $exponent %d exponent
    return [list [expr {double($text)}] [expr {10.0 ** ($exponent - [string length $decimals])}]]
}

proc honwick::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Round a length in um up to the grid, in nm
proc honwick::ceil_nm {um} {
    set grid [nm [rule grid]]
    return [expr {int(ceil($um * 1000.0 / $grid - 1e-9)) * $grid}]
}

proc honwick::snap {nm} {
    set grid [nm [rule grid]]
    return [expr {int(floor(double($nm) / $grid)) * $grid}]
}

proc honwick::rule_nm {name} {
    return [nm [rule $name]]
}

# Painting

proc honwick::paint_box {layer x0 y0 x1 y1} {
    variable mirror_axis
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer box $x0 $y0 $x1 $y1"
    }
    if {$mirror_axis ne ""} {
        lassign [mirror_box [list $x0 $y0 $x1 $y1] $mirror_axis] x0 y0 x1 y1
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc honwick::mirror_box {box axis} {
    lassign $box x0 y0 x1 y1
    return [list $x0 [expr {2 * $axis - $y1}] $x1 [expr {2 * $axis - $y0}]]
}

# Run a drawing script upside down, mirrored about y = axis
proc honwick::mirrored {axis script} {
    variable mirror_axis
    set mirror_axis $axis
    set status [catch {uplevel 1 $script} result options]
    set mirror_axis ""
    return -options $options $result
}

# A square box of the given side in nm centred on (x, y)
proc honwick::square {x y size} {
    set half [expr {$size / 2}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# The area of one cut centred on (x, y).  Magic paints a contact type over
# the cut's area, and its output rules put Via1 to Via4 cuts 5 nm inside it.
proc honwick::paint_cut {kind x y} {
    switch -- $kind {
        cont { set half [expr {[rule_nm Cnt.a] / 2}] }
        via1 { set half [expr {[rule_nm V1.a] / 2 + 5}] }
        via2 { set half [expr {[rule_nm V2.a] / 2 + 5}] }
        via3 -
        via4 { set half [expr {[rule_nm Vn.a] / 2 + 5}] }
        default { error "unknown cut $kind" }
    }
    return [square $x $y [expr {2 * $half}]]
}

proc honwick::paint_via {layer x y} {
    paint_box $layer {*}[paint_cut $layer $x $y]
}

proc honwick::box_union {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                 [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

proc honwick::box_um {box} {
    set out {}
    foreach value $box {
        lappend out [um $value]
    }
    return $out
}

# Cells and pins

proc honwick::new_cell {name} {
    check_cell_name $name
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "cell $name is drawn twice in one run"
    }
    cellname create $name
    load $name -silent
    select top cell
    edit
}

# Label a port on metal, numbered in the order of the subcircuit's ports.
proc honwick::pin {name layer index box} {
    box values {*}[box_um $box]
    label $name c $layer
    select area label
    port make $index
    select clear
    return [list $name [list layer $layer box [box_um $box]]]
}

# Save through the cell's file path: "save PATH" would rename the cell to PATH.
proc honwick::save_cell {name} {
    variable build_dir
    set folder [file normalize [file join $build_dir mag]]
    file mkdir $folder
    cellname filepath $name $folder
    select top cell
    save
}

proc honwick::write_spice {name generator ports lines} {
    variable build_dir
    file mkdir [file join $build_dir spice]
    set path [file join $build_dir spice $name.spice]
    set out [open $path.tmp w]
    puts $out "* $name: generated by lib/$generator.tcl, do not edit"
    puts $out ".subckt $name [join $ports]"
    foreach line $lines {
        puts $out $line
    }
    puts $out ".ends $name"
    close $out
    file rename -force $path.tmp $path
    return $path
}

# Draws a block's primitive cells and writes its netlist: the top subcircuit,
# made only of their instances, followed by the cells' subcircuits. Cells map
# each name to {primitive params}; instances are {instance cell nets} triples.
# Returns each cell's drawn result.
proc honwick::block_netlist {name generator ports cells instances} {
    variable build_dir
    set drawn [dict create]
    set subcircuits {}
    dict for {cell entry} $cells {
        lassign $entry primitive params
        dict set drawn $cell [$primitive $cell $params]
        lappend subcircuits [read_file [file join $build_dir spice $cell.spice]]
    }

    set lines {}
    foreach {instance cell nets} $instances {
        set cell_ports [dict get $drawn $cell nets]
        if {[llength $nets] != [llength $cell_ports]} {
            error "netlist: $instance has [llength $nets] nets for the ports $cell_ports of $cell"
        }
        lappend lines "$instance [join $nets] $cell"
    }

    set path [file join $build_dir spice $name.spice]
    set out [open $path.tmp w]
    puts $out "* $name: generated by $generator, do not edit"
    puts $out ".subckt $name [join $ports]"
    puts $out [join $lines \n]
    puts $out ".ends $name"
    puts $out ""
    puts $out [join $subcircuits \n]
    close $out
    file rename -force $path.tmp $path
    puts "wrote $path"
    return $drawn
}

# A drawn cell's bounding box, from a primitive's result, in its own nm
proc honwick::drawn_bbox {result} {
    lmap value [dict get $result bbox] {nm $value}
}

# A drawn cell's pin box, placed with the given shift, in the top cell's nm
proc honwick::placed_pin {result port shift} {
    lassign $shift dx dy
    lassign [dict get $result pins $port box] x0 y0 x1 y1
    list [expr {[nm $x0] + $dx}] [expr {[nm $y0] + $dy}] [expr {[nm $x1] + $dx}] [expr {[nm $y1] + $dy}]
}

proc honwick::centre_x {box} {
    expr {([lindex $box 0] + [lindex $box 2]) / 2}
}

# How far Metal4 or Metal5 reaches past the centre of a Via3 or Via4 on its
# line: the cut's painted half and the endcap enclosure (Vn.c1)
proc honwick::via_reach {} {
    expr {[rule_nm Vn.a] / 2 + 5 + [rule_nm Vn.c1]}
}

# Places a drawn cell with its bounding box's lower left at (x, y), in nm;
# returns the shift from the cell's own coordinates
proc honwick::place_cell {cell result x y instance} {
    lassign [drawn_bbox $result] x0 y0
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $instance
    select clear
    list [expr {$x - $x0}] [expr {$y - $y0}]
}

# One finger of a kit device, w and l in nm.
proc honwick::mos_line {instance drain gate source body type w l} {
    set model [dict get {n sg13_lv_nmos p sg13_lv_pmos} $type]
    return [format "X%s %s %s %s %s %s w=%su l=%su ng=1" \
        $instance $drain $gate $source $body $model [um $w] [um $l]]
}

# Tap ring
#
# Four sides of tap diffusion, each with one line of contacts and covered by
# Metal1, drawn around the inside box.  The side lines of contacts stop one
# contact space short of the top and bottom ones, so that no two cuts meet.
proc honwick::tap_ring {diffusion contact inside tap} {
    lassign $inside x0 y0 x1 y1
    set cut [rule_nm Cnt.a]
    set enclosure [rule_nm Cnt.c]
    set space [rule_nm Cnt.b]
    set offset [snap [expr {($tap - $cut) / 2}]]

    set sides [dict create \
        bottom [list [expr {$x0 - $tap}] [expr {$y0 - $tap}] [expr {$x1 + $tap}] $y0] \
        top    [list [expr {$x0 - $tap}] $y1 [expr {$x1 + $tap}] [expr {$y1 + $tap}]] \
        left   [list [expr {$x0 - $tap}] $y0 $x0 $y1] \
        right  [list $x1 $y0 [expr {$x1 + $tap}] $y1]]
    dict for {side rect} $sides {
        paint_box $diffusion {*}$rect
        paint_box metal1 {*}$rect
    }

    set cut_x0 [expr {$x0 - $tap + $enclosure}]
    set cut_x1 [expr {$x1 + $tap - $enclosure}]
    set bottom_y [expr {$y0 - $tap + $offset}]
    set top_y [expr {$y1 + $offset}]
    paint_box $contact $cut_x0 $bottom_y $cut_x1 [expr {$bottom_y + $cut}]
    paint_box $contact $cut_x0 $top_y $cut_x1 [expr {$top_y + $cut}]

    set side_y0 [expr {$bottom_y + $cut + $space}]
    set side_y1 [expr {$top_y - $space}]
    foreach left_x [list [expr {$x0 - $tap + $offset}] [expr {$x1 + $offset}]] {
        paint_box $contact $left_x $side_y0 [expr {$left_x + $cut}] $side_y1
    }

    return [dict create sides $sides \
        outer [list [expr {$x0 - $tap}] [expr {$y0 - $tap}] [expr {$x1 + $tap}] [expr {$y1 + $tap}]]]
}

# The narrowest diffusion that holds a line of contacts, in um
proc honwick::contact_width {} {
    return [expr {([rule_nm Cnt.a] + 2 * [rule_nm Cnt.c]) / 1000.0}]
}

# Parameters of a transistor primitive: its fingers, its own, and its ring's
# tap. A finger holds a contact across its width.
proc honwick::mos_spec {l_default own} {
    set narrow [contact_width]
    return [concat \
        [list {type choice n {n p}} \
              [list w length 1.0 $narrow 20.0] \
              [list l length $l_default [rule Gat.a] 10.0]] \
        $own \
        [list [list tap length 0.4 $narrow 2.0]]]
}

# Ring cells
#
# A ring primitive on its own: the inside box from the origin, its one net
# labelled on the bottom side, and a subcircuit with that net as its port.
proc honwick::ring_spec {} {
    return [list \
        {inside_width length 5.0 1.0 200.0} \
        {inside_height length 5.0 1.0 200.0} \
        [list tap length 0.4 [contact_width] 2.0] \
        {net net B}]
}

proc honwick::ring_cell {name generator params} {
    set p [check_params $name [ring_spec] $params]
    dict with p {}

    new_cell $name
    set ring [${generator}_draw [list 0 0 $inside_width $inside_height] $tap]
    set pins [pin $net metal1 1 [dict get $ring sides bottom]]
    save_cell $name
    write_spice $name $generator [list $net] {}

    return [dict create bbox [box_um [dict get $ring bbox]] pins $pins nets [list $net]]
}
