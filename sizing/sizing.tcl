#!/usr/bin/env tclsh
# OTA sizing for the x2 stage: the thesis' worked example, then the own design from gm/ID data
#
# Usage: tclsh sizing/sizing.tcl [-cl FARAD] [-out FILE] [-nocheck]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here flow.tcl]
source [file join $here devices.tcl]
source [file join $here check.tcl]

namespace eval sizing {
    # stage and budgets, from the plan
    variable stage {
        vdd 1.8
        cl 1e-12
        c1 0.5546e-12
        cwire 0.065e-12
        phi2 47e-9
        tau_max 5.7e-9
        settling_max 0.0015
        gain_error_max 0.0025
        gain_min_db 63
        tail 140e-6
        branch_share 0.6
        branch 85e-6
        cmfb_sink 75e-6
        cmfb_range 2
        cmfb 20e-6
        followers 10e-6
        bias 20e-6
        vin_cm 0.2
        swing_low 0.4
        swing_high 1.4
        headroom_min 0.05
        supply_max 400e-6
        fault_supply_min 430e-6
    }

    # MiM scale of the cap corners, from the caparray bench (629.6 and 485.2 fF against 554.6 fF)
    variable cap_scale {nom 1.0 high 1.135 low 0.875}

    # gate capacitance: oxide 4.15 nm, overlap about 0.25 fF/um
    variable cox 8.3e-3
    variable cov 0.25e-9

    # device corners where each budget is decided
    variable corners {tt ss_cold ss_hot ff_hot}
}

proc sizing::worked_example {} {
    set ro [flow::output_resistance 1e6 50e-12]
    set gm [flow::transconductance 100 $ro]
    set id [flow::drain_current $gm 0.15]
    return [dict create ro $ro gm $gm id $id]
}

# operating point of one device (width in um) at a current, from its sweep at one corner
proc sizing::device_at {device l corner id width} {
    set table [devices::cache $device $l $corner]
    set point [devices::lookup [devices::points_of $table] id [expr {$id / $width}] "current density"]
    set result [dict create id $id width $width]
    foreach key {vgs vdsat vth} {dict set result $key [dict get $point $key]}
    foreach key {gm gds} {dict set result $key [expr {[dict get $point $key] * $width}]}
    dict set result gmid [expr {[dict get $result gm] / $id}]
    dict set result ro [expr {1.0 / [dict get $result gds]}]
    return $result
}

# width that gives a target gm/ID at a current, rounded up to whole fingers
proc sizing::width_for {device l corner id gmid finger} {
    set point [devices::at_gmid [devices::cache $device $l $corner] $gmid]
    set fingers [expr {max(int(ceil($id / [dict get $point id_per_um] / $finger - 1e-9)), 1)}]
    return [list $fingers [expr {$fingers * $finger}]]
}

# the design: devices, widths, and figures at every corner of interest
proc sizing::design {cl} {
    variable stage
    variable cap_scale
    variable cox
    variable cov
    variable corners
    dict with stage {}
    set cl [flow::value CL $cl]

    # input pair: 8 fingers of 5 um a side at the least, more when settling asks
    set pair_l 0.5
    set pair_id [expr {$tail / 2}]
    set fingers 8
    for {set round 0} {$round < 8} {incr round} {
        set width [expr {$fingers * 5.0}]
        set cin [expr {2.0 / 3 * $cox * $width * 1e-6 * $pair_l * 1e-6 + $cov * $width * 1e-6}]
        set required 0
        dict for {name scale} $cap_scale {
            set beta_here [flow::beta [expr {$c1 * $scale}] [expr {$c1 * $scale}] $cin $cwire]
            set load [flow::phi2_load [expr {$cl * $scale}] [expr {$c1 * $scale}] $beta_here $cwire]
            set need [flow::gm_for_tau $load $beta_here $tau_max]
            if {$need > $required} {
                set required $need
                set beta $beta_here
                set load_max $load
            }
        }
        set pair [device_at pfet $pair_l ss_hot $pair_id $width]
        # keep 10% over the need, for wiring and the switch in the loop
        if {[dict get $pair gm] >= 1.1 * $required} break
        incr fingers 8
    }
    set beta_nom [flow::beta $c1 $c1 $cin $cwire]

    # current devices: gm/ID targets keep VDSAT near 0.1 to 0.15 V
    set plan [dict create \
        pair      [list pfet $pair_l $pair_id 5.0 {} $fingers] \
        tail      [list pfet 1 $tail 5.0 10] \
        tail_casc [list pfet 0.5 $tail 5.0 12] \
        sink      [list nfet 2 [expr {$branch + $pair_id - $cmfb_sink}] 5.0 12] \
        sink_cmfb [list nfet 2 $cmfb_sink 5.0 12] \
        ncasc     [list nfet 1 $branch 5.0 12] \
        pload     [list pfet 2 $branch 5.0 10] \
        pcasc     [list pfet 2 $branch 5.0 10]]
    set sizes {}
    dict for {name entry} $plan {
        lassign $entry device l id finger gmid count
        if {$name eq "pair"} {
            set width [expr {$count * $finger}]
        } else {
            lassign [width_for $device $l tt $id $gmid $finger] count width
        }
        dict set sizes $name [dict create device $device l $l id $id fingers $count finger $finger width $width]
    }

    # each device at each corner
    set points {}
    foreach corner $corners {
        dict for {name size} $sizes {
            dict with size {}
            dict set points $corner $name [device_at $device $l $corner $id $width]
        }
    }
    return [dict create sizes $sizes points $points beta $beta beta_nom $beta_nom cin $cin \
                load_max $load_max gm_required $required cl $cl]
}

