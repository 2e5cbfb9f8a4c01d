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

The five primitives are built, each at three sizes and at the sizes the OTA places (mirror_ota, mirror_load, caparray_bank_a and caparray_bank_b), with their netlists, benches, the own guard-ring check and the own centroid and dummy check of the pairs, mirrors and MiM arrays: guardring, diffpair, mirror, caparray and tgate. The primitives description gives their parameters, sizes and measured figures. The OTA has a first sizing from sizing/sizing.tcl (the sizing description), a schematic and a layout that place its pair, sinks, loads, banks and switches as primitive cells, measured at all seven corners by six benches on its extracted netlist (the OTA description), and at eight corners outside the specification in a study that CI does not run (the crossing-corner note). The stage has a schematic, measured at all seven corners by its x2, step, residue and powerup benches (the MDAC description). The stage's layout, its loop-gain copy mdac_lb and the comparator are not built yet, and their rows are listed as pending in the sign-off.

## Rules from the second review

A second review of the plan found four cases that the planned benches would pass while the stage fails. The rules below close them, and each one ends in a check that the named bench must carry. The studies behind cases 1 and 4 are written up in the study notes (Studies). The stage's residue bench holds cases 1 and 3, and its three benches hold case 2 (the MDAC description); case 4 is held by the OTA's benches, and its boosted gates come with mdac_lb.

1. **phi1 kick.** At phi1 rise the two summing nodes are shorted together before the offset-storage followers connect. Their kicks are equal and opposite, so they cancel in the short. The short is held for a few ns (4 ns in the study) and phi1e rises only after it opens. The followers' remaining settling must then fit within phi1, with the follower current chosen against that budget rather than against slewing. The MDAC's residue bench must include a cycle at Vin = -0.9 V with dn followed directly by a cycle with vinp = 1.35 V (Vin = +0.9 V, dp), and its residue error must meet the residue_error row on the second cycle at every corner.

2. **Switched load.** In every transient bench of the mdac (x2, step, residue and their Monte Carlo forms), CL is connected through a switch closed in phi2 and is precharged in phi1 to the end of the output range farther from the coming output, 0.4 V or 1.4 V. The benches for the phi1 offset-storage loop and for CMFB stability run without CL, with about 0.2 pF per output for wiring and divider load only.

3. **Full range.** The residue bench also applies Vin = +0.6, -0.6, +0.9 and -0.9 V at every corner, with D taken from the code table above and the input sign alternating from cycle to cycle. residue.error_mv covers these inputs as well as those on both sides of the thresholds.

4. **DC state.** The supply current ota_dc.idd_ua is averaged over whole clocked cycles once the stage has settled, not read from an operating point. The CMFB sense gates and every boosted switch gate are pins of ota and mdac_lb. DC and AC benches (ota_dc, ota_ac and the loop bench) hold them at their clocked levels: boosted gates at their input plus 1.8 V, and sense gates following the outputs by the divider ratio, vr + (Vout - 0.9 V)/3, where vr is the CMFB reference (about 1.1 V; the first plan had 0.95 V).

## Elements of the extraction with wire resistance

The stage will sign off on netlists extracted with wire resistance, and its cost grows with what that extraction holds. `make rc-elements` extracts ota with resistance through signoff, from a copy of signoff/mdac.toml with ota on rc, and runs checks/rc_elements.py on the result. The script counts the resistors of the netlist that signoff simulates by net. It also reads Magic's own network before signoff reduces it (flat.res.ext and flat.gds in signoff's rc folder of the cell) and sorts the resistors of the three largest nets by the layer at their middle: tap, device diffusion, poly, li, met1 to met4, or the n-well alone.

On the layout of commit 75c7516 the script printed:

```
rc_elements: 31343 elements: 28756 resistors, 1785 capacitors, 802 devices
rc_elements: net VDD: 20094 resistors on 926 nodes, greatest degree 170 (VDD__label19xn13222), 7185 of 1 Mohm or more
rc_elements: net VSS: 1748 resistors on 374 nodes, greatest degree 70 (VSS__label20xn4794), 108 of 1 Mohm or more
rc_elements: before reduction, net VDD: 32710 resistors: tap ties 29257 (10600 contacts), device diffusion 752 (0 contacts), poly 1 (0 contacts), met1 532 (0 contacts), met2 1487 (24 contacts), met3 61 (6 contacts), met4 44 (0 contacts), n-well 571 (0 contacts), no layer 5 (0 contacts)
rc_elements: before reduction, net VSS: 15560 resistors: tap ties 14575 (5177 contacts), device diffusion 170 (0 contacts), poly 2 (0 contacts), met1 42 (0 contacts), met2 80 (0 contacts), met3 353 (45 contacts), met4 78 (0 contacts), n-well 4 (0 contacts), no layer 256 (0 contacts)
```

