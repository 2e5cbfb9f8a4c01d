# Mirror netlists: one instance a finger, each mirror finger in series with its own
# cascode finger through a private joint net, as drawn. Dummies sit with their gate
# on the ring and both ends on s.

proc mirror_netlist {cell params} {
    global model
    set device $model([dict get $params device])
    set l [dict get $params l]
    set lc [expr {[dict exists $params lc] ? [dict get $params lc] : $l}]
    set w [dict get $params w]
    set fingers [dict get $params fingers]
    set dummies [expr {[dict exists $params dummies] ? [dict get $params dummies] : 1}]
    set cascode [expr {[dict get $params cascode] eq "on"}]
    if {[dict exists $params joint] && [dict get $params joint] eq "on"} {
        return [mirror_joint_netlist $cell $params $device $w $l $lc $fingers $dummies]
    }
    set output [expr {int(round([dict get $params ratio] * $fingers))}]

    append text [header $cell]
    append text ".subckt $cell [expr {$cascode ? "in out bias s b" : "in out s b"}]\n"
    foreach side {A B} count [list $fingers $output] drain {in out} {
        for {set i 1} {$i <= $count} {incr i} {
            if {$cascode} {
                append text "XM$side$i x[string tolower $side]$i in s b $device w=$w l=$l\n"
                append text "XC$side$i $drain bias x[string tolower $side]$i b $device w=$w l=$lc\n"
            } else {
                append text "XM$side$i $drain in s b $device w=$w l=$l\n"
            }
        }
    }
    for {set i 1} {$i <= 2 * $dummies} {incr i} {
        append text "XD$i s b s b $device w=$w l=$l\n"
    }
    append text ".ends\n"
    return $text
}

# Contacted joints: the joint of each side is a port, and the mirror and cascode gates
# are ports of their own. Dummies sit with their gate on the ring, one pair a row.
proc mirror_joint_netlist {cell params device w l lc fingers dummies} {
    set outputs [dict get $params outputs]
    set ports {in ja}
    for {set k 1} {$k <= [llength $outputs]} {incr k} {lappend ports out$k j$k}
    lappend ports mg cg s b

    append text [header $cell]
    append text ".subckt $cell $ports\n"
    set sides [list A $fingers in ja]
    set k 0
    foreach count $outputs {
        incr k
        lappend sides $k $count out$k j$k
    }
    foreach {side count drain joint} $sides {
        for {set i 1} {$i <= $count} {incr i} {
            append text "XM$side$i $joint mg s b $device w=$w l=$l\n"
            append text "XC$side$i $drain cg $joint b $device w=$w l=$lc\n"
        }
    }
    set rows [expr {[dict exists $params map] ? [llength [dict get $params map]] : 1}]
    for {set i 1} {$i <= 2 * $dummies * $rows} {incr i} {
        append text "XD$i s b s b $device w=$w l=$l\n"
    }
    append text ".ends\n"
    return $text
}
