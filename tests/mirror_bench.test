package require tcltest 2.5
namespace import tcltest::*

# The mirror benches against a second simulation: the schematic netlists, with an
# output finger removed or added, or an input finger removed, must read the ratio
# error that the finger count gives.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests mirror_bench]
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

proc schematic {cell} {
    read_file [file join $::root netlist $cell.spice]
}

# Netlist text with the instance lines of one finger stack taken out
proc without {text names} {
    set lines {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ni $names} {lappend lines $line}
    }
    join $lines \n
}

# Netlist text with one more copy of the finger stacks named, on the same nets
proc with_extra {text names} {
    set lines {}
    foreach line [split $text \n] {
        lappend lines $line
        if {[lindex $line 0] in $names} {lappend lines "[lindex $line 0]x [lrange $line 1 end]"}
    }
    join $lines \n
}

# Writes the bench with the kit at tt and the given cell netlists, by cell name
proc bench_deck {bench name cells} {
    global work
    set lines [lrange [split [read_file [file join $::root benches $bench.sp]] \n] 1 end]
    set deck "* $bench bench, schematic: $name\n"
    append deck ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    dict for {cell text} $cells {
        set path [file join $work ${name}_$cell.spice]
        write_file $path $text
        append deck ".include $path\n"
    }
    append deck ".param vdd=1.8\n.option rshunt=1e12\n.temp 27\n"
    append deck [join $lines \n]
    set path [file join $work $name.sp]
    write_file $path $deck
    return $path
}

proc clean_cells {} {
    set cells {}
    foreach cell {mirror_sm mirror_ota mirror_load mirror_lg} {dict set cells $cell [schematic $cell]}
    return $cells
}

# Error in % by size, in the bench's print order; sizes names the sizes expected
proc read_errors {output sizes} {
    set errors {}
    foreach {line size value} [regexp -all -inline -line {^mirror_(\w+), [^\n]*:\s*\nerror_pct = (\S+)} $output] {
        # Tcl takes nan and inf as doubles, so the form is checked instead
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {error "mirror_$size printed error_pct = $value, not a number"}
        dict set errors $size $value
    }
    if {[lsort [dict keys $errors]] ne [lsort $sizes]} {
        error "the bench printed error_pct for [list [dict keys $errors]], not for [list $sizes]:\n$output"
    }
    return $errors
}

