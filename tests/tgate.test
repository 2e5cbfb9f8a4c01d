package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {common guardring diffpair tgate sizes} {
    source [file join $root layout primitives $file.tcl]
}

# Magic's drawing commands, recorded instead of drawn: layer values x1 y1 x2 y2
set painted {}
set labels {}
proc box {args} {set ::box $args}
proc paint {layer} {lappend ::painted [list $layer {*}$::box]}
proc label {name args} {lappend ::labels $name}
proc port {args} {}

proc gate {args} {
    set ::painted {}
    set ::labels {}
    prim::tgate [dict merge {wn 1 wp 2 l 0.15 nfingers 2 pfingers 2} $args]
}

test tgate-1.1 {widths and length at the kit minimum draw} -body {
    gate wn 0.42 wp 0.42 l 0.15
    expr {[llength $painted] > 0}
} -result 1

test tgate-1.2 {wn just below the kit minimum stops} -body {
    gate wn 0.415
} -returnCodes error -result {tgate: parameter 'wn' = 0.415 um is below the kit's minimum of 0.42 um for nfet_01v8}

test tgate-1.3 {wp just below the kit minimum stops} -body {
    gate wp 0.415
} -returnCodes error -result {tgate: parameter 'wp' = 0.415 um is below the kit's minimum of 0.42 um for pfet_01v8}

test tgate-1.4 {l just below the kit minimum stops} -body {
    gate l 0.145
} -returnCodes error -result {tgate: parameter 'l' = 0.145 um is below the kit's minimum of 0.15 um}

test tgate-1.5 {zero nfet fingers stop} -body {
    gate nfingers 0
} -returnCodes error -result {tgate: parameter 'nfingers' = 0 is below 1}

test tgate-1.6 {zero pfet fingers stop} -body {
    gate pfingers 0
} -returnCodes error -result {tgate: parameter 'pfingers' = 0 is below 1}

test tgate-1.7 {a missing value stops} -body {
    set ::painted {}
    prim::tgate {wn 1 l 0.15 nfingers 2 pfingers 2}
} -returnCodes error -result {tgate: parameter 'wp' is missing}

test tgate-1.8 {an empty value stops} -body {
    gate l {}
} -returnCodes error -result {tgate: parameter 'l' has no value}

test tgate-1.9 {a width that is not a number stops} -body {
    gate wn 2u
} -returnCodes error -result {tgate: parameter 'wn' = '2u' is not a number}

test tgate-1.10 {a finger count that is not a whole number stops} -body {
    gate pfingers 2.5
} -returnCodes error -result {tgate: parameter 'pfingers' = '2.5' is not a whole number}

test tgate-1.11 {a width off the 5 nm grid stops} -body {
    gate wp 1.002
} -returnCodes error -result {tgate: parameter 'wp' = 1.002 um is off the 5 nm grid}

test tgate-1.12 {negative dummies stop, none is allowed} -body {
    gate dummies 0
    gate dummies -1
} -returnCodes error -result {tgate: parameter 'dummies' = -1 is below 0}

# Diffusion nets along a row
test tgate-2.1 {fingers alternate a and b, dummies repeat the end net} -body {
    list [prim::tgate_regions 1 1] [prim::tgate_regions 4 1] [prim::tgate_regions 3 2]
} -result {{a a b b} {a a b a b a a} {a a a b a b b b}}

test tgate-2.2 {every label of the cell is drawn once} -body {
    gate nfingers 3 pfingers 5
    lsort $labels
} -result {VDD VSS a b en enb}

test tgate-2.3 {one n-well, laid by the pfet ring} -body {
    gate
    llength [lsearch -all -index 0 $painted nwell]
} -result 1

# The p+ ring and the n-well must not overlap, and the nfet row sits below the well
test tgate-2.4 {the nfet ring lies wholly below the n-well} -body {
    gate wn 5 wp 10 nfingers 32 pfingers 32
    set taps [lsearch -all -inline -index 0 $painted psd]
    set top [tcl::mathfunc::max {*}[lmap shape $taps {string trimright [lindex $shape 5] um}]]
    set well_bottom [string trimright [lindex [lsearch -inline -index 0 $painted nwell] 3] um]
    expr {$well_bottom - $top >= 0.5 - 1e-9}
} -result 1

test tgate-3.1 {every tgate size in the table draws} -body {
    set failed {}
    dict for {cell entry} $prim::sizes {
        lassign $entry generator params
        if {$generator ne "tgate"} continue
        if {[catch {gate {*}$params} message]} {lappend failed "$cell: $message"}
    }
    set failed
} -result {}

# The netlist repeats one instance a finger, as drawn
set model(nfet) sky130_fd_pr__nfet_01v8
set model(pfet) sky130_fd_pr__pfet_01v8
proc header {cell} {return "* $cell\n"}
source [file join $root netlist tgate.tcl]

test tgate-4.1 {each size has its fingers and dummies, and no m=} -body {
    set result {}
    foreach cell {tgate_sm tgate_dac tgate_lg} {
        set params [lindex [dict get $prim::sizes $cell] 1]
        set text [tgate_netlist $cell $params]
        lappend result [expr {
            [regexp -all -line {^XN\d+ (a en b|b en a) VSS } $text] == [dict get $params nfingers] &&
            [regexp -all -line {^XP\d+ (a enb b|b enb a) VDD } $text] == [dict get $params pfingers] &&
            [regexp -all -line {^XD[NP][LR]\d+ } $text] == 4 * [dict get $params dummies] &&
            ![regexp {\mm=} $text]}]
    }
    set result
} -result {1 1 1}

test tgate-4.2 {the right-hand dummy sits on b after an odd finger count} -body {
    set text [tgate_netlist t {wn 1 wp 2 l 0.15 nfingers 3 pfingers 2 dummies 1}]
    list [regexp -line {^XDNR1 b VSS b VSS } $text] [regexp -line {^XDPR1 a VDD a VDD } $text]
} -result {1 1}

test tgate-4.3 {the port order is a b en enb VDD VSS} -body {
    regexp -line -inline {^\.subckt \S+ .*$} [tgate_netlist t {wn 1 wp 2 l 0.15 nfingers 1 pfingers 1}]
} -result {{.subckt t a b en enb VDD VSS}}

cleanupTests
