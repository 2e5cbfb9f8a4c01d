# One cell to .mag and GDS (CELL=name, run from the project root)

set here [file dirname [file normalize [info script]]]
source [file join $here primitives common.tcl]
prim::load_all

proc build_cell {cell gds_dir mag_dir} {
    set block [file join $::here $cell.tcl]
    if {![dict exists $prim::sizes $cell] && ![file exists $block]} {
        error "build: no size named '$cell' in layout/primitives/sizes.tcl and no layout/$cell.tcl"
    }

    drc off
    snap internal
    # a stale .mag would be loaded and drawn over
    file delete -force [file join $mag_dir $cell.mag]
    load $cell -silent
    select top cell
    if {[box values] ne {0 0 1 1}} {
        error "build: cell $cell is not empty when loaded"
    }
    if {[dict exists $prim::sizes $cell]} {
        lassign [dict get $prim::sizes $cell] generator params
        if {$generator eq "guardring"} {
            set params [dict merge {x 0 y 0 pin tie index 1} $params]
        }
        prim::$generator $params
    } else {
        # a block of primitives: its subcells come from the built .mag files
        addpath $mag_dir
        uplevel #0 [list source $block]
        ${cell}::draw
    }

    select top cell
    file mkdir $gds_dir $mag_dir
    gds write [file join $gds_dir $cell.gds]
    save [file join $mag_dir $cell]

    drc on
    drc check
    drc catchup
    set errors [drc listall why]
    if {[llength $errors]} {
        foreach {why boxes} $errors {
            puts stderr "drc: $why ([llength $boxes] places, first [lindex $boxes 0])"
        }
    }
    puts "build: $cell drawn, [expr {[llength $errors] / 2}] kinds of Magic drc error"
}

if {[catch {
    build_cell $env(CELL) build/gds build/mag
} message]} {
    puts stderr "build: $message"
    exit 1
}
quit -noprompt
