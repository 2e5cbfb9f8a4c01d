# Guard ring: a p+ substrate ring, or an n+ ring with the n-well under it and its interior

namespace eval prim {
    # tap enclosure of the contact rows on every side
    variable ring_margin 0.12
    variable nwell_margin 0.18
}

proc prim::ring_width {rows} {
    variable ring_margin
    return [snap [expr {0.34 * $rows - 0.17 + 2 * $ring_margin}]]
}

# params: kind (p or n), x y (inner lower left), width height (inner), rows,
# and optionally pin and index for the tie label.
# Returns the outer box and the ring width.
proc prim::guardring {params} {
    variable ring_margin
    variable nwell_margin
    set who guardring

    require $who $params {kind x y width height rows}
    set kind [oneof $who kind [dict get $params kind] {p n}]
    set x [number $who x [dict get $params x]]
    set y [number $who y [dict get $params y]]
    set width [number $who width [dict get $params width]]
    set height [number $who height [dict get $params height]]
    set rows [integer $who rows [dict get $params rows]]
    foreach name {width height} {
        if {[set $name] < 0.84} {
            error "$who: parameter '$name' = [set $name] um is below 0.84 um, the least inner size drawn"
        }
    }

    set ring [ring_width $rows]
    set x1 [expr {$x - $ring}]
    set y1 [expr {$y - $ring}]
    set x2 [expr {$x + $width + $ring}]
    set y2 [expr {$y + $height + $ring}]
    set xi2 [expr {$x + $width}]
    set yi2 [expr {$y + $height}]

    if {$kind eq "p"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
        rect nwell [expr {$x1 - $nwell_margin}] [expr {$y1 - $nwell_margin}] \
            [expr {$x2 + $nwell_margin}] [expr {$y2 + $nwell_margin}]
    }

    # sides: bottom, top, left, right
    set sides [list \
        [list $x1 $y1 $x2 $y] \
        [list $x1 $yi2 $x2 $y2] \
        [list $x1 $y1 $x $y2] \
        [list $xi2 $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $tap $a $b $c $d
        rect li $a $b $c $d
        rect metal1 $a $b $c $d
    }

    # contacts: the bottom and top rows run the full width, the sides between them
    set strips [list [list $x1 $y1 $x2 $y] [list $x1 $yi2 $x2 $y2] \
                    [list $x1 $y $x $yi2] [list $xi2 $y $x2 $yi2]]
    foreach strip $strips {
        lassign $strip a b c d
        set inset [list [expr {$a + $ring_margin}] [expr {$b + $ring_margin}] \
                       [expr {$c - $ring_margin}] [expr {$d - $ring_margin}]]
        tie_cuts $contact {*}$inset
        tie_cuts viali {*}$inset
    }

    if {[dict exists $params pin] && [dict get $params pin] ne ""} {
        set index 1
        if {[dict exists $params index]} {set index [dict get $params index]}
        pin [dict get $params pin] metal1 $x1 $y1 $x2 $y $index
    }

    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 ring $ring]
}
