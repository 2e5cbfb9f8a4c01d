# OTA

The OTA is the amplifier of the x2 stage: a folded cascode with a PMOS input pair, a switched-capacitor common-mode feedback with two NMOS sense pairs, the two offset-storage source followers of the stage's phi1 loop, and the bias network that makes every gate level from the 10 uA at ibias. This note describes the schematic (schematic/ota.sch), the layout drawn from the same cell table (layout/ota.tcl), and what the benches measure on both.

## How it works

The input pair (diffpair_ota, 16 fingers of 5/0.5 a side, n-well on the common source) sits near 0.2 V, where the followers put it in phi1, and takes 140 uA from a cascoded tail. Its drains fold into the NMOS sinks. Each sink has a fixed part of 80 uA, mirrored from ibias, and a controlled part of 75 uA nominal whose gate comes from the CMFB. The controlled part can reach twice that, so a side can sink 230 uA. NMOS cascodes (65/1) and PMOS cascode loads (340/2 over 340/2) carry 85 uA to each output, 0.61 of the tail, so a fully steered pair still leaves 15 uA in the cascode of the steered side.

All bias levels come from ibias. The fixed sinks copy ibias through a low-voltage cascode reference, so the reference device sees the same drain voltage as the sinks. The same reference pulls 5 uA out of the PMOS load reference and out of the tail reference, which is the in side of a 28:1 cascoded mirror. Three diode-connected devices at 5 uA set the cascode gates (vbnc, vbpc, vbpt) so that each lower device sits 70 to 100 mV above its saturation voltage at tt. Every current device is one finger repeated by mult, as the layout draws it, because one wide device with nf fingers simulates 5 % away from a row of separate fingers in this kit.

The CMFB compares each output with vcm through a MiM divider. A bank of dividers has one divider an output: a top capacitor from the output end to the gate end and a bottom capacitor from the gate end to ground. While a bank is refreshed, its output end sits on vcm and its gate end on vr, the CMFB reference (about 1.1 V at tt, 1.05 to 1.28 V over corners). While it senses, its output end follows the output and its gate end drives the sense-pair gate, which then reads vr plus the divider fraction of the output's excursion. Two banks swap every phase: bank a senses in phi1 with a fraction of 1/18 (one 4 x 4 um unit over 15), and bank b senses in phi2 with 0.29 (one 8 x 8 um unit over two, the 3:1 divider with the gate load). Each sense pair compares one output's gate end with vr. The reference sides of both pairs draw their current out of a node fed with a fixed 20 uA, and what is left flows into the diode of the controlled sinks (7.5:1). A higher output common mode takes current from the reference sides, so the diode and the sinks carry more and pull the outputs down.

Three details of the CMFB came out of the transient runs and are not obvious from the plan. vr carries a 2 pF MiM capacitor, because the banks dump a few fC into it at every swap, and with only the 77 kohm of its diode and resistor on that node the level moved by 2 to 3 mV between phases, which the 1/18 bank turns into 30 to 50 mV at the output. Bank b uses 8 x 8 um units, four times the area of the first try, because the channel charge of its refresh switch, near 1.17 V mostly the pfet's, moved its gate end by about 12 mV and left the phi2 output common mode 20 to 60 mV low (runs of ota_dc at tt while designing). And a half-size dummy transmission gate on each gate end, clocked against the refresh switch, takes back part of that charge.

The followers (nfet 10/1 at 5 uA) give fop = follower of vop and fon = follower of von. The stage joins fop to the summing node of vin and fon to that of vip through its phi1e switches, beside its feedforward capacitors (design review S1). The switches, the feedforward capacitors and the summing-node short belong to the stage.

The CMFB sense gates (csp, csn) and the bank buses (cbp, cbn) are separate pins. The stage joins csp to cbp and csn to cbn. With the buses apart, a bench can hold the sense gates at their clocked level for DC (second review, case 4) and can put a loop-gain probe between bus and gate.

![schematic](img/ota_schematic.svg)

