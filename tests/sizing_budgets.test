package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]

set pi [expr {acos(-1)}]

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

# crossover of an integrator with one pole p, from x^2 (1 + x^2/p^2) = u^2
proc two_pole_crossover {unity pole} {
    set ratio [expr {$unity / $pole}]
    return [expr {$pole * sqrt((sqrt(1 + 4 * $ratio * $ratio) - 1) / 2)}]
}

# Loop crossover

test sizing_budgets-crossover-integrator {a bare integrator crosses at unity with 90 deg} -body {
    lassign [flow::crossover 100e6 {} {}] crossover pm
    list [within $crossover 100e6 1e-6] [within $pm 90 1e-9]
} -result {1 1}

test sizing_budgets-crossover-pole {one pole matches the closed form, and the pole at the crossover costs 45 deg} -body {
    lassign [flow::crossover 145.6e6 {} 16.8e6] crossover pm
    set expected [two_pole_crossover 145.6e6 16.8e6]
    lassign [flow::crossover [expr {sqrt(2) * 50e6}] {} 50e6] at_pole pm_at_pole
    list [within $crossover $expected 1e-6] [within $pm [expr {90 - atan($expected / 16.8e6) * 180 / $pi}] 1e-6] \
        [within $at_pole 50e6 1e-6] [within $pm_at_pole 45 1e-6]
} -result {1 1 1 1}

test sizing_budgets-crossover-order {two poles give the same answer in both orders} -body {
    lassign [flow::crossover 300e6 {} {80e6 1e9}] first first_pm
    lassign [flow::crossover 300e6 {} {1e9 80e6}] second second_pm
    list [within $first $second 1e-9] [within $first_pm $second_pm 1e-9]
} -result {1 1}

test sizing_budgets-crossover-zero {a zero below the crossover gives phase back} -body {
    lassign [flow::crossover 100e6 {} 200e6] - without
    lassign [flow::crossover 100e6 50e6 200e6] - with
    expr {$with > $without + 20}
} -result 1

test sizing_budgets-crossover-bad {a pole that is not a positive number fails} -body {
    flow::crossover 100e6 {} {-5e6}
} -returnCodes error -match glob -result {*must be above zero}

test sizing_budgets-crossover-nan {a unity frequency of nan fails} -body {
    flow::crossover nan {} {}
} -returnCodes error -match glob -result {*'unity' = 'nan' is not a number}

# CMFB mirror pole and CM crossover, the case of the design review (S2): controlled
# sinks 50/2 driven 7.5:1 from a 10 uA diode of gm 125 uS, 0.557 pF of gate per half,
# sense device gm 2 x 36.5 uS at ss -40 C, 0.2 pF in phi1 and 1.8 pF in phi2

test sizing_budgets-s2-pole-review {the review's mirror gives 16.7 MHz, within 1 % of its 16.8 MHz} -body {
    set pole [sizing::mirror_pole 125e-6 0.557e-12 7.5]
    list [within $pole [expr {125e-6 / (2 * $pi * 0.557e-12 * (2 + 1 / 7.5))}] 1e-9] \
        [format %.1f [expr {$pole / 1e6}]] [within $pole 16.8e6 0.01]
} -result {1 16.7 1}

test sizing_budgets-s2-gate-review {our gate formula puts 0.566 pF on a 50/2 half, 1.6 % over the review} -body {
    set gate [sizing::gate_cap 50 2]
    list [within $gate [expr {2.0 / 3 * 8.3e-3 * 50e-6 * 2e-6 + 0.25e-9 * 50e-6}] 1e-9] \
        [format %.3f [expr {$gate * 1e12}]] [format %.1f [expr {[sizing::mirror_pole 125e-6 $gate 7.5] / 1e6}]]
} -result {1 0.566 16.5}

test sizing_budgets-s2-gm-review {the CM transconductance is 5 gms, 183 uS} -body {
    format %.1f [expr {[sizing::cm_transconductance 73e-6 [expr {1.0 / 3}] 7.5] * 1e6}]
} -result 182.5

test sizing_budgets-s2-crossover-review {the review's loop crosses at 47.9 MHz with 19.3 deg in phi1, 12.8 MHz with 52.6 deg in phi2} -body {
    set pole [sizing::mirror_pole 125e-6 0.557e-12 7.5]
    set gm [sizing::cm_transconductance 73e-6 [expr {1.0 / 3}] 7.5]
    set result {}
    foreach load {0.2e-12 1.8e-12} {
        lassign [flow::crossover [expr {$gm / (2 * $pi * $load)}] {} $pole] crossover pm
        lappend result [format %.1f [expr {$crossover / 1e6}]] [format %.1f $pm]
    }
    set result
} -result {47.9 19.3 12.8 52.6}

