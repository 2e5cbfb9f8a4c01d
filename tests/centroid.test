package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tests centroid]
set sizes [file join $root tests cases centroid_sizes.tcl]
if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)} else {set python python3}

# exit code and the check's lines, stdout and stderr together
proc centroid {args} {
    global root python
    set code [catch {exec $python [file join $root checks centroid.py] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status 1}
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^centroid: }]
    return [list $status [join $lines \n]]
}

proc case {name} {
    global cases
    return [file join $cases $name.gds]
}

proc check_case {args} {
    global sizes
    set names [lmap name $args {case $name}]
    return [centroid --sizes $sizes {*}$names]
}

exec $python [file join $root tests cases centroid_cases.py] $cases

# the built cells
test centroid-1.1 {every built diffpair, mirror and caparray passes} -body {
    set built [lsort [glob -nocomplain [file join $root build gds diffpair_*.gds] [file join $root build gds mirror_*.gds] \
                          [file join $root build gds caparray_*.gds]]]
    list [llength $built] {*}[centroid {*}$built]
} -match glob -result {12 0 {centroid: caparray_bank_a: pass (4 capacitors of 15/1/15/1 units, mirror partners off by at most 0.0 nm in x * 0.0 nm in y *; divider p: pu 8320.0 nm in x and 2986.7 nm in y from the centroid of 15 pl units, 8839.8 nm apart, least 8839.8 nm; divider n: nu 8320.0 nm in x and 2986.7 nm in y from the centroid of 15 nl units, 8839.8 nm apart, least 8839.8 nm; 28 dummy units ring a 8 x 4 core)
centroid: caparray_bank_b: pass (4 capacitors of 2/1/2/1 units, * divider p: pu 0.0 nm in x and 0.0 nm in y from the centroid of 2 pl units, 0.0 nm apart, least 0.0 nm; divider n: nu 0.0 nm in x and 0.0 nm in y * least 0.0 nm; 14 dummy units ring a 3 x 2 core)
centroid: caparray_lg: pass*
centroid: caparray_sm: pass*
centroid: caparray_stage: pass (4 capacitors of 4/4/4/4 units, worst centroid offsets 0.0 nm in x *; 20 dummy units ring a 4 x 4 core)
centroid: diffpair_lg: pass (A 16 gates, B 16 gates, centroids 0.0 nm apart in x and 0.0 nm in y *2 and 2 (2 asked))
centroid: diffpair_ota: pass (A 16 gates, B 16 gates, * 1 and 1 (1 asked))
centroid: diffpair_sm: pass (A 8 gates, B 8 gates, * 1 and 1 (1 asked))
centroid: mirror_lg: pass (mirror gates A 4, B 28, cascode gates A 4, B 28; worst centroid offsets from side A 0.0 nm in x * and 0.0 nm in y *; dummy gates at the row ends: 1 and 1 (1 asked))
centroid: mirror_load: pass (mirror gates A 4, 1 68, 2 68, cascode gates A 4, 1 68, 2 68; worst centroid offsets from side A 0.0 nm in x * and 0.0 nm in y *; dummy gates at the row ends: 1 and 1, 1 and 1, 1 and 1, 1 and 1, 1 and 1 (1 asked))
centroid: mirror_ota: pass (mirror gates A 2, 1 16, 2 16, cascode gates A 2, 1 16, 2 16; worst centroid offsets from side A 0.0 nm in x * and 0.0 nm in y *; dummy gates at the row ends: 1 and 1 (1 asked))
centroid: mirror_sm: pass (mirror gates A 2, B 4, cascode gates A 2, B 4; worst centroid offsets from side A 0.0 nm in x * and 0.0 nm in y *; dummy gates at the row ends: 1 and 1 (1 asked))}}

