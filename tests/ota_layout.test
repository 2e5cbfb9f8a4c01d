package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout ota.tcl]

# --- twins of the differential path ---
test twin-1.1 {a device of the p side has its n-side twin} -body {
    list [ota::twin Mctrlp] [ota::twin Mfolps] [ota::twin xsaop] [ota::twin Mdapp]
} -result {Mctrln Mfolns xsaon Mdapn}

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
    set item [ota::item Mcmsrc:8]
    list [dict get $item fingers] [dict get $item w] [dict get $item type]
} -result {8 5.0 pfet}

test items-1.2 {a name missing from the cell table stops} -body {
    ota::item Mnothing
} -returnCodes error -result {ota: no device 'Mnothing' in the cell table}

# --- stubs of the mirror cells ---
proc mag {name text {cell mirror_ota}} {
    set folder [file join [tcltest::configure -tmpdir] $name build mag]
    file mkdir $folder
    set channel [open [file join $folder $cell.mag] w]
    puts -nonewline $channel $text
    close $channel
    return [file join [tcltest::configure -tmpdir] $name]
}

set labels_good "magic\ntech sky130A\nmagscale 1 2\n<< metal2 >>\nrect 0 0 10 10\n<< labels >>\nrlabel metal2 0 2000 4000 2064 0 out1\nport 3 nsew\nrlabel metal2 0 2100 4000 2164 0 out2\nrlabel metal1 0 -252 4000 -170 0 b\n<< end >>\n"

test labels-1.1 {labels of a built cell come back in um, port lines skipped} -body {
    ota::read_labels [file join [mag good $labels_good] build mag mirror_ota.mag]
} -result {{out1 metal2 0.0 10.0 20.0 10.32} {out2 metal2 0.0 10.5 20.0 10.82} {b metal1 0.0 -1.26 20.0 -0.85}}

test labels-1.4 {without magscale the lengths are lambda, 0.01 um} -body {
    ota::read_labels [file join [mag plain [string map [list "magscale 1 2\n" ""] $labels_good]] build mag mirror_ota.mag]
} -result {{out1 metal2 0.0 20.0 40.0 20.64} {out2 metal2 0.0 21.0 40.0 21.64} {b metal1 0.0 -2.52 40.0 -1.7}}

test labels-1.5 {a magscale line that can't be read stops} -body {
    ota::read_labels [file join [mag badscale [string map {"magscale 1 2" "magscale 1 0"} $labels_good]] build mag mirror_ota.mag]
} -returnCodes error -match glob -result {ota: can't read the line 'magscale 1 0' of *}

test labels-1.2 {a label line that can't be read stops} -body {
    ota::read_labels [file join [mag garbled [string map {"0 out2" "out2"} $labels_good]] build mag mirror_ota.mag]
} -returnCodes error -match glob -result {ota: can't read the label line 'rlabel metal2 0 2100 4000 2164 out2' of *}

test labels-1.3 {a cell that was never built stops} -body {
    ota::read_labels [file join [tcltest::configure -tmpdir] nothing build mag mirror_ota.mag]
} -returnCodes error -match glob -result {ota: no built cell * build the primitives first}

test slots-1.1 {twin outputs of a mirror take stubs mirrored about its middle} -setup {
    set saved [list $ota::root $ota::cell_stubs]
    set ota::root [mag slots $labels_good]
    set ota::bbox {mirror_ota {0.0 -1.3 20.0 11.0}}
    set ota::cell_stubs {mirror_ota {out1 -6.4 out2 6.4 b {-4.0 4.0}}}
} -body {
    ota::slots mirror_ota
} -cleanup {
    lassign $saved ota::root ota::cell_stubs
} -result {{out1 3.600 10.160 metal2} {out2 16.400 10.660 metal2} {b 6.000 -1.055 metal1} {b 14.000 -1.055 metal1}}

test slots-1.2 {a planned pin that the cell doesn't label stops} -setup {
    set saved [list $ota::root $ota::cell_stubs]
    set ota::root [mag slots2 $labels_good]
    set ota::bbox {mirror_ota {0.0 -1.3 20.0 11.0}}
    set ota::cell_stubs {mirror_ota {j1 -8.0}}
} -body {
    ota::slots mirror_ota
} -cleanup {
    lassign $saved ota::root ota::cell_stubs
} -returnCodes error -result {ota: cell mirror_ota has no label j1}

test slots-1.3 {a MiM array's collector pins lift to the top of the cell, its ring pin stays on met3} -setup {
    set saved [list $ota::root $ota::cell_stubs]
    set ota::root [mag lift "magic\n<< labels >>\nrlabel metal3 1450 5590 3110 5650 0 p_mid\nrlabel metal3 -100 -100 414 5540 0 dummy\n<< end >>\n" caparray_bank_a]
    set ota::bbox {caparray_bank_a {-1.0 -1.0 83.0 58.5}}
    set ota::cell_stubs {caparray_bank_a {p_mid -16.0 dummy -39.43}}
} -body {
    ota::slots caparray_bank_a
} -cleanup {
    lassign $saved ota::root ota::cell_stubs
} -result {{p_mid 25.000 59.000 lift 56.200} {dummy 1.570 55.100 metal3}}

test spine-1.1 {a shared net's spine takes the axis, or the first column clear of a MiM row it crosses} -setup {
    set ota::layout_half 50.0
    set channels {{0 {} {{vr 5.0 0}} {}} {10 {} {} {}} {20 {} {{vr -5.0 10}} {}}}
    set blocked [lreplace $channels 1 1 {10 {} {} {{-10.0 10.0}}}]
} -body {
    list [ota::local_spine vr {vr {0 2}} $channels {} 1] [ota::local_spine vr {vr {0 2}} $blocked {} 1]
} -cleanup {
    unset ota::layout_half
} -result {0.000 -11.600}

foreach name {good garbled plain badscale slots slots2 lift} {file delete -force [file join [tcltest::configure -tmpdir] $name]}
cleanupTests
