# gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps, for the OTA sizing
package require Tcl 8.6

namespace eval devices {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {
        tt      {tt 27}
        ss_cold {ss -40}
        ss_hot  {ss 125}
        ff_hot  {ff 125}
        tt_cold {tt -40}
        tt_hot  {tt 125}
        ff_cold {ff -40}
    }
    variable width 10
    variable supply 1.8
    variable drain 0.9
    variable memo {}
}

# decimal numbers only, because string is double also takes nan, inf and hex
proc devices::finite {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc devices::number {name value} {
    if {![finite $value]} {error "devices: $name '$value' is not a finite number"}
    return [expr {double($value)}]
}

proc devices::check_request {device l corner} {
    variable corners
    if {$device ni {nfet pfet}} {error "devices: device '$device' must be nfet or pfet"}
    if {[number length $l] <= 0} {error "devices: length $l must be above zero"}
    if {![dict exists $corners $corner]} {
        error "devices: corner '$corner' is not one of [dict keys $corners]"
    }
}

proc devices::deck {device l corner} {
    variable corners
    variable width
    variable supply
    variable drain
    check_request $device $l $corner
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "devices: PDK_ROOT is not set, so the sky130A models can't be found"
    }
    lassign [dict get $corners $corner] process temp
    set model sky130_fd_pr__${device}_01v8
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set inner "@m.xm.m$model"

    set text "* $model W=$width L=$l, |VGS| sweep at |VDS|=$drain V, $corner ($process, $temp C)\n"
    append text ".lib $library $process\n"
    append text ".temp $temp\n"
    append text ".options rshunt=1e12 seed=1\n\n"

    # pfet hangs from the supply, so gate and drain sit below it by the swept magnitudes
    if {$device eq "nfet"} {
        append text "Vsweep g 0 dc $drain\n"
        append text "Vds d 0 dc $drain\n"
        append text "xm d g 0 0 $model w=$width l=$l\n"
        set gate_source "v(g)"
    } else {
        append text "Vdd s 0 dc $supply\n"
        append text "Vsweep s g dc $drain\n"
        append text "Vsd s d dc $drain\n"
        append text "xm d g s s $model w=$width l=$l\n"
        set gate_source "$supply - v(g)"
    }

    append text "\n.control\n"
    append text "set num_threads=1\n"
    append text "save v(g)"
    foreach parameter {id gm gds vdsat vth} {append text " $inner\[$parameter\]"}
    append text "\ndc Vsweep 0.2 1.8 0.01\n\n"
    append text "let s_vgs = $gate_source\n"
    foreach parameter {id gm gds vdsat vth} {
        append text "let s_$parameter = abs($inner\[$parameter\])\n"
    }
    append text "let s_count = length(s_vgs)\n\n"

    # echo can't index a vector with a variable, so copy each entry into a scalar first
    append text "echo \"sweep $device $l $corner\"\n"
    append text "let s_index = 0\n"
    append text "while s_index < s_count\n"
    set fields {vgs id gm gds vdsat vth}
    foreach field $fields {append text "  let p_$field = s_$field\[s_index\]\n"}
    append text "  echo \"point"
    foreach field $fields {append text " \$&p_$field"}
    append text "\"\n"
    append text "  let s_index = s_index + 1\n"
    append text "end\n"
    append text "echo \"end \$&s_count\"\n"
    append text ".endc\n.end\n"
    return $text
}

proc devices::parse {text} {
    variable width
    if {[string trim $text] eq ""} {error "devices: the ngspice output is empty"}
    set lines [split [string map {\r {}} $text] \n]

    set starts [lsearch -all -regexp $lines {^sweep }]
    if {[llength $starts] != 1} {
        error "devices: the output holds [llength $starts] sweep lines, not 1"
    }
    set start [lindex $starts 0]
    if {![regexp {^sweep (nfet|pfet) (\S+) (\S+)$} [lindex $lines $start] -> device l corner]} {
        error "devices: sweep line '[lindex $lines $start]' does not parse"
    }

    set finish [lsearch -start $start -regexp $lines {^end }]
    if {$finish < 0} {error "devices: the $device $l $corner sweep has no end line"}
    if {![regexp {^end ([0-9]+)$} [lindex $lines $finish] -> count]} {
        error "devices: end line '[lindex $lines $finish]' does not parse"
    }

    set points {}
    foreach line [lrange $lines $start+1 $finish-1] {
        set fields [regexp -inline -all {\S+} $line]
        if {[lindex $fields 0] ne "point" || [llength $fields] != 7} {
            error "devices: line '$line' in the $device $l $corner sweep does not parse"
        }
        set point {}
        foreach key {vgs id gm gds vdsat vth} value [lrange $fields 1 end] {
            if {![finite $value]} {
                error "devices: $key '$value' in line '$line' is not a finite number"
            }
            set value [expr {double($value)}]
            if {$key in {id gm gds}} {set value [expr {$value / $width}]}
            dict set point $key $value
        }
        lappend points $point
    }

    if {[llength $points] == 0} {error "devices: the $device $l $corner sweep holds no point"}
    if {$count != [llength $points]} {
        error "devices: end says $count points but [llength $points] were read"
    }
    return [dict create device $device l $l corner $corner points $points]
}

