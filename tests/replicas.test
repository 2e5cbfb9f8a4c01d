package require tcltest 2.5
namespace import tcltest::*

# Every replica in the benches (a kit device named XM<device> on copies of the DUT's nodes)
# has the size of the device of the OTA's cell table that it copies; XMpairn copies one side
# of the input pair primitive, and the sinks, loads and their cascodes copy one output of
# a mirror primitive.

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval ota {}
source [file join $root schematic ota.tcl]

# {bench line W L m} of every replica line in the benches
proc replicas {} {
    global root
    set found {}
    foreach path [lsort [glob [file join $root benches *.sp]]] {
        set channel [open $path]
        set number 0
        while {[gets $channel line] >= 0} {
            incr number
            if {![regexp {^XM(\w+) .*_copy.* L=(\S+) W=(\S+) nf=1 m=(\d+)$} $line -> name l w m]} continue
            lappend found [list [file tail $path]:$number M$name $w $l $m]
        }
        close $channel
    }
    return $found
}

# the input pair is the diffpair_ota primitive: one side's fingers from its netlist, as a table entry
proc pair_side {} {
    global root
    set channel [open [file join $root netlist diffpair_ota.spice]]
    set fingers 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^XA\d+ .* w=(\S+) l=(\S+)$} $line -> w l]} {incr fingers}
    }
    close $channel
    if {$fingers == 0} {error "no A-side finger in netlist/diffpair_ota.spice"}
    return [list Mpairn pfet_01v8 {} [list W [expr {$w * $fingers}] L $l nf $fingers]]
}

# the sinks and loads are outputs of mirror primitives: one side's mirror (XM) or cascode
# (XC) fingers from the netlist, as a table entry
proc mirror_side {cell prefix name type} {
    global root
    set channel [open [file join $root netlist $cell.spice]]
    set fingers 0
    while {[gets $channel line] >= 0} {
        if {[regexp "^${prefix}\\d+ .* w=(\\S+) l=(\\S+)\$" $line -> w l]} {incr fingers}
    }
    close $channel
    if {$fingers == 0} {error "no $prefix finger in netlist/$cell.spice"}
    return [list $name $type {} [list W [expr {$w * $fingers}] L $l nf $fingers]]
}

proc mirror_sides {} {
    set sides {}
    foreach {cell type names} {
        mirror_ota nfet_01v8 {XM1 Msinkp XM2 Msinkn XC1 Mncp XC2 Mncn}
        mirror_load pfet_01v8 {XM1 Mloadp XM2 Mloadn XC1 Mpcp XC2 Mpcn}
    } {
        foreach {prefix name} $names {lappend sides [mirror_side $cell $prefix $name $type]}
    }
    return $sides
}

# differences between a replica and its device in the table, empty when alike
proc replica_faults {found} {
    set faults {}
    set devices [concat $::ota::devices [list [pair_side]] [mirror_sides]]
    foreach replica $found {
        lassign $replica where name w l m
        set entry {}
        foreach device $devices {
            if {[lindex $device 0] eq $name} {set entry $device}
        }
        if {$entry eq ""} {
            lappend faults "$where: no $name in the cell table"
            continue
        }
        set params [lindex $entry 3]
        set fingers [dict get $params nf]
        set finger [expr {[dict get $params W] / double($fingers)}]
        if {abs($finger - $w) > 1e-9 || abs([dict get $params L] - $l) > 1e-9 || $fingers != $m} {
            lappend faults "$where: $name is W=$w L=$l m=$m, the table has $fingers x $finger/[dict get $params L]"
        }
    }
    return $faults
}

test replica-size-1.1 {the benches hold replicas, and every one has its device's size} -body {
    set found [replicas]
    list [expr {[llength $found] >= 20}] [replica_faults $found]
} -result {1 {}}

test replica-size-1.2 {a replica with the tail's old finger count, or a wrong length, is reported} -body {
    replica_faults {{x2.sp:69 Mtail 5 0.35 28} {x2.sp:70 Mtailc 5 1 80}}
} -result {{x2.sp:69: Mtail is W=5 L=0.35 m=28, the table has 56 x 5.0/0.35} {x2.sp:70: Mtailc is W=5 L=1 m=80, the table has 80 x 5.0/0.5}}

test replica-size-1.4 {a sink cascode replica with the old 13 fingers is reported} -body {
    replica_faults {{ota_dc.sp:55 Mncp 5 1 13}}
} -result {{ota_dc.sp:55: Mncp is W=5 L=1 m=13, the table has 16 x 5.0/1}}

test replica-size-1.3 {a replica of a device the table lacks is reported} -body {
    replica_faults {{ota_dc.sp:1 Mnothing 5 1 1}}
} -result {{ota_dc.sp:1: no Mnothing in the cell table}}

cleanupTests