Nine tenths of the supplies' resistors sat in the body ties. Every guard ring, every tap strip between the rows of a mirror and every tap strip under a row of the OTA's own devices carried a full row of licon and mcon cuts, one every 0.34 um, with tap, li and met1 over it, so each cut was a node on three layers. Each device's body is a node of its own on the n-well or the substrate, joined to its neighbours and to the nearest tap (mirror_ota: 70 body nodes for 70 devices, chained 341 to 467 ohm apart and tied to the ring's nodes above them). signoff's reduction removes the inner nodes of these ladders and leaves a mesh among the body nodes and the nodes it keeps, which is where the nodes with 170 resistors and the values up to 9.2e14 ohm come from.

A tie carries no current but leakage, so the contacts need not be dense. Every ring and tap strip now has a single contact every 4 um along its middle (`tie_pitch` in layout/primitives/common.tcl, drawn by `prim::tie_cuts`), and the OTA's own rows bring their tap strip and their li gate bar up to the met2 straps on single contact stacks at the same pitch. The tap, li and met1 stay continuous. Every cell stays clean in drc and lvs, and every row of both configurations holds. On the extracted OTA without resistance (the sign-off configuration of today) the largest move was 0.03 deg of CM loop margin and 0.03 mV of phi1 common mode (`signoff run signoff/mdac.toml` on commit 5c64461 at 2 um, against the CI run of 75c7516).

| | commit 75c7516 | 2 um (commit 5c64461) | 4 um (commit 090894a) |
|---|---|---|---|
| elements | 31,343 | 17,289 | 14,405 |
| resistors | 28,756 | 14,694 | 11,810 |
| on VDD | 20,094 | 6,748 | 4,380 |
| VDD resistors before reduction | 32,710 | 5,939 | 3,510 |
| of those in tap ties | 29,257 | 4,203 | 2,056 |
| on VSS | 1,748 | 1,706 | 1,718 |

The x2 bench at tt on the stage schematic with the OTA's rc netlist in place of its schematic (the splice that the review run used, KLU, the save lines of x2 before the bench-cost changes) took 950 s of processor time with the netlist of 75c7516 and 571 s with that of 090894a, both run at once on cores of their own on 2026-12-26. Its figures moved by at most 0.03 % of gain error (the +/-100 uV case), 0.21 mV of tail margin, 0.18 mV of output common mode and 2.6 uA of the least cascode current, which is read at the peak of the kick at phi2 rise.

That is not yet the third of the element count (10,448) and of the x2 time that the sign-off cost issue asks for. The rest of the count sits in the body nets and the bias gates (after the change VDD 4,380, VSS 1,718, vbpt 687, vbpl 681, tail 596). Magic's network of VDD now holds 3,510 resistors, fewer than the 4,380 of the reduced netlist: the reduction adds resistors wherever it removes the inner nodes of a ladder. On the extracted mirror_load alone its body net b holds 2,191 resistors on 97 nodes, close to a full mesh. Three more layouts were tried on scratch copies and not kept:

- met1 and mcon on the bottom side of the rings only: mirror_load's b rose from 3,256 to 3,501 resistors (at 2 um);
- no tap strips between the rows of mirror_load: b fell from 1,594 to 1,071 (at 6 um), but its middle row would then sit 40 um from the nearest tie;
- a contact every 6 um: 11,379 resistors against 11,810 at 4 um, and the x2 time did not change beyond the spread of the runs.

A diagnostic over 60 ns of x2 at tt put most of KLU's fill-in on the body and bias nets. On the 6 um scratch layout it counted 125,371 fill-ins as extracted, 50,951 with every VDD resistor shorted, 84,398 with the bias gates (vbpt, vbpl, vbpc, tailg, vbnc) shorted and 15,091 with those, VDD, VSS, tail and tailm all shorted. On the 2 um layout, Magic's own network before signoff's reduction gave 15,034 equations and 174,446 fill-ins against 8,697 and 130,527 for the reduced one, and factored in 30 s against 40 s. These runs shared two cores, so only their counts are firm, and their decks were scratch copies of signoff's x2 deck.

## Bench cost

The sign-off spends most of its processor time in the transients of the stage and the OTA, and wire resistance in the extracted netlists will multiply that time. We therefore measured which ngspice settings lower it without moving any figure that a bench prints. x2, step and residue run on the stage schematic, and ota_dc, slew and fsloop on the OTA's extracted netlist. The tolerances stay at ngspice's defaults (reltol 1e-3, abstol 1 pA, vntol 1 uV) in every setting below.

The kept changes are:

