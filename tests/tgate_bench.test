package require tcltest 2.5
namespace import tcltest::*

# tgate bench on the schematic netlists against a forced current and its devices alone

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests tgate_bench]
file mkdir $work
set sizes {sm dac lg}

# A finite decimal number, as ngspice prints one; nan and inf are refused
proc finite {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Kit models at one process and temperature, the schematic netlists, then the body
proc deck {name process temp body} {
    global root work sizes
    set text "* $name, schematic, $process at $temp C\n"
    append text ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $process\n"
    foreach size $sizes {
        append text ".include [file join $root netlist tgate_$size.spice]\n"
    }
    append text ".param vdd=1.8\n.option rshunt=1e12\n.temp $temp\n$body"
    return [write_file [file join $work $name.sp] $text]
}

proc simulate {path} {
    return [exec ngspice -b $path 2>@1]
}

proc bench_output {process temp} {
    global root
    set lines [lrange [split [read_file [file join $root benches tgate.sp]] \n] 1 end]
    return [simulate [deck bench_${process}_$temp $process $temp [join $lines \n]]]
}

# Table rows by level, each a list of sm dac lg in ohm
proc read_table {output} {
    set start [string first "tgate on-resistance in ohm" $output]
    set end [string first "end of table" $output]
    if {$start < 0 || $end < $start} {error "tgate table: no table in the output"}
    set table {}
    set expected 0.2
    foreach line [split [string range $output $start $end] \n] {
        if {![string match "row *" $line]} continue
        if {![regexp {^row (\S+) (\S+) (\S+) (\S+)$} $line -> level sm dac lg]} {
            error "tgate table: can't read '$line'"
        }
        foreach value [list $level $sm $dac $lg] {
            if {![finite $value] || $value <= 0} {
                error "tgate table: '$value' in '$line' is no positive number"
            }
        }
        if {abs($level - $expected) > 1e-6} {
            error "tgate table: row at $level V where $expected V was due"
        }
        dict set table [format %.2f $level] [list $sm $dac $lg]
        set expected [format %.2f [expr {$expected + 0.05}]]
    }
    if {[dict size $table] != 29} {
        error "tgate table: [dict size $table] rows, not 29 from 0.2 to 1.6 V"
    }
    return $table
}

# Printed figures by name, each a list in print order
proc read_figures {output names} {
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S*)$} $output] {
        if {![finite $value]} {error "tgate figure $name: '$value' is no number"}
        dict lappend figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {error "tgate figure $name: not printed"}
    }
    return $figures
}

proc near {value target tolerance} {
    expr {abs(double($value) / $target - 1) <= $tolerance}
}

# Resistance from a known current into a with b held at the level: one DC operating point
proc forced_ron {process temp level currents} {
    global sizes
    set body ".option reltol=1e-6 vntol=1e-12 abstol=1e-15\nVdd vdd 0 1.8\n"
    foreach size $sizes current $currents {
        append body "I$size 0 a_$size dc $current\n"
        append body "V$size b_$size 0 dc $level\n"
        append body "x$size a_$size b_$size vdd 0 vdd 0 tgate_$size\n"
    }
    append body ".control\nop\n"
    foreach size $sizes current $currents {
        append body "let r = (v(a_$size) - v(b_$size)) / $current\necho \"forced_$size = \$&r\"\n"
    }
    append body ".endc\n.end\n"
    set output [simulate [deck forced_${process}_$temp $process $temp $body]]
    set figures [read_figures $output [lmap size $sizes {string cat forced_$size}]]
    return [lmap size $sizes {dict get $figures forced_$size}]
}

# Resistance of the nfet alone (pfet gate at VDD) and of the pfet alone (nfet gate at VSS)
proc single_rons {process temp level size} {
    set body "Vdd vdd 0 1.8\nVx x 0 dc $level\nVhi hi x dc 0.5m\nVlo x lo dc 0.5m\n"
    foreach {name en enb} {n vdd vdd p 0 0} {
        append body "Va_$name hi a_$name dc 0\nVb_$name b_$name lo dc 0\n"
        append body "x$name a_$name b_$name $en $enb vdd 0 tgate_$size\n"
    }
    append body ".control\nop\n"
    foreach name {n p} {
        append body "let r = 1e-3 / ((i(va_$name) + i(vb_$name)) / 2)\necho \"single_$name = \$&r\"\n"
    }
    append body ".endc\n.end\n"
    set figures [read_figures [simulate [deck single_${process}_${temp}_$size $process $temp $body]] {single_n single_p}]
    return [list [dict get $figures single_n] [dict get $figures single_p]]
}

# Each bench run is shared by the cases below
set cold [bench_output ss -40]
set typical [bench_output tt 27]

test tgate_bench-1.1 {the bench wires each cell in its netlist's port order} -body {
    set bench [read_file [file join $root benches tgate.sp]]
    set result {}
    foreach size $sizes {
        set ports [regexp -inline -line {^\.subckt tgate_\w+ (.*)$} [read_file [file join $root netlist tgate_$size.spice]]]
        set nets [regexp -inline -line "^x$size (.*) tgate_$size\$" $bench]
        lappend result [lindex $ports 1] [lindex $nets 1]
    }
    set result
} -result {{a b en enb VDD VSS} {a_sm b_sm vdd 0 vdd 0} {a b en enb VDD VSS} {a_dac b_dac vdd 0 vdd 0} {a b en enb VDD VSS} {a_lg b_lg vdd 0 vdd 0}}

