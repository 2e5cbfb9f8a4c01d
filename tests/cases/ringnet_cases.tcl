# Ring cells for tests/ringnet.test, written as GDS into $env(CASE_DIR)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout primitives common.tcl]
source [file join $root layout primitives guardring.tcl]

proc case_cell {name body} {
    load $name -silent
    drc off
    snap internal
    uplevel 1 $body
    select top cell
    gds write [file join $::env(CASE_DIR) $name.gds]
}

set ring {kind p x 0 y 0 width 3 height 3 rows 1 pin tie index 1}

case_cell clean_p {prim::guardring $ring}
case_cell clean_n {prim::guardring [dict replace $ring kind n]}

# an island of metal inside the ring is a second net
case_cell island {
    prim::guardring $ring
    prim::rect metal1 1 1 2 2
}

# an nfet inside: a bare ring holds no device
case_cell device {
    prim::guardring $ring
    prim::rect ndiff 1 1 2 2
    prim::rect poly 1.4 0.8 1.55 2.2
}

case_cell two_ports {
    prim::guardring $ring
    prim::pin extra metal1 -0.41 1 0 1.5 2
}

case_cell wrong_name {prim::guardring [dict replace $ring pin b]}
quit -noprompt
