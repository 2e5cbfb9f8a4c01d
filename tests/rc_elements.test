package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tests rc_elements]
if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)} else {set python python3}

# exit code and the script's lines, stdout and stderr together
proc rc_elements {args} {
    global root python
    set code [catch {exec $python [file join $root checks rc_elements.py] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status 1}
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

exec $python [file join $root tests cases rc_cases.py] $cases

# counts by net, in both orders of the file
foreach order {a b} {
    test rc_elements-1.$order "nets ranked by resistors whatever the file's order ($order)" -body {
        lindex [rc_elements [case order_$order.spice]] 1
    } -result [join {
        {rc_elements: 7 elements: 5 resistors, 1 capacitors, 1 devices}
        {rc_elements: net big: 3 resistors on 4 nodes, greatest degree 3 (big__label1xn2), 1 of 1 Mohm or more}
        {rc_elements: net small: 2 resistors on 3 nodes, greatest degree 2 (small__label2xt2), 0 of 1 Mohm or more}
    } \n]
}

test rc_elements-1.3 {values with SPICE suffixes, 1meg counted as 1 Mohm and 999.999k not} -body {
    lindex [rc_elements [case suffixes.spice]] 1
} -match glob -result {*net a: 2 resistors on 3 nodes, greatest degree 2 (a__label1xn2), 1 of 1 Mohm or more*net untied_substrate: 1 resistors*}

# broken netlists
test rc_elements-2.1 {a resistor line without its value can't be read} -body {
    rc_elements [case short_line.spice]
} -match glob -result {2 {*short_line.spice:2: unparsed resistor line}}

test rc_elements-2.2 {a value that is no number can't be read} -body {
    rc_elements [case bad_value.spice]
} -match glob -result {2 {*bad_value.spice:2: unparsed resistor line}}

test rc_elements-2.3 {an element of an unknown kind stops the count} -body {
    rc_elements [case unknown.spice]
} -match glob -result {2 {*unknown element 'Q1'}}

test rc_elements-2.4 {a netlist with no element fails} -body {
    rc_elements [case empty.spice]
} -match glob -result {2 {*holds no element}}

test rc_elements-2.5 {a missing netlist fails} -body {
    rc_elements [case none.spice]
} -match glob -result {2 {*none.spice: no such file}}

# the raw network by layer
test rc_elements-3.1 {resistors sorted by the layer at their middle} -body {
    rc_elements [case rc.spice] [case rc]
} -match glob -result "0 {*\n[join {
    {rc_elements: before reduction, net big: 4 resistors: tap ties 3 (1 contacts), met2 1 (0 contacts)}
    {rc_elements: before reduction, net small: 1 resistors: tap ties 1 (1 contacts)}
} \n]}"

test rc_elements-3.2 {a node outside the cell fails} -body {
    rc_elements [case rc.spice] [case rc_outside]
} -match glob -result {2 {*the resistor from label1x.n3 to label1x.n4 has its middle at (23.000, 2.200) um, outside the cell}}

test rc_elements-3.3 {a garbled rnode line fails} -body {
    rc_elements [case rc.spice] [case rc_garbled]
} -match glob -result {2 {*flat.res.ext:4: unparsed rnode line}}

test rc_elements-3.4 {a folder without flat.res.ext fails} -body {
    rc_elements [case rc.spice] [case rc_missing]
} -match glob -result {2 {*flat.res.ext: no such file}}

cleanupTests
