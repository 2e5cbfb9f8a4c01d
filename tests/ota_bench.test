package require tcltest 2.5
namespace import tcltest::*

# The OTA benches on the schematic netlist at tt, each kind of figure against a hand
# calculation or a second simulation; the loop-gain lines of fsloop and the slew
# lines of slew on made-up circuits with a known answer; the benches' replicas against
# the devices they copy; and the schematic writer.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests ota_bench]
file mkdir $work
source [file join $root schematic draw.tcl]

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

proc header {} {
    global root
    set text ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    append text ".param vdd=1.8\n.option rshunt=1e12\n.temp 27\n"
    foreach cell {diffpair_ota tgate_sm tgate_lg caparray_stage mirror_ota mirror_load caparray_bank_a caparray_bank_b} {
        append text ".include [file join $root netlist $cell.spice]\n"
    }
    append text ".include [file join $root benches phi1_switches.spice]\n"
    set ota [read_file [file join $root build netlist ota.spice]]
    regsub -all -line {^\.include .*$} $ota {} ota
    append text $ota\n
    return $text
}

# runs a deck and returns its "name = number" lines as a dict; any ngspice error stops
proc run_deck {name text} {
    global work
    set path [file join $work $name.sp]
    write_file $path $text
    if {[catch {exec sh -c "cd '$work' && ngspice -b '$path'" 2>@1} output]} {error "ngspice failed on $name:\n$output"}
    if {[regexp -line {^(Error|.*failed!)} $output line]} {error "ngspice reported '$line' on $name"}
    set figures {}
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {[string is double -strict $value]} {dict set figures $key $value}
    }
    return $figures
}

# a bench file with its title line replaced by the kit header at tt
proc bench {name} {
    global root
    set lines [split [read_file [file join $root benches $name.sp]] \n]
    return "* $name at tt for the tests\n[header][join [lrange $lines 1 end] \n]"
}

# the control lines of a bench between two comment lines, for a made-up circuit
proc bench_lines {name from to} {
    global root
    set text [read_file [file join $root benches $name.sp]]
    set start [string first $from $text]
    set end [string first $to $text $start]
    if {$start < 0 || $end < 0} {error "the lines of $name between '$from' and '$to' are gone"}
    return [string range $text $start [expr {$end - 1}]]
}

proc ratio {a b} {expr {double($a) / $b}}

# --- the loop-gain lines of fsloop on a two-pole loop of known gain ---
# Each half: gm 1 mS into 100 kohm || 1.59 pF, then 1 mS into 10 kohm || (0.1 pF + the
# 0.059 pF at the forward node), so T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 1 MHz, p2 100 MHz.
proc two_pole_loop {p2_hz} {
    set c2 [expr {1.0 / (2 * acos(-1) * $p2_hz * 1e4) - 0.059e-12}]
    set text "* two-pole loop for the Tian lines\n"
    foreach side {p n} {
        append text "G1$side o1$side 0 ai$side 0 1m\nR1$side o1$side 0 100k\nC1$side o1$side 0 1.5915p\n"
        append text "G2$side 0 as$side o1$side 0 1m\nR2$side as$side 0 10k\nC2$side as$side 0 $c2\n"
        append text "Cy$side ai$side 0 0.059p\n"
    }
    append text "Vzp aip asp dc 0 ac 1\nVzn ain asn dc 0 ac -1\nIzp 0 aip dc 0 ac 0\nIzn 0 ain dc 0 ac 0\n"
    append text ".control\n[bench_lines fsloop {* voltage injection} {* case 1 kick}].endc\n.end\n"
    return $text
}

proc two_pole_margin {p2_hz} {
    set f 1e6
    for {set step 0} {$step < 200} {incr step} {
        set gain [expr {1000 / sqrt((1 + ($f / 1e6) ** 2) * (1 + ($f / $p2_hz) ** 2))}]
        set f [expr {$f * $gain ** 0.5}]
    }
    return [list [expr {180 - atan($f / 1e6) * 180 / acos(-1) - atan($f / $p2_hz) * 180 / acos(-1)}] $f]
}