# pair centroids around the 10 nm tolerance
test centroid-2.1 {a common-centroid row passes} -body {
    check_case pair_clean
} -match glob -result {0 {*pair_clean: pass (A 4 gates, B 4 gates, centroids 0.0 nm apart in x and 0.0 nm in y*}}

test centroid-2.2 {sides 11 nm apart in x fail} -body {
    check_case pair_x_past
} -result {1 {centroid: pair_x_past: FAIL: side centroids 11.0 nm apart in x (tolerance 10 nm)}}

test centroid-2.3 {sides 9 nm apart in x pass} -body {
    check_case pair_x_inside
} -match glob -result {0 {*pair_x_inside: pass (*centroids 9.0 nm apart in x and 0.0 nm in y*}}

test centroid-2.4 {sides 11 nm apart in y fail} -body {
    check_case pair_y_past
} -result {1 {centroid: pair_y_past: FAIL: side centroids 11.0 nm apart in y (tolerance 10 nm)}}

test centroid-2.5 {sides 9 nm apart in y pass} -body {
    check_case pair_y_inside
} -match glob -result {0 {*pair_y_inside: pass (*0.0 nm apart in x and 9.0 nm in y*}}

test centroid-2.6 {the same row with the sides named the other way reads the same} -body {
    check_case pair_x_past_swapped
} -result {1 {centroid: pair_x_past_swapped: FAIL: side centroids 11.0 nm apart in x (tolerance 10 nm)}}

test centroid-2.7 {a row with no gate on db fails} -body {
    check_case pair_one_side
} -result {1 {centroid: pair_one_side: FAIL: side B (drain db) has no gate}}

test centroid-2.8 {a side gate on the other side's gate net fails} -body {
    check_case pair_crossed_gate
} -match glob -result {1 {*pair_crossed_gate: FAIL: side A gate at (0.945, 0.250) um is on net gb, not ga;*}}

# dummies at the row ends
test centroid-3.1 {two dummies at each end where two are asked pass} -body {
    check_case pair_two_dummies
} -match glob -result {0 {*pair_two_dummies: pass (*2 and 2 (2 asked))}}

test centroid-3.2 {one dummy at each end where two are asked fails} -body {
    check_case pair_two_asked
} -result {1 {centroid: pair_two_asked: FAIL: row at (0.000, 0.000) um has 1 and 1 dummy gates at its ends, 2 asked}}

test centroid-3.3 {no dummy at the left end fails} -body {
    check_case pair_no_left_dummy
} -result {1 {centroid: pair_no_left_dummy: FAIL: row at (0.000, 0.000) um has 0 and 1 dummy gates at its ends, 1 asked}}

# MiM arrays
test centroid-4.1 {a common-centroid array in a full dummy ring passes} -body {
    check_case array_clean
} -match glob -result {0 {*array_clean: pass (2 capacitors of 2/2 units, *; 12 dummy units ring a 2 x 2 core)}}

test centroid-4.2 {capacitors 11 nm apart in x fail} -body {
    check_case array_x_past
} -result {1 {centroid: array_x_past: FAIL: centroids of c1 and c2 11.0 nm apart in x (tolerance 10 nm)}}

test centroid-4.3 {capacitors 9 nm apart in x pass} -body {
    check_case array_x_inside
} -match glob -result {0 {*array_x_inside: pass (*offsets 9.0 nm in x (c1, c2) and 0.0 nm in y*}}

test centroid-4.4 {capacitors 11 nm apart in y fail} -body {
    check_case array_y_past
} -result {1 {centroid: array_y_past: FAIL: centroids of c1 and c2 11.0 nm apart in y (tolerance 10 nm)}}

test centroid-4.5 {capacitors 9 nm apart in y pass} -body {
    check_case array_y_inside
} -match glob -result {0 {*array_y_inside: pass (*0.0 nm in x (c1, c2) and 9.0 nm in y*}}

test centroid-4.6 {the same array with the capacitors named the other way reads the same} -body {
    check_case array_x_past_swapped
} -result {1 {centroid: array_x_past_swapped: FAIL: centroids of c1 and c2 11.0 nm apart in x (tolerance 10 nm)}}

test centroid-4.7 {the worst pair is found whichever capacitor is off most} -body {
    list [check_case array_worst_first] [check_case array_worst_last]
} -result {{1 {centroid: array_worst_first: FAIL: centroids of c1 and c2 20.0 nm apart in x (tolerance 10 nm)}} {1 {centroid: array_worst_last: FAIL: centroids of c2 and c3 20.0 nm apart in x (tolerance 10 nm)}}}

test centroid-4.8 {a gap in the dummy ring fails} -body {
    check_case array_ring_gap
} -result {1 {centroid: array_ring_gap: FAIL: no MiM unit at row 0 column 2 of the 4 x 4 grid}}

test centroid-4.9 {a capacitor with a top pin and no unit fails} -body {
    check_case array_one_cap
} -result {1 {centroid: array_one_cap: FAIL: capacitor c2 has no MiM unit}}

# MiM dividers: partners mirrored, each upper unit where its divider's units allow it nearest its lower ones
test centroid-4.10 {a divider array mirrored about its middle passes} -body {
    check_case divider_clean
} -match glob -result {0 {*divider_clean: pass (4 capacitors of 2/1/2/1 units, mirror partners off by at most 0.0 nm in x (nl, pl) and 0.0 nm in y (nl, pl) (tolerance 10 nm); divider p: pu 0.0 nm in x and 0.0 nm in y from the centroid of 2 pl units, 0.0 nm apart, least 0.0 nm; divider n: *; 14 dummy units ring a 3 x 2 core)}}

test centroid-4.11 {a divider array whose p and n are not mirror images fails} -body {
    check_case divider_not_mirror
} -result {1 {centroid: divider_not_mirror: FAIL: centroids of nu and pu are no mirror images: 4000.0 nm off in y (tolerance 10 nm); divider n: nu sits 6000.0 nm from the centroid of nl, 6000.0 nm more than the least its units allow (0.0 nm, tolerance 10 nm)}}

test centroid-4.12 {partners 11 nm off mirror images in x fail, 9 nm pass} -body {
    list [check_case divider_x_past] [lindex [check_case divider_x_inside] 0]
} -result {{1 {centroid: divider_x_past: FAIL: centroids of nu and pu are no mirror images: 11.0 nm off in x (tolerance 10 nm)}} 0}

test centroid-4.13 {partners 11 nm apart in y fail, 9 nm pass} -body {
    list [check_case divider_y_past] [lindex [check_case divider_y_inside] 0]
} -result {{1 {centroid: divider_y_past: FAIL: centroids of nu and pu are no mirror images: 11.0 nm off in y (tolerance 10 nm)}} 0}

test centroid-4.14 {the worst partners are found whichever pair is off most} -body {
    list [check_case divider_worst_first] [check_case divider_worst_last]
} -result {{1 {centroid: divider_worst_first: FAIL: centroids of nl and pl are no mirror images: 20.0 nm off in x (tolerance 10 nm)}} {1 {centroid: divider_worst_last: FAIL: centroids of nu and pu are no mirror images: 20.0 nm off in x (tolerance 10 nm)}}}

test centroid-4.15 {uppers 10.7 nm further than their best place fail, with the best unit below or above} -body {
    list [check_case divider_upper_past] [lindex [check_case divider_upper_past_low] 0]
} -result {{1 {centroid: divider_upper_past: FAIL: divider p: pu sits 2682.7 nm from the centroid of pl, 10.7 nm more than the least its units allow (2672.0 nm, tolerance 10 nm); divider n: nu sits 2682.7 nm from the centroid of nl, 10.7 nm more than the least its units allow (2672.0 nm, tolerance 10 nm)}} 1}

test centroid-4.16 {uppers 9.3 nm further than their best place pass} -body {
    check_case divider_upper_inside
} -match glob -result {0 {*divider p: pu 0.0 nm in x and 2680.7 nm in y from the centroid of 3 pl units, 2680.7 nm apart, least 2671.3 nm*}}

test centroid-4.17 {a divider drawn with two upper units fails} -body {
    check_case divider_two_uppers
} -result {1 {centroid: divider_two_uppers: FAIL: divider p: pu has 2 MiM units, not one; divider n: nu has 2 MiM units, not one}}

test centroid-4.18 {a divider unit with its bottom plate on neither in nor gnd fails} -body {
    check_case divider_bad_plate
} -match glob -result {1 {centroid: divider_bad_plate: FAIL: MiM unit at (5.000, 5.000) um of divider p has its bottom plate on net x, neither p_in nor p_gnd;*}}

test centroid-4.19 {a divider of the size table without its mid pin fails} -body {
    check_case divider_no_mid
} -result {1 {centroid: divider_no_mid: FAIL: divider q has no pin q_mid}}

# inputs the check can't use
test centroid-5.1 {a missing GDS can't be checked} -body {
    check_case absent
} -match glob -result {2 {centroid: */absent.gds: no such file}}

test centroid-5.2 {a garbled GDS can't be checked} -body {
    check_case garbled
} -match glob -result {2 {centroid: */garbled.gds: can't be read: *}}

test centroid-5.3 {a GDS with two top cells can't be checked} -body {
    check_case two_tops
} -match glob -result {2 {centroid: */two_tops.gds: 2 top cells (array_clean, pair_clean), not one}}

test centroid-5.4 {an unknown layer map can't be used} -body {
    centroid --kit nokit --sizes $sizes [case pair_clean]
} -result {2 {centroid: no layer map for kit 'nokit' (known: sky130)}}

test centroid-5.5 {a cell missing from the size table can't be checked} -body {
    check_case stranger
} -match glob -result {2 {centroid: */stranger.gds: cell stranger is not in the size table}}

test centroid-5.6 {a pair without dummies in the size table can't be checked} -body {
    check_case pair_no_dummies
} -match glob -result {2 {centroid: */pair_no_dummies.gds: the size table gives no dummies for pair_no_dummies}}

test centroid-5.7 {a cell of another generator can't be checked} -body {
    check_case ring_only
} -match glob -result {2 {*ring_only is a guardring; the check knows diffpair, mirror and caparray cells}}

test centroid-5.8 {a garbled size table can't be read} -setup {
    set bad [file join $cases bad_sizes.tcl]
    set channel [open $bad w]
    puts $channel "set prim::sizes \{pair_clean \{diffpair"
    close $channel
} -body {
    centroid --sizes $bad [case pair_clean]
} -match glob -result {2 {centroid: size table */bad_sizes.tcl can't be read: *}}

test centroid-5.11 {an array of unequal unit counts without a map in the size table can't be checked} -body {
    check_case divider_no_map
} -match glob -result {2 {centroid: */divider_no_map.gds: divider_no_map holds capacitors of unequal unit count, and the size table gives no map to pair them across the middle}}

test centroid-5.12 {a garbled divider in the size table can't be read} -setup {
    set bad [file join $cases bad_dividers.tcl]
    set channel [open $bad w]
    puts $channel "set prim::sizes \{divider_clean \{caparray \{w 2 l 2 rows 3 columns 2 map \{\{pl nl\} \{pu nu\} \{pl nl\}\} dividers \{p \{upper pu\}\}\}\}\}"
    close $channel
} -body {
    centroid --sizes $bad [case divider_clean]
} -match glob -result {2 {centroid: size table */bad_dividers.tcl can't be read: *lower*}}

test centroid-5.9 {a missing size table can't be read} -body {
    centroid --sizes [file join $cases absent.tcl] [case pair_clean]
} -match glob -result {2 {centroid: size table */absent.tcl: no such file}}

test centroid-5.10 {no GDS given fails} -body {
    centroid
} -result {2 {centroid: no GDS given}}

# several files: the worst verdict wins in either order
test centroid-6.1 {pass then fail exits 1, fail then pass exits 1} -body {
    list [lindex [check_case pair_clean pair_x_past] 0] [lindex [check_case pair_x_past pair_clean] 0]
} -result {1 1}

test centroid-6.2 {a file that can't be read outranks a failing one, in either order} -body {
    list [lindex [check_case garbled pair_x_past] 0] [lindex [check_case pair_x_past garbled] 0]
} -result {2 2}

# the planted faults on real cells, against the offsets their geometry gives
proc patched {patch cells} {
    global root python
    set copy [file join $root build tests centroid_copy]
    file delete -force $copy
    file mkdir [file join $copy build gds] [file join $copy build mag]
    file copy [file join $root layout] [file join $copy layout]
    exec patch -p1 -s -d $copy -i [file join $root tests faults $patch.patch]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $copy
    foreach cell $cells {
        set ::env(CELL) $cell
        exec magic -dnull -noconsole -rcfile $rc layout/build.tcl >& [file join $copy build $cell.log]
        unset ::env(CELL)
    }
    cd $here
    return $copy
}

test centroid-7.1 {AABB BAAB puts diffpair_ota's sides one unit, 2 (l + 0.36) um, apart} -body {
    set copy [patched pair_not_centroid diffpair_ota]
    set expected [format %.1f [expr {2 * (0.5 + 0.36) * 1000}]]
    set result [centroid [file join $copy build gds diffpair_ota.gds]]
    list $expected $result
} -cleanup {
    file delete -force [file join $root build tests centroid_copy]
} -result {1720.0 {1 {centroid: diffpair_ota: FAIL: side centroids 1720.0 nm apart in x (tolerance 10 nm)}}}

test centroid-7.2 {two caparray_stage units swapped put c1n and c1p half a column pitch apart} -body {
    set copy [patched caps_not_centroid caparray_stage]
    # column pitch: unit 8 um, bottom tracks 2.5 um, space 1.0 um, top tracks 2.9 um
    set expected [format %.1f [expr {(8 + 2.5 + 1.0 + 2.9) / 2 * 1000}]]
    set result [centroid [file join $copy build gds caparray_stage.gds]]
    list $expected $result
} -cleanup {
    file delete -force [file join $root build tests centroid_copy]
} -result {7200.0 {1 {centroid: caparray_stage: FAIL: centroids of c1n and c1p 7200.0 nm apart in x (tolerance 10 nm)}}}

test centroid-7.3 {diffpair_ota drawn without dummies fails on both row ends} -body {
    set copy [patched pair_dummies_removed diffpair_ota]
    centroid [file join $copy build gds diffpair_ota.gds]
} -cleanup {
    file delete -force [file join $root build tests centroid_copy]
} -result {1 {centroid: diffpair_ota: FAIL: row at (0.000, 0.000) um has 0 and 0 dummy gates at its ends, 1 asked}}

# mirrors: sides by their joint and drain nets, against the input side
test centroid-8.1 {a mirror row of two outputs in common centroid passes} -body {
    check_case mirror_clean
} -result {0 {centroid: mirror_clean: pass (mirror gates A 2, 1 4, 2 4, cascode gates A 2, 1 4, 2 4; worst centroid offsets from side A 0.0 nm in x (side 1 mirror gates) and 0.0 nm in y (side 1 mirror gates) (tolerance 10 nm); dummy gates at the row ends: 1 and 1 (1 asked))}}

test centroid-8.2 {three rows with their counts mirrored about the middle row pass} -body {
    check_case mirror_rows
} -match glob -result {0 {*mirror_rows: pass (mirror gates A 2, 1 16, 2 12, *0.0 nm in x * and 0.0 nm in y *1 and 1, 1 and 1, 1 and 1 (1 asked))}}

test centroid-8.3 {a mirror whose joints carry no contact finds its mirror gates across them} -body {
    check_case mirror_plain
} -match glob -result {0 {*mirror_plain: pass (mirror gates A 2, B 8, cascode gates A 2, B 8; *}}

test centroid-8.4 {an output 11 nm off the input in x fails, 9 nm passes} -body {
    list [check_case mirror_x_past] [check_case mirror_x_inside]
} -match glob -result {{1 {centroid: mirror_x_past: FAIL: side 1 mirror gates 11.0 nm off side A's in x (tolerance 10 nm); side 1 cascode gates 11.0 nm off side A's in x (tolerance 10 nm)}} {0 {*mirror_x_inside: pass (*9.0 nm in x (side 1 mirror gates)*}}}

test centroid-8.5 {an output 11 nm off the input in y fails, 9 nm passes} -body {
    list [check_case mirror_y_past] [check_case mirror_y_inside]
} -match glob -result {{1 {centroid: mirror_y_past: FAIL: side 1 mirror gates 11.0 nm off side A's in y (tolerance 10 nm); side 1 cascode gates 11.0 nm off side A's in y (tolerance 10 nm)}} {0 {*mirror_y_inside: pass (*9.0 nm in y (side 1 mirror gates)*}}}

test centroid-8.6 {without joint pins an output 11 nm off fails} -body {
    check_case mirror_plain_x_past
} -result {1 {centroid: mirror_plain_x_past: FAIL: side B mirror gates 11.0 nm off side A's in x (tolerance 10 nm); side B cascode gates 11.0 nm off side A's in x (tolerance 10 nm)}}

test centroid-8.7 {the worst output is named whichever is off most} -body {
    list [check_case mirror_worst_first] [check_case mirror_worst_last]
} -match glob -result {{0 {*mirror_worst_first: pass (*8.0 nm in x (side 1 mirror gates)*}} {0 {*mirror_worst_last: pass (*8.0 nm in x (side 2 mirror gates)*}}}

# the input unit swapped with its output 2 neighbour moves A by one unit pitch, 2.94 um,
# and output 2 by half of one the other way
foreach {name where} {left {on its left} right {on its right}} {
    test centroid-8.8.$name "the input unit swapped with an output unit $where fails" -body {
        check_case mirror_swap_$name
    } -result [list 1 "centroid: mirror_swap_$name: FAIL: side 1 mirror gates 2940.0 nm off side A's in x (tolerance 10 nm); side 2 mirror gates 4410.0 nm off side A's in x (tolerance 10 nm); side 1 cascode gates 2940.0 nm off side A's in x (tolerance 10 nm); side 2 cascode gates 4410.0 nm off side A's in x (tolerance 10 nm)"]
}

test centroid-8.9 {a mirror row without its left dummy fails} -body {
    check_case mirror_no_left_dummy
} -result {1 {centroid: mirror_no_left_dummy: FAIL: row at (0.000, 0.000) um has 0 and 1 dummy gates at its ends, 1 asked}}

test centroid-8.10 {the middle row of three without its right dummy fails} -body {
    check_case mirror_rows_dummy
} -result {1 {centroid: mirror_rows_dummy: FAIL: row at (0.000, 3.000) um has 1 and 0 dummy gates at its ends, 1 asked}}

test centroid-8.11 {one dummy at each end where the size table asks two fails} -body {
    check_case mirror_two_asked
} -result {1 {centroid: mirror_two_asked: FAIL: row at (0.000, 0.000) um has 1 and 1 dummy gates at its ends, 2 asked}}

test centroid-8.12 {an output pin with no gate fails} -body {
    check_case mirror_no_side
} -result {1 {centroid: mirror_no_side: FAIL: side 2 has no gate}}

test centroid-8.13 {a cascode between the input joint and an output drain fails} -body {
    check_case mirror_crossed
} -match glob -result {1 {centroid: mirror_crossed: FAIL: gate at (2.205, 0.250) um lies between ja and out1; gate at (2.815, 0.250) um lies between ja and out1; *}}

cleanupTests
