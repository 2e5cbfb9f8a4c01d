# OTA layout from the cell table of schematic/ota.tcl. The rows list the left half;
# the right half is its mirror image about x = 0.

namespace eval ota {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # routing
    variable slot_pitch 0.8
    variable wire 0.4
    variable track_pitch 0.8
    variable channel_margin 1.0
    variable row_gap 1.0
    variable spine_pitch 0.8

    # transform of what is drawn: X = ox + mx * x, Y = oy + y
    variable ox 0.0
    variable oy 0.0
    variable mx 1
}

source [file join $ota::root layout primitives common.tcl]
source [file join $ota::root schematic ota.tcl]

# Rows from the bottom. Items of the left half, outside in, then the middle items.
# NAME:FINGERS is a piece of a device drawn with that many of its fingers.
set ota::rows {
    {kind caps left {} middle {xbanka}}
    {kind caps left {} middle {vr_cap1 xbankb vr_cap2}}
    {kind tgates left {Mdapp Mdanp xsaop xsacp xsagp xsarp xsbop xsbcp xsbgp xsbrp Mdbpp Mdbnp} middle {Mi1n Mi1p Mi2n Mi2p}}
    {kind nfet left {Mfolps Mfolp} middle {Mcmd Mcmdc Mcmr Mvr Rvr Mtsink Mtsinkc Mlsink Mlsinkc Mlsinkb Mgn Mstartn Mkickl Mkickc Mkickt Mgpsink Mgtsink}}
    {kind nfet left {Mctrlp:6 Mctp:2 Mcsp Mcrp} middle {xsink}}
    {kind pair left {} middle {xpair}}
    {kind pfet left {} middle {Mstartp Mgp Mgt Mtref Mtrefc Mcmsrcc:4 Mgnsrc:4 Mvrsrc:4 Mcmsrc:16 Mcmsf:12}}
    {kind cells left {} middle {xload}}
    {kind pfet left {} middle {Mtailc:80 Mtail:56}}
}

# ---------------------------------------------------------------- drawing

proc ota::paint {layer x1 y1 x2 y2} {
    variable ox
    variable oy
    variable mx
    set a [expr {$ox + $mx * $x1}]
    set b [expr {$ox + $mx * $x2}]
    prim::rect $layer [expr {min($a, $b)}] [expr {$oy + $y1}] [expr {max($a, $b)}] [expr {$oy + $y2}]
}

proc ota::at {x y mirror} {
    variable ox
    variable oy
    variable mx
    set ox $x
    set oy $y
    set mx [expr {$mirror ? -1 : 1}]
}

# global x of a local one
proc ota::gx {x} {
    variable ox
    variable mx
    return [expr {$ox + $mx * $x}]
}

