# MiM capacitor array: unit sky130_fd_pr__cap_mim_m3_1 capacitors in a mirror-symmetric map
# inside a ring of dummy units. Capacitors of equal unit count share one centroid, and a
# divider puts the top plates of one upper unit and its lower units on one node. Bottom
# plates reach met2 tracks that run down to their collectors, top plates reach met4 tracks
# that run up to theirs, and the two never cross.
# Left of the middle a unit wires its top plate into the gap on its left and its bottom plate
# into the gap on its right; the right half is the mirror image, so mirror partners (C1 and
# C2) extract alike.

namespace eval prim {
    # least unit side we draw; Magic drops the top contact of a 1 x 1 um unit
    variable mim_min_unit 2.0
    # kit rules: met3 around capm, capm around its contact, met4 plate inset
    variable mim_m3_margin 0.14
    variable mim_contact_inset 0.08
    variable mim_m4_inset 0.06
    # capm to capm across a row gap: met3 plates 1.2 um apart (capm.2b), and
    # unrelated met3 at least 1.34 um from capm
    variable mim_row_gap 1.6
    # met2 bottom tracks and met4 top tracks in the column gaps
    variable mim_bottom_start 0.3
    variable mim_bottom_pitch 0.6
    variable mim_bottom_width 0.4
    variable mim_top_start 0.4
    variable mim_top_pitch 0.7
    variable mim_top_width 0.4
    variable mim_between 1.0
    # ring met3 beyond the dummy units, and the collectors outside it
    variable mim_ring_out 1.0
    variable mim_collector_space 0.5
    variable mim_collector_pitch 1.0
    variable mim_collector_width 0.6
}

proc prim::caparray_check {params} {
    variable mim_min_unit
    set who caparray

    require $who $params {w l rows columns map}
    set w [number $who w [dict get $params w]]
    set l [number $who l [dict get $params l]]
    set rows [integer $who rows [dict get $params rows]]
    set columns [integer $who columns [dict get $params columns]]
    set map [dict get $params map]
    set collectors below
    if {[dict exists $params collectors]} {
        set collectors [oneof $who collectors [dict get $params collectors] {below above}]
    }

    foreach name {w l} {
        set value [set $name]
        if {$value < $mim_min_unit} {
            error "$who: parameter '$name' = $value um is below the least unit side of $mim_min_unit um"
        }
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            error "$who: parameter '$name' = $value um is off the 5 nm grid"
        }
    }
    if {$columns % 2} {
        error "$who: parameter 'columns' = $columns is odd; the wiring is mirrored about the middle, so the core needs an even column count"
    }

    # shape of the map
    if {[llength $map] != $rows} {
        error "$who: parameter 'map' has [llength $map] rows, not rows = $rows"
    }
    set count 0
    foreach line $map {
        incr count
        if {[llength $line] != $columns} {
            error "$who: parameter 'map' row $count has [llength $line] units, not columns = $columns"
        }
        foreach name $line {
            if {![regexp {^[a-z][a-z0-9]*$} $name] || $name eq "dummy"} {
                error "$who: parameter 'map' names '$name'; a capacitor name is lower case letters and digits, and not 'dummy'"
            }
        }
    }

    # unit counts and centroids, in row and column indices
    set units {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            dict lappend units [lindex $map $r $c] [list $r $c]
        }
    }
    set names [lsort -dictionary [dict keys $units]]
    if {[llength $names] < 2} {
        error "$who: parameter 'map' holds only '$names'; an array matches two capacitors or more"
    }
    # capacitors of equal unit count share one centroid; unequal counts only mirror
    set first [lindex $names 0]
    set size [llength [dict get $units $first]]
    set balanced 1
    foreach name $names {
        if {[llength [dict get $units $name]] != $size} {set balanced 0}
    }
    set centres {}
    foreach name $names {
        set sum_r 0
        set sum_c 0
        foreach unit [dict get $units $name] {
            incr sum_r [lindex $unit 0]
            incr sum_c [lindex $unit 1]
        }
        dict set centres $name [list $sum_r $sum_c]
    }
    foreach name $names {
        if {$balanced && [dict get $centres $name] ne [dict get $centres $first]} {
            set show {}
            foreach one [list $first $name] {
                lassign [dict get $centres $one] sum_r sum_c
                lappend show [format "%s at row %.3g column %.3g" $one \
                                  [expr {double($sum_r) / $size}] [expr {double($sum_c) / $size}]]
            }
            error "$who: parameter 'map' has no common centroid: [join $show {, }]"
        }
    }

    # mirror partner of each name
    set partner {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $map $r $c]
            set facing [lindex $map $r [expr {$columns - 1 - $c}]]
            if {$facing eq $name} {
                error "$who: parameter 'map' is not mirror-symmetric: $name faces itself across the middle"
            }
            if {[dict exists $partner $name] && [dict get $partner $name] ne $facing} {
                error "$who: parameter 'map' is not mirror-symmetric: $name faces both [dict get $partner $name] and $facing across the middle"
            }
            dict set partner $name $facing
        }
    }

    set dividers [caparray_dividers $who $params $units $partner]
    set nets {}
    foreach name $names {dict set nets $name [list ${name}_top ${name}_bot]}
    foreach divider $dividers {
        lassign $divider divider upper lower
        dict set nets $upper [list ${divider}_mid ${divider}_in]
        dict set nets $lower [list ${divider}_mid ${divider}_gnd]
    }

    return [dict create w $w l $l rows $rows columns $columns map $map names $names partner $partner \
                dividers $dividers nets $nets ports [caparray_ports $names $dividers] collectors $collectors]
}

