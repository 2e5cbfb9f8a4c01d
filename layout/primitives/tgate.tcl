# CMOS transmission gate: an nfet row in a p+ ring below a pfet row in an n+ ring

namespace eval prim {
    variable tgate_gap 0.5
    variable tgate_strap 0.5
}

proc prim::tgate_check {params} {
    variable kit_min_w
    variable kit_min_l
    set who tgate

    require $who $params {wn wp l nfingers pfingers}
    set result {}
    foreach name {wn wp l} {
        dict set result $name [number $who $name [dict get $params $name]]
    }
    foreach name {nfingers pfingers} {
        dict set result $name [integer $who $name [dict get $params $name]]
    }
    set dummies 1
    if {[dict exists $params dummies]} {
        set dummies [integer $who dummies [dict get $params dummies] 0]
    }
    dict set result dummies $dummies
    set rows 1
    if {[dict exists $params rows]} {
        set rows [integer $who rows [dict get $params rows]]
    }
    dict set result rows $rows

    foreach {name device} {wn nfet wp pfet} {
        if {[dict get $result $name] < $kit_min_w} {
            error "$who: parameter '$name' = [dict get $result $name] um is below the kit's minimum of $kit_min_w um for ${device}_01v8"
        }
    }
    if {[dict get $result l] < $kit_min_l} {
        error "$who: parameter 'l' = [dict get $result l] um is below the kit's minimum of $kit_min_l um"
    }
    foreach name {wn wp l} {
        set value [dict get $result $name]
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            error "$who: parameter '$name' = $value um is off the 5 nm grid"
        }
    }
    return $result
}

# Net of the diffusion between gate j-1 and gate j; dummies repeat the end net
proc prim::tgate_regions {fingers dummies} {
    set regions {}
    for {set j 0} {$j <= $fingers + 2 * $dummies} {incr j} {
        set k [expr {min(max($j - $dummies, 0), $fingers)}]
        lappend regions [expr {$k % 2 ? "b" : "a"}]
    }
    return $regions
}

# Rows are drawn in local (u, v): v = 0 is the diffusion edge on the gate-bus
# side, and v grows towards the m2 tracks. The pfet row is the nfet row mirrored.
proc prim::tgate_box {row layer u1 v1 u2 v2} {
    set y0 [dict get $row y0]
    set sense [dict get $row sense]
    set ya [expr {$y0 + $sense * $v1}]
    set yb [expr {$y0 + $sense * $v2}]
    rect $layer $u1 [expr {min($ya, $yb)}] $u2 [expr {max($ya, $yb)}]
}

# Height of a row's ring interior, from the gate bus to above the tracks
proc prim::tgate_span {w} {
    variable inner_margin
    variable track_pitch
    variable track_width
    set low [expr {-0.55 - $inner_margin}]
    set high [expr {$w + 0.80 + $track_pitch + $track_width + $inner_margin}]
    return [list $low $high]
}

