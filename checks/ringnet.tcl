# Bare guard rings: one net on one port named tie, no device (RING_GDS lists the files)

# signoff's lvs refuses a cell without devices, so this stands in for it on the rings.
# Exit 0 pass, 1 a cell fails, 2 the check could not run.

proc ringnet_fail {code message} {
    puts stderr "ringnet: $message"
    exit $code
}

# Reads Magic's .ext and returns a list of faults, empty when the ring is one clean net
proc ringnet_judge {ext_file} {
    set faults {}
    set ports {}
    set nodes {}
    set substrate ""
    set devices 0
    set channel [open $ext_file]
    while {[gets $channel line] >= 0} {
        switch -- [lindex $line 0] {
            port {lappend ports [list [lindex $line 1] [lindex $line end]]}
            node {lappend nodes [lindex $line 1]}
            substrate {set substrate [lindex $line 1]}
            device - fet {incr devices}
        }
    }
    close $channel

    if {[llength $ports] != 1} {
        lappend faults "[llength $ports] ports ([join [lmap port $ports {lindex $port 0}] {, }]), not one"
    } else {
        lassign [lindex $ports 0] name layer
        if {$name ne "tie"} {lappend faults "the port is named $name, not tie"}
        if {![string match m* $layer]} {lappend faults "the port label sits on $layer, not on metal"}
    }
    if {$devices} {lappend faults "$devices devices, a bare ring holds none"}
    foreach node $nodes {
        if {$node ne "tie"} {lappend faults "a net $node apart from tie"}
    }
    # a p+ ring is the substrate itself; an n+ ring leaves the kit's substrate node apart
    if {$substrate ni {tie VSUBS}} {
        lappend faults "the substrate is a net $substrate"
    }
    if {$substrate ne "tie" && "tie" ni $nodes} {
        lappend faults "no net named tie"
    }
    return $faults
}

proc ringnet_check {gds work} {
    if {![file readable $gds]} {
        ringnet_fail 2 "$gds: no such file"
    }
    set cell [file rootname [file tail $gds]]
    if {[catch {gds read $gds} message]} {
        ringnet_fail 2 "$gds: can't be read: $message"
    }
    if {$cell ni [cellname list allcells]} {
        ringnet_fail 2 "$gds: holds no cell named $cell"
    }
    load $cell
    select top cell
    extract path $work
    extract all
    set ext_file [file join $work $cell.ext]
    if {![file exists $ext_file]} {
        ringnet_fail 2 "$gds: Magic wrote no extraction"
    }
    return [ringnet_judge $ext_file]
}

if {![info exists env(RING_GDS)] || [string trim $env(RING_GDS)] eq ""} {
    ringnet_fail 2 "no GDS given (set RING_GDS)"
}
set work [file normalize build/ringnet]
file mkdir $work

set failed 0
foreach gds $env(RING_GDS) {
    if {[catch {ringnet_check $gds $work} faults]} {
        ringnet_fail 2 "$gds: $faults"
    }
    set cell [file rootname [file tail $gds]]
    if {[llength $faults]} {
        puts "ringnet: $cell: FAIL: [join $faults {; }]"
        set failed 1
    } else {
        puts "ringnet: $cell: pass (one net on port tie, no device)"
    }
}
exit $failed
