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

    require $who $params {device cascode}
    set device [oneof $who device [dict get $params device] {nfet pfet}]
    set cascode [oneof $who cascode [dict get $params cascode] {on off}]
    set joint off
    if {[dict exists $params joint]} {
        set joint [oneof $who joint [dict get $params joint] {on off}]
    }
    if {$joint eq "on"} {
        return [mirror_joint_check $params $device $cascode]
    }
    foreach name {outputs map} {
        if {[dict exists $params $name]} {
            error "$who: parameter '$name' needs joint on"
        }
    }
    require $who $params {w l fingers ratio}
    set w [number $who w [dict get $params w]]
    set l [number $who l [dict get $params l]]
    set fingers [integer $who fingers [dict get $params fingers]]
    set ratio [number $who ratio [dict get $params ratio]]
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
                cascode $cascode dummies $dummies rows $rows joint off]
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
    if {[dict get $p joint] eq "on"} {
        return [mirror_joint_draw $p]
    }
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

# ---------------------------------------------------------------- contacted joint
#
# With joint on, the diffusion between each mirror finger and its cascode is contacted
# and brought out, so a unit reads S M J C D C J M S. The input (A) and each output
# (1, 2, ...) have their own joint and drain; the mirror and cascode gates are pins of
# their own. Units follow a map of rows, first row on top: every row is a palindrome
# and every side has as many units in row r as in the row mirrored about the middle,
# so each side's centroid is the middle of the cell. Rows share their tracks through
# m1 columns inside the ring at both ends.

namespace eval prim {
    variable mirror_column_pitch 0.5
    variable mirror_source_column 1.0
    variable mirror_row_space 1.0
    # extra space on each side of an output track, against its coupling to the neighbours
    variable mirror_output_room 0.5
}

proc prim::mirror_joint_check {params device cascode} {
    variable mirror_min_w
    variable mirror_min_l
    set who mirror

    if {$cascode ne "on"} {
        error "$who: parameter 'joint' = on needs cascode on; the joint lies between a device and its cascode"
    }
    if {[dict exists $params ratio]} {
        error "$who: parameter 'ratio' is not used with joint on; give 'outputs'"
    }
    require $who $params {w l lc fingers outputs}
    set w [number $who w [dict get $params w]]
    set l [number $who l [dict get $params l]]
    set lc [number $who lc [dict get $params lc]]
    set fingers [integer $who fingers [dict get $params fingers]]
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

    set outputs [dict get $params outputs]
    set counts [dict create A [expr {$fingers / 2}]]
    set index 0
    foreach count $outputs {
        incr index
        if {![string is integer -strict $count] || $count < 2} {
            error "$who: parameter 'outputs' = '$outputs' holds '$count'; each output is a whole number of fingers, 2 or more"
        }
        if {$count % 2} {
            error "$who: parameter 'outputs' = '$outputs' gives output $index an odd $count fingers; fingers come in pairs that share a drain"
        }
        dict set counts $index [expr {$count / 2}]
    }

    # the map, or one row made from the input and a single output
    if {[dict exists $params map]} {
        set map [dict get $params map]
        if {$map eq ""} {
            error "$who: parameter 'map' has no value"
        }
    } elseif {[llength $outputs] == 1} {
        if {[dict get $counts A] % 2 && [dict get $counts 1] % 2} {
            error "$who: parameter 'outputs' = $outputs with $fingers fingers gives odd unit counts on both sides, so no symmetric order exists"
        }
        set map [list [string map {B 1} [mirror_units [dict get $counts A] [dict get $counts 1]]]]
    } else {
        error "$who: parameter 'map' is missing; a mirror of [llength $outputs] outputs needs one"
    }
    mirror_map_check $map $counts
    return [dict create device $device w $w l $l lc $lc fingers $fingers outputs $outputs \
                map $map dummies $dummies rows $rows joint on]
}

# Every row a palindrome of equal length, each side's counts mirrored about the middle
# row, and the count of each side what its fingers ask
proc prim::mirror_map_check {map counts} {
    set who mirror
    set length [llength [lindex $map 0]]
    set found [dict create]
    set row 0
    foreach line $map {
        incr row
        if {[llength $line] != $length} {
            error "$who: parameter 'map' row $row has [llength $line] units, not $length as row 1"
        }
        foreach side $line {
            if {![dict exists $counts $side]} {
                error "$who: parameter 'map' row $row names '$side'; a unit is A or an output number 1 to [expr {[dict size $counts] - 1}]"
            }
            dict incr found $side
        }
        if {$line ne [lreverse $line]} {
            error "$who: parameter 'map' row $row is not a palindrome, so its sides don't share the middle"
        }
    }
    dict for {side count} $counts {
        set have [expr {[dict exists $found $side] ? [dict get $found $side] : 0}]
        if {$have != $count} {
            error "$who: parameter 'map' holds $have units of $side, and its fingers ask for $count"
        }
    }
    set rows [llength $map]
    for {set r 0} {$r < $rows / 2} {incr r} {
        set upper [lindex $map $r]
        set lower [lindex $map [expr {$rows - 1 - $r}]]
        foreach side [dict keys $counts] {
            set a [llength [lsearch -all -exact $upper $side]]
            set b [llength [lsearch -all -exact $lower $side]]
            if {$a != $b} {
                error "$who: parameter 'map' has $a units of $side in row [expr {$r + 1}] and $b in row [expr {$rows - $r}], so $side is off the middle row"
            }
        }
    }
}