The schematic is typed out of the cell table schematic/ota.tcl by schematic/draw.tcl, which places each device on a grid and joins it by net labels. `make schematics` checks that the committed ota.sch and symbols are what the writer makes, and `make netlists` netlists ota.sch headless with the kit's xschemrc into build/netlist/ota.spice. The input pair and the transmission gates are the primitives diffpair_ota and tgate_sm, through symbols of their own that include the primitives' netlists. The mirrors and the divider capacitors are kit devices: the mirror primitive cascodes every finger on a node of its own, so it has no folding node, and the caparray generator holds two capacitors of equal unit count, not a 1:2 or 1:15 divider. The layout issue must extend those generators or draw these parts itself.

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
| tail, cascode | pfet | 28 x 5/1, 40 x 5/0.5 | 140 uA |
| tail reference | pfet | 5/1, 5/0.5 | 5 uA |
| fixed sink | nfet | 16 x 5/2 a side | 80 uA |
| controlled sink | nfet | 6 x 4.93/0.75 a side | 75 uA |
| NMOS cascode | nfet | 13 x 5/1 a side | 85 uA |
| PMOS load, cascode | pfet | 68 x 5/2 each, a side | 85 uA |
| sink reference | nfet | 2 x 5/2, 7.65/1 | 10 uA (ibias) |
| load reference | pfet | 4 x 5/2 twice | 5 uA |
| cascode gate diodes | nfet 1.25/4, pfet 2/2, pfet 2.5/2 | | 5 uA each |
| CMFB sense pairs | nfet | 4/2 each | 5 uA a device |
| CMFB tails | nfet | 2 x 5/2 each | 10 uA each |
| CMFB sense load | pfet | 8 x 5/0.35 | 10 uA |
| CMFB fixed feed | pfet | 16 x 5/2 with 4 x 5/0.5 cascode | 20 uA |
| controlled-sink diode | nfet | 4/0.75 with 7.65/1 cascode | 10 uA |
| vr generator | pfet 4 x 5/2, nfet 4/2, res_xhigh_po_0p35 L = 10.5, MiM 32 x 32 | | 5 uA |
| followers, their sinks | nfet | 10/1, 5/2 | 5 uA each |
| bank a | MiM 4 x 4 um | 1 top, 15 bottom units a side | |
| bank b | MiM 8 x 8 um | 1 top, 2 bottom units a side | |
| bank switches | tgate_sm, plus a half-size dummy of kit devices on each gate end | 4/0.15 and 8/0.15 | |
| phase inverters | nfet 1/0.15, pfet 2/0.15 | | |

## Layout

layout/ota.tcl draws the OTA from the cell table of schematic/ota.tcl, so the layout and the schematic come from one list of devices and nets. `make build/gds/ota.gds` builds it after the primitives. The input pair (diffpair_ota) and the 16 bank switches (tgate_sm) are placed as subcells. Every other device is drawn by the generator as a row of fingers with alternate sources and drains, a poly bar joining the gates, a tap strip below it and met2 straps for gate, tap, source and drain. The current mirrors are drawn this way and not with the mirror primitive, because that primitive cascodes every finger on its own node and the OTA's folding nodes need the cascode on the folded side. The MiM dividers are drawn by the generator too (one met3 plate for the 15 or 2 bottom units, one for the top unit, and one met4 sheet over all top plates), because the caparray primitive holds two capacitors of equal unit count.

The rows, from the bottom, hold the MiM banks and Cvr; the bank switches with their dummies and the phase inverters; the followers, the NMOS cascodes and the CMFB diode with the vr resistor; the sinks, the CMFB pairs and the bias references; the pair; the PMOS cascodes, loads and references; the tail cascode; and the tail. Only the left half of each row is listed. The right half is its mirror image about x = 0, with the twin of every p-side device, so the two halves of the differential path, with their summing-node, output and CMFB sense wiring, are drawn alike. Devices that both halves share sit in the middle of their row. The layout is 210.6 by 209.2 um (ota.area_um2 = 44049 in the sign-off run below).

Each terminal rises on a met3 stub to a met4 track of its net in the channel above its row. A net that reaches more than one channel joins its tracks on met3 spines. A twin pair takes a column beside its own terminals and the mirror image of that column, and a shared net takes the free column nearest the axis and its mirror image. In the switch row the short devices sit at the top of the row, so that their stubs stay short, and each switch keeps a supply stub between its a pin and its enables. Every net is labelled on its wire in the top cell, and the 16 ports are labels made ports in the schematic's order.

![layout](img/ota_layout.png)

The picture is rendered from the built GDS with `$PYTHON_EXE doc/render.py build/gds/ota.gds doc/img/ota_layout.png`.

