package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tests rings]
if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)} else {set python python3}

# exit code and the check's lines, stdout and stderr together
proc guardring {args} {
    global root python
    set code [catch {exec $python [file join $root checks guardring.py] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status 1}
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^guardring: }]
    return [list $status [join $lines \n]]
}

proc case {name} {
    global cases
    return [file join $cases $name.gds]
}

exec $python [file join $root tests cases ring_cases.py] $cases

# clean cells
test guardring-1.1 {nmos inside a closed p+ ring passes} -body {
    guardring [case clean_nmos]
} -match glob -result {0 {*clean_nmos: pass (1 nmos gates in p+ rings*}}

test guardring-1.2 {pmos inside a closed n+ ring of its well passes} -body {
    guardring [case clean_pmos]
} -match glob -result {0 {*clean_pmos: pass (0 nmos gates in p+ rings, 1 n-wells with n+ rings, 1 pmos*}}

test guardring-1.3 {a side in two abutting pieces is still closed} -body {
    guardring [case p_abut]
} -match glob -result {0 {*p_abut: pass*}}

# broken rings
test guardring-2.1 {p+ ring cut by one 5 nm grid step fails} -body {
    guardring [case p_gap]
} -match glob -result {1 {*p_gap: FAIL: 1 nmos gates in no closed p+ ring*}}

test guardring-2.2 {n+ ring cut by one 5 nm grid step fails} -body {
    guardring [case n_gap]
} -match glob -result {1 {*n_gap: FAIL: *forms no closed loop*}}

test guardring-2.3 {ring halves that meet only at corners fail} -body {
    guardring [case p_corner]
} -match glob -result {1 {*p_corner: FAIL*}}

test guardring-2.4 {nmos outside the ring fails and is located} -body {
    guardring [case nmos_outside]
} -match glob -result {1 {*nmos_outside: FAIL: 1 nmos gates in no closed p+ ring, first at (5.000, 1.000) um}}

test guardring-2.5 {n-well without any n+ tap fails} -body {
    guardring [case well_no_ring]
} -match glob -result {1 {*well_no_ring: FAIL: n-well at * holds no n+ tap*}}

test guardring-2.6 {pmos in the well but beside its ring fails} -body {
    guardring [case pmos_outside_hole]
} -match glob -result {1 {*pmos_outside_hole: FAIL: 1 pmos gates in no closed n+ ring*}}

test guardring-2.7 {an n+ ring around nmos is the wrong kind} -body {
    guardring [case wrong_kind]
} -match glob -result {1 {*wrong_kind: FAIL: *wrong kind}}

test guardring-2.8 {a cell with nothing to check fails} -body {
    guardring [case nothing]
} -match glob -result {1 {*nothing: FAIL: nothing to check*}}

# several files: the worst verdict wins in either order
test guardring-3.1 {pass then fail exits 1} -body {
    lindex [guardring [case clean_nmos] [case p_gap]] 0
} -result 1

test guardring-3.2 {fail then pass exits 1} -body {
    lindex [guardring [case p_gap] [case clean_nmos]] 0
} -result 1

test guardring-3.3 {a file that can't be read outranks a failing one, either order} -body {
    list [lindex [guardring [case p_gap] [case missing]] 0] \
        [lindex [guardring [case missing] [case p_gap]] 0]
} -result {2 2}

# inputs the check can't use
test guardring-4.1 {no file given} -body {
    guardring
} -result {2 {guardring: no GDS given}}

test guardring-4.2 {missing file} -body {
    guardring [case missing]
} -match glob -result {2 {*missing.gds: no such file}}

test guardring-4.3 {garbled file} -setup {
    set garbled [file join $cases garbled.gds]
    set out [open $garbled w]
    puts $out "not a layout"
    close $out
} -body {
    guardring $garbled
} -match glob -result {2 {*garbled.gds: not a GDS stream file}}

test guardring-4.4 {a GDS cut short} -setup {
    set short [file join $cases short.gds]
    set in [open [case clean_nmos] rb]
    set data [read $in 60]
    close $in
    set out [open $short wb]
    puts -nonewline $out $data
    close $out
} -body {
    guardring $short
} -match glob -result {2 {*short.gds: *}}

test guardring-4.5 {two top cells} -body {
    guardring [case two_tops]
} -match glob -result {2 {*two_tops.gds: 2 top cells (first, second), not one}}

cleanupTests
