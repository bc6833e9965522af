# ninramp layout library: grid, parameters, shapes, contacts, vias, pins, tap rings

namespace eval nr {
    # every coordinate is an integer in nm on the 5 nm manufacturing grid
    variable grid 5

    # drawn dimensions on IHP SG13G2 (nm)
    variable rule
    array set rule {
        cont          160
        cont_gate     110
        cont_diff      70
        poly_ext      180
        poly_cont      70
        via           200
        via_m_dir      45
        w_min         150
        l_min         130
    }
}

# Errors

proc nr::fail {message} {
    return -code error -errorcode {NINRAMP PARAM} "ninramp: $message"
}

# Grid and units

proc nr::nm {um} {
    variable grid
    if {![string is double -strict $um]} {
        nr::fail "'$um' is not a number"
    }
    set exact [expr {$um * 1000.0}]
    set value [expr {round($exact)}]
    if {abs($exact - $value) > 1e-6 || $value % $grid != 0} {
        nr::fail "$um um is off the $grid nm grid"
    }
    return $value
}

proc nr::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc nr::snap_up {nm} {
    variable grid
    return [expr {(($nm + $grid - 1) / $grid) * $grid}]
}

# Parameter files
#
# A parameter file is a Tcl list of cell names and parameter dicts, read as
# data and never evaluated.

proc nr::read_params {path} {
    if {![file readable $path]} {
        nr::fail "cannot read parameter file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        lappend lines $line
    }
    set body [join $lines \n]

    if {![info complete $body] || [catch {llength $body} count]} {
        nr::fail "$path is not a list of cell names and parameter sets"
    }
    if {$count % 2 != 0} {
        nr::fail "$path does not pair every cell name with a parameter set"
    }
    set cells [dict create]
    foreach {name params} $body {
        if {![regexp {^nr_[a-z0-9_]+$} $name]} {
            nr::fail "$path: '$name' is not a cell name with the nr_ prefix"
        }
        if {[catch {dict size $params}] || [llength $params] % 2 != 0} {
            nr::fail "$path: the parameters of $name are not key and value pairs"
        }
        if {[dict exists $cells $name]} {
            nr::fail "$path: $name is given twice"
        }
        dict set cells $name $params
    }
    if {[dict size $cells] == 0} {
        nr::fail "$path holds no cell"
    }
    return $cells
}

# Merge user values over defaults, refusing keys the generator does not know
# and keys that it needs but that have no default.
proc nr::merge_params {generator defaults required params} {
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key] && $key ni $required} {
            nr::fail "$generator: unknown parameter '$key'"
        }
    }
    foreach key $required {
        if {![dict exists $params $key]} {
            nr::fail "$generator: missing parameter '$key'"
        }
    }
    return [dict merge $defaults $params]
}

# A leading zero is refused, because Tcl would read 030 as octal 24
proc nr::require_integer {generator key value min max} {
    if {![regexp {^-?(0|[1-9][0-9]*)$} $value] || $value < $min || $value > $max} {
        nr::fail "$generator: $key must be an integer from $min to $max, not '$value'"
    }
}

# Shapes
#
# Geometry is built as a list of shapes {layer x0 y0 x1 y1} in nm, so that the
# same code serves the Magic drawing and the tests.

proc nr::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    return [list $layer $x0 $y0 $x1 $y1]
}