| change | where |
|---|---|
| KLU as the solver of every simulation | `klu` in the [spice] options of signoff/mdac.toml and signoff/primitives.toml |
| Sparse instead in noise, ota_ac, cmfb and caps | `option sparse` at the top of each deck's control section |
| only the vectors that the measures and pictures read | save lines of x2, slew, fsloop and ota_dc |
| kick transient with trtol 1 and a step cap of 0.2 ns | fsloop |

Every other bench keeps its step: a cap of 0.1 ns in x2, step, residue and slew (`tran 0.1n` with no maximum step, which ngspice takes as the cap) and 1 ns in ota_dc. The processor time of each transient bench before (commit 75c7516) and after (commit d537257), as the median of three runs at tt / ss_hot, is:

| bench | netlist | before (s) | after (s) | change |
|---|---|---|---|---|
| x2 | stage schematic | 125 / 121 | 93 / 97 | -26 / -20 % |
| residue | stage schematic | 84 / 82 | 72 / 62 | -14 / -24 % |
| step | stage schematic | 26 / 29 | 19 / 20 | -26 / -32 % |
| ota_dc | extracted OTA | 42 / 42 | 27 / 24 | -36 / -44 % |
| slew | extracted OTA | 20 / 23 | 12 / 13 | -40 / -44 % |
| fsloop | extracted OTA | 42 / 41 | 20 / 19 | -52 / -54 % |
| all six | | 339 / 338 | 243 / 235 | -28 / -30 % |

The time points are the same before and after except in fsloop. With KLU the three AC decks ran slower, so they keep Sparse (see Solver), and their figures and times are as before.

powerup caps its step at 0.5 ns. Its figures are levels at the end of phi2, not peaks. At ss_cold, ff_cold and ff_hot, caps of 0.1, 0.2 and 0.5 ns read every counted cycle within 0.013 % of x2 error and 0.3 mV of CM error of each other, apart from the first counted cycle of the fast run at ss_cold, which read 0.339, 0.334 and 0.427 % (`signoff sim signoff/mdac.toml powerup --schematic` on the working copy of 2026-12-26 with only the cap changed; ff_hot was not run at 0.5 ns). A run took about 220 s of processor time at 0.5 ns, 450 s at 0.2 ns and 650 s at 0.1 ns, on a machine that other runs shared.

### Runs

The study ran again the decks that `signoff sim signoff/mdac.toml x2 step residue --corner tt,ss_hot --schematic` and `signoff sim signoff/mdac.toml ota_dc slew fsloop --corner tt,ss_hot` wrote on 2026-12-26 from commit 75c7516. Each variant changed only the tran line, one word of the .option line or the save lines, and a `rusage` line after each transient gave ngspice's count of time points. Each run had a core to itself, on a machine that other jobs shared. The unchanged decks gave signoff's figures exactly. The scripts that wrote the variants and compared their logs were scratch files under build/ and are not in the repository. Processor time is the user and system time of the whole ngspice run, so it includes loading the kit's models, the operating points and, in fsloop, two AC sweeps. Three runs of one deck spread by up to a third, and the medians of one deck in two batches of runs differed by up to 13 %, so a single time in the tables below is good to about a fifth. Time points are summed over a deck's transients.

The kept changes were then run by `signoff sim` on commit d537257 on 2026-12-26: the six transient benches and ota_ac, noise and cmfb at tt and ss_hot (the stage benches with `--schematic`), and every bench of signoff/primitives.toml at tt and ss_hot with its 30 mismatch samples. Every figure of those runs was compared with a run of the same benches before the change: the study's runs on commit 75c7516, and for ota_ac, noise, cmfb and the primitives runs on commit 470e170, which differs from 75c7516 only in the noise bench's sparse line and its test.

Not run: the other five corners, the stage's Monte Carlo, the netlists with wire resistance and a whole `signoff run`.

### Bounds

A setting holds when every figure that its deck prints stays within these bounds of the reference run at both corners. The figures include each `name = value` line, each case line of x2 and residue, and the stress of each booster device.

| figure | bound |
|---|---|
| gain errors (`_pct`) | 0.01 percentage points |
| voltages | 0.1 mV |
| times | 0.1 ns |
| currents | 0.01 uA |
| slopes, slew rates, on-resistances, fom1, fom2, noise densities, loop gains and frequencies | 0.1 % |
| phases | 0.01 deg |
| figures in dB | 0.01 dB |

The last four rows are our own, about as strict as the first three. No row's margin to its limit is smaller than its bound at these corners, so none was tightened. The closest is booster_stress at ss_hot, 47 mV below 1.95 V.

### Step and truncation control

