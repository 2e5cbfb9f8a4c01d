package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tests ringnet]
set magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

# Runs the check on the given files; returns exit code and the ringnet lines
proc ringnet {args} {
    global root magic
    set ::env(RING_GDS) [join $args]
    set code [catch {exec -ignorestderr {*}$magic [file join $root checks ringnet.tcl] 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status 1}
    } else {
        set status 0
    }
    unset ::env(RING_GDS)
    set lines [lsearch -all -inline -regexp [split $output \n] {^ringnet: }]
    return [list $status [join $lines \n]]
}

proc case {name} {
    global cases
    return [file join $cases $name.gds]
}

file mkdir $cases
set ::env(CASE_DIR) $cases
exec -ignorestderr {*}$magic [file join $root tests cases ringnet_cases.tcl] >& [file join $cases draw.log]

test ringnet-1.1 {a closed p+ ring with one port passes} -body {
    ringnet [case clean_p]
} -match glob -result {0 {*clean_p: pass*}}

test ringnet-1.2 {an n+ ring with its well passes} -body {
    ringnet [case clean_n]
} -match glob -result {0 {*clean_n: pass*}}

test ringnet-2.1 {an island of metal is a second net} -body {
    ringnet [case island]
} -match glob -result {1 {*island: FAIL: a net *}}

test ringnet-2.2 {a device inside fails} -body {
    ringnet [case device]
} -match glob -result {1 {*device: FAIL:*devices*}}

test ringnet-2.3 {a second port fails} -body {
    ringnet [case two_ports]
} -match glob -result {1 {*two_ports: FAIL: 2 ports*}}

test ringnet-2.4 {a port not named tie fails} -body {
    ringnet [case wrong_name]
} -match glob -result {1 {*wrong_name: FAIL: the port is named b*}}

test ringnet-3.1 {a failing cell after a passing one fails the run} -body {
    ringnet [case clean_p] [case island]
} -match glob -result {1 {*clean_p: pass*island: FAIL*}}

test ringnet-3.2 {a failing cell before a passing one fails the run} -body {
    ringnet [case island] [case clean_p]
} -match glob -result {1 {*island: FAIL*clean_p: pass*}}

test ringnet-4.1 {a missing file can't be checked} -body {
    ringnet [case nothing_here]
} -match glob -result {2 {*nothing_here.gds: no such file}}

test ringnet-4.2 {a garbled file can't be checked} -setup {
    set garbled [case garbled]
    set channel [open $garbled w]
    puts $channel "not a stream file"
    close $channel
} -body {
    ringnet $garbled
} -match regexp -result {^2 \{?ringnet: .*garbled.gds}

test ringnet-4.3 {no file given can't be checked} -body {
    ringnet
} -match glob -result {2 {ringnet: no GDS given*}}

cleanupTests