test sizing_budgets-s2-pole-limit {a pole 2.99 times the crossover fails, 3.01 times passes} -body {
    list [lindex [flow::judge 2.99 min 3] 0] [lindex [flow::judge 3.01 min 3] 0]
} -result {0 1}

test sizing_budgets-s2-pole-bad {a mirror ratio of zero fails} -body {
    sizing::mirror_pole 125e-6 0.557e-12 0
} -returnCodes error -match glob -result {*'mirror ratio' = 0 must be above zero}

# CM error: dV = I R / (1 + Gm R)

test sizing_budgets-s2-cm-formula {2 uA into 2 Mohm against 100 uS moves the CM by 19.9 mV} -body {
    set shift [sizing::cm_error 2e-6 100e-6 2e6]
    list [within $shift [expr {2e-6 * 2e6 / (1 + 100e-6 * 2e6)}] 1e-9] [format %.2f [expr {$shift * 1e3}]]
} -result {1 19.90}

test sizing_budgets-s2-cm-limit {2.02 uA over 100 uS fails the 20 mV budget, 1.98 uA passes} -body {
    set past [sizing::cm_error 2.02e-6 100e-6 1e9]
    set inside [sizing::cm_error 1.98e-6 100e-6 1e9]
    list [lindex [flow::judge $past max 0.02] 0] [lindex [flow::judge $inside max 0.02] 0]
} -result {0 1}

test sizing_budgets-s2-cm-sign {an imbalance of either sign moves the CM by the same amount} -body {
    expr {[sizing::cm_error -1.5e-6 100e-6 2e6] == [sizing::cm_error 1.5e-6 100e-6 2e6]}
} -result 1

test sizing_budgets-s2-cm-worst {the worst CM shift is picked in both orders} -body {
    list [flow::worst {ss_cold 0.008 ff_hot 0.011} max] [flow::worst {ff_hot 0.011 ss_cold 0.008} max]
} -result {{ff_hot 0.011} {ff_hot 0.011}}

test sizing_budgets-s2-cm-missing {a missing imbalance fails} -body {
    sizing::cm_error "" 100e-6 2e6
} -returnCodes error -match glob -result {*'imbalance' = '' is not a number}

# Mirror errors and the imbalance at the output

set mirror_ops {
    tail {gm 1.4e-3 vgs 1.190}      tail_ref {gm 1.4e-3 vgs 1.184}
    sink {gm 0.9e-3 vgs 0.711}      sink_ref {gm 0.9e-3 vgs 0.706}
    sink_cmfb {gm 0.9e-3 vgs 0.733} sink_cmfb_ref {gm 0.9e-3 vgs 0.727}
    pload {gm 0.8e-3 vgs 1.210}     pload_ref {gm 0.8e-3 vgs 1.206}
}

test sizing_budgets-imbalance {each copy loses gm times its VGS shortfall, and the output keeps the rest} -body {
    set tail [expr {1.4e-3 * (1.184 - 1.190)}]
    set sink [expr {0.9e-3 * (0.706 - 0.711)}]
    set cmfb [expr {0.9e-3 * (0.727 - 0.733)}]
    set pload [expr {0.8e-3 * (1.206 - 1.210)}]
    list [within [sizing::mirror_error $mirror_ops sink] $sink 1e-9] \
        [within [sizing::imbalance $mirror_ops] [expr {$pload - $sink - $cmfb + $tail / 2}] 1e-9] \
        [format %.2f [expr {[sizing::imbalance $mirror_ops] * 1e6}]]
} -result {1 1 2.50}

# Gain of the folded cascode from operating points, worked out from the formula:
# folding node 1/(40 + 30 + 10 uS) = 12.5 kohm, cascode (gm + gmbs) ro = 1.2 mS x 200 kohm
set gain_ops {
    pair      {gm 1e-3 gds 10e-6 gmbs 0}
    sink      {gm 0.9e-3 gds 40e-6 gmbs 0.2e-3}
    sink_cmfb {gm 0.9e-3 gds 30e-6 gmbs 0.2e-3}
    ncasc     {gm 1e-3 gds 5e-6 gmbs 0.2e-3}
    pload     {gm 0.8e-3 gds 20e-6 gmbs 0.2e-3}
    pcasc     {gm 0.8e-3 gds 1e-6 gmbs 0.2e-3}
}