Signoff extracts the cell with wiring capacitance and coupling but without wire resistance (`parasitics = "c"` in signoff/mdac.toml). With resistance the netlist held about 19,500 elements, and a single slew run at tt had not finished after 10 minutes, so it was stopped. Without it the netlist holds 625 transistor fingers, the 39 MiM capacitors, the resistor and 458 wiring capacitors. Wire resistance was simulated once, at tt, with ota_ac and cmfb on a netlist extracted with resistance (`signoff sim` on a scratch copy of signoff/mdac.toml with parasitics = "rc", 205 s and 811 s of processor time). ota_ac read 68.97 dB of gain, 77.3 MHz and 74.4 deg, 372.8 uA of supply and 142.7 uA of tail, against 69.6 dB, 75.5 MHz, 78.2 deg, 381.7 uA and 140.6 uA without it, and a common-mode input moved the differential output by 4.6e-3 of the input instead of 2.7e-5. cmfb read 70.0 deg of CM margin against 71.7 deg. The drops in the wiring shift the mirror ratios by a few percent. One attempt drew VDD and VSS on 1.6 um tracks and spines: with resistance at tt the supply then read 375.7 uA and the CM-to-differential response 6.5e-3, so the supply wiring is only part of it, and the met2 straps of the long device rows (0.32 um over up to 80 um) are the likely rest. The wider supplies also moved the phase-net couplings of bank a out of balance (0.3 fF between phi1 and phi1b), so that attempt was not kept. Wire resistance stays a miss.

The clock nets were the hard part of the layout. The bank gate ends float while a bank senses, so any difference between their coupling to a phase and to its complement is charge that stays on them, and it appears at the output as that charge over the top capacitor (32 fF in bank a, 128 fF in bank b). 0.1 fF of difference in bank a is 5.6 mV at the output. The attempts recorded at the end of this note show how the routing came to its present form.

## Benches

Every bench runs at the seven corners of the specification, and signoff runs it on the extracted netlist of the layout. Extraction renumbers the devices, so no bench probes a device of the OTA by name. Where a bench needs an operating point (a current, gm, gds, VDS or VDSAT), it reads a replica: a kit device of the same size in the bench, whose terminals are driven by voltage sources that copy the OTA's node voltages, so it draws nothing from the OTA. The nets that the benches read (vr, vcmc, tail, tailm, tailg, foldp, foldn, vbnc, vbpt, vbpc, vbpl, loadn, ctp, ctn, cms) are labelled in the layout's top cell. tests/ota_bench.test compares each replica with the device it copies on the schematic.

To keep the six benches within 10 minutes of CI on two cores after extraction, three transients were shortened. ota_dc takes time steps of at most 1 ns instead of 0.1 ns, over the same 2.5 us and the same averaging window. slew applies the step at 100 ns and takes it back at 200 ns, ending at 300 ns, with steps of 0.1 ns (it was 600 and 1100 ns with steps of 0.02 ns). fsloop ends at 100 ns and reads its final level at 95 ns, with steps of 0.1 ns (it was 400 and 395 ns with steps of 0.05 ns). The corners were not reduced. `signoff run signoff/mdac.toml --only spec` then took 997 s of processor time (969 s user and 29 s system, measured with GNU time, 178 s wall with 8 jobs), about 8.3 minutes on two cores. With a first, smaller shortening (0.25 ns steps in ota_dc, slew to 500 ns, fsloop to 200 ns) it took 2140 s. In scratch runs of the ota_dc deck on the extracted netlist at ss_cold, the steered tail margin read 51.53 mV with 0.1 ns steps and 51.61 mV with 1 ns steps, and the phi2 CM error 5.78 and 5.46 mV. With `signoff sim` at ss_hot, the shorter slew run moved fom2 by under 0.01 and the shorter fsloop run moved the settling error after the kick from 1.92 to 2.07 mV.

**ota_dc** puts the OTA in its phi1 connection: each follower drives the opposite input through an nfet 2/0.15 switch, with a 0.75 pF feedforward capacitor beside it (tgate_lg and an nfet 2/0.15 as its switches), C1 and C2 of caparray_stage on each summing node and 0.2 pF on each output. The banks are clocked at 10 MHz. The supply current is averaged over the ten whole cycles from 1.5 to 2.5 us, with the reference current excluded. Operating points held at the measured clocked levels then give the tail margins, balanced and with one gate 0.6 V above the other, the least NMOS cascode current fully steered, and the CMFB-tail margins with the outputs held at 0.4 and 1.4 V and the sense gates at vr -/+ 0.5/3.

**ota_ac** holds the outputs for DC through 1e9 H inductors to the opposite inputs, in series with a source that puts the inputs at the followers' own level (R7). The sense gates follow the outputs through a third, as rule 4 of the design description gives. The load is 1 pF of MiM a side plus C1 in series with C2 and 0.24 pF of the other OTA's input. It prints the 1 Hz differential gain, gm times Rout worked out from the operating point, the unity-gain frequency and phase margin, CMRR and PSRR at 1 kHz and fom1.