The reference is a cap of 0.1 ns. Each setting below was run once at tt and once at ss_hot. The tables give the time points at tt, the processor time, and the largest difference of each kind of figure from the reference (tt / ss_hot, in the units of the bounds). "max" is the fourth argument of tran, trtol is ngspice's truncation-error factor (7 by default), and gear is `method=gear` in place of the trapezoidal rule.

#### x2 (stage schematic)

| setting | time points | processor time (s) | gain error (%pt) | voltage (mV) | time (ns) | current (uA) | holds |
|---|---|---|---|---|---|---|---|
| 0.1 ns | 18064 | 125 / 117 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | yes |
| max 0.05 ns | 34901 | 215 / 235 | 1.8 / 0.269 | 29 / 36 | 0.172 / 0.062 | 5.3 / 3.0 | no |
| max 0.2 ns | 9891 | 68 / 72 | 1.1 / 0.255 | 14 / 13 | 0.366 / 0.151 | 8.1 / 1.8 | no |
| max 0.5 ns | 5010 | 43 / 45 | 32 / 1.6 | 40 / 38 | 0.211 / 0.676 | 5.1 / 2.1 | no |
| max 1 ns | 3381 | 34 / 29 | 30 / 4.3 | 40 / 39 | 0.577 / 0.595 | 9.0 / 2.3 | no |
| max 2 ns | 2701 | 31 / 28 | 31 / 1.4 | 40 / 39 | 0.577 / 0.595 | 9.0 / 2.3 | no |
| gear, 0.1 ns | 18514 | 139 / 134 | 0.946 / 0.42 | 28 / 23 | 0.168 / 0.0049 | 14 / 15 | no |
| max 0.2 ns, trtol 1 | 11740 | 92 / 91 | 2.1 / 0.0449 | 55 / 51 | 0.131 / 0.104 | 16 / 7.3 | no |
| max 0.5 ns, trtol 1 | 7198 | 62 / 62 | 1.7 / 0.0644 | 56 / 51 | 0.152 / 0.116 | 17 / 7.3 | no |
| max 1 ns, trtol 1 | 5708 | 53 / 51 | 1.6 / 0.772 | 55 / 51 | 0.021 / 0.105 | 16 / 6.5 | no |

#### step (stage schematic)

| setting | time points | processor time (s) | gain error (%pt) | voltage (mV) | time (ns) | current (uA) | holds |
|---|---|---|---|---|---|---|---|
| 0.1 ns | 4138 | 32 / 33 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | yes |
| max 0.05 ns | 8129 | 65 / 56 | <0.001 / <0.001 | 0.002 / 0.002 | 0.0179 / 0.0277 | 0.226 / 0.0917 | no |
| max 0.2 ns | 2174 | 15 / 15 | 0 / <0.001 | 0.002 / 0.006 | 0.0068 / 0.0277 | 0.0139 / 0.148 | no |
| max 0.5 ns | 1013 | 10 / 10 | 0 / 0.00123 | <0.001 / 0.0028 | 0.0044 / 0.038 | 0.074 / 0.478 | no |
| max 1 ns | 610 | 8 / 9 | <0.001 / 0.00247 | 0.0685 / 0.0109 | 0.0017 / 0.0549 | 0.0515 / 0.0122 | no |
| max 2 ns | 430 | 6 / 7 | 0.00565 / 0.00936 | 0.0721 / 0.0299 | 0.118 / 0.152 | 0.0509 / 0.00528 | no |
| gear, 0.1 ns | 4185 | 28 / 29 | <0.001 / 0.00123 | 0.005 / 0.0036 | 0.0549 / 0.0401 | 0.0762 / 0.0223 | no |
| max 0.2 ns, trtol 1 | 2387 | 27 / 20 | <0.001 / <0.001 | 0.0018 / 0.002 | 0.0371 / 0.0198 | 0.143 / 0.00338 | no |
| max 0.5 ns, trtol 1 | 1256 | 14 / 11 | <0.001 / <0.001 | 0.003 / 0.0024 | 0.0267 / 0.0109 | 0.0928 / 0.0342 | no |
| max 1 ns, trtol 1 | 876 | 12 / 9 | <0.001 / <0.001 | 0.0012 / 0.0029 | 0.0021 / 0.0134 | 0.0959 / 0.00257 | no |

#### residue (stage schematic)