test loop-1.1 {fsloop's Tian lines give the phase margin of a known loop within 0.5 deg} -body {
    set figures [run_deck loop_100m [two_pole_loop 100e6]]
    lassign [two_pole_margin 100e6] margin crossover
    list [expr {abs([dict get $figures pm_deg] - $margin) < 0.5}] \
        [expr {abs([ratio [expr {[dict get $figures crossover_mhz] * 1e6}] $crossover] - 1) < 0.01}] \
        [expr {abs([dict get $figures low_gain_db] - 60) < 0.1}]
} -result {1 1 1}

test loop-1.2 {a second pole at 30 MHz reads the closed-form margin, below 60 deg} -body {
    set figures [run_deck loop_30m [two_pole_loop 30e6]]
    lassign [two_pole_margin 30e6] margin
    list [expr {abs([dict get $figures pm_deg] - $margin) < 0.5}] [expr {[dict get $figures pm_deg] < 60}]
} -result {1 1}

# --- the phase branch of cmfb's crossover readout ---
proc wrap_case {name phi2 phi1} {
    set text "* cmfb's phase lines on given crossover phases\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
    append text "let phase_phi2 = $phi2\nlet phase_phi1 = $phi1\n"
    append text "[bench_lines cmfb {* cph can gain a whole turn} {meas ac mirror_low}]"
    append text "let pm2 = 180 + phase_phi2\nlet pm1 = 180 + phase_phi1\necho \"pm2 = \$&pm2\"\necho \"pm1 = \$&pm1\"\n.endc\n.end\n"
    return [run_deck $name $text]
}

test wrap-1.1 {a crossover phase a whole turn up reads as the same margin, either side} -body {
    set a [wrap_case wrap_up 248.4 -111.6]
    set b [wrap_case wrap_down -111.6 248.4]
    list [format %.1f [dict get $a pm2]] [format %.1f [dict get $a pm1]] [format %.1f [dict get $b pm2]] [format %.1f [dict get $b pm1]]
} -result {68.4 68.4 68.4 68.4}

test wrap-1.2 {a phase just past -180 deg stays a negative margin, and just before it a small one} -body {
    set a [wrap_case wrap_edge -180.5 -179.5]
    list [format %.1f [dict get $a pm2]] [format %.1f [dict get $a pm1]]
} -result {-0.5 0.5}

# --- the slew lines of slew on a made-up differential output ---
proc slew_case {name rise fall} {
    set text "* made-up output with known slopes\nVdd vdd 0 1.8\nBv vop 0 v = 0.9 + v(x) / 2\nEvn von 0 vcm 0 1\n"
    append text "Vcmn vcm 0 dc 0.9\nBx x 0 v = v(y)\nVy y 0 pwl(0 0.45 100n 0.45 [expr {100 + 900 / $fall}]n -0.45 200n -0.45 [expr {200 + 900 / $rise}]n 0.45)\n"
    append text "Ri vdd 0 5k\n"
    append text ".control\nop\nlet idd_ua = -i(vdd) * 1e6\nset idd_ua = \"\$&idd_ua\"\n"
    append text "[bench_lines slew {tran 0.1n 300n} {.endc}].endc\n.end\n"
    # von sits at vcm, so vod = v(x) / 2 + 0.9 - 0.9: the swing is half of x's
    return [run_deck $name $text]
}

test slew-1.1 {rising slower than falling: the slew lines read both and keep the slower} -body {
    set figures [slew_case slow_rise 40.0 80.0]
    list [format %.1f [dict get $figures rise_v_per_us]] [format %.1f [dict get $figures fall_v_per_us]] \
        [format %.1f [dict get $figures fom2]]
} -result {20.0 40.0 55.6}

test slew-1.2 {falling slower than rising: the slower edge is kept again} -body {
    set figures [slew_case slow_fall 80.0 40.0]
    list [format %.1f [dict get $figures rise_v_per_us]] [format %.1f [dict get $figures fall_v_per_us]] \
        [format %.1f [dict get $figures fom2]]
} -result {40.0 20.0 55.6}

