package require tcltest 2.5
namespace import tcltest::*

# The stage's benches: their readout lines on made-up circuits with a known answer, then
# the benches on the schematic at tt against hand calculations, and on copies with a C2
# unit removed, with 5 mV in series with one pair gate, and with a summing-node short that
# also closes at the end of phi1.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests mdac_bench]
file mkdir $work
source [file join $root tests decks.tcl]

set benches [file join $root benches]
set primitives {}
foreach cell {caparray_stage caparray_bank_a caparray_bank_b diffpair_ota mirror_load mirror_ota tgate_dac tgate_lg tgate_sm} {
    dict set primitives $cell [file join $root netlist $cell.spice]
}
lappend primitives phi1_switches [file join $benches phi1_switches.spice]

proc pwl {times values} {
    set points {}
    foreach t $times v $values {lappend points ${t}n $v}
    return "pwl([join $points { }])"
}

# a source line of a bench with its continuation lines
proc source_line {bench name} {
    set lines {}
    set found 0
    foreach line [split [read_file [file join $::benches $bench.sp]] \n] {
        if {$found && [string match {+*} $line]} {
            lappend lines $line
        } elseif {$found} {
            break
        } elseif {[lindex [regexp -inline {^\S+} $line] 0] eq $name} {
            lappend lines $line
            set found 1
        }
    }
    if {!$found} {error "$bench has no $name"}
    return [join $lines \n]
}

# --- x2: each case at the end of its phi2 ---
# Outputs hold 2 vid (1 - error) and 0.9 V + cm from 90 to 99 ns of each cycle, the inputs
# are the bench's own. errors and cms list cycles 1 to 11.
proc x2_case {name errors cms {drop {}}} {
    set a {0 0.1 -0.1 0.2 -0.2 0.25 -0.25 0.3 -0.3 1e-4 -1e-4 0}
    set times {0}
    set vp {0.9}
    set vn {0.9}
    for {set k 1} {$k <= 11} {incr k} {
        set vod [expr {4 * [lindex $a $k] * (1 - [lindex $errors [expr {$k - 1}]] / 100.0)}]
        set cm [expr {0.9 + [lindex $cms [expr {$k - 1}]] / 1000.0}]
        lappend times [expr {100 * $k + 90}] [expr {100 * $k + 99}]
        lappend vp [expr {$cm + $vod / 2}] [expr {$cm + $vod / 2}]
        lappend vn [expr {$cm - $vod / 2}] [expr {$cm - $vod / 2}]
    }
    set text "* x2 case lines on made-up outputs\n[source_line x2 Vinn]\n"
    if {$drop ne "vinp"} {append text "[source_line x2 Vinp]\n"}
    append text "Vop voutp 0 [pwl $times $vp]\nVon voutn 0 [pwl $times $vn]\n"
    append text ".control\ntran 0.1n 1200n 100n\nlet vod = v(voutp) - v(voutn)\nlet vid = v(vinp) - v(vinn)\n"
    append text "let vocm = (v(voutp) + v(voutn)) / 2\n"
    append text [bench_lines [file join $::benches x2.sp] {* each case at the end} {* the summing-node short in the stage}]
    append text ".endc\n.end\n"
    return [run_deck $::work $name $text]
}

set quiet {0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 1 1 0}
set flat {1 1 1 1 1 1 1 1 1 1 1}

test x2_lines-1.1 {the worst of the +/-100 and +/-200 mV cases, with the larger error first and last} -body {
    set first [x2_case x2_first [lreplace $quiet 0 3 0.7 0.2 0.3 0.1] $flat]
    set last [x2_case x2_last [lreplace $quiet 0 3 0.1 0.3 0.2 0.7] $flat]
    list [expr {abs([dict get $first gain_error_pct] - 0.7) < 1e-3}] [expr {abs([dict get $last gain_error_pct] - 0.7) < 1e-3}]
} -result {1 1}