# budget findings: R3, R4, R5, R9, swing and supply
proc sizing::budgets {design} {
    variable stage
    variable corners
    dict with stage {}
    set points [dict get $design points]
    set beta [dict get $design beta]
    set findings {}

    # R4 settling: tau at ss 125 C against its budget
    set gm_slow [dict get $points ss_hot pair gm]
    set tau [expr {[dict get $design load_max] / ($beta * $gm_slow)}]
    set window [expr {$tau_max * log(1.0 / $settling_max)}]
    set settle [flow::settling_error $window $tau]
    lassign [flow::judge $tau max $tau_max] pass margin
    dict set findings tau [list $pass $tau $tau_max "tau at ss_hot, s" $margin]

    # gain of the folded cascode at each corner
    set gains {}
    foreach corner $corners {
        set p [dict get $points $corner]
        set down [expr {[dict get $p ncasc gm] * [dict get $p ncasc ro] *
            (1.0 / (1.0 / [dict get $p sink ro] + 1.0 / [dict get $p sink_cmfb ro] + 1.0 / [dict get $p pair ro]))}]
        set up [expr {[dict get $p pcasc gm] * [dict get $p pcasc ro] * [dict get $p pload ro]}]
        set rout [expr {$down * $up / ($down + $up)}]
        dict set gains $corner [flow::db [expr {[dict get $p pair gm] * $rout}]]
    }
    lassign [flow::worst $gains min] gain_corner gain_db
    set gain_need [flow::db [flow::gain_for_error $gain_error_max $beta]]
    lassign [flow::judge $gain_db min $gain_min_db] pass margin
    dict set findings gain [list $pass $gain_db $gain_min_db "least gain, dB, at $gain_corner" $margin]
    set gain_error [flow::gain_error [expr {pow(10, $gain_db / 20.0)}] $beta]
    set split [expr {$settle + $gain_error}]
    lassign [flow::judge $split max [expr {$settling_max + $gain_error_max}]] pass margin
    dict set findings R4 [list $pass $split [expr {$settling_max + $gain_error_max}] \
        "settling plus finite-gain error" $margin]

    # R5 tail headroom at ss -40 C, balanced and fully steered
    set cold [dict get $points ss_cold]
    set sizes [dict get $design sizes]
    set steered [sizing::device_at pfet [dict get $sizes pair l] ss_cold $tail [dict get $sizes pair width]]
    set headroom {}
    foreach {case vgs} [list balanced [dict get $cold pair vgs] steered [dict get $steered vgs]] {
        set source [expr {$vin_cm + $vgs}]
        dict set headroom $case [expr {$vdd - $source - [dict get $cold tail vdsat] - [dict get $cold tail_casc vdsat]}]
    }
    lassign [flow::worst $headroom min] case least
    lassign [flow::judge $least min $headroom_min] pass margin
    dict set findings R5 [list $pass $least $headroom_min "tail headroom at ss_cold, V ($case)" $margin]

    # swing: two saturation voltages on each rail, worst corner
    set low {}
    set high {}
    foreach corner $corners {
        set p [dict get $points $corner]
        dict set low $corner [expr {max([dict get $p sink vdsat], [dict get $p sink_cmfb vdsat]) + [dict get $p ncasc vdsat]}]
        dict set high $corner [expr {[dict get $p pload vdsat] + [dict get $p pcasc vdsat]}]
    }
    lassign [flow::worst $low max] corner need
    lassign [flow::judge $need max $swing_low] pass margin
    dict set findings swing_low [list $pass $need $swing_low "VDSAT stack under the low output, V, at $corner" $margin]
    lassign [flow::worst $high max] corner need
    lassign [flow::judge $need max [expr {$vdd - $swing_high}]] pass margin
    dict set findings swing_high [list $pass $need [expr {$vdd - $swing_high}] \
        "VDSAT stack over the high output, V, at $corner" $margin]

    # R9 cascode current with the pair fully steered
    set sink_total [expr {$branch + $tail / 2}]
    set least_cascode [expr {$sink_total - $tail}]
    lassign [flow::judge $least_cascode min 0] pass margin
    dict set findings R9 [list $pass $least_cascode 0 "NMOS cascode current, fully steered, A" $margin]
    lassign [flow::judge [expr {$branch / $tail}] min $branch_share] pass margin
    dict set findings branch [list $pass [expr {$branch / $tail}] $branch_share "output branch over tail" $margin]

    # supply and R3: a tail at twice W must stay in regulation and read high
    set supply [expr {$tail + 2 * $branch + $cmfb + $followers + $bias}]
    lassign [flow::judge $supply max $supply_max] pass margin
    dict set findings supply [list $pass $supply $supply_max "supply current at tt, A" $margin]
    set sink_reach [expr {$sink_total - $cmfb_sink + $cmfb_range * $cmfb_sink}]
    set sink_fault [expr {$tail + $branch}]
    lassign [flow::judge $sink_reach min $sink_fault] pass margin
    dict set findings R3_range [list $pass $sink_reach $sink_fault "sink reach under a doubled tail, A a side" $margin]
    set fault_supply [expr {2 * $tail + 2 * $branch + $cmfb + $followers + $bias}]
    lassign [flow::judge $fault_supply min $fault_supply_min] pass margin
    dict set findings R3_supply [list $pass $fault_supply $fault_supply_min "supply under a doubled tail, A" $margin]

    return [dict create findings $findings gains $gains tau $tau settle $settle gain_error $gain_error \
                supply $supply headroom $headroom]
}

