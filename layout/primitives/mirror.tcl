# Cascode current mirror in one row, inside its own guard ring.
# Each finger of the mirror device shares an uncontacted diffusion with its cascode,
# so a unit reads S M x C D C x M S. Units of the input side (A) and the output
# side (B) run in a palindromic order, which is why A and B can't both have an odd
# number of units. The cascode gates take bias and sit at the same current density
# on both sides, so both mirror devices see the same drain voltage (low-voltage
# cascode: the input is diode-connected through its cascode).

namespace eval prim {
    variable mirror_min_w 0.42
    variable mirror_min_l 0.15
    # contacted source or drain, and the uncontacted joint between a device and its cascode
    variable mirror_sd 0.36
    variable mirror_joint 0.25
    variable mirror_track_pitch 0.6
    variable mirror_track_width 0.32
    # the source track is wide: every finger's current runs along it
    variable mirror_source_width 1.5
    variable mirror_margin 0.3
}

proc prim::mirror_check {params} {
    variable mirror_min_w
    variable mirror_min_l
    set who mirror

    require $who $params {device w l fingers ratio cascode}
    set device [oneof $who device [dict get $params device] {nfet pfet}]
    set w [number $who w [dict get $params w]]
    set l [number $who l [dict get $params l]]
    set fingers [integer $who fingers [dict get $params fingers]]
    set ratio [number $who ratio [dict get $params ratio]]
    set cascode [oneof $who cascode [dict get $params cascode] {on off}]
    set lc $l
    if {[dict exists $params lc]} {
        require $who $params lc
        set lc [number $who lc [dict get $params lc]]
    }
    set dummies 1
    if {[dict exists $params dummies]} {
        set dummies [integer $who dummies [dict get $params dummies]]
    }
    set rows 1
    if {[dict exists $params rows]} {
        set rows [integer $who rows [dict get $params rows]]
    }

    if {$w < $mirror_min_w} {
        error "$who: parameter 'w' = $w um is below the kit's minimum of $mirror_min_w um for ${device}_01v8"
    }
    foreach name {l lc} {
        if {[set $name] < $mirror_min_l} {
            error "$who: parameter '$name' = [set $name] um is below the kit's minimum of $mirror_min_l um for ${device}_01v8"
        }
    }
    foreach name {w l lc} {
        set value [set $name]
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            error "$who: parameter '$name' = $value um is off the 5 nm grid"
        }
    }
    if {$fingers % 2} {
        error "$who: parameter 'fingers' = $fingers is odd; fingers come in pairs that share a drain"
    }
    if {$ratio <= 0} {
        error "$who: parameter 'ratio' = $ratio is not above zero"
    }
    set output [expr {$ratio * $fingers}]
    if {abs($output - round($output)) > 1e-9} {
        error "$who: parameter 'ratio' = $ratio gives $output output fingers from $fingers, not a whole number"
    }
    set output [expr {int(round($output))}]
    if {$output % 2} {
        error "$who: parameter 'ratio' = $ratio gives $output output fingers, an odd number; fingers come in pairs that share a drain"
    }
    set a [expr {$fingers / 2}]
    set b [expr {$output / 2}]
    if {$a % 2 && $b % 2} {
        error "$who: parameter 'ratio' = $ratio with $fingers fingers gives $a input and $b output units, both odd, so no symmetric order exists"
    }
    return [dict create device $device w $w l $l lc $lc fingers $fingers output $output \
                cascode $cascode dummies $dummies rows $rows]
}

# Side of each unit along the row (A input, B output), a palindrome with A spread evenly
proc prim::mirror_units {a b} {
    set count [expr {$a + $b}]
    set units [lrepeat $count B]
    for {set k 0} {$k < $a / 2} {incr k} {
        set position [expr {int(floor(($k + 0.5) * $count / double($a)))}]
        lset units $position A
        lset units [expr {$count - 1 - $position}] A
    }
    if {$a % 2} {
        lset units [expr {($count - 1) / 2}] A
    }
    return $units
}