test sizing_budgets-gain-formula {the half circuit gives 2834, 69.05 dB} -body {
    set fold 12.5e3
    set down [expr {1.2e-3 * 200e3 * $fold + 200e3 + $fold}]
    set up [expr {1e-3 * 1e6 * 50e3 + 1e6 + 50e3}]
    set rout [expr {$down * $up / ($down + $up)}]
    set share [expr {$fold / ($fold + 200e3 / (1 + 1.2e-3 * 200e3))}]
    set half [sizing::half_gain $gain_ops]
    list [within [dict get $half gain] [expr {1e-3 * $share * $rout}] 1e-9] \
        [format %.0f [dict get $half gain]] [format %.2f [flow::db [dict get $half gain]]]
} -result {1 2834 69.05}

test sizing_budgets-gain-sinks {doubling the sinks' gds costs about 5 dB, not a fudge-sized step} -body {
    set worse $gain_ops
    dict set worse sink gds 80e-6
    dict set worse sink_cmfb gds 60e-6
    set drop [expr {[flow::db [dict get [sizing::half_gain $gain_ops] gain]] - [flow::db [dict get [sizing::half_gain $worse] gain]]}]
    expr {$drop > 4.5 && $drop < 6}
} -result 1

test sizing_budgets-gain-missing {operating points without the PMOS load fail} -body {
    sizing::half_gain [dict remove $gain_ops pload]
} -returnCodes error -result {sizing: the operating points lack pload gm}

test sizing_budgets-gain-zero-gds {a gds of zero fails rather than giving an endless gain} -body {
    set bad $gain_ops
    dict set bad ncasc gds 0
    sizing::half_gain $bad
} -returnCodes error -match glob -result {*'ncasc gds' = 0 must be above zero}

# AC run against the model: 3 dB apart at the most

test sizing_budgets-gain-compare {2.9 dB apart passes, 3.1 dB fails, in both senses} -body {
    set up [expr {pow(10, 2.9 / 20)}]
    set past [expr {pow(10, 3.1 / 20)}]
    list [lindex [check::gain_difference 1000 [expr {1000 * $up}]] 1] \
        [lindex [check::gain_difference [expr {1000 * $up}] 1000] 1] \
        [lindex [check::gain_difference 1000 [expr {1000 * $past}]] 1] \
        [lindex [check::gain_difference [expr {1000 * $past}] 1000] 1]
} -result {0 0 1 1}

test sizing_budgets-gain-compare-factor {a factor of 2 either way is a miss of 6 dB with its sign} -body {
    lassign [check::gain_difference 2000 1000] low low_miss
    lassign [check::gain_difference 1000 2000] high high_miss
    list [format %.2f $low] $low_miss [format %.2f $high] $high_miss
} -result {-6.02 1 6.02 1}

test sizing_budgets-gain-compare-bad {a gain that is not a number fails} -body {
    check::gain_difference 1000 nan
} -returnCodes error -result {sizing check: simulated gain 'nan' must be a number above zero}

# Swing with the bias margin: a sink VDSAT of 0.165 V plus 80 mV under a cascode VDSAT
# of 0.133 V, and the same on the PMOS side

test sizing_budgets-swing {the lowest output and the room for the highest add the margin to both VDSATs} -body {
    set core {nodes {fold 0.245 load 1.555} ops {ncasc {vdsat 0.133} pcasc {vdsat 0.141}}}
    lassign [sizing::swing $core 1.8] low high
    list [format %.3f $low] [format %.3f $high]
} -result {0.378 0.386}

test sizing_budgets-swing-limit {a lowest output of 0.401 V fails, 0.399 V passes} -body {
    list [lindex [flow::judge 0.401 max 0.4] 0] [lindex [flow::judge 0.399 max 0.4] 0]
} -result {0 1}

test sizing_budgets-swing-missing {a core without its folding node fails} -body {
    sizing::swing {nodes {load 1.555} ops {ncasc {vdsat 0.133} pcasc {vdsat 0.141}}} 1.8
} -returnCodes error -result {sizing: the core operating point lacks nodes fold}

# phi1 offset-storage loop (design review, S1)

test sizing_budgets-s1-beta {0.5 pF of Cff against 1.42 pF on the summing node gives beta 0.26} -body {
    set loop [sizing::phi1_loop 949e-6 0.5e-12 1.42e-12 0.2e-12 99e-6 1e9]
    list [format %.3f [dict get $loop beta]] [format %.3f [expr {[dict get $loop load] * 1e12}]]
} -result {0.260 0.570}