test x2_lines-1.2 {the +/-250, +/-300 and +/-100 uV cases go to their own figures, and equal inputs to zero_vod_mv} -body {
    set figures [x2_case x2_apart {0.1 0.1 0.1 0.1 0.4 0.6 1.1 1.3 4 6 0} $flat]
    list [format %.2f [dict get $figures gain_error_pct]] [format %.2f [dict get $figures gain_error_250_pct]] \
        [format %.2f [dict get $figures gain_error_300_pct]] [format %.1f [dict get $figures gain_error_100u_pct]] \
        [expr {[dict get $figures zero_vod_mv] < 1e-6}]
} -result {0.10 0.60 1.30 6.0 1}

test x2_lines-1.3 {the common-mode error is the worst case in range either way round, the +/-300 mV cases apart} -body {
    set low [x2_case x2_cm_low $quiet {2 -12 3 4 5 6 30 -40 7 8 9}]
    set high [x2_case x2_cm_high $quiet {9 8 7 6 5 4 -40 30 3 -12 2}]
    list [format %.2f [dict get $low vocm_error_mv]] [format %.2f [dict get $high vocm_error_mv]] \
        [format %.2f [dict get $low vocm_error_300_mv]] [format %.2f [dict get $high vocm_error_300_mv]]
} -result {12.00 12.00 40.00 40.00}

test x2_lines-1.4 {an offset moves the single-case gain but not the slope} -body {
    # 2 mV of output offset in the +/-100 mV pair: the gain errors are 0.5 %, the slope none
    set figures [x2_case x2_offset {-0.5 0.5 0 0 0 0 0 0 0 0 0} $flat]
    list [format %.3f [dict get $figures gain_error_pct]] [expr {[dict get $figures slope_error_pct] < 1e-6}]
} -result {0.500 1}

test x2_lines-1.5 {a missing input voids the run} -body {
    x2_case x2_missing $quiet $flat vinp
} -returnCodes error -match glob -result {*}

# --- the summing-node short: a pulse on xdut.short from 201.1 to 203.6 ns (crossings), and
# with late, a second one of the given height around the end of phi1 ---
proc short_case {name {late 0} {node xdut.short}} {
    set text "* short lines on a made-up enable\n.param vdd=1.8\n[source_line x2 Vphi1e]\n"
    append text "Vshort $node 0 pwl(0 0 201n 0 201.2n 1.8 203.5n 1.8 203.7n 0 247n 0 247.2n $late 249n $late 249.2n 0)\n"
    append text ".control\ntran 0.05n 300n 100n\n"
    append text [bench_lines [file join $::benches x2.sp] {* the summing-node short in the stage} {* least NMOS cascode}]
    append text ".endc\n.end\n"
    return [run_deck $::work $name $text]
}

test short_lines-1.6 {the short's width, its end against phi1e, and a late pulse} -body {
    set clean [short_case short_clean]
    set late [short_case short_late 1.0]
    list [format %.2f [dict get $clean short_ns]] [format %.2f [dict get $clean short_to_phi1e_ns]] \
        [format %.2f [dict get $clean short_late_v]] [format %.2f [dict get $late short_late_v]]
} -result {2.50 2.50 0.00 1.00}

test short_lines-1.7 {a stage without the short's net voids the run} -body {
    short_case short_missing 0 xdut.other
} -returnCodes error -match glob -result {*}

# --- booster stress ---
# Every booster node of the made-up stage sits at 0 V, VDD too, so that only the pulses
# given (node peak ...) make stress.
proc stress_case {name pulses {drop {}}} {
    set nodes {vdd vinp vinn voutp voutn phi1 phi2 xdut.phi1b xdut.phi2b xdut.c1pb xdut.c2pb xdut.c1nb xdut.c2nb}
    foreach kind {i f} {
        foreach side {p n} {
            foreach part {t b g x m} {lappend nodes xdut.$part$kind$side}
        }
    }
    set text "* stress lines on made-up node voltages\n"
    set index 0
    foreach node $nodes {
        if {$node in $drop} continue
        set peak 0
        if {[dict exists $pulses $node]} {set peak [dict get $pulses $node]}
        append text "V[incr index] $node 0 pwl(0 0 150n 0 151n $peak 160n $peak 161n 0)\nR$index $node 0 1meg\n"
    }
    append text ".control\ntran 0.5n 300n 100n\ndefine larger(p1, p2) ((p1) + (p2) + abs((p1) - (p2))) / 2\n"
    append text [bench_lines [file join $::benches x2.sp] {* booster stress after} {* pictures for the design}]
    append text ".endc\n.end\n"
    return [run_deck $::work $name $text]
}