proc ota::via1 {x y} {paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc ota::via2 {x y} {paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}
proc ota::via3 {x y} {paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}

# ---------------------------------------------------------------- devices

proc ota::device {name} {
    foreach entry $::ota::devices {
        if {[lindex $entry 0] eq $name} {return $entry}
    }
    error "ota: no device '$name' in the cell table"
}

proc ota::twin {name} {
    if {![regexp {^(.*)p([0-9]*|s)$} $name -> stem number]} {
        error "ota: '$name' has no twin name"
    }
    return ${stem}n$number
}

proc ota::twin_net {net} {
    variable twins
    set index [lsearch -exact $twins $net]
    if {$index < 0} {return $net}
    return [lindex $twins [expr {$index ^ 1}]]
}

# Width of a piece and its terminal slots, without drawing
proc ota::fet_size {w l fingers} {
    set length [expr {($fingers + 1) * 0.36 + $fingers * $l}]
    return [list $length [expr {max($length, 4 * $::ota::slot_pitch)}] [expr {$w + 1.32}]]
}

# One piece of a transistor: a diffusion strip of fingers with alternate sources
# and drains, a poly bar joining the gates below it, and a tap strip under that.
# Straps on met2: tap and gate below, source and drain above. Local origin at the
# lower left of the diffusion. Returns the slots {terminal x y} of the straps.
proc ota::fet {type w l fingers} {
    variable slot_pitch
    lassign [fet_size $w $l $fingers] length span
    if {$type eq "nfet"} {
        lassign {ndiff ndiffc psd psc} diff contact tap tapc
    } else {
        lassign {pdiff pdiffc nsd nsc} diff contact tap tapc
    }

    paint $diff 0 0 $length $w

    # gates and their bar
    set x 0.36
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        paint poly $x -0.55 [expr {$x + $l}] [expr {$w + 0.13}]
        lappend gates [expr {$x + $l / 2.0}]
        set x [expr {$x + $l + 0.36}]
    }
    paint poly [expr {0.36 - 0.1}] -0.55 [expr {$length - 0.26}] -0.22
    foreach xc $gates {
        paint pc [expr {$xc - 0.085}] -0.47 [expr {$xc + 0.085}] -0.30
    }
    paint li 0.18 -0.55 [expr {$length - 0.18}] -0.22

    # tap strip, contacted where its via comes down
    paint $tap -0.2 -1.41 [expr {$length + 0.2}] -1.0
    paint li -0.2 -1.41 [expr {$length + 0.2}] -1.0

    # sources and drains
    set x 0.0
    for {set i 0} {$i <= $fingers} {incr i} {
        set xc [expr {$x + 0.18}]
        paint $contact [expr {$xc - 0.085}] 0.06 [expr {$xc + 0.085}] [expr {$w - 0.06}]
        paint li [expr {$xc - 0.085}] -0.02 [expr {$xc + 0.085}] [expr {$w + 0.02}]
        paint viali [expr {$xc - 0.085}] 0.06 [expr {$xc + 0.085}] [expr {$w - 0.06}]
        if {$i % 2 == 0} {
            paint metal1 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] [expr {$w + 0.72}]
            via1 $xc [expr {$w + 0.56}]
        } else {
            paint metal1 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] [expr {$w + 1.32}]
            via1 $xc [expr {$w + 1.16}]
        }
        set x [expr {$x + 0.36 + $l}]
    }

    # straps, with via1 down to the gate bar and the tap strip
    set x1 -0.1
    set x2 [expr {$span + 0.1}]
    paint metal2 $x1 -1.36 $x2 -1.04
    paint metal2 $x1 -0.55 $x2 -0.22
    paint metal2 $x1 [expr {$w + 0.4}] $x2 [expr {$w + 0.72}]
    if {$fingers > 0} {
        paint metal2 $x1 [expr {$w + 1.0}] $x2 [expr {$w + 1.32}]
    }
    # the gate bar and the tap strip come up to their straps on single contact stacks
    for {set x 0.3} {$x + 0.26 <= $length - 0.3} {set x [expr {$x + $prim::tie_pitch}]} {
        foreach {y1 y2} {-1.41 -1.0 -0.55 -0.22} {
            set yc [expr {($y1 + $y2) / 2.0}]
            paint viali [expr {$x + 0.045}] [expr {$yc - 0.085}] [expr {$x + 0.215}] [expr {$yc + 0.085}]
            paint metal1 [expr {$x - 0.1}] $y1 [expr {$x + 0.36}] $y2
            via1 [expr {$x + 0.13}] $yc
        }
        paint $tapc [expr {$x + 0.045}] -1.29 [expr {$x + 0.215}] -1.12
    }

    set slots {}
    # the tap's stub runs between the gate's and the source's
    foreach terminal {G B S D} y [list -0.385 -1.2 [expr {$w + 0.56}] [expr {$w + 1.16}]] index {0 1 2 3} {
        lappend slots [list $terminal [expr {$slot_pitch / 2.0 + $index * $slot_pitch}] $y]
    }
    return $slots
}

# ---------------------------------------------------------------- MiM banks

# Units of one top plate in a line or a grid; groups {plate count} share a met3
# bottom plate each, and a group's plate keeps 2 um of capm clear of the next.
# The top plates join in one met4 sheet, which comes down to met3 beyond the left end.
proc ota::bank_size {unit groups columns} {
    set x 2.6
    foreach group $groups {
        lassign $group plate count
        set across [expr {min($count, $columns)}]
        set x [expr {$x + $across * $unit + ($across - 1) * 1.0 + 2.0}]
    }
    set lines [expr {int(ceil([lindex $groups 0 1] / double($columns)))}]
    return [list [expr {$x - 2.0 + 0.6}] [expr {$lines * $unit + ($lines - 1) * 1.0 + 0.6}]]
}

