package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {common caparray sizes} {
    source [file join $root layout primitives $file.tcl]
}

# Magic's drawing commands, recorded instead of drawn
set painted {}
set labels {}
set pins {}
proc box {args} {set ::box [lrange $args 1 end]}
proc paint {layer} {lappend ::painted [list $layer {*}[lmap v $::box {string map {um {}} $v}]]}
proc label {name args} {
    lappend ::labels $name
    dict set ::pins $name [lmap v $::box {string map {um {}} $v}]
}
proc port {args} {}

proc caps {args} {
    set ::painted {}
    set ::labels {}
    set ::pins {}
    prim::caparray [dict merge {w 8 l 8 rows 2 columns 2 map {{c1 c2} {c2 c1}}} $args]
}

test caparray-1.1 {a 2 x 2 core draws its 16 units and labels every port} -body {
    caps
    list [llength [lsearch -all -index 0 $painted mimcap]] [lsort $labels]
} -result {16 {c1_bot c1_top c2_bot c2_top dummy}}

test caparray-1.2 {a unit side at the least draws} -body {
    caps w 2 l 2
    expr {[llength $painted] > 0}
} -result 1

test caparray-1.3 {w just below the least unit stops} -body {
    caps w 1.995
} -returnCodes error -result {caparray: parameter 'w' = 1.995 um is below the least unit side of 2.0 um}

test caparray-1.4 {l just below the least unit stops} -body {
    caps l 1.995
} -returnCodes error -result {caparray: parameter 'l' = 1.995 um is below the least unit side of 2.0 um}

test caparray-1.5 {a missing map stops} -body {
    set ::painted {}
    prim::caparray {w 8 l 8 rows 2 columns 2}
} -returnCodes error -result {caparray: parameter 'map' is missing}

test caparray-1.6 {an empty unit length stops} -body {
    caps l {}
} -returnCodes error -result {caparray: parameter 'l' has no value}

test caparray-1.7 {a unit width that is not a number stops} -body {
    caps w 8u
} -returnCodes error -result {caparray: parameter 'w' = '8u' is not a number}

test caparray-1.8 {a unit off the 5 nm grid stops} -body {
    caps w 8.002
} -returnCodes error -result {caparray: parameter 'w' = 8.002 um is off the 5 nm grid}

test caparray-1.9 {an odd column count stops} -body {
    caps columns 3 map {{c1 c2 c1} {c2 c1 c2}}
} -returnCodes error -match glob -result {caparray: parameter 'columns' = 3 is odd*}

test caparray-2.1 {a map with a row too few stops} -body {
    caps rows 3
} -returnCodes error -result {caparray: parameter 'map' has 2 rows, not rows = 3}

test caparray-2.2 {a map with a row too many stops} -body {
    caps map {{c1 c2} {c2 c1} {c1 c2}}
} -returnCodes error -result {caparray: parameter 'map' has 3 rows, not rows = 2}

test caparray-2.3 {a map row with a unit too many stops} -body {
    caps map {{c1 c2} {c2 c1 c2}}
} -returnCodes error -result {caparray: parameter 'map' row 2 has 3 units, not columns = 2}

test caparray-2.4 {a map row with a unit too few stops} -body {
    caps map {{c1} {c2 c1}}
} -returnCodes error -result {caparray: parameter 'map' row 1 has 1 units, not columns = 2}

test caparray-2.5 {a capacitor named dummy stops} -body {
    caps map {{c1 dummy} {dummy c1}}
} -returnCodes error -match glob -result {caparray: parameter 'map' names 'dummy'*}

test caparray-3.1 {unequal unit counts off the mirror stop, C1 the larger} -body {
    caps map {{c1 c2} {c1 c1}}
} -returnCodes error -result {caparray: parameter 'map' is not mirror-symmetric: c1 faces itself across the middle}

test caparray-3.2 {unequal unit counts off the mirror stop, C2 the larger} -body {
    caps map {{c2 c2} {c1 c2}}
} -returnCodes error -result {caparray: parameter 'map' is not mirror-symmetric: c2 faces itself across the middle}

