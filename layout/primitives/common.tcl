# Drawing helpers shared by the primitive generators. Coordinates are in um.

namespace eval prim {
    variable grid 0.005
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