# Elements along the row, left to right: {kind role width}. Kinds are region
# (contacted diffusion), joint (uncontacted), and gate; roles name the net or gate.
proc prim::mirror_row {units cascode l lc dummies} {
    variable mirror_sd
    variable mirror_joint
    # a gate head wider than the gate narrows the joint beside it
    set joint [expr {$mirror_joint + max(0.0, 0.27 - min($l, $lc))}]

    set row [list [list region s $mirror_sd]]
    for {set d 0} {$d < $dummies} {incr d} {
        lappend row [list gate dl $l] [list region s $mirror_sd]
    }
    foreach side $units {
        set drain [expr {$side eq "A" ? "in" : "out"}]
        lappend row [list gate m$side $l]
        if {$cascode eq "on"} {
            lappend row [list joint $side $joint] [list gate c$side $lc] [list region $drain $mirror_sd] \
                [list gate c$side $lc] [list joint $side $joint]
        } else {
            lappend row [list region $drain $mirror_sd]
        }
        lappend row [list gate m$side $l] [list region s $mirror_sd]
    }
    for {set d 0} {$d < $dummies} {incr d} {
        lappend row [list gate dr $l] [list region s $mirror_sd]
    }
    return $row
}

proc prim::mirror_via1 {xc yc} {
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
}

