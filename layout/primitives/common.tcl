# Drawing helpers shared by the primitive generators. Coordinates are in um.

namespace eval prim {
    variable grid 0.005
    # spacing of the single contacts along a body tie (tap rings and strips), which carries
    # no current; a full row of cuts there made most of the elements of an rc extraction
    variable tie_pitch 4.0
    variable folder [file dirname [file normalize [info script]]]
}

# every other generator, then the size table
proc prim::load_all {} {
    variable folder
    foreach file [lsort [glob [file join $folder *.tcl]]] {
        if {[file tail $file] ni {common.tcl sizes.tcl}} {uplevel #0 [list source $file]}
    }
    uplevel #0 [list source [file join $folder sizes.tcl]]
}

# Parameters arrive as a dict; each generator names what it needs
proc prim::require {who params names} {
    foreach name $names {
        if {![dict exists $params $name]} {
            error "$who: parameter '$name' is missing"
        }
        set value [dict get $params $name]
        if {$value eq ""} {
            error "$who: parameter '$name' has no value"
        }
    }
}

proc prim::number {who name value} {
    if {![string is double -strict $value]} {
        error "$who: parameter '$name' = '$value' is not a number"
    }
    return $value
}

proc prim::integer {who name value {least 1}} {
    if {![string is integer -strict $value]} {
        error "$who: parameter '$name' = '$value' is not a whole number"
    }
    if {$value < $least} {
        error "$who: parameter '$name' = $value is below $least"
    }
    return $value
}

proc prim::oneof {who name value choices} {
    if {$value ni $choices} {
        error "$who: parameter '$name' = '$value' is not one of: [join $choices {, }]"
    }
    return $value
}

# Snap to the manufacturing grid so that every edge lands on 5 nm
proc prim::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc prim::rect {layer x1 y1 x2 y2} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "prim::rect: empty $layer box $x1 $y1 $x2 $y2"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A port label on metal, made a port so that extraction keeps the pin order
proc prim::pin {name layer x1 y1 x2 y2 index} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# diffusion, its contact and the ring kind around it
proc prim::device_layers {device} {
    if {$device eq "nfet"} {
        return {ndiff ndiffc p}
    }
    return {pdiff pdiffc n}
}

# Single contacts of 0.17 um along the middle of a strip, one every tie_pitch
proc prim::tie_cuts {layer x1 y1 x2 y2} {
    variable tie_pitch
    set along_x [expr {$x2 - $x1 >= $y2 - $y1}]
    if {$along_x} {
        lassign [list $x1 $x2 $y1 $y2] a1 a2 b1 b2
    } else {
        lassign [list $y1 $y2 $x1 $x2] a1 a2 b1 b2
    }
    if {$a2 - $a1 < 0.17 - 1e-6 || $b2 - $b1 < 0.17 - 1e-6} {
        error "prim::tie_cuts: $layer strip $x1 $y1 $x2 $y2 holds no contact"
    }
    set count [expr {int(floor(($a2 - $a1 - 0.17) / $tie_pitch + 1e-6)) + 1}]
    set a0 [expr {($a1 + $a2) / 2.0 - ($count - 1) * $tie_pitch / 2.0}]
    set b [expr {($b1 + $b2) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set a [expr {$a0 + $i * $tie_pitch}]
        if {$along_x} {
            rect $layer [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$a + 0.085}] [expr {$b + 0.085}]
        } else {
            rect $layer [expr {$b - 0.085}] [expr {$a - 0.085}] [expr {$b + 0.085}] [expr {$a + 0.085}]
        }
    }
}
