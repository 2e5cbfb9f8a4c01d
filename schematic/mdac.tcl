# MDAC cell table: ports and every device with its nets. schematic/draw.tcl types
# mdac.sch and mdac.sym out of it, and the stage's layout is to be drawn from it.

namespace eval mdac {
    variable primitives {ota caparray_stage tgate_dac tgate_lg}

    variable ports {
        VDD inout VSS inout ibias in
        vinp in vinn in voutp out voutn out
        refp in refn in vcm in
        phi1 in phi1e in phi2 in
        dp in dz in dn in
    }

    source [file join [file dirname [info script]] table.tcl]

    proc inverter {name in out wn wp} {
        nfet M${name}n $out $in VSS $wn 0.15
        pfet M${name}p $out $in VDD $wp 0.15
    }
    proc nand {name a b out} {
        nfet M${name}na $out $a ${name}m 2 0.15
        nfet M${name}nb ${name}m $b VSS 2 0.15
        pfet M${name}pa $out $a VDD 2 0.15
        pfet M${name}pb $out $b VDD 2 0.15
    }
    proc nor {name a b out} {
        nfet M${name}na $out $a VSS 1 0.15
        nfet M${name}nb $out $b VSS 1 0.15
        pfet M${name}pa ${name}m $a VDD 4 0.15
        pfet M${name}pb $out $b ${name}m 4 0.15
    }

    # Gate driver of a bootstrapped nfet switch, closed while clk is high. The capacitor
    # (side um square) is charged to VDD while open and then sits between the input and
    # the gate. The top-plate pfet is slow, so that a switch closing onto a plate at the
    # other end of the range lets the plate follow before the gate is fully boosted. The
    # gate is discharged through a cascode whose gate is at VDD, and the node under the
    # cascode is held at VDD while closed. When the switch opens, that cascode sees the
    # boosted gate less VDD plus its body-raised threshold, so the capacitors are kept
    # small (a boost of 1.1 to 1.3 V).
    proc booster {tag in clk clkb side} {
        set g g$tag
        set top t$tag
        set bot b$tag
        set x x$tag
        set mid m$tag
        cap Cb$tag $top $bot $side $side
        fet Mpre$tag pfet $top $g VDD $top 2 0.15
        nfet Mbot$tag $bot $clkb VSS 0.42 0.5
        fet Mtop$tag pfet $g $x $top $top 1 1
        nfet Min$tag $bot $g $in 2 0.15
        nfet Mxs$tag $x $clk $bot 1 0.15
        nfet Mxf$tag $x $g $bot 1 0.15
        pfet Mxu$tag $x $clk VDD 1 0.15
        nfet Mcas$tag $g VDD $mid 4 0.15
        nfet Moff$tag $mid $clkb VSS 1 0.15
        pfet Mhold$tag $mid $clkb VDD 1 0.15
    }

    # amplifier; each sense gate joins its bank bus
    cell xota ota VDD VDD VSS VSS ibias ibias vip sumn vin sump vop voutp von voutn \
        fop fop fon fon vcm vcm phi1 phi1 phi2 phi2 csp csp csn csn cbp csp cbn csn

    # C1 and C2 of each side, top plates on the summing nodes
    cell xcaps caparray_stage c1n_top sumn c1n_bot c1nb c1p_top sump c1p_bot c1pb \
        c2n_top sumn c2n_bot c2nb c2p_top sump c2p_bot c2pb dummy VSS

    # phase complements; phi1b also drives the pfets of the feedforward switches
    inverter i1 phi1 phi1b 8 16
    inverter i2 phi2 phi2b 1 2

    foreach side {p n} {
        # input sampling in phi1: one booster drives the switches of C1 and C2
        booster i$side vin$side phi1 phi1b 5
        nfet Msc1$side c1${side}b gi$side vin$side 5 0.15
        nfet Msc2$side c2${side}b gi$side vin$side 5 0.15

        # C1 across the amplifier in phi2, boosted from the output side
        booster f$side vout$side phi2 phi2b 4
        nfet Msf$side c1${side}b gf$side vout$side 10 0.15
    }

    # Offset storage in phi1e: each follower onto the summing node of its own output's C1,
    # with the 0.75 pF feedforward capacitor beside it, open at both ends in phi2. The output
    # end opens with phi1, after the summing-node end: the large output switch would otherwise
    # push its channel charge through the capacitor into the summing node as it opens.
    foreach {side sum} {p sump n sumn} {
        nfet Msum$side fo$side phi1e $sum 2 0.15
        cell xffo$side tgate_lg a vout$side b ffo$side en phi1 enb phi1b VDD VDD VSS VSS
        cap Cff$side ffo$side ffs$side 19 19
        nfet Mffs$side ffs$side phi1e $sum 2 0.15
    }

    # DAC code gated into phi2, one switch in series with each C2
    foreach code {p z n} {
        nand g$code phi2 d$code dac${code}b
        inverter g$code dac${code}b dac$code 2 4
    }
    foreach {name plate ref code} {
        xdpp c2pb refp p  xdzp c2pb vcm z  xdnp c2pb refn n
        xdpn c2nb refn p  xdzn c2nb vcm z  xdnn c2nb refp n
    } {
        cell $name tgate_dac a $ref b $plate en dac$code enb dac${code}b VDD VDD VSS VSS
    }

    # summing-node short: closes at the rise of phi1 and opens when a delayed copy of phi1
    # disarms the latch that phi2 armed, so it never closes at the end of phi1. One nfet,
    # because the nodes sit near 0.3 V and a switch with dummies on one side would load
    # one summing node more than the other.
    nfet Mdlyn dly phi1 VSS 0.42 1
    pfet Mdlyp dly phi1 VDD 0.84 1
    cap Cdly dly VSS 7.5 7.5
    inverter late dly late 1 2
    nor arm late armb armed
    nor set phi2 armed armb
    nand sh phi1 armed shortb
    inverter sh shortb short 2 4
    nfet Mshort sump short sumn 10 0.15

    # The outputs are shorted by the same pulse, so that the last residue does not reach the
    # summing nodes through the feedforward capacitors when phi1e closes.
    nfet Moshortn voutp short voutn 20 0.15
    pfet Moshortp voutp shortb voutn 40 0.15

    unset side sum code name plate ref
}
