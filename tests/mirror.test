package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {common guardring mirror sizes} {
    source [file join $root layout primitives $file.tcl]
}

# Magic's drawing commands, recorded instead of drawn
set painted {}
set labels {}
set ports {}
proc box {args} {set ::box $args}
proc paint {layer} {lappend ::painted [list $layer {*}$::box]}
proc label {name args} {lappend ::labels [list $name {*}$args]}
proc port {args} {lappend ::ports [list [lindex $::labels end 0] [lindex $args end]]}

proc mirror {args} {
    set ::painted {}
    set ::labels {}
    set ::ports {}
    prim::mirror [dict merge {device nfet w 1 l 0.5 fingers 2 ratio 2 cascode on} $args]
}

# a mirror with contacted joints and two outputs; a value of - drops the parameter
proc joint {args} {
    set ::painted {}
    set ::labels {}
    set ::ports {}
    set params [dict merge {device nfet w 1 l 0.5 lc 0.5 fingers 2 outputs {4 4} cascode on joint on
                            map {{1 2 A 2 1}}} $args]
    dict for {name value} $args {
        if {$value eq "-"} {set params [dict remove $params $name]}
    }
    prim::mirror $params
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

# Contacted joints: parameters
test mirror-5.1 {two outputs in a palindromic row draw} -body {
    joint
    expr {[llength $painted] > 0}
} -result 1

test mirror-5.2 {an output of 2 fingers, the least, draws with the row made for it} -body {
    joint fingers 4 outputs {2} map -
    expr {[llength $painted] > 0}
} -result 1

test mirror-5.3 {an odd output count stops} -body {
    joint outputs {3 4}
} -returnCodes error -result {mirror: parameter 'outputs' = '3 4' gives output 1 an odd 3 fingers; fingers come in pairs that share a drain}

test mirror-5.4 {an output below 2 fingers stops} -body {
    joint outputs {4 1}
} -returnCodes error -result {mirror: parameter 'outputs' = '4 1' holds '1'; each output is a whole number of fingers, 2 or more}

test mirror-5.5 {a garbled outputs value stops} -body {
    list [catch {joint outputs {4 x}} message] $message [catch {joint outputs {4 4.5}} message] $message
} -result {1 {mirror: parameter 'outputs' = '4 x' holds 'x'; each output is a whole number of fingers, 2 or more} 1 {mirror: parameter 'outputs' = '4 4.5' holds '4.5'; each output is a whole number of fingers, 2 or more}}

test mirror-5.6 {a map row that is no palindrome stops} -body {
    joint map {{1 2 A 1 2}}
} -returnCodes error -result {mirror: parameter 'map' row 1 is not a palindrome, so its sides don't share the middle}

test mirror-5.7 {a map with the wrong count of a side stops} -body {
    list [catch {joint map {{1 1 A 1 1}}} message] $message [catch {joint map {{1 2 A A 2 1}}} message] $message
} -result {1 {mirror: parameter 'map' holds 4 units of 1, and its fingers ask for 2} 1 {mirror: parameter 'map' holds 2 units of A, and its fingers ask for 1}}

test mirror-5.8 {a side off the middle row stops} -body {
    joint outputs {6 10} map {{1 1 1} {2 A 2} {2 2 2}}
} -returnCodes error -result {mirror: parameter 'map' has 3 units of 1 in row 1 and 0 in row 3, so 1 is off the middle row}

test mirror-5.9 {rows of unequal length stop} -body {
    joint outputs {8 10} map {{1 2 1} {2 A 2} {1 2 2 1}}
} -returnCodes error -result {mirror: parameter 'map' row 3 has 4 units, not 3 as row 1}

test mirror-5.10 {an unknown side name stops} -body {
    list [catch {joint map {{1 3 A 3 1}}} message] $message [catch {joint map {{1 B A B 1}}} message] $message
} -result {1 {mirror: parameter 'map' row 1 names '3'; a unit is A or an output number 1 to 2} 1 {mirror: parameter 'map' row 1 names 'B'; a unit is A or an output number 1 to 2}}

test mirror-5.11 {two outputs without a map stop} -body {
    joint map -
} -returnCodes error -result {mirror: parameter 'map' is missing; a mirror of 2 outputs needs one}

test mirror-5.12 {a ratio with joint on stops} -body {
    joint ratio 2
} -returnCodes error -result {mirror: parameter 'ratio' is not used with joint on; give 'outputs'}

test mirror-5.13 {joint on without the cascode stops} -body {
    joint cascode off
} -returnCodes error -result {mirror: parameter 'joint' = on needs cascode on; the joint lies between a device and its cascode}

test mirror-5.14 {outputs or a map without joint on stop} -body {
    list [catch {mirror outputs {4}} message] $message [catch {mirror map {{B A B}}} message] $message
} -result {1 {mirror: parameter 'outputs' needs joint on} 1 {mirror: parameter 'map' needs joint on}}

test mirror-5.15 {joint takes only on or off} -body {
    joint joint yes
} -returnCodes error -result {mirror: parameter 'joint' = 'yes' is not one of: on, off}

# Contacted joints: ports and rows
test mirror-6.1 {the ports come in the subcircuit's order, on metal2 but the ring's b} -body {
    joint
    set order [lmap port [lsort -integer -index 1 $ports] {lindex $port 0}]
    set layers [lmap name $order {lindex [lsearch -inline -index 0 $labels $name] end}]
    list $order $layers
} -result {{in ja out1 j1 out2 j2 mg cg s b} {metal2 metal2 metal2 metal2 metal2 metal2 metal2 metal2 metal2 metal1}}

test mirror-6.2 {the typed netlists of mirror_ota and mirror_load have the layout's port order} -body {
    set result {}
    foreach cell {mirror_ota mirror_load} {
        set channel [open [file join $root netlist $cell.spice]]
        set line [lsearch -inline [split [read $channel] \n] ".subckt $cell *"]
        close $channel
        set outputs [dict get [lindex [dict get $prim::sizes $cell] 1] outputs]
        lappend result [expr {[lrange $line 2 end] eq [prim::mirror_joint_ports $outputs]}]
    }
    set result
} -result {1 1}

test mirror-6.3 {three rows: a diffusion a row, a track a net and two shields on s each, tap strips between, s labelled on every row} -body {
    joint outputs {8 8} map {{1 2 1} {2 A 2} {1 2 1}}
    list [llength [lsearch -all -index 0 $painted ndiff]] \
        [llength [lsearch -all -index 0 $painted metal2]] \
        [expr {[llength [lsearch -all -index 0 $painted psd]] - 4}] \
        [llength [lsearch -all -index 0 $labels s]] \
        [llength $ports]
} -result {3 33 2 3 10}

test mirror-6.4 {the units of each side take the map's places: a mirror gate under every joint region} -body {
    lmap element [prim::mirror_joint_row {2 A} 0.5 0.25 1] {lrange $element 0 1}
} -result {{region s} {gate dl} {region s} {gate m} {region j2} {gate c} {region out2} {gate c} {region j2} {gate m} {region s} {gate m} {region ja} {gate c} {region in} {gate c} {region ja} {gate m} {region s} {gate dr} {region s}}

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

test mirror-6.5 {outputs lie beside their joints, with a shield on s between them and before the bias tracks} -setup {
    rename label label_kept
    proc label {name args} {lappend ::placed [list $name [string map {um {}} [lindex $::box 2]]]}
    set ::placed {}
} -body {
    joint
    set order [lsort -real -index 1 [lsearch -all -inline -not -index 0 $::placed b]]
    set names [lmap entry $order {lindex $entry 0}]
    set y [dict create {*}[concat {*}$order]]
    list $names [expr {[dict get $y out2] - [dict get $y out1] > 1.0}] [expr {[dict get $y in] - [dict get $y j2] > 1.0}]
} -cleanup {
    rename label {}
    rename label_kept label
} -result {{s j1 out1 out2 j2 in ja mg cg} 1 1}

cleanupTests