| setting | time points | processor time (s) | voltage (mV) | current (uA) | other (%) | holds |
|---|---|---|---|---|---|---|
| 0.1 ns | 11938 | 83 / 82 | 0 / 0 | 0 / 0 | 0 / 0 | yes |
| max 0.05 ns | 22765 | 145 / 146 | 28 / 36 | 0.211 / 0.0683 | 3.7 / 3.1 | no |
| max 0.2 ns | 6679 | 53 / 60 | 17 / 26 | 0.113 / 0.0334 | 2.0 / 0.394 | no |
| max 0.5 ns | 3594 | 33 / 38 | 35 / 20 | 0.104 / 0.0605 | 2.1 / 0.684 | no |
| max 1 ns | 2541 | 24 / 26 | 35 / 18 | 0.125 / 0.043 | 0.796 / 0.158 | no |
| max 2 ns | 2122 | 24 / 28 | 35 / 18 | 0.125 / 0.0428 | 0.609 / 0.669 | no |
| gear, 0.1 ns | 12291 | 90 / 76 | 24 / 23 | 0.17 / 0.14 | 0.988 / 3.4 | no |
| max 0.2 ns, trtol 1 | 8275 | 64 / 57 | 25 / 51 | 0.218 / 0.0733 | 3.4 / 3.3 | no |
| max 0.5 ns, trtol 1 | 5409 | 54 / 45 | 24 / 51 | 0.207 / 0.0712 | 3.4 / 3.2 | no |
| max 1 ns, trtol 1 | 4467 | 56 / 42 | 25 / 51 | 0.234 / 0.0739 | 3.8 / 3.4 | no |

#### slew (extracted OTA)

| setting | time points | processor time (s) | voltage (mV) | time (ns) | current (uA) | other (%) | holds |
|---|---|---|---|---|---|---|---|
| 0.1 ns | 3020 | 21 / 18 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | yes |
| max 0.05 ns | 6019 | 34 / 31 | <0.001 / <0.001 | <0.001 / <0.001 | 0 / 0 | 0.0707 / 0.0588 | yes |
| max 0.2 ns | 1525 | 11 / 12 | <0.001 / <0.001 | <0.001 / <0.001 | 0 / 0 | 1.1 / 0.809 | no |
| max 0.5 ns | 629 | 7 / 7 | 0.002 / 0.002 | 0.0055 / 0.0036 | 0 / 0 | 1.7 / 0.201 | no |
| max 1 ns | 334 | 5 / 6 | 0.00246 / 0.001 | 0.0244 / 0.0209 | 0 / 0 | 4.1 / 2.6 | no |
| max 2 ns | 188 | 5 / 5 | 0.0034 / 0.00377 | 0.0928 / 0.0715 | 0 / 0 | 3.9 / 2.5 | no |
| gear, 0.1 ns | 3020 | 23 / 19 | 0.00643 / 0.001 | 0.0019 / 0.0015 | 0 / 0 | 0.104 / 0.102 | no |
| max 0.2 ns, trtol 1 | 1539 | 13 / 12 | 0.00114 / <0.001 | 0.0016 / 0.0013 | 0 / 0 | 1.3 / 0.25 | no |
| max 0.5 ns, trtol 1 | 642 | 8 / 7 | 0.00134 / 0.0012 | 0.0058 / 0.0051 | 0 / 0 | 2.5 / 1.1 | no |
| max 1 ns, trtol 1 | 345 | 7 / 5 | 0.0022 / 0.0034 | 0.0237 / 0.0178 | 0 / 0 | 2.7 / 1.4 | no |

#### fsloop (extracted OTA)

| setting | time points | processor time (s) | voltage (mV) | other (%) | dB | deg | holds |
|---|---|---|---|---|---|---|---|
| 0.1 ns | 1038 | 41 / 41 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | yes |
| max 0.05 ns | 2037 | 64 / 61 | 0.087 / 0.062 | 0 / 0 | 0 / 0 | 0 / 0 | yes |
| max 0.2 ns | 544 | 33 / 29 | 0.183 / 0.169 | 0 / 0 | 0 / 0 | 0 / 0 | no |
| max 0.5 ns | 260 | 27 / 24 | 0.194 / 0.185 | 0 / 0 | 0 / 0 | 0 / 0 | no |
| max 1 ns | 164 | 23 / 29 | 0.202 / 0.191 | 0 / 0 | 0 / 0 | 0 / 0 | no |
| max 2 ns | 120 | 24 / 30 | 0.2 / 0.182 | 0 / 0 | 0 / 0 | 0 / 0 | no |
| gear, 0.1 ns | 1048 | 50 / 43 | 0.236 / 0.0512 | 0 / 0 | 0 / 0 | 0 / 0 | no |
| max 0.2 ns, trtol 1 | 588 | 42 / 34 | 0.095 / 0.022 | 0 / 0 | 0 / 0 | 0 / 0 | yes |
| max 0.5 ns, trtol 1 | 300 | 32 / 30 | 0.131 / 0.029 | 0 / 0 | 0 / 0 | 0 / 0 | no |
| max 1 ns, trtol 1 | 219 | 26 / 27 | 0.135 / 0.014 | 0 / 0 | 0 / 0 | 0 / 0 | no |