proc ota::bank {unit groups columns} {
    lassign [bank_size $unit $groups $columns] width height
    set slots {}

    # groups left to right, units from the bottom line
    set x 2.6
    foreach group $groups {
        lassign $group plate count
        set across [expr {min($count, $columns)}]
        set lines [expr {int(ceil($count / double($across)))}]
        set x0 $x
        for {set i 0} {$i < $count} {incr i} {
            set column [expr {$i % $across}]
            set line [expr {$i / $across}]
            set xl [expr {$x0 + $column * ($unit + 1.0)}]
            set yb [expr {0.3 + $line * ($unit + 1.0)}]
            paint mimcap $xl $yb [expr {$xl + $unit}] [expr {$yb + $unit}]
            paint mimcc [expr {$xl + 0.08}] [expr {$yb + 0.08}] [expr {$xl + $unit - 0.08}] [expr {$yb + $unit - 0.08}]
        }
        set x2 [expr {$x0 + $across * $unit + ($across - 1) * 1.0}]
        set y2 [expr {0.3 + $lines * $unit + ($lines - 1) * 1.0}]
        paint metal3 [expr {$x0 - 0.14}] 0.16 [expr {$x2 + 0.14}] [expr {$y2 + 0.14}]

        # bottom plate up to the channel
        set tab [expr {$x0 + 0.6}]
        paint metal3 [expr {$tab - 0.2}] $y2 [expr {$tab + 0.2}] $height
        lappend slots [list $plate $tab $height metal3]
        set x [expr {$x2 + 2.0}]
    }

    # top plates: one sheet, out to the left and down to met3
    set top [expr {$height - 0.3 - 0.06}]
    paint metal4 0.3 0.36 [expr {$x - 2.0 - 0.06}] $top
    paint metal3 0.3 0.36 0.9 $height
    via3 0.6 0.7
    lappend slots [list top 0.6 $height metal3]
    return $slots
}

# ---------------------------------------------------------------- resistor

# xhigh_po body of 0.35 um between two poly contact heads, with a tap strip below
proc ota::resistor_size {length} {
    return [expr {$length + 4.4 + 1.2}]
}

proc ota::resistor {length} {
    set x0 0.6
    set x1 [expr {$x0 + 2.2}]
    set x2 [expr {$x1 + $length}]
    set x3 [expr {$x2 + 2.2}]
    paint xpc $x0 0 $x1 0.35
    paint uhrpoly $x1 0 $x2 0.35
    paint xpc $x2 0 $x3 0.35
    set slots {}
    foreach terminal {P M} a [list $x0 $x2] b [list $x1 $x3] {
        paint li $a 0 $b 0.35
        paint viali [expr {$a + 0.3}] 0.09 [expr {$b - 0.3}] 0.26
        paint metal1 [expr {$a + 0.1}] 0.03 [expr {$b - 0.1}] 0.32
        set xc [expr {($a + $b) / 2.0}]
        via1 $xc 0.175
        paint metal2 [expr {$xc - 0.6}] 0.015 [expr {$xc + 0.6}] 0.335
        lappend slots [list $terminal $xc 0.175 metal2]
    }

    # tap strip
    paint psd 0 -1.41 [expr {$x3 + 0.6}] -1.0
    paint li 0 -1.41 [expr {$x3 + 0.6}] -1.0
    for {set x 0.2} {$x + 0.17 <= $x3 + 0.4} {set x [expr {$x + $prim::tie_pitch}]} {
        paint psc $x -1.29 [expr {$x + 0.17}] -1.12
        paint viali $x -1.29 [expr {$x + 0.17}] -1.12
    }
    paint metal1 0 -1.41 [expr {$x3 + 0.6}] -1.0
    set xc [expr {($x1 + $x2) / 2.0}]
    via1 $xc -1.205
    paint metal2 [expr {$xc - 0.5}] -1.365 [expr {$xc + 0.5}] -1.045
    lappend slots [list B $xc -1.205 metal2]
    return $slots
}

# ---------------------------------------------------------------- items