# --- the CM-error lines of ota_dc on made-up outputs ---
# vop and von move together, so the output common mode is 0.9 V plus phi1_mv at the end of
# phi1 (2.448 us) and plus phi2_mv at the end of phi2 (2.498 us)
proc cm_case {name phi1_mv phi2_mv {stop 2.5u}} {
    set e1 [expr {0.9 + $phi1_mv / 1000.0}]
    set e2 [expr {0.9 + $phi2_mv / 1000.0}]
    set text "* made-up output common mode\nVop vop 0 pwl(0 0.9 2.44u 0.9 2.445u $e1 2.452u $e1 2.46u 0.9 2.49u $e2 2.5u $e2)\n"
    append text "Evn von 0 vop 0 1\nRl vop 0 1k\n.control\ntran 1n $stop\n"
    append text "[bench_lines ota_dc {* output common mode at the end of each phase} {let incm = }].endc\n.end\n"
    return [run_deck $name $text]
}

test cm-1.1 {phi1 off by more than phi2: the worst is phi1's, in magnitude} -body {
    set figures [cm_case cm_phi1 -42.0 7.0]
    lmap key {output_cm_error_phi1_mv output_cm_error_phi2_mv output_cm_error_worst_mv} {format %.1f [dict get $figures $key]}
} -result {42.0 7.0 42.0}

test cm-1.2 {phi2 off by more than phi1: the worst is phi2's} -body {
    set figures [cm_case cm_phi2 7.0 -42.0]
    lmap key {output_cm_error_phi1_mv output_cm_error_phi2_mv output_cm_error_worst_mv} {format %.1f [dict get $figures $key]}
} -result {7.0 42.0 42.0}

test cm-1.3 {a run that ends before the end of phi2 stops instead of reading a level} -body {
    cm_case cm_short 7.0 42.0 2.47u
} -returnCodes error -match glob -result {ngspice reported*}

# --- ota_dc's least-of-two margin, both orders and a margin below zero ---
test margin-1.1 {min_margin keeps the lesser margin in either order, a negative one too} -body {
    set define [bench_lines ota_dc {define min_margin} "\n"]
    set text "* ota_dc's min_margin\nV1 a 0 1\nR1 a 0 1k\n.control\n$define\nop\n"
    append text "let m1 = min_margin(0.062, 0.131) * 1000\nlet m2 = min_margin(0.131, 0.062) * 1000\nlet m3 = min_margin(-0.008, 0.075) * 1000\n"
    append text "echo \"m1 = \$&m1\"\necho \"m2 = \$&m2\"\necho \"m3 = \$&m3\"\n.endc\n.end\n"
    set figures [run_deck min_margin $text]
    lmap key {m1 m2 m3} {format %.1f [dict get $figures $key]}
} -result {62.0 62.0 -8.0}

# --- the benches on the OTA at tt, against hand calculations ---
# kit MiM: 2 fF/um^2 x (w + 0.15)(l + 0.15)
proc mim {w l} {expr {2e-15 * ($w + 0.15) * ($l + 0.15)}}

set ac [run_deck ota_ac [bench ota_ac]]

test ota-1.1 {the pair sits at its real input common mode, and the gain is gm times Rout} -body {
    list [expr {[dict get $ac input_cm_error_mv] < 5}] [expr {[dict get $ac gain_model_error_db] < 2}] \
        [expr {[dict get $ac gain_db] > 55}]
} -result {1 1 1}

test ota-1.2 {unity-gain frequency within a factor 1.5 of gm / 2 pi C, with C from the kit's MiM formula} -body {
    set c1 [expr {4 * [mim 8 8]}]
    set load [expr {[mim 22.4 22.4] + $c1 * ($c1 + 0.24e-12) / (2 * $c1 + 0.24e-12)}]
    set hand [expr {[dict get $ac gm_pair_us] * 1e-6 / (2 * acos(-1) * $load) / 1e6}]
    set r [ratio [dict get $ac ugf_mhz] $hand]
    expr {$r > 0.67 && $r < 1.5}
} -result 1

