# khatile design

khatile is the x2 residue stage (MDAC) of a 1.5-bit pipelined ADC in SKY130, together with the Magic Tcl generators for the analog primitives it is drawn from. The stage samples a differential input, subtracts the DAC level picked by two comparators, and hands twice the remainder to the next stage. It follows the thesis "Design of multiply-by-two amplifier for 1.5 bit pipelined analogue-to-digital converter application" (sections 2.5 and 2.6) and the plan of the stage, with the changes of the design review.

## Operating point

| quantity | value |
|---|---|
| supply | 1.8 V |
| input and output common mode | 0.9 V |
| OTA input common mode | about 0.2 V, set in phi1 |
| references | refp 1.4 V, refn 0.4 V (Vref = 1.0 V differential) |
| full scale | +/-1.0 V differential, 0.4 to 1.4 V per pin |
| comparator thresholds | +/-250 mV differential |
| C1 = C2 | four 8 x 8 um cap_mim_m3_1 units each, about 0.53 pF |
| load | CL = 1 pF per output, the next stage's sampling capacitor |
| clock | 10 MHz, phi1 and phi2 about 47 ns each |
| bias | 10 uA into ibias |

## The stage

The stage is a fully differential flip-around amplifier. In phi1 the bottom plates of C1 and C2 follow the input while the OTA stores its own offset on the top plates, which face the summing nodes. For that, each output drives a summing node through a small NMOS source follower and a switch on phi1e, so the OTA sits in unity-gain feedback with its inputs one follower drop (about 0.2 V) below the common mode. phi1e falls just ahead of phi1, so the summing nodes are isolated before the bottom plates let go and the injected charge does not depend on the input.

In phi2, C1 flips around the OTA and C2 goes to the DAC level: refp and refn for dp, the same crossed for dn, and vcm on both sides for dz. With equal capacitors the output is 2 Vin - D Vref and the stored offset cancels. The code is gated into phi2 locally, so only one switch sits in series with C2. The sub-ADC code follows the thesis' Table 2.1, with the lowest row read as Vin < -Vref/4:

| Vin (differential) | code | residue |
|---|---|---|
| above +Vref/4 | dp | 2 Vin - Vref |
| from -Vref/4 to +Vref/4 | dz | 2 Vin |
| below -Vref/4 | dn | 2 Vin + Vref |

For example, Vin = +0.6 V gives dp and a residue of +0.2 V, so the outputs settle at 1.0 and 0.8 V.

Switches that carry the signal are held to a resistance limit over the voltage they pass at every corner: 1.2 kohm for the C1 switch inside the loop and 2.5 kohm for the sampling, DAC and follower switches. A plain transmission gate has a dead zone near 1.0 V at ss -40 C, so the input and C1 switches are bootstrapped NMOS devices (the MDAC description).

## OTA

The OTA is a folded cascode with a PMOS input pair (diffpair_ota, 16 fingers of 5/0.5 a side, n-well tied to its common source) on a 140 uA cascoded tail (56 fingers of 5/0.35 under 80 of 5/0.5, so that both tail devices stay saturated down to a 1.62 V supply). The pair sits near 0.2 V because a PMOS pair with its gates at 0.9 V would need its source above the supply when cold. The folding sinks carry 155 uA a side, 80 uA fixed and 75 uA under CMFB control with twice that range. The output branches carry 85 uA, 0.61 of the tail, so a fully steered pair still leaves every cascode conducting. Every bias level is made inside the cell from the 10 uA at ibias. The supply current is 392 uA at tt on the extracted layout against the 400 uA limit (the sign-off run that the OTA description names). The OTA description gives the schematic, the layout, its pins and devices and what the benches measure on both.

## CMFB

Two NMOS differential pairs compare the outputs with the CMFB reference vr (about 1.1 V). They cannot take the outputs directly, because a low output at 0.5 V is below what an NMOS sense device needs when cold. Each output is therefore seen through a MiM divider whose gate end is refreshed to vr while its output end sits on vcm. Two banks of dividers swap between phi1 and phi2, so one senses while the other is refreshed. The bank that senses in phi2 passes 0.29 of the output's excursion (a 3:1 divider with the gate load), which maps outputs of 0.4 to 1.4 V onto vr - 0.15 to vr + 0.15 V. The bank that senses in phi1 passes 1/18, which keeps the common-mode loop stable with the light phi1 load.

The small phi1 fraction has a price. The CMFB settles where the sense gates sit a few mV off vr, to make up for the few percent by which its tails, feed and mirror ratio miss their design values at a corner, and bank a turns that offset into 18 times as much at the output. The output common mode at the end of phi1 is what the followers carry to the OTA inputs, so it is bounded by the ota_cm_error row of the OTA, together with the end of phi2. The bound comes from two limits on the input common mode, taken from ota_dc at each of the seven corners with the outputs held at 0.9 V:

