package require tcltest 2.5
namespace import tcltest::*

# The divider bench on the schematic netlists of the bank sizes at tt, where every
# divider reads 1/(1 + N) exactly, and with lower units taken out or added, which
# moves a fraction to 1/(1 + N') and its error to 100 ((1 + N) / (1 + N') - 1).

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests divider_bench]
file mkdir $work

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
proc deck {name {changes {}} {cells {caparray_bank_a caparray_bank_b}}} {
    global root work
    set text "* divider bench, schematic, $name\n"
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
    append text [join [lrange [split [read_file [file join $root benches divider.sp]] \n] 1 end] \n]
    set path [file join $work $name.sp]
    write_file $path $text
    return $path
}

# every "name = value" the bench prints
proc run_bench {path} {
    if {[catch {exec ngspice -b $path 2>@1} output]} {error "ngspice failed on $path:\n$output"}
    if {[regexp -line {^Error} $output]} {error "ngspice reported an error on $path:\n$output"}
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    if {[dict size $found] != 9} {error "the bench printed [dict size $found] figures, not 9:\n$output"}
    return $found
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# {old new} that removes lower units first to last of a side, or adds one after the last
proc removed {cell side first last} {
    lassign [dict get {caparray_bank_a {4 15} caparray_bank_b {8 2}} $cell] unit count
    set map {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend map "XC${side}l_$i ${side}_mid ${side}_gnd sky130_fd_pr__cap_mim_m3_1 w=$unit l=$unit\n" ""
    }
    return $map
}

proc added {cell side} {
    lassign [dict get {caparray_bank_a {4 15} caparray_bank_b {8 2}} $cell] unit count
    set line "XC${side}l_$count ${side}_mid ${side}_gnd sky130_fd_pr__cap_mim_m3_1 w=$unit l=$unit\n"
    return [list $line "$line[string map [list _$count _[expr {$count + 1}]] $line]"]
}

test divider_bench-1.1 {every schematic divider reads 1/(1 + N) and no error} -body {
    set found [run_bench [deck nominal]]
    list [near [dict get $found fraction_a_p] [expr {1 / 16.0}] 1e-6] [near [dict get $found fraction_a_n] [expr {1 / 16.0}] 1e-6] \
        [near [dict get $found fraction_b_p] [expr {1 / 3.0}] 1e-6] [near [dict get $found fraction_b_n] [expr {1 / 3.0}] 1e-6] \
        [expr {[dict get $found error_pct] < 1e-6}]
} -result {1 1 1 1 1}

test divider_bench-2.1 {eight lower units out of bank a p (100 %) outrank one out of bank b n (50 %)} -body {
    set found [run_bench [deck worst_first [list caparray_bank_a [removed caparray_bank_a p 8 15] \
                                                caparray_bank_b [removed caparray_bank_b n 2 2]]]]
    list [near [dict get $found signed_error_a_p_pct] 100 1e-3] [near [dict get $found signed_error_b_n_pct] 50 1e-3] \
        [near [dict get $found error_pct] 100 1e-3]
} -result {1 1 1}

test divider_bench-2.2 {one lower unit out of bank a p (6.67 %) is outranked by one out of bank b n (50 %)} -body {
    set found [run_bench [deck worst_last [list caparray_bank_a [removed caparray_bank_a p 15 15] \
                                               caparray_bank_b [removed caparray_bank_b n 2 2]]]]
    list [near [dict get $found signed_error_a_p_pct] [expr {100 * (16 / 15.0 - 1)}] 1e-3] \
        [near [dict get $found error_pct] 50 1e-3]
} -result {1 1}

test divider_bench-2.3 {a lower unit too many on bank a n reads its magnitude, 5.88 %} -body {
    set found [run_bench [deck a_n_extra [list caparray_bank_a [added caparray_bank_a n]]]]
    set hand [expr {100 * (16 / 17.0 - 1)}]
    list [format %.2f $hand] [near [dict get $found signed_error_a_n_pct] $hand 1e-3] \
        [near [dict get $found error_pct] [expr {-$hand}] 1e-3]
} -result {-5.88 1 1}

test divider_bench-3.1 {a deck without one of its cells fails} -body {
    run_bench [deck no_b {} {caparray_bank_a}]
} -returnCodes error -match glob -result {ngspice*}

cleanupTests