test caparray-3.3 {centroids apart by a row stop, C1 on top} -body {
    caps map {{c1 c1} {c2 c2}}
} -returnCodes error -result {caparray: parameter 'map' has no common centroid: c1 at row 0 column 0.5, c2 at row 1 column 0.5}

test caparray-3.4 {centroids apart by a row stop, C2 on top} -body {
    caps map {{c2 c2} {c1 c1}}
} -returnCodes error -result {caparray: parameter 'map' has no common centroid: c1 at row 1 column 0.5, c2 at row 0 column 0.5}

test caparray-3.5 {centroids apart by a column stop} -body {
    caps rows 4 map {{c1 c2} {c1 c2} {c1 c2} {c2 c1}}
} -returnCodes error -match glob -result {caparray: parameter 'map' has no common centroid: c1 at row 1.5 column 0.25, c2 at row 1.5 column 0.75}

test caparray-3.6 {a capacitor that faces itself across the middle stops} -body {
    caps columns 4 map {{c1 c2 c2 c1} {c2 c1 c1 c2}}
} -returnCodes error -result {caparray: parameter 'map' is not mirror-symmetric: c1 faces itself across the middle}

test caparray-3.7 {a common-centroid map that is not mirror-symmetric stops} -body {
    caps rows 4 columns 4 map {{c a b d} {d b c a} {d a c b} {b a c d}}
} -returnCodes error -match glob -result {caparray: parameter 'map' is not mirror-symmetric: * faces both * and * across the middle}

test caparray-3.8 {a map with one capacitor stops} -body {
    caps map {{c1 c1} {c1 c1}}
} -returnCodes error -match glob -result {caparray: parameter 'map' holds only 'c1'*}

# unequal unit counts need no common centroid, only the mirror
test caparray-3.9 {mirrored capacitors of unequal unit count draw, C1 the larger} -body {
    caps columns 4 map {{c1 c3 c4 c2} {c1 c1 c2 c2}}
    llength [lsearch -all -index 0 $painted mimcap]
} -result 24

test caparray-3.10 {mirrored capacitors of unequal unit count draw, C3 the larger} -body {
    caps columns 4 map {{c3 c1 c2 c4} {c3 c3 c4 c4}}
    llength [lsearch -all -index 0 $painted mimcap]
} -result 24

# dividers: one upper unit over lower units, on the map of caparray_bank_b
set divided {{pl nl} {pu nu} {pl nl}}
set pairs {p {upper pu lower pl} n {upper nu lower nl}}

proc divide {dividers args} {
    caps rows 3 map $::divided dividers $dividers {*}$args
}

test caparray-5.1 {a divider array labels in, mid and gnd of each divider, p first} -body {
    divide $pairs
    set labels
} -result {p_in p_mid p_gnd n_in n_mid n_gnd dummy}

test caparray-5.2 {the bank sizes have the divider pin order} -body {
    lmap cell {caparray_bank_a caparray_bank_b} {
        dict get [prim::caparray_check [lindex [dict get $prim::sizes $cell] 1]] ports
    }
} -result {{p_in p_mid p_gnd n_in n_mid n_gnd dummy} {p_in p_mid p_gnd n_in n_mid n_gnd dummy}}

test caparray-5.3 {the upper unit's bottom plate is in, the lower units' gnd, both tops mid} -body {
    dict get [prim::caparray_check [list w 8 l 8 rows 3 columns 2 map $divided dividers $pairs]] nets
} -result {nl {n_mid n_gnd} nu {n_mid n_in} pl {p_mid p_gnd} pu {p_mid p_in}}

test caparray-5.4 {capacitors outside the dividers keep their top and bot pins} -body {
    caps rows 3 columns 4 map {{a pl nl b} {a pu nu b} {a pl nl b}} dividers $pairs
    set labels
} -result {p_in p_mid p_gnd n_in n_mid n_gnd a_top a_bot b_top b_bot dummy}