proc run_bench {deck {sizes {sm ota load lg}}} {
    read_errors [exec ngspice -b $deck 2>@1] $sizes
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

test mirror_bench-1.1 {the schematic mirrors read below 0.5 % at tt} -body {
    set errors [run_bench [bench_deck mirror clean [clean_cells]]]
    lmap size {sm ota load lg} {expr {[dict get $errors $size] < 0.5}}
} -result {1 1 1 1}

# one output finger of N removed reads 100/N %, the other sizes stay clean
foreach {size last stack} {sm 4 B4 ota 16 116 load 68 168 lg 28 B28} {
    test mirror_bench-2.$size "one output finger of $last removed from mirror_$size reads [format %.3f [expr {100.0 / $last}]] %" -body {
        set cells [clean_cells]
        dict set cells mirror_$size [without [schematic mirror_$size] [list XM$stack XC$stack]]
        set errors [run_bench [bench_deck mirror removed_$size $cells]]
        list [near [dict get $errors $size] [expr {100.0 / $last}] 0.4] \
            [lmap other [dict keys [dict remove $errors $size]] {expr {[dict get $errors $other] < 0.5}}]
    } -result {1 {1 1 1}}
}

# the worst output of two: one finger off one output and two off the other, both ways
foreach {size last} {ota 16 load 68} {
    foreach {one two} {1 2 2 1} {
        test mirror_bench-2.$size.$one$two "mirror_$size with one finger off out$one and two off out$two reads [format %.3f [expr {200.0 / $last}]] %" -body {
            set cells [clean_cells]
            set gone [list XM$one$last XC$one$last XM$two$last XC$two$last XM$two[expr {$last - 1}] XC$two[expr {$last - 1}]]
            dict set cells mirror_$size [without [schematic mirror_$size] $gone]
            near [dict get [run_bench [bench_deck mirror worst_$size$one$two $cells]] $size] [expr {200.0 / $last}] 0.4
        } -result 1
    }
}

test mirror_bench-3.1 {an extra output finger on mirror_ota reads 6.25 %, the magnitude of the other sign} -body {
    set cells [clean_cells]
    dict set cells mirror_ota [with_extra [schematic mirror_ota] {XM11 XC11}]
    near [dict get [run_bench [bench_deck mirror extra_ota $cells]] ota] 6.25 0.4
} -result 1

test mirror_bench-3.2 {one input finger of two removed from mirror_ota reads 100 %} -body {
    set cells [clean_cells]
    dict set cells mirror_ota [without [schematic mirror_ota] {XMA2 XCA2}]
    near [dict get [run_bench [bench_deck mirror input_ota $cells]] ota] 100 3
} -result 1

# A stand-in for mirror_sm whose error grows linearly to 1.05 % at one end of the
# range, so the worst must be found at either end
proc sloped_sm {end} {
    set term [expr {$end eq "high" ? "(v(out, s) - 0.4)" : "(1.4 - v(out, s))"}]
    return ".subckt mirror_sm in out bias s b\nRin in s 10k\nBout out s I = 2 * v(in, s) / 10k * (1 + 0.0105 * $term)\n.ends\n"
}

foreach end {high low} {
    test mirror_bench-4.$end "an error of 1.05 % at the $end end of the range reads 1.05 %" -body {
        set cells [clean_cells]
        dict set cells mirror_sm [sloped_sm $end]
        near [dict get [run_bench [bench_deck mirror sloped_$end $cells]] sm] 1.05 0.005
    } -result 1
}

test mirror_bench-5.1 {a missing cell netlist fails the run} -body {
    run_bench [bench_deck mirror missing [dict remove [clean_cells] mirror_lg]]
} -returnCodes error -match glob -result *

test mirror_bench-5.2 {an output with a size missing fails} -body {
    read_errors "mirror_sm, worst:\nerror_pct = 0.2\nmirror_ota, worst:\nerror_pct = 0.1\n" {sm ota lg}
} -returnCodes error -match glob -result {the bench printed error_pct for {sm ota}, not for {sm ota lg}*}

test mirror_bench-5.3 {a garbled value fails} -body {
    read_errors "mirror_sm, worst:\nerror_pct = nan\nmirror_ota, worst:\nerror_pct = 0.1\nmirror_lg, worst:\nerror_pct = 0.1\n" {sm ota lg}
} -returnCodes error -result {mirror_sm printed error_pct = nan, not a number}

# Mismatch bench: signed, so a missing output finger reads below zero
test mirror_bench-6.1 {mirror_mc reads near zero on the schematic without mismatch} -body {
    set errors [run_bench [bench_deck mirror_mc clean_mc [dict create mirror_ota [schematic mirror_ota]]] ota]
    expr {abs([dict get $errors ota]) < 0.5}
} -result 1

test mirror_bench-6.2 {mirror_mc reads -6.25 % with one out1 finger of 16 removed} -body {
    set cells [dict create mirror_ota [without [schematic mirror_ota] {XM116 XC116}]]
    near [dict get [run_bench [bench_deck mirror_mc removed_mc $cells] ota] ota] -6.25 0.4
} -result 1

test mirror_bench-6.4 {mirror_mc reads out1 alone: a finger off out2 leaves it near zero} -body {
    set cells [dict create mirror_ota [without [schematic mirror_ota] {XM216 XC216}]]
    expr {abs([dict get [run_bench [bench_deck mirror_mc out2_mc $cells] ota] ota]) < 0.5}
} -result 1

test mirror_bench-6.3 {mirror_mc reads +100 % with one input finger of 2 removed} -body {
    set cells [dict create mirror_ota [without [schematic mirror_ota] {XMA2 XCA2}]]
    near [dict get [run_bench [bench_deck mirror_mc input_mc $cells] ota] ota] 100 3
} -result 1

cleanupTests