test stress_lines-2.1 {the largest stress over the boosters, whichever booster holds it} -body {
    # the input gate of p against its input, and the discharge cascode of the n C1 booster
    set a [stress_case stress_a {xdut.gip 1.3 xdut.mfn 1.6}]
    set b [stress_case stress_b {xdut.gip 1.6 xdut.mfn 1.3}]
    list [format %.3f [dict get $a booster_stress_v]] [format %.3f [dict get $b booster_stress_v]]
} -result {1.600 1.600}

test stress_lines-2.2 {a top plate just past the limit counts, through the pfets whose body is on it} -body {
    # Mpre has its body on the top plate and its source at VDD, so a top plate at 1.97 V is
    # 1.97 V across its body and source, its drain and source, and its gate and drain
    format %.3f [dict get [stress_case stress_body {xdut.tfp 1.97}] booster_stress_v]
} -result {1.970}

test stress_lines-2.3 {a booster node that is not there voids the run} -body {
    stress_case stress_missing {xdut.gip 1.3} {xdut.xfn}
} -returnCodes error -match glob -result {*not available*}

test stress_lines-2.4 {the residue bench reads the booster stress with the same lines as x2} -body {
    string equal [bench_lines [file join $::benches x2.sp] {* booster stress after} {* pictures for the design}] \
        [bench_lines [file join $::benches residue.sp] {* booster stress after} {.endc}]
} -result 1

# --- residue: each case against 2 Vin - D Vref, and the switch resistances ---
# errors in mV for cycles 1 to 10; sign -1 builds the outputs with the sign of D swapped.
# The replica sources carry 1 mV into resistors, so each reads its resistor.
proc residue_case {name errors {sign 1} {resistors {}}} {
    set vin {-0.24 0 0.26 -0.26 0.24 -0.24 0.6 -0.6 0.9 -0.9 0.9}
    set codes {0 0 1 -1 0 0 1 -1 1 -1 1}
    set times {0}
    set vp {0.9}
    set vn {0.9}
    for {set k 1} {$k <= 10} {incr k} {
        set residue [expr {2 * [lindex $vin $k] - $sign * [lindex $codes $k] + [lindex $errors [expr {$k - 1}]] / 1000.0}]
        lappend times [expr {100 * $k + 90}] [expr {100 * $k + 99}]
        lappend vp [expr {0.9 + $residue / 2}] [expr {0.9 + $residue / 2}]
        lappend vn [expr {0.9 - $residue / 2}] [expr {0.9 - $residue / 2}]
    }
    set text "* residue case lines on made-up outputs\n[source_line residue Vinp]\n[source_line residue Vinn]\n"
    append text "Vop voutp 0 [pwl $times $vp]\nVon voutn 0 [pwl $times $vn]\nVrefp refp 0 1.4\nVrefn refn 0 0.4\n"
    foreach replica {din din_lo din_hi dfb dfb_lo dfb_hi dfo_lo dfo_hi} {
        set ohm 300
        if {[dict exists $resistors $replica]} {set ohm [dict get $resistors $replica]}
        append text "V$replica r$replica 0 dc 1m\nR$replica r$replica 0 $ohm\n"
    }
    append text ".control\ntran 0.5n 1100n 100n\ndefine larger(p1, p2) ((p1) + (p2) + abs((p1) - (p2))) / 2\n"
    append text "let vod = v(voutp) - v(voutn)\nlet vid = v(vinp) - v(vinn)\nlet vref = v(refp) - v(refn)\n"
    append text [bench_lines [file join $::benches residue.sp] {* each case at the end} {* booster stress after}]
    append text ".endc\n.end\n"
    return [run_deck $::work $name $text]
}

