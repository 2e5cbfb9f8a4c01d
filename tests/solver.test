package require tcltest 2.5
namespace import tcltest::*

# The sign-off configurations solve with KLU, under which ngspice 45 refuses a noise
# analysis, so every noise analysis of a bench must follow an "option sparse" line.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests solver]
file mkdir $work
source [file join $root tests decks.tcl]

# the noise analyses of a deck that would run under KLU, as their lines
proc noise_under_klu {text} {
    set solver klu
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.?options?\s+(.*)$} $line -> words]} {
            foreach word [split $words] {
                switch -nocase -- $word sparse {set solver sparse} klu {set solver klu}
            }
        } elseif {[regexp -nocase {^\.?noise\s} $line] && $solver ne "sparse"} {
            lappend found $line
        }
    }
    return $found
}

proc decks_with_noise {} {
    global root
    set decks {}
    foreach path [lsort [glob [file join $root benches *.sp]]] {
        if {[regexp -nocase -line {^\s*\.?noise\s} [read_file $path]]} {lappend decks [file tail $path]}
    }
    return $decks
}

test klu-1.1 {ngspice refuses a noise analysis under KLU and runs it under Sparse} -body {
    set text "* noise under each solver\nV1 a 0 dc 0 ac 1\nR1 a b 1k\nC1 b 0 1p\n.options klu\n.control\n"
    append text "noise v(b) v1 dec 1 1k 1meg\necho \"klu_plot = \$curplot\"\noption sparse\n"
    append text "noise v(b) v1 dec 1 1k 1meg\necho \"sparse_plot = \$curplot\"\n.endc\n.end\n"
    write_file [file join $work rc.sp] $text
    set output [exec sh -c "cd '$work' && ngspice -b rc.sp" 2>@1]
    list [regexp {Noise simulation is not \(yet\) supported with 'option KLU'} $output] \
        [regexp -line {^klu_plot = const$} $output] [regexp -line {^sparse_plot = noise\d+$} $output]
} -result {1 1 1}

test klu-1.2 {every bench that runs a noise analysis switches to Sparse first} -body {
    set problems {}
    foreach deck [decks_with_noise] {
        foreach line [noise_under_klu [read_file [file join $root benches $deck]]] {
            lappend problems "$deck: $line"
        }
    }
    list [decks_with_noise] $problems
} -result {noise.sp {}}

test klu-1.3 {the noise bench without its sparse line fails the check} -body {
    set text [read_file [file join $root benches noise.sp]]
    set count [regsub -all -line {^\s*option sparse\s*$} $text {} copy]
    list $count [noise_under_klu $copy]
} -result {1 {{noise v(vop, von) vacp lin 2 1meg 30meg}}}

cleanupTests