# An item is one thing placed in a row: a piece of a transistor, a primitive,
# a bank or the resistor. Its record: name kind width {x1 x2 y1 y2} and the nets
# of its terminals.
proc ota::item {spec} {
    variable bbox
    lassign [split $spec :] name fingers
    if {$name in {vr_cap1 vr_cap2}} {
        # vr holds its level on Cvr, in two halves either side of bank b
        lassign {22.6 {{VSS 1}} 1 vr} unit groups columns top
        lassign [bank_size $unit $groups $columns] width height
        set nets [dict create top $top]
        foreach group $groups {dict set nets [lindex $group 0] [lindex $group 0]}
        return [dict create name $name kind bank width $width box [list 0 $width 0 $height] \
                    nets $nets draw [list bank $unit $groups $columns]]
    }
    if {[string match x* $name]} {
        set entry [device $name]
        set cell [lindex $entry 1]
        lassign [dict get $bbox $cell] x1 y1 x2 y2
        return [dict create name $name kind cell cell $cell width [expr {$x2 - $x1}] \
                    box [list $x1 $x2 $y1 $y2] nets [lindex $entry 2]]
    }
    set entry [device $name]
    lassign $entry name model pins params
    if {$model eq "res_xhigh_po_0p35"} {
        set length [expr {[dict get $params L] - 0.16}]
        set width [resistor_size $length]
        return [dict create name $name kind res width $width box [list 0 $width -1.6 0.6] \
                    nets $pins draw [list resistor $length]]
    }
    set type [string range $model 0 3]
    set total [dict get $params nf]
    if {$fingers eq ""} {set fingers $total}
    set w [expr {[dict get $params W] / double($total)}]
    set l [dict get $params L]
    lassign [fet_size $w $l $fingers] length span top
    return [dict create name $name kind fet width [expr {$span + 0.8}] \
                box [list -0.4 [expr {$span + 0.4}] -1.6 $top] nets $pins fingers $fingers \
                draw [list fet $type $w $l $fingers] w $w type $type]
}

# Slots of the primitives, in their own coordinates: {pin x y layer}. Pins on met1
# get a via stack, and a jog moves a stub along met2. The tgate's stubs keep a supply
# between a and the enables, so that a sees en and enb alike.
set ota::cell_slots {
    tgate_sm {
        {a -2.16 6.77 metal2} {VSS -1.05 -1.055 jog -1.3} {enb -0.355 17.925 metal1}
        {en -0.355 -0.385 jog 0.5} {VDD 1.4 7.315 metal1} {b 4.05 6.77 metal2}
    }
    diffpair_ota {
        {ga -0.355 5.385 metal1} {gb 29.955 -0.385 metal1}
        {db 10.8 7.16 metal2} {da 18.8 6.56 metal2} {s 14.8 5.96 metal2}
    }
}

# Stubs of the mirror cells: x from the cell's middle for each pin, twin outputs mirrored.
# Their pins are tracks along the cell, so the y comes from the built cell's labels; a
# pin labelled on several rows (s of a cell of rows) takes a stub on each.
set ota::cell_stubs {
    mirror_ota {
        out1 -6.4 out2 6.4 j1 -8.0 j2 8.0 in -1.6 mg 1.6 cg 0.0
        s {-16.0 16.0 -32.0 32.0 -48.0 48.0} b {-24.0 24.0}
    }
    mirror_load {
        out1 -6.4 out2 6.4 j1 -8.0 j2 8.0 in -1.6 mg 1.6 cg 0.0
        s {-16.0 16.0 -32.0 32.0 -48.0 48.0} b {-24.0 24.0}
    }
    caparray_bank_a {
        p_mid -16.0 n_mid 16.0 p_gnd -8.0 n_gnd 8.0 p_in -2.9 n_in 2.9 dummy {-39.43 39.43}
    }
    caparray_bank_b {
        p_mid -11.15 n_mid 11.15 p_gnd -2.3 n_gnd 2.3 p_in -1.15 n_in 1.15 dummy {-20.08 20.08}
    }
}

# The collectors of a MiM array lie stacked above its dummy ring, so a stub from a lower
# one rises on met4 over the others to the top of the cell and goes on from there on met3.
# The ring itself (dummy) is reached from above on one of its sides.
set ota::lifted {caparray_bank_a caparray_bank_b}

# Labels of a built cell: {name layer x1 y1 x2 y2} in um, read from its .mag
proc ota::cell_labels {cell} {
    variable root
    return [read_labels [file join $root build mag $cell.mag]]
}

proc ota::read_labels {path} {
    if {![file readable $path]} {error "ota: no built cell $path; build the primitives first"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    # Magic writes lengths in lambda (0.01 um here), divided by magscale's ratio if given
    set unit 0.01
    set labels {}
    set inside 0
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "magscale"} {
            if {[llength $line] != 3 || ![string is integer -strict [lindex $line 1]] ||
                ![string is integer -strict [lindex $line 2]] || [lindex $line 2] == 0} {
                error "ota: can't read the line '$line' of $path"
            }
            set unit [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
            continue
        }
        if {[string match "<< *" $line]} {
            set inside [expr {$line eq "<< labels >>"}]
            continue
        }
        if {!$inside || [string match "port *" $line] || $line eq ""} continue
        if {[llength $line] != 8 || [lindex $line 0] ne "rlabel"} {
            error "ota: can't read the label line '$line' of $path"
        }
        lassign $line - layer x1 y1 x2 y2
        lappend labels [list [lindex $line 7] $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]]
    }
    return $labels
}

