package require tcltest 2.5
namespace import tcltest::*

# The pair bench against a second simulation: each schematic pair (no wiring, so no
# systematic offset) with a known 100 uV source in series with one gate must read 100 uV.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests pair_bench]
file mkdir $work

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Writes the bench with the kit at tt, the schematic netlists and a shift on one gate
proc shifted_deck {size pin shift} {
    global root work
    set bench [read_file [file join $root benches pair.sp]]
    set instance "x$size da_$size db_$size ga_$size gb_$size s_$size"
    set moved [string map [list "${pin}_$size " "${pin}_${size}_dut "] $instance]
    if {[string first $instance $bench] < 0} {error "no instance x$size in the bench"}
    set bench [string map [list $instance $moved] $bench]

    set lines [lrange [split $bench \n] 1 end]
    set deck "* pair bench, schematic, $pin of $size moved by $shift V\n"
    append deck ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    foreach cell {diffpair_sm diffpair_ota diffpair_lg} {
        append deck ".include [file join $root netlist $cell.spice]\n"
    }
    append deck ".param vdd=1.8\n.option rshunt=1e12\n.temp 27\n"
    append deck "Vshift ${pin}_${size}_dut ${pin}_$size dc $shift\n"
    append deck [join $lines \n]
    set path [file join $work shift_${size}_$pin.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return $path
}

# Offsets in uV by size, in the bench's own print order
proc run_bench {deck} {
    set output [exec ngspice -b $deck 2>@1]
    set offsets {}
    foreach {line size value} [regexp -all -inline -line {^diffpair_(\w+), offset in uV:\s*\noffset_uv = (\S+)} $output] {
        dict set offsets $size $value
    }
    if {[dict size $offsets] != 3} {error "the bench printed [dict size $offsets] offsets, not 3:\n$output"}
    return $offsets
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

foreach {size pin} {sm ga ota gb lg ga} {
    test pair_bench-$size-$pin "a 100 uV shift on $pin of diffpair_$size reads 100 uV" -body {
        set offsets [run_bench [shifted_deck $size $pin 100e-6]]
        set others [dict remove $offsets $size]
        list [near [dict get $offsets $size] 100 0.5] \
            [lmap value [dict values $others] {expr {$value < 0.5}}]
    } -result {1 {1 1}}
}

test pair_bench-sign {the shift and its negative read the same magnitude} -body {
    set plus [dict get [run_bench [shifted_deck ota ga 100e-6]] ota]
    set minus [dict get [run_bench [shifted_deck ota ga -100e-6]] ota]
    near $plus $minus 0.5
} -result 1

# The mismatch bench keeps the sign: a pair that needs gb above ga reads positive
proc mc_deck {pin shift} {
    global root work
    set bench [read_file [file join $root benches pair_mc.sp]]
    set instance "xota da db ga gb s diffpair_ota"
    if {[string first $instance $bench] < 0} {error "no instance xota in the mismatch bench"}
    set moved [string map [list " $pin " " ${pin}_dut "] $instance]
    set bench [string map [list $instance $moved] $bench]

    set deck "* pair_mc bench, schematic, $pin moved by $shift V\n"
    append deck ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    append deck ".include [file join $root netlist diffpair_ota.spice]\n"
    append deck ".param vdd=1.8\n.option rshunt=1e12\n.temp 27\n"
    append deck "Vshift ${pin}_dut $pin dc $shift\n"
    append deck [join [lrange [split $bench \n] 1 end] \n]
    set path [file join $work mc_$pin.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return $path
}

proc run_mc {deck} {
    set output [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^offset_mv = (\S+)} $output -> value]} {error "no offset_mv in:\n$output"}
    return $value
}

test pair_bench-mc-gb {100 uV more on gb reads +0.1 mV} -body {
    near [run_mc [mc_deck gb 100e-6]] 0.1 0.001
} -result 1

test pair_bench-mc-ga {100 uV more on ga reads -0.1 mV} -body {
    near [run_mc [mc_deck ga 100e-6]] -0.1 0.001
} -result 1

cleanupTests
