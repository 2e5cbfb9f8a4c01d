package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {common guardring mirror sizes} {
    source [file join $root layout primitives $file.tcl]
}

# Magic's drawing commands, recorded instead of drawn
set painted {}
set labels {}
proc box {args} {set ::box $args}
proc paint {layer} {lappend ::painted [list $layer {*}$::box]}
proc label {name args} {lappend ::labels [list $name {*}$args]}
proc port {args} {}

proc mirror {args} {
    set ::painted {}
    set ::labels {}
    prim::mirror [dict merge {device nfet w 1 l 0.5 fingers 2 ratio 2 cascode on} $args]
}

# Parameter errors
test mirror-1.1 {w at the kit minimum draws} -body {
    mirror w 0.42
    expr {[llength $painted] > 0}
} -result 1

test mirror-1.2 {w just below the kit minimum stops} -body {
    mirror w 0.415
} -returnCodes error -result {mirror: parameter 'w' = 0.415 um is below the kit's minimum of 0.42 um for nfet_01v8}

test mirror-1.3 {l just below the kit minimum stops} -body {
    mirror device pfet l 0.145
} -returnCodes error -result {mirror: parameter 'l' = 0.145 um is below the kit's minimum of 0.15 um for pfet_01v8}

test mirror-1.4 {a cascode l just below the kit minimum stops} -body {
    mirror lc 0.145
} -returnCodes error -match glob -result {mirror: parameter 'lc' = 0.145 um is below the kit's minimum*}

test mirror-1.5 {zero fingers stop} -body {
    mirror fingers 0
} -returnCodes error -result {mirror: parameter 'fingers' = 0 is below 1}

test mirror-1.6 {an odd finger count stops} -body {
    mirror fingers 3
} -returnCodes error -match glob -result {mirror: parameter 'fingers' = 3 is odd*}

test mirror-1.7 {a ratio that gives no whole output finger count stops} -body {
    mirror fingers 2 ratio 2.25
} -returnCodes error -result {mirror: parameter 'ratio' = 2.25 gives 4.5 output fingers from 2, not a whole number}

test mirror-1.8 {a ratio that gives an odd output finger count stops} -body {
    mirror fingers 2 ratio 1.5
} -returnCodes error -match glob -result {mirror: parameter 'ratio' = 1.5 gives 3 output fingers, an odd number*}

test mirror-1.9 {odd unit counts on both sides stop} -body {
    mirror fingers 2 ratio 3
} -returnCodes error -match glob -result {mirror: parameter 'ratio' = 3 with 2 fingers gives 1 input and 3 output units, both odd*}

test mirror-1.10 {a zero ratio stops} -body {
    mirror ratio 0
} -returnCodes error -result {mirror: parameter 'ratio' = 0 is not above zero}

test mirror-1.11 {a missing value stops} -body {
    set ::painted {}
    prim::mirror {device nfet w 1 fingers 2 ratio 2 cascode on}
} -returnCodes error -result {mirror: parameter 'l' is missing}

test mirror-1.12 {an empty value stops} -body {
    mirror ratio {}
} -returnCodes error -result {mirror: parameter 'ratio' has no value}

test mirror-1.13 {a value that is not a number stops} -body {
    mirror w 4u
} -returnCodes error -result {mirror: parameter 'w' = '4u' is not a number}

test mirror-1.14 {an unknown device stops} -body {
    mirror device nfet_lvt
} -returnCodes error -result {mirror: parameter 'device' = 'nfet_lvt' is not one of: nfet, pfet}

test mirror-1.15 {cascode takes only on or off} -body {
    mirror cascode yes
} -returnCodes error -result {mirror: parameter 'cascode' = 'yes' is not one of: on, off}

test mirror-1.16 {l off the 5 nm grid stops} -body {
    mirror l 0.502
} -returnCodes error -result {mirror: parameter 'l' = 0.502 um is off the 5 nm grid}

test mirror-1.17 {a ratio below one that gives whole fingers draws} -body {
    mirror fingers 4 ratio 0.5
    expr {[llength $painted] > 0}
} -result 1

# Order along the row
proc centroid {units side} {
    set positions [lsearch -all $units $side]
    expr {([tcl::mathop::+ {*}$positions]) / double([llength $positions])}
}

test mirror-2.1 {every table size and a few others give a palindrome with the right counts} -body {
    set result {}
    foreach {a b} {1 2 1 4 2 14 2 2 3 6 4 4 1 8} {
        set units [prim::mirror_units $a $b]
        lappend result [expr {$units eq [lreverse $units] &&
                              [llength [lsearch -all $units A]] == $a &&
                              [llength [lsearch -all $units B]] == $b &&
                              [centroid $units A] == [centroid $units B]}]
    }
    set result
} -result {1 1 1 1 1 1 1}

test mirror-2.2 {the input units are spread, not bunched} -body {
    list [prim::mirror_units 1 4] [prim::mirror_units 2 14]
} -result {{B B A B B} {B B B B A B B B B B B A B B B B}}

test mirror-2.3 {a unit is a mirror finger, joint, cascode, drain, and back} -body {
    lmap element [prim::mirror_row {A} on 1 0.5 1] {lrange $element 0 1}
} -result {{region s} {gate dl} {region s} {gate mA} {joint A} {gate cA} {region in} {gate cA} {joint A} {gate mA} {region s} {gate dr} {region s}}

test mirror-2.4 {without the cascode the drain sits between the mirror fingers} -body {
    lmap element [prim::mirror_row {B} off 1 1 1] {lrange $element 0 1}
} -result {{region s} {gate dl} {region s} {gate mB} {region out} {gate mB} {region s} {gate dr} {region s}}

# Ports
test mirror-3.1 {every port is a label on metal, bias only with the cascode} -body {
    mirror
    set on [lsort [lmap label $labels {list [lindex $label 0] [lindex $label end]}]]
    mirror cascode off
    set off [lsort [lmap label $labels {list [lindex $label 0] [lindex $label end]}]]
    list $on $off
} -result {{{b metal1} {bias metal1} {in metal2} {out metal2} {s metal2}} {{b metal1} {in metal2} {out metal2} {s metal2}}}

test mirror-3.2 {an nfet mirror sits in a p ring with no well, a pfet one in an n ring and well} -body {
    mirror
    set n [list [llength [lsearch -all -index 0 $painted nwell]] [llength [lsearch -all -index 0 $painted psd]]]
    mirror device pfet
    list $n [llength [lsearch -all -index 0 $painted nwell]] [llength [lsearch -all -index 0 $painted psd]]
} -result {{0 4} 1 0}

test mirror-4.1 {every mirror size in the table draws} -body {
    set failed {}
    dict for {cell entry} $prim::sizes {
        lassign $entry generator params
        if {$generator ne "mirror"} continue
        set ::painted {}
        if {[catch {prim::mirror $params} message]} {lappend failed "$cell: $message"}
    }
    set failed
} -result {}

cleanupTests
