package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set fresh [file join $root build tests netlist]
file mkdir $fresh
exec tclsh [file join $root netlist primitives.tcl] $fresh

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

namespace eval prim {}
source [file join $root layout primitives sizes.tcl]

dict for {cell entry} $prim::sizes {
    test netlist-$cell "the committed netlist of $cell is the generator's output" -body {
        string equal [read_file [file join $root netlist $cell.spice]] [read_file [file join $fresh $cell.spice]]
    } -result 1
}

test netlist-fingers {each pair has its fingers on each side and its dummies} -body {
    set counts {}
    foreach cell {diffpair_sm diffpair_ota diffpair_lg} {
        set text [read_file [file join $fresh $cell.spice]]
        lassign [dict get $prim::sizes $cell] generator params
        lappend counts [expr {
            [regexp -all -line {^XA\d+ da ga } $text] == [dict get $params fingers] &&
            [regexp -all -line {^XB\d+ db gb } $text] == [dict get $params fingers] &&
            [regexp -all -line {^XD\d+ } $text] == 2 * [dict get $params dummies]}]
    }
    set counts
} -result {1 1 1}

cleanupTests
