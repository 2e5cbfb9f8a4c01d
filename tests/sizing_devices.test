package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build sizing]
file mkdir $work
source [file join $root sizing devices.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

proc fields_match {got expected} {
    dict for {key value} $expected {
        if {![within [dict get $got $key] $value 1e-9]} {return "$key [dict get $got $key], not $value"}
    }
    return ok
}

# Parser

test sizing_devices-parse-good {a sweep output written for the test parses to per-um values} -body {
    set table [devices::parse [read_text [file join $cases sizing_sweep_good.txt]]]
    set points [dict get $table points]
    list [dict get $table device] [dict get $table l] [dict get $table corner] [llength $points] \
        [fields_match [lindex $points 0] {vgs 0.7 id 5e-6 gm 6e-5 gds 4e-7 vdsat 0.12 vth 0.62}] \
        [fields_match [lindex $points 3] {vgs 0.73 id 6.7e-6 gm 7.1e-5 gds 5.5e-7 vdsat 0.135 vth 0.6215}]
} -result {nfet 0.5 tt 4 ok ok}

test sizing_devices-parse-garbled {a cut-off point line fails and is quoted} -body {
    devices::parse [read_text [file join $cases sizing_sweep_garbled.txt]]
} -returnCodes error -result {devices: line 'point 0.72 6.1E-05 0.00068' in the nfet 0.5 tt sweep does not parse}

test sizing_devices-parse-count {an end count that disagrees with the points fails} -body {
    devices::parse [read_text [file join $cases sizing_sweep_count.txt]]
} -returnCodes error -result {devices: end says 5 points but 4 were read}

test sizing_devices-parse-nan {a nan value fails} -body {
    devices::parse [read_text [file join $cases sizing_sweep_nan.txt]]
} -returnCodes error -match glob -result {devices: gm 'nan' in line * is not a finite number}

test sizing_devices-parse-inf {an inf value fails} -body {
    set text [string map {0.00068 -inf} [read_text [file join $cases sizing_sweep_good.txt]]]
    devices::parse $text
} -returnCodes error -match glob -result {devices: gm '-inf' in line * is not a finite number}

test sizing_devices-parse-empty {empty output fails} -body {
    devices::parse ""
} -returnCodes error -result {devices: the ngspice output is empty}

test sizing_devices-parse-no-point {a sweep without points fails} -body {
    devices::parse "sweep pfet 1 ss_cold\nend 0\n"
} -returnCodes error -result {devices: the pfet 1 ss_cold sweep holds no point}

test sizing_devices-parse-no-end {output cut before the end line fails} -body {
    set text [read_text [file join $cases sizing_sweep_good.txt]]
    devices::parse [string range $text 0 [string first "end 4" $text]-1]
} -returnCodes error -result {devices: the nfet 0.5 tt sweep has no end line}

# Interpolation on made-up tables, per um; gm/ID is 18 (leakage bend), 20, 15, 10, 5
set bent {points {
    {vgs 0.4 id 1e-7 gm 1.8e-6 gds 1e-9 vdsat 0.05 vth 0.6}
    {vgs 0.5 id 1e-6 gm 2e-5 gds 1e-8 vdsat 0.06 vth 0.6}
    {vgs 0.6 id 2e-6 gm 3e-5 gds 2e-8 vdsat 0.08 vth 0.6}
    {vgs 0.7 id 4e-6 gm 4e-5 gds 4e-8 vdsat 0.12 vth 0.6}
    {vgs 0.8 id 8e-6 gm 4e-5 gds 8e-8 vdsat 0.2 vth 0.6}
}}
set plain {points {
    {vgs 0.6 id 1e-6 gm 1.6e-5 gds 2e-8 vdsat 0.07 vth 0.5}
    {vgs 0.7 id 3e-6 gm 3e-5 gds 3e-8 vdsat 0.15 vth 0.5}
    {vgs 0.8 id 6e-6 gm 3.6e-5 gds 6e-8 vdsat 0.25 vth 0.5}
}}

test sizing_devices-gmid-between {gm/ID 12.5 lies halfway between the 15 and 10 points} -body {
    fields_match [devices::at_gmid $bent 12.5] {
        gmid 12.5 vgs 0.65 id_per_um 3e-6 gm_per_um 3.5e-5 vdsat 0.1 vth 0.6
        gds_per_um 3e-8 intrinsic_gain 1166.6666666666667
    }
} -result ok

test sizing_devices-gmid-bend {the lookup runs up to the gm/ID peak, past the leakage bend} -body {
    within [dict get [devices::at_gmid $bent 19] vgs] 0.52 1e-9
} -result 1

# gm/ID of 20, 17, 18, 10, 5, like the pfet hump near threshold
set hump {points {
    {vgs 0.9 id 1e-7 gm 2e-6 gds 1e-9 vdsat 0.05 vth 1.0}
    {vgs 1.0 id 1e-6 gm 1.7e-5 gds 1e-8 vdsat 0.06 vth 1.0}
    {vgs 1.1 id 2e-6 gm 3.6e-5 gds 2e-8 vdsat 0.08 vth 1.0}
    {vgs 1.2 id 4e-6 gm 4e-5 gds 4e-8 vdsat 0.12 vth 1.0}
    {vgs 1.3 id 8e-6 gm 4e-5 gds 8e-8 vdsat 0.2 vth 1.0}
}}

test sizing_devices-gmid-hump {below the hump the lookup interpolates as usual} -body {
    within [dict get [devices::at_gmid $hump 14] vgs] 1.15 1e-9
} -result 1

test sizing_devices-gmid-over-hump {gm/ID beyond the hump fails instead of landing on either side} -body {
    devices::at_gmid $hump 19
} -returnCodes error -result {devices: gm/ID 19 lies outside the table's range 5 to 18}

test sizing_devices-gmid-ends {the table's own end points are inside the range} -body {
    list [within [dict get [devices::at_gmid $bent 20] vgs] 0.5 1e-9] \
        [within [dict get [devices::at_gmid $bent 5] vgs] 0.8 1e-9]
} -result {1 1}

test sizing_devices-gmid-above {gm/ID just above the peak fails, naming the value} -body {
    devices::at_gmid $bent 20.001
} -returnCodes error -result {devices: gm/ID 20.001 lies outside the table's range 5 to 20}

test sizing_devices-gmid-below {gm/ID just below the last point fails, naming the value} -body {
    devices::at_gmid $bent 4.999
} -returnCodes error -result {devices: gm/ID 4.999 lies outside the table's range 5 to 20}

test sizing_devices-gmid-nan {a nan target fails} -body {
    devices::at_gmid $bent nan
} -returnCodes error -result {devices: gm/ID 'nan' is not a finite number}

test sizing_devices-gmid-order {two tables in both orders give their own answers} -body {
    set first [list [dict get [devices::at_gmid $bent 12] vgs] [dict get [devices::at_gmid $plain 12] vgs]]
    set second [list [dict get [devices::at_gmid $plain 12] vgs] [dict get [devices::at_gmid $bent 12] vgs]]
    list [within [lindex $first 0] 0.66 1e-9] [within [lindex $first 1] 0.6666666666666666 1e-9] \
        [expr {$first eq [lreverse $second]}]
} -result {1 1 1}

test sizing_devices-at-vgs {a lookup at VGS interpolates every field} -body {
    fields_match [devices::at_vgs $plain 0.75] {
        vgs 0.75 id_per_um 4.5e-6 gm_per_um 3.3e-5 vdsat 0.2 vth 0.5 gds_per_um 4.5e-8
        gmid 7.333333333333333 intrinsic_gain 733.3333333333334
    }
} -result ok

test sizing_devices-at-vov {a lookup at VGS - VTH lands on the same point as at VGS} -body {
    list [fields_match [devices::at_vov $plain 0.25] [devices::at_vgs $plain 0.75]] \
        [dict get [devices::at_vov $plain 0.25] vov]
} -result {ok 0.25}

test sizing_devices-at-vgs-outside {VGS beyond the sweep fails} -body {
    devices::at_vgs $plain 0.85
} -returnCodes error -result {devices: VGS 0.85 lies outside the table's range 0.6 to 0.8}

# Deck

test sizing_devices-deck-nfet {the nfet deck holds the kit, corner, options and probes} -body {
    set deck [devices::deck nfet 0.5 ss_hot]
    set lines [split $deck \n]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    list [string index [lindex $lines 0] 0] \
        [expr {".lib $library ss" in $lines}] \
        [expr {".temp 125" in $lines}] \
        [string match {*.options rshunt=1e12*} $deck] \
        [expr {"set num_threads=1" in $lines}] \
        [expr {"dc Vsweep 0.2 1.8 0.01" in $lines}] \
        [expr {"xm d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5" in $lines}] \
        [string match {*@m.xm.msky130_fd_pr__nfet_01v8\[vdsat\]*} $deck]
} -result {* 1 1 1 1 1 1 1}

test sizing_devices-deck-pfet {the pfet sits at the supply with gate and drain below it} -body {
    set lines [split [devices::deck pfet 2 ff_cold] \n]
    list [expr {"Vdd s 0 dc 1.8" in $lines}] [expr {"Vsweep s g dc 0.9" in $lines}] \
        [expr {"Vsd s d dc 0.9" in $lines}] [expr {"xm d g s s sky130_fd_pr__pfet_01v8 w=10 l=2" in $lines}] \
        [expr {".temp -40" in $lines}] [expr {"let s_vgs = 1.8 - v(g)" in $lines}]
} -result {1 1 1 1 1 1}

# The probes reach into the subckt, so the inner instance name is read from the kit itself
test sizing_devices-deck-instance {the kit's subckts hold the instances the deck probes} -body {
    set models [read_text [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]]
    lmap device {nfet pfet} {
        set kit_model sky130_fd_pr__${device}_01v8
        regexp -line "^\\.subckt +$kit_model +d g s b\[^\\n\]*\\n(?:\[^\\n\]*\\n){0,12}?M$kit_model +d g s b " $models
    }
} -result {1 1}

test sizing_devices-deck-corners {every corner has its process and temperature} -body {
    set devices::corners
} -match glob -result {*tt*{tt 27}*ss_cold*{ss -40}*ss_hot*{ss 125}*ff_hot*{ff 125}*tt_cold*{tt -40}*tt_hot*{tt 125}*ff_cold*{ff -40}*}

test sizing_devices-deck-no-pdk {an unset PDK_ROOT fails by name} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    devices::deck nfet 0.5 tt
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

test sizing_devices-deck-corner-unknown {an unknown corner fails} -body {
    devices::deck nfet 0.5 fs
} -returnCodes error -match glob -result {devices: corner 'fs' is not one of tt ss_cold*}

# Runs against stand-ins for ngspice

test sizing_devices-run-no-ngspice {an empty PATH fails with ngspice not found} -setup {
    set saved $::env(PATH)
    set empty [file join $work empty_path]
    file mkdir $empty
    set ::env(PATH) $empty
} -body {
    devices::run nfet 0.5 tt [file join $work no_ngspice]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -result {devices: ngspice not found in PATH}

test sizing_devices-run-exit {a non-zero exit fails even after a complete sweep} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $cases sizing_ngspice_exit]
} -body {
    devices::run nfet 0.5 tt [file join $work exit_code]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {devices: ngspice exited with 3 on nfet 0.5 tt*}

test sizing_devices-run-error-line {an error line fails a clean exit} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $cases sizing_ngspice_error]
} -body {
    devices::run nfet 0.5 tt [file join $work error_line]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {devices: ngspice reported an error on nfet 0.5 tt: *Error: no such vector s_vdsat*}

test sizing_devices-run-no-kit {a kit that is not there fails the run} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $work no_pdk]
} -body {
    devices::run nfet 0.5 tt [file join $work no_kit]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {devices: ngspice exited with 1 on nfet 0.5 tt: *Could not find library file*}

# Real runs

# A single op point at the given VGS, written apart from devices::deck
proc op_check {vgs} {
    global work
    set folder [file join $work op_check]
    file mkdir $folder
    set model sky130_fd_pr__nfet_01v8
    set deck "* op check of $model 10/0.5 at tt, VGS $vgs V, VDS 0.9 V\n"
    append deck ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    append deck ".temp 27\n.options rshunt=1e12\n"
    append deck "Vg g 0 dc $vgs\nVd d 0 dc 0.9\n"
    append deck "xcheck d g 0 0 $model w=10 l=0.5\n"
    append deck ".control\nset num_threads=1\nop\n"
    append deck "let check_id = -i(Vd)\nlet check_gm = @m.xcheck.m$model\[gm\]\n"
    append deck "echo \"check_id = \$&check_id\"\necho \"check_gm = \$&check_gm\"\n.endc\n.end\n"
    set path [file join $folder op.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel

    set output [exec ngspice -b $path 2>@1]
    if {![regexp -line {^check_id = (\S+)$} $output -> id] ||
        ![regexp -line {^check_gm = (\S+)$} $output -> gm]} {
        error "the op check printed no ID or gm:\n$output"
    }
    return [list $id $gm]
}

test sizing_devices-real-sweep {the nfet sweep covers 0.2 to 1.8 V in 161 points} -body {
    set points [dict get [devices::cache nfet 0.5 tt] points]
    list [llength $points] [dict get [lindex $points 0] vgs] [dict get [lindex $points end] vgs]
} -result {161 0.2 1.8}

# Square law with mu_n Cox near 270 uA/V^2 gives about 11 uA/um at L 0.5 and VGS - VTH 0.2 V.
# The band allows a factor of three for velocity saturation and moderate inversion.
test sizing_devices-real-gmid {nfet 10/0.5 at gm/ID 10 has a sensible current density} -body {
    set point [devices::at_gmid [devices::cache nfet 0.5 tt] 10]
    set density [dict get $point id_per_um]
    expr {$density > 3.5e-6 && $density < 35e-6}
} -result 1

test sizing_devices-real-op {an op point at the looked-up VGS gives the same ID and gm within 2 %} -body {
    set point [devices::at_gmid [devices::cache nfet 0.5 tt] 10]
    lassign [op_check [dict get $point vgs]] id gm
    list [within [expr {10 * [dict get $point id_per_um]}] $id 0.02] \
        [within [expr {10 * [dict get $point gm_per_um]}] $gm 0.02]
} -result {1 1}

test sizing_devices-real-vdsat {vdsat is positive and below VGS - VTH + 0.1 V} -body {
    set point [devices::at_gmid [devices::cache nfet 0.5 tt] 10]
    set vdsat [dict get $point vdsat]
    expr {$vdsat > 0 && $vdsat < [dict get $point vgs] - [dict get $point vth] + 0.1}
} -result 1

test sizing_devices-real-corner {pfet 0.5 has a larger |VTH| at ss_cold than at tt} -body {
    set cold [dict get [devices::at_vgs [devices::cache pfet 0.5 ss_cold] 0.9] vth]
    set typical [dict get [devices::at_vgs [devices::cache pfet 0.5 tt] 0.9] vth]
    expr {$cold > $typical + 0.05}
} -result 1

test sizing_devices-cache {a cached sweep is served without ngspice} -setup {
    devices::cache nfet 0.5 tt
    set saved $::env(PATH)
    set ::env(PATH) [file join $work empty_path]
} -body {
    llength [dict get [devices::cache nfet 0.5 tt] points]
} -cleanup {
    set ::env(PATH) $saved
} -result 161

cleanupTests
