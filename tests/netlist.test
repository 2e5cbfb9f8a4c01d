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

test netlist-dividers {each bank has the divider pins in order, one upper unit and its lower units a side} -body {
    lmap cell {caparray_bank_a caparray_bank_b} {
        set text [read_file [file join $fresh $cell.spice]]
        regexp -line {^\.subckt \S+ (.*)$} $text -> ports
        set counts [lmap nets {{p_mid p_in} {p_mid p_gnd} {n_mid n_in} {n_mid n_gnd}} {
            regexp -all -line "^XC\\w+ $nets sky130_fd_pr__cap_mim_m3_1 " $text
        }]
        list $ports $counts
    }
} -result {{{p_in p_mid p_gnd n_in n_mid n_gnd dummy} {1 15 1 15}} {{p_in p_mid p_gnd n_in n_mid n_gnd dummy} {1 2 1 2}}}

cleanupTests
