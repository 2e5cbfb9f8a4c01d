# Runs every tests/*.test suite; exits non-zero when any case fails.
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1 {*}$argv
file mkdir [tcltest::configure -tmpdir]

# runAllTests reports failures only in its output, so count them as each suite ends
namespace eval khatile {variable failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    if {$numTests(Failed) > 0} {set ::khatile::failed 1}
}
# a suite that stops while loading counts as failed too
set broken [tcltest::runAllTests]
exit [expr {$broken || $::khatile::failed}]