CMRR and PSRR are defined on the output common mode, so that they are finite and mean something on a symmetric schematic. On this schematic, a common-mode input or a supply ripple moves the differential output by 1e-11 to 1e-10 of the input, which is only numerical noise. We therefore follow the thesis' test circuits (section 3.6, Eq. 2 and 3) for the input, both inputs together or VDD, and take the output as the common mode (Vo+ + Vo-)/2. CMRR is the differential gain at 1 kHz over that common-mode gain, and PSRR the differential gain over the gain from VDD to the output common mode. Both are printed as positive dB. The differential responses are printed beside them (cm_to_dm, supply_to_dm) so that a mismatch in the layout shows there.

The Bode plot of the differential gain at tt (magnitude in dB, phase in degrees, against frequency in Hz) is written by ngspice in the ota_ac run itself (here the sign-off run named above, at tt) and copied by `make ota-views`:

![Bode plot at tt](img/ota_bode.svg)

**noise** is ota_ac's circuit with one input driven, and reads the input-referred density at 1 MHz. **slew** closes the OTA as an inverting unity-gain amplifier with C2 in and C1 back and applies the thesis' step of 0.9 V (section 3.6) as a differential step on the C2 plates. It reads the rising and falling slope of the differential output between 20 and 80 % of the step and computes fom2 (Eq. 5) from the slower one. **cmfb** breaks the CM loop between each bank bus and its sense gate with a Tian probe (both sides together), in phi2 with the amplify-phase load and in phi1 with 0.2 pF a side. It also reads the divider fractions, the -3 dB point of the sense-gate-to-diode transfer (the mirror pole), and the controlled-sink slope with the outputs at +/-0.4 V against its zero-signal slope (R2). **fsloop** breaks the phi1 loop at the OTA inputs with a Tian probe, differentially. The loop has the followers, the summing-node switches, C1 and C2, and the feedforward capacitors with their switches, without CL. In a second copy it applies the case 1 kick (Vin from -0.9 V with dn to +0.9 V: C1 plates 0.5 to 1.35 V and 1.3 to 0.45 V, C2 plates 0.4 to 1.35 V and 1.4 to 0.45 V) with a 4 ns summing-node short before phi1e, and reads how far the summing nodes are from their final level 47 ns later.

## Figures by corner

The extracted figures are from `signoff run signoff/mdac.toml` on 2026-12-25 at commit 2e44afa (SIGNOFF OPEN, 9 min 18 s wall with 8 jobs while other runs shared the machine, every failing item on signoff/pending), read from the run logs under build/signoff/mdac/spec. The schematic figures are from `signoff sim signoff/mdac.toml BENCH --schematic` for each of the six benches on the same day, with the OTA as at that commit. Both views have the controlled sinks at 4.93 um a finger, the CMFB sense load at L = 0.35 um and the shortened transients described above. The previous version of this table (commit 829ab52) had the sense load at L = 0.5 um; against it, the sense device margin at 1.4 V rose by 37 to 67 mV, the phi1 CM error moved by up to 6.3 mV and the phi2 CM error by up to 1.7 mV either way, the summing node's distance from its final level after the kick by up to 0.2 mV, the steered tail margin at ss_cold rose by 2.5 mV, PSRR rose by up to 2.8 dB (ss_cold), and every other figure moved by under 2 %.

