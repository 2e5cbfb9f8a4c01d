package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build sizing bias_tests]
file mkdir $work
source [file join $root sizing sizing.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

proc held {name device l w id vds vsb} {
    dict create name $name device $device l $l w $w id $id mode hold vds $vds vsb $vsb
}

# Reader of the operating point runs

test sizing_bias-parse-good {bias lines written for the test parse by name} -body {
    set points [devices::parse_bias [read_text [file join $cases sizing_bias_good.txt]] {sink sink_ref}]
    list [dict keys $points] [dict get $points sink gds] [dict get $points sink_ref vgs] [dict get $points sink vds]
} -result {{sink sink_ref} 4.1602e-5 0.705862 0.202259}

test sizing_bias-parse-garbled {a bias line cut short fails and is quoted} -body {
    devices::parse_bias [read_text [file join $cases sizing_bias_garbled.txt]] {sink sink_ref}
} -returnCodes error -match glob -result {devices: bias line 'bias sink_ref 8E-05 * 0.148129' does not parse}

test sizing_bias-parse-nan {a nan value fails} -body {
    devices::parse_bias [read_text [file join $cases sizing_bias_nan.txt]] {sink sink_ref}
} -returnCodes error -result {devices: sink gm 'nan' is not a finite number}

test sizing_bias-parse-count {an end count that disagrees fails} -body {
    devices::parse_bias [read_text [file join $cases sizing_bias_count.txt]] {sink sink_ref}
} -returnCodes error -result {devices: end says 3 devices but 2 were asked for}

test sizing_bias-parse-missing {a device that was asked for and not printed fails} -body {
    devices::parse_bias [read_text [file join $cases sizing_bias_good.txt]] {sink sink_ref ncasc}
} -returnCodes error -result {devices: no bias line for ncasc}

test sizing_bias-parse-stranger {a line for a device that was not asked for fails} -body {
    devices::parse_bias [read_text [file join $cases sizing_bias_good.txt]] {sink}
} -returnCodes error -result {devices: bias line for 'sink_ref', which was not asked for}

test sizing_bias-parse-no-end {output cut before the end line fails} -body {
    set text [read_text [file join $cases sizing_bias_good.txt]]
    devices::parse_bias [string range $text 0 [string first "end 2" $text]-1] {sink sink_ref}
} -returnCodes error -result {devices: the operating point run has no end line}

# Deck

test sizing_bias-deck-nfet {a held nfet sits on its source level with its gate on the sweep} -body {
    set lines [split [devices::bias_deck tt [list [held ncasc nfet 1 30 85e-6 0.7 0.2]]] \n]
    list [expr {"Vs_ncasc s_ncasc 0 dc 0.2" in $lines}] [expr {"Vd_ncasc d_ncasc s_ncasc dc 0.7" in $lines}] \
        [expr {"x_ncasc d_ncasc g_ncasc s_ncasc 0 sky130_fd_pr__nfet_01v8 w=30 l=1" in $lines}] \
        [expr {"E_ncasc x_ncasc s_ncasc vsweep 0 1" in $lines}] [expr {"Vg_ncasc g_ncasc x_ncasc dc 0" in $lines}] \
        [expr {"meas dc vg_ncasc find v(vsweep) when i(Vd_ncasc)=-8.5e-05" in $lines}] \
        [expr {"alter Vg_ncasc dc = \$&vg_ncasc" in $lines}] [expr {"set num_threads=1" in $lines}]
} -result {1 1 1 1 1 1 1 1}

test sizing_bias-deck-pfet {a held pfet hangs from the supply with its body there} -body {
    set entry [held pcasc pfet 2 150 85e-6 0.7 0.2]
    set lines [split [devices::bias_deck ss_cold [list $entry]] \n]
    list [expr {"Vs_pcasc vdd s_pcasc dc 0.2" in $lines}] [expr {"Vd_pcasc s_pcasc d_pcasc dc 0.7" in $lines}] \
        [expr {"E_pcasc s_pcasc x_pcasc vsweep 0 1" in $lines}] \
        [expr {"x_pcasc d_pcasc g_pcasc s_pcasc vdd sky130_fd_pr__pfet_01v8 w=150 l=2" in $lines}] \
        [expr {"meas dc vg_pcasc find v(vsweep) when i(Vd_pcasc)=-8.5e-05" in $lines}] [expr {".temp -40" in $lines}]
} -result {1 1 1 1 1 1}

test sizing_bias-deck-diode {a diode takes its current with gate on drain} -body {
    set lines [split [devices::bias_deck tt [list {name tail_ref device pfet l 1 w 125 id 140e-6 mode diode}]] \n]
    list [expr {"I_tail_ref d_tail_ref 0 dc 0.00014" in $lines}] \
        [expr {"x_tail_ref d_tail_ref d_tail_ref vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1" in $lines}]
} -result {1 1}

test sizing_bias-deck-mode {an unknown mode fails} -body {
    devices::bias_deck tt [list {name a device nfet l 1 w 10 id 1e-5 mode float}]
} -returnCodes error -result {devices: bias mode 'float' of a must be hold or diode}

test sizing_bias-deck-no-vds {a held device without vds fails} -body {
    devices::bias_deck tt [list {name a device nfet l 1 w 10 id 1e-5 mode hold vsb 0}]
} -returnCodes error -result {devices: held device a has no vds}

test sizing_bias-deck-negative {a negative VSB fails} -body {
    devices::bias_deck tt [list [held a nfet 1 10 1e-5 0.5 -0.1]]
} -returnCodes error -result {devices: a vsb -0.1 is below zero}

test sizing_bias-deck-supply {VDS and VSB beyond the supply fail} -body {
    devices::bias_deck tt [list [held a nfet 1 10 1e-5 1.5 0.4]]
} -returnCodes error -result {devices: a needs VDS + VSB within the supply}

test sizing_bias-deck-twice {the same name twice fails} -body {
    devices::bias_deck tt [list [held a nfet 1 10 1e-5 0.5 0] [held a nfet 2 10 1e-5 0.5 0]]
} -returnCodes error -result {devices: bias name 'a' is not a plain, unique word}

test sizing_bias-deck-current {a current of zero fails} -body {
    devices::bias_deck tt [list [held a nfet 1 10 0 0.5 0]]
} -returnCodes error -result {devices: a needs a width and current above zero}

test sizing_bias-run-no-ngspice {an empty PATH fails with ngspice not found} -setup {
    set saved $::env(PATH)
    set empty [file join $work empty_path]
    file mkdir $empty
    set ::env(PATH) $empty
} -body {
    devices::bias tt [list [held a nfet 1 10 1e-5 0.5 0]] [file join $work no_ngspice]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -result {devices: ngspice not found in PATH}

# Real runs

test sizing_bias-real-sweep {a held nfet at 0.9 V gives the sweep's VGS, gm and gds} -body {
    set point [devices::at_gmid [devices::cache nfet 0.5 tt] 10]
    set id [expr {10 * [dict get $point id_per_um]}]
    set op [dict get [devices::bias tt [list [held check nfet 0.5 10 $id 0.9 0]] [file join $work sweep]] check]
    list [expr {abs([dict get $op vgs] - [dict get $point vgs]) < 2e-3}] \
        [within [dict get $op gm] [expr {10 * [dict get $point gm_per_um]}] 0.02] \
        [within [dict get $op gds] [expr {10 * [dict get $point gds_per_um]}] 0.05]
} -result {1 1 1}

# the sink of the design near its own VDS against the 0.9 V of the sweeps
test sizing_bias-real-sink-gds {the 50/2 sink at 80 uA has over 4 times the gds at 0.2 V that it has at 0.9 V} -body {
    set ops [devices::bias tt [list [held low nfet 2 50 80e-6 0.2 0] [held high nfet 2 50 80e-6 0.9 0]] \
        [file join $work sink_gds]]
    expr {[dict get $ops low gds] / [dict get $ops high gds]}
} -match glob -result {[4-9].*}

test sizing_bias-real-body {an nfet cascode 0.2 V above its body needs 30 to 90 mV more VGS} -body {
    set ops [devices::bias tt [list [held lifted nfet 1 30 85e-6 0.7 0.2] [held grounded nfet 1 30 85e-6 0.7 0]] \
        [file join $work body]]
    set rise [expr {[dict get $ops lifted vgs] - [dict get $ops grounded vgs]}]
    list [expr {$rise > 0.03 && $rise < 0.09}] [expr {[dict get $ops lifted gmbs] > 0.1 * [dict get $ops lifted gm]}]
} -result {1 1}

test sizing_bias-real-pfet {a held pfet cascode carries its current at its VSD} -body {
    set op [dict get [devices::bias ff_hot [list [held pcasc pfet 2 150 85e-6 0.7 0.2]] [file join $work pfet]] pcasc]
    list [within [dict get $op id] 85e-6 1e-3] [expr {abs([dict get $op vds] - 0.7) < 2e-3}] \
        [expr {[dict get $op vgs] > 0.8 && [dict get $op vgs] < 1.5}]
} -result {1 1 1}

# The committed sizes at tt: the model's gain against an AC run of the core, and its
# imbalance and folding node against the operating point of the same netlist
proc committed_design {} {
    global root
    source [file join $root sizing ota_sizes.tcl]
    set design {}
    dict for {name size} $ota_sizes {
        dict with size {}
        dict set design sizes $name [dict create device $device l $l id $id fingers $fingers finger $finger width $w]
        dict set design points tt $name [sizing::device_at $device $l tt $id $w]
    }
    return $design
}

test sizing_bias-real-gain {the model's gain lies within 3 dB of the AC run, and a factor of 2 would not} -body {
    set design [committed_design]
    set core [sizing::core_bias $design tt [file join $work core]]
    dict set design core tt $core
    set predicted [dict get [sizing::half_gain [dict get $core ops]] gain]
    set simulated [dict get [check::run $design tt [file join $work core] ac] core gain]
    list [lindex [check::gain_difference $predicted $simulated] 1] \
        [lindex [check::gain_difference [expr {2 * $predicted}] $simulated] 1] \
        [lindex [check::gain_difference [expr {$predicted / 2}] $simulated] 1]
} -result {0 1 1}

test sizing_bias-real-imbalance {the model's imbalance and folding node match the op run within 10 %} -body {
    set design [committed_design]
    set core [sizing::core_bias $design tt [file join $work core]]
    dict set design core tt $core
    set values [check::run $design tt [file join $work core]]
    list [within [sizing::imbalance [dict get $core ops]] [dict get $values core imbalance] 0.1] \
        [within [dict get $core nodes fold] [dict get $values core fold] 0.1]
} -result {1 1}

test sizing_bias-netlist-no-gates {the check netlist refuses a design without cascode gate levels} -body {
    check::netlist [committed_design] tt
} -returnCodes error -result {sizing check: no cascode gate levels at tt}

cleanupTests