# A gate bus end: li pad with a contact and an m1 pad over it
proc prim::mirror_pad {x1 y1 x2 y2} {
    rect li $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

proc prim::mirror {params} {
    variable mirror_track_pitch
    variable mirror_track_width
    variable mirror_source_width
    variable mirror_margin

    set p [mirror_check $params]
    dict with p {}

    set units [mirror_units [expr {$fingers / 2}] [expr {$output / 2}]]
    set row [mirror_row $units $cascode $l $lc $dummies]
    set length 0.0
    foreach element $row {
        set length [expr {$length + [lindex $element 2]}]
    }

    lassign [device_layers $device] diff contact kind

    # y bands: mirror gate heads below the row, cascode and left dummy heads above,
    # then the m2 tracks s (wide), in and out
    set top1 [expr {$w + 0.22}]
    set top2 [expr {$w + 0.55}]
    set bottom1 -0.55
    set bottom2 -0.22
    set source_y1 [expr {$w + 0.80}]
    set source_y2 [expr {$source_y1 + $mirror_source_width}]
    set tracks [dict create s [list $source_y1 $source_y2]]
    set y1 [expr {$source_y2 + $mirror_track_pitch - $mirror_track_width}]
    foreach name {in out} {
        dict set tracks $name [list $y1 [expr {$y1 + $mirror_track_width}]]
        set y1 [expr {$y1 + $mirror_track_pitch}]
    }
    set ceiling [lindex [dict get $tracks out] 1]

    # pads: in on the left of the bottom band, bias on the right of the top band
    set pad 0.33
    set in_pad [list -0.52 [expr {-0.52 + $pad}]]
    set bias_pad [list [expr {$length + 0.52 - $pad}] [expr {$length + 0.52}]]

    # ring first: the n ring also lays the n-well
    set inner_x [expr {-0.52 - $mirror_margin}]
    set inner_y [expr {$bottom1 - $mirror_margin}]
    set inner_w [expr {$length + 2 * (0.52 + $mirror_margin)}]
    set inner_h [expr {$ceiling + $mirror_margin - $inner_y}]
    set index [expr {$cascode eq "on" ? 5 : 4}]
    set ring [guardring [dict create kind $kind x $inner_x y $inner_y \
                             width $inner_w height $inner_h rows $rows pin b index $index]]

    rect $diff 0 0 $length $w

    # gates, with the x of each head kept per role
    set heads [dict create]
    set x 0.0
    set regions {}
    foreach element $row {
        lassign $element type role width
        set x1 $x
        set x [expr {$x + $width}]
        if {$type eq "region"} {
            lappend regions [list [expr {($x1 + $x) / 2.0}] $role]
            continue
        }
        if {$type ne "gate"} continue
        set xc [expr {($x1 + $x) / 2.0}]
        set head [expr {max($width, 0.27)}]
        set group [expr {$role in {dl dr} ? $role : [string index $role 0]}]
        dict lappend heads $group $xc
        if {$group in {c dl}} {
            rect poly $x1 -0.13 $x $top2
            set hy1 $top1
            set hy2 $top2
        } else {
            rect poly $x1 $bottom1 $x [expr {$w + 0.13}]
            set hy1 $bottom1
            set hy2 $bottom2
        }
        rect poly [expr {$xc - $head / 2.0}] $hy1 [expr {$xc + $head / 2.0}] $hy2
        rect pc [expr {$xc - 0.085}] [expr {$hy1 + 0.08}] [expr {$xc + 0.085}] [expr {$hy2 - 0.08}]
        rect li [expr {$xc - 0.085}] $hy1 [expr {$xc + 0.085}] $hy2
    }
    set mirror_last [lindex [lsort -real [dict get $heads m]] end]
    set left_last [lindex [lsort -real [dict get $heads dl]] end]
    set right_first [lindex [lsort -real [dict get $heads dr]] 0]

    # mirror gates: li bus to the left pad, m1 up to the in track
    rect li [lindex $in_pad 0] $bottom1 [expr {$mirror_last + 0.085}] $bottom2
    mirror_pad [lindex $in_pad 0] $bottom1 [lindex $in_pad 1] $bottom2
    set in_x [expr {([lindex $in_pad 0] + [lindex $in_pad 1]) / 2.0}]
    lassign [dict get $tracks in] ty1 ty2
    rect metal1 [expr {$in_x - 0.13}] [expr {$bottom1 + 0.02}] [expr {$in_x + 0.13}] [expr {$ty2 + 0.03}]
    mirror_via1 $in_x [expr {($ty1 + $ty2) / 2.0}]

    # cascode gates: li bus to the bias pad on the right
    if {$cascode eq "on"} {
        set cascode_first [lindex [lsort -real [dict get $heads c]] 0]
        rect li [expr {$cascode_first - 0.085}] $top1 [lindex $bias_pad 1] $top2
        mirror_pad [lindex $bias_pad 0] $top1 [lindex $bias_pad 1] $top2
        pin bias metal1 [expr {[lindex $bias_pad 0] + 0.02}] [expr {$top1 + 0.02}] \
            [expr {[lindex $bias_pad 1] - 0.02}] [expr {$top2 - 0.02}] 3
    }

    # dummy gates to the ring: left ones above the row, right ones below
    rect li $inner_x $top1 [expr {$left_last + 0.085}] $top2
    rect li [expr {$right_first - 0.085}] $bottom1 [expr {$inner_x + $inner_w}] $bottom2

    # sources and drains: contacts, li, and m1 up to their track
    foreach region $regions {
        lassign $region xc role
        lassign [dict get $tracks $role] ty1 ty2
        rect $contact [expr {$xc - 0.085}] 0.06 [expr {$xc + 0.085}] [expr {$w - 0.06}]
        rect li [expr {$xc - 0.085}] -0.02 [expr {$xc + 0.085}] [expr {$w + 0.02}]
        rect viali [expr {$xc - 0.085}] 0.06 [expr {$xc + 0.085}] [expr {$w - 0.06}]
        rect metal1 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] $ty2
        if {$role eq "s"} {
            rect via1 [expr {$xc - 0.13}] [expr {$ty1 + 0.05}] [expr {$xc + 0.13}] [expr {$ty2 - 0.05}]
        } else {
            mirror_via1 $xc [expr {($ty1 + $ty2) / 2.0}]
        }
    }

    # m2 tracks
    set first [expr {[lindex $regions 0 0] - 0.13}]
    set last [expr {[lindex $regions end 0] + 0.13}]
    foreach name {s in out} port [list [expr {$index - 1}] 1 2] {
        lassign [dict get $tracks $name] y1 y2
        set x1 [expr {$name eq "in" ? $in_x - 0.13 : $first}]
        rect metal2 $x1 $y1 $last $y2
        if {$name eq "s"} {
            # port at the middle of the row, so the source drop is symmetric about it
            set middle [expr {$length / 2.0}]
            pin s metal2 [expr {$middle - 0.5}] $y1 [expr {$middle + 0.5}] $y2 $port
        } else {
            pin $name metal2 $x1 $y1 $last $y2 $port
        }
    }
    return $ring
}