test caparray-5.18 {a divider column takes one top track, its other top plates join across the row gaps} -body {
    divide $pairs
    # 14 ring units and the top unit of each core column take via3, and four row gaps are bridged
    list [llength [lsearch -all -index 0 $painted via3]] \
        [llength [lmap rect $painted {lassign $rect layer a b c d; if {$layer ne "metal4" || abs($d - $b - 1.72) > 1e-6 || abs($c - $a - 0.6) > 1e-6} continue; set rect}]]
} -result {16 4}

test caparray-5.19 {divider collectors share a slot with their partner's, mirrored, each over its own tracks} -body {
    lassign [dict get [divide $pairs] ring] x1 y1 x2 y2
    lmap {p n} {p_in n_in p_mid n_mid p_gnd n_gnd} {
        lassign [dict get $pins $p] a b c d
        lassign [dict get $pins $n] e f g h
        list [expr {$b == $f && $d == $h}] [expr {abs($a + $g - $x1 - $x2) < 1e-6 && abs($c + $e - $x1 - $x2) < 1e-6}] \
            [expr {$c < ($x1 + $x2) / 2}]
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

test caparray-5.5 {an upper of two units, one past the limit, stops} -body {
    caps rows 3 map {{pu nu} {pu nu} {pl nl}} dividers $pairs
} -returnCodes error -result {caparray: parameter 'dividers': the upper capacitor pu of divider p has 2 units, not one}

test caparray-5.6 {an empty dividers parameter stops} -body {
    divide {}
} -returnCodes error -result {caparray: parameter 'dividers' has no value}

test caparray-5.7 {a divider without its lower capacitor stops} -body {
    divide {p {upper pu} n {upper nu lower nl}}
} -returnCodes error -result {caparray: parameter 'dividers' gives divider p as 'upper pu', not {upper NAME lower NAME}}

test caparray-5.8 {a missing mirror divider stops} -body {
    divide {p {upper pu lower pl}}
} -returnCodes error -result {caparray: parameter 'dividers': divider p (pu over pl) faces nu over nl across the middle, which is no divider}

test caparray-5.9 {a garbled dividers list stops} -body {
    divide "p {upper pu lower pl} n \{upper"
} -returnCodes error -result {caparray: parameter 'dividers' is not a list of divider names, each with {upper NAME lower NAME}}

test caparray-5.10 {a divider name and no divider stops} -body {
    divide {p {upper pu lower pl} n}
} -returnCodes error -result {caparray: parameter 'dividers' is not a list of divider names, each with {upper NAME lower NAME}}

test caparray-5.11 {a divider with an unknown key stops} -body {
    divide {p {upper pu under pl} n {upper nu lower nl}}
} -returnCodes error -result {caparray: parameter 'dividers' gives divider p as 'upper pu under pl', not {upper NAME lower NAME}}

test caparray-5.12 {a capacitor missing from the map stops} -body {
    divide {p {upper pu lower px} n {upper nu lower nl}}
} -returnCodes error -result {caparray: parameter 'dividers': the lower capacitor 'px' of divider p is not in the map}

test caparray-5.13 {a capacitor in two dividers stops} -body {
    divide {p {upper pu lower pl} n {upper nu lower pl}}
} -returnCodes error -result {caparray: parameter 'dividers': pl is in divider p and in divider n}

test caparray-5.14 {a divider over its own upper stops} -body {
    divide {p {upper pu lower pu} n {upper nu lower nl}}
} -returnCodes error -result {caparray: parameter 'dividers': pu is in divider p and in divider p}

test caparray-5.15 {a divider named twice stops} -body {
    divide {p {upper pu lower pl} p {upper nu lower nl}}
} -returnCodes error -result {caparray: parameter 'dividers' names divider p twice}

test caparray-5.16 {a divider name in capitals stops} -body {
    divide {P {upper pu lower pl} n {upper nu lower nl}}
} -returnCodes error -match glob -result {caparray: parameter 'dividers' names divider 'P'; *}

test caparray-5.17 {dividers on a map whose p and n are not mirror images stop at the map} -body {
    divide $pairs map {{pl nu} {pu nl} {pl nl}}
} -returnCodes error -result {caparray: parameter 'map' is not mirror-symmetric: pl faces both nu and nl across the middle}

# Inside the dummy ring the drawing is its own mirror image; only the collectors
# outside it, one a capacitor, are not
proc inside {rects y1 y2} {
    set kept {}
    foreach rect $rects {
        lassign $rect layer a b c d
        set b [expr {max($b, $y1)}]
        set d [expr {min($d, $y2)}]
        if {$d > $b} {lappend kept [list $layer [format %.3f $a] [format %.3f $b] [format %.3f $c] [format %.3f $d]]}
    }
    return [lsort -unique $kept]
}

test caparray-4.1 {every size in the table draws} -body {
    set failed {}
    dict for {cell entry} $prim::sizes {
        lassign $entry generator params
        if {$generator ne "caparray"} continue
        if {[catch {caps {*}$params} message]} {lappend failed "$cell: $message"}
    }
    set failed
} -result {}

test caparray-4.2 {the stage's array is mirror-symmetric inside its ring} -body {
    lassign [dict get $prim::sizes caparray_stage] generator params
    lassign [dict get [caps {*}$params] ring] x1 y1 x2 y2
    set kept [inside $painted $y1 $y2]
    set mirrored [lsort -unique [lmap rect $kept {
        lassign $rect layer a b c d
        list $layer [format %.3f [expr {$x1 + $x2 - $c}]] $b [format %.3f [expr {$x1 + $x2 - $a}]] $d
    }]]
    list [expr {[llength $kept] > 100}] [expr {$kept eq $mirrored}]
} -result {1 1}

test caparray-4.4 {both bank arrays are mirror-symmetric inside their ring} -body {
    lmap cell {caparray_bank_a caparray_bank_b} {
        lassign [dict get $prim::sizes $cell] generator params
        lassign [dict get [caps {*}$params] ring] x1 y1 x2 y2
        set kept [inside $painted $y1 $y2]
        set mirrored [lsort -unique [lmap rect $kept {
            lassign $rect layer a b c d
            list $layer [format %.3f [expr {$x1 + $x2 - $c}]] $b [format %.3f [expr {$x1 + $x2 - $a}]] $d
        }]]
        list [expr {[llength $kept] > 100}] [expr {$kept eq $mirrored}]
    }
} -result {{1 1} {1 1}}

test caparray-4.3 {the stage's capacitors share one centroid} -body {
    lassign [dict get $prim::sizes caparray_stage] generator params
    set check [prim::caparray_check $params]
    dict get $check names
} -result {c1n c1p c2n c2p}

test caparray-6.1 {with collectors above, every capacitor pin lies above the ring} -body {
    lassign [dict get [divide $pairs collectors above] ring] x1 y1 x2 y2
    lmap pin {p_in p_mid p_gnd n_in n_mid n_gnd} {expr {[lindex [dict get $pins $pin] 1] > $y2}}
} -result {1 1 1 1 1 1}

test caparray-6.2 {by default the bottom-plate pins lie below the ring and the top-plate ones above} -body {
    lassign [dict get [divide $pairs] ring] x1 y1 x2 y2
    lmap pin {p_in p_mid p_gnd} {expr {[lindex [dict get $pins $pin] 1] > $y2 ? "above" : [lindex [dict get $pins $pin] 3] < $y1 ? "below" : "inside"}}
} -result {below above below}

test caparray-6.3 {collectors above stack the bottom-plate ones over the top-plate ones} -body {
    divide $pairs collectors above
    expr {[lindex [dict get $pins p_mid] 3] < [lindex [dict get $pins p_gnd] 1] && [lindex [dict get $pins p_gnd] 3] < [lindex [dict get $pins p_in] 1]}
} -result 1

test caparray-6.4 {collectors takes only below or above} -body {
    divide $pairs collectors top
} -returnCodes error -result {caparray: parameter 'collectors' = 'top' is not one of: below, above}

cleanupTests
