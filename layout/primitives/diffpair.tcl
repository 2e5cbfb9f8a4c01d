# Common-centroid differential pair inside its own guard ring.
# Fingers come in units of two that share a drain (S A D A S). The units run
# ABBA BAAB along the row, so one A and one B finger sit at the row ends, beside
# the dummies. With ABBA alone both ends are A, and those two fingers share their
# source diffusion with an idle dummy; the extracted contact resistance then gave
# 363 uV of systematic offset on the smallest pair.

namespace eval prim {
    variable kit_min_w 0.42
    variable kit_min_l 0.15
    # contacted source or drain between two gates
    variable sd 0.36
    # m2 track pitch and width over the row
    variable track_pitch 0.6
    variable track_width 0.32
    variable inner_margin 0.3
}

proc prim::diffpair_check {params} {
    variable kit_min_w
    variable kit_min_l
    set who diffpair

    require $who $params {device w l fingers dummies}
    set device [oneof $who device [dict get $params device] {nfet pfet}]
    set w [number $who w [dict get $params w]]
    set l [number $who l [dict get $params l]]
    set fingers [integer $who fingers [dict get $params fingers]]
    set dummies [integer $who dummies [dict get $params dummies]]
    set well b
    if {[dict exists $params well]} {
        set well [oneof $who well [dict get $params well] {b s}]
    }
    set rows 1
    if {[dict exists $params rows]} {
        set rows [integer $who rows [dict get $params rows]]
    }

    if {$w < $kit_min_w} {
        error "$who: parameter 'w' = $w um is below the kit's minimum of $kit_min_w um for ${device}_01v8"
    }
    if {$l < $kit_min_l} {
        error "$who: parameter 'l' = $l um is below the kit's minimum of $kit_min_l um for ${device}_01v8"
    }
    foreach name {w l} {
        set value [set $name]
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            error "$who: parameter '$name' = $value um is off the 5 nm grid"
        }
    }
    if {$fingers % 2} {
        error "$who: parameter 'fingers' = $fingers is odd; fingers come in pairs that share a drain"
    }
    if {($fingers / 2) % 4} {
        error "$who: parameter 'fingers' = $fingers gives [expr {$fingers / 2}] units per side; the order ABBA BAAB needs a multiple of four"
    }
    if {$device eq "nfet" && $well ne "b"} {
        error "$who: parameter 'well' = $well is only for pfet; an nfet pair's body is its p+ ring"
    }
    return [dict create device $device w $w l $l fingers $fingers dummies $dummies well $well rows $rows]
}

# Gate roles along the row: dl, dr (dummies) or A, B
proc prim::diffpair_gates {fingers dummies} {
    set gates {}
    for {set g 0} {$g < $dummies} {incr g} {lappend gates dl}
    for {set a 0} {$a < 2 * $fingers} {incr a} {
        set unit [expr {$a / 2}]
        lappend gates [expr {($unit % 8) in {0 3 5 6} ? "A" : "B"}]
    }
    for {set g 0} {$g < $dummies} {incr g} {lappend gates dr}
    return $gates
}

# Role of the diffusion between gate j-1 and gate j: da, db or s
proc prim::diffpair_regions {gates dummies} {
    set regions {}
    set count [llength $gates]
    for {set j 0} {$j <= $count} {incr j} {
        set left [expr {$j - 1 - $dummies}]
        set right [expr {$j - $dummies}]
        if {$left >= 0 && $right < $count - 2 * $dummies && $left % 2 == 0 && $right == $left + 1} {
            lappend regions [expr {[lindex $gates [expr {$j - 1}]] eq "A" ? "da" : "db"}]
        } else {
            lappend regions s
        }
    }
    return $regions
}