test sizing_budgets-s1-closed-form {with a very weak follower the loop is beta gm/C with the folding pole} -body {
    set loop [sizing::phi1_loop 949e-6 0.5e-12 1.42e-12 0.2e-12 1e-15 600e6]
    set beta [expr {0.5 / 1.92}]
    set unity [expr {$beta * 949e-6 / (2 * $pi * (0.2e-12 + 0.5e-12 * (1 - $beta)))}]
    set expected [two_pole_crossover $unity 600e6]
    list [within [dict get $loop crossover] $expected 1e-5] \
        [within [dict get $loop pm] [expr {90 - atan($expected / 600e6) * 180 / $pi}] 1e-5]
} -result {1 1}

# an OTA crossing near 600 MHz into 0.2 pF alone has a gm of about 754 uS
test sizing_budgets-s1-review {the review's follower and a 1 GHz folding pole give about 66 MHz and 68 deg} -body {
    set loop [sizing::phi1_loop 754e-6 0.5e-12 1.42e-12 0.2e-12 99e-6 1e9]
    list [expr {abs([dict get $loop crossover] / 1e6 - 66) < 8}] [expr {abs([dict get $loop pm] - 68) < 3}]
} -result {1 1}

test sizing_budgets-s1-limit {59.9 deg fails the phi1 budget, 60.1 deg passes} -body {
    list [lindex [flow::judge 59.9 min 60] 0] [lindex [flow::judge 60.1 min 60] 0]
} -result {0 1}

test sizing_budgets-s1-bad {a missing follower gm fails} -body {
    sizing::phi1_loop 949e-6 0.5e-12 1.42e-12 0.2e-12 "" 1e9
} -returnCodes error -match glob -result {*'gm_follower' = '' is not a number}

# Input pair with the output wiring in the phi2 load; device_at is replaced by a
# made-up gm that saturates, so the steps run without ngspice

test sizing_budgets-pair-wiring {the phi2 load carries the 0.2 pF of output wiring} -setup {
    rename sizing::device_at sizing::device_at_saved
    proc sizing::device_at {device l corner id width} {
        dict create gm [expr {1.2e-3 * $width / ($width + 40.0)}]
    }
} -body {
    set best [sizing::size_pair 1e-12]
    set cin [sizing::gate_cap [expr {[dict get $best fingers] * 5.0}] 0.5]
    set c1 [expr {0.5546e-12 * 1.135}]
    set beta [expr {$c1 / (2 * $c1 + $cin + 0.065e-12)}]
    within [dict get $best load_max] [expr {1.135e-12 + $c1 * (1 - $beta) + 0.065e-12 + 0.2e-12}] 1e-9
} -cleanup {
    rename sizing::device_at {}
    rename sizing::device_at_saved sizing::device_at
} -result 1

test sizing_budgets-pair-best {when 10 % over the need can't be reached, the step with the least tau is kept} -setup {
    rename sizing::device_at sizing::device_at_saved
    proc sizing::device_at {device l corner id width} {
        dict create gm [expr {1.2e-3 * $width / ($width + 40.0)}]
    }
} -body {
    set taus {}
    set best [sizing::size_pair 1e-12]
    foreach fingers {8 16 24 32} {
        set width [expr {$fingers * 5.0}]
        set cin [sizing::gate_cap $width 0.5]
        set c1 [expr {0.5546e-12 * 1.135}]
        set beta [expr {$c1 / (2 * $c1 + $cin + 0.065e-12)}]
        set load [expr {1.135e-12 + $c1 * (1 - $beta) + 0.065e-12 + 0.2e-12}]
        dict set taus $fingers [expr {$load / ($beta * 1.2e-3 * $width / ($width + 40.0))}]
    }
    list [dict get $best fingers] [lindex [flow::worst $taus min] 0] \
        [expr {[dict get $best gm] < 1.1 * [dict get $best required]}]
} -cleanup {
    rename sizing::device_at {}
    rename sizing::device_at_saved sizing::device_at
} -result {24 24 1}

test sizing_budgets-pair-margin {a pair that clears 10 % over the need stops growing there} -setup {
    rename sizing::device_at sizing::device_at_saved
    proc sizing::device_at {device l corner id width} {
        dict create gm [expr {30e-6 * $width}]
    }
} -body {
    set best [sizing::size_pair 1e-12]
    list [dict get $best fingers] [expr {[dict get $best gm] >= 1.1 * [dict get $best required]}]
} -cleanup {
    rename sizing::device_at {}
    rename sizing::device_at_saved sizing::device_at
} -result {8 1}

cleanupTests