| figure | view | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|---|---|
| supply current (uA) | schematic | 383.6 | 383.6 | 383.5 | 383.4 | 383.3 | 383.7 | 384.0 | 400 at tt, tt_cold, tt_hot (supply_current) |
|  | extracted | 386.3 | 386.3 | 386.3 | 386.2 | 386.1 | 386.4 | 386.7 |  |
| gain at 1 Hz (dB) | schematic | 69.6 | 69.6 | 68.7 | 70.3 | 69.3 | 68.9 | 68.1 | 55 (dc_gain) |
|  | extracted | 69.6 | 69.6 | 68.7 | 70.3 | 69.3 | 68.9 | 68.1 |  |
| unity-gain frequency (MHz) | schematic | 90.7 | 108.4 | 75.5 | 98.6 | 67.5 | 121.2 | 84.8 |  |
|  | extracted | 75.4 | 90.5 | 62.4 | 84.3 | 56.4 | 99.5 | 69.3 |  |
| phase margin, amplify-phase load (deg) | schematic | 78.5 | 77.9 | 79.0 | 79.9 | 80.3 | 75.7 | 77.5 |  |
|  | extracted | 78.1 | 78.0 | 78.4 | 79.7 | 79.6 | 75.8 | 77.1 |  |
| CMRR at 1 kHz (dB) | schematic | 125.5 | 123.4 | 126.6 | 123.3 | 126.7 | 123.4 | 126.3 | 60, stretch |
|  | extracted | 125.5 | 123.4 | 126.5 | 123.3 | 126.7 | 123.4 | 126.3 |  |
| PSRR at 1 kHz (dB) | schematic | 104.4 | 102.8 | 104.6 | 100.2 | 104.0 | 103.8 | 104.7 | 60, stretch |
|  | extracted | 104.4 | 102.8 | 104.5 | 100.2 | 104.0 | 103.8 | 104.7 |  |
| fom1 (MHz pF/mA) | schematic | 238 | 284 | 198 | 258 | 177 | 317 | 222 | 447.11, stretch |
|  | extracted | 198 | 237 | 163 | 221 | 148 | 260 | 182 |  |
| input noise at 1 MHz (nV/rtHz) | schematic | 22.2 | 19.1 | 26.2 | 19.3 | 26.3 | 19.0 | 26.0 | 10, stretch |
|  | extracted | 22.2 | 19.1 | 26.2 | 19.3 | 26.3 | 19.0 | 26.0 |  |
| falling slew, 20 to 80 % (V/us) | schematic | 69.8 | 74.1 | 64.1 | 66.6 | 57.9 | 82.8 | 71.3 |  |
|  | extracted | 57.7 | 61.3 | 52.9 | 55.6 | 48.3 | 67.8 | 58.2 |  |
| fom2 (V/us pF/mA) | schematic | 183 | 194 | 168 | 174 | 152 | 217 | 187 | 164.44, stretch |
|  | extracted | 151 | 161 | 139 | 146 | 127 | 178 | 152 |  |
| CM loop margin, phi2 (deg) | schematic | 71.3 | 68.3 | 73.2 | 67.8 | 74.9 | 67.0 | 71.2 | 60 (cmfb_pm) |
|  | extracted | 71.6 | 68.8 | 73.3 | 67.7 | 74.7 | 68.0 | 71.8 |  |
| CM loop margin, phi1 (deg) | schematic | 69.6 | 65.8 | 70.2 | 62.2 | 70.0 | 66.2 | 69.8 | 60 (cmfb_pm) |
|  | extracted | 73.2 | 69.7 | 74.0 | 66.1 | 73.9 | 70.0 | 73.5 |  |
| CM crossover, phi2 (MHz) | schematic | 13.5 | 15.8 | 11.1 | 14.3 | 10.1 | 17.2 | 12.1 |  |
|  | extracted | 9.4 | 11.1 | 7.7 | 10.2 | 7.1 | 12.0 | 8.3 |  |
| CM crossover, phi1 (MHz) | schematic | 10.4 | 12.2 | 8.5 | 11.9 | 8.3 | 12.2 | 8.6 |  |
|  | extracted | 6.2 | 7.4 | 5.1 | 7.1 | 4.9 | 7.6 | 5.3 |  |
| divider fraction, phi2 bank | schematic | 0.289 | 0.290 | 0.288 | 0.293 | 0.292 | 0.285 | 0.283 |  |
|  | extracted | 0.242 | 0.243 | 0.241 | 0.248 | 0.246 | 0.238 | 0.235 |  |
| mirror pole (MHz) | schematic | 71.6 | 79.8 | 61.8 | 79.1 | 60.5 | 79.9 | 62.3 |  |
|  | extracted | 46.5 | 54.0 | 39.4 | 51.3 | 36.7 | 55.8 | 41.4 |  |
| mirror pole over the CM crossover | schematic | 5.31 | 5.06 | 5.58 | 5.52 | 6.01 | 4.65 | 5.16 | 3 (S2) |
|  | extracted | 4.92 | 4.86 | 5.09 | 5.01 | 5.16 | 4.66 | 4.97 |  |
| control slope at +/-0.4 V, of zero signal | schematic | 0.69 | 0.59 | 0.77 | 0.59 | 0.77 | 0.59 | 0.77 | 0.5 (R2) |
|  | extracted | 0.78 | 0.70 | 0.84 | 0.70 | 0.84 | 0.71 | 0.84 |  |
| phi1 loop margin (deg) | schematic | 66.7 | 66.5 | 67.4 | 66.2 | 68.3 | 65.5 | 66.4 | 60 (phi1_pm) |
|  | extracted | 64.7 | 64.9 | 65.4 | 64.9 | 66.3 | 63.6 | 64.4 |  |
| phi1 loop crossover (MHz) | schematic | 38.6 | 48.6 | 31.0 | 49.4 | 29.9 | 49.3 | 32.4 |  |
|  | extracted | 32.9 | 41.1 | 26.5 | 42.0 | 25.4 | 42.1 | 27.8 |  |
| summing node off its final level after the kick (mV) | schematic | 0.2 | 0.8 | 0.7 | 1.3 | 1.3 | 0.4 | 0.6 |  |
|  | extracted | 0.8 | 0.5 | 1.6 | 1.0 | 2.1 | 0.2 | 1.1 |  |
| input common mode, clocked (V) | schematic | 0.243 | 0.221 | 0.271 | 0.212 | 0.258 | 0.230 | 0.281 |  |
|  | extracted | 0.244 | 0.220 | 0.268 | 0.212 | 0.252 | 0.228 | 0.280 |  |
| output CM error at the end of phi2 (mV) | schematic | 6.6 | 11.7 | 3.2 | 15.0 | 2.4 | 8.4 | 6.6 |  |
|  | extracted | 3.2 | 1.0 | 15.4 | 4.0 | 16.1 | 1.9 | 18.5 |  |
| output CM error at the end of phi1 (mV) | schematic | 27.9 | 55.9 | 13.8 | 66.0 | 15.1 | 46.7 | 18.3 |  |
|  | extracted | 29.3 | 55.9 | 11.3 | 65.5 | 16.4 | 46.5 | 13.7 |  |
| tail margin, steered (mV) | schematic | 73.7 | 57.9 | 96.3 | 54.2 | 91.9 | 61.7 | 101.0 | 50 (tail_headroom, R5) |
|  | extracted | 73.7 | 58.0 | 96.3 | 54.0 | 92.0 | 61.8 | 101.0 |  |
| least cascode current, steered (uA) | schematic | 14.8 | 14.6 | 14.7 | 9.8 | 10.7 | 16.8 | 16.7 | above 0 (R9) |
|  | extracted | 12.6 | 12.0 | 20.1 | 5.2 | 21.9 | 15.8 | 18.7 |  |
| CMFB tail margin, output 0.4 V (mV) | schematic | 220 | 251 | 180 | 306 | 233 | 195 | 126 | (S3) |
|  | extracted | 220 | 251 | 182 | 306 | 238 | 195 | 126 |  |
| CMFB tail margin, output 1.4 V (mV) | schematic | 356 | 385 | 316 | 434 | 365 | 332 | 263 | (S3) |
|  | extracted | 353 | 382 | 325 | 428 | 384 | 330 | 266 |  |
| sense device margin, output 1.4 V (mV) | schematic | 211.2 | 103.4 | 370.2 | 32.4 | 299.1 | 180.0 | 447.9 | (S3) |
|  | extracted | 215.6 | 107.5 | 356.2 | 40.2 | 268.8 | 181.6 | 443.0 |  |