# Dividers: one upper unit over a group of lower units, their top plates on one node.
# Returns {divider upper lower} in the order given.
proc prim::caparray_dividers {who params units partner} {
    if {![dict exists $params dividers]} {return {}}
    set given [dict get $params dividers]
    if {$given eq ""} {
        error "$who: parameter 'dividers' has no value"
    }
    if {![string is list $given] || [llength $given] % 2} {
        error "$who: parameter 'dividers' is not a list of divider names, each with {upper NAME lower NAME}"
    }

    set dividers {}
    set used {}
    foreach {divider entry} $given {
        if {![regexp {^[a-z][a-z0-9]*$} $divider] || $divider eq "dummy"} {
            error "$who: parameter 'dividers' names divider '$divider'; a divider name is lower case letters and digits, and not 'dummy'"
        }
        if {[lsearch -exact -index 0 $dividers $divider] >= 0} {
            error "$who: parameter 'dividers' names divider $divider twice"
        }
        if {![string is list $entry] || [llength $entry] != 4
            || [lsort [dict keys $entry]] ne {lower upper}} {
            error "$who: parameter 'dividers' gives divider $divider as '$entry', not {upper NAME lower NAME}"
        }
        set upper [dict get $entry upper]
        set lower [dict get $entry lower]
        foreach role {upper lower} name [list $upper $lower] {
            if {![dict exists $units $name]} {
                error "$who: parameter 'dividers': the $role capacitor '$name' of divider $divider is not in the map"
            }
            if {[dict exists $used $name]} {
                error "$who: parameter 'dividers': $name is in divider [dict get $used $name] and in divider $divider"
            }
            dict set used $name $divider
        }
        set count [llength [dict get $units $upper]]
        if {$count != 1} {
            error "$who: parameter 'dividers': the upper capacitor $upper of divider $divider has $count units, not one"
        }
        lappend dividers [list $divider $upper $lower]
    }

    # the units of a divider face the upper and lower of one other divider
    foreach divider $dividers {
        lassign $divider name upper lower
        set facing [list [dict get $partner $upper] [dict get $partner $lower]]
        set match [lsearch -exact -inline -index 1 $dividers [lindex $facing 0]]
        if {$match eq "" || [lindex $match 2] ne [lindex $facing 1]} {
            error "$who: parameter 'dividers': divider $name ($upper over $lower) faces [join $facing { over }] across the middle, which is no divider"
        }
    }
    return $dividers
}

# Port order: in, mid and gnd of each divider as given, top and bottom of every
# other capacitor by name, then the dummy ring
proc prim::caparray_ports {names {dividers {}}} {
    set ports {}
    set held {}
    foreach divider $dividers {
        lassign $divider divider upper lower
        lappend ports ${divider}_in ${divider}_mid ${divider}_gnd
        lappend held $upper $lower
    }
    foreach name $names {
        if {$name ni $held} {lappend ports ${name}_top ${name}_bot}
    }
    lappend ports dummy
    return $ports
}