set small {0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1}

test residue_lines-3.1 {the worst case in either order, and the last cycle apart} -body {
    set first [residue_case residue_first [lreplace $small 1 1 -2.5]]
    set last [residue_case residue_last [lreplace $small 9 9 2.5]]
    list [format %.2f [dict get $first error_mv]] [format %.2f [dict get $last error_mv]] \
        [format %.2f [dict get $first case1_error_mv]] [format %.2f [dict get $last case1_error_mv]]
} -result {2.50 2.50 0.10 2.50}

test residue_lines-3.2 {outputs built with the sign of D swapped read a volt or more off} -body {
    expr {[dict get [residue_case residue_swapped $small -1] error_mv] > 1000}
} -result 1

test residue_lines-3.3 {the largest on-resistance of each switch, at its own level or at a range end} -body {
    set a [residue_case ron_a $small 1 {din_hi 900 dfb 700 dfo_lo 500}]
    set b [residue_case ron_b $small 1 {din 900 dfb_lo 700 dfo_hi 500}]
    list [format %.0f [dict get $a ron_input_ohm]] [format %.0f [dict get $a ron_feedback_ohm]] \
        [format %.0f [dict get $a ron_follower_ohm]] [format %.0f [dict get $b ron_input_ohm]] \
        [format %.0f [dict get $b ron_feedback_ohm]] [format %.0f [dict get $b ron_follower_ohm]]
} -result {900 700 500 900 700 500}

# --- step: settling and the cascode readout ---
# a first-order step of time constant tau_ns from the middle of the phi2 edge
proc step_case {name tau_ns {dips {}} {clock 1}} {
    set text "* step lines on a made-up first-order output\n.param vdd=1.8\n"
    if {$clock} {append text "[source_line step Vphi2]\n"}
    append text "Bod voutp 0 v = 0.9 + 0.2 * (1 - exp(-(time - 151.1n) / ${tau_ns}n)) * (time > 151.1n)\n"
    append text "Bon voutn 0 v = 0.9 - 0.2 * (1 - exp(-(time - 151.1n) / ${tau_ns}n)) * (time > 151.1n)\n"
    foreach side {p n} {
        set current {0 10u 400n 10u}
        if {[dict exists $dips $side]} {
            lassign [dict get $dips $side] at width depth
            set current [list 0 10u ${at}n 10u [expr {$at + 0.01}]n ${depth}u [expr {$at + $width}]n ${depth}u \
                [expr {$at + $width + 0.01}]n 10u 400n 10u]
        }
        append text "Vcas$side x$side 0 dc 0\nIcas$side 0 x$side pwl([join $current { }])\n"
    }
    append text ".control\ntran 0.05n 401n 100n\n"
    append text [bench_lines [file join $::benches step.sp] {let vod = v(voutp)} {.endc}]
    append text ".endc\n.end\n"
    return [run_deck $::work $name $text]
}

test step_lines-4.1 {settling of a first-order step is tau times ln 100 from the phi2 edge} -body {
    set figures [step_case step_tau 6]
    expr {abs([dict get $figures settle_ns] - 6 * log(100)) < 0.1}
} -result 1

test step_lines-4.2 {the least cascode current and the time backwards, either side first} -body {
    set a [step_case cascode_a 6 {p {160 2 -3} n {250 1 -1}}]
    set b [step_case cascode_b 6 {p {250 1 -1} n {160 2 -3}}]
    list [format %.2f [dict get $a cascode_min_ua]] [format %.2f [dict get $b cascode_min_ua]] \
        [format %.1f [dict get $a cascode_reverse_ns]] [format %.1f [dict get $b cascode_reverse_ns]]
} -result {-3.00 -3.00 3.0 3.0}

test step_lines-4.3 {a missing phi2 voids the run} -body {
    step_case step_no_clock 6 {} 0
} -returnCodes error -match glob -result {*}

