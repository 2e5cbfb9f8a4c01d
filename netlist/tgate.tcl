# Transmission gate netlist: one instance a finger, dummies shorted on the end net of their row

proc tgate_netlist {cell params} {
    global model
    set dummies 1
    if {[dict exists $params dummies]} {set dummies [dict get $params dummies]}
    set l [dict get $params l]

    append text [header $cell]
    append text ".subckt $cell a b en enb VDD VSS\n"
    foreach {prefix device fingers w gate body} [list \
            N nfet [dict get $params nfingers] [dict get $params wn] en VSS \
            P pfet [dict get $params pfingers] [dict get $params wp] enb VDD] {
        set size "w=$w l=$l"

        # fingers alternate their source and drain, as drawn
        for {set i 1} {$i <= $fingers} {incr i} {
            set nets [expr {$i % 2 ? "a $gate b" : "b $gate a"}]
            append text "X$prefix$i $nets $body $model($device) $size\n"
        }

        # the right end net is a for an even finger count
        set right [expr {$fingers % 2 ? "b" : "a"}]
        for {set i 1} {$i <= $dummies} {incr i} {
            append text "XD${prefix}L$i a $body a $body $model($device) $size\n"
            append text "XD${prefix}R$i $right $body $right $body $model($device) $size\n"
        }
    }
    append text ".ends\n"
    return $text
}