proc nr::bbox {shapes {layers {}}} {
    set box {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {[llength $layers] && $layer ni $layers} continue
        if {$box eq {}} {
            set box [list $x0 $y0 $x1 $y1]
        } else {
            lassign $box bx0 by0 bx1 by1
            set box [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] \
                          [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
        }
    }
    return $box
}

proc nr::shift {shapes dx dy} {
    set moved {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        lappend moved [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                                   [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return $moved
}

# A generator's geometry moved by (dx, dy): shapes {layer x0 y0 x1 y1},
# pins {net layer x0 y0 x1 y1}, rings {kind supply x0 y0 x1 y1 width} with
# the ring's inside as the box, and the placement {label row x y}
proc nr::move_geometry {geometry dx dy} {
    set moved [dict create]
    dict for {key items} $geometry {
        switch -- $key {
            shapes {set first 1; set corners 2}
            pins - rings {set first 2; set corners 2}
            placement {set first 2; set corners 1}
            default {nr::fail "geometry has an unknown part '$key'"}
        }
        set shifted {}
        foreach item $items {
            for {set i 0} {$i < $corners} {incr i} {
                set x [expr {$first + 2 * $i}]
                lset item $x [expr {[lindex $item $x] + $dx}]
                lset item [expr {$x + 1}] [expr {[lindex $item [expr {$x + 1}]] + $dy}]
            }
            lappend shifted $item
        }
        dict set moved $key $shifted
    }
    return $moved
}

# Gates and source-drain columns of a row of fingers from x0: the outer
# columns sit one contact-to-gate space off the end gates
proc nr::finger_row {x0 count l sd_width sd_end} {
    variable rule
    set edge_column [expr {$rule(cont_gate) + $rule(cont) / 2}]
    set gate_x {}
    for {set i 0} {$i < $count} {incr i} {
        lappend gate_x [expr {$x0 + $sd_end + $i * ($l + $sd_width)}]
    }
    set x1 [expr {[lindex $gate_x end] + $l + $sd_end}]
    set column_x [list [expr {$x0 + $sd_end - $edge_column}]]
    for {set i 1} {$i < $count} {incr i} {
        lappend column_x [expr {[lindex $gate_x [expr {$i - 1}]] + $l + $sd_width / 2}]
    }
    lappend column_x [expr {$x1 - $sd_end + $edge_column}]
    return [list $gate_x $column_x $x1]
}

# Via between two metals, centred on (x, y). The metal pads carry the
# directional enclosure in x; the caller's wires usually supply more.
proc nr::via {lower x y} {
    variable rule
    set half [expr {$rule(via) / 2}]
    set pad [nr::via_reach]
    set upper [dict get {m1 m2 m2 m3 m3 m4 m4 m5} $lower]
    set cut [dict get {m1 via1 m2 via2 m3 via3 m4 via4} $lower]
    return [list \
        [nr::rect $lower [expr {$x - $pad}] [expr {$y - $half - 30}] [expr {$x + $pad}] [expr {$y + $half + 30}]] \
        [nr::rect $upper [expr {$x - $pad}] [expr {$y - $half - 30}] [expr {$x + $pad}] [expr {$y + $half + 30}]] \
        [nr::rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
}

# Half width of a via's metal pads, enclosure included
proc nr::via_reach {} {
    variable rule
    return [expr {$rule(via) / 2 + $rule(via_m_dir)}]
}

# Stack of vias from one metal up to another at (x, y)
proc nr::via_stack {from to x y} {
    set order {m1 m2 m3 m4 m5}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    if {$first < 0 || $last <= $first} {
        nr::fail "no via stack from $from to $to"
    }
    set shapes {}
    for {set i $first} {$i < $last} {incr i} {
        lappend shapes {*}[nr::via [lindex $order $i] $x $y]
    }
    return $shapes
}

# Tap ring: diffusion band of the given width around the inner box, with a
# contact strip and first metal over it. kind is ntap (n+ in n-well) or ptap.
proc nr::tap_ring {kind x0 y0 x1 y1 width} {
    variable rule
    set layers {ntap {nsd nsc} ptap {psd psc}}
    if {![dict exists $layers $kind]} {
        nr::fail "tap ring: kind must be ntap or ptap, not '$kind'"
    }
    lassign [dict get $layers $kind] diff cont
    set inset $rule(cont_diff)
    set shapes {}
    set sides [list \
        [list $x0 $y0 [expr {$x0 - $width}] $y1] \
        [list $x1 $y0 [expr {$x1 + $width}] $y1] \
        [list [expr {$x0 - $width}] $y0 [expr {$x1 + $width}] [expr {$y0 - $width}]] \
        [list [expr {$x0 - $width}] $y1 [expr {$x1 + $width}] [expr {$y1 + $width}]]]
    foreach side $sides {
        lappend shapes [nr::rect $diff {*}$side]
    }
    set ix0 [expr {$x0 - $width + $inset}]
    set iy0 [expr {$y0 - $width + $inset}]
    set ix1 [expr {$x1 + $width - $inset}]
    set iy1 [expr {$y1 + $width - $inset}]
    lappend shapes \
        [nr::rect $cont $ix0 $iy0 [expr {$x0 - $inset}] $iy1] \
        [nr::rect $cont [expr {$x1 + $inset}] $iy0 $ix1 $iy1] \
        [nr::rect $cont $ix0 $iy0 $ix1 [expr {$y0 - $inset}]] \
        [nr::rect $cont $ix0 [expr {$y1 + $inset}] $ix1 $iy1]
    foreach side $sides {
        lappend shapes [nr::rect m1 {*}$side]
    }
    return $shapes
}

# SPICE

proc nr::spice_value {nm} {
    return "[nr::um $nm]u"
}

# One line of a netlist per device instance; never an m= multiplier.
proc nr::spice_mos {name model drain gate source bulk w l ng} {
    return [format "X%s %s %s %s %s %s w=%s l=%s ng=%d" $name $drain $gate $source $bulk \
        $model [nr::spice_value $w] [nr::spice_value $l] $ng]
}

proc nr::spice_subckt {cell ports lines} {
    set text "* $cell: written by the ninramp generator from its parameters\n"
    append text ".subckt $cell [join $ports]\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text ".ends $cell\n"
    return $text
}

# Drawing in Magic

proc nr::paint_shapes {shapes} {
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        box values [nr::um $x0] [nr::um $y0] [nr::um $x1] [nr::um $y1]
        paint $layer
    }
}

# Pins become Magic ports numbered in the order of the netlist's .subckt line
proc nr::paint_pins {pins ports} {
    foreach pin $pins {
        lassign $pin name layer x0 y0 x1 y1
        set index [lsearch -exact $ports $name]
        if {$index < 0} {
            nr::fail "pin $name is not a port of the cell"
        }
        box values [nr::um $x0] [nr::um $y0] [nr::um $x1] [nr::um $y1]
        label $name c $layer
        port make [expr {$index + 1}]
        switch -- $name {
            VDD {port use power; port class inout}
            VSS {port use ground; port class inout}
            default {port use signal; port class inout}
        }
    }
    foreach name $ports {
        if {[lsearch -exact -index 0 $pins $name] < 0} {
            nr::fail "port $name has no pin in the layout"
        }
    }
}

# Magic paints one layer over another by its own rules, so shapes go down in
# this order: wells, diffusion, poly, contacts, metals from the bottom up.
proc nr::layer_order {layer} {
    set order {nwell pdiff ndiff nsd psd poly pres pdc ndc nsc psc pc m1 via1 m2 via2 m3 via3 m4 via4 m5 mimcap mimcc via5 m6 via6 m7}
    set index [lsearch $order $layer]
    if {$index < 0} {
        nr::fail "layer '$layer' is not one that the library draws"
    }
    return $index
}

proc nr::sort_shapes {shapes} {
    set keyed {}
    foreach shape $shapes {
        lappend keyed [list [nr::layer_order [lindex $shape 0]] $shape]
    }
    set sorted {}
    foreach item [lsort -integer -index 0 $keyed] {
        lappend sorted [lindex $item 1]
    }
    return $sorted
}

proc nr::draw_cell {cell shapes pins ports} {
    load $cell -silent
    select top cell
    erase *
    nr::paint_shapes [nr::sort_shapes $shapes]
    nr::paint_pins $pins $ports
    select clear
}

# Finger width and gate length of a contacted MOS finger, in nm
proc nr::check_finger {generator w l nf} {
    variable rule
    set w_nm [nr::nm $w]
    set l_nm [nr::nm $l]
    if {$l_nm < $rule(l_min)} {
        nr::fail "$generator: L = $l um is under the kit's minimum of [nr::um $rule(l_min)] um"
    }
    if {$w_nm % $nf != 0 || ($w_nm / $nf) % 10 != 0} {
        nr::fail "$generator: W = $w um does not split into $nf fingers on a 10 nm step"
    }
    set wf [expr {$w_nm / $nf}]
    if {$wf < $rule(w_min)} {
        nr::fail "$generator: finger width [nr::um $wf] um is under the kit's minimum W of [nr::um $rule(w_min)] um"
    }
    set contacted [expr {$rule(cont) + 2 * $rule(cont_diff)}]
    if {$wf < $contacted} {
        nr::fail "$generator: finger width [nr::um $wf] um is too narrow for a diffusion contact ([nr::um $contacted] um)"
    }
    if {$wf > 10000} {
        nr::fail "$generator: finger width [nr::um $wf] um is over 10 um, where the model no longer matches the drawn device"
    }
    return [list $wf $l_nm]
}
