package require tcltest 2.5
namespace import tcltest::*

# The caps bench on the schematic netlists at tt, against the kit's MiM formula
# C = 2 fF/um^2 x (w + 0.15) (l + 0.15) per unit, and with one unit resized by a
# known amount so that the printed ratio error can be worked out from that formula.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests caps_bench]
file mkdir $work

namespace eval prim {}
source [file join $root layout primitives sizes.tcl]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Writes the deck with the kit at tt; changes maps a cell to {old new} pairs for its netlist
proc deck {name {changes {}} {cells {caparray_sm caparray_stage caparray_lg}}} {
    global root work
    set text "* caps bench, schematic, $name\n"
    append text ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    foreach cell $cells {
        set netlist [file join $root netlist $cell.spice]
        if {[dict exists $changes $cell]} {
            set original [read_file $netlist]
            set edited [string map [dict get $changes $cell] $original]
            if {$edited eq $original} {error "the change to $cell matched nothing"}
            set netlist [file join $work ${name}_$cell.spice]
            write_file $netlist $edited
        }
        append text ".include $netlist\n"
    }
    append text ".param vdd=1.8\n.option rshunt=1e12\n.temp 27\n"
    append text [join [lrange [split [read_file [file join $root benches caps.sp]] \n] 1 end] \n]
    set path [file join $work $name.sp]
    write_file $path $text
    return $path
}

# {size first-capacitor} -> {c1_ff c2_ff ratio_error_pct}, in the bench's print order
proc run_bench {path} {
    if {[catch {exec ngspice -b $path 2>@1} output]} {error "ngspice failed on $path:\n$output"}
    if {[regexp -line {^Error} $output]} {error "ngspice reported an error on $path:\n$output"}
    set found {}
    foreach {line size first c1 c2 ratio} [regexp -all -inline -line \
            {^caparray_(\w+) (\w+) and \w+ in fF[^\n]*\nc1_ff = (\S+)\nc2_ff = (\S+)\nratio_error_pct = (\S+)} $output] {
        dict set found "$size $first" [list $c1 $c2 $ratio]
    }
    if {[dict size $found] != 4} {error "the bench printed [dict size $found] blocks, not 4:\n$output"}
    return $found
}