# One row: ring, diffusion, gates, gate bus with its pad, dummies to the ring,
# and the a and b tracks. Returns the ring box and the track positions.
proc prim::tgate_row {row} {
    variable sd
    variable track_pitch
    variable track_width
    variable inner_margin

    dict with row {}
    set pitch [expr {double($l) + $sd}]
    set count [expr {$fingers + 2 * $dummies}]
    set length [expr {$count * $pitch + $sd}]
    set head [expr {max(double($l), 0.27)}]
    set regions [tgate_regions $fingers $dummies]

    # bands in v: gate heads (bus side), dummy heads, tracks a then b
    set bus1 -0.55
    set bus2 -0.22
    set top1 [expr {$w + 0.22}]
    set top2 [expr {$w + 0.55}]
    set track0 [expr {$w + 0.80}]
    set tracks {a b}

    # ring
    lassign [tgate_span $w] low high
    set inner_u [expr {-0.52 - $inner_margin}]
    set inner_w [expr {$length + 2 * (0.52 + $inner_margin)}]
    set ya [expr {$y0 + $sense * $low}]
    set yb [expr {$y0 + $sense * $high}]
    set ring [guardring [dict create kind $kind x $inner_u y [expr {min($ya, $yb)}] \
                             width $inner_w height [expr {$high - $low}] rows $rows \
                             pin $tie index $tie_index]]

    tgate_box $row $diff 0 0 $length $w

    # gates
    set last ""
    set dummy_left ""
    set dummy_right ""
    for {set g 0} {$g < $count} {incr g} {
        set x1 [expr {$g * $pitch + $sd}]
        set xc [expr {$x1 + $l / 2.0}]
        if {$g < $dummies || $g >= $dummies + $fingers} {
            tgate_box $row poly $x1 -0.13 [expr {$x1 + $l}] $top2
            tgate_box $row poly [expr {$xc - $head / 2}] $top1 [expr {$xc + $head / 2}] $top2
            tgate_box $row pc [expr {$xc - 0.085}] [expr {$top1 + 0.08}] [expr {$xc + 0.085}] [expr {$top2 - 0.08}]
            tgate_box $row li [expr {$xc - 0.085}] $top1 [expr {$xc + 0.085}] $top2
            if {$g < $dummies} {
                set dummy_left $xc
            } elseif {$dummy_right eq ""} {
                set dummy_right $xc
            }
        } else {
            tgate_box $row poly $x1 $bus1 [expr {$x1 + $l}] [expr {$w + 0.13}]
            tgate_box $row poly [expr {$xc - $head / 2}] $bus1 [expr {$xc + $head / 2}] $bus2
            tgate_box $row pc [expr {$xc - 0.085}] [expr {$bus1 + 0.08}] [expr {$xc + 0.085}] [expr {$bus2 - 0.08}]
            tgate_box $row li [expr {$xc - 0.085}] $bus1 [expr {$xc + 0.085}] $bus2
            set last $xc
        }
    }

    # gate bus on li, with an m1 pad for the pin left of the row
    set pad1 -0.52
    set pad2 [expr {-0.52 + 0.33}]
    tgate_box $row li $pad1 $bus1 [expr {$last + 0.085}] $bus2
    tgate_box $row viali [expr {$pad1 + 0.08}] [expr {$bus1 + 0.08}] [expr {$pad2 - 0.08}] [expr {$bus2 - 0.08}]
    tgate_box $row metal1 [expr {$pad1 + 0.02}] [expr {$bus1 + 0.02}] [expr {$pad2 - 0.02}] [expr {$bus2 - 0.02}]
    set pad_y [list [expr {$y0 + $sense * ($bus1 + 0.02)}] [expr {$y0 + $sense * ($bus2 - 0.02)}]]
    pin $gate metal1 [expr {$pad1 + 0.02}] [tcl::mathfunc::min {*}$pad_y] \
        [expr {$pad2 - 0.02}] [tcl::mathfunc::max {*}$pad_y] $gate_index

    # dummy gates to the ring
    if {$dummies > 0} {
        tgate_box $row li $inner_u $top1 [expr {$dummy_left + 0.085}] $top2
        tgate_box $row li [expr {$dummy_right - 0.085}] $top1 [expr {$inner_u + $inner_w}] $top2
    }

    # diffusion contacts, m1 up to the track of their net
    set ends {a {} b {}}
    for {set j 0} {$j <= $count} {incr j} {
        set net [lindex $regions $j]
        set xc [expr {$j * $pitch + $sd / 2.0}]
        set tv [expr {$track0 + [lsearch $tracks $net] * $track_pitch + $track_width / 2.0}]
        tgate_box $row $contact [expr {$xc - 0.085}] 0.06 [expr {$xc + 0.085}] [expr {$w - 0.06}]
        tgate_box $row li [expr {$xc - 0.085}] -0.02 [expr {$xc + 0.085}] [expr {$w + 0.02}]
        tgate_box $row viali [expr {$xc - 0.085}] 0.06 [expr {$xc + 0.085}] [expr {$w - 0.06}]
        tgate_box $row metal1 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] [expr {$tv + 0.16}]
        tgate_box $row via1 [expr {$xc - 0.13}] [expr {$tv - 0.13}] [expr {$xc + 0.13}] [expr {$tv + 0.13}]
        dict lappend ends $net $xc
    }

    set track_y {}
    foreach net $tracks {
        set v1 [expr {$track0 + [lsearch $tracks $net] * $track_pitch}]
        set v2 [expr {$v1 + $track_width}]
        set ys [list [expr {$y0 + $sense * $v1}] [expr {$y0 + $sense * $v2}]]
        dict set track_y $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        set xs [dict get $ends $net]
        dict set track_y ${net}_span [list [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] \
                                          [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]]
    }
    return [dict merge $ring $track_y]
}

proc prim::tgate {params} {
    variable tgate_gap
    variable tgate_strap
    variable nwell_margin

    set p [tgate_check $params]
    dict with p {}

    set nrow [dict create kind p diff ndiff contact ndiffc w $wn l $l \
                  fingers $nfingers dummies $dummies rows $rows y0 0 sense 1 \
                  tie VSS tie_index 6 gate en gate_index 3]
    set nring [tgate_row $nrow]

    # the pfet ring's well stays clear of the p+ ring by the gap
    set ring [ring_width $rows]
    lassign [tgate_span $wp] low high
    set bottom [expr {[dict get $nring y2] + $nwell_margin + $tgate_gap + $ring}]
    set prow [dict create kind n diff pdiff contact pdiffc w $wp l $l \
                  fingers $pfingers dummies $dummies rows $rows \
                  y0 [expr {$bottom + $high}] sense -1 \
                  tie VDD tie_index 5 gate enb gate_index 4]
    set pring [tgate_row $prow]

    # the m2 tracks leave the rings on opposite sides and join the rows outside
    # them, a on the left and b on the right, so the two nets never cross
    set left [expr {min([dict get $nring x1], [dict get $pring x1]) - $nwell_margin - $tgate_gap - $tgate_strap}]
    set right [expr {max([dict get $nring x2], [dict get $pring x2]) + $nwell_margin + $tgate_gap}]
    foreach {net x1 index} [list a $left 1 b $right 2] {
        set x2 [expr {$x1 + $tgate_strap}]
        set low_y [lindex [dict get $nring $net] 0]
        set high_y [lindex [dict get $pring $net] 1]
        foreach ring_box [list $nring $pring] {
            lassign [dict get $ring_box $net] y1 y2
            lassign [dict get $ring_box ${net}_span] s1 s2
            rect metal2 [expr {min($x1, $s1)}] $y1 [expr {max($x2, $s2)}] $y2
        }
        rect metal2 $x1 $low_y $x2 $high_y
        pin $net metal2 $x1 $low_y $x2 $high_y $index
    }
    return [dict create x1 $left y1 [dict get $nring y1] \
                x2 [expr {$right + $tgate_strap}] y2 [dict get $pring y2]]
}
