# MiM arrays: one kit capacitor per unit, top plate first; dummy units have both plates on dummy

proc caparray_netlist {cell params} {
    set w [dict get $params w]
    set l [dict get $params l]
    set map [dict get $params map]
    set units {}
    foreach line $map {
        foreach name $line {dict incr units $name}
    }
    set names [lsort -dictionary [dict keys $units]]
    set ports {}
    foreach name $names {lappend ports ${name}_top ${name}_bot}
    lappend ports dummy

    append text [header $cell]
    append text ".subckt $cell [join $ports]\n"
    foreach name $names {
        for {set i 1} {$i <= [dict get $units $name]} {incr i} {
            append text "XC${name}_$i ${name}_top ${name}_bot sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\n"
        }
    }
    set rows [llength $map]
    set columns [llength [lindex $map 0]]
    set dummies [expr {2 * ($rows + $columns) + 4}]
    for {set i 1} {$i <= $dummies} {incr i} {
        append text "XD$i dummy dummy sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\n"
    }
    append text ".ends\n"
    return $text
}
