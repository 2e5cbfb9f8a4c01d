package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout primitives common.tcl]
prim::load_all

# Magic's drawing commands, recorded instead of drawn
set painted {}
proc box {args} {set ::box $args}
proc paint {layer} {lappend ::painted [list $layer {*}$::box]}
proc label {args} {}
proc port {args} {}

proc pair {args} {
    set ::painted {}
    prim::diffpair [dict merge {device nfet w 1 l 0.15 fingers 8 dummies 1} $args]
}
proc ring {args} {
    set ::painted {}
    prim::guardring [dict merge {kind p x 0 y 0 width 2 height 2 rows 1} $args]
}

test generators-1.1 {w at the kit minimum draws} -body {
    pair w 0.42
    expr {[llength $painted] > 0}
} -result 1

test generators-1.2 {w just below the kit minimum stops} -body {
    pair w 0.415
} -returnCodes error -result {diffpair: parameter 'w' = 0.415 um is below the kit's minimum of 0.42 um for nfet_01v8}

test generators-1.3 {l just below the kit minimum stops} -body {
    pair device pfet l 0.145
} -returnCodes error -match glob -result {diffpair: parameter 'l' = 0.145 um is below the kit's minimum*pfet_01v8}

test generators-1.4 {zero fingers stop} -body {
    pair fingers 0
} -returnCodes error -result {diffpair: parameter 'fingers' = 0 is below 1}

test generators-1.5 {an odd finger count stops} -body {
    pair fingers 7
} -returnCodes error -match glob -result {diffpair: parameter 'fingers' = 7 is odd*}

test generators-1.6 {a unit count that is no multiple of four stops} -body {
    pair fingers 12
} -returnCodes error -match glob -result {diffpair: parameter 'fingers' = 12 gives 6 units per side*}

test generators-1.7 {a missing value stops} -body {
    set ::painted {}
    prim::diffpair {device nfet l 0.15 fingers 8 dummies 1}
} -returnCodes error -result {diffpair: parameter 'w' is missing}

test generators-1.8 {an empty value stops} -body {
    pair l {}
} -returnCodes error -result {diffpair: parameter 'l' has no value}

test generators-1.9 {a value that is not a number stops} -body {
    pair w 1u
} -returnCodes error -result {diffpair: parameter 'w' = '1u' is not a number}

test generators-1.10 {no dummy stops} -body {
    pair dummies 0
} -returnCodes error -result {diffpair: parameter 'dummies' = 0 is below 1}

test generators-1.11 {an nfet can't tie its body to the source} -body {
    pair well s
} -returnCodes error -match glob -result {diffpair: parameter 'well' = s is only for pfet*}

test generators-1.12 {an unknown device stops} -body {
    pair device nokit_fet
} -returnCodes error -match glob -result {diffpair: parameter 'device' = 'nokit_fet' is not one of*}

test generators-1.13 {w off the 5 nm grid stops} -body {
    pair w 0.502
} -returnCodes error -match glob -result {diffpair: parameter 'w' = 0.502 um is off the 5 nm grid}

test generators-2.1 {the ring's inner size just below its least stops} -body {
    ring width 0.835
} -returnCodes error -match glob -result {guardring: parameter 'width' = 0.835 um is below 0.84 um*}

test generators-2.2 {zero contact rows stop} -body {
    ring rows 0
} -returnCodes error -result {guardring: parameter 'rows' = 0 is below 1}

test generators-2.3 {an unknown ring kind stops} -body {
    ring kind x
} -returnCodes error -match glob -result {guardring: parameter 'kind' = 'x' is not one of*}

test generators-2.4 {an n ring lays its well, a p ring none} -body {
    ring kind n
    set n [llength [lsearch -all -index 0 $painted nwell]]
    ring kind p
    list $n [llength [lsearch -all -index 0 $painted nwell]]
} -result {1 0}

# Order along the row: equal centroids, one A and one B at the ends, dummies outside
proc centroid {gates letter} {
    set sum 0.0
    set count 0
    foreach index [lsearch -all $gates $letter] {
        set sum [expr {$sum + $index}]
        incr count
    }
    return [expr {$sum / $count}]
}

test generators-3.1 {A and B share a centroid at every size} -body {
    set result {}
    foreach fingers {8 16 24} {
        set gates [prim::diffpair_gates $fingers 2]
        lappend result [expr {[centroid $gates A] == [centroid $gates B]}]
    }
    set result
} -result {1 1 1}

test generators-3.2 {one A and one B finger sit beside the dummies} -body {
    set gates [prim::diffpair_gates 8 1]
    list [lindex $gates 0] [lindex $gates 1] [lindex $gates end-1] [lindex $gates end]
} -result {dl A B dr}

test generators-3.3 {drains are shared within a unit, sources elsewhere} -body {
    set gates [prim::diffpair_gates 8 1]
    prim::diffpair_regions $gates 1
} -result {s s da s db s db s da s db s da s da s db s s}

test generators-4.1 {every size in the table draws} -body {
    set failed {}
    dict for {cell entry} $prim::sizes {
        lassign $entry generator params
        if {$generator eq "guardring"} {set params [dict merge {x 0 y 0} $params]}
        if {[catch {prim::$generator $params} message]} {lappend failed "$cell: $message"}
    }
    set failed
} -result {}

# single tie contacts along a strip, at the product's pitch
proc cuts {args} {
    set ::painted {}
    prim::tie_cuts licon {*}$args
    return $::painted
}
set pitch $prim::tie_pitch
proc um {value} {format %.3fum $value}

test generators-9.1 {a strip two pitches and a cut long holds three cuts, centred} -body {
    cuts 0 0 [expr {2 * $pitch + 0.17}] 0.17
} -result [list [list licon values 0.000um 0.000um 0.170um 0.170um] \
               [list licon values [um $pitch] 0.000um [um [expr {$pitch + 0.17}]] 0.170um] \
               [list licon values [um [expr {2 * $pitch}]] 0.000um [um [expr {2 * $pitch + 0.17}]] 0.170um]]

test generators-9.2 {a strip 5 nm short of the third cut holds two} -body {
    llength [cuts 0 0 [expr {2 * $pitch + 0.165}] 0.17]
} -result 2

test generators-9.3 {an upright strip takes its cuts along y} -body {
    cuts 0 0 0.17 [expr {$pitch + 0.17}]
} -result [list [list licon values 0.000um 0.000um 0.170um 0.170um] \
               [list licon values 0.000um [um $pitch] 0.170um [um [expr {$pitch + 0.17}]]]]

test generators-9.4 {a strip narrower than a cut stops} -body {
    cuts 0 0 4 0.165
} -returnCodes error -result {prim::tie_cuts: licon strip 0 0 4 0.165 holds no contact}

test generators-9.5 {every side of the smallest ring is contacted, and the corners once} -body {
    ring width 0.84 height 0.84
    llength [lsearch -all -inline -index 0 $painted psc]
} -result 4

cleanupTests
