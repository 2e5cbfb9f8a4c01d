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
        cout_wire 0.2e-12
        load_phi1 0.2e-12
        cff 0.5e-12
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
        sense_divider 3
        pole_ratio_min 3
        cm_error_max 0.02
        phi1_pm_min 60
        followers 10e-6
        bias 20e-6
        vin_cm 0.2
        output 0.9
        cascode_margin 0.08
        tail_margin 0.05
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

    # lengths tried for the controlled sinks, longest first, and dividers for the phi1 bank
    variable cmfb_lengths {2 1.5 1 0.75 0.5 0.35}
    variable phi1_dividers {3 4 5 6 8 10 12 16 20}
}

proc sizing::worked_example {} {
    set ro [flow::output_resistance 1e6 50e-12]
    set gm [flow::transconductance 100 $ro]
    set id [flow::drain_current $gm 0.15]
    return [dict create ro $ro gm $gm id $id]
}

# gate capacitance in saturation (width and length in um)
proc sizing::gate_cap {width l} {
    variable cox
    variable cov
    set width [flow::value width $width]
    set l [flow::value length $l]
    return [expr {2.0 / 3 * $cox * $width * 1e-6 * $l * 1e-6 + $cov * $width * 1e-6}]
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

# Mirror pole of the CMFB: one diode drives its own gate and the controlled half of both
# folding sinks, each copy at ratio times the diode
proc sizing::mirror_pole {gm_diode c_half ratio} {
    set pi $::flow::pi
    set gm_diode [flow::value "diode gm" $gm_diode]
    set c_half [flow::value "controlled sink gate" $c_half]
    set ratio [flow::value "mirror ratio" $ratio]
    return [expr {$gm_diode / (2 * $pi * $c_half * (2 + 1.0 / $ratio))}]
}

# Common-mode transconductance per output. Both sense pairs see fraction times the output
# CM on one gate, so each passes gm/2 of it and the diode takes gm times the sense voltage.
# Each controlled sink copies that at the mirror ratio.
proc sizing::cm_transconductance {gm_sense fraction ratio} {
    return [expr {[flow::value "sense gm" $gm_sense] * [flow::value fraction $fraction] *
        [flow::value "mirror ratio" $ratio]}]
}

# Output CM shift under a current imbalance. The imbalance flows into the output resistance
# and the CMFB pulls back Gm_cm per volt of CM, so dV = I R / (1 + Gm_cm R), near I / Gm_cm.
proc sizing::cm_error {imbalance gm_cm rout} {
    set imbalance [flow::value imbalance $imbalance 0]
    set gm_cm [flow::value "CM transconductance" $gm_cm]
    set rout [flow::value "output resistance" $rout]
    return [expr {abs($imbalance) * $rout / (1 + $gm_cm * $rout)}]
}

# Low-frequency gain of one half of the folded cascode from device operating points. The
# cascodes work with gm + gmbs, and the folding node's own resistance steals part of the
# pair's current, which is counted with the output shorted.
proc sizing::half_gain {ops} {
    foreach name {pair sink sink_cmfb ncasc pload pcasc} {
        foreach key {gm gds gmbs} {
            if {![dict exists $ops $name $key]} {error "sizing: the operating points lack $name $key"}
            set $key.$name [flow::value "$name $key" [dict get $ops $name $key] [expr {$key ne "gmbs"}]]
        }
    }
    set fold [expr {1.0 / (${gds.sink} + ${gds.sink_cmfb} + ${gds.pair})}]
    set ro_n [expr {1.0 / ${gds.ncasc}}]
    set ro_p [expr {1.0 / ${gds.pcasc}}]
    set ro_load [expr {1.0 / ${gds.pload}}]
    set gm_n [expr {${gm.ncasc} + ${gmbs.ncasc}}]
    set gm_p [expr {${gm.pcasc} + ${gmbs.pcasc}}]
    set down [expr {$gm_n * $ro_n * $fold + $ro_n + $fold}]
    set up [expr {$gm_p * $ro_p * $ro_load + $ro_p + $ro_load}]
    set rout [expr {$down * $up / ($down + $up)}]
    set share [expr {$fold / ($fold + $ro_n / (1 + $gm_n * $ro_n))}]
    return [dict create gain [expr {${gm.pair} * $share * $rout}] rout $rout fold $fold \
                down $down up $up share $share]
}

# Operating point of the core with each lower current device held at its VDSAT plus a
# margin, inputs at vin_cm and outputs at 0.9 V. The cascode gate levels that give this
# follow from each cascode's VGS at its own source-to-body voltage, and the check netlist
# applies them. Only the pair's common source is unknown, and it settles in two rounds.
proc sizing::core_bias {design corner folder} {
    variable stage
    dict with stage {}
    set sizes [dict get $design sizes]
    set p [dict get $design points $corner]
    set top [expr {$vdd - [dict get $p tail vdsat] - $tail_margin}]
    set fold [expr {max([dict get $p sink vdsat], [dict get $p sink_cmfb vdsat]) + $cascode_margin}]
    set load [expr {$vdd - [dict get $p pload vdsat] - $cascode_margin}]
    set source [expr {$vin_cm + [dict get $p pair vgs]}]

    for {set round 1} {$round <= 4} {incr round} {
        set bias [dict create \
            tail [list [expr {$vdd - $top}] 0] \
            tail_casc [list [expr {$top - $source}] [expr {$vdd - $top}]] \
            pair [list [expr {$source - $fold}] 0] \
            sink [list $fold 0] \
            sink_cmfb [list $fold 0] \
            ncasc [list [expr {$output - $fold}] $fold] \
            pload [list [expr {$vdd - $load}] 0] \
            pcasc [list [expr {$load - $output}] [expr {$vdd - $load}]]]
        set entries {}
        dict for {name levels} $bias {
            lassign $levels vds vsb
            if {$vds <= 0} {error "sizing: $name has no room at $corner (VDS $vds V)"}
            set size [dict get $sizes $name]
            lappend entries [dict create name $name device [dict get $size device] l [dict get $size l] \
                w [dict get $size width] id [dict get $size id] mode hold vds $vds vsb $vsb vgs [dict get $p $name vgs]]
        }
        foreach name {tail sink sink_cmfb pload} {
            set size [dict get $sizes $name]
            lappend entries [dict create name ${name}_ref device [dict get $size device] l [dict get $size l] \
                w [dict get $size width] id [dict get $size id] mode diode]
        }
        set ops [devices::bias $corner $entries [file join $folder bias_$corner]]

        set moved [expr {$vin_cm + [dict get $ops pair vgs] - $source}]
        set source [expr {$source + $moved}]
        if {abs($moved) < 1e-3} {
            set nodes [dict create top $top source $source fold $fold load $load]
            set gates [dict create \
                tail_casc [expr {$top - [dict get $ops tail_casc vgs]}] \
                ncasc [expr {$fold + [dict get $ops ncasc vgs]}] \
                pcasc [expr {$load - [dict get $ops pcasc vgs]}]]
            return [dict create ops $ops nodes $nodes gates $gates rounds $round]
        }
    }
    error "sizing: the pair's common source at $corner did not settle in 4 rounds"
}

# current each mirror copy loses or gains against its diode, at the copy's own VDS
proc sizing::mirror_error {ops name} {
    set own [dict get $ops $name]
    set reference [dict get $ops ${name}_ref]
    return [expr {[dict get $own gm] * ([dict get $reference vgs] - [dict get $own vgs])}]
}

# Current left over at each output with the controlled sink at its nominal share: the PMOS
# branch brings it in, the sinks take it out less what the pair delivers
proc sizing::imbalance {ops} {
    return [expr {[mirror_error $ops pload] - [mirror_error $ops sink] - [mirror_error $ops sink_cmfb] +
        [mirror_error $ops tail] / 2}]
}

# CMFB mirror against the CM crossover in each phase, at one device corner. Each phase has
# its own bank of dividers, so its own sense fraction.
proc sizing::cmfb_loop {design corner} {
    variable stage
    set sizes [dict get $design sizes]
    set p [dict get $design points $corner]
    set ratio [dict get $design cmfb_ratio]
    set c_half [gate_cap [dict get $sizes sink_cmfb width] [dict get $sizes sink_cmfb l]]
    set pole [mirror_pole [dict get $p cmfb_diode gm] $c_half $ratio]
    set result [dict create pole $pole c_half $c_half]
    foreach {phase load} [list phi1 [dict get $stage load_phi1] phi2 [dict get $design load_min]] {
        set fraction [expr {1.0 / [dict get $design cmfb_dividers $phase]}]
        set gm_cm [cm_transconductance [dict get $p cmfb_sense gm] $fraction $ratio]
        lassign [flow::crossover [expr {$gm_cm / (2 * $::flow::pi * $load)}] {} [list $pole]] crossover pm
        dict set result $phase [dict create gm_cm $gm_cm crossover $crossover pm $pm ratio [expr {$pole / $crossover}]]
    }
    return $result
}

proc sizing::least_pole_ratio {design phase} {
    variable corners
    set ratios {}
    foreach corner $corners {
        dict set ratios $corner [dict get [cmfb_loop $design $corner] $phase ratio]
    }
    return [lindex [flow::worst $ratios min] 1]
}

# Input pair: 8 fingers of 5 um a side at the least, more when settling asks. We aim for
# 10% of gm over the need, for the switch in the loop. Each step also adds Cin and lowers
# beta, so when tau stops falling the best step so far is kept instead.
proc sizing::size_pair {cl} {
    variable stage
    variable cap_scale
    dict with stage {}
    set pair_l 0.5
    set pair_id [expr {$tail / 2}]
    set best ""
    for {set fingers 8} {$fingers <= 64} {incr fingers 8} {
        set width [expr {$fingers * 5.0}]
        set cin [gate_cap $width $pair_l]
        set required 0
        set load_min ""
        dict for {name scale} $cap_scale {
            set beta_here [flow::beta [expr {$c1 * $scale}] [expr {$c1 * $scale}] $cin $cwire]
            set load [expr {[flow::phi2_load [expr {$cl * $scale}] [expr {$c1 * $scale}] $beta_here $cwire] + $cout_wire}]
            set need [flow::gm_for_tau $load $beta_here $tau_max]
            if {$need > $required} {
                set required $need
                set beta $beta_here
                set load_max $load
            }
            if {$load_min eq "" || $load < $load_min} {set load_min $load}
        }
        set gm [dict get [device_at pfet $pair_l ss_hot $pair_id $width] gm]
        set tau [expr {$load_max / ($beta * $gm)}]
        if {$best ne "" && $tau >= [dict get $best tau]} break
        set best [dict create fingers $fingers cin $cin required $required beta $beta load_max $load_max \
                      load_min $load_min tau $tau gm $gm]
        if {$gm >= 1.1 * $required} break
    }
    return $best
}

# the design: devices, widths, and figures at every corner of interest
proc sizing::design {cl} {
    variable stage
    variable corners
    variable cmfb_lengths
    variable phi1_dividers
    dict with stage {}
    set cl [flow::value CL $cl]

    set pair [size_pair $cl]
    dict with pair {}
    set pair_l 0.5
    set pair_id [expr {$tail / 2}]
    set beta_nom [flow::beta $c1 $c1 $cin $cwire]

    # Current devices: the folding sinks and cascodes run at gm/ID 14 to 16, so that
    # VDSAT plus the 80 mV bias margin plus VDSAT still fits under 0.4 V at ss 125 C, and
    # the margin keeps the sinks' gds, which sets the gain, low. The follower and the CMFB
    # sense device keep the sizes of the design review (S1, S3).
    set ratio [expr {$cmfb_sink / ($cmfb / 2)}]
    set plan [dict create \
        pair       [list pfet $pair_l $pair_id 5.0 {} $fingers] \
        tail       [list pfet 1 $tail 5.0 10] \
        tail_casc  [list pfet 0.5 $tail 5.0 12] \
        sink       [list nfet 2 [expr {$branch + $pair_id - $cmfb_sink}] 5.0 14] \
        sink_cmfb  [list nfet 2 $cmfb_sink 5.0 14] \
        ncasc      [list nfet 1 $branch 5.0 16] \
        pload      [list pfet 2 $branch 5.0 13] \
        pcasc      [list pfet 2 $branch 5.0 13] \
        follower   [list nfet 1 [expr {$followers / 2}] 10.0 {} 1] \
        cmfb_sense [list nfet 1 [expr {$cmfb / 4}] 2.0 {} 1]]
    set design [dict create sizes {} points {} beta $beta beta_nom $beta_nom cin $cin \
                    load_max $load_max load_min $load_min gm_required $required cl $cl cmfb_ratio $ratio \
                    gm_over_need [expr {$gm / $required}]]

    # The controlled sinks get shorter until the mirror pole clears the phi2 crossover with
    # the full sense fraction. Then the phi1 bank, which drives only the light phi1 load,
    # takes a smaller fraction until its crossover is cleared as well.
    dict set design cmfb_dividers [dict create phi1 $sense_divider phi2 $sense_divider]
    set best ""
    foreach length $cmfb_lengths {
        dict set plan sink_cmfb [lreplace [dict get $plan sink_cmfb] 1 1 $length]
        set sizes {}
        dict for {name entry} $plan {
            lassign $entry device l id finger gmid count
            if {$gmid eq ""} {
                set width [expr {$count * $finger}]
            } else {
                lassign [width_for $device $l tt $id $gmid $finger] count width
            }
            dict set sizes $name [dict create device $device l $l id $id fingers $count finger $finger width $width]
        }
        set cmfb_width [dict get $sizes sink_cmfb width]
        dict set sizes cmfb_diode [dict create device nfet l $length id [expr {$cmfb / 2}] fingers 1 \
            finger [expr {$cmfb_width / $ratio}] width [expr {$cmfb_width / $ratio}]]
        dict set design sizes $sizes

        # each device at each corner
        set points {}
        foreach corner $corners {
            dict for {name size} $sizes {
                dict with size {}
                dict set points $corner $name [device_at $device $l $corner $id $width]
            }
        }
        dict set design points $points

        set least [least_pole_ratio $design phi2]
        if {$best eq "" || $least > [lindex $best 0]} {set best [list $least $design]}
        if {$least >= $pole_ratio_min} break
    }
    set design [lindex $best 1]
    foreach divider $phi1_dividers {
        dict set design cmfb_dividers phi1 $divider
        if {[least_pole_ratio $design phi1] >= $pole_ratio_min} break
    }
    return $design
}

# gains, imbalance and folding-node pole from the core's own operating point at each corner
proc sizing::evaluate {design folder} {
    variable corners
    variable cov
    set sizes [dict get $design sizes]
    set fold_cap [expr {[gate_cap [dict get $sizes ncasc width] [dict get $sizes ncasc l]] +
        $cov * 1e-6 * ([dict get $sizes sink width] + [dict get $sizes sink_cmfb width] + [dict get $sizes pair width])}]
    dict set design fold_cap $fold_cap
    foreach corner $corners {
        set core [core_bias $design $corner $folder]
        set ops [dict get $core ops]
        set half [half_gain $ops]
        dict set design core $corner [dict merge $core $half]
        dict set design gains $corner [flow::db [dict get $half gain]]
        dict set design imbalance $corner [imbalance $ops]
        dict set design cmfb $corner [cmfb_loop $design $corner]
        dict set design fold_pole $corner [expr {([dict get $ops ncasc gm] + [dict get $ops ncasc gmbs]) /
            (2 * $::flow::pi * $fold_cap)}]
    }
    return $design
}

# phi1 offset-storage loop: the feedforward capacitor sets beta at high frequency, and the
# follower path adds a pole at gm_f/(Cff + Cx) and a zero at gm_f/Cff
proc sizing::phi1_loop {gm cff cx load gm_follower fold_pole} {
    set pi $::flow::pi
    foreach name {gm cff cx load gm_follower fold_pole} {flow::value $name [set $name]}
    set beta [expr {$cff / ($cff + $cx)}]
    set total [expr {$load + $cff * (1 - $beta)}]
    set zero [expr {$gm_follower / (2 * $pi * $cff)}]
    set pole [expr {$gm_follower / (2 * $pi * ($cff + $cx))}]
    lassign [flow::crossover [expr {$gm / (2 * $pi * $total)}] [list $zero] [list $pole $fold_pole]] crossover pm
    return [dict create beta $beta load $total crossover $crossover pm $pm follower_pole $pole follower_zero $zero]
}

# Lowest output and room under VDD for the highest: each cascode leaves saturation one
# VDSAT beyond its source, which sits a VDSAT and the bias margin off the rail
proc sizing::swing {core vdd} {
    foreach key {{nodes fold} {nodes load} {ops ncasc vdsat} {ops pcasc vdsat}} {
        if {![dict exists $core {*}$key]} {error "sizing: the core operating point lacks $key"}
    }
    set fold [flow::value fold [dict get $core nodes fold]]
    set load [flow::value load [dict get $core nodes load]]
    return [list [expr {$fold + [dict get $core ops ncasc vdsat]}] \
                [expr {$vdd - $load + [dict get $core ops pcasc vdsat]}]]
}

# budget findings: R3, R4, R5, R9, S1, S2, swing and supply
proc sizing::budgets {design} {
    variable stage
    variable corners
    variable cap_scale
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

    # gain of the folded cascode at each corner, from the core's operating point
    set gains [dict get $design gains]
    lassign [flow::worst $gains min] gain_corner gain_db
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

    set low {}
    set high {}
    foreach corner $corners {
        lassign [swing [dict get $design core $corner] $vdd] need_low need_high
        dict set low $corner $need_low
        dict set high $corner $need_high
    }
    lassign [flow::worst $low max] corner need
    lassign [flow::judge $need max $swing_low] pass margin
    dict set findings swing_low [list $pass $need $swing_low "lowest output in saturation, V, at $corner" $margin]
    lassign [flow::worst $high max] corner need
    lassign [flow::judge $need max [expr {$vdd - $swing_high}]] pass margin
    dict set findings swing_high [list $pass $need [expr {$vdd - $swing_high}] \
        "room under VDD for the highest output, V, at $corner" $margin]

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

    # S2: CMFB mirror pole against the CM crossover, every corner and both phases
    set pole_ratios {}
    foreach corner $corners {
        foreach phase {phi1 phi2} {
            dict set pole_ratios "$corner $phase" [dict get $design cmfb $corner $phase ratio]
        }
    }
    lassign [flow::worst $pole_ratios min] where least
    lassign [flow::judge $least min $pole_ratio_min] pass margin
    dict set findings S2_pole [list $pass $least $pole_ratio_min "CMFB mirror pole over CM crossover, at $where" $margin]

    # S2: CM shift in phi2 from the imbalance. A fixed imbalance is set right by the
    # controlled sink's nominal share in the OTA's bias, so only its change from tt counts.
    set cm_errors {}
    set cm_phi1 {}
    set nominal [dict get $design imbalance tt]
    foreach corner $corners {
        set spread [expr {[dict get $design imbalance $corner] - $nominal}]
        set rout [dict get $design core $corner rout]
        dict set cm_errors $corner [cm_error $spread [dict get $design cmfb $corner phi2 gm_cm] $rout]
        dict set cm_phi1 $corner [cm_error $spread [dict get $design cmfb $corner phi1 gm_cm] $rout]
    }
    lassign [flow::worst $cm_errors max] where worst
    lassign [flow::judge $worst max $cm_error_max] pass margin
    dict set findings S2_cm [list $pass $worst $cm_error_max "phi2 output CM shift from the imbalance, V, at $where" $margin]

    # S1: phi1 loop with the feedforward capacitors, every device and cap corner
    set margins {}
    foreach corner $corners {
        set ops [dict get $design core $corner ops]
        dict for {name scale} $cap_scale {
            set cx [expr {2 * $c1 * $scale + [dict get $design cin] + $cwire}]
            set loop [phi1_loop [dict get $ops pair gm] $cff $cx $load_phi1 \
                [dict get $points $corner follower gm] [dict get $design fold_pole $corner]]
            dict set margins "$corner $name" [dict get $loop pm]
            dict set design phi1 "$corner $name" $loop
        }
    }
    lassign [flow::worst $margins min] where least
    lassign [flow::judge $least min $phi1_pm_min] pass margin
    dict set findings S1_pm [list $pass $least $phi1_pm_min "phi1 loop phase margin, deg, at $where" $margin]

    return [dict create findings $findings gains $gains tau $tau settle $settle gain_error $gain_error \
                supply $supply headroom $headroom pole_ratios $pole_ratios cm_errors $cm_errors cm_phi1 $cm_phi1 \
                phi1 [dict get $design phi1]]
}

proc sizing::report {design budgets} {
    variable stage
    set lines {}
    set ex [worked_example]
    lappend lines "Worked example (thesis section 3.2, Table 3.1): gain 100, 1 MHz, CL 50 pF, Vov 0.15 V"
    lappend lines [format "  Ro = %.3f kohm (3.183)  Gm = %.3f mS (31.416)  ID = %.3f mA (2.356)" \
        [expr {[dict get $ex ro] / 1e3}] [expr {[dict get $ex gm] * 1e3}] [expr {[dict get $ex id] * 1e3}]]
    lappend lines ""
    lappend lines [format "Own design: CL %.2f pF, beta %.3f (nominal caps %.3f), Cin %.0f fF, phi2 load up to %.2f pF with %.1f pF of output wiring, gm needed %.0f uS" \
        [expr {[dict get $design cl] * 1e12}] [dict get $design beta] [dict get $design beta_nom] \
        [expr {[dict get $design cin] * 1e15}] [expr {[dict get $design load_max] * 1e12}] \
        [expr {[dict get $stage cout_wire] * 1e12}] [expr {[dict get $design gm_required] * 1e6}]]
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
    lappend lines [format "Pair gm at ss_hot is %.3f of the need; the aim is 1.1, which more fingers can't reach because beta falls" \
        [dict get $design gm_over_need]]
    lappend lines ""

    lappend lines "Core operating point (cascode gates as in the check netlist, outputs at 0.9 V):"
    lappend lines [format "%-8s %8s %9s %9s %9s %9s %8s %8s" corner fold_V sink_VDS sink_VDSAT gds_own gds_0.9V Rout_M gain_dB]
    foreach corner [dict keys [dict get $design gains]] {
        set core [dict get $design core $corner]
        set sink [dict get $core ops sink]
        lappend lines [format "%-8s %8.3f %9.3f %9.3f %7.1fuS %7.1fuS %8.2f %8.2f" $corner \
            [dict get $core nodes fold] [dict get $sink vds] [dict get $sink vdsat] [expr {[dict get $sink gds] * 1e6}] \
            [expr {[dict get $design points $corner sink gds] * 1e6}] [expr {[dict get $core rout] / 1e6}] \
            [dict get $design gains $corner]]
    }
    lappend lines ""

    lassign [dict values [dict get $design cmfb_dividers]] divider1 divider2
    lappend lines [format "CMFB: controlled sinks %.0f/%.2f driven %.2f:1 from a %.0f uA diode; sense fraction 1/%s in phi1, 1/%s in phi2" \
        [dict get $design sizes sink_cmfb width] [dict get $design sizes sink_cmfb l] [dict get $design cmfb_ratio] \
        [expr {[dict get $design sizes cmfb_diode id] * 1e6}] $divider1 $divider2]
    lappend lines [format "%-8s %9s %8s %8s %8s %8s %8s %8s %8s %8s" corner pole_MHz \
        x1_MHz pm1_deg x2_MHz pm2_deg imbal_uA dvcm2_mV dvcm1_mV foldp_MHz]
    foreach corner [dict keys [dict get $design gains]] {
        set loop [dict get $design cmfb $corner]
        lappend lines [format "%-8s %9.1f %8.1f %8.1f %8.1f %8.1f %8.2f %8.1f %8.1f %8.0f" $corner \
            [expr {[dict get $loop pole] / 1e6}] \
            [expr {[dict get $loop phi1 crossover] / 1e6}] [dict get $loop phi1 pm] \
            [expr {[dict get $loop phi2 crossover] / 1e6}] [dict get $loop phi2 pm] \
            [expr {[dict get $design imbalance $corner] * 1e6}] \
            [expr {[dict get $budgets cm_errors $corner] * 1e3}] [expr {[dict get $budgets cm_phi1 $corner] * 1e3}] \
            [expr {[dict get $design fold_pole $corner] / 1e6}]]
    }
    lappend lines "(CM shifts from the imbalance less its tt value; the phi1 shift is not a budget)"
    lappend lines ""

    lappend lines "phi1 loop with the feedforward capacitors, worst cap corner at each device corner:"
    lappend lines [format "%-8s %-5s %6s %8s %9s %9s %9s %8s" corner caps beta load_pF cross_MHz fzero_MHz fpole_MHz pm_deg]
    foreach corner [dict keys [dict get $design gains]] {
        set worst ""
        dict for {key loop} [dict get $budgets phi1] {
            lassign $key where caps
            if {$where ne $corner} continue
            if {$worst eq "" || [dict get $loop pm] < [dict get $worst pm]} {set worst [dict merge $loop [dict create caps $caps]]}
        }
        lappend lines [format "%-8s %-5s %6.3f %8.3f %9.1f %9.1f %9.1f %8.1f" $corner [dict get $worst caps] \
            [dict get $worst beta] [expr {[dict get $worst load] * 1e12}] [expr {[dict get $worst crossover] / 1e6}] \
            [expr {[dict get $worst follower_zero] / 1e6}] [expr {[dict get $worst follower_pole] / 1e6}] [dict get $worst pm]]
    }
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
    puts $out "# CMFB mirror ratio and the divider of each bank (sense fraction 1/divider)"
    puts $out [format "set ota_cmfb {ratio %.2f divider_phi1 %s divider_phi2 %s}" [dict get $design cmfb_ratio] \
        [dict get $design cmfb_dividers phi1] [dict get $design cmfb_dividers phi2]]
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

    set design [evaluate [design [dict get $options -cl]] [file join $root build sizing]]
    set budgets [budgets $design]
    puts [report $design $budgets]
    write_sizes $design [dict get $options -out]
    puts "\nSizes written to [dict get $options -out]"

    set open 0
    dict for {name finding} [dict get $budgets findings] {
        if {![lindex $finding 0]} {incr open}
    }
    if {![dict get $options -nocheck]} {
        set misses [check::compare $design {tt ss_cold ff_hot}]
        puts "\n[check::table]"
        puts "\n$misses misses (over 20 %, or over $check::gain_limit_db dB for the gain)"

        # the gain budget is judged on the AC runs of the core as well
        set simulated {}
        foreach row $check::rows {
            lassign $row corner name quantity predicted value
            if {$name eq "core" && $quantity eq "gain"} {dict set simulated $corner [flow::db $value]}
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