# Slots of a cell: hand-placed for the small primitives, from the labels for the mirrors
proc ota::slots {cell} {
    variable cell_slots
    variable cell_stubs
    variable lifted
    variable bbox
    if {[dict exists $cell_slots $cell]} {return [dict get $cell_slots $cell]}
    if {![dict exists $cell_stubs $cell]} {error "ota: no stubs planned for cell $cell"}
    lassign [dict get $bbox $cell] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    set labels [cell_labels $cell]
    set slots {}
    dict for {pin offsets} [dict get $cell_stubs $cell] {
        set found [lsearch -all -inline -index 0 $labels $pin]
        if {![llength $found]} {error "ota: cell $cell has no label $pin"}
        foreach label $found {
            lassign $label - layer lx1 ly1 lx2 ly2
            set y [expr {($ly1 + $ly2) / 2.0}]
            foreach offset $offsets {
                set x [prim::snap [expr {$middle + $offset}]]
                if {$cell in $lifted && $pin eq "dummy"} {
                    lappend slots [list $pin $x [prim::snap [expr {$ly2 - 0.3}]] metal3]
                } elseif {$cell in $lifted} {
                    lappend slots [list $pin $x [prim::snap [expr {$y2 + 0.5}]] lift [prim::snap $y]]
                } else {
                    lappend slots [list $pin $x [prim::snap $y] $layer]
                }
            }
        }
    }
    return $slots
}

# Draws an item with its local x = 0 at global x, diffusion or base at y, and returns
# its terminals {net x y}: where its met3 stub starts, in global coordinates
proc ota::draw_item {item x y mirror {well 0}} {
    variable cell_slots
    set kind [dict get $item kind]
    lassign [dict get $item box] x1 x2 y1 y2
    set nets [dict get $item nets]

    if {$kind eq "cell"} {
        set cell [dict get $item cell]
        # plain, the cell's box starts at x + x1; mirrored it spans x - x2 .. x - x1
        set bx [expr {$mirror ? $x - $x2 : $x + $x1}]
        set by [expr {$y + $y1}]
        box values [prim::snap $bx]um [prim::snap $by]um [prim::snap $bx]um [prim::snap $by]um
        if {$mirror} {getcell $cell h} else {getcell $cell}
        identify [dict get $item name]
        at $x $y $mirror
        set slots [slots $cell]
    } else {
        at $x $y $mirror
        if {$kind eq "fet" && [dict get $item type] eq "pfet" && $well} {
            paint nwell $x1 $y1 $x2 [expr {[dict get $item w] + 0.4}]
        }
        set slots {}
        foreach slot [{*}[dict get $item draw]] {
            lassign $slot terminal sx sy layer
            if {$layer eq ""} {set layer metal2}
            lappend slots [list $terminal $sx $sy $layer]
        }
    }

    set terminals {}
    foreach slot $slots {
        lassign $slot terminal sx sy layer extra
        set stub [land $sx $sy $layer $extra]
        lappend terminals [list [dict get $nets $terminal] [gx $stub] [expr {$y + $sy}]]
    }
    return $terminals
}