# PATH is searched here because auto_execok keeps its first answer
proc devices::find_ngspice {} {
    if {![info exists ::env(PATH)]} {return ""}
    foreach folder [split $::env(PATH) :] {
        if {$folder eq ""} continue
        set candidate [file join $folder ngspice]
        if {[file isfile $candidate] && [file executable $candidate]} {return $candidate}
    }
    return ""
}

# Runs one deck in its own folder and returns what ngspice printed. Any error line fails,
# because ngspice exits with 0 even when its control block stops.
proc devices::simulate {folder text label} {
    set ngspice [find_ngspice]
    if {$ngspice eq ""} {error "devices: ngspice not found in PATH"}

    set folder [file normalize $folder]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel

    # ngspice runs inside the folder, and our own working folder is restored after it
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec -ignorestderr $ngspice -b deck.sp 2>@1} output options]
    } finally {
        cd $here
    }
    regsub {\n?child process exited abnormally$} $output {} output
    set log [file join $folder ngspice.log]
    set channel [open $log w]
    puts $channel $output
    close $channel

    # the progress line has no newline, so an error can start mid-line
    set errors [regexp -all -inline -line -nocase {^.*(?:error|singular matrix|timestep too small).*$} $output]
    set first [expr {[llength $errors] ? ": [string trim [lindex $errors 0]]" : ""}]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "devices: ngspice exited with [lindex $code 2] on $label$first (see $log)"
        }
        error "devices: ngspice failed on $label: [dict get $options -errorinfo] (see $log)"
    }
    if {[llength $errors]} {
        error "devices: ngspice reported an error on $label$first (see $log)"
    }
    return $output
}

proc devices::run {device l corner {folder ""}} {
    variable root
    set text [deck $device $l $corner]
    if {$folder eq ""} {set folder [file join $root build sizing ${device}_${l}_$corner]}
    set output [simulate $folder $text "$device $l $corner"]

    set table [parse $output]
    foreach {key value} [list device $device corner $corner] {
        if {[dict get $table $key] ne $value} {
            error "devices: the output is for $key [dict get $table $key], not $value"
        }
    }
    if {[dict get $table l] != $l} {error "devices: the output is for l [dict get $table l], not $l"}
    return $table
}

proc devices::cache {device l corner} {
    variable memo
    set key [list $device $l $corner]
    if {![dict exists $memo $key]} {dict set memo $key [run $device $l $corner]}
    return [dict get $memo $key]
}

# linear interpolation of every field against key, over points monotonic in key
proc devices::lookup {points key target label} {
    set value [number $label $target]
    set first [dict get [lindex $points 0] $key]
    set last [dict get [lindex $points end] $key]
    set low [expr {min($first, $last)}]
    set high [expr {max($first, $last)}]

    # rounding in gm / id can leave an end point a hair off its own value, so allow for it
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    if {$value < $low - $slack || $value > $high + $slack} {
        error [format "devices: %s %s lies outside the table's range %g to %g" $label $target $low $high]
    }
    set inside [expr {min(max($value, $low), $high)}]

    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        set x0 [dict get $previous $key]
        set x1 [dict get $point $key]
        if {($x0 - $inside) * ($x1 - $inside) <= 0} {
            set t [expr {$x0 == $x1 ? 0.0 : ($inside - $x0) / ($x1 - $x0)}]
            set result {}
            dict for {name y0} $previous {
                set y1 [dict get $point $name]
                dict set result $name [expr {$y0 + $t * ($y1 - $y0)}]
            }
            dict set result $key $value
            return $result
        }
        set previous $point
    }
    error "devices: $label $value was not bracketed by the table"
}

proc devices::points_of {table} {
    if {![dict exists $table points] || [llength [dict get $table points]] < 2} {
        error "devices: the table needs at least two points"
    }
    return [dict get $table points]
}

