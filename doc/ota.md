# OTA

The OTA is the amplifier of the x2 stage: a folded cascode with a PMOS input pair, a switched-capacitor common-mode feedback with two NMOS sense pairs, the two offset-storage source followers of the stage's phi1 loop, and the bias network that makes every gate level from the 10 uA at ibias. This note describes the schematic (schematic/ota.sch), the layout drawn from the same cell table (layout/ota.tcl), and what the benches measure on both.

## How it works

The input pair (diffpair_ota, 16 fingers of 5/0.5 a side, n-well on the common source) sits near 0.2 V, where the followers put it in phi1, and takes 140 uA from a cascoded tail (56 fingers of 5/0.35 under 80 of 5/0.5). Its drains fold into the NMOS sinks. Each sink has a fixed part of 80 uA, mirrored from ibias, and a controlled part of 75 uA nominal whose gate comes from the CMFB. The controlled part can reach twice that, so a side can sink 230 uA. NMOS cascodes (16 x 5/1) and PMOS cascode loads (68 x 5/2 over 68 x 5/2) carry 85 uA to each output, 0.61 of the tail, so a fully steered pair still leaves 15 uA in the cascode of the steered side.

All bias levels come from ibias. The fixed sinks copy ibias through a low-voltage cascode reference, so the reference device sees the same drain voltage as the sinks. The same reference pulls 5 uA out of the PMOS load reference and out of the tail reference, which is the in side of a 28:1 cascoded mirror. Three diode-connected devices at 5 uA set the cascode gates (vbnc, vbpc, vbpt) so that each lower device sits 70 to 100 mV above its saturation voltage at tt. Every current device is one finger repeated by mult, as the layout draws it, because one wide device with nf fingers simulates 5 % away from a row of separate fingers in this kit.

The bias network has a state with no current in it. vbnc is fed only by Mgnsrc, whose gate is vbpl, and vbpl is pulled down only through Mlsinkc, whose gate is vbnc, so with vbnc low and vbpl at the supply each holds the other off. The 10 uA cannot enter the sink reference then either, because its cascode gate is vbnc too, and the ibias pin rises to whatever its source allows. Six devices take the OTA out of that state, by two paths. Mstartp (pfet 2/0.5, source on vbpl, gate on vbnc) lifts the node start whenever vbnc sits a threshold below vbpl, and start turns on three nfets of 4/1 that pull vbpl, vbpc and vbpt to ground, so every PMOS feed and cascode conducts at once and vbnc comes up. Mstartn (nfet 1/4, gate on vbnc) then clears start. That path needs vbpl near the supply and vbnc near ground, which is where a supply rising from 0 V leaves them. After a short drop-out of the supply, vbnc keeps about 0.4 V and vbpl comes back about 0.4 V below the supply, and start stays too low. The reference then cannot take the 10 uA, the ibias pin rises, and Mlsinkb (nfet 3.8/1 beside Mlsinkc, gate on ibias) lets the load reference device Mlsink pull vbpl down. This second path needs a bias source that lifts the pin above about 1 V when nothing takes its current, as any current source does. Once biased, vbnc sits 0.08 to 0.39 V above vbpl, so Mstartp is off and start sits at ground, and ibias sits 0.21 to 0.32 V below vbnc, so Mlsinkb carries 11 to 24 nA of Mlsink's 5 uA, which flows on through Mlsink either way (operating points of the OTA schematic at the seven corners, from a scratch deck that is not kept). The stage's powerup bench runs both paths (the MDAC description, Benches).

The CMFB compares each output with vcm through a MiM divider. A bank of dividers has one divider an output: a top capacitor from the output end to the gate end and a bottom capacitor from the gate end to ground. While a bank is refreshed, its output end sits on vcm and its gate end on vr, the CMFB reference (about 1.1 V at tt, 1.05 to 1.28 V over corners). While it senses, its output end follows the output and its gate end drives the sense-pair gate, which then reads vr plus the divider fraction of the output's excursion. Two banks swap every phase: bank a senses in phi1 with a fraction of 1/18 (one 4 x 4 um unit over 15), and bank b senses in phi2 with 0.29 (one 8 x 8 um unit over two, the 3:1 divider with the gate load). Each sense pair compares one output's gate end with vr. The reference sides of both pairs draw their current out of a node fed with a fixed 20 uA, and what is left flows into the diode of the controlled sinks (7.5:1). A higher output common mode takes current from the reference sides, so the diode and the sinks carry more and pull the outputs down. The sense sides draw their current from a 15 uA feed into a small nfet diode (0.75/1), which holds their drains near vcmc, so that both devices of a pair see about the same VDS at balance (see Design pass).

Three details of the CMFB came out of the transient runs and are not obvious from the plan. vr carries a 2 pF MiM capacitor, because the banks dump a few fC into it at every swap, and with only the 77 kohm of its diode and resistor on that node the level moved by 2 to 3 mV between phases, which the 1/18 bank turns into 30 to 50 mV at the output. Bank b uses 8 x 8 um units, four times the area of the first try, because the channel charge of its refresh switch, near 1.17 V mostly the pfet's, moved its gate end by about 12 mV and left the phi2 output common mode 20 to 60 mV low (runs of ota_dc at tt while designing). And a half-size dummy transmission gate on each gate end, clocked against the refresh switch, takes back part of that charge.

The followers (nfet 10/1 at 5 uA) give fop = follower of vop and fon = follower of von. The stage joins fop to the summing node of vin and fon to that of vip through its phi1e switches, beside its feedforward capacitors (design review S1). The switches, the feedforward capacitors and the summing-node short belong to the stage.

The CMFB sense gates (csp, csn) and the bank buses (cbp, cbn) are separate pins. The stage joins csp to cbp and csn to cbn. With the buses apart, a bench can hold the sense gates at their clocked level for DC (second review, case 4) and can put a loop-gain probe between bus and gate.

![schematic](img/ota_schematic.svg)

The schematic is typed out of the cell table schematic/ota.tcl by schematic/draw.tcl, which places each device on a grid and joins it by net labels. `make schematics` checks that the committed ota.sch and symbols are what the writer makes, and `make netlists` netlists ota.sch headless with the kit's xschemrc into build/netlist/ota.spice. The input pair, the sinks and loads with their cascodes and references, the two divider banks and the transmission gates are the primitives diffpair_ota, mirror_ota, mirror_load, caparray_bank_a, caparray_bank_b and tgate_sm, through symbols of their own that include the primitives' netlists (see Layout).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| ibias | in | 10 uA into the pin, into the sink reference diode |
| vip, vin | in | pair gates; vop - von = A (vip - vin) |
| vop, von | out | outputs, common mode 0.9 V |
| fop, fon | out | follower outputs, about 0.2 V; fop follows vop and goes to vin's summing node |
| vcm | in | output common-mode reference, 0.9 V; the banks refresh their output ends to it |
| phi1, phi2 | in | non-overlapping phases; bank a senses in phi1, bank b in phi2 |
| csp, csn | in | CMFB sense-pair gates; the stage joins them to cbp and cbn |
| cbp, cbn | out | bank buses, the gate end of the sensing bank |

## Devices

| part | devices | W/L (um) | current at tt |
|---|---|---|---|
| input pair | diffpair_ota, pfet | 16 x 5/0.5 a side | 70 uA a side |
| tail, cascode | pfet | 56 x 5/0.35, 80 x 5/0.5 | 140 uA |
| tail reference | pfet | 2 x 5/0.35, 2 x 5/0.5 | 5 uA |
| fixed sink | nfet, in mirror_ota | 16 x 5/2 a side | 80 uA |
| controlled sink | nfet | 6 x 4.925/0.75 a side | 75 uA |
| NMOS cascode | nfet, in mirror_ota | 16 x 5/1 a side | 85 uA |
| PMOS load, cascode | pfet, in mirror_load | 68 x 5/2 each, a side | 85 uA |
| sink reference | nfet, in mirror_ota | 2 x 5/2 under 2 x 5/1 | 10 uA (ibias) |
| load reference | pfet, in mirror_load | 4 x 5/2 twice | 5 uA |
| cascode gate diodes | nfet 1.25/4, pfet 2/2, pfet 8/2 | | 5 uA each |
| start-up | pfet Mstartp, nfet Mstartn, three nfets on vbpl, vbpc and vbpt, nfet Mlsinkb | 2/0.5, 1/4, 4/1 each, 3.8/1 | none once biased |
| CMFB sense pairs | nfet | 4/2 each | 5 uA a device |
| CMFB tails | nfet | 2 x 5/2 each | 10 uA each |
| CMFB sense-side feed, diode | pfet, nfet | 12 x 5/2, 0.75/1 | 15 uA, 5 uA |
| CMFB fixed feed | pfet | 16 x 5/2 with 4 x 5/0.5 cascode | 20 uA |
| controlled-sink diode | nfet | 4/0.75 with 7.65/1 cascode | 10 uA |
| vr generator | pfet 4 x 5/2, nfet 4/2, res_xhigh_po_0p35 L = 10.5, MiM 2 x 22.6 x 22.6 | | 5 uA |
| followers, their sinks | nfet | 10/1, 5/2 | 5 uA each |
| bank a | caparray_bank_a, MiM 4 x 4 um | 1 top, 15 bottom units a side | |
| bank b | caparray_bank_b, MiM 8 x 8 um | 1 top, 2 bottom units a side | |
| bank switches | tgate_sm, plus a half-size dummy of kit devices on each gate end | 4/0.15 and 8/0.15 | |
| phase inverters | nfet 1/0.15, pfet 2/0.15 | | |

