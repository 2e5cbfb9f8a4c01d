package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout ota.tcl]

# --- twins of the differential path ---
test twin-1.1 {a device of the p side has its n-side twin} -body {
    list [ota::twin Msinkp] [ota::twin Mfolps] [ota::twin xsaop] [ota::twin Mdapp]
} -result {Msinkn Mfolns xsaon Mdapn}

test twin-1.2 {a shared device has no twin} -body {
    ota::twin Mtail
} -returnCodes error -result {ota: 'Mtail' has no twin name}

test twin-1.3 {nets map to their twins in both directions, shared nets to themselves} -body {
    list [ota::twin_net vop] [ota::twin_net von] [ota::twin_net bgn] [ota::twin_net vr]
} -result {von vop bgp vr}

test twin-1.4 {every p-side device in the rows has a twin in the cell table} -body {
    set missing {}
    foreach row $ota::rows {
        foreach spec [dict get $row left] {
            set name [lindex [split $spec :] 0]
            if {$name in {bank_a bank_b}} continue
            if {[catch {ota::device [ota::twin $name]}]} {lappend missing $name}
        }
    }
    set missing
} -result {}

# --- tracks ---
test tracks-1.1 {shared nets come first, a twin pair shares one track} -body {
    ota::track_order {von VSS vop vr bgp}
} -result {VSS vr {vop von} bgp}

# --- stub spacing ---
test stubs-1.1 {stubs of two nets 0.7 um apart pass} -body {
    ota::check_stubs {{vop 1.0 0} {vr 1.7 0}} 0
} -result {}

test stubs-1.2 {stubs of two nets just under 0.7 um apart stop, in either order} -body {
    list [catch {ota::check_stubs {{vop 1.0 0} {vr 1.69 0}} 3} a] [catch {ota::check_stubs {{vr 1.69 0} {vop 1.0 0}} 3} b] $a
} -result {1 1 {ota: stubs of vop and vr at x 1.0 and 1.69 in row 3 are too close}}

test stubs-1.3 {stubs of one net may overlap} -body {
    ota::check_stubs {{vop 1.0 0} {vop 1.0 2}} 0
} -result {}

# --- items ---
test items-1.1 {a piece takes its finger count and the table's finger width} -body {
    set item [ota::item Mloadp:34]
    list [dict get $item fingers] [dict get $item w] [dict get $item type]
} -result {34 5.0 pfet}

test items-1.2 {a name missing from the cell table stops} -body {
    ota::item Mnothing
} -returnCodes error -result {ota: no device 'Mnothing' in the cell table}

cleanupTests