proc devices::operating_point {point} {
    set gm [dict get $point gm]
    set gds [dict get $point gds]
    set id [dict get $point id]
    if {$gds <= 0} {error "devices: gds is $gds at VGS [dict get $point vgs], so no intrinsic gain"}
    if {[dict exists $point gmid]} {
        set gmid [dict get $point gmid]
    } else {
        set gmid [expr {$gm / $id}]
    }
    return [dict create \
        gmid $gmid \
        vgs [dict get $point vgs] \
        id_per_um $id \
        gm_per_um $gm \
        vdsat [dict get $point vdsat] \
        vth [dict get $point vth] \
        gds_per_um $gds \
        intrinsic_gain [expr {$gm / $gds}]]
}

# The pfet models show a hump in gm/ID near threshold, so the lookup keeps to the
# stretch that falls steadily up to the top of the sweep and refuses anything above it.
proc devices::at_gmid {table gmid} {
    set monotonic {}
    foreach point [lreverse [points_of $table]] {
        set id [dict get $point id]
        if {$id <= 0} break
        dict set point gmid [expr {[dict get $point gm] / $id}]
        if {[llength $monotonic] && [dict get $point gmid] <= [dict get [lindex $monotonic 0] gmid]} break
        set monotonic [linsert $monotonic 0 $point]
    }
    if {[llength $monotonic] < 2} {error "devices: gm/ID does not fall anywhere at the top of the table"}
    return [operating_point [lookup $monotonic gmid $gmid gm/ID]]
}

proc devices::at_vgs {table vgs} {
    set points [points_of $table]
    set previous ""
    foreach point $points {
        if {$previous ne "" && [dict get $point vgs] <= $previous} {
            error "devices: VGS does not rise through the table"
        }
        set previous [dict get $point vgs]
    }
    return [operating_point [lookup $points vgs $vgs VGS]]
}

# VTH moves with the bias, so VGS - VTH is checked for a steady rise before the lookup
proc devices::at_vov {table vov} {
    set points {}
    set previous ""
    foreach point [points_of $table] {
        set overdrive [expr {[dict get $point vgs] - [dict get $point vth]}]
        if {$previous ne "" && $overdrive <= $previous} {
            error "devices: VGS - VTH does not rise through the table"
        }
        set previous $overdrive
        dict set point vov $overdrive
        lappend points $point
    }
    set result [lookup $points vov $vov "VGS - VTH"]
    return [dict merge [operating_point $result] [dict create vov [dict get $result vov]]]
}

