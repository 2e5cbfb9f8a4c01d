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

    # a divider's upper unit runs from mid to in, its lower units from mid to gnd
    set ports {}
    set nets {}
    if {[dict exists $params dividers]} {
        foreach {divider entry} [dict get $params dividers] {
            lappend ports ${divider}_in ${divider}_mid ${divider}_gnd
            dict set nets [dict get $entry upper] [list ${divider}_mid ${divider}_in]
            dict set nets [dict get $entry lower] [list ${divider}_mid ${divider}_gnd]
        }
    }
    foreach name $names {
        if {![dict exists $nets $name]} {
            lappend ports ${name}_top ${name}_bot
            dict set nets $name [list ${name}_top ${name}_bot]
        }
    }
    lappend ports dummy

    append text [header $cell]
    append text ".subckt $cell [join $ports]\n"
    foreach name $names {
        for {set i 1} {$i <= [dict get $units $name]} {incr i} {
            append text "XC${name}_$i [join [dict get $nets $name]] sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\n"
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
