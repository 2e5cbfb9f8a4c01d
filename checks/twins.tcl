# Twins of the differential path: every device on one side of a cell table has a twin on the
# other, of the same device, W, L and fingers, and the twin outputs of a primitive that serves
# both sides have the same fingers in the size table.
# Usage: tclsh checks/twins.tcl [--sizes SIZES.tcl] TABLE.tcl ...
# Exit 0 pass, 1 a cell fails, 2 the check could not run.

proc twins_fail {message} {
    puts stderr "twins: $message"
    exit 2
}

# the pins and nets of an entry, sorted by pin
proc twins_connections {entry} {
    set pairs {}
    foreach {pin net} [lindex $entry 2] {lappend pairs [list $pin $net]}
    return [concat {*}[lsort -index 0 $pairs]]
}

# the twin of a connection list: nets to their twins, and pins of a symmetric cell (the
# pair's two sides) to theirs
proc twins_mirror {connections pairs pin_pairs} {
    set mirrored {}
    foreach {pin net} $connections {lappend mirrored [list [twins_map $pin_pairs $pin] [twins_map $pairs $net]]}
    return [concat {*}[lsort -index 0 $mirrored]]
}

proc twins_map {pairs net} {
    set index [lsearch -exact $pairs $net]
    if {$index < 0} {return $net}
    return [lindex $pairs [expr {$index ^ 1}]]
}

# What is compared between twins: the device and W, L and fingers (nf); a cell instance
# has no parameters, and its symbol is its device.
proc twins_size {entry} {
    lassign $entry name symbol pins params
    set size [list device $symbol]
    foreach key {W L nf} {
        if {[dict exists $params $key]} {lappend size [string tolower $key] [dict get $params $key]}
    }
    return $size
}

proc twins_describe {names sizes} {
    set parts {}
    foreach name $names size $sizes {
        set words [list [dict get $size device]]
        foreach key {w l nf} {
            if {[dict exists $size $key]} {lappend words "$key [dict get $size $key]"}
        }
        lappend parts "$name ([join $words {, }])"
    }
    return [join $parts {, }]
}

# Fingers behind one pin of a primitive that serves both sides, or "" where its generator
# draws both sides alike by construction. Mirrors with several outputs give each output
# its own count.
proc twins_pin_size {sizes symbol pin} {
    if {![dict exists $sizes $symbol]} {return ""}
    lassign [dict get $sizes $symbol] generator params
    if {$generator ne "mirror" || ![regexp {^(?:out|j)([0-9]+)$} $pin -> index]} {return ""}
    if {![dict exists $params outputs]} {return ""}
    set outputs [dict get $params outputs]
    if {$index < 1 || $index > [llength $outputs]} {
        error "$symbol has no output $index for pin $pin"
    }
    return [lindex $outputs [expr {$index - 1}]]
}

# Returns {matched faults} for the twin pins of the primitives that serve both sides
proc twins_judge_cells {devices pin_pairs sizes} {
    set faults {}
    set matched 0
    foreach entry $devices {
        lassign $entry name symbol pins
        if {![dict exists $sizes $symbol]} continue
        foreach {a b} $pin_pairs {
            if {![dict exists $pins $a] || ![dict exists $pins $b]} continue
            set size_a [twins_pin_size $sizes $symbol $a]
            set size_b [twins_pin_size $sizes $symbol $b]
            if {$size_a eq "" && $size_b eq ""} continue
            if {$size_a ne $size_b} {
                lappend faults "$name ($symbol) $a on [dict get $pins $a] has $size_a fingers against\
                    $size_b of its twin $b on [dict get $pins $b]"
                continue
            }
            incr matched
        }
    }
    return [list $matched $faults]
}