# Via stack from a slot up to met3; returns the local x of the stub
proc ota::land {x y layer extra} {
    switch $layer {
        metal1 {
            paint metal1 [expr {$x - 0.13}] [expr {$y - 0.22}] [expr {$x + 0.13}] [expr {$y + 0.22}]
            via1 $x $y
            paint metal2 [expr {$x - 0.14}] [expr {$y - 0.23}] [expr {$x + 0.14}] [expr {$y + 0.23}]
            via2 $x $y
        }
        jog {
            paint metal1 [expr {$x - 0.13}] [expr {$y - 0.22}] [expr {$x + 0.13}] [expr {$y + 0.22}]
            via1 $x $y
            paint metal2 [expr {min($x, $extra) - 0.2}] [expr {$y - 0.23}] [expr {max($x, $extra) + 0.2}] [expr {$y + 0.23}]
            set x $extra
            via2 $x $y
        }
        metal2 {
            via2 $x $y
        }
        metal3 {
            return $x
        }
        lift {
            # from the collector at y = extra up to y on met4
            via3 $x $extra
            paint metal4 [expr {$x - 0.2}] [expr {$extra - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            via3 $x $y
        }
    }
    paint metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    return $x
}

# ---------------------------------------------------------------- rows

proc ota::twin_item {item} {
    set name [dict get $item name]
    set spec [twin $name]
    if {[dict exists $item fingers]} {append spec :[dict get $item fingers]}
    return [item $spec]
}

# Places every row from the bottom; returns the channels {y terminals} in order
proc ota::place_rows {} {
    variable rows
    variable row_gap
    variable channel_margin
    variable track_pitch
    variable layout_half

    # widths first: the layout is as wide as its widest row
    set placed {}
    set half 0.0
    foreach row $rows {
        set left {}
        foreach spec [dict get $row left] {lappend left [item $spec]}
        set middle {}
        foreach spec [dict get $row middle] {lappend middle [item $spec]}
        set middle_width 0.0
        foreach item $middle {set middle_width [expr {$middle_width + [dict get $item width] + $row_gap}]}
        set middle_width [expr {max(0.0, $middle_width - $row_gap)}]
        set x [expr {$middle_width / 2.0 + $row_gap}]
        foreach item $left {set x [expr {$x + [dict get $item width] + $row_gap}]}
        set half [expr {max($half, $x)}]
        lappend placed [list [dict get $row kind] $left $middle $middle_width]
    }
    set layout_half $half

    set channels {}
    set y 0.0
    foreach entry $placed {
        lassign $entry kind left middle middle_width
        set all [concat $left $middle]
        set low 0.0
        set high 0.0
        set wmax 0.0
        foreach item $all {
            lassign [dict get $item box] x1 x2 y1 y2
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
            if {[dict exists $item w]} {set wmax [expr {max($wmax, [dict get $item w])}]}
        }
        set base [expr {$y - $low}]
        set terminals {}
        # spines that cross a row of MiM plates must keep clear of it
        set keepouts {}

        # middle items left to right, then the left half outside in and its mirror image
        set x [expr {-$middle_width / 2.0}]
        foreach item $middle {
            lassign [dict get $item box] x1 x2 y1 y2
            set lift [expr {$kind eq "tgates" && [dict get $item kind] eq "fet" ? $high - $y2 : 0.0}]
            lappend terminals {*}[draw_item $item [expr {$x - $x1}] [expr {$base + $lift}] 0 [expr {$kind ne "pfet"}]]
            if {$kind eq "caps"} {lappend keepouts [list $x [expr {$x + [dict get $item width]}]]}
            set x [expr {$x + [dict get $item width] + $row_gap}]
        }
        set x [expr {-$middle_width / 2.0 - $row_gap}]
        foreach item [lreverse $left] {
            lassign [dict get $item box] x1 x2 y1 y2
            set x [expr {$x - [dict get $item width]}]
            set well [expr {$kind ne "pfet"}]
            # short items among tall ones sit at the top of the row, so their stubs stay short
            set lift [expr {$kind eq "tgates" && [dict get $item kind] eq "fet" ? $high - $y2 : 0.0}]
            lappend terminals {*}[draw_item $item [expr {$x - $x1}] [expr {$base + $lift}] 0 $well]
            lappend terminals {*}[draw_item [twin_item $item] [expr {-($x - $x1)}] [expr {$base + $lift}] 1 $well]
            set x [expr {$x - $row_gap}]
        }
        set edge [expr {$x + $row_gap}]

        if {$kind eq "pfet"} {
            prim::rect nwell [expr {$edge - 0.2}] [expr {$base - 1.6}] [expr {-$edge + 0.2}] [expr {$base + $wmax + 0.4}]
        }
        set top [expr {$base + $high}]
        set nets [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]]
        set tracks [track_order $nets]
        # m3 of other nets must keep 1.34 um from a MiM plate below the channel
        set channel [expr {$top + ($kind eq "caps" ? 1.2 : $channel_margin)}]
        lappend channels [list $channel $tracks $terminals $keepouts]
        set y [expr {$channel + [llength $tracks] * $track_pitch + $channel_margin}]
    }
    return $channels
}

# Track order in a channel: shared nets, then twin pairs on one track each
proc ota::track_order {nets} {
    variable twins
    set order {}
    foreach net $nets {
        if {$net ni $twins} {lappend order [list $net]}
    }
    foreach {p n} $twins {
        set pair {}
        if {$p in $nets} {lappend pair $p}
        if {$n in $nets} {lappend pair $n}
        if {[llength $pair]} {lappend order $pair}
    }
    return $order
}

# ---------------------------------------------------------------- routing

proc ota::side {net} {
    variable twins
    set index [lsearch -exact $twins $net]
    if {$index < 0} {return both}
    return [expr {$index % 2 ? "right" : "left"}]
}

proc ota::route {channels} {
    variable track_pitch
    variable spine_pitch
    variable layout_half
    variable wire

    # channels of each net
    set seen [dict create]
    set index 0
    foreach channel $channels {
        foreach group [lindex $channel 1] {
            foreach net $group {dict lappend seen $net $index}
        }
        incr index
    }

    # spines: a twin pair runs up beside its own terminals where a column is free,
    # mirrored; shared nets take one slot each outward from the rows, on both sides
    set spine [dict create]
    set local {}
    set slot 0
    foreach group [track_order [dict keys $seen]] {
        set many 0
        foreach net $group {
            if {[llength [lsort -unique [dict get $seen $net]]] > 1} {set many 1}
        }
        if {!$many} continue
        set single [expr {[side [lindex $group 0]] eq "both"}]
        set x [local_spine $group $seen $channels $local $single]
        if {$x ne ""} {
            foreach net $group {
                switch [side $net] {
                    left {set xs [list $x]}
                    right {set xs [list [expr {-$x}]]}
                    both {set xs [lsort -unique [list $x [expr {-$x}]]]}
                }
                dict set spine $net $xs
                set channels_of [lsort -integer -unique [dict get $seen $net]]
                foreach one $xs {
                    lappend local [list $one [lindex $channels_of 0] [lindex $channels_of end]]
                }
            }
            continue
        }
        set x [expr {$layout_half + 1.5 + $slot * $spine_pitch}]
        foreach net $group {
            switch [side $net] {
                left {dict set spine $net [list [expr {-$x}]]}
                right {dict set spine $net [list $x]}
                both {dict set spine $net [list [expr {-$x}] $x]}
            }
        }
        incr slot
    }

    # tracks and stubs
    set labels [dict create]
    set reach [dict create]
    set index 0
    foreach channel $channels {
        lassign $channel base groups terminals
        set row 0
        foreach group $groups {
            set ty [expr {$base + $row * $track_pitch + $wire / 2.0}]
            set spans {}
            foreach net $group {
                set xs {}
                foreach terminal $terminals {
                    lassign $terminal tnet x y
                    if {$tnet ne $net} continue
                    lappend xs $x
                    prim::rect metal3 [expr {$x - $wire / 2.0}] [expr {$y - $wire / 2.0}] \
                        [expr {$x + $wire / 2.0}] [expr {$ty + $wire / 2.0}]
                    prim::rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
                }
                if {[dict exists $spine $net]} {
                    foreach sx [dict get $spine $net] {
                        lappend xs $sx
                        prim::rect via3 [expr {$sx - 0.16}] [expr {$ty - 0.16}] [expr {$sx + 0.16}] [expr {$ty + 0.16}]
                        dict lappend reach $net $ty
                    }
                }
                # met4 needs 0.24 um2
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - $wire / 2.0}]
                set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $wire / 2.0, $x1 + 0.8)}]
                prim::rect metal4 $x1 [expr {$ty - $wire / 2.0}] $x2 [expr {$ty + $wire / 2.0}]
                lappend spans [list $net $x1 $x2]
                if {![dict exists $labels $net]} {
                    dict set labels $net [list metal4 $x1 [expr {$ty - $wire / 2.0}] $x2 [expr {$ty + $wire / 2.0}]]
                }
            }
            if {[llength $spans] == 2 && [lindex $spans 0 2] + 0.3 > [lindex $spans 1 1]} {
                error "ota: tracks of [lindex $spans 0 0] and [lindex $spans 1 0] overlap in channel $index"
            }
            incr row
        }
        check_stubs $terminals $index
        incr index
    }

    # spines
    dict for {net xs} $spine {
        set ys [dict get $reach $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $wire / 2.0}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $wire / 2.0}]
        foreach x $xs {
            prim::rect metal3 [expr {$x - $wire / 2.0}] $y1 [expr {$x + $wire / 2.0}] $y2
        }
        set x [lindex $xs 0]
        dict set labels $net [list metal3 [expr {$x - $wire / 2.0}] $y1 [expr {$x + $wire / 2.0}] $y2]
    }
    return $labels
}

