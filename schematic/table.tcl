# Entries of a cell table, sourced inside the cell's namespace: each appends
# {name symbol {pin net ...} {param value ...}} to that namespace's devices.

variable devices {}

proc fet {name type d g s b w l {nf 1}} {
    variable devices
    lappend devices [list $name ${type}_01v8 [list D $d G $g S $s B $b] [list W $w L $l nf $nf]]
}
proc nfet {name d g s w l {nf 1}} {fet $name nfet $d $g $s VSS $w $l $nf}
proc pfet {name d g s w l {nf 1}} {fet $name pfet $d $g $s VDD $w $l $nf}
proc res {name p m l} {
    variable devices
    lappend devices [list $name res_xhigh_po_0p35 [list P $p M $m B VSS] [list L $l]]
}
proc cap {name top bottom w l} {
    variable devices
    lappend devices [list $name cap_mim_m3_1 [list c0 $top c1 $bottom] [list W $w L $l]]
}
proc cell {name symbol args} {
    variable devices
    lappend devices [list $name $symbol $args {}]
}