# Elements of one row with contacted joints: {kind role width}, kinds region and gate
proc prim::mirror_joint_row {units l lc dummies} {
    variable mirror_sd
    set row [list [list region s $mirror_sd]]
    for {set d 0} {$d < $dummies} {incr d} {
        lappend row [list gate dl $l] [list region s $mirror_sd]
    }
    foreach side $units {
        if {$side eq "A"} {
            lassign {in ja} drain joint
        } else {
            lassign [list out$side j$side] drain joint
        }
        lappend row [list gate m $l] [list region $joint $mirror_sd] [list gate c $lc] \
            [list region $drain $mirror_sd] [list gate c $lc] [list region $joint $mirror_sd] \
            [list gate m $l] [list region s $mirror_sd]
    }
    for {set d 0} {$d < $dummies} {incr d} {
        lappend row [list gate dr $l] [list region s $mirror_sd]
    }
    return $row
}

# Port order of a mirror with contacted joints
proc prim::mirror_joint_ports {outputs} {
    set ports {in ja}
    for {set k 1} {$k <= [llength $outputs]} {incr k} {
        lappend ports out$k j$k
    }
    return [concat $ports {mg cg s b}]
}

proc prim::mirror_joint_draw {p} {
    variable mirror_output_room
    variable mirror_track_pitch
    variable mirror_track_width
    variable mirror_source_width
    variable mirror_margin
    variable mirror_column_pitch
    variable mirror_source_column
    variable mirror_row_space
    dict with p {}

    set rows_drawn [llength $map]
    set row [mirror_joint_row [lindex $map 0] $l $lc $dummies]
    set length 0.0
    foreach element $row {
        set length [expr {$length + [lindex $element 2]}]
    }
    lassign [device_layers $device] diff contact kind

    # y bands of a row, from its diffusion: mirror heads below, cascode heads above,
    # then the source track and one track a net
    set top1 [expr {$w + 0.22}]
    set top2 [expr {$w + 0.55}]
    set bottom1 -0.55
    set bottom2 -0.22
    set source_y1 [expr {$w + 0.80}]
    set source_y2 [expr {$source_y1 + $mirror_source_width}]
    # Outputs next to the source, each between its own joint and a shield track on s, with
    # the bias tracks beyond the last shield. An output beside a bias track couples its
    # common mode into the gates of the mirror, which cost the OTA's CM loop 11 deg.
    set count [llength $outputs]
    set narrow {}
    for {set k 1} {$k <= $count} {incr k} {
        if {$k % 2} {
            lappend narrow j$k out$k
        } else {
            lappend narrow out$k j$k
        }
        lappend narrow shield$k
    }
    lappend narrow in ja mg cg
    set tracks [dict create s [list $source_y1 $source_y2]]
    set y1 [expr {$source_y2 + $mirror_track_pitch - $mirror_track_width}]
    set previous s
    foreach name $narrow {
        if {[string match out* $name] || [string match out* $previous]} {
            set y1 [expr {$y1 + $mirror_output_room}]
        }
        dict set tracks $name [list $y1 [expr {$y1 + $mirror_track_width}]]
        set y1 [expr {$y1 + $mirror_track_pitch}]
        set previous $name
    }
    set ceiling [lindex [dict get $tracks [lindex $narrow end]] 1]
    set pitch [expr {$ceiling - $bottom1 + $mirror_row_space}]

    # pads: mirror gates on the left of the bottom band, cascode gates on the right of the top band
    set pad 0.33
    set in_pad [list -0.52 [expr {-0.52 + $pad}]]
    set bias_pad [list [expr {$length + 0.52 - $pad}] [expr {$length + 0.52}]]
    set in_x [expr {([lindex $in_pad 0] + [lindex $in_pad 1]) / 2.0}]
    set bias_x [expr {([lindex $bias_pad 0] + [lindex $bias_pad 1]) / 2.0}]

    # columns that join the rows' tracks, mirrored at both ends
    set columns {}
    set room 0.0
    if {$rows_drawn > 1} {
        set x [expr {-0.52 - 0.16}]
        foreach name [concat s [lsearch -all -inline -not $narrow shield*]] {
            set width [expr {$name eq "s" ? $mirror_source_column : 0.26}]
            lappend columns [list $name [expr {$x - $width}] $x]
            set x [expr {$x - $width - $mirror_column_pitch + 0.26}]
        }
        set room [expr {-0.52 - ($x + $mirror_column_pitch - 0.26)}]
    }

    # ring around every row
    set inner_x [expr {-0.52 - $room - $mirror_margin}]
    set inner_y [expr {$bottom1 - $mirror_margin}]
    set inner_w [expr {$length + 2 * (0.52 + $room + $mirror_margin)}]
    set inner_h [expr {($rows_drawn - 1) * $pitch + $ceiling + $mirror_margin - $inner_y}]
    set ports [mirror_joint_ports $outputs]
    set ring [guardring [dict create kind $kind x $inner_x y $inner_y \
                             width $inner_w height $inner_h rows $rows pin b index [llength $ports]]]

    set track_x1 [expr {$in_x - 0.13}]
    set track_x2 [expr {$bias_x + 0.13}]
    for {set r 0} {$r < $rows_drawn} {incr r} {
        # first map row on top
        set base [expr {($rows_drawn - 1 - $r) * $pitch}]
        set units [lindex $map $r]
        set row [mirror_joint_row $units $l $lc $dummies]
        rect $diff 0 $base $length [expr {$base + $w}]

        set heads [dict create]
        set regions {}
        set x 0.0
        foreach element $row {
            lassign $element type role width
            set x1 $x
            set x [expr {$x + $width}]
            set xc [expr {($x1 + $x) / 2.0}]
            if {$type eq "region"} {
                lappend regions [list $xc $role]
                continue
            }
            set head [expr {max($width, 0.27)}]
            dict lappend heads $role $xc
            if {$role in {c dl}} {
                rect poly $x1 [expr {$base - 0.13}] $x [expr {$base + $top2}]
                set hy1 [expr {$base + $top1}]
                set hy2 [expr {$base + $top2}]
            } else {
                rect poly $x1 [expr {$base + $bottom1}] $x [expr {$base + $w + 0.13}]
                set hy1 [expr {$base + $bottom1}]
                set hy2 [expr {$base + $bottom2}]
            }
            rect poly [expr {$xc - $head / 2.0}] $hy1 [expr {$xc + $head / 2.0}] $hy2
            rect pc [expr {$xc - 0.085}] [expr {$hy1 + 0.08}] [expr {$xc + 0.085}] [expr {$hy2 - 0.08}]
            rect li [expr {$xc - 0.085}] $hy1 [expr {$xc + 0.085}] $hy2
        }
        set mirror_last [lindex [lsort -real [dict get $heads m]] end]
        set cascode_first [lindex [lsort -real [dict get $heads c]] 0]
        set left_last [lindex [lsort -real [dict get $heads dl]] end]
        set right_first [lindex [lsort -real [dict get $heads dr]] 0]

        # gate buses, pads, and m1 up to their tracks
        rect li [lindex $in_pad 0] [expr {$base + $bottom1}] [expr {$mirror_last + 0.085}] [expr {$base + $bottom2}]
        mirror_pad [lindex $in_pad 0] [expr {$base + $bottom1}] [lindex $in_pad 1] [expr {$base + $bottom2}]
        rect li [expr {$cascode_first - 0.085}] [expr {$base + $top1}] [lindex $bias_pad 1] [expr {$base + $top2}]
        mirror_pad [lindex $bias_pad 0] [expr {$base + $top1}] [lindex $bias_pad 1] [expr {$base + $top2}]
        foreach {name xp y0} [list mg $in_x $bottom1 cg $bias_x $top1] {
            lassign [dict get $tracks $name] ty1 ty2
            rect metal1 [expr {$xp - 0.13}] [expr {$base + $y0 + 0.02}] [expr {$xp + 0.13}] [expr {$base + $ty2 + 0.03}]
            mirror_via1 $xp [expr {$base + ($ty1 + $ty2) / 2.0}]
        }

        # dummy gates to the ring: left ones above the row, right ones below
        rect li $inner_x [expr {$base + $top1}] [expr {$left_last + 0.085}] [expr {$base + $top2}]
        rect li [expr {$right_first - 0.085}] [expr {$base + $bottom1}] [expr {$inner_x + $inner_w}] [expr {$base + $bottom2}]

        # contacts, li and m1 up to each region's track
        foreach region $regions {
            lassign $region xc role
            lassign [dict get $tracks $role] ty1 ty2
            set strap $ty2
            # the sources at the row ends also tie the shields
            if {$role eq "s" && $xc in [list [lindex $regions 0 0] [lindex $regions end 0]]} {
                foreach name [dict keys $tracks shield*] {
                    lassign [dict get $tracks $name] sy1 sy2
                    mirror_via1 $xc [expr {$base + ($sy1 + $sy2) / 2.0}]
                    set strap [expr {max($strap, $sy2)}]
                }
            }
            rect $contact [expr {$xc - 0.085}] [expr {$base + 0.06}] [expr {$xc + 0.085}] [expr {$base + $w - 0.06}]
            rect li [expr {$xc - 0.085}] [expr {$base - 0.02}] [expr {$xc + 0.085}] [expr {$base + $w + 0.02}]
            rect viali [expr {$xc - 0.085}] [expr {$base + 0.06}] [expr {$xc + 0.085}] [expr {$base + $w - 0.06}]
            rect metal1 [expr {$xc - 0.13}] $base [expr {$xc + 0.13}] [expr {$base + $strap}]
            if {$role eq "s"} {
                rect via1 [expr {$xc - 0.13}] [expr {$base + $ty1 + 0.05}] [expr {$xc + 0.13}] [expr {$base + $ty2 - 0.05}]
            } else {
                mirror_via1 $xc [expr {$base + ($ty1 + $ty2) / 2.0}]
            }
        }

        # tracks, out to the columns where there are any
        dict for {name span} $tracks {
            lassign $span y1 y2
            set x1 $track_x1
            set x2 $track_x2
            foreach column $columns {
                if {[lindex $column 0] eq $name} {
                    set x1 [lindex $column 1]
                    set x2 [expr {$length - [lindex $column 1]}]
                }
            }
            if {$name eq "s" && ![llength $columns]} {
                set x1 [expr {[lindex $regions 0 0] - 0.13}]
                set x2 [expr {[lindex $regions end 0] + 0.13}]
            }
            rect metal2 $x1 [expr {$base + $y1}] $x2 [expr {$base + $y2}]
            set index [expr {[lsearch -exact $ports $name] + 1}]
            if {$name eq "s"} {
                set middle [expr {$length / 2.0}]
                set label [list [expr {$middle - 0.5}] [expr {$base + $y1}] [expr {$middle + 0.5}] [expr {$base + $y2}]]
            } else {
                set label [list $x1 [expr {$base + $y1}] $x2 [expr {$base + $y2}]]
            }
            # the top row's tracks carry the ports; the others take plain labels
            if {[string match shield* $name]} continue
            if {$r == 0} {
                pin $name metal2 {*}$label $index
            } elseif {$name eq "s"} {
                mirror_label $name metal2 {*}$label
            }
        }
    }

    # a tap strip tied to the ring between rows keeps every device near a body tie
    lassign [expr {$kind eq "n" ? {nsd nsc} : {psd psc}}] tap tapc
    for {set r 1} {$r < $rows_drawn} {incr r} {
        set y [expr {$r * $pitch + $bottom1 - 0.35 - 0.41 - 0.6}]
        rect $tap $inner_x $y [expr {$inner_x + $inner_w}] [expr {$y + 0.41}]
        tie_cuts $tapc [expr {$inner_x + 0.12}] [expr {$y + 0.12}] [expr {$inner_x + $inner_w - 0.12}] [expr {$y + 0.29}]
        rect li $inner_x $y [expr {$inner_x + $inner_w}] [expr {$y + 0.41}]
    }

    # columns, with a via to every row's track of their net
    foreach column $columns {
        lassign $column name x1 x2
        lassign [dict get $tracks $name] y1 y2
        set low [expr {$y1}]
        set high [expr {($rows_drawn - 1) * $pitch + $y2}]
        foreach side {left right} {
            if {$side eq "right"} {
                lassign [list [expr {$length - $x2}] [expr {$length - $x1}]] x1 x2
            }
            rect metal1 $x1 $low $x2 $high
            for {set r 0} {$r < $rows_drawn} {incr r} {
                set base [expr {$r * $pitch}]
                if {$name eq "s"} {
                    rect via1 [expr {$x1 + 0.0}] [expr {$base + $y1 + 0.05}] $x2 [expr {$base + $y2 - 0.05}]
                } else {
                    mirror_via1 [expr {($x1 + $x2) / 2.0}] [expr {$base + ($y1 + $y2) / 2.0}]
                }
            }
        }
    }
    return $ring
}

# A label that is not a port: a further tap of a net whose port lies elsewhere
proc prim::mirror_label {name layer x1 y1 x2 y2} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