proc unit_ff {w l} {
    expr {2.0 * ($w + 0.15) * ($l + 0.15)}
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

set nominal [run_bench [deck nominal]]

test caps_bench-1.1 {each capacitor reads the kit's formula for its units} -body {
    set result {}
    foreach {key cell} {{sm C1} caparray_sm {stage C1p} caparray_stage {stage C1n} caparray_stage {lg C1} caparray_lg} {
        set params [lindex [dict get $prim::sizes $cell] 1]
        set units [expr {[dict get $params rows] * [dict get $params columns] / [llength [lsort -unique [concat {*}[dict get $params map]]]]}]
        set hand [expr {$units * [unit_ff [dict get $params w] [dict get $params l]]}]
        lassign [dict get $nominal $key] c1 c2
        lappend result [list $key [near $c1 $hand [expr {0.002 * $hand}]] [near $c2 $hand [expr {0.002 * $hand}]]]
    }
    set result
} -result {{{sm C1} 1 1} {{stage C1p} 1 1} {{stage C1n} 1 1} {{lg C1} 1 1}}

test caps_bench-1.2 {the stage's capacitors are about 0.53 pF, not twice or half} -body {
    lassign [dict get $nominal {stage C1p}] c1 c2
    list [expr {$c1 > 500 && $c1 < 560}] [expr {$c2 > 500 && $c2 < 560}]
} -result {1 1}

test caps_bench-1.3 {identical schematic capacitors read no ratio error} -body {
    lmap key [dict keys $nominal] {expr {[lindex [dict get $nominal $key] 2] < 1e-4}}
} -result {1 1 1 1}

# One stage unit 35 nm wider: 0.035 x 8.15 um^2 more on four units of 8.15 x 8.15 um^2
set wide [expr {0.035 * 8.15 / (4 * 8.15 * 8.15)}]

test caps_bench-2.1 {C2p one unit larger reads just past 0.1 %} -body {
    set found [run_bench [deck c2p_wide {caparray_stage {
        {XCc2p_1 c2p_top c2p_bot sky130_fd_pr__cap_mim_m3_1 w=8 l=8} {XCc2p_1 c2p_top c2p_bot sky130_fd_pr__cap_mim_m3_1 w=8.035 l=8}}}]]
    set hand [expr {abs(1.0 / (1 + $wide) - 1) * 100}]
    list [format %.4f $hand] [near [lindex [dict get $found {stage C1p}] 2] $hand 2e-4] \
        [expr {[lindex [dict get $found {stage C1n}] 2] < 1e-4}]
} -result {0.1072 1 1}

test caps_bench-2.2 {C1n one unit larger reads just past 0.1 % on the n side only} -body {
    set found [run_bench [deck c1n_wide {caparray_stage {
        {XCc1n_1 c1n_top c1n_bot sky130_fd_pr__cap_mim_m3_1 w=8 l=8} {XCc1n_1 c1n_top c1n_bot sky130_fd_pr__cap_mim_m3_1 w=8.035 l=8}}}]]
    set hand [expr {$wide * 100}]
    list [format %.4f $hand] [near [lindex [dict get $found {stage C1n}] 2] $hand 2e-4] \
        [expr {[lindex [dict get $found {stage C1p}] 2] < 1e-4}]
} -result {0.1074 1 1}

test caps_bench-2.3 {the small and large arrays each read their own resized unit} -body {
    set found [run_bench [deck sm_lg {
        caparray_sm {{XCc1_1 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4} {XCc1_1 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4}}
        caparray_lg {{XCc2_1 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=12 l=12} {XCc2_1 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12}}}]]
    set sm [expr {0.01 * 4.15 / (2 * 4.15 * 4.15) * 100}]
    set lg [expr {abs(1.0 / (1 + 0.15 * 12.15 / (12 * 12.15 * 12.15)) - 1) * 100}]
    list [format %.4f $sm] [near [lindex [dict get $found {sm C1}] 2] $sm 2e-4] \
        [format %.4f $lg] [near [lindex [dict get $found {lg C1}] 2] $lg 2e-4]
} -result {0.1205 1 0.1028 1}

test caps_bench-3.1 {a missing C2 unit reads as 100 %, not as a pass} -body {
    set found [run_bench [deck c2_missing {caparray_sm {
        "XCc2_2 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n" ""}}]]
    near [lindex [dict get $found {sm C1}] 2] 100 0.01
} -result 1

test caps_bench-3.2 {a deck without one of its cells fails} -body {
    run_bench [deck no_lg {} {caparray_sm caparray_stage}]
} -returnCodes error -match glob -result {ngspice*}

# The mismatch bench keeps its sign: C2p larger reads below zero, C1p larger above
proc mc_deck {name old new} {
    global root work
    set netlist [read_file [file join $root netlist caparray_stage.spice]]
    set edited [string map [list $old $new] $netlist]
    if {$edited eq $netlist} {error "the change to caparray_stage matched nothing"}
    write_file [file join $work mc_$name.spice] $edited
    set text "* caps_mc bench, schematic, $name\n"
    append text ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    append text ".include [file join $work mc_$name.spice]\n"
    append text ".param vdd=1.8\n.option rshunt=1e12\n.temp 27\n"
    append text [join [lrange [split [read_file [file join $root benches caps_mc.sp]] \n] 1 end] \n]
    set path [file join $work mc_$name.sp]
    write_file $path $text
    return $path
}

proc run_mc {path} {
    if {[catch {exec ngspice -b $path 2>@1} output]} {error "ngspice failed on $path:\n$output"}
    if {![regexp -line {^ratio_error_pct = (\S+)} $output -> value]} {error "no ratio_error_pct in:\n$output"}
    return $value
}

test caps_bench-4.1 {caps_mc: C2p one unit 35 nm wider reads -0.107 %} -body {
    set value [run_mc [mc_deck c2p \
        {XCc2p_1 c2p_top c2p_bot sky130_fd_pr__cap_mim_m3_1 w=8 l=8} \
        {XCc2p_1 c2p_top c2p_bot sky130_fd_pr__cap_mim_m3_1 w=8.035 l=8}]]
    set hand [expr {(1.0 / (1 + 0.035 * 8.15 / (4 * 8.15 * 8.15)) - 1) * 100}]
    list [format %.4f $hand] [near $value $hand 2e-4]
} -result {-0.1072 1}

test caps_bench-4.2 {caps_mc: C1p one unit 35 nm wider reads +0.107 %} -body {
    set value [run_mc [mc_deck c1p \
        {XCc1p_1 c1p_top c1p_bot sky130_fd_pr__cap_mim_m3_1 w=8 l=8} \
        {XCc1p_1 c1p_top c1p_bot sky130_fd_pr__cap_mim_m3_1 w=8.035 l=8}]]
    set hand [expr {0.035 * 8.15 / (4 * 8.15 * 8.15) * 100}]
    list [format %.4f $hand] [near $value $hand 2e-4]
} -result {0.1074 1}

cleanupTests