The input common mode of ota_ac lies within 0.02 mV of its target, the followers' level, at every corner on both views. The tail current of ota_ac is within 0.1 % of ota_dc's (140.5 to 140.6 uA) on both. A common-mode input moves the differential output by 2.5e-5 to 2.7e-5 of the input on the extracted netlist at tt, ss_cold and ff_hot (cm_to_dm, 1e-11 on the schematic), against a differential gain near 3000, so the drawn halves add no offset that a bench here can see.

The binding rows of cell ota (dc_gain at every corner, supply_current at tt, tt_cold and tt_hot) and the project rows (cmfb_pm, phi1_pm, tail_headroom) are met on the extracted netlist at every corner where they apply, and on the schematic as well. input_noise, fom1 and fom2 (at six corners) are missed and stand on signoff/pending as unmet stretch rows with their extracted figures.

### Moves after extraction

The gain, the supply current, the tail margins, the noise, CMRR and PSRR move by under 1 %. Every figure that moved by more than 10 % is listed here with its cause.

- Unity-gain frequency and fom1 (down 16 to 18 %), slew and fom2 (down 16 to 18 %), phi1 loop crossover (down 10 to 15 %). Two loads appear on the extracted netlist that the schematic does not have. Each output carries 138 fF of wiring capacitance there (the sum of its capacitors in the netlist), about 10 % of the 1.33 pF load, and each folding node 75 fF. And the extracted transistors have drain and source areas (for example 0.9 um2 for a 5 um finger), while the netlist that xschem writes for the kit devices gives none, so the schematic's transistors have no junction capacitance. The shares of the two were not separated.
- CM crossovers (down 30 to 41 %) and the CM loop's DC gain in phi2 (down about 15 %). The phi2 bank's fraction falls from 0.29 to 0.24 because its gate end carries 56 fF of wiring, and the mirror pole falls by about a third because vcmc runs across the whole width to the 12 controlled-sink fingers. The phi2 margins stay within 1.1 deg of the schematic's and the phi1 margins rise by 3.6 to 4.0 deg. The pole and the crossovers fell alike, so the ratio of pole to crossover stays between 4.7 and 5.2.
- Output CM error at the end of phi2. Both views are within 18.5 mV (1.0 to 18.5 mV extracted, 2.4 to 15.0 mV schematic; ota_dc prints magnitudes). In the run of commit 829ab52, which printed the signs as well, the extracted common mode sat 9.6 to 13.2 mV lower than the schematic's at every corner. The charge that the phase nets couple into the floating gate ends of the banks is the cause (see Layout). The trim of the controlled sinks from 4.975 to 4.93 um a finger was chosen so that both views stay within about 17 mV. At the end of phi1 the views differ by at most 4.6 mV, which is more than 10 % only at the hot corners, where the error is 11 to 18 mV.
- Least cascode current, steered (down 47 % at ss_cold to up 105 % at ss_hot). It is the small difference between the sinks (155 uA) and the tail (140 uA). The held operating point takes the sense gates at their clocked level, which differs between the views because of the CM shift above (at ss_cold 1.279 V extracted against 1.288 V), so the controlled sinks carry a few uA more or less. It stays above 5 uA at every corner.
- Settling error after the kick (0.2 to 2.1 mV extracted, 0.2 to 1.3 mV on the schematic, up to 1.0 mV apart at a corner). The phi1 loop is slower on the extracted netlist.
- Sense device margin at ss_cold (32.4 to 40.2 mV, up 24 %) and ss_hot (299 to 269 mV, down 10 %). The held operating point takes the sense gates at their clocked level, which differs between the views for the same reason as the cascode current above.