# A rectangle, or its mirror about x = span / 2
proc prim::mim_rect {layer mirror span x1 y1 x2 y2} {
    if {$mirror} {
        rect $layer [expr {$span - $x2}] $y1 [expr {$span - $x1}] $y2
    } else {
        rect $layer $x1 $y1 $x2 $y2
    }
}

proc prim::caparray {params} {
    variable mim_m3_margin
    variable mim_contact_inset
    variable mim_m4_inset
    variable mim_row_gap
    variable mim_bottom_start
    variable mim_bottom_pitch
    variable mim_bottom_width
    variable mim_top_start
    variable mim_top_pitch
    variable mim_top_width
    variable mim_between
    variable mim_ring_out
    variable mim_collector_space
    variable mim_collector_pitch
    variable mim_collector_width

    set p [caparray_check $params]
    dict with p {}

    # column gap: bottom tracks of the left unit, then top tracks of the right unit
    set reach_bottom [expr {$mim_bottom_start + ($rows - 1) * $mim_bottom_pitch + $mim_bottom_width}]
    set reach_top [expr {$mim_top_start + ($rows - 1) * $mim_top_pitch + $mim_top_width}]
    set gap [snap [expr {$reach_bottom + $mim_between + $reach_top}]]
    set pitch_x [expr {$w + $gap}]
    set pitch_y [expr {$l + $mim_row_gap}]
    set all_columns [expr {$columns + 2}]
    set all_rows [expr {$rows + 2}]
    set span [snap [expr {$all_columns * $w + ($all_columns - 1) * $gap}]]
    set height [snap [expr {$all_rows * $l + ($all_rows - 1) * $mim_row_gap}]]
    set half [expr {$all_columns / 2}]

    # collectors: top ones above the ring, bottom ones below, one a net.
    # Mirror partners sit side by side, so the stage's p and n top plates meet
    # across one collector gap only. Partner nets drawn wholly on opposite halves
    # (dividers) share one slot, each collector spanning its own tracks only.
    set order {}
    foreach name $names {
        if {$name ni $order} {lappend order $name [dict get $partner $name]}
    }
    set tops {}
    set bottoms {}
    set mate {}
    foreach name $order {
        lassign [dict get $nets $name] top bottom
        if {$top ni $tops} {lappend tops $top}
        if {$bottom ni $bottoms} {lappend bottoms $bottom}
        lassign [dict get $nets [dict get $partner $name]] other_top other_bottom
        dict set mate $top $other_top
        dict set mate $bottom $other_bottom
    }
    set sides {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            foreach net [dict get $nets [lindex $map $r $c]] {
                dict set sides $net [expr {2 * $c < $columns ? "left" : "right"}] 1
            }
        }
    }
    set own {}
    foreach net [dict keys $mate] {
        set here [dict keys [dict get $sides $net]]
        set there [dict keys [dict get $sides [dict get $mate $net]]]
        if {[llength $here] == 1 && [llength $there] == 1 && $here ne $there} {dict set own $net 1}
    }
    set top_base [expr {$height + $mim_ring_out + $mim_collector_space}]
    set bottom_base [expr {-$mim_ring_out - $mim_collector_space}]
    set slot {}
    set top_slots 0
    foreach net $tops {
        if {[dict exists $own $net] && [dict exists $slot [dict get $mate $net]]} {
            dict set slot $net [dict get $slot [dict get $mate $net]]
            continue
        }
        set y [expr {$top_base + $top_slots * $mim_collector_pitch}]
        dict set slot $net [list $y [expr {$y + $mim_collector_width}]]
        incr top_slots
    }
    # with collectors above, the bottom-plate collectors stack over the top-plate ones,
    # so a cell placed under its wiring reaches every pin from above
    set bottom_slots 0
    foreach net $bottoms {
        if {[dict exists $own $net] && [dict exists $slot [dict get $mate $net]]} {
            dict set slot $net [dict get $slot [dict get $mate $net]]
            continue
        }
        if {$collectors eq "above"} {
            set y [expr {$top_base + ($top_slots + $bottom_slots) * $mim_collector_pitch}]
            dict set slot $net [list $y [expr {$y + $mim_collector_width}]]
        } else {
            set y [expr {$bottom_base - $bottom_slots * $mim_collector_pitch}]
            dict set slot $net [list [expr {$y - $mim_collector_width}] $y]
        }
        incr bottom_slots
    }

    # units, row 0 at the bottom; map row 0 is the top core row
    set track_x {}
    set net_x {}
    for {set i 0} {$i < $all_rows} {incr i} {
        for {set j 0} {$j < $all_columns} {incr j} {
            set mirror [expr {$j >= $half}]
            set jm [expr {$mirror ? $all_columns - 1 - $j : $j}]
            set xl [expr {$jm * $pitch_x}]
            set xr [expr {$xl + $w}]
            set yb [expr {$i * $pitch_y}]
            set yt [expr {$yb + $l}]
            set yc [expr {($yb + $yt) / 2.0}]
            set dummy [expr {$i == 0 || $i == $all_rows - 1 || $j == 0 || $j == $all_columns - 1}]

            mim_rect mimcap $mirror $span $xl $yb $xr $yt
            mim_rect mimcc $mirror $span [expr {$xl + $mim_contact_inset}] [expr {$yb + $mim_contact_inset}] \
                [expr {$xr - $mim_contact_inset}] [expr {$yt - $mim_contact_inset}]
            set m4 [list [expr {$xl + $mim_m4_inset}] [expr {$yb + $mim_m4_inset}] \
                        [expr {$xr - $mim_m4_inset}] [expr {$yt - $mim_m4_inset}]]
            mim_rect metal4 $mirror $span {*}$m4
            mim_rect metal3 $mirror $span [expr {$xl - $mim_m3_margin}] [expr {$yb - $mim_m3_margin}] \
                [expr {$xr + $mim_m3_margin}] [expr {$yt + $mim_m3_margin}]

            if {$dummy} {
                # top plate shorted to the ring met3 just outside the unit
                if {$i == 0 || $i == $all_rows - 1} {
                    set out [expr {$i == 0 ? -1 : 1}]
                    set edge [expr {$i == 0 ? $yb : $yt}]
                    set v1 [expr {$edge + $out * 0.3}]
                    set v2 [expr {$edge + $out * 0.62}]
                    set e2 [expr {$edge + $out * 0.75}]
                    mim_rect via3 $mirror $span [expr {$xl + 0.4}] [expr {min($v1, $v2)}] [expr {$xr - 0.4}] [expr {max($v1, $v2)}]
                    mim_rect metal4 $mirror $span [expr {$xl + $mim_m4_inset}] [expr {min($yc, $e2)}] \
                        [expr {$xr - $mim_m4_inset}] [expr {max($yc, $e2)}]
                } else {
                    # left and right columns; the mirror turns left into right
                    set v1 [expr {$xl - 0.62}]
                    set v2 [expr {$xl - 0.3}]
                    mim_rect via3 $mirror $span $v1 [expr {$yb + 0.4}] $v2 [expr {$yt - 0.4}]
                    mim_rect metal4 $mirror $span [expr {$xl - 0.75}] [expr {$yb + $mim_m4_inset}] \
                        [expr {$xl + 1.0}] [expr {$yt - $mim_m4_inset}]
                }
                continue
            }

            set name [lindex $map [expr {$rows - $i}] [expr {$j - 1}]]
            set top [lindex [dict get $nets $name] 0]
            set above {}
            if {$i < $rows} {
                set above [lindex [dict get $nets [lindex $map [expr {$rows - $i - 1}] [expr {$j - 1}]]] 0]
            }

            if {$above eq $top} {
                # Under a unit on the same top net (a divider's units) the top plate joins
                # that unit across the row gap and takes no track, because a track to the
                # collector put about 1.4 fF on mid for each 4 x 4 um unit, 4 % of the unit.
                set xc [expr {($xl + $xr) / 2.0}]
                mim_rect metal4 $mirror $span [expr {$xc - 0.3}] [expr {$yt - $mim_m4_inset}] \
                    [expr {$xc + 0.3}] [expr {$yt + $mim_row_gap + $mim_m4_inset}]
            } else {
                # top: met4 stub left to its track, the track up to its collector
                set t [expr {$rows - $i}]
                set tx2 [expr {$xl - $mim_top_start - $t * $mim_top_pitch}]
                set tx1 [expr {$tx2 - $mim_top_width}]
                lassign [dict get $slot $top] cy1 cy2
                mim_rect metal4 $mirror $span $tx1 [expr {$yc - 0.3}] [expr {$xl + 1.0}] [expr {$yc + 0.3}]
                mim_rect metal4 $mirror $span $tx1 [expr {$yc - 0.3}] $tx2 $cy2
                set vx [expr {($tx1 + $tx2) / 2.0}]
                set vy [expr {($cy1 + $cy2) / 2.0}]
                mim_rect via3 $mirror $span [expr {$vx - 0.16}] [expr {$vy - 0.16}] [expr {$vx + 0.16}] [expr {$vy + 0.16}]
                lappend track_x [expr {$mirror ? $span - $tx2 : $tx1}] [expr {$mirror ? $span - $tx1 : $tx2}]
                dict lappend net_x $top {*}[lrange $track_x end-1 end]
            }

            # bottom: met3 tab right to its track, via2, the track down to its collector
            set s [expr {$i - 1}]
            set bx1 [expr {$xr + $mim_bottom_start + $s * $mim_bottom_pitch}]
            set bx2 [expr {$bx1 + $mim_bottom_width}]
            lassign [dict get $slot [lindex [dict get $nets $name] 1]] cy1 cy2
            mim_rect metal3 $mirror $span $xr [expr {$yc - 0.3}] $bx2 [expr {$yc + 0.3}]
            set vx [expr {($bx1 + $bx2) / 2.0}]
            mim_rect via2 $mirror $span [expr {$vx - 0.14}] [expr {$yc - 0.14}] [expr {$vx + 0.14}] [expr {$yc + 0.14}]
            if {$collectors eq "above"} {
                mim_rect metal2 $mirror $span $bx1 [expr {$yc - 0.3}] $bx2 $cy2
            } else {
                mim_rect metal2 $mirror $span $bx1 $cy1 $bx2 [expr {$yc + 0.3}]
            }
            set vy [expr {($cy1 + $cy2) / 2.0}]
            mim_rect via2 $mirror $span [expr {$vx - 0.14}] [expr {$vy - 0.14}] [expr {$vx + 0.14}] [expr {$vy + 0.14}]
            lappend track_x [expr {$mirror ? $span - $bx2 : $bx1}] [expr {$mirror ? $span - $bx1 : $bx2}]
            dict lappend net_x [lindex [dict get $nets $name] 1] {*}[lrange $track_x end-1 end]
        }
    }

    # dummy ring: one met3 frame over every outer unit
    set x1 [expr {-$mim_ring_out}]
    set x2 [expr {$span + $mim_ring_out}]
    set y1 [expr {-$mim_ring_out}]
    set y2 [expr {$height + $mim_ring_out}]
    rect metal3 $x1 $y1 $x2 [expr {$l + $mim_m3_margin}]
    rect metal3 $x1 [expr {$height - $l - $mim_m3_margin}] $x2 $y2
    rect metal3 $x1 $y1 [expr {$w + $mim_m3_margin}] $y2
    rect metal3 [expr {$span - $w - $mim_m3_margin}] $y1 $x2 $y2

    # collectors span every track, and carry the pins
    set cx1 [expr {[tcl::mathfunc::min {*}$track_x] - 0.3}]
    set cx2 [expr {[tcl::mathfunc::max {*}$track_x] + 0.3}]
    set index 1
    foreach port [lrange $ports 0 end-1] {
        lassign [dict get $slot $port] cy1 cy2
        set x_from $cx1
        set x_to $cx2
        if {[dict exists $own $port]} {
            set x_from [expr {[tcl::mathfunc::min {*}[dict get $net_x $port]] - 0.3}]
            set x_to [expr {[tcl::mathfunc::max {*}[dict get $net_x $port]] + 0.3}]
        }
        rect metal3 $x_from $cy1 $x_to $cy2
        pin $port metal3 $x_from $cy1 $x_to $cy2 $index
        incr index
    }
    pin dummy metal3 $x1 $y1 [expr {$w + $mim_m3_margin}] $y2 $index

    set low [expr {$bottom_base - ($bottom_slots - 1) * $mim_collector_pitch - $mim_collector_width}]
    set high [expr {$top_base + ($top_slots - 1) * $mim_collector_pitch + $mim_collector_width}]
    if {$collectors eq "above"} {
        set low $y1
        set high [expr {$top_base + ($top_slots + $bottom_slots - 1) * $mim_collector_pitch + $mim_collector_width}]
    }
    return [dict create x1 $x1 y1 $low x2 $x2 y2 $high ring [list $x1 $y1 $x2 $y2]]
}