test ota-1.3 {PSRR from 10 mV on VDD in two operating points agrees with the AC figure within 1 dB} -body {
    expr {abs([dict get $ac psrr_dc_db] - [dict get $ac psrr_db]) < 1}
} -result 1

test ota-1.4 {CMRR and PSRR count the output common mode, so they are finite and positive} -body {
    list [expr {[dict get $ac cmrr_db] > 0 && [dict get $ac cmrr_db] < 200}] \
        [expr {[dict get $ac psrr_db] > 0 && [dict get $ac psrr_db] < 200}]
} -result {1 1}

test ota-2.1 {steepest slew within a factor 1.5 of the steered branch current over the output load} -body {
    set figures [run_deck slew [bench slew]]
    set c1 [expr {4 * [mim 8 8]}]
    set load [expr {[mim 22.4 22.4] + $c1 * ($c1 + 0.24e-12) / (2 * $c1 + 0.24e-12)}]
    set hand [expr {2 * 70e-6 / $load / 1e6}]
    set r [ratio [dict get $figures fall_peak_v_per_us] $hand]
    expr {$r > 0.67 && $r < 1.5}
} -result 1

test ota-3.1 {noise at 30 MHz within a factor 2 of the thermal sum of pair, sinks and loads} -body {
    set figures [run_deck noise [bench noise]]
    set r [ratio [dict get $figures input_30m_nv] [dict get $figures thermal_nv]]
    expr {$r > 1 && $r < 2}
} -result 1

test ota-4.1 {tail current of ota_ac within 2 % of ota_dc's at its clocked levels} -body {
    set figures [run_deck ota_dc [bench ota_dc]]
    expr {abs([ratio [dict get $ac tail_ua] [dict get $figures tail_ua]] - 1) < 0.02}
} -result 1

# --- the replicas against the devices they copy, which the schematic netlist still names ---
# Each check names a replica, the device it copies and the figures to compare. A side of a
# primitive is named CELL:PREFIX:FINGERS and summed over its fingers. The deck is the bench's circuit with an operating point.
proc replica_errors {name checks {setup {}}} {
    set text [bench $name]
    set text "[string range $text 0 [string first "\n.control" $text]].control\n${setup}op\n"
    foreach {replica device kind quantities} $checks {
        foreach quantity $quantities {
            set probe "@m.$replica.msky130_fd_pr__${kind}_01v8\[$quantity\]"
            if {[regexp {^(.*):(\w+):(\d+)$} $device -> cell prefix count]} {
                # a side of a primitive: currents and conductances summed over its fingers,
                # voltages read on the first
                set fingers {}
                for {set finger 1} {$finger <= $count} {incr finger} {
                    lappend fingers "@m.$cell.$prefix$finger.msky130_fd_pr__${kind}_01v8\[$quantity\]"
                }
                if {$quantity in {vds vdsat}} {
                    set original [lindex $fingers 0]
                } else {
                    set original "([join $fingers { + }])"
                }
            } else {
                set original "@m.$device.msky130_fd_pr__${kind}_01v8\[$quantity\]"
            }
            append text "let error = abs($probe / $original - 1)\necho \"${replica}_$quantity = \$&error\"\n"
        }
    }
    append text ".endc\n.end\n"
    set figures [run_deck replicas_$name $text]
    if {[dict size $figures] == 0} {error "no figures from the replicas of $name"}
    return $figures
}

proc worst {figures} {
    set most 0.0
    dict for {key value} $figures {set most [expr {max($most, $value)}]}
    return $most
}

set device_figures {id gm gds gmbs vds vdsat}
set summed_figures {id gm gds gmbs}