- Downward, the follower level must stay at or above 0.1 V, the low end of the range over which the architecture specifies the follower switch's resistance. The follower level is lowest at ss_cold, 0.188 V, which leaves 88 mV.
- Upward, each volt of input common mode takes a volt from the tail cascode, whose margin must stay at or above the 50 mV of tail_headroom. With the inputs at the follower level and the pair fully steered, the cascode keeps 162.7 mV at ss_cold, the least, which leaves 112 mV.

The followers pass a little less than the whole output change, so taking it whole errs on the safe side. The bound is the smaller of the two, rounded down to 10 mV: the output common mode at the end of phi1 and of phi2 must stay within 80 mV of 0.9 V. In phi2 the followers are off and the summing nodes move by less than the output common mode, so the same bound is looser there; the stage's cm_error row (20 mV) binds the stage's output in phi2. The figures are from the sign-off run that the OTA description names (follower_level_v and tail_cascode_centred_mv of ota_dc).

## Comparators

Each of the two comparators is a preamplifier with a second input pair carrying its threshold, followed by a dynamic latch and an SR latch. They decide at the end of phi1 and their outputs are valid before phi2 rises.

## Primitives

Each primitive is a Tcl generator that draws its own devices with Magic paint commands and places its own guard ring, which is also its only well or substrate tie. Each comes in three sizes: the smallest, the one the stage uses, and the largest. The mirror and the MiM array have further sizes for the OTA, whose folding sinks, loads and divider banks they hold.

## What exists

The five primitives are built, each at three sizes and at the sizes the OTA places (mirror_ota, mirror_load, caparray_bank_a and caparray_bank_b), with their netlists, benches, the own guard-ring check and the own centroid and dummy check of the pairs, mirrors and MiM arrays: guardring, diffpair, mirror, caparray and tgate. The primitives description gives their parameters, sizes and measured figures. The OTA has a first sizing from sizing/sizing.tcl (the sizing description), a schematic and a layout that place its pair, sinks, loads, banks and switches as primitive cells, measured at all seven corners by six benches on its extracted netlist (the OTA description), and at eight corners outside the specification in a study that CI does not run (the crossing-corner note). The stage has a schematic, measured at all seven corners by its x2, step and residue benches (the MDAC description). The stage's layout, its loop-gain copy mdac_lb and the comparator are not built yet, and their rows are listed as pending in the sign-off.

## Rules from the second review

A second review of the plan found four cases that the planned benches would pass while the stage fails. The rules below close them, and each one ends in a check that the named bench must carry. The studies behind cases 1 and 4 are written up in the study notes (Studies). The stage's residue bench holds cases 1 and 3, and its three benches hold case 2 (the MDAC description); case 4 is held by the OTA's benches, and its boosted gates come with mdac_lb.

1. **phi1 kick.** At phi1 rise the two summing nodes are shorted together before the offset-storage followers connect. Their kicks are equal and opposite, so they cancel in the short. The short is held for a few ns (4 ns in the study) and phi1e rises only after it opens. The followers' remaining settling must then fit within phi1, with the follower current chosen against that budget rather than against slewing. The MDAC's residue bench must include a cycle at Vin = -0.9 V with dn followed directly by a cycle with vinp = 1.35 V (Vin = +0.9 V, dp), and its residue error must meet the residue_error row on the second cycle at every corner.

2. **Switched load.** In every transient bench of the mdac (x2, step, residue and their Monte Carlo forms), CL is connected through a switch closed in phi2 and is precharged in phi1 to the end of the output range farther from the coming output, 0.4 V or 1.4 V. The benches for the phi1 offset-storage loop and for CMFB stability run without CL, with about 0.2 pF per output for wiring and divider load only.

3. **Full range.** The residue bench also applies Vin = +0.6, -0.6, +0.9 and -0.9 V at every corner, with D taken from the code table above and the input sign alternating from cycle to cycle. residue.error_mv covers these inputs as well as those on both sides of the thresholds.

4. **DC state.** The supply current ota_dc.idd_ua is averaged over whole clocked cycles once the stage has settled, not read from an operating point. The CMFB sense gates and every boosted switch gate are pins of ota and mdac_lb. DC and AC benches (ota_dc, ota_ac and the loop bench) hold them at their clocked levels: boosted gates at their input plus 1.8 V, and sense gates following the outputs by the divider ratio, vr + (Vout - 0.9 V)/3, where vr is the CMFB reference (about 1.1 V; the first plan had 0.95 V).