#### ota_dc (extracted OTA, reference 0.1 ns)

| setting | time points | processor time (s) | voltage (mV) | current (uA) | holds |
|---|---|---|---|---|---|
| 0.1 ns | 25933 | 190 / 173 | 0 / 0 | 0 / 0 | yes |
| max 0.05 ns | 50731 | 288 / 316 | 0.72 / 0.124 | 0.02 / 0.0157 | no |
| max 0.2 ns | 13719 | 100 / 114 | 0.344 / 0.567 | 0.0119 / 0.01 | no |
| max 0.5 ns | 6699 | 61 / 66 | 0.214 / 0.412 | 0.0142 / 0.008 | no |
| 1 ns (committed) | 4309 | 56 / 42 | 0.36 / 0.312 | 0.0148 / 0.0204 | no |
| max 2 ns | 3151 | 37 / 31 | 0.323 / 0.301 | 0.0332 / 0.0312 | no |

No coarser cap holds x2, residue, step or slew. The figures that move are read at a peak, at a minimum or from a slope: the stress of single booster devices, the least cascode current, the replica currents behind the on-resistances, the 100 uV gain error and slew's steepest slopes. The figures read at the end of a phase hold much further, up to a cap of 0.5 ns in x2, 1 ns in step and 2 ns in residue. A finer cap of 0.05 ns moves the same peak figures as far as the coarser ones do. In x2 at tt it moves booster_stress_v by 2.8 mV, one device's stress by 29 mV, the least cascode current by 2.8 uA and gain_error_100u_pct by 1.8 points. At 0.1 ns these figures therefore carry a numerical error larger than the bounds, and no step setting holds them to the bounds against the 0.1 ns run.

A tighter truncation control (trtol 1) raises booster_stress_v by 17 to 22 mV in x2 at both corners and in residue at tt, and by 6 mV in residue at ss_hot. At ss_hot it reads 1.908 V in x2 and 1.909 V in residue, against 1.891 and 1.903 V in the reference. The fixed 0.1 ns step misses part of the fastest edges. Both rows keep at least 41 mV to their 1.95 V limit, and we read the booster stress as known to about 20 mV. Gear moves the stage's figures as far as the coarser caps do (x2's common mode by up to 0.48 mV) and misses slew's steepest rise by 0.104 % and fsloop's kick by 0.24 mV.

In fsloop, trtol 1 with a cap of 0.2 ns holds at both corners, with the kick peak 0.095 mV off at tt, and fsloop now runs its kick that way. Every cap from 0.2 ns up without trtol 1 moves the kick peak by 0.17 to 0.2 mV. The AC half of fsloop is unchanged.

ota_dc's own 1 ns step does not hold against 0.1 ns. The output common mode at the end of phi1 moves by 0.36 mV at tt and the supply current by 0.014 uA. A cap of 0.05 ns moves the same figures by 0.72 mV and 0.020 uA, so they move by some tenths of a mV with any step, and 0.1 ns reads them no closer than 1 ns does. ota_dc stays at 1 ns, and this miss stays open.

Every pulse edge and PWL corner is a breakpoint in each setting above, so ngspice lands on each edge and restarts with a first-order step after it. No deck setting changes that, so breakpoints were not varied on their own. Device bypass (`bypass=1`) gave wrong figures at no gain: slew's falling slope read 3.2 instead of 70.6 V/us, and step's least cascode current -97 instead of +6.1 uA.

### Solver

KLU keeps every time point of the transient benches and moves none of their figures by more than 0.01 mV or 0.0004 uA. In the AC sweeps it moves the high loop gains a little: fsloop's loop gain at 10 kHz by 0.08 % (0.007 dB), ota_ac's gain at 1 Hz and cmfb's DC loop gain by 0.05 %. Median processor times of three runs, in s at tt / ss_hot:

| bench | Sparse | Sparse, save lines | KLU | KLU, save lines |
|---|---|---|---|---|
| x2 | 125 / 121 | 117 / 119 | 87 / 88 | 82 / 86 |
| residue | 84 / 82 | 84 / 82 | 65 / 64 | 58 / 65 |
| step | 26 / 29 | 32 / 34 | 21 / 23 | 21 / 23 |
| slew | 20 / 23 | 18 / 21 | 14 / 18 | 13 / 15 |
| fsloop (before its trtol change) | 42 / 41 | 49 / 38 | 29 / 26 | 28 / 24 |
| ota_dc | 42 / 42 | 42 / 37 | 32 / 29 | 28 / 27 |

