package require tcltest 2.5
namespace import tcltest::*

# The sign-off configurations solve with KLU. ngspice 45 refuses a noise analysis under KLU,
# and KLU misreads the extracted caparray_lg, so those benches must switch to Sparse first.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests solver]
file mkdir $work
source [file join $root tests decks.tcl]

# the analysis lines of a deck that would run under KLU, given KLU at the start
proc analyses_under_klu {text} {
    set solver klu
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.?options?\s+(.*)$} $line -> words]} {
            foreach word [split $words] {
                switch -nocase -- $word sparse {set solver sparse} klu {set solver klu}
            }
        } elseif {[regexp -nocase {^\.?(op|ac|dc|tran|noise|pz|tf|sens|disto)(\s|$)} $line] && $solver ne "sparse"} {
            lappend found $line
        }
    }
    return $found
}

proc noise_under_klu {text} {
    lsearch -all -inline -regexp -nocase [analyses_under_klu $text] {^\.?noise\s}
}

proc bench_text {name} {read_file [file join $::root benches $name.sp]}

proc without_sparse {text} {
    if {[regsub -all -line {^\s*option sparse\s*$} $text {} copy] != 1} {error "no single sparse line"}
    return $copy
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

test klu-1.2 {every bench that runs a noise analysis runs it under Sparse} -body {
    set decks {}
    set problems {}
    foreach path [lsort [glob [file join $root benches *.sp]]] {
        set text [read_file $path]
        if {![regexp -nocase -line {^\s*\.?noise\s} $text]} continue
        lappend decks [file tail $path]
        foreach line [noise_under_klu $text] {lappend problems "[file tail $path]: $line"}
    }
    list $decks $problems
} -result {noise.sp {}}

test klu-1.3 {the noise bench without its sparse line fails the check} -body {
    noise_under_klu [without_sparse [bench_text noise]]
} -result {{noise v(vop, von) vacp lin 2 1meg 30meg}}

test klu-1.4 {the caps bench runs every analysis under Sparse, and fails the check without its sparse line} -body {
    list [analyses_under_klu [bench_text caps]] [analyses_under_klu [without_sparse [bench_text caps]]]
} -result {{} {{tran 1n 900n}}}

cleanupTests