# --- powerup: the counted cycles of one run, and the worse of the two runs ---
# Outputs hold 2 vid (1 - error) and 0.9 V + cm from 90 to 99 ns of cycles 10 to 15, the
# inputs are the bench's own at full supply. errors and cms list cycles 10 to 15.
proc powerup_case {name errors cms {drop {}} {supply {Vdd vdd 0 dc 1.8}}} {
    set a {0.2 -0.2 0.1 -0.1}
    set times {0}
    set vp {0.9}
    set vn {0.9}
    for {set k 10} {$k <= 15} {incr k} {
        set vod [expr {4 * [lindex $a [expr {$k % 4}]] * (1 - [lindex $errors [expr {$k - 10}]] / 100.0)}]
        set cm [expr {0.9 + [lindex $cms [expr {$k - 10}]] / 1000.0}]
        lappend times [expr {100 * $k + 90}] [expr {100 * $k + 99}]
        lappend vp [expr {$cm + $vod / 2}] [expr {$cm + $vod / 2}]
        lappend vn [expr {$cm - $vod / 2}] [expr {$cm - $vod / 2}]
    }
    set text "* powerup readout on made-up outputs\n$supply\n"
    foreach line {Bvcm Vdin Bvinn Bvinp} {
        if {$line ne $drop} {append text "[source_line powerup $line]\n"}
    }
    append text "Vop voutp 0 [pwl $times $vp]\nVon voutn 0 [pwl $times $vn]\n"
    append text ".control\nset run = slow\nset shown = ( 10 11 12 13 14 15 )\nset cycles = ( 12 13 14 15 )\ntran 0.1n 1600n\n"
    append text "define larger(p1, p2) ((p1) + (p2) + abs((p1) - (p2))) / 2\n"
    append text [bench_lines [file join $::benches powerup.sp] {* readout: x2 and CM error} {* end of readout}]
    append text "echo \"run_x2_error = \$&run_x2_error\"\necho \"run_cm_error = \$&run_cm_error\"\n.endc\n.end\n"
    return [run_deck $::work $name $text]
}

proc powerup_worse {name slow_x2 fast_x2 slow_cm fast_cm} {
    set text "* powerup, the worse of two runs\nV1 a 0 dc 1\n.control\nop\n"
    append text "define larger(p1, p2) ((p1) + (p2) + abs((p1) - (p2))) / 2\n"
    append text "set slow_x2 = $slow_x2\nset fast_x2 = $fast_x2\nset slow_cm = $slow_cm\nset fast_cm = $fast_cm\n"
    append text [bench_lines [file join $::benches powerup.sp] {* the worse of the two runs} {.endc}]
    append text ".endc\n.end\n"
    return [run_deck $::work $name $text]
}

test powerup_lines-6.1 {the worst counted cycle, just past 1 %, with the larger error first and last} -body {
    set first [powerup_case powerup_first {0 0 1.01 0.2 0.3 0.1} {0 0 0 0 0 0}]
    set last [powerup_case powerup_last {0 0 0.1 0.3 0.2 1.01} {0 0 0 0 0 0}]
    list [format %.3f [dict get $first run_x2_error]] [format %.3f [dict get $last run_x2_error]]
} -result {1.010 1.010}

test powerup_lines-6.2 {the common-mode error is the worst counted cycle either way round and either sign} -body {
    set low [powerup_case powerup_cm_low {0 0 0 0 0 0} {0 0 -21 5 3 2}]
    set high [powerup_case powerup_cm_high {0 0 0 0 0 0} {0 0 2 3 5 21}]
    list [format %.2f [dict get $low run_cm_error]] [format %.2f [dict get $high run_cm_error]]
} -result {21.00 21.00}

test powerup_lines-6.3 {cycles that are shown but not counted do not count} -body {
    set figures [powerup_case powerup_early {150 60 0.2 0.1 0.1 0.1} {120 80 4 3 2 1}]
    list [format %.2f [dict get $figures run_x2_error]] [format %.2f [dict get $figures run_cm_error]]
} -result {0.20 4.00}