proc prim::diffpair {params} {
    variable sd
    variable track_pitch
    variable track_width
    variable inner_margin

    set p [diffpair_check $params]
    dict with p {}

    set pitch [expr {double($l) + $sd}]
    set gates [diffpair_gates $fingers $dummies]
    set regions [diffpair_regions $gates $dummies]
    set count [llength $gates]
    set length [expr {$count * $pitch + $sd}]
    set head [expr {max(double($l), 0.27)}]

    lassign [device_layers $device] diff contact kind

    # y bands: gate heads above and below the row, m2 tracks over the top heads
    set top1 [expr {$w + 0.22}]
    set top2 [expr {$w + 0.55}]
    set bottom1 -0.55
    set bottom2 -0.22
    set track0 [expr {$w + 0.80}]
    set tracks {s da db}
    set ceiling [expr {$track0 + 2 * $track_pitch + $track_width}]

    # pads for ga (left, top band) and gb (right, bottom band)
    set pad 0.33
    set pad_left [list -0.52 [expr {-0.52 + $pad}]]
    set pad_right [list [expr {$length + 0.52 - $pad}] [expr {$length + 0.52}]]

    # ring first: the n ring also lays the n-well
    set inner_x [expr {-0.52 - $inner_margin}]
    set inner_y [expr {$bottom1 - $inner_margin}]
    set inner_w [expr {$length + 2 * (0.52 + $inner_margin)}]
    set inner_h [expr {$ceiling + $inner_margin - $inner_y}]
    set ring_params [dict create kind $kind x $inner_x y $inner_y \
                         width $inner_w height $inner_h rows $rows]
    if {$well eq "b"} {
        dict set ring_params pin b
        dict set ring_params index 6
    }
    set ring [guardring $ring_params]
    set ring_w [dict get $ring ring]

    rect $diff 0 0 $length $w

    # gates
    set a_last ""
    set b_first ""
    set dl_last ""
    set dr_first ""
    for {set g 0} {$g < $count} {incr g} {
        set role [lindex $gates $g]
        set x1 [expr {$g * $pitch + $sd}]
        set xc [expr {$x1 + $l / 2.0}]
        if {$role in {A dr}} {
            rect poly $x1 -0.13 [expr {$x1 + $l}] $top2
            rect poly [expr {$xc - $head / 2}] $top1 [expr {$xc + $head / 2}] $top2
            rect pc [expr {$xc - 0.085}] [expr {$top1 + 0.08}] [expr {$xc + 0.085}] [expr {$top2 - 0.08}]
            rect li [expr {$xc - 0.085}] $top1 [expr {$xc + 0.085}] $top2
        } else {
            rect poly $x1 $bottom1 [expr {$x1 + $l}] [expr {$w + 0.13}]
            rect poly [expr {$xc - $head / 2}] $bottom1 [expr {$xc + $head / 2}] $bottom2
            rect pc [expr {$xc - 0.085}] [expr {$bottom1 + 0.08}] [expr {$xc + 0.085}] [expr {$bottom2 - 0.08}]
            rect li [expr {$xc - 0.085}] $bottom1 [expr {$xc + 0.085}] $bottom2
        }
        switch $role {
            A {set a_last $xc}
            B {if {$b_first eq ""} {set b_first $xc}}
            dl {set dl_last $xc}
            dr {if {$dr_first eq ""} {set dr_first $xc}}
        }
    }

    # gate buses on li, ending in m1 pads for the pins
    rect li [lindex $pad_left 0] $top1 [expr {$a_last + 0.085}] $top2
    rect li [expr {$b_first - 0.085}] $bottom1 [lindex $pad_right 1] $bottom2
    foreach {name span y1 y2 index} [list ga $pad_left $top1 $top2 3 gb $pad_right $bottom1 $bottom2 4] {
        lassign $span x1 x2
        rect li $x1 $y1 $x2 $y2
        rect viali [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
        rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
        pin $name metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}] $index
    }

    # dummy gates to the ring: left ones below the row, right ones above
    rect li $inner_x $bottom1 [expr {$dl_last + 0.085}] $bottom2
    rect li [expr {$dr_first - 0.085}] $top1 [expr {$inner_x + $inner_w}] $top2

    # sources and drains: contacts, li, and m1 up to their m2 track
    for {set j 0} {$j <= $count} {incr j} {
        set role [lindex $regions $j]
        set xc [expr {$j * $pitch + $sd / 2.0}]
        set track [lsearch $tracks $role]
        set ty [expr {$track0 + $track * $track_pitch + $track_width / 2.0}]
        rect $contact [expr {$xc - 0.085}] 0.06 [expr {$xc + 0.085}] [expr {$w - 0.06}]
        rect li [expr {$xc - 0.085}] -0.02 [expr {$xc + 0.085}] [expr {$w + 0.02}]
        rect viali [expr {$xc - 0.085}] 0.06 [expr {$xc + 0.085}] [expr {$w - 0.06}]
        rect metal1 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] [expr {$ty + 0.16}]
        rect via1 [expr {$xc - 0.13}] [expr {$ty - 0.13}] [expr {$xc + 0.13}] [expr {$ty + 0.13}]
    }

    # m2 tracks; with the well at the source the s track also lands on the ring
    set first [expr {$sd / 2.0 - 0.13}]
    set last [expr {$count * $pitch + $sd / 2.0 + 0.13}]
    foreach name $tracks index {5 1 2} {
        set track [lsearch $tracks $name]
        set y1 [expr {$track0 + $track * $track_pitch}]
        set y2 [expr {$y1 + $track_width}]
        set x1 $first
        set x2 $last
        if {$name eq "s" && $well eq "s"} {
            set x1 [dict get $ring x1]
            set x2 [dict get $ring x2]
            set yc [expr {($y1 + $y2) / 2.0}]
            foreach xc [list [expr {$x1 + $ring_w / 2.0}] [expr {$x2 - $ring_w / 2.0}]] {
                rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
            }
        }
        rect metal2 $x1 $y1 $x2 $y2
        pin $name metal2 $first $y1 $last $y2 $index
    }
    return $ring
}
