package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing flow.tcl]
source [file join $root sizing devices.tcl]
source [file join $root sizing check.tcl]

proc read_case {name} {
    set channel [open [file join $::root tests cases $name]]
    set values {}
    foreach line [split [read $channel] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        dict set values {*}$line
    }
    close $channel
    return $values
}

# worked example of the thesis
test sizing-1.1 {the worked example gives the printed Ro, Gm and ID} -body {
    set case [read_case sizing_worked_example.txt]
    dict with case {}
    set ro [flow::output_resistance $cutoff_hz $cl_f]
    set gm [flow::transconductance $gain $ro]
    set id [flow::drain_current $gm $vov_v]
    list [expr {[format %.3f [expr {$ro / 1e3}]] == $ro_kohm}] \
        [expr {[format %.3f [expr {$gm * 1e3}]] == $gm_ms}] \
        [expr {[format %.3f [expr {$id * 1e3}]] == $id_ma}]
} -result {1 1 1}

test sizing-1.2 {GBW of the worked example is the 100 MHz of gain times cut-off} -body {
    set ro [flow::output_resistance 1e6 50e-12]
    format %.4f [expr {[flow::gbw [flow::transconductance 100 $ro] 50e-12] / 1e6}]
} -result 100.0000

# budgets just past each limit
test sizing-2.1 {tail headroom of 49 mV fails, 51 mV passes} -body {
    list [lindex [flow::judge 0.049 min 0.05] 0] [lindex [flow::judge 0.051 min 0.05] 0]
} -result {0 1}

test sizing-2.2 {tau of 5.71 ns fails, 5.69 ns passes} -body {
    list [lindex [flow::judge 5.71e-9 max 5.7e-9] 0] [lindex [flow::judge 5.69e-9 max 5.7e-9] 0]
} -result {0 1}

test sizing-2.3 {gain of 62.9 dB fails, 63.1 dB passes} -body {
    list [lindex [flow::judge 62.9 min 63] 0] [lindex [flow::judge 63.1 min 63] 0]
} -result {0 1}

test sizing-2.4 {supply of 401 uA fails, 399 uA passes} -body {
    list [lindex [flow::judge 401e-6 max 400e-6] 0] [lindex [flow::judge 399e-6 max 400e-6] 0]
} -result {0 1}

test sizing-2.5 {a doubled tail reading 429 uA is not caught, 431 uA is} -body {
    list [lindex [flow::judge 429e-6 min 430e-6] 0] [lindex [flow::judge 431e-6 min 430e-6] 0]
} -result {0 1}

test sizing-2.6 {settling error: 0.15 % needs 6.5 time constants} -body {
    set tau 5.7e-9
    list [expr {[flow::settling_error [expr {6.4 * $tau}] $tau] > 0.0015}] \
        [expr {[flow::settling_error [expr {6.6 * $tau}] $tau] < 0.0015}]
} -result {1 1}

test sizing-2.7 {finite-gain error of 0.25 % at beta 0.43 needs about 59.4 dB} -body {
    format %.1f [flow::db [flow::gain_for_error 0.0025 0.43]]
} -result 59.4

test sizing-2.8 {gm for tau: 1.6 pF, beta 0.43 and 5.7 ns need about 653 uS} -body {
    format %.0f [expr {[flow::gm_for_tau 1.6e-12 0.43 5.7e-9] * 1e6}]
} -result 653

test sizing-2.9 {feedback factor of the plan's capacitors is about 0.43} -body {
    format %.2f [flow::beta 0.53e-12 0.53e-12 0.12e-12 0.05e-12]
} -result 0.43

# worst corner, both orders
test sizing-3.1 {least of two, in both orders} -body {
    list [flow::worst {ss_cold 0.04 tt 0.30} min] [flow::worst {tt 0.30 ss_cold 0.04} min]
} -result {{ss_cold 0.04} {ss_cold 0.04}}

test sizing-3.2 {greatest of two, in both orders} -body {
    list [flow::worst {ff_hot 0.41 tt 0.30} max] [flow::worst {tt 0.30 ff_hot 0.41} max]
} -result {{ff_hot 0.41} {ff_hot 0.41}}

test sizing-3.3 {an unknown sense fails} -body {
    flow::worst {tt 1} least
} -returnCodes error -match glob -result {*sense 'least' must be min or max}

test sizing-3.4 {no figures fails} -body {
    flow::worst {} min
} -returnCodes error -match glob -result {*no figures*}

# bad inputs
test sizing-4.1 {a negative CL fails} -body {
    flow::output_resistance 1e6 -50e-12
} -returnCodes error -match glob -result {*'CL' = -50e-12 must be above zero}

test sizing-4.2 {a CL that is not a number fails} -body {
    flow::output_resistance 1e6 fifty
} -returnCodes error -match glob -result {*'CL' = 'fifty' is not a number}

test sizing-4.3 {nan is not taken as a number} -body {
    flow::transconductance nan 3183
} -returnCodes error -match glob -result {*'gain' = 'nan' is not a number}

# the ngspice check
test sizing-5.1 {op output parses} -body {
    set values [check::parse "value pair id -7.0e-05\nvalue pair gm 1.1e-3\ndone"]
    list [expr {[dict get $values pair id] == 7e-5}] [expr {[dict get $values pair gm] == 1.1e-3}]
} -result {1 1}

test sizing-5.2 {a garbled value line fails} -body {
    check::parse "value pair id\ndone"
} -returnCodes error -match glob -result {*can't read line*}

test sizing-5.3 {a run that did not finish fails} -body {
    check::parse "value pair id 7e-05"
} -returnCodes error -match glob -result {*did not finish}

test sizing-5.4 {a nan from the simulator fails} -body {
    check::parse "value pair gm nan\ndone"
} -returnCodes error -match glob -result {*not a number}

test sizing-5.5 {a missing ngspice fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $root build tests empty]
    file mkdir $::env(PATH)
} -body {
    check::run {} tt [file join $root build tests sizing]
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -result {devices: ngspice not found in PATH}

test sizing-5.6 {difference keeps its sign} -body {
    list [check::difference 100 120] [check::difference 100 80]
} -result {20.0 -20.0}

cleanupTests
