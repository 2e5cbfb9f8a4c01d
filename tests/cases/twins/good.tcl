# made-up cell table for the twin check: a folded pair with a shared tail and bank units
namespace eval good {
    variable twins {vip vin foldp foldn vop von gp gn}
    variable twin_pins {da db ga gb}
    source [file join [file dirname [info script]] .. .. .. schematic table.tcl]
    cell xpair diffpair_ota da foldn db foldp ga vip gb vin s tail
    pfet Mtail tail bias VDD 40 1 8
    nfet Msinkp foldp bias VSS 80 2 16
    nfet Msinkn foldn bias VSS 80 2 16
    nfet Mcasp vop cas foldp 20 1 4
    nfet Mcasn von cas foldn 20 1 4
    cap Cp1 gp VSS 4 4
    cap Cp2 gp VSS 4 4
    cap Cn1 gn VSS 4 4
    cap Cn2 gn VSS 4 4
}