proc sizing::report {design budgets} {
    set lines {}
    set ex [worked_example]
    lappend lines "Worked example (thesis section 3.2, Table 3.1): gain 100, 1 MHz, CL 50 pF, Vov 0.15 V"
    lappend lines [format "  Ro = %.3f kohm (3.183)  Gm = %.3f mS (31.416)  ID = %.3f mA (2.356)" \
        [expr {[dict get $ex ro] / 1e3}] [expr {[dict get $ex gm] * 1e3}] [expr {[dict get $ex id] * 1e3}]]
    lappend lines ""
    lappend lines [format "Own design: CL %.2f pF, beta %.3f (nominal caps %.3f), Cin %.0f fF, phi2 load up to %.2f pF, gm needed %.0f uS" \
        [expr {[dict get $design cl] * 1e12}] [dict get $design beta] [dict get $design beta_nom] \
        [expr {[dict get $design cin] * 1e15}] [expr {[dict get $design load_max] * 1e12}] \
        [expr {[dict get $design gm_required] * 1e6}]]
    lappend lines ""
    lappend lines [format "%-10s %-5s %7s %5s %8s %8s %8s %8s %8s %8s" \
        device type W_um L_um fingers ID_uA gm_uS gmid VDSAT_V VGS_V]
    dict for {name size} [dict get $design sizes] {
        set p [dict get $design points tt $name]
        lappend lines [format "%-10s %-5s %7.1f %5.2f %8d %8.1f %8.1f %8.2f %8.3f %8.3f" \
            $name [dict get $size device] [dict get $size width] [dict get $size l] \
            [dict get $size fingers] [expr {[dict get $size id] * 1e6}] [expr {[dict get $p gm] * 1e6}] \
            [dict get $p gmid] [dict get $p vdsat] [dict get $p vgs]]
    }
    lappend lines "(tt, 27 C; gm, gm/ID, VDSAT and VGS from the sweep at the device's current density)"
    lappend lines ""
    lappend lines "Gain by corner (dB): [join [lmap {corner db} [dict get $budgets gains] {format {%s %.1f} $corner $db}] {, }]"
    lappend lines [format "Settling: tau %.2f ns, error %.4f %% in the linear window; finite-gain error %.4f %%" \
        [expr {[dict get $budgets tau] * 1e9}] [expr {[dict get $budgets settle] * 100}] \
        [expr {[dict get $budgets gain_error] * 100}]]
    lappend lines [format "Supply budget at tt: %.0f uA (tail 140, branches 2 x 85, CMFB 20, followers 10, bias 20)" \
        [expr {[dict get $budgets supply] * 1e6}]]
    lappend lines ""
    lappend lines [format "%-11s %-6s %12s %12s  %s" budget status figure limit what]
    dict for {name finding} [dict get $budgets findings] {
        lassign $finding pass figure limit what margin
        lappend lines [format "%-11s %-6s %12.5g %12.5g  %s (margin %.3g)" \
            $name [expr {$pass ? "closed" : "OPEN"}] $figure $limit $what $margin]
    }
    return [join $lines \n]
}

