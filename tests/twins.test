package require tcltest 2.5
namespace import tcltest::*

# The twin check on the OTA's cell table, on the made-up table tests/cases/twins/good.tcl and on
# copies of it with one line changed each

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases twins]

# exit status and output of the check, stdout and stderr together
proc twins {args} {
    global root
    set code [catch {exec tclsh [file join $root checks twins.tcl] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status 1}
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# tests/cases/twins/good.tcl under another cell name, with its lines changed by a string map
proc case {name {changes {}}} {
    global cases root
    if {$name eq "good"} {return [file join $cases good.tcl]}
    set channel [open [file join $cases good.tcl]]
    set text [read $channel]
    close $channel
    set text [string map [list "namespace eval good" "namespace eval $name" \
        {[file dirname [info script]] .. .. ..} [list $root] {*}$changes] $text]
    set path [file join [tcltest::configure -tmpdir] $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test twins-1.1 {the OTA's table passes, every side-bound group with its twin} -body {
    twins [file join $root schematic ota.tcl]
} -result {0 {ota: pass, 22 twin groups alike}}

test twins-1.2 {a made-up pair with shared tail and bank units passes; the pair's own sides count as shared} -body {
    twins [case good]
} -result {0 {good: pass, 3 twin groups alike}}

test twins-2.1 {the p-side sink a finger short fails} -body {
    twins [case short_p {{nfet Msinkp foldp bias VSS 80 2 16} {nfet Msinkp foldp bias VSS 75 2 15}}]
} -result {1 {short_p: FAIL: Msinkp (nfet_01v8, w 75, l 2, nf 15) against its twin Msinkn (nfet_01v8, w 80, l 2, nf 16)}}

test twins-2.2 {the n-side sink a finger short fails the same way} -body {
    twins [case short_n {{nfet Msinkn foldn bias VSS 80 2 16} {nfet Msinkn foldn bias VSS 75 2 15}}]
} -result {1 {short_n: FAIL: Msinkp (nfet_01v8, w 80, l 2, nf 16) against its twin Msinkn (nfet_01v8, w 75, l 2, nf 15)}}

test twins-2.3 {a twin of other width, length or device fails} -body {
    list [lindex [twins [case width {{nfet Mcasn von cas foldn 20 1 4} {nfet Mcasn von cas foldn 24 1 4}}]] 0] \
        [lindex [twins [case length {{nfet Mcasp vop cas foldp 20 1 4} {nfet Mcasp vop cas foldp 20 1.2 4}}]] 0] \
        [lindex [twins [case kind {{nfet Mcasn von cas foldn 20 1 4} {fet Mcasn pfet von cas foldn VSS 20 1 4}}]] 0]
} -result {1 1 1}

test twins-2.4 {a bank unit missing or of another size on one side fails} -body {
    list [twins [case unit {{cap Cn2 gn VSS 4 4} {}}]] [lindex [twins [case unit_size {{cap Cn2 gn VSS 4 4} {cap Cn2 gn VSS 4 5}}]] 0]
} -result {{1 {unit: FAIL: Cp1 (cap_mim_m3_1, w 4, l 4), Cp2 (cap_mim_m3_1, w 4, l 4) against its twin Cn1 (cap_mim_m3_1, w 4, l 4)}} 1}

test twins-2.5 {a side-bound device without any twin fails} -body {
    twins [case alone {{nfet Mcasn von cas foldn 20 1 4} {}}]
} -result {1 {alone: FAIL: Mcasp has no twin on B VSS D von G cas S foldn}}

test twins-3.1 {a table without twin nets, with an odd twin list or that does not load cannot be judged} -body {
    list [lindex [twins [case no_twins {{variable twins } {variable other }}]] 0] \
        [lindex [twins [case odd {{vop von gp gn} {vop von gp}}]] 0] \
        [lindex [twins [case broken {{nfet Mcasn von cas foldn 20 1 4} {nfet Mcasn von cas}}]] 0]
} -result {2 2 2}

test twins-3.2 {a missing table or none at all cannot be judged} -body {
    list [twins [file join $cases nothing.tcl]] [lindex [twins] 0]
} -result [list [list 2 "twins: cannot read [file join $cases nothing.tcl]"] 2]

test twins-3.3 {a table whose devices all sit on the axis has nothing to compare, which is no pass} -setup {
    set path [file join [tcltest::configure -tmpdir] axis.tcl]
    set channel [open $path w]
    puts $channel "namespace eval axis {variable twins {a b}; source [list [file join $root schematic table.tcl]]; pfet M1 x y VDD 1 1 1}"
    close $channel
} -body {
    twins $path
} -cleanup {
    file delete $path
} -result {2 {twins: axis: no device has a side, so nothing was compared}}

foreach name {short_p short_n width length kind unit unit_size alone no_twins odd broken} {
    file delete [file join [tcltest::configure -tmpdir] $name.tcl]
}

# a size table under tests/cases/twins with its text changed by a string map
proc sizes {name {changes {}}} {
    global cases
    set channel [open [file join $cases sizes.tcl]]
    set text [string map $changes [read $channel]]
    close $channel
    set path [file join [tcltest::configure -tmpdir] $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test twins-4.1 {a mirror whose two outputs have equal fingers passes, one group a pin pair} -body {
    twins --sizes [sizes sizes_good] [file join $cases mirror.tcl]
} -result {0 {mirror: pass, 2 twin groups alike}}

test twins-4.2 {output 2 of the sink mirror two units short fails} -body {
    twins --sizes [sizes sizes_short2 {{outputs {16 16}} {outputs {16 12}}}] [file join $cases mirror.tcl]
} -result {1 {mirror: FAIL: xsink (mirror_two) out1 on vop has 16 fingers against 12 of its twin out2 on von
mirror: FAIL: xsink (mirror_two) j1 on foldp has 16 fingers against 12 of its twin j2 on foldn}}

test twins-4.3 {output 1 short fails the same way, with the numbers the other way round} -body {
    twins --sizes [sizes sizes_short1 {{outputs {16 16}} {outputs {12 16}}}] [file join $cases mirror.tcl]
} -result {1 {mirror: FAIL: xsink (mirror_two) out1 on vop has 12 fingers against 16 of its twin out2 on von
mirror: FAIL: xsink (mirror_two) j1 on foldp has 12 fingers against 16 of its twin j2 on foldn}}

test twins-4.4 {a size table that can't be read fails to run} -body {
    twins --sizes [file join $cases no_such_sizes.tcl] [file join $cases mirror.tcl]
} -match glob -result {2 {twins: cannot read the size table *no_such_sizes.tcl}}

test twins-4.5 {a garbled size table fails to run} -body {
    twins --sizes [sizes sizes_garbled {"set prim::sizes \{" "set prim::sizes \{\{"}] [file join $cases mirror.tcl]
} -match glob -result {2 {twins: the size table * does not load: *}}

test twins-4.6 {a mirror pin past its outputs fails to run} -body {
    twins --sizes [sizes sizes_one {{outputs {16 16}} {outputs {16}}}] [file join $cases mirror.tcl]
} -result {2 {twins: mirror: mirror_two has no output 2 for pin out2}}

test twins-4.7 {--sizes without a file fails to run} -body {
    twins --sizes
} -result {2 {twins: --sizes needs a file}}

cleanupTests