test powerup_lines-6.4 {a counted cycle sampled with the supply off reads 1000 %} -body {
    set figures [powerup_case powerup_off {0 0 0.1 0.1 0.1 0.1} {0 0 0 0 0 0} {} \
        {Vdd vdd 0 pwl(0 1.8 1340n 1.8 1341n 0 1355n 0 1356n 1.8)}]
    format %.0f [dict get $figures run_x2_error]
} -result 1000

test powerup_lines-6.5 {a missing input voids the run} -body {
    powerup_case powerup_missing {0 0 0 0 0 0} {0 0 0 0 0 0} Bvinp
} -returnCodes error -match glob -result {*}

test powerup_lines-6.6 {the figures are the worse of the two runs, whichever run holds it} -body {
    set slow [powerup_worse powerup_slow_worse 1.2 0.5 25 3]
    set fast [powerup_worse powerup_fast_worse 0.5 1.2 3 25]
    list [dict get $slow x2_error_pct] [dict get $fast x2_error_pct] [dict get $slow cm_error_mv] [dict get $fast cm_error_mv]
} -result {1.2 1.2 25 25}

# --- the benches on the schematic at tt ---
set copies 0
proc stage_deck {bench {mdac {}} {ota {}} {caps {}}} {
    global root primitives work
    set cells {}
    foreach {cell changes} [list ota $ota mdac $mdac] {
        set netlist [file join $root build netlist $cell.spice]
        set text [read_file $netlist]
        # mdac.spice carries an ota of its own; the edited or plain ota comes first instead
        if {$cell eq "mdac"} {
            set text [string range $text 0 [string first "\n.ends" $text]].ends\n
        }
        if {[llength $changes]} {
            set edited [string map $changes $text]
            if {$edited eq $text} {error "the change to $cell matched nothing"}
            set text $edited
        }
        set copy [file join $work [incr ::copies]_$cell.spice]
        write_file $copy $text
        lappend cells $copy
    }
    set includes $primitives
    if {[llength $caps]} {
        set netlist [read_file [dict get $primitives caparray_stage]]
        set edited [string map $caps $netlist]
        if {$edited eq $netlist} {error "the change to caparray_stage matched nothing"}
        set copy [file join $work [incr ::copies]_caparray_stage.spice]
        write_file $copy $edited
        dict set includes caparray_stage $copy
    }
    set header [kit_header [dict values $includes] $cells]
    set lines [split [read_file [file join $root benches $bench.sp]] \n]
    return "* $bench at tt for the tests\n$header[join [lrange $lines 1 end] \n]"
}

# a 5 mV source in series with the vip gate of the pair
set offset {{xpair foldn foldp vip vin tail diffpair_ota} {Voffset vip vip_offset dc 5m
xpair foldn foldp vip_offset vin tail diffpair_ota}}

# the summing-node short driven by phi1 AND NOT phi1e, which closes at both ends of phi1
set late_short {{XMshort sump short sumn VSS} {Blate late_short VSS v = (v(phi1) > 0.9) * (v(phi1e) < 0.9) * 1.8
XMshort sump late_short sumn VSS}}

set stage [run_decks $work [list \
    x2 [stage_deck x2] \
    step [stage_deck step] \
    residue [stage_deck residue] \
    ota_ac [stage_deck ota_ac] \
    c2_three [stage_deck x2 {} {} {{XCc2p_4 c2p_top c2p_bot} {* XCc2p_4 c2p_top c2p_bot}}] \
    offset [stage_deck x2 {} $offset] \
    offset_late [stage_deck x2 $late_short $offset]]]

proc figure {run name} {dict get [dict get $::stage $run] $name}
proc mim {w l} {expr {2e-15 * ($w + 0.15) * ($l + 0.15)}}