test tgate_bench-2.1 {at ss -40 C and 1.0 V the table agrees with a forced current within 1%} -body {
    set row [dict get [read_table $cold] 1.00]
    set forced [forced_ron ss -40 1.0 {20n 100n 1u}]
    lmap value $row other $forced {near $value $other 0.01}
} -result {1 1 1}

test tgate_bench-2.2 {at tt 27 C and 0.6 V the table agrees with a forced current within 1%} -body {
    set row [dict get [read_table $typical] 0.60]
    set forced [forced_ron tt 27 0.6 {2u 5u 50u}]
    lmap value $row other $forced {near $value $other 0.01}
} -result {1 1 1}

test tgate_bench-2.3 {the nfet and pfet alone in parallel give tgate_dac's resistance at ss -40 C, 1.0 V} -body {
    lassign [single_rons ss -40 1.0 dac] rn rp
    set row [dict get [read_table $cold] 1.00]
    near [lindex $row 1] [expr {$rn * $rp / ($rn + $rp)}] 0.01
} -result 1

test tgate_bench-2.4 {tgate_sm at ss -40 C gives the design review's dead zone within 3%} -body {
    set table [read_table $cold]
    lmap level {0.90 1.00 1.10} target {6400 35800 7700} {
        near [lindex [dict get $table $level] 0] $target 0.03
    }
} -result {1 1 1}

test tgate_bench-3.1 {each worst figure is at or above the table's worst over 0.4 to 1.4 V, within 5%} -body {
    set table [read_table $cold]
    set figures [read_figures $cold {ron_max_ohm ron_max_sm_ohm ron_max_dac_ohm ron_max_lg_ohm}]
    set result {}
    foreach size $sizes column {0 1 2} {
        set worst 0
        dict for {level row} $table {
            if {$level >= 0.4 - 1e-6 && $level <= 1.4 + 1e-6} {
                set worst [expr {max($worst, [lindex $row $column])}]
            }
        }
        set figure [dict get $figures ron_max_${size}_ohm]
        lappend result [expr {$figure >= $worst - 0.5 && $figure <= 1.05 * $worst}] \
            [expr {[lindex [dict get $figures ron_max_ohm] $column] == $figure}]
    }
    set result
} -result {1 1 1 1 1 1}

test tgate_bench-3.2 {the DAC figure is the worst of the table at 0.4, 0.9 and 1.4 V} -body {
    set table [read_table $typical]
    set worst [tcl::mathfunc::max {*}[lmap level {0.40 0.90 1.40} {lindex [dict get $table $level] 1}]]
    near [dict get [read_figures $typical ron_ref_dac_ohm] ron_ref_dac_ohm] $worst 0.001
} -result 1

# The DAC switch's worst-of-three, run alone on made-up values with the peak at each place
proc dac_pick {refn vcm refp} {
    global root
    set bench [read_file [file join $root benches tgate.sp]]
    set start [string first "let refn = " $bench]
    set end [string first ".endc" $bench]
    if {$start < 0 || $end < $start} {error "no DAC block in the bench"}
    set body "* dac pick\nV1 1 0 1\nR1 1 0 1\n.control\nop\nlet ron_dac = vector(101)\n"
    append body "let ron_dac\[0\] = $refn\nlet ron_dac\[50\] = $vcm\nlet ron_dac\[100\] = $refp\n"
    append body [string range $bench $start [expr {$end - 1}]]
    append body ".endc\n.end\n"
    set path [write_file [file join $::work dac_pick.sp] $body]
    dict get [read_figures [simulate $path] ron_ref_dac_ohm] ron_ref_dac_ohm
}

test tgate_bench-3.3 {the DAC pick takes the greatest wherever it sits} -body {
    list [dac_pick 300 200 100] [dac_pick 100 300 200] [dac_pick 100 200 300] [dac_pick 200 100 300]
} -result {300 300 300 300}

# broken output must stop the reading
test tgate_bench-4.1 {a missing table row fails} -body {
    read_table [regsub -line {^row 0\.9 .*$\n} $typical {}]
} -returnCodes error -result {tgate table: row at 0.95 V where 0.90 V was due}

test tgate_bench-4.2 {a garbled table row fails} -body {
    read_table [regsub -line {^(row 1 \S+) \S+} $typical {\1 nan}]
} -returnCodes error -match glob -result {tgate table: 'nan' in 'row 1 *' is no positive number}

test tgate_bench-4.3 {a cut-off table fails} -body {
    read_table [string range $typical 0 [string first "row 1.6" $typical]-1]
} -returnCodes error -result {tgate table: no table in the output}

test tgate_bench-4.4 {a last row lost fails} -body {
    read_table [regsub -line {^row 1\.6 .*$\n} $typical {}]
} -returnCodes error -result {tgate table: 28 rows, not 29 from 0.2 to 1.6 V}

test tgate_bench-4.5 {a figure with no value fails} -body {
    read_figures [regsub -line {^ron_ref_dac_ohm = .*$} $typical {ron_ref_dac_ohm = }] ron_ref_dac_ohm
} -returnCodes error -result {tgate figure ron_ref_dac_ohm: '' is no number}

test tgate_bench-4.6 {a figure not printed fails} -body {
    read_figures [regsub -all -line {^ron_max_lg_ohm = .*$} $typical {}] ron_max_lg_ohm
} -returnCodes error -result {tgate figure ron_max_lg_ohm: not printed}

cleanupTests
