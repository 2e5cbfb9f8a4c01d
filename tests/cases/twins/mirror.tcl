# made-up cell table for the twin check: both sinks are outputs of one mirror primitive
namespace eval mirror {
    variable twins {vip vin foldp foldn vop von}
    variable twin_pins {da db ga gb out1 out2 j1 j2}
    source [file join [file dirname [info script]] .. .. .. schematic table.tcl]
    cell xpair diffpair_ota da foldn db foldp ga vip gb vin s tail
    pfet Mtail tail bias VDD 40 1 8
    cell xsink mirror_two in bias ja refm out1 vop j1 foldp out2 von j2 foldn mg bias cg cas s VSS b VSS
}