# Operating points at a chosen bias. Each entry is a dict: name device l w id, and either
# mode hold with the magnitudes vds and vsb, or mode diode (gate on drain, source and body
# on the rail). A held device has its drain and source on voltage sources. One sweep of
# |VGS| finds the gate level that gives each its current, and the operating point is then
# taken there. A servo on the gate had found a second solution hundreds of volts beyond the
# supply, and a bounded servo would not converge, so the gate is not solved for.
proc devices::bias_deck {corner entries} {
    variable corners
    variable supply
    if {![dict exists $corners $corner]} {
        error "devices: corner '$corner' is not one of [dict keys $corners]"
    }
    if {![llength $entries]} {error "devices: no device to bias"}
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "devices: PDK_ROOT is not set, so the sky130A models can't be found"
    }
    lassign [dict get $corners $corner] process temp
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

    set text "* device operating points at $corner ($process, $temp C)\n"
    append text ".lib $library $process\n.temp $temp\n.options rshunt=1e12 seed=1\n\n"
    append text "Vdd vdd 0 dc $supply\nVsweep vsweep 0 dc 0\n"
    set names {}
    set probes {}
    set held {}
    foreach entry $entries {
        foreach key {name device l w id mode} {
            if {![dict exists $entry $key]} {error "devices: bias entry '$entry' has no $key"}
        }
        dict with entry {}
        check_request $device $l $corner
        if {![regexp {^[A-Za-z0-9_]+$} $name] || $name in $names} {
            error "devices: bias name '$name' is not a plain, unique word"
        }
        lappend names $name
        number width $w
        if {[number current $id] <= 0 || $w <= 0} {error "devices: $name needs a width and current above zero"}
        set model sky130_fd_pr__${device}_01v8
        set size "w=$w l=$l"
        set id [format %.6g $id]
        switch -- $mode {
            diode {
                if {$device eq "nfet"} {
                    append text "I_$name vdd d_$name dc $id\nx_$name d_$name d_$name 0 0 $model $size\n"
                } else {
                    append text "I_$name d_$name 0 dc $id\nx_$name d_$name d_$name vdd vdd $model $size\n"
                }
            }
            hold {
                foreach key {vds vsb} {
                    if {![dict exists $entry $key]} {error "devices: held device $name has no $key"}
                    if {[number $key [set $key]] < 0} {error "devices: $name $key [set $key] is below zero"}
                }
                if {$vds + $vsb > $supply} {error "devices: $name needs VDS + VSB within the supply"}
                # VGS is the common sweep plus the device's own Vg, which is set after the sweep
                if {$device eq "nfet"} {
                    append text "Vs_$name s_$name 0 dc $vsb\nVd_$name d_$name s_$name dc $vds\n"
                    append text "E_$name x_$name s_$name vsweep 0 1\nVg_$name g_$name x_$name dc 0\n"
                    append text "x_$name d_$name g_$name s_$name 0 $model $size\n"
                } else {
                    append text "Vs_$name vdd s_$name dc $vsb\nVd_$name s_$name d_$name dc $vds\n"
                    append text "E_$name s_$name x_$name vsweep 0 1\nVg_$name x_$name g_$name dc 0\n"
                    append text "x_$name d_$name g_$name s_$name vdd $model $size\n"
                }
                lappend held $name $id
            }
            default {error "devices: bias mode '$mode' of $name must be hold or diode"}
        }
        lappend probes $name "@m.x_$name.m$model"
    }

    append text "\n.control\nset num_threads=1\n"

    # the drain current returns through Vd, so i(Vd) is -ID for either type
    if {[llength $held]} {
        append text "dc Vsweep 0.2 $supply 0.001\n"
        foreach {name id} $held {
            append text "meas dc vg_$name find v(vsweep) when i(Vd_$name)=-$id\n"
        }
        append text "alter Vsweep dc = 0\n"
        foreach {name id} $held {
            append text "alter Vg_$name dc = \$&vg_$name\n"
        }
    }
    append text "op\n"
    foreach {name inner} $probes {
        set fields {}
        foreach parameter {id gm gds gmbs vgs vds vdsat vth} {
            append text "let b_$parameter = abs($inner\[$parameter\])\n"
            append fields " \$&b_$parameter"
        }
        append text "echo \"bias $name$fields\"\n"
    }
    append text "echo \"end [llength $names]\"\n.endc\n.end\n"
    return $text
}

# bias lines of the op run: dict name -> id gm gds gmbs vgs vds vdsat vth
proc devices::parse_bias {text names} {
    set result {}
    set count ""
    foreach line [split [string map {\r {}} $text] \n] {
        if {[string match "bias *" $line]} {
            set fields [regexp -inline -all {\S+} $line]
            if {[llength $fields] != 10} {error "devices: bias line '$line' does not parse"}
            set name [lindex $fields 1]
            if {$name ni $names} {error "devices: bias line for '$name', which was not asked for"}
            set point {}
            foreach key {id gm gds gmbs vgs vds vdsat vth} value [lrange $fields 2 end] {
                if {![finite $value]} {error "devices: $name $key '$value' is not a finite number"}
                dict set point $key [expr {double($value)}]
            }
            dict set result $name $point
        } elseif {[regexp {^end (\S*)$} $line -> count]} {
            break
        }
    }
    if {$count eq ""} {error "devices: the operating point run has no end line"}
    foreach name $names {
        if {![dict exists $result $name]} {error "devices: no bias line for $name"}
    }
    if {$count != [llength $names]} {error "devices: end says $count devices but [llength $names] were asked for"}
    return $result
}

# Runs the bias deck and checks that every held device sits where it was asked to
proc devices::bias {corner entries folder} {
    variable supply
    set text [bias_deck $corner $entries]
    set names [lmap entry $entries {dict get $entry name}]
    set points [parse_bias [simulate $folder $text "the device operating points at $corner"] $names]
    foreach entry $entries {
        set name [dict get $entry name]
        set point [dict get $points $name]
        set id [dict get $entry id]
        if {abs([dict get $point id] - $id) > 1e-3 * $id} {
            error "devices: $name carries [dict get $point id] A, not $id A"
        }
        if {[dict get $entry mode] eq "hold" && abs([dict get $point vds] - [dict get $entry vds]) > 2e-3} {
            error "devices: $name sits at VDS [dict get $point vds] V, not [dict get $entry vds] V"
        }
        if {[dict get $point vgs] > $supply} {
            error "devices: $name needs VGS [dict get $point vgs] V, beyond the supply"
        }
    }
    return $points
}