## Checks against hand calculations

Each kind of figure was compared once with a hand calculation, a second simulation or the sizing budget, in the table below. The comparisons were made on the schematic of the previous version, with the controlled sinks at 4.975 um a finger (sign-off run of 2026-12-25, 129 s wall); the gain, unity-gain frequency, slew, noise and phi1 margin of that version equal the present schematic's within 0.1 dB, 0.2 MHz, 0.1 V/us, 0.1 nV/rtHz and 0.1 deg. tests/ota_bench.test repeats the comparisons of gain, unity-gain frequency, slew, noise, PSRR and tail current at tt on every `make test`, and tries the Tian probe and the slew lines on made-up circuits.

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

On the present version the phi2 CM error reaches 15.0 mV on the schematic (ss_cold) and 18.5 mV extracted (ff_hot), 1.25 and 1.54 times the sizing budget, because the trim centres the two views together (Moves after extraction).

The noise estimate leaves out the excess thermal noise of short devices and the cascodes' share, so it reads low by about 1.6 where flicker noise no longer counts. At 1 MHz flicker noise adds a further 40 % at tt. The unity-gain frequency and the slew see more load than the hand figure has (junctions of the switches, the divider banks, the wiring of the sinks), about 0.3 pF a side.

## Tail at twice W

The fault tail_twice_w (tests/faults/tail_twice_w.patch) draws the tail device at 56 fingers instead of 28, in the layout and in the schematic alike, so lvs still matches. In the sign-off run named above, supply_current reads 452.3 to 462.3 uA at tt, tt_cold and tt_hot on the extracted netlist of that copy, so the row fails and the fault is caught. R3 expected about 500 uA. Earlier, on the schematic of the previous version, the same change run once at tt in ota_dc read 455.0 uA, with the tail at 208.7 uA and the outputs at 1.26 V at the end of phi2. The sinks have the reach (230 uA a side against 224 uA needed), but the CMFB needs a large sense-gate excursion to take its diode to the 20 uA ceiling, so the outputs do not stay near 0.9 V as R3 expected.

