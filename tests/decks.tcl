# Helpers of the bench suites: files, the kit header, and ngspice runs that return
# the "name = number" lines of a deck as a dict.

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# kit at tt, the netlists that the cells place, and the schematic netlists of the cells
# with their own .include lines dropped, so that a deck runs from any folder
proc kit_header {includes cells} {
    set text ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    append text ".param vdd=1.8\n.option rshunt=1e12\n.temp 27\n"
    foreach file $includes {
        append text ".include $file\n"
    }
    foreach netlist $cells {
        set text_cell [read_file $netlist]
        regsub -all -line {^\.include .*$} $text_cell {} text_cell
        append text $text_cell\n
    }
    return $text
}

proc deck_figures {output} {
    set figures {}
    # echo lines, and meas lines with their "at=" or "from=" tail
    foreach {line key value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)(?:\s+\w+=.*)?$} $output] {
        if {[string is double -strict $value]} {dict set figures $key $value}
    }
    return $figures
}

# the figures of a finished run; an ngspice error or a vector it could not find stops
proc deck_result {name output} {
    if {[regexp -line {^(Error|.*failed!|.*not available).*$} $output line]} {error "ngspice reported '$line' on $name"}
    return [deck_figures $output]
}

# runs a deck in work and returns its figures
proc run_deck {work name text} {
    set path [file join $work $name.sp]
    write_file $path $text
    if {[catch {exec sh -c "cd '$work' && ngspice -b '$path'" 2>@1} output]} {error "ngspice failed on $name:\n$output"}
    write_file [file join $work $name.log] $output
    return [deck_result $name $output]
}

# runs several decks at once (name text ...) and returns name -> figures; the log and the
# exit status of each run are kept beside its deck
proc run_decks {work decks} {
    set commands {}
    foreach {name text} $decks {
        write_file [file join $work $name.sp] $text
        file delete [file join $work $name.status]
        lappend commands "(ngspice -b '$name.sp' > '$name.log' 2>&1; echo \$? > '$name.status') &"
    }
    exec sh -c "cd '$work' || exit 1; [join $commands { }] wait"
    set results {}
    foreach {name text} $decks {
        set status [file join $work $name.status]
        if {![file exists $status] || [string trim [read_file $status]] ne "0"} {error "ngspice failed on $name, see its log in $work"}
        dict set results $name [deck_result $name [read_file [file join $work $name.log]]]
    }
    return $results
}

# the lines of a deck file between two lines that start with the given text
proc bench_lines {file from to} {
    set text [read_file $file]
    set start [string first $from $text]
    set end [string first $to $text $start]
    if {$start < 0 || $end < 0} {error "the lines of $file between '$from' and '$to' are gone"}
    return [string range $text $start [expr {$end - 1}]]
}
