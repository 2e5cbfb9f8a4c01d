# Sizing formulas and budget checks, free of any simulator

namespace eval flow {
    variable pi [expr {acos(-1)}]
}

# inputs must be finite and, where said, positive
proc flow::value {name value {positive 1}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "sizing: '$name' = '$value' is not a number"
    }
    if {$positive && $value <= 0} {
        error "sizing: '$name' = $value must be above zero"
    }
    return [expr {double($value)}]
}

# source flow of the thesis, section 3.2
proc flow::output_resistance {cutoff cl} {
    variable pi
    set cutoff [value cutoff $cutoff]
    set cl [value CL $cl]
    return [expr {1.0 / (2 * $pi * $cutoff * $cl)}]
}

proc flow::transconductance {gain ro} {
    return [expr {[value gain $gain] / [value Ro $ro]}]
}

proc flow::drain_current {gm vov} {
    return [expr {[value Gm $gm] * [value Vov $vov] / 2.0}]
}

proc flow::gbw {gm cl} {
    variable pi
    return [expr {[value Gm $gm] / (2 * $pi * [value CL $cl])}]
}

# feedback factor of the flip-around stage
proc flow::beta {c1 c2 cin cwire} {
    foreach name {c1 c2} {value $name [set $name]}
    foreach name {cin cwire} {value $name [set $name] 0}
    if {$cin < 0 || $cwire < 0} {error "sizing: capacitances can't be negative"}
    return [expr {$c1 / ($c1 + $c2 + $cin + $cwire)}]
}

# total load of the amplify phase
proc flow::phi2_load {cl c1 beta cwire} {
    return [expr {[value CL $cl] + [value c1 $c1] * (1 - [value beta $beta]) + [value cwire $cwire 0]}]
}

proc flow::settling_error {time tau} {
    return [expr {exp(-[value time $time] / [value tau $tau])}]
}

proc flow::gm_for_tau {load beta tau} {
    return [expr {[value load $load] / ([value beta $beta] * [value tau $tau])}]
}

proc flow::gain_error {gain beta} {
    set loop [expr {[value gain $gain] * [value beta $beta]}]
    return [expr {1.0 / (1 + $loop)}]
}

proc flow::gain_for_error {error beta} {
    set error [value error $error]
    return [expr {(1.0 / $error - 1) / [value beta $beta]}]
}

proc flow::db {ratio} {
    return [expr {20 * log10([value ratio $ratio])}]
}

# a figure against its limit: returns {pass margin}
proc flow::judge {figure sense limit} {
    set figure [value figure $figure 0]
    set limit [value limit $limit 0]
    switch -- $sense {
        min {set margin [expr {$figure - $limit}]}
        max {set margin [expr {$limit - $figure}]}
        default {error "sizing: sense '$sense' must be min or max"}
    }
    return [list [expr {$margin >= 0}] $margin]
}

# worst entry of a dict of corner -> figure; sense min picks the least, max the greatest
proc flow::worst {figures sense} {
    if {$sense ni {min max}} {error "sizing: sense '$sense' must be min or max"}
    if {![dict size $figures]} {error "sizing: no figures to pick the worst from"}
    set pick {}
    dict for {corner figure} $figures {
        value "$corner figure" $figure 0
        if {$pick eq "" ||
            ($sense eq "min" && $figure < [lindex $pick 1]) ||
            ($sense eq "max" && $figure > [lindex $pick 1])} {
            set pick [list $corner $figure]
        }
    }
    return $pick
}

proc flow::loop_magnitude {f unity zeros poles} {
    set m [expr {$unity / $f}]
    foreach z $zeros {set m [expr {$m * hypot(1.0, $f / $z)}]}
    foreach p $poles {set m [expr {$m / hypot(1.0, $f / $p)}]}
    return $m
}

# Crossover and phase margin of a loop that integrates to unity at the given frequency,
# with real zeros and poles in Hz. Returns {crossover pm_deg}; the highest crossing counts.
proc flow::crossover {unity zeros poles} {
    variable pi
    set unity [value unity $unity]
    foreach frequency [concat $zeros $poles] {value "pole or zero" $frequency}

    # scan down from far above unity for the first point still above one, then bisect
    set step [expr {pow(10, 1.0 / 50)}]
    set high [expr {$unity * 1e3}]
    set low $high
    for {set i 0} {$i < 300} {incr i} {
        set low [expr {$low / $step}]
        if {[loop_magnitude $low $unity $zeros $poles] >= 1} break
        set high $low
    }
    if {[loop_magnitude $low $unity $zeros $poles] < 1} {
        error "sizing: the loop gain stays below one down to $low Hz"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[loop_magnitude $middle $unity $zeros $poles] >= 1} {set low $middle} else {set high $middle}
    }
    set f [expr {sqrt($low * $high)}]
    set phase 90.0
    foreach z $zeros {set phase [expr {$phase + atan($f / $z) * 180 / $pi}]}
    foreach p $poles {set phase [expr {$phase - atan($f / $p) * 180 / $pi}]}
    return [list $f $phase]
}