# A column left of the axis (its mirror for the n net) clear of every other net's
# stub in the rows that the pair's spines cross, nearest the mean of its terminals.
# A shared net takes the free column nearest the axis and its mirror image.
proc ota::local_spine {group seen channels local single} {
    variable layout_half
    set lo 1000000
    set hi -1
    set xs {}
    foreach net $group {
        set list [dict get $seen $net]
        set lo [expr {min($lo, [tcl::mathfunc::min {*}$list])}]
        set hi [expr {max($hi, [tcl::mathfunc::max {*}$list])}]
    }
    set blockers {}
    for {set index $lo} {$index <= $hi} {incr index} {
        foreach terminal [lindex $channels $index 2] {
            lassign $terminal net x
            if {$net in $group} {
                if {[side $net] eq "left"} {lappend xs $x} else {lappend xs [expr {-$x}]}
            }
            lappend blockers [list $x 0.85 $net]
        }
    }
    foreach spine $local {
        lassign $spine x low high
        if {$low <= $hi && $high >= $lo} {lappend blockers [list $x 0.85 {}]}
    }
    # a spine from channel lo to hi crosses the rows above lo; MiM needs 1.34 um of met3 clear
    for {set index [expr {$lo + 1}]} {$index <= $hi} {incr index} {
        foreach keepout [lindex $channels $index 3] {
            lassign $keepout a b
            lappend blockers [list [expr {($a + $b) / 2.0}] [expr {($b - $a) / 2.0 + 0.2 + 1.4}] {}]
        }
    }

    # on top of one of its own stubs if that column is free, else the nearest free one
    set candidates [lsort -real -unique $xs]
    set sum 0.0
    foreach x $xs {set sum [expr {$sum + $x}]}
    set target [expr {min(-1.0, $sum / [llength $xs])}]
    if {$single} {set target 0.0}
    for {set step 0} {$step < 4000} {incr step} {
        lappend candidates [expr {$target - $step * 0.05}] [expr {$target + $step * 0.05}]
    }
    if {$single} {set candidates {}}
    for {set step 0} {$single && $step < 4000} {incr step} {
        lappend candidates [expr {-$step * 0.05}]
    }
    foreach x $candidates {
        if {!$single && $x > -1.0 || abs($x) > $layout_half} continue
        set free 1
        foreach blocker $blockers {
            lassign $blocker bx room net
            foreach side {1 -1} {
                set distance [expr {abs($side * $x - $bx)}]
                # a stub of the same net may lie exactly under the spine
                if {$distance < 1e-6 && $net in $group && ($single || [side $net] eq ($side > 0 ? "left" : "right"))} continue
                if {$distance < $room - 1e-6} {set free 0}
            }
            if {!$free} break
        }
        if {$free} {return [prim::snap $x]}
    }
    return ""
}

