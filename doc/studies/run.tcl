# Study runner: tclsh doc/studies/run.tcl DECK CORNER, from the project root

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

if {[llength $argv] != 2} {
    fail "usage: tclsh doc/studies/run.tcl DECK CORNER"
}
lassign $argv deck corner

# process section and temperature
set corners {
    tt      {tt 27}
    tt_cold {tt -40}
    tt_hot  {tt 125}
    ss_cold {ss -40}
    ss_hot  {ss 125}
    ff_cold {ff -40}
    ff_hot  {ff 125}
}
if {![dict exists $corners $corner]} {
    fail "unknown corner $corner, expected one of: [dict keys $corners]"
}
lassign [dict get $corners $corner] process temp

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file exists $lib]} {
    fail "no $lib"
}

set source [file normalize [file join doc studies $deck.sp]]
if {![file exists $source]} {
    fail "no deck $source"
}

# deck copy with the model path, process and temperature filled in
set text {}
set found 0
foreach line [split [slurp $source] \n] {
    if {[regexp {^\.lib\s+\S*sky130\.lib\.spice} $line]} {
        set line ".lib $lib $process"
        incr found
    } elseif {[regexp {^\.temp\s} $line]} {
        set line ".temp $temp"
    }
    append text $line\n
}
if {$found != 1} {
    fail "$deck.sp must hold exactly one .lib line for sky130.lib.spice"
}

set run [file normalize [file join build studies $deck.$corner]]
file delete -force $run
file mkdir $run
spit [file join $run $deck.sp] $text

# The kit's models need HSPICE compatibility, which ngspice reads only from .spiceinit.
spit [file join $run .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"

cd $run
set status [catch {exec ngspice -b $deck.sp -o run.log 2>@1} message]
if {![file exists run.log]} {
    fail "ngspice did not start: $message"
}
set log [slurp run.log]
set pattern {^.*(?:[Ee]rror[: ]|ERROR|fatal|singular|[Tt]imestep too small|[Nn]o convergence|failed).*$}
set bad [regexp -line -all -inline $pattern $log]
if {$status || [llength $bad]} {
    puts stderr "run.tcl: ngspice failed on $deck at $corner, see $run/run.log"
    foreach line [lrange $bad 0 9] {
        puts stderr "  $line"
    }
    exit 1
}

# figures
set figures [regexp -line -all -inline {^[A-Za-z]\w* = \S+$} $log]
if {![llength $figures]} {
    fail "$deck printed no figures, see $run/run.log"
}
puts "$deck at $corner"
foreach line $figures {
    puts "  $line"
}