proc sizing::write_sizes {design path} {
    set out [open $path w]
    puts $out "# Generated by sizing/sizing.tcl; rerun it rather than editing this file."
    puts $out "# device type W(um) L(um) fingers ID(A)"
    puts $out "set ota_sizes {"
    dict for {name size} [dict get $design sizes] {
        puts $out [format "    %-10s {device %s w %.2f l %.2f fingers %d finger %.2f id %.4g}" $name \
            [dict get $size device] [dict get $size width] [dict get $size l] [dict get $size fingers] \
            [dict get $size finger] [dict get $size id]]
    }
    puts $out "}"
    close $out
}

proc sizing::main {argv} {
    global root
    set options [dict create -cl 1e-12 -out [file join $root sizing ota_sizes.tcl] -nocheck 0]
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -cl - -out {
                if {![llength $argv]} {error "sizing: $option needs a value"}
                set argv [lassign $argv value]
                dict set options $option $value
            }
            -nocheck {dict set options -nocheck 1}
            default {error "sizing: unknown option '$option'"}
        }
    }

    set design [design [dict get $options -cl]]
    set budgets [budgets $design]
    puts [report $design $budgets]
    write_sizes $design [dict get $options -out]
    puts "\nSizes written to [dict get $options -out]"

    set open 0
    dict for {name finding} [dict get $budgets findings] {
        if {![lindex $finding 0]} {incr open}
    }
    if {![dict get $options -nocheck]} {
        dict set design gains [dict get $budgets gains]
        set misses [check::compare $design {tt ss_cold ff_hot}]
        puts "\n[check::table]"
        puts "\n$misses differences over 20 % (listed as misses above)"

        # the sweep's output resistance is taken at 0.9 V across each device, so the AC run
        # of the core is the better gain figure, and the gain budget is judged on it too
        set simulated {}
        foreach row $check::rows {
            lassign $row corner name quantity predicted value
            if {$name eq "core"} {dict set simulated $corner [flow::db $value]}
        }
        lassign [flow::worst $simulated min] corner least
        variable stage
        lassign [flow::judge $least min [dict get $stage gain_min_db]] pass margin
        puts [format "gain_ac     %-6s %12.5g %12.5g  least gain of the AC runs, dB, at %s (margin %.3g)" \
            [expr {$pass ? "closed" : "OPEN"}] $least [dict get $stage gain_min_db] $corner $margin]
        if {!$pass} {incr open}
        set beta [dict get $design beta]
        set split [expr {[dict get $budgets settle] + [flow::gain_error [expr {pow(10, $least / 20.0)}] $beta]}]
        set budget [expr {[dict get $stage settling_max] + [dict get $stage gain_error_max]}]
        lassign [flow::judge $split max $budget] pass margin
        puts [format "R4_ac       %-6s %12.5g %12.5g  settling plus finite-gain error with the AC gain (margin %.3g)" \
            [expr {$pass ? "closed" : "OPEN"}] $split $budget $margin]
        if {!$pass} {incr open}
    }
    return $open
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} open]} {
        puts stderr $open
        exit 2
    }
    exit [expr {$open ? 1 : 0}]
}