test stage-5.1 {the settled x2 gain against 2 C1/C2 less the finite-gain term 1/(A beta)} -body {
    # C1 = C2 = four 8 x 8 um units; the summing node also carries the pair's gates, 16 fingers
    # of 5/0.5 with 8.4 fF/um^2 of oxide, two thirds of it in saturation, plus 0.25 fF/um of overlap
    set c1 [expr {4 * [mim 8 8]}]
    set cin [expr {2.0 / 3 * 8.4e-15 * 16 * 5 * 0.5 + 0.25e-15 * 16 * 5}]
    set beta [expr {$c1 / (2 * $c1 + $cin)}]
    set gain [expr {10 ** ([figure ota_ac gain_db] / 20.0)}]
    set hand [expr {100.0 / ($gain * $beta)}]
    set ratio [expr {[figure x2 finite_gain_error_pct] / $hand}]
    list [expr {$ratio > 0.7 && $ratio < 1.4}] [expr {[figure x2 gain_error_pct] < 1}]
} -result {1 1}

test stage-5.2 {settling against the loop's time constant and the slew of the precharged load} -body {
    # tau = Ceff / (beta gm); the outputs start about 0.77 V the wrong way (1 pF precharged to
    # the far end against 0.3 pF at 0.9 V) and slew at the tail current over Ceff until the
    # error is within the linear range, 0.1 V at the summing node, then settle to 1 %
    set c1 [expr {4 * [mim 8 8]}]
    set cin [expr {2.0 / 3 * 8.4e-15 * 16 * 5 * 0.5 + 0.25e-15 * 16 * 5}]
    set beta [expr {$c1 / (2 * $c1 + $cin)}]
    set ceff [expr {[mim 22.4 22.4] + $c1 * (1 - $beta) + 0.3e-12}]
    set gm [expr {[figure ota_ac gm_pair_us] * 1e-6}]
    set tau [expr {$ceff / ($beta * $gm)}]
    set start [expr {0.77 + 0.4}]
    set linear [expr {0.1 / $beta}]
    set slew [expr {($start - $linear) / (140e-6 / $ceff)}]
    set hand [expr {($slew + $tau * log($linear / 0.004)) * 1e9}]
    set ratio [expr {[figure step settle_ns] / $hand}]
    expr {$ratio > 0.75 && $ratio < 1.35}
} -result 1

# the case lines of the residue run: vin, code and residue of case k
proc residue_line {k} {
    set log [read_file [file join $::work residue.log]]
    if {![regexp -line "^case $k: vin (\\S+) code (\\S+) residue (\\S+) " $log line vin code residue]} {
        error "the residue run printed no case $k"
    }
    return [list $vin $code $residue]
}

test stage-5.3 {the residue at one input of each code against 2 Vin - D Vref worked out for that input} -body {
    set result {}
    # +0.26 V with dp, +0.24 V with dz, -0.26 V with dn
    foreach {k vin code} {2 0.26 1 4 0.24 0 3 -0.26 -1} {
        lassign [residue_line $k] read_vin read_code residue
        set hand [expr {2 * $vin - $code * 1.0}]
        lappend result [expr {abs($residue - $hand) < 0.005 && abs($read_vin - $vin) < 1e-6 && $read_code == $code}]
    }
    set result
} -result {1 1 1}

test stage-5.4 {C2 at three units on one side moves the x2 error far past 1 %} -body {
    # the p half then has 1 + 3/4 instead of 2, so the differential gain is short by about 6 %
    expr {[figure c2_three gain_error_pct] > 3}
} -result 1

test stage-5.5 {with 5 mV on one pair gate the stage leaves the x2 error within its limit and microvolts at the output} -body {
    list [expr {[figure offset gain_error_pct] < 1}] [expr {[figure offset zero_vod_mv] < 0.1}]
} -result {1 1}

test stage-5.6 {a summing-node short that also closes at the end of phi1 leaves the 5 mV at the output and fails x2} -body {
    # the stored offset is erased, so about 5 mV / beta reaches the output
    list [expr {[figure offset_late gain_error_pct] > 1}] [expr {[figure offset_late zero_vod_mv] > 8}]
} -result {1 1}

cleanupTests