The decks with AC sweeps and several operating points ran slower under KLU (two runs each, in s at tt / ss_hot):

| bench | Sparse | KLU |
|---|---|---|
| ota_ac | 11.4 / 9.8 | 17.9 / 22.7 |
| cmfb | 85 / 67 | 104 / 96 |
| noise (its noise analysis refused under KLU) | 5.7 / 6.0 | 8.0 / 10.0 |

Those three therefore keep Sparse. In ota_ac, KLU also moved supply_to_dm (the supply-to-differential gain from two operating points 10 mV apart) by 6.6 % at ss_hot. That figure sits at the solvers' convergence limit: at reltol 1e-6 Sparse reads 3.61e-4 and KLU 3.63e-4, against 3.40e-4 (Sparse) and 3.63e-4 (KLU) at the default.

The primitives' benches run on netlists with wire resistance, and there KLU gains the most (single runs, in s at tt / ss_hot):

| bench | Sparse | KLU |
|---|---|---|
| pair | 32 / 33 | 14 / 13 |
| pair_mc, one sample | 17 / 17 | 8.7 / 8.5 |
| mirror | 65 / 58 | 10 / 9.1 |
| tgate, mirror_mc, caps, caps_mc, divider | under 2 each | under 2 each |

KLU misread caps on the extracted caparray_lg without a warning. C2 read 1.7 % below C1 at tt and 4.6 % above it at ss_hot, where Sparse reads the two equal, as they are drawn, and the cap_ratio row failed at 4.43 %. The current into C2 rings by about 2 uA either way during its ramp under KLU, against 0.2 uA under Sparse. The smaller arrays read the same under both solvers. We did not find the cause, so caps runs under Sparse, and a new bench must be compared under both solvers before it relies on KLU. With caps on Sparse, every figure of the primitives' runs at tt and ss_hot, their 30 mismatch samples included, is within 2e-5 of the Sparse run's, except pair's offset at tt (15.637 against 15.639 uV).

ngspice 45 refuses a noise analysis under KLU with an error, which voids the run. tests/solver.test checks that the noise bench and caps switch to Sparse before their analyses and that copies without the sparse line fail the check, and runs a small deck to show the refusal.

### Saved vectors

Save lines change no figure and no time point. With KLU they lowered the median time in 11 of the 12 benches and corners, by up to 15 %, and raised it by 0.1 s in residue at ss_hot. Under Sparse the change went either way. The lines are kept where the median fell by at least 2 % at both corners with KLU (x2, slew, fsloop and ota_dc). In x2 they also lower the peak memory from 1035 to 702 MB.

### Open