test replica-1.1 {ota_dc's replicas read what the tail, cascodes and CMFB devices read, within 1e-6} -body {
    set holds ""
    foreach node {ip in op on sp sn} {append holds "alter rh$node 1\n"}
    set figures [replica_errors ota_dc [list \
        xmtail xdut.xmtail pfet $device_figures xmtailc xdut.xmtailc pfet $device_figures \
        xmncp xdut.xsink:xc1:16 nfet $device_figures xmncn xdut.xsink:xc2:16 nfet $device_figures \
        xmctp xdut.xmctp nfet $device_figures xmctn xdut.xmctn nfet $device_figures \
        xmcsn xdut.xmcsn nfet $device_figures] $holds]
    list [dict size $figures] [expr {[worst $figures] < 1e-6}]
} -result {42 1}

test replica-1.2 {ota_ac's replicas, the pair side among them, read what the DUT's devices read} -body {
    set figures [replica_errors ota_ac [list \
        xmtail xdut.xmtail pfet $device_figures xmpairn xdut.xpair:xa:16 pfet $summed_figures \
        xmsinkn xdut.xsink:xm2:16 nfet $device_figures xmctrln xdut.xmctrln nfet $device_figures \
        xmncn xdut.xsink:xc2:16 nfet $device_figures xmpcn xdut.xload:xc2:68 pfet $device_figures \
        xmloadn xdut.xload:xm2:68 pfet $device_figures]]
    list [dict size $figures] [expr {[worst $figures] < 1e-6}]
} -result {40 1}

test replica-1.3 {noise's replicas read what the DUT's devices read} -body {
    set figures [replica_errors noise [list \
        xmpairn xdut.xpair:xa:16 pfet $summed_figures xmsinkn xdut.xsink:xm2:16 nfet $device_figures \
        xmctrln xdut.xmctrln nfet $device_figures xmloadn xdut.xload:xm2:68 pfet $device_figures]]
    list [dict size $figures] [expr {[worst $figures] < 1e-6}]
} -result {22 1}

test replica-1.4 {cmfb's replicas read what the slope copy's controlled sinks read} -body {
    set figures [replica_errors cmfb [list \
        xmctrlp xc.xmctrlp nfet $device_figures xmctrln xc.xmctrln nfet $device_figures]]
    list [dict size $figures] [expr {[worst $figures] < 1e-6}]
} -result {12 1}

# --- the schematic writer ---
test draw-1.1 {a device that names a pin its symbol lacks stops} -body {
    draw::schematic {VDD inout} {{M1 nfet_01v8 {D a G b S c X d} {W 1 L 1 nf 1}}} {}
} -returnCodes error -result {draw: M1 has no pin X}

test draw-1.2 {a device that leaves a pin unjoined stops} -body {
    draw::schematic {VDD inout} {{M1 nfet_01v8 {D a G b S c} {W 1 L 1 nf 1}}} {}
} -returnCodes error -result {draw: M1 joins 3 of 4 pins}

test draw-1.3 {a primitive missing from its netlist stops} -body {
    draw::subckt_ports [file join $root netlist tgate_sm.spice] tgate_nokit
} -returnCodes error -match glob -result {draw: no .subckt tgate_nokit in *}

test draw-1.4 {fingers become one device each, repeated by mult, as the layout draws them} -body {
    set text [draw::schematic {VDD inout} {{M1 pfet_01v8 {D a G b S VDD B VDD} {W 80 L 0.5 nf 16}}} {}]
    list [regexp {W=5 L=0.5 nf=1 mult=16} $text] [regexp {lab_pin.sym\} 20 30 0 0 \{name=l_M1_1 lab=a\}} $text]
} -result {1 1}

test draw-2.1 {the committed schematic is what the writer types out of the cell table} -body {
    set out [file join $work drawn]
    file mkdir $out
    exec tclsh [file join $root schematic draw.tcl] $out
    set same {}
    foreach file {ota.sch ota.sym diffpair_ota.sym tgate_sm.sym} {
        lappend same [expr {[read_file [file join $out $file]] eq [read_file [file join $root schematic $file]]}]
    }
    set same
} -result {1 1 1 1}

cleanupTests