## Layout

layout/ota.tcl draws the OTA from the cell table of schematic/ota.tcl, so the layout and the schematic come from one list of devices and nets. `make build/gds/ota.gds` builds it after the primitives. These parts are placed as primitive cells, and the schematic instantiates the same cells through their symbols, so lvs compares like with like:

| part | cell | devices |
|---|---|---|
| input pair | diffpair_ota | 16 x 5/0.5 a side |
| folding sinks with their NMOS cascodes and the sink reference | mirror_ota | input 2 x 5/2 under 2 x 5/1, outputs 16 x 5/2 under 16 x 5/1 a side |
| PMOS loads with their cascodes and the load reference | mirror_load | input 4 x 5/2 under 4 x 5/2, outputs 68 x 5/2 under 68 x 5/2 a side, five rows |
| bank a, the phi1 dividers | caparray_bank_a | one 4 x 4 um unit over 15 a side |
| bank b, the phi2 dividers | caparray_bank_b | one 8 x 8 um unit over 2 a side |
| bank switches | tgate_sm | 16 cells |

The two mirrors are the joint mode of the mirror primitive (the primitives description, mirror). The diffusion between each mirror finger and its cascode is contacted and is a pin of its side, which is the folding node (j1 = foldp, j2 = foldn) in mirror_ota and the cascode source (loadp, loadn) in mirror_load. Both outputs of a cell are interleaved in one common-centroid order with the input in the middle, so the p and n sinks, and the p and n loads, have the same centroid as their reference. The banks use the caparray primitive's dividers with every collector above the array (the primitives description, caparray), so that each pin can be reached from the channel above the cell. A stub from a lower collector rises on met4 over the others to the top of the cell.

The generator draws the rest itself, each device as a row of fingers with alternate sources and drains, a poly bar joining the gates under an li bar, a tap strip below it and met2 straps for gate, tap, source and drain. The li bar and the tap strip come up to their straps on single contact stacks every 4 um:

| devices | why no primitive |
|---|---|
| tail Mtail, Mtailc and its reference Mtref, Mtrefc, Mtsink, Mtsinkc | the cascode has 80 fingers of 5/0.5 over 56 of 5/0.35; the mirror pairs each finger with a cascode finger of the same width |
| CMFB sense pairs Mcsp, Mcrp, Mcsn, Mcrn, their tails Mctp, Mctn, the sense-side feed and diode Mcmsf, Mcmr, the fixed feed Mcmsrc, Mcmsrcc, the controlled-sink diode Mcmd, Mcmdc and the controlled sinks Mctrlp, Mctrln | four-device pairs with two gates each side, and mirrors whose input is cascoded while the outputs are not; the controlled sinks drain into the folding nodes that mirror_ota brings out |
| followers Mfolp, Mfoln and their sinks Mfolps, Mfolns | source followers of one finger |
| vr generator Mvrsrc, Mvr, Rvr and Cvr1, Cvr2 | a diode over a poly resistor, with its hold capacitor in two 22.6 x 22.6 um halves either side of bank b |
| cascode gate diodes Mgn, Mgp, Mgt with their feeds Mgnsrc, Mgpsink, Mgtsink, and the load reference feed Mlsink, Mlsinkc | single diodes; the feeds are further outputs of the two reference branches, but single fingers of 5/2 on the NMOS side and uncascoded on the PMOS side, while the mirror's joint mode draws cascoded units of two fingers |
| phase inverters Mi1n, Mi1p, Mi2n, Mi2p and the half-size dummy switches Md*n, Md*p | single minimum devices |

The rows, from the bottom, hold bank a; bank b between the halves of Cvr; the bank switches with their dummies and the phase inverters; the followers, the CMFB diodes, the vr diode and resistor, the bias feeds and the start-up nfets; the controlled sinks, the CMFB pairs and tails beside mirror_ota; the pair; Mstartp, the PMOS bias feeds and the CMFB feeds; mirror_load; and the tail beside its cascode. Only the left half of each row is listed for the generator's own devices. The right half is its mirror image about x = 0, with the twin of every p-side device, so the two halves of the differential path, with their summing-node, output and CMFB sense wiring, are drawn alike. The primitive cells sit in the middle of their rows, and each is mirror-symmetric about its own middle with p and n swapped. The layout is 185.3 by 351.8 um (ota.area_um2 = 65184 in the sign-off run named in Figures by corner), against 210.6 by 212.2 um (44681) when the generator drew every part.

Each terminal rises on a met3 stub to a met4 track of its net in the channel above its row. The stubs of a mirror cell sit at fixed distances from its middle, p and n mirrored, on the tracks that its labels name in the built cell. A net that reaches more than one channel joins its tracks on met3 spines. A twin pair takes a column beside its own terminals and the mirror image of that column, and a shared net takes the free column nearest the axis and its mirror image. A spine that crosses a row of MiM plates keeps 1.4 um clear of the row's cells. In the switch row the short devices sit at the top of the row, so that their stubs stay short, and each switch keeps a supply stub between its a pin and its enables. Every net is labelled on its wire in the top cell, and the 16 ports are labels made ports in the schematic's order.

![layout](img/ota_layout.png)

The picture is rendered from the built GDS with `$PYTHON_EXE doc/render.py build/gds/ota.gds doc/img/ota_layout.png`.