- The peak figures of x2, residue, step and slew move by more than the bounds with any change of step, a finer one included. Their transients can only get shorter if those figures get their own bounds or are measured another way.
- The booster stress is known to about 20 mV (see above). At ss_cold, its worst corner, x2 and residue read 1.921 V with the 0.1 ns cap, 1.925 V with a 0.05 ns cap and 1.897 V (x2) and 1.889 V (residue) with a 0.025 ns cap, so the row holds under every cap tried, by 25 mV or more (signoff's decks of `signoff sim signoff/mdac.toml x2 residue --schematic --corner ss_cold` on commit b3aa63a, run again with only the maximum step changed, 2026-12-26).
- ota_dc's 1 ns step misses the 0.1 ns run by 0.36 mV and 0.014 uA, and a 0.05 ns step misses it by more.
- KLU's misreading of caparray_lg is not explained. On the OTA's netlist with wire resistance, ota_ac at tt took 37 s under KLU against 194 s under Sparse, with its gain and loop figures within 0.08 % (its deck from the budget runs below, run again with the sparse line taken out), so the decks that keep Sparse for the netlist without resistance must be timed again once the OTA signs off on rc.

## Sign-off budget

.ci/run must finish within 100 minutes on two cores once every binding row of the stage runs on its netlist with wire resistance. The table gives the processor time of each bench over all its runs: before this pass (commit 75c7516), now (commit b3aa63a, the body ties and the bench-cost changes; powerup from its two runs at 0.5 ns in Bench cost, times seven), and projected for the stage and the OTA signed off on R and C. Each bench was timed by GNU time around `signoff sim CONFIG BENCH` over all its corners, four or five at once on cores of their own of a machine that other jobs shared (2026-12-26), so each figure is good to about a fifth (Bench cost, Runs).

The projection starts from runs at tt and ss_hot, averaged per run and multiplied by the runs that sign-off needs. The stage's benches ran on its schematic with the OTA's rc netlist of commit 090894a in place of the schematic OTA (configuration copies under build/, `signoff sim ... --schematic --corner tt,ss_hot`), and the OTA's benches on its own rc netlist (a copy of signoff/mdac.toml with ota on rc). The stage's own wiring is not drawn yet; its rows are taken at 1.3 times those runs, a guess from the element counts of caparray_stage and the switches against the OTA's, to be replaced by a measurement with the layout. Benches that do not exist yet are estimated as the table says.

| item | runs | before (s) | now (s) | projected on R and C (s) | basis of the projection |
|---|---|---|---|---|---|
| x2 (x2_error, cm_error and the stretch rows) | 7 | 916 | 646 | 5,520 | 606 s a run |
| step (settling) | 7 | 172 | 154 | 1,210 | 133 s a run |
| residue (residue_error, booster_stress, switch rows) | 7 | 534 | 476 | 3,590 | 395 s a run |
| x2_mc (x2_error_mc, offset) | 30 samples | | | 9,690 | 0.6 us of x2, 0.41 of its simulated time |
| loop (loop_pm, outputs at 0.9 V and at 0.8/1.0 V) | 14 | | | 670 | ota_ac's 37 s a run on rc under KLU |
| the stage's own phi1 margin | 7 | | | 770 | fsloop's 85 s a run on rc |
| the stage with its sub-ADC | 7 | | | 3,590 | as residue |
| powerup (powerup_x2_error, powerup_cm_error) | 7 | | 1,540 | 10,200 | 6.6 times its 220 s a run at 0.5 ns, as x2 (606 against 92 s a run) |
| comparator and subadc benches, comp_mc | 7 and 30 samples | | | 1,200 | estimate for a cell of about 40 devices and runs of 100 ns |
| ota_dc | 7 | 285 | 190 | 1,010 | 144 s a run |
| ota_ac | 7 | 77 | 77 | 260 | 37 s a run under KLU (306 s under Sparse) |
| noise | 7 | 40 | 40 | 1,430 | 204 s a run, Sparse |
| slew | 7 | 131 | 96 | 640 | 91 s a run |
| cmfb | 7 | 538 | 517 | 10,300 or more | 1,475 s a run; the run at tt was cut off after 30 minutes, so this is a floor |
| fsloop | 7 | 313 | 161 | 600 | 85 s a run |
| faults c2_unit_removed and cmfb_gate_open_cm (x2 rows) | 2 x 7 | | | 11,030 | as x2 |
| faults tail_twice_w and bank_phase_swapped (ota_dc rows) | 3 + 7 | | | 1,440 | as ota_dc |
| primitives' benches | 7 and 30 samples | 1,293 | 321 | 321 | unchanged |
| all of the above | | 4,299 | 4,218 | about 63,000 | |

Before this pass the whole .ci/run took 59 min 15 s on two cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of 75c7516, 2026-12-25/26, other jobs on the other cores), of which the tests took 14.7 min, the primitives' sign-off 643 s and the stage's 1,858 s with its faults. After it, on a clean clone of commit f915979 run the same way on 2026-12-26, .ci/run took 45 min 7 s: the tests 15.3 min, the primitives' sign-off 248 s and the stage's 1,349 s. About 63,000 s of simulation on two cores is some 525 minutes before the tests, so the projection is more than five times the budget, with cmfb on rc alone a sixth of it.

The cut that this pass reached is 1.7 times on x2 with the rc OTA (950 to 571 s, Elements of the extraction with wire resistance) and 1.3 to 4 times on the benches of today (Bench cost). Further cuts from the extraction are limited by what the diagnostic above shows: with the body and bias nets shorted outright, KLU's fill-in fell eightfold, yet the 60 ns of x2 took about 30 % less time, because evaluating the 802 transistor fingers of the extracted OTA then takes most of the time (the schematic OTA holds about 540 device instances, its own devices with m= and the primitives finger by finger). A project extraction by Magic with other extresist settings, which the sign-off cost issue allows as its last step, was therefore not tried: it cannot remove the fingers, and the step study shows that the peak figures of x2 and residue already move by more than the bounds between two step settings of the same netlist, so no reduced netlist could be shown to hold them. The cmfb bench on rc (the operating points of its three OTA copies fall through to gmin stepping), the solver of the AC decks on rc and the Monte Carlo's length are the largest items left, and the OTA's wire-resistance issue takes up the first two.

With the OTA's rc netlist in the stage schematic, the stage also misses rows that it meets on the schematic: x2_error reads 1.44 % at ss_hot (0.47 % on the schematic), with 0.58 % static and 0.76 % settling error, and cm_error 64.2 mV at tt and 60.4 mV at ss_hot, with the outputs' common mode near 0.84 V. settling reads 43.0 ns at ss_hot against 37.1 ns, and residue_error 6.1 mV against 2.4 mV, both still within their limits (the budget runs above).
