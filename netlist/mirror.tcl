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
    set output [expr {int(round([dict get $params ratio] * $fingers))}]
    set dummies [expr {[dict exists $params dummies] ? [dict get $params dummies] : 1}]
    set cascode [expr {[dict get $params cascode] eq "on"}]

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