The fault cmfb_gate_open_lvs (tests/faults/cmfb_gate_open_lvs.patch) leaves the stub from the csp track to the gate of Mcsp without its via, so that CMFB sense gate is open. lvs catches it in the same run: the layout has one net more than the schematic, and port csp lacks an nfet gate.

## Attempts recorded on the way

The figures of the attempts below come from `signoff sim signoff/mdac.toml BENCH --schematic` runs at single corners and from transients of ota_dc at tt, run while designing on 2026-12-25. Their logs were not kept; only the kept version's figures are in the sign-off run above.

- Bias: one finger per device with mult, after an nf-fingered reference read the tail 10.7 % low (125 uA).
- CMFB: a PMOS mirror of the sense current put the controlled sinks 3 to 6 uA off at the corners, from the mirror's drain voltages; the fixed 20 uA feed into the diode node replaced it. A 2/1 sense device gave more DIBL error than 4/2.
- Refresh: tgate_dac at bank a's refresh with tgate_sm at bank b moved vr between phases and left the phi2 output 90 mV low; small pfet switches alone cut the error but their resistance cost 20 deg of CM margin; tgate_sm everywhere with dummies, bank b at 8 x 8 um and 2 pF on vr is the version kept.
- phi1 loop: with 0.5 pF feedforward capacitors and tgate_dac at the output end the margin was 60.6 deg at tt and 49.7 deg at ss_cold. The switch's resistance near 0.9 V when cold made a pole next to the crossover. 0.75 pF with tgate_lg gives 65.7 deg or more. The stage has to carry tgate_lg's junction capacitance on each output in phi2 as well, which adds to the settling budget's load.
- Tail headroom: the tail cascode was 43.8 mV over its saturation voltage fully steered at ss_cold. The tail's cascode gate diode went from 2/2 to 2.2/2, which left 51 and 55 mV, until the trim below took 2 mV of it. The tail cascode then went from 28 to 40 fingers and its gate diode to 2.5/2, for 54 and 54 mV.
- CMFB sense load: at 8 x 5/0.5 the high-side sense device was 4.8 mV into triode at ss_cold with an output of 1.4 V on the schematic (3.0 mV in saturation extracted), and the MDAC's x2 bench read 23.2 mV of output CM error at ss_cold for the +/-250 mV inputs. At 5/0.35 the device keeps 32.4 mV (schematic) and 40.2 mV (extracted), and the stage 16.5 mV (the MDAC description, Attempts).
- Common mode: the phi2 output common mode ran from 0.1 mV above 0.9 V (ff_cold) to 17 mV below (ff_hot). The controlled sinks went from 5/0.75 to 4.975/0.75 fingers (0.5 % less current), which centres the spread at 12.6 mV worst.

The layout went through the attempts below. Their figures come from `signoff sim signoff/mdac.toml ota_dc` and `signoff extract` runs on the extracted netlist while drawing, on 2026-12-25, and from copies of those run folders with some wiring capacitors deleted. Those logs were not kept either.

- First draw: every net that reached more than one channel ran on spines at the layout's outer edges, and the bank dummies sat in the row of the followers. The phi2 CM error at tt read 31.9 mV against 3.3 mV on the schematic, and 51.1 mV at ff_hot. Deleting the capacitors between the bank nets and the phase nets from a copy of the extracted netlist brought tt to 9.0 mV, and deleting every wiring capacitor to 5.4 mV. Bank a's top plate and the other plate of its top unit were coupled by 18.6 fF.
- Spines beside their own terminals, the dummies beside their switches, a supply stub between each switch's a pin and its enables, and the tap stub between a transistor's gate and source stubs: the coupling of the bank nets to the phases halved and became equal on both halves. But the phase inverters sat in the middle of two device rows, so the phase nets ran past the bias network (10.3 fF from ibias to phi1, 8.0 fF from vbnc to phi2b), and the phi1 CM error reached 82 to 87 mV at the hot corners. Deleting every capacitor to a phase net brought tt_hot from 82 to 19 mV.
- The inverters moved into the switch row, the short devices of that row moved to its top, and bank a's dummies moved beside bank a's switches. The phase nets now stay in the switch row and its channel, and the phi2 CM error ran from 23.9 mV low (ff_hot) to 1.8 mV high (ss_cold).
- The controlled sinks went from 4.975 to 4.955 and then 4.93 um a finger. The phi2 CM error then ran from 21.0 mV low to 3.8 mV high, and then from 16.8 mV low to 5.7 mV high, with the schematic at 5.4 mV low to 16.5 mV high.
