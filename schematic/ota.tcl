# OTA cell table: ports and every device with its nets. schematic/draw.tcl types
# ota.sch and ota.sym out of it. Sizes start from sizing/ota_sizes.tcl.

namespace eval ota {
    variable primitives {diffpair_ota tgate_sm mirror_ota mirror_load caparray_bank_a caparray_bank_b}

    variable ports {
        VDD inout VSS inout ibias in
        vip in vin in vop out von out fop out fon out
        vcm in phi1 in phi2 in
        csp in csn in cbp out cbn out
    }

    # nets of the differential path in twin pairs; checks/twins.tcl and the layout's mirror read them
    variable twins {
        vip vin foldp foldn vop von fop fon loadp loadn csp csn cbp cbn
        ctp ctn atp atn agp agn btp btn bgp bgn
    }
    # pins of the two sides of a symmetric primitive: the pair, and the mirrors' outputs
    variable twin_pins {da db ga gb out1 out2 j1 j2 p_in n_in p_mid n_mid p_gnd n_gnd}

    source [file join [file dirname [info script]] table.tcl]

    # input pair, n-well on its common source
    cell xpair diffpair_ota da foldn db foldp ga vip gb vin s tail

    # cascoded tail, 28:1 from a 5 uA reference
    pfet Mtail tailm tailg VDD 280 0.35 56
    pfet Mtailc tail vbpt tailm 400 0.5 80
    pfet Mtref tailrm tailg VDD 10 0.35 2
    pfet Mtrefc tailg vbpt tailrm 10 0.5 2
    nfet Mtsink tailsm ibias VSS 5 2 1
    nfet Mtsinkc tailg vbnc tailsm 3.8 1 1

    # folding sinks with their cascodes, 8:1 from ibias through a low-voltage cascode
    # copy: 16 fingers of 5/2 under 5/1 a side. The CMFB adds the controlled part.
    cell xsink mirror_ota in ibias ja refm out1 vop j1 foldp out2 von j2 foldn mg ibias cg vbnc s VSS b VSS
    nfet Mctrlp foldp vcmc VSS 29.55 0.75 6
    nfet Mctrln foldn vcmc VSS 29.55 0.75 6

    # PMOS loads with their cascodes, 17:1 from the 5 uA load reference: 68 fingers of 5/2 a side
    cell xload mirror_load in vbpl ja prefm out1 vop j1 loadp out2 von j2 loadn mg vbpl cg vbpc s VDD b VDD
    nfet Mlsink lsinkm ibias VSS 5 2 1
    nfet Mlsinkc vbpl vbnc lsinkm 3.8 1 1

    # cascode gate levels
    pfet Mgnsrc vbnc vbpl VDD 20 2 4
    nfet Mgn vbnc vbnc VSS 1.25 4 1
    pfet Mgp vbpc vbpc VDD 2 2 1
    nfet Mgpsink vbpc ibias VSS 5 2 1
    pfet Mgt vbpt vbpt VDD 8 2 1
    nfet Mgtsink vbpt ibias VSS 5 2 1

    # CMFB: two sense pairs against vr; the reference side draws its current from
    # a fixed 20 uA into the controlled-sink diode, so more output CM means more sink
    nfet Mcsp cms csp ctp 4 2 1
    nfet Mcrp vcmc vr ctp 4 2 1
    nfet Mctp ctp ibias VSS 10 2 2
    nfet Mcsn cms csn ctn 4 2 1
    nfet Mcrn vcmc vr ctn 4 2 1
    nfet Mctn ctn ibias VSS 10 2 2
    # The sense sides dump into a diode near vcmc, so that both devices of a pair see
    # about the same VDS at balance; a PMOS diode to VDD let their offset follow temperature and VDD.
    pfet Mcmsf cms vbpl VDD 60 2 12
    nfet Mcmr cms cms VSS 0.75 1 1
    pfet Mcmsrc cmsrcm vbpl VDD 80 2 16
    pfet Mcmsrcc vcmc vbpc cmsrcm 20 0.5 4
    nfet Mcmd cmdm vcmc VSS 4 0.75 1
    nfet Mcmdc vcmc vbnc cmdm 7.65 1 1

    # refresh and reference level vr: a sense device's VGS over the tail's room
    pfet Mvrsrc vr vbpl VDD 20 2 4
    nfet Mvr vr vr vrm 4 2 1
    res Rvr vrm VSS 10.5
    cap Cvr1 vr VSS 22.6 22.6
    cap Cvr2 vr VSS 22.6 22.6

    # offset-storage followers
    nfet Mfolp VDD vop fop 10 1 1
    nfet Mfolps fop ibias VSS 5 2 1
    nfet Mfoln VDD von fon 10 1 1
    nfet Mfolns fon ibias VSS 5 2 1

    # phase complements
    nfet Mi1n phi1b phi1 VSS 1 0.15 1
    pfet Mi1p phi1b phi1 VDD 2 0.15 1
    nfet Mi2n phi2b phi2 VSS 1 0.15 1
    pfet Mi2p phi2b phi2 VDD 2 0.15 1

    # divider banks: bank a senses in phi1 (1/16), bank b in phi2 (1/3). The gate ends
    # switch through small pfets alone, whose channel charge is what sets the CM offset.
    foreach side {p n} {
        foreach {bank sense refresh} {a phi1 phi2 b phi2 phi1} {
            set top ${bank}t$side
            set gate ${bank}g$side
            cell xs${bank}o$side tgate_sm a vo$side b $top en $sense enb ${sense}b VDD VDD VSS VSS
            cell xs${bank}c$side tgate_sm a vcm b $top en $refresh enb ${refresh}b VDD VDD VSS VSS
            cell xs${bank}g$side tgate_sm a $gate b cb$side en $sense enb ${sense}b VDD VDD VSS VSS
            cell xs${bank}r$side tgate_sm a vr b $gate en $refresh enb ${refresh}b VDD VDD VSS VSS
            nfet Md${bank}n$side $gate $sense $gate 2 0.15 1
            pfet Md${bank}p$side $gate ${sense}b $gate 4 0.15 1
        }
    }
    # the dividers themselves: one upper unit over 15 (bank a) or 2 (bank b) lower ones a side
    foreach bank {a b} {
        cell xbank$bank caparray_bank_$bank p_in ${bank}tp p_mid ${bank}gp p_gnd VSS \
            n_in ${bank}tn n_mid ${bank}gn n_gnd VSS dummy VSS
    }
    unset side bank sense refresh top gate

    # start-up: with no current, vbnc sits low and vbpl high, each holding the other off.
    # start then follows vbpl and pulls the PMOS gate levels down until vbnc is up. A
    # short supply drop-out leaves vbnc part way up, where start stays low; then the
    # reference cannot take ibias, the pin rises and Mlsinkb lets Mlsink pull vbpl down.
    # Once biased, vbnc sits above vbpl and ibias, and every device here is off.
    pfet Mstartp start vbnc vbpl 2 0.5 1
    nfet Mstartn start vbnc VSS 1 4 1
    nfet Mkickl vbpl start VSS 4 1 1
    nfet Mkickc vbpc start VSS 4 1 1
    nfet Mkickt vbpt start VSS 4 1 1
    nfet Mlsinkb vbpl ibias lsinkm 3.8 1 1
}