# Returns {matched faults} for one table: devices are grouped by their connections, and the
# group of each side-bound connection set is compared with the group of its twin set, so
# that units in parallel (the bank capacitors) compare as a whole.
proc twins_judge {devices pairs {pin_pairs {}}} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "the twin nets must be pairs, got [llength $pairs] names"
    }
    set groups [dict create]
    foreach entry $devices {
        if {[llength $entry] != 4} {error "a table entry has [llength $entry] fields, not 4: $entry"}
        set connections [twins_connections $entry]
        if {[llength [lindex $entry 2]] % 2} {error "[lindex $entry 0] has an odd pin list: [lindex $entry 2]"}
        dict lappend groups $connections $entry
    }

    set faults {}
    set matched 0
    set seen {}
    dict for {connections entries} $groups {
        set twin_connections [twins_mirror $connections $pairs $pin_pairs]
        if {$twin_connections eq $connections} continue
        if {$connections in $seen} continue
        lappend seen $connections $twin_connections
        set names [lmap entry $entries {lindex $entry 0}]
        if {![dict exists $groups $twin_connections]} {
            lappend faults "[join $names {, }] has no twin on [join $twin_connections { }]"
            continue
        }
        set twin_entries [dict get $groups $twin_connections]
        set twin_names [lmap entry $twin_entries {lindex $entry 0}]
        set sizes [lsort [lmap entry $entries {twins_size $entry}]]
        set twin_sizes [lsort [lmap entry $twin_entries {twins_size $entry}]]
        if {$sizes ne $twin_sizes} {
            lappend faults "[twins_describe $names [lmap entry $entries {twins_size $entry}]] against its twin\
                [twins_describe $twin_names [lmap entry $twin_entries {twins_size $entry}]]"
            continue
        }
        incr matched
    }
    return [list $matched $faults]
}

# Reads a cell table into a namespace of its own; returns {cell devices twins twin_pins}
proc twins_read {path} {
    if {![file readable $path]} {twins_fail "cannot read $path"}
    set cell [file rootname [file tail $path]]
    namespace eval ::twins_table::$cell {}
    if {[catch {namespace eval ::twins_table::$cell [list source $path]} message]} {
        twins_fail "$path does not load: $message"
    }
    set space ::twins_table::${cell}::$cell
    if {![info exists ${space}::devices]} {twins_fail "$path defines no ${cell}::devices"}
    if {![info exists ${space}::twins]} {twins_fail "$path defines no ${cell}::twins"}
    set pin_pairs {}
    if {[info exists ${space}::twin_pins]} {set pin_pairs [set ${space}::twin_pins]}
    return [list $cell [set ${space}::devices] [set ${space}::twins] $pin_pairs]
}

# The size table of the primitives, as a dict cell -> {generator params}
proc twins_sizes {path} {
    if {![file readable $path]} {twins_fail "cannot read the size table $path"}
    namespace eval ::prim {}
    if {[catch {uplevel #0 [list source $path]} message]} {
        twins_fail "the size table $path does not load: $message"
    }
    if {![info exists ::prim::sizes]} {twins_fail "the size table $path defines no prim::sizes"}
    return $::prim::sizes
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set sizes_path [file join [file dirname [file dirname [file normalize [info script]]]] layout primitives sizes.tcl]
    if {[lindex $argv 0] eq "--sizes"} {
        if {[llength $argv] < 2} {twins_fail "--sizes needs a file"}
        set sizes_path [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] == 0} {twins_fail "no cell table given"}
    set sizes [twins_sizes $sizes_path]
    set status 0
    foreach path $argv {
        lassign [twins_read $path] cell devices pairs pin_pairs
        if {[catch {twins_judge $devices $pairs $pin_pairs} result]} {twins_fail "$cell: $result"}
        if {[catch {twins_judge_cells $devices $pin_pairs $sizes} inside]} {twins_fail "$cell: $inside"}
        lassign $result matched faults
        incr matched [lindex $inside 0]
        lappend faults {*}[lindex $inside 1]
        if {$matched == 0 && [llength $faults] == 0} {twins_fail "$cell: no device has a side, so nothing was compared"}
        foreach fault $faults {puts "$cell: FAIL: $fault"}
        if {[llength $faults]} {
            set status 1
        } else {
            puts "$cell: pass, $matched twin groups alike"
        }
    }
    exit $status
}