Signoff extracts the cell with wiring capacitance and coupling but without wire resistance (`parasitics = "c"` in signoff/mdac.toml). With resistance the netlist held about 19,500 elements, and a single slew run at tt had not finished after 10 minutes, so it was stopped. Without it the netlist holds 719 transistor fingers, 82 MiM capacitors (the banks' 38 units, their 42 dummy units and the two halves of Cvr), the resistor and 457 wiring capacitors (in the sign-off run named in Figures by corner). Wire resistance was simulated once, at tt, on the layout before it placed the mirror and caparray cells, with ota_ac and cmfb on a netlist extracted with resistance (`signoff sim` on a scratch copy of signoff/mdac.toml with parasitics = "rc", 205 s and 811 s of processor time). ota_ac read 68.97 dB of gain, 77.3 MHz and 74.4 deg, 372.8 uA of supply and 142.7 uA of tail, against 69.6 dB, 75.5 MHz, 78.2 deg, 381.7 uA and 140.6 uA without it, and a common-mode input moved the differential output by 4.6e-3 of the input instead of 2.7e-5. cmfb read 70.0 deg of CM margin against 71.7 deg. The drops in the wiring shift the mirror ratios by a few percent. One attempt drew VDD and VSS on 1.6 um tracks and spines: with resistance at tt the supply then read 375.7 uA and the CM-to-differential response 6.5e-3, so the supply wiring is only part of it, and the met2 straps of the long device rows (0.32 um over up to 80 um) are the likely rest. The wider supplies also moved the phase-net couplings of bank a out of balance (0.3 fF between phi1 and phi1b), so that attempt was not kept. Wire resistance stays a miss.

The clock nets were the hard part of the layout. The bank gate ends float while a bank senses, so any difference between their coupling to a phase and to its complement is charge that stays on them, and it appears at the output as that charge over the top capacitor (32 fF in bank a, 128 fF in bank b). 0.1 fF of difference in bank a is 5.6 mV at the output. The attempts recorded at the end of this note show how the routing came to its present form.

## Benches

Every bench runs at the seven corners of the specification, and signoff runs it on the extracted netlist of the layout. Extraction renumbers the devices, so no bench probes a device of the OTA by name. Where a bench needs an operating point (a current, gm, gds, VDS or VDSAT), it reads a replica: a kit device of the same size in the bench, whose terminals are driven by voltage sources that copy the OTA's node voltages, so it draws nothing from the OTA. The nets that the benches read (vr, vcmc, tail, tailm, tailg, foldp, foldn, vbnc, vbpt, vbpc, vbpl, loadn, ctp, ctn, cms) are labelled in the layout's top cell. tests/ota_bench.test compares each replica with the device it copies on the schematic.

To keep the six benches within 10 minutes of CI on two cores after extraction, three transients were shortened. ota_dc takes time steps of at most 1 ns instead of 0.1 ns, over the same 2.5 us and the same averaging window. slew applies the step at 100 ns and takes it back at 200 ns, ending at 300 ns, with steps of 0.1 ns (it was 600 and 1100 ns with steps of 0.02 ns). fsloop ends at 100 ns and reads its final level at 95 ns, with steps of 0.1 ns (it was 400 and 395 ns with steps of 0.05 ns). The corners were not reduced. `signoff run signoff/mdac.toml --only spec` then took 997 s of processor time (969 s user and 29 s system, measured with GNU time, 178 s wall with 8 jobs), about 8.3 minutes on two cores. With a first, smaller shortening (0.25 ns steps in ota_dc, slew to 500 ns, fsloop to 200 ns) it took 2140 s. In scratch runs of the ota_dc deck on the extracted netlist at ss_cold, the steered tail margin read 51.53 mV with 0.1 ns steps and 51.61 mV with 1 ns steps, and the phi2 CM error 5.78 and 5.46 mV. With `signoff sim` at ss_hot, the shorter slew run moved fom2 by under 0.01 and the shorter fsloop run moved the settling error after the kick from 1.92 to 2.07 mV. Since then fsloop's kick has run with trtol 1 and a step cap of 0.2 ns, and ota_dc, slew and fsloop solve with KLU while ota_ac, noise and cmfb keep Sparse (the design description, Bench cost).

**ota_dc** puts the OTA in its phi1 connection: each follower drives the opposite input through an nfet 2/0.15 switch, with a 0.75 pF feedforward capacitor beside it (tgate_lg and an nfet 2/0.15 as its switches), C1 and C2 of caparray_stage on each summing node and 0.2 pF on each output. The banks are clocked at 10 MHz. The supply current is averaged over the ten whole cycles from 1.5 to 2.5 us, with the reference current excluded. Operating points held at the measured clocked levels then give the tail margins, balanced and with one gate 0.6 V above the other, the least NMOS cascode current fully steered, and the CMFB-tail margins with the outputs held at 0.4 and 1.4 V and the sense gates at vr -/+ 0.5/3. The output common mode at the end of each phase of the last cycle gives output_cm_error_phi1_mv, output_cm_error_phi2_mv and the worse of the two, which the ota_cm_error row bounds. Two more readouts serve the derivation of that bound (the design description, CMFB): the level of a follower replica with its gate at 0.9 V (follower_level_v), and the tail cascode's margin with the outputs at 0.9 V and the inputs at that level, fully steered each way (tail_cascode_centred_mv).

**ota_ac** holds the outputs for DC through 1e9 H inductors to the opposite inputs, in series with a source that puts the inputs at the followers' own level (R7). The sense gates follow the outputs through a third, as rule 4 of the design description gives. The load is 1 pF of MiM a side plus C1 in series with C2 and 0.24 pF of the other OTA's input. It prints the 1 Hz differential gain, gm times Rout worked out from the operating point, the unity-gain frequency and phase margin, CMRR and PSRR at 1 kHz and fom1.

CMRR and PSRR are defined on the output common mode, so that they are finite and mean something on a symmetric schematic. On this schematic, a common-mode input or a supply ripple moves the differential output by 1e-11 to 1e-10 of the input, which is only numerical noise. We therefore follow the thesis' test circuits (section 3.6, Eq. 2 and 3) for the input, both inputs together or VDD, and take the output as the common mode (Vo+ + Vo-)/2. CMRR is the differential gain at 1 kHz over that common-mode gain, and PSRR the differential gain over the gain from VDD to the output common mode. Both are printed as positive dB. The differential responses are printed beside them (cm_to_dm, supply_to_dm) so that a mismatch in the layout shows there.

The Bode plot of the differential gain at tt (magnitude in dB, phase in degrees, against frequency in Hz) is written by ngspice in the ota_ac run itself (here the sign-off run named above, at tt) and copied by `make ota-views`:

![Bode plot at tt](img/ota_bode.svg)

**noise** is ota_ac's circuit with one input driven, and reads the input-referred density at 1 MHz. **slew** closes the OTA as an inverting unity-gain amplifier with C2 in and C1 back and applies the thesis' step of 0.9 V (section 3.6) as a differential step on the C2 plates. It reads the rising and falling slope of the differential output between 20 and 80 % of the step and computes fom2 (Eq. 5) from the slower one. **cmfb** breaks the CM loop between each bank bus and its sense gate with a Tian probe (both sides together), in phi2 with the amplify-phase load and in phi1 with 0.2 pF a side. It also reads the divider fractions, the -3 dB point of the sense-gate-to-diode transfer (the mirror pole), and the controlled-sink slope with the outputs at +/-0.4 V against its zero-signal slope (R2). **fsloop** breaks the phi1 loop at the OTA inputs with a Tian probe, differentially. The loop has the followers, the summing-node switches, C1 and C2, and the feedforward capacitors with their switches, without CL. In a second copy it applies the case 1 kick (Vin from -0.9 V with dn to +0.9 V: C1 plates 0.5 to 1.35 V and 1.3 to 0.45 V, C2 plates 0.4 to 1.35 V and 1.4 to 0.45 V) with a 4 ns summing-node short before phi1e, and reads how far the summing nodes are from their final level 47 ns later.

## Figures by corner

The extracted figures are from `signoff run signoff/mdac.toml` on 2026-12-26 on the sources of commit 021bdb4, the OTA with its start-up devices (1184 s wall with 8 jobs; SIGNOFF OPEN, with lock, drc, lvs, pex and the four faults passing and every failing spec item on signoff/pending), read from the run logs under build/signoff/mdac/spec. The schematic figures are from `signoff sim signoff/mdac.toml ota_dc ota_ac noise slew cmfb fsloop --schematic` on the same day and the same sources. Output common modes are signed here (ota_dc prints the levels and the magnitudes). The figures of the design pass, before the primitives, are in Drawn from the primitives.

| figure | view | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|---|---|
| supply current (uA) | schematic | 388.1 | 387.9 | 388.3 | 387.9 | 388.1 | 388.0 | 388.6 | 400 at tt, tt_cold, tt_hot (supply_current) |
|  | extracted | 390.8 | 390.7 | 391.0 | 390.6 | 390.9 | 390.7 | 391.3 |  |
| gain at 1 Hz (dB) | schematic | 70.4 | 70.4 | 69.6 | 71.0 | 70.1 | 69.7 | 69.0 | 55 (dc_gain) |
|  | extracted | 70.4 | 70.4 | 69.6 | 71.0 | 70.1 | 69.7 | 69.0 |  |
| unity-gain frequency (MHz) | schematic | 90.8 | 108.5 | 75.6 | 98.4 | 67.6 | 121.3 | 85.0 |  |
|  | extracted | 69.4 | 83.2 | 57.5 | 77.5 | 52.5 | 90.7 | 63.3 |  |
| phase margin, amplify-phase load (deg) | schematic | 77.8 | 77.1 | 78.3 | 79.1 | 79.6 | 74.9 | 76.8 |  |
|  | extracted | 77.8 | 77.5 | 78.0 | 79.2 | 79.1 | 75.5 | 76.8 |  |
| CMRR at 1 kHz (dB) | schematic | 124.0 | 123.2 | 123.5 | 123.6 | 124.1 | 122.6 | 122.7 | 60, stretch |
|  | extracted | 124.0 | 123.2 | 123.5 | 123.6 | 124.0 | 122.6 | 122.7 |  |
| PSRR at 1 kHz (dB) | schematic | 122.0 | 120.6 | 123.4 | 121.5 | 129.1 | 119.5 | 121.1 | 60, stretch |
|  | extracted | 122.0 | 120.6 | 123.4 | 121.5 | 129.1 | 119.5 | 121.1 |  |
| fom1 (MHz pF/mA) | schematic | 235 | 281 | 196 | 255 | 175 | 314 | 220 | 447.11, stretch |
|  | extracted | 180 | 216 | 149 | 201 | 136 | 235 | 164 |  |
| input noise at 1 MHz (nV/rtHz) | schematic | 22.2 | 19.2 | 26.2 | 19.3 | 26.4 | 19.1 | 26.1 | 10, stretch |
|  | extracted | 22.2 | 19.2 | 26.2 | 19.3 | 26.4 | 19.1 | 26.1 |  |
| falling slew, 20 to 80 % (V/us) | schematic | 70.0 | 74.3 | 64.4 | 66.7 | 58.1 | 83.0 | 71.6 |  |
|  | extracted | 53.5 | 56.9 | 49.2 | 51.9 | 45.2 | 62.5 | 53.7 |  |
| fom2 (V/us pF/mA) | schematic | 181 | 192 | 167 | 173 | 150 | 215 | 185 | 164.44, stretch |
|  | extracted | 139 | 147 | 127 | 135 | 117 | 162 | 139 |  |
| CM loop margin, phi2 (deg) | schematic | 71.8 | 68.6 | 74.0 | 68.5 | 75.8 | 66.9 | 71.7 | 60 (cmfb_pm) |
|  | extracted | 69.8 | 67.1 | 71.5 | 66.4 | 72.9 | 66.3 | 69.8 |  |
| CM loop margin, phi1 (deg) | schematic | 68.6 | 64.6 | 70.1 | 62.8 | 70.0 | 64.4 | 69.5 | 60 (cmfb_pm) |
|  | extracted | 70.0 | 67.6 | 70.8 | 65.6 | 71.2 | 67.6 | 70.0 |  |
| CM crossover, phi2 (MHz) | schematic | 13.7 | 16.2 | 11.1 | 14.7 | 10.1 | 17.7 | 12.2 |  |
|  | extracted | 8.8 | 10.5 | 7.2 | 9.8 | 6.7 | 11.2 | 7.7 |  |
| CM crossover, phi1 (MHz) | schematic | 10.8 | 12.8 | 8.8 | 12.6 | 8.7 | 13.0 | 9.0 |  |
|  | extracted | 5.6 | 6.7 | 4.5 | 6.4 | 4.4 | 6.9 | 4.7 |  |
| divider fraction, phi2 bank | schematic | 0.289 | 0.290 | 0.288 | 0.293 | 0.292 | 0.285 | 0.283 |  |
|  | extracted | 0.245 | 0.246 | 0.243 | 0.251 | 0.248 | 0.241 | 0.238 |  |
| mirror pole (MHz) | schematic | 71.8 | 80.0 | 62.0 | 79.0 | 60.7 | 80.3 | 62.6 |  |
|  | extracted | 38.4 | 45.7 | 32.0 | 43.0 | 29.7 | 47.8 | 34.0 |  |
| mirror pole over the CM crossover | schematic | 5.24 | 4.94 | 5.57 | 5.36 | 6.03 | 4.55 | 5.12 | 3 (S2) |
|  | extracted | 4.35 | 4.36 | 4.45 | 4.40 | 4.45 | 4.27 | 4.41 |  |
| control slope at +/-0.4 V, of zero signal | schematic | 0.69 | 0.59 | 0.77 | 0.59 | 0.77 | 0.59 | 0.77 | 0.5 (R2) |
|  | extracted | 0.77 | 0.70 | 0.84 | 0.69 | 0.83 | 0.70 | 0.84 |  |
| phi1 loop margin (deg) | schematic | 66.5 | 66.3 | 67.0 | 66.7 | 67.9 | 65.3 | 66.1 | 60 (phi1_pm) |
|  | extracted | 63.9 | 64.1 | 64.4 | 65.0 | 65.3 | 62.7 | 63.4 |  |
| phi1 loop crossover (MHz) | schematic | 38.6 | 48.6 | 31.0 | 48.6 | 29.9 | 49.5 | 32.4 |  |
|  | extracted | 30.7 | 38.1 | 24.7 | 38.0 | 23.7 | 39.1 | 26.0 |  |
| summing node off its final level after the kick (mV) | schematic | 0.1 | 1.0 | 0.6 | 1.9 | 1.0 | 0.5 | 1.2 |  |
|  | extracted | 1.1 | 0.5 | 2.2 | 1.3 | 2.6 | 0.1 | 1.7 |  |
| input common mode, clocked (V) | schematic | 0.244 | 0.214 | 0.279 | 0.202 | 0.266 | 0.225 | 0.290 |  |
|  | extracted | 0.245 | 0.214 | 0.279 | 0.203 | 0.262 | 0.224 | 0.291 |  |
| output common mode at the end of phi2, off 0.9 V (mV) | schematic | +6.7 | +8.0 | +2.1 | +9.9 | +2.3 | +5.7 | -0.8 |  |
|  | extracted | +1.2 | +0.8 | -4.1 | +2.0 | -6.0 | -1.0 | -5.9 |  |
| output common mode at the end of phi1, off 0.9 V (mV) | schematic | +28.2 | +41.5 | +3.1 | +45.0 | +0.0 | +35.6 | +0.2 |  |
|  | extracted | +25.8 | +37.2 | +2.1 | +41.4 | -3.6 | +32.6 | +1.4 |  |
| output CM error, worse phase (mV) | schematic | 28.2 | 41.5 | 3.1 | 45.0 | 2.3 | 35.6 | 0.8 | 80 (ota_cm_error) |
|  | extracted | 25.8 | 37.2 | 4.1 | 41.4 | 6.0 | 32.6 | 5.9 |  |
| tail margin, steered (mV) | schematic | 82.6 | 66.1 | 104.1 | 61.0 | 97.7 | 71.3 | 110.6 | 50 (tail_headroom, R5) |
|  | extracted | 82.6 | 66.2 | 104.1 | 61.0 | 97.8 | 71.3 | 110.6 |  |
| tail cascode margin, steered (mV) | schematic | 185.4 | 151.5 | 252.7 | 149.0 | 250.4 | 154.6 | 257.5 |  |
|  | extracted | 184.2 | 152.0 | 253.4 | 148.5 | 254.6 | 155.5 | 256.3 |  |
| follower level, outputs at 0.9 V (V) | schematic | 0.236 | 0.201 | 0.283 | 0.188 | 0.270 | 0.214 | 0.296 |  |
|  | extracted | 0.236 | 0.201 | 0.283 | 0.188 | 0.270 | 0.214 | 0.296 |  |
| tail cascode margin, inputs at the follower level (mV) | schematic | 192.5 | 164.3 | 249.0 | 163.0 | 246.4 | 165.6 | 251.4 |  |
|  | extracted | 192.5 | 164.3 | 249.1 | 162.8 | 246.7 | 165.5 | 251.5 |  |
| least cascode current, steered (uA) | schematic | 14.3 | 14.1 | 14.2 | 9.3 | 10.3 | 16.3 | 16.1 | above 0 (R9) |
|  | extracted | 11.9 | 11.4 | 19.6 | 4.5 | 21.5 | 15.1 | 18.1 |  |
| CMFB tail margin, output 0.4 V (mV) | schematic | 219 | 250 | 179 | 306 | 232 | 194 | 124 | (S3) |
|  | extracted | 219 | 250 | 181 | 305 | 237 | 194 | 125 |  |
| CMFB tail margin, output 1.4 V (mV) | schematic | 355 | 386 | 313 | 436 | 363 | 331 | 260 | (S3) |
|  | extracted | 351 | 382 | 322 | 430 | 381 | 330 | 263 |  |
| sense device margin, output 1.4 V (mV) | schematic | 168.0 | 214.1 | 108.1 | 194.3 | 98.1 | 241.8 | 129.4 | (S3) |
|  | extracted | 175.2 | 220.2 | 84.4 | 205.9 | 46.4 | 244.2 | 121.1 |  |

The input common mode of ota_ac lies within 0.04 mV of its target, the followers' level, at every corner on both views. The tail current of ota_ac is within 0.1 % of ota_dc's on both. A common-mode input moves the differential output by 2.4e-5 to 3.7e-5 of the input on the extracted netlist (cm_to_dm, under 3e-10 on the schematic), against a differential gain near 3000, so the drawn halves add no offset that a bench here can see.

The binding rows of cell ota (dc_gain at every corner, supply_current at tt, tt_cold and tt_hot) and the project rows (cmfb_pm, phi1_pm, tail_headroom, ota_cm_error) are met on the extracted netlist at every corner where they apply, and on the schematic as well. input_noise, fom1 and fom2 are missed at every corner on the extracted netlist and stand on signoff/pending as unmet stretch rows with their extracted figures (fom2 is met on the schematic at six corners).

### Moves after extraction

The gain, the supply current, the tail margins, the follower level, the noise, CMRR and PSRR move by under 1 %, the tail cascode and CMFB tail margins by up to 5 %. Every figure that moved by more than 10 % is listed here with its cause.

- Unity-gain frequency and fom1 (down 21 to 26 %), slew and fom2 (down 22 to 25 %), phi1 loop crossover (down 20 to 22 %). Two loads appear on the extracted netlist that the schematic does not have. Each output carries 300 to 312 fF of wiring capacitance there (the sum of its capacitors in the extracted netlist of the run above), about 23 % of the 1.33 pF load, and each folding node 98 to 106 fF. Most of it is the tracks of the interleaved mirror cells, which reach every output unit along the whole of each row (Drawn from the primitives). And the extracted transistors have drain and source areas (for example 0.9 um2 for a 5 um finger), while the netlists of the primitives and of the kit devices that xschem writes give none, so the schematic's transistors have no junction capacitance. The shares of the two were not separated.
- CM crossovers (down 33 to 49 %), the phi2 bank's fraction (down 14 to 16 %), the mirror pole (down 41 to 51 %) and its ratio to the CM crossover (down 6 to 26 %). The phi2 bank's gate end carries 55 fF of wiring, and vcmc runs across the sink row to the 12 controlled-sink fingers (161 fF). The phi2 margins fall by 0.6 to 2.9 deg and the phi1 margins rise by 0.5 to 3.2 deg. The ratio of pole to crossover stays between 4.27 and 4.45.
- Control slope at +/-0.4 V (up 8 to 19 %). The slope at zero signal falls more than the slope at the ends on the extracted netlist; which of the wiring capacitances does it was not separated. The slope stays above R2's 0.5 of zero signal on both views.
- Output common mode at the end of phi2. The extracted common mode sits 5.1 to 8.3 mV lower than the schematic's at every corner, as in the runs before (9.0 to 11.8 mV at the design pass, 9.6 to 13.2 mV at commit 829ab52). The charge that the phase nets couple into the floating gate ends of the banks is the cause (see Layout). The extracted view runs from 6.0 mV low (ss_hot) to 2.0 mV high (ss_cold).
- Output common mode at the end of phi1 (up to 4.3 mV apart, which is more than 10 % where it is small, at the hot corners), and the worse phase (up to 5.1 mV apart at the hot corners, where phi2 becomes the worse phase on the extracted netlist).
- Least cascode current, steered (down 52 % to up 109 %). It is the small difference between the sinks (155 uA) and the tail (140 uA). The held operating point takes the sense gates at their clocked level, which differs between the views because of the CM shift above, so the controlled sinks carry a few uA more or less. It stays above 4.5 uA at every corner.
- Settling error after the kick (up to 2.6 mV extracted, up to 1.6 mV apart at a corner, either way). The phi1 loop is slower on the extracted netlist; why the error falls at some corners was not separated.
- Sense device margin at 1.4 V at the hot corners (down up to 53 %, 46.4 mV least, at ss_hot). The held operating point takes the sense gates at their clocked level, which is lower on the extracted netlist, for the same reason as the cascode current above.

## Checks against hand calculations

Each kind of figure was compared once with a hand calculation, a second simulation or the sizing budget, in the table below. The comparisons were made on the schematic of the previous version, with the controlled sinks at 4.975 um a finger (sign-off run of 2026-12-25, 129 s wall); the gain, unity-gain frequency, slew, noise and phi1 margin of that version equal the present schematic's within 0.1 dB, 0.3 MHz, 0.1 V/us, 0.1 nV/rtHz and 0.1 deg. tests/ota_bench.test repeats the comparisons of gain, unity-gain frequency, slew, noise, PSRR and tail current at tt on every `make test`, and tries the Tian probe and the slew lines on made-up circuits.

| figure | bench at tt | comparison | ratio or difference |
|---|---|---|---|
| gain | 69.6 dB | gm1 Rout from the operating point, the sizing's half circuit (ota_ac prints it) | 0.01 dB |
| gain | 69.6 / 70.3 / 68.1 dB at tt, ss_cold, ff_hot | sizing model 69.2 / 70.1 / 67.5 dB | 0.4 / 0.2 / 0.6 dB |
| unity-gain frequency | 90.7 MHz | gm 951 uS over 2 pi 1.33 pF (CL 1.017 pF and C1 in series with C2 and 0.24 pF, from the kit's MiM formula) = 114 MHz | 0.80 |
| slew | 86.0 V/us steepest, 69.8 V/us over 20 to 80 % | twice 70 uA over 1.33 pF = 105 V/us | 0.82 |
| noise | 15.9 nV/rtHz at 30 MHz, 22.2 at 1 MHz | thermal sum of pair, sinks and loads with gamma 2/3, both halves: 10.1 nV/rtHz | 1.57 at 30 MHz |
| PSRR | 103.7 dB | two operating points 10 mV apart on VDD: 103.7 dB | under 0.1 dB |
| CMFB mirror pole | 70.6 MHz | sizing budget 81.1 MHz (diode without cascode, no feed node) | 0.87 |
| CM loop, phi2 crossover | 13.6 MHz | sizing 17.6 MHz (divider 1/3, gm of the sense device 65 uS) | 0.77 |
| CM error, phi2 | 12.6 mV worst (ss_cold) | sizing budget 12.0 mV | 1.05 |
| phi1 loop margin | 65.6 deg least | sizing budget 65.6 deg (0.5 pF feedforward capacitor, no switch resistance) | under 0.1 deg |
| Tian probe | | a two-pole loop of known gain: margin within 0.5 deg, crossover within 1 % | |
| slew lines | | a made-up output with 20 and 40 V/us slopes, both orders | exact |

On the present version the phi2 CM error reaches 9.5 mV on the schematic (ss_cold) and 10.5 mV extracted (ss_hot), 0.79 and 0.88 times the sizing budget. The phi1 CM error, which the sizing left unbudgeted, is bounded by the ota_cm_error row (design description, CMFB).

The noise estimate leaves out the excess thermal noise of short devices and the cascodes' share, so it reads low by about 1.6 where flicker noise no longer counts. At 1 MHz flicker noise adds a further 40 % at tt. The unity-gain frequency and the slew see more load than the hand figure has (junctions of the switches, the divider banks, the wiring of the sinks), about 0.3 pF a side.

## Design pass: tail headroom and common mode

A review run at corners outside the specification (sf and fs at -40 and 125 C, tt and ss at 1.62 V, ff at -40 C at 1.98 V) found every binding row held there, but the tail cascode left saturation at sf -40 C and at the 1.62 V corners. The tail node sits at the input common mode plus the VSG of the steered half of the pair, which does not follow VDD, while vbpt does, so at a low supply the cascode loses all of the drop. At sf -40 C the input common mode was high as well, because the phi1 output common mode sat up to 71 mV above 0.9 V and the followers carry it to the inputs. The pass gave the tail stack more room and lower saturation voltages, moved the split of that room between the two tail devices, and cut the drift of the CMFB's offset that sets the phi1 common mode. The crossing-corner study (signoff/crossing.toml, `make crossing`) has its own note with its table. Both tail devices now stay saturated at every corner of it, with 8.0 mV left on the cascode at tt, 27 C and 1.62 V; at -40 C and 1.62 V, outside its list, the cascode leaves saturation (that note gives the figures).

| part | before | after | why |
|---|---|---|---|
| tail, Mtail | 28 x 5/1 | 56 x 5/0.35 | W/L 5.7 times as large, lower VDSAT |
| tail cascode, Mtailc | 40 x 5/0.5 | 80 x 5/0.5 | the same for the cascode |
| tail reference, Mtref and Mtrefc | 5/1, 5/0.5 | 2 x 5/0.35, 2 x 5/0.5 | keeps 28:1 at the tail's density |
| vbpt diode, Mgt | pfet 2.5/2 | pfet 8/2 | vbpt 133 mV higher at tt, which moves room from the tail device to its cascode |
| CMFB sense-side load | pfet diode 8 x 5/0.35 to VDD | pfet feed 12 x 5/2 (15 uA) into an nfet diode 0.75/1 | drains of the sense devices near vcmc, so both devices of a pair see about the same VDS |
| controlled sinks | 6 x 4.93/0.75 a side | 6 x 4.96/0.75 a side | centres the extracted phi2 common mode with the new offset |

The bias levels at the held operating point of ota_dc on the schematic moved as follows (before, then after): vbpt 0.453 and 0.586 V at tt, 0.374 and 0.488 V at ss_cold, 0.573 and 0.730 V at ff_hot. The sense devices' drain node cms sat at 0.880, 0.725 and 1.100 V at those corners, against vcmc at 0.712, 0.759 and 0.656 V, and now sits at 0.837, 0.896 and 0.782 V, 0.13 V above vcmc at each. These levels come from copies of the ota_dc run folders of both versions with an echo of the node voltages after the first held operating point, run with the kit's hsa compatibility mode as signoff runs them. The steered tail device now keeps 61.1 to 110.6 mV over its VDSAT (54.2 to 101.0 mV before) and its cascode 149.6 to 257.4 mV (54.4 to 157.6 mV), on the schematic at the seven corners (ota_dc prints both as steered_tail_device_mv and steered_tail_cascode_mv).

The CMFB settles where each sense gate sits a small offset above vr. The controlled sinks must carry what the tail and the loads leave over, their diode must then carry that over the mirror ratio, and the diode takes what the 20 uA feed leaves after the reference sides. The CMFB tails, the feed and the mirror ratio are each a few percent off their design values at some corner, so the sense pairs must be unbalanced to make up the difference, by +4.3 mV at tt_cold, +4.8 mV at ss_cold and -2.1 mV at tt_hot before the pass. The bank a divider passes 1/18 of the output, so that offset reaches the phi1 output common mode 18 times larger. The PMOS diode added a part that changed with temperature: the sense devices' drains sat at VDD - VSG, 0.35 V over their sources at tt_cold and 0.69 V at tt_hot, against 0.35 and 0.28 V for the reference devices (held operating points of ota_dc, run without the hsa mode). With the drains held near vcmc the offset reads +3.1 mV at tt_cold and -0.6 mV at tt_hot, a drift of 3.6 mV over temperature instead of 6.3 mV, and the trim of the controlled sinks places it. The offsets come from DC sweeps of the held sense gates with the outputs held at 0.9 V and the inputs at 0.2 V, reading the gate level at which the held outputs draw no current, on copies of the ota_dc run folders at those corners, run with the kit's hsa compatibility mode. Most of the remaining drift is the CMFB tails', which copy ibias at 10.35 uA at tt_cold and 10.19 uA at tt_hot in those sweeps; why they drift was not separated.

A sense-side diode at the controlled-sink diode's density (2/0.75 at half its current) held the drains at vcmc and put the high-side sense device about 50 mV into triode at ss_hot with an output of 1.4 V (review S3). Of the smaller diodes tried, 0.75/1 keeps the device 45.7 mV in saturation there (extracted) with the least added drift (Attempts).

The supply current rose by about the 15 uA feed less the 10 uA that the PMOS diode took, to 392.2 uA worst at the typical corners (tt_hot) against the 400 uA limit. The extracted figures before (sign-off run of commit 2e44afa, the previous version of this note) and after (the sign-off run named in Figures by corner) are:

| figure | version | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| supply current (uA) | before | 386.3 | 386.3 | 386.3 | 386.2 | 386.1 | 386.4 | 386.7 |
|  | after | 391.8 | 391.6 | 392.2 | 391.5 | 391.9 | 391.9 | 392.7 |
| tail margin, steered (mV) | before | 73.7 | 58.0 | 96.3 | 54.0 | 92.0 | 61.8 | 101.0 |
|  | after | 82.6 | 66.2 | 104.1 | 61.0 | 97.8 | 71.3 | 110.6 |
| input common mode, clocked (V) | before | 0.244 | 0.220 | 0.268 | 0.212 | 0.252 | 0.228 | 0.280 |
|  | after | 0.244 | 0.214 | 0.277 | 0.203 | 0.259 | 0.224 | 0.290 |
| output CM error at the end of phi1 (mV) | before | 29.3 | 55.9 | 11.3 | 65.5 | 16.4 | 46.5 | 13.7 |
|  | after | 29.0 | 42.6 | 2.6 | 45.7 | 5.3 | 38.0 | 3.0 |
| output CM error at the end of phi2 (mV) | before | 3.2 | 1.0 | 15.4 | 4.0 | 16.1 | 1.9 | 18.5 |
|  | after | 2.6 | 2.3 | 8.2 | 1.0 | 10.5 | 4.0 | 9.9 |
| PSRR at 1 kHz (dB) | before | 104.4 | 102.8 | 104.5 | 100.2 | 104.0 | 103.8 | 104.7 |
|  | after | 121.6 | 120.1 | 123.4 | 121.2 | 129.9 | 119.0 | 120.9 |
| sense device margin, output 1.4 V (mV) | before | 215.6 | 107.5 | 356.2 | 40.2 | 268.8 | 181.6 | 443.0 |
|  | after | 173.8 | 218.9 | 83.7 | 204.5 | 45.7 | 243.1 | 120.4 |
| summing node off its final level after the kick (mV) | before | 0.8 | 0.5 | 1.6 | 1.0 | 2.1 | 0.2 | 1.1 |
|  | after | 0.5 | 0.0 | 1.6 | 0.8 | 2.1 | 0.5 | 0.9 |

Every other figure of the table in Figures by corner moved by under 10 % on both views: the gain, unity-gain frequency, phase margin, slew and noise by under 0.5 %, CMRR by under 3.5 % (4.4 dB down at ff_hot), fom1 and fom2 by under 2.1 % (the supply current), the CM loop margins by under 5 % (3.1 deg up in phi1 at ss_cold, extracted), the CM crossovers by under 9 %, the divider fraction, mirror pole, phi1 loop and input common mode by under 5 %, and the least cascode current and CMFB tail margins by under 4 %. The causes of the larger moves:

- Tail margin (up 6 to 15 %) and the output CM errors (phi1 from 65.5 to 45.7 mV worst, phi2 from 18.5 to 10.5 mV worst, up where they were small): the purpose of the pass, from the sizes and the sense-side diode above.
- PSRR (up 15 to 26 dB). The PMOS diode held the sense devices' drains at VDD - VSG, so VDD moved the balance of the sense pairs through their drain conductance. In copies of the ota_ac run folders at tt and ss_hot with the PMOS diode put back and every other size as now, PSRR read 104.7 and 104.3 dB, so the diode accounts for the whole move.
- Sense device margin at 1.4 V (up at the cold corners, down at the hot ones, 268.8 to 45.7 mV at ss_hot). The drains now sit 0.13 V above vcmc at every corner, where the PMOS diode put them low when cold and high when hot.
- Settling error after the kick (moved by up to 1.0 mV either way, under 2.1 mV). The cause was not separated. The phi1 common mode, which sets the summing nodes' level, moved by up to 20 mV.

## Drawn from the primitives

The sinks and loads with their cascodes and references, and the two divider banks, were drawn by the generator's own code until this pass and are now cells of the mirror and caparray primitives (Layout). Four sizes changed with them:

| part | before | after | why |
|---|---|---|---|
| NMOS cascodes Mncp, Mncn | 13 x 5/1 a side | 16 x 5/1 a side, in mirror_ota | the mirror pairs every sink finger with a cascode finger of its width |
| sink reference cascode Mnrefc | 7.65/1 | 2 x 5/1, in mirror_ota | the same, on the input side |
| controlled sinks Mctrlp, Mctrln | 6 x 4.96/0.75 a side | 6 x 4.925/0.75 a side | puts back the common mode that the 16 cascode fingers moved |
| Cvr | 32 x 32 um | two halves of 22.6 x 22.6 um | they sit either side of bank b, which keeps the bank on the axis |

The three extra cascode fingers a side moved the output common mode down by 4.4 mV at the end of phi2 and 13 mV at the end of phi1 at ff_hot on the schematic, and the stage's cm_error then read 20.8 mV at ff_hot against its limit of 20 mV (sign-off run on commit 0cd76a6 with the mdac netlist rebuilt). Copies of the ota_dc run folder at ff_hot on the schematic (2026-12-25, kept only as the figures here), run with the kit's hsa mode as signoff runs them, separate the causes. With 13 cascode fingers and everything else as drawn, the phi2 common mode ends 0.8 mV low, as before the pass, and with 16 it ends 5.2 mV low. 16 fingers at L = 1.2 um, about the old W/L, end 4.3 mV low, so the cascode's VGS is not what does it. The wider reference cascode alone leaves the common mode where it was and adds 1.6 uA of supply. Why the finger count moves the common mode was not separated further. Narrower controlled sinks raise it by 7.8 mV at phi2 and 23 mV at phi1 for 4.90 um against 4.96 um, so 4.925 um puts it back. With the trim the stage reads 14.9 mV at ff_hot (`signoff sim signoff/mdac.toml x2 --schematic`, commit 64d35da), as before the pass.

The first layout of this pass had each output track of the mirror cells between its joint and a bias track. On the extracted netlist the phi1 CM margin fell to 60.6 deg at ss_cold (69.2 before), and 62.2 to 63.7 at the other corners. Copies of the cmfb run folder at ss_cold with the wiring capacitors of chosen nets taken out found the cause: without the capacitors between the outputs and vbpl or vbpc the margin read 71.5 deg, without those of the fold nodes, the load joints, the bank nets or vcmc it stayed within 1.6 deg of 60.6, and without the capacitors to the supplies it fell to 58.4 deg. Through those couplings (49 fF from vop to vbpl) the output swing reaches the gates of the loads, whose current then enters the common-mode loop by a second path; how that path costs the phase was not studied further. The mirror now runs each output between its own joint and a shield track on its source, with the bias tracks beyond the shields (the primitives description, mirror), and the margin read 70.6 deg at ss_cold in a cmfb run at that corner before the trim, and 69.9 deg in the sign-off run after it.

The extracted figures before this pass (sign-off run of commit fb3a8f6, the design pass) and after it (the run named in Figures by corner) are:

| figure | version | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| supply current (uA) | before | 391.8 | 391.6 | 392.2 | 391.5 | 391.9 | 391.9 | 392.7 |
|  | after | 390.8 | 390.7 | 391.0 | 390.6 | 390.9 | 390.7 | 391.3 |
| gain at 1 Hz (dB) | before | 69.6 | 69.6 | 68.8 | 70.3 | 69.3 | 68.9 | 68.1 |
|  | after | 70.4 | 70.4 | 69.6 | 71.0 | 70.1 | 69.7 | 69.0 |
| unity-gain frequency (MHz) | before | 75.6 | 90.6 | 62.6 | 84.0 | 56.6 | 99.6 | 69.6 |
|  | after | 69.2 | 83.0 | 57.4 | 77.3 | 52.4 | 90.5 | 63.1 |
| phase margin, amplify-phase load (deg) | before | 78.1 | 77.9 | 78.4 | 79.7 | 79.6 | 75.8 | 77.1 |
|  | after | 77.8 | 77.5 | 78.0 | 79.2 | 79.1 | 75.5 | 76.8 |
| CMRR at 1 kHz (dB) | before | 123.2 | 122.5 | 122.7 | 123.0 | 123.4 | 121.8 | 121.9 |
|  | after | 124.0 | 123.2 | 123.5 | 123.6 | 124.0 | 122.6 | 122.7 |
| PSRR at 1 kHz (dB) | before | 121.6 | 120.1 | 123.4 | 121.2 | 129.9 | 119.0 | 120.9 |
|  | after | 122.0 | 120.6 | 123.4 | 121.6 | 129.1 | 119.5 | 121.2 |
| fom1 (MHz pF/mA) | before | 195 | 234 | 161 | 217 | 146 | 257 | 179 |
|  | after | 179 | 215 | 149 | 200 | 136 | 234 | 163 |
| input noise at 1 MHz (nV/rtHz) | before | 22.1 | 19.1 | 26.1 | 19.2 | 26.3 | 19.0 | 25.9 |
|  | after | 22.2 | 19.2 | 26.2 | 19.3 | 26.4 | 19.1 | 26.1 |
| falling slew, 20 to 80 % (V/us) | before | 57.6 | 61.2 | 52.9 | 55.5 | 48.3 | 67.8 | 58.2 |
|  | after | 53.4 | 56.7 | 49.0 | 51.8 | 45.0 | 62.3 | 53.5 |
| fom2 (V/us pF/mA) | before | 149 | 158 | 137 | 143 | 125 | 175 | 150 |
|  | after | 138 | 147 | 127 | 134 | 117 | 161 | 138 |
| CM loop margin, phi2 (deg) | before | 71.3 | 68.5 | 73.4 | 67.8 | 74.8 | 67.4 | 71.7 |
|  | after | 71.4 | 69.0 | 73.1 | 68.0 | 74.3 | 68.3 | 71.6 |
| CM loop margin, phi1 (deg) | before | 74.2 | 71.1 | 75.6 | 69.2 | 75.4 | 71.3 | 75.3 |
|  | after | 74.3 | 72.2 | 75.0 | 69.9 | 75.0 | 72.7 | 74.7 |
| CM crossover, phi2 (MHz) | before | 9.6 | 11.3 | 7.7 | 10.5 | 7.1 | 12.2 | 8.4 |
|  | after | 8.6 | 10.2 | 7.0 | 9.5 | 6.5 | 10.9 | 7.5 |
| CM crossover, phi1 (MHz) | before | 6.2 | 7.5 | 5.0 | 7.2 | 4.9 | 7.7 | 5.2 |
|  | after | 5.1 | 6.1 | 4.2 | 5.9 | 4.0 | 6.3 | 4.3 |
| divider fraction, phi2 bank | before | 0.242 | 0.243 | 0.240 | 0.248 | 0.246 | 0.238 | 0.235 |
|  | after | 0.245 | 0.246 | 0.244 | 0.251 | 0.249 | 0.241 | 0.238 |
| mirror pole (MHz) | before | 45.3 | 52.5 | 38.6 | 49.9 | 36.2 | 54.3 | 40.5 |
|  | after | 41.4 | 48.4 | 34.8 | 46.4 | 33.2 | 49.9 | 36.1 |
| mirror pole over the CM crossover | before | 4.74 | 4.64 | 4.99 | 4.76 | 5.10 | 4.45 | 4.83 |
|  | after | 4.83 | 4.76 | 5.00 | 4.88 | 5.13 | 4.59 | 4.83 |
| control slope at +/-0.4 V, of zero signal | before | 0.78 | 0.70 | 0.84 | 0.70 | 0.84 | 0.71 | 0.84 |
|  | after | 0.77 | 0.70 | 0.84 | 0.69 | 0.83 | 0.70 | 0.84 |
| phi1 loop margin (deg) | before | 64.8 | 64.9 | 65.3 | 65.8 | 66.2 | 63.6 | 64.3 |
|  | after | 63.8 | 64.0 | 64.4 | 65.0 | 65.3 | 62.7 | 63.4 |
| phi1 loop crossover (MHz) | before | 33.0 | 41.1 | 26.6 | 40.9 | 25.4 | 42.2 | 27.9 |
|  | after | 30.6 | 38.0 | 24.7 | 37.9 | 23.7 | 39.0 | 26.0 |
| summing node off its final level after the kick (mV) | before | 0.5 | 0.0 | 1.6 | 0.8 | 2.1 | 0.5 | 0.9 |
|  | after | 0.9 | 0.3 | 2.1 | 1.1 | 2.5 | 0.3 | 1.6 |
| input common mode, clocked (V) | before | 0.244 | 0.214 | 0.277 | 0.203 | 0.259 | 0.224 | 0.290 |
|  | after | 0.245 | 0.214 | 0.279 | 0.203 | 0.262 | 0.225 | 0.291 |
| output common mode at the end of phi2, off 0.9 V (mV) | before | -2.6 | -2.3 | -8.2 | -1.0 | -10.5 | -4.0 | -9.9 |
|  | after | -0.7 | -1.3 | -5.8 | +0.3 | -7.6 | -3.3 | -8.0 |
| output common mode at the end of phi1, off 0.9 V (mV) | before | +29.0 | +42.6 | +2.6 | +45.7 | -5.3 | +38.0 | +3.0 |
|  | after | +28.4 | +40.8 | +4.3 | +43.8 | -1.6 | +36.7 | +4.1 |
| output CM error, worse phase (mV) | before | 29.0 | 42.6 | 8.2 | 45.7 | 10.5 | 38.0 | 9.9 |
|  | after | 28.4 | 40.8 | 5.8 | 43.8 | 7.6 | 36.7 | 8.0 |
| tail margin, steered (mV) | before | 82.6 | 66.2 | 104.1 | 61.0 | 97.8 | 71.3 | 110.6 |
|  | after | 82.6 | 66.1 | 104.1 | 61.0 | 97.8 | 71.3 | 110.6 |
| tail cascode margin, steered (mV) | before | 184.7 | 151.8 | 255.1 | 148.6 | 257.2 | 155.1 | 257.3 |
|  | after | 184.0 | 151.6 | 253.4 | 148.2 | 254.6 | 155.0 | 256.1 |
| follower level, outputs at 0.9 V (V) | before | 0.236 | 0.201 | 0.283 | 0.188 | 0.270 | 0.214 | 0.296 |
|  | after | 0.236 | 0.201 | 0.283 | 0.188 | 0.270 | 0.214 | 0.296 |
| tail cascode margin, inputs at the follower level (mV) | before | 192.3 | 164.1 | 248.8 | 162.7 | 246.5 | 165.3 | 251.2 |
|  | after | 192.5 | 164.3 | 249.1 | 162.8 | 246.7 | 165.5 | 251.5 |
| least cascode current, steered (uA) | before | 12.4 | 11.9 | 19.8 | 5.0 | 21.7 | 15.6 | 18.4 |
|  | after | 12.0 | 11.5 | 19.5 | 4.6 | 21.4 | 15.2 | 18.0 |
| CMFB tail margin, output 0.4 V (mV) | before | 220 | 251 | 182 | 306 | 238 | 195 | 126 |
|  | after | 219 | 250 | 181 | 305 | 237 | 194 | 125 |
| CMFB tail margin, output 1.4 V (mV) | before | 352 | 383 | 323 | 431 | 381 | 331 | 264 |
|  | after | 351 | 382 | 322 | 430 | 381 | 330 | 263 |
| sense device margin, output 1.4 V (mV) | before | 173.8 | 218.9 | 83.7 | 204.5 | 45.7 | 243.1 | 120.4 |
|  | after | 175.0 | 220.0 | 84.6 | 205.8 | 46.7 | 244.1 | 121.2 |

Every other figure of the table in Figures by corner moved by under 10 %. The causes of the larger moves:

- CM crossovers (phi1 down 16 to 19 %, phi2 down 10.4 to 10.7 % at tt, ff_cold and ff_hot). Each output now carries 300 to 312 fF of wiring in the extracted netlist, against 137 fF before. The output tracks of the interleaved mirror cells reach every output unit along the whole of each row (five rows of 150 um in mirror_load), and they couple to their joints, the shields and the crossing straps. The phi1 copy of the cmfb bench has 0.2 pF a side besides, so it feels the extra load most. The unity-gain frequency, slew, fom1 and fom2 fell by 8 to 9 % for the same reason, and the CM margins stay within 1.5 deg of their values before.
- Mirror pole (down 11 % at ff_hot, 7 to 10 % at the other corners). vcmc carries 143 fF of wiring, against 104 fF before: the controlled sinks now stand beside mirror_ota in a wider row, and vcmc runs 35 fF beside vbpt.
- Output common mode at the ends of phi2 and phi1, and the worse phase. The phi2 level rose by 0.7 to 2.9 mV and the phi1 level moved by up to 3.7 mV, which is more than 10 % where they are small. The controlled-sink trim was set on the schematic's stage common mode, and the new banks and routing change the charge on the bank gate ends a little; the two were not separated. The worst CM error fell from 45.7 to 43.8 mV (ss_cold).
- Settling error after the kick (moved by up to 0.4 mV, under 2.5 mV). The cause was not separated.

## Planted faults

The fault tail_twice_w (tests/faults/tail_twice_w.patch) draws the tail device at 112 fingers instead of 56, in the layout and in the schematic alike, so lvs still matches. In the fault runs of the sources named in Figures by corner, supply_current reads 459.5 to 460.3 uA at tt, tt_cold and tt_hot on the extracted netlist of that copy, so the row fails and the fault is caught (459.0 to 460.4 uA at the design pass). R3 expected about 500 uA. Before the design pass (28 fingers doubled to 56) the same fault read 452.3 to 462.3 uA. The sinks have the reach (230 uA a side against 224 uA needed), but the CMFB needs a large sense-gate excursion to take its diode to the 20 uA ceiling, so the outputs do not stay near 0.9 V as R3 expected.

The fault cmfb_gate_open_lvs (tests/faults/cmfb_gate_open_lvs.patch) leaves the stub from the csp track to the gate of Mcsp without its via, so that CMFB sense gate is open. lvs catches it in the same run: the layout has one net more than the schematic, and port csp lacks an nfet gate.

The fault bank_phase_swapped (tests/faults/bank_phase_swapped.patch) clocks the n-side gate switch of bank a on phi2 instead of phi1, in the cell table that both views come from, so lvs matches. Bank a's n-side gate end then drives the bus while it is refreshed, and ota_cm_error reads 123.5 to 181.1 mV on the extracted netlist of that copy in the same fault runs (139 to 198 mV at the design pass, with the old banks). The row fails at every corner, and the fault is caught by the row that reads the quantity it breaks.

The fault sink_twin_short (tests/faults/sink_twin_short.patch) gives output 2 of mirror_ota, the n-side folding sink, 12 fingers while output 1 keeps 16, in the size table that the layout and the netlist both come from, so lvs matches and the offset it makes is judged by no row. `make twins` runs checks/twins.tcl on the cell table. It maps every net of the differential path to its twin (the twins list of schematic/ota.tcl, with the twin pins of the primitives), groups the devices by their connections, and requires the group of each side-bound connection set to equal its twin's group in device, W, L and fingers, so that units in parallel compare as a whole. A primitive that serves both sides (mirror_ota, mirror_load) has its twin pins compared in the size table: each output's finger count against its twin's. On the clean table it passes with 22 twin groups alike; on the fault it prints `ota: FAIL: xsink (mirror_ota) out1 on vop has 16 fingers against 12 of its twin out2 on von`, which the fault entry asks for. tests/twins.test tries it on made-up tables, with the short side on either half, a twin of other width, length or device, a missing bank unit, a device without a twin, a mirror whose outputs differ either way, and tables or size tables that cannot be read.

## Attempts recorded on the way

The figures of the attempts below come from `signoff sim signoff/mdac.toml BENCH --schematic` runs at single corners and from transients of ota_dc at tt, run while designing on 2026-12-25. Their logs were not kept; only the kept version's figures are in the sign-off run above.

- Bias: one finger per device with mult, after an nf-fingered reference read the tail 10.7 % low (125 uA).
- CMFB: a PMOS mirror of the sense current put the controlled sinks 3 to 6 uA off at the corners, from the mirror's drain voltages; the fixed 20 uA feed into the diode node replaced it. A 2/1 sense device gave more DIBL error than 4/2.
- Refresh: tgate_dac at bank a's refresh with tgate_sm at bank b moved vr between phases and left the phi2 output 90 mV low; small pfet switches alone cut the error but their resistance cost 20 deg of CM margin; tgate_sm everywhere with dummies, bank b at 8 x 8 um and 2 pF on vr is the version kept.
- phi1 loop: with 0.5 pF feedforward capacitors and tgate_dac at the output end the margin was 60.6 deg at tt and 49.7 deg at ss_cold. The switch's resistance near 0.9 V when cold made a pole next to the crossover. 0.75 pF with tgate_lg gives 65.7 deg or more. The stage has to carry tgate_lg's junction capacitance on each output in phi2 as well, which adds to the settling budget's load.
- Tail headroom: the tail cascode was 43.8 mV over its saturation voltage fully steered at ss_cold. The tail's cascode gate diode went from 2/2 to 2.2/2, which left 51 and 55 mV, until the trim below took 2 mV of it. The tail cascode then went from 28 to 40 fingers and its gate diode to 2.5/2, for 54 and 54 mV.
- CMFB sense load: at 8 x 5/0.5 the high-side sense device was 4.8 mV into triode at ss_cold with an output of 1.4 V on the schematic (3.0 mV in saturation extracted), and the MDAC's x2 bench read 23.2 mV of output CM error at ss_cold for the +/-250 mV inputs. At 5/0.35 the device keeps 32.4 mV (schematic) and 40.2 mV (extracted), and the stage 16.5 mV (the MDAC description, Attempts). The design pass replaced this load (Design pass).
- Common mode: the phi2 output common mode ran from 0.1 mV above 0.9 V (ff_cold) to 17 mV below (ff_hot). The controlled sinks went from 5/0.75 to 4.975/0.75 fingers (0.5 % less current), which centres the spread at 12.6 mV worst.

The layout went through the attempts below. Their figures come from `signoff sim signoff/mdac.toml ota_dc` and `signoff extract` runs on the extracted netlist while drawing, on 2026-12-25, and from copies of those run folders with some wiring capacitors deleted. Those logs were not kept either.

- First draw: every net that reached more than one channel ran on spines at the layout's outer edges, and the bank dummies sat in the row of the followers. The phi2 CM error at tt read 31.9 mV against 3.3 mV on the schematic, and 51.1 mV at ff_hot. Deleting the capacitors between the bank nets and the phase nets from a copy of the extracted netlist brought tt to 9.0 mV, and deleting every wiring capacitor to 5.4 mV. Bank a's top plate and the other plate of its top unit were coupled by 18.6 fF.
- Spines beside their own terminals, the dummies beside their switches, a supply stub between each switch's a pin and its enables, and the tap stub between a transistor's gate and source stubs: the coupling of the bank nets to the phases halved and became equal on both halves. But the phase inverters sat in the middle of two device rows, so the phase nets ran past the bias network (10.3 fF from ibias to phi1, 8.0 fF from vbnc to phi2b), and the phi1 CM error reached 82 to 87 mV at the hot corners. Deleting every capacitor to a phase net brought tt_hot from 82 to 19 mV.
- The inverters moved into the switch row, the short devices of that row moved to its top, and bank a's dummies moved beside bank a's switches. The phase nets now stay in the switch row and its channel, and the phi2 CM error ran from 23.9 mV low (ff_hot) to 1.8 mV high (ss_cold).
- The controlled sinks went from 4.975 to 4.955 and then 4.93 um a finger. The phi2 CM error then ran from 21.0 mV low to 3.8 mV high, and then from 16.8 mV low to 5.7 mV high, with the schematic at 5.4 mV low to 16.5 mV high.

The design pass went through the attempts below, on copies of the ota_dc run folders with edited netlists, on 2026-12-25; their logs were not kept. The first of them ran ngspice without the kit's hsa compatibility mode that signoff sets, which moved the common-mode figures by up to 4 mV against signoff's own runs; the diode and trim figures marked extracted ran with it.

- Tail and cascode at twice the fingers, vbpt diode unchanged (2.5/2): the sum of the two tail margins rose by 63 to 77 mV at the corners tried, but the tail device took it all (112 to 187 mV) and the cascode stayed 17 to 48 mV in triode at sf_cold and at the two 1.62 V corners. With the vbpt diode at 8/2 the device kept only 23 to 45 mV at the cold corners, and at 16/2 it went into triode everywhere. 5/2 held every corner of the issue's list at 125 C, but at tt 27 C and 1.62 V the cascode was 22 mV in triode with the device 71 mV over its VDSAT, which the vbpt diode could not share out while keeping 50 mV at ss_cold.
- Tail device length, with the 80 x 5/0.5 cascode: L = 0.5 um raised the sum of the two margins at tt 27 C and 1.62 V from 49 to 76 mV, and L = 0.35 um to 85 mV. A cascode at L = 0.35 um added 5 mV more and was not kept. A follower of 5/2 instead of 10/1 lowered the input common mode by about 45 mV, but took the follower level to about 0.14 V at ss_cold, close to the 0.1 V floor of the CM-error bound, and 10/1.5 gained 4 mV; the follower was left as it was. With the tail at L = 0.35 um, vbpt diodes of 7/2 and 8/2 left the cascode at tt 27 C and 1.62 V at 0 and 9.5 mV and the device at ss_cold at 70.6 and 61.1 mV; 8/2 was kept.
- Sense-side diode at the controlled-sink diode's density (2/0.75): with the sinks at 4.93 um the phi1 common mode ran from 15 to 67 mV high, and with the sinks at 5.0 um the high-side sense device went 26 to 51 mV into triode at the hot corners with an output of 1.4 V. A 1/2 diode kept it 134 mV or more in saturation, 1.5/1 left it 8 mV into triode at ss_hot, and 1/1 kept 47 mV with the phi1 common mode from 22 mV low to 39 mV high. On the extracted netlist 0.75/1 kept 46 mV (ss_hot), 1/1.3 kept 23 mV, and both moved the common mode by under 3 mV against 1/1. 0.75/1 was kept.
- Controlled-sink trim, extracted, with the 1/1 diode: at 4.98 um a finger the phi2 common mode ran from 16.7 mV low to 4.4 mV low and phi1 from 15.7 mV low to 34.9 mV high, at 4.97 um from 14.9 to 3.4 mV low and from 12.3 mV low to 37.9 mV high. Each 0.01 um moves phi1 by about 3 mV and phi2 by about 1 mV. Centring phi2 alone would take phi1 to about 65 mV high, because the extracted phi2 offset comes from the phase coupling of bank b, while the trim moves both phases. 4.96 um with the 0.75/1 diode was kept.