# Stubs of different nets in one channel must keep met3 spacing
proc ota::check_stubs {terminals index} {
    set sorted [lsort -real -index 1 $terminals]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted [expr {$i - 1}]] net1 x1
        lassign [lindex $sorted $i] net2 x2
        if {$net1 ne $net2 && $x2 - $x1 < 0.7 - 1e-6} {
            error "ota: stubs of $net1 and $net2 at x $x1 and $x2 in row $index are too close"
        }
    }
}

# ---------------------------------------------------------------- cell

proc ota::draw {} {
    variable bbox
    variable ports

    # boxes of the primitives, in their own coordinates
    set bbox [dict create]
    foreach cell $::ota::primitives {
        load $cell -silent
        select top cell
        set box [box values]
        dict set bbox $cell [lmap value $box {expr {$value * 0.005}}]
    }
    load ota -silent
    select top cell

    set labels [route [place_rows]]

    # ports in the order of the schematic, then every other net by name
    set index 1
    foreach {name direction} $ports {
        if {![dict exists $labels $name]} {error "ota: port $name has no wire"}
        prim::pin $name {*}[dict get $labels $name] $index
        incr index
        dict unset labels $name
    }
    dict for {name where} $labels {
        lassign $where layer x1 y1 x2 y2
        box values [prim::snap $x1]um [prim::snap $y1]um [prim::snap $x2]um [prim::snap $y2]um
        label $name c $layer
    }
}
