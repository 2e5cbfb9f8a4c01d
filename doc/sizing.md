# OTA sizing

The OTA is sized by `tclsh sizing/sizing.tcl`, a tclsh script that starts from the stage's budgets, picks each device from gm/ID data that it simulates itself, and then checks its own prediction against an ngspice run of the sized core. Its output, sizing/ota_sizes.tcl, is the starting point of the OTA schematic. `make sizing` runs it (about two minutes), writes the report to build/sizing/report.txt and fails when any budget is open or when the committed size file differs from the one just written.

## The source flow

The thesis "Design of multiply-by-two amplifier for 1.5 bit pipelined analogue-to-digital converter application" (section 3.2, Table 3.1) sizes its OTA from the load and the wanted gain and bandwidth: Ro = 1/(2 pi f CL), Gm = A/Ro, ID = Gm Vov/2, and GBW = Gm/(2 pi CL). The script recomputes its worked example (gain 100 at 40 dB, 1 MHz cut-off, CL = 50 pF, Vov = 0.15 V), which is also a test case (tests/cases/sizing_worked_example.txt):

| figure | thesis | script |
|---|---|---|
| Ro | 3.183 kohm | 3.183 kohm |
| Gm | 31.416 mS | 31.416 mS |
| ID | 2.356 mA | 2.356 mA |

The square law behind ID = Gm Vov/2 is too coarse for our short devices in moderate inversion, so the own design takes gm, VDSAT and the current density from simulation instead.

## Our design

The load is the next stage's sampling capacitor, 1 pF per output, which follows the MiM cap corner (0.875 to 1.135 times nominal, from the caparray bench). C1 = C2 = 554.6 fF (caparray_stage, extracted at tt), with 65 fF of top-plate wiring and 0.2 pF of output wiring. The output wiring was missing from the phi2 load until the design review suspected it (review of the changed plan, closing note). The gate capacitance of any device is taken as 2/3 Cox W L plus 0.25 fF/um of overlap, with Cox = 8.3 fF/um^2.

The flow is:

1. The feedback factor beta = C1/(C1 + C2 + Cin + Cwire) and the phi2 load CL + C1(1 - beta) + Cwire + 0.2 pF are worked out at each cap corner.
2. The pair's gm must give tau <= 5.7 ns at ss 125 C, so gm >= load/(beta tau) at the worst cap corner. We aim for 10 % more, for the switch in the loop. The pair grows in steps of eight 5 um fingers a side from 40/0.5, with gm read from the sweep at 70 uA. Cin grows with it and beta falls, so the loop stops at the step with the least tau when the 10 % can't be reached.
3. Every other current device is given a gm/ID at tt, which sets its width from the sweep's current density, rounded up to whole 5 um fingers: 10 to 12 for the tail and its cascode, 14 for the folding sinks, 16 for the NMOS cascodes and 13 for the PMOS loads and their cascodes. The folded branch needs the lower VDSAT, because the low and high outputs must stay in saturation with a bias margin under each cascode (see the swing budgets). The offset-storage follower (10/1 at 5 uA) and the CMFB sense device (2/1 at 5 uA) keep the sizes of the design review (S1 and S3).
4. The controlled half of each folding sink is made shorter until the CMFB mirror pole clears the phi2 common-mode crossover, and the phi1 divider bank then takes a smaller sense fraction until phi1 clears as well (see below).
5. Each device is read back from the sweeps at tt, ss -40 C, ss 125 C and ff 125 C at its own current density, and the core is then solved at its real bias at each corner for the gain, the current imbalance and the folding-node pole.

`sizing/devices.tcl` makes the sweeps: one nfet_01v8 or pfet_01v8 of W = 10 um at each length used, |VGS| from 0.2 to 1.8 V at |VDS| = 0.9 V, one thread, seed 1, at each corner. It reads id, gm, gds, vdsat and vth of the inner BSIM4 instance. It also runs devices at a chosen bias: drain and source sit on voltage sources at the asked |VDS| and |VSB|, one sweep of |VGS| finds where each device carries its current (a `meas` on the drain current), and the operating point is then taken with every gate there. A servo on the gate was tried first and gave up: unbounded, it found a second solution with the gate hundreds of volts above the supply, and bounded, it did not converge. Any ngspice error line, a line it can't parse, a value that is not a finite number or a device that did not land at its bias stops the script.

The sizes from `make sizing` (2026-12-25, build/sizing/report.txt), at tt:

| device | type | W (um) | L (um) | fingers | ID (uA) | gm (uS) | gm/ID (1/V) | VDSAT (V) |
|---|---|---|---|---|---|---|---|---|
| input pair, each side | pfet | 80 | 0.5 | 16 | 70 | 949 | 13.6 | 0.118 |
| tail | pfet | 125 | 1 | 25 | 140 | 1419 | 10.1 | 0.170 |
| tail cascode | pfet | 105 | 0.5 | 21 | 140 | 1689 | 12.1 | 0.140 |
| folding sink, fixed part | nfet | 75 | 2 | 15 | 80 | 1136 | 14.2 | 0.125 |
| folding sink, CMFB part | nfet | 30 | 0.75 | 6 | 75 | 1077 | 14.4 | 0.116 |
| NMOS cascode | nfet | 65 | 1 | 13 | 85 | 1365 | 16.1 | 0.103 |
| PMOS load | pfet | 325 | 2 | 65 | 85 | 1106 | 13.0 | 0.121 |
| PMOS cascode | pfet | 325 | 2 | 65 | 85 | 1106 | 13.0 | 0.121 |
| offset-storage follower | nfet | 10 | 1 | 1 | 5 | 98 | 19.6 | 0.074 |
| CMFB sense device | nfet | 2 | 1 | 1 | 5 | 65 | 13.1 | 0.133 |
| CMFB mirror diode | nfet | 4 | 0.75 | 1 | 10 | 144 | 14.4 | 0.116 |

With the pair at 80/0.5, Cin is 241 fF, beta is 0.402 at the high cap corner (0.392 nominal), and the phi2 load reaches 1.78 pF. The output wiring took tau at ss 125 C from 4.98 ns to 5.61 ns. The pair then has 1.015 times the gm it needs, not 1.1, and growing it does not help because beta falls faster than gm rises: 24 fingers give 5.63 ns and 32 give 5.81 ns. The pair therefore stays at 16 fingers a side and the layout of diffpair_ota is unchanged. The supply budget at tt is 360 uA: 140 uA of tail, two branches of 85 uA, 20 uA of CMFB, 10 uA of followers and 20 uA of bias.

## Gain of the core

The gain is gm1 times the cascoded output resistance of one half:

- down: (gm + gmbs) ro of the NMOS cascode times Rfold, plus ro and Rfold, where Rfold = 1/(gds of the fixed sink + gds of the controlled sink + gds of the pair)
- up: (gm + gmbs) ro of the PMOS cascode times ro of the PMOS load, plus both ro
- Rout = down in parallel with up, and the pair's current reaches the cascode in the ratio Rfold/(Rfold + 1/(gm + gmbs)) with the output shorted

Every gm, gmbs and gds comes from the device at its own bias in the core. The bias puts each folding sink and PMOS load 80 mV above its VDSAT and the tail 50 mV above its own, with the inputs at 0.2 V and the outputs at 0.9 V. The cascode gate levels that give this are taken from each cascode's VGS at its own source-to-body voltage, and the check netlist applies the same levels, so the OTA's bias network has a concrete target. Only the pair's common source is then unknown, and it settles in two device runs per corner.

The first estimate took gds from the sweeps at |VDS| = 0.9 V and put the gain at 80.5, 81.2 and 79.4 dB at tt, ss -40 C and ff 125 C, against 67.2, 69.3 and 64.0 dB from the AC run. Two things were wrong. The sinks and the PMOS loads sit near the edge of saturation, where their gds is many times the 0.9 V value. The check netlist also set each cascode gate from the sweep's VGS, which has no body effect, so the NMOS cascode, whose source sits 0.2 V above its body, needed 40 to 53 mV more VGS and left the sinks only 40 to 56 mV above VDSAT instead of the 0.1 V meant. At tt, on the first sizes:

| device | VDS in the core | VDSAT | gds in the core | gds at 0.9 V |
|---|---|---|---|---|
| fixed sink 50/2 | 0.202 V | 0.152 V | 41.6 uS | 5.0 uS |
| PMOS load 150/2 | 0.211 V | 0.171 V | 37.9 uS | 1.19 uS |
| NMOS cascode 30/1 (VSB 0.202 V) | 0.697 V | 0.143 V | 6.4 uS | 5.6 uS |

With gds taken at each device's own bias, the model came within 1.4 dB of the AC run, but the gain budget was then 0.27 dB short at ff 125 C (62.7 dB), and the swing budgets, which counted only two VDSATs on each rail, turned out to hide the bias margin. The cascode gates are now set with the body effect, the swing budgets count the margin, and the folded branch was resized until both close. Each attempt below is one full run of the model at the four device corners (one-off runs of the script with the plan changed, 2026-12-25):

| attempt | sink / NMOS cascode / PMOS load and cascode gm/ID | margin | least gain | lowest output | room for the highest |
|---|---|---|---|---|---|
| first sizes, gates with body effect | 12 / 12 / 10 | 0.1 V | 68.3 dB | 0.477 V | 0.499 V |
| B | 14 / 14 / 12 | 0.08 V | 67.1 dB | 0.399 V | 0.402 V |
| B3 | 14 / 14 / 12 | 0.07 V | 66.1 dB | 0.389 V | 0.392 V |
| E | 14 / 14 / 14 | 0.08 V | 67.2 dB | 0.399 V | 0.341 V |
| F | 14 / 16 / 12 and 14 | 0.08 V | 67.5 dB | 0.379 V | 0.371 V |
| chosen | 14 / 16 / 13 | 0.08 V | 67.5 dB | 0.379 V | 0.370 V |

The limits are 63 dB, 0.4 V and 0.4 V. The gain is set by the NMOS side: the folding node's own resistance is low, so the down branch is about 3.4 Mohm against about 40 Mohm up, and wider PMOS devices buy swing rather than gain. The chosen design keeps 21 and 30 mV of swing to spare on the two rails and 4.5 dB of gain.

The predicted gain against the AC run of the same core (outputs held for DC through 1e12 H), from `make sizing`, 2026-12-25:

| corner | model | AC run | difference |
|---|---|---|---|
| tt | 69.2 dB | 70.0 dB | 0.8 dB |
| ss -40 C | 70.1 dB | 71.1 dB | 1.0 dB |
| ff 125 C | 67.5 dB | 68.1 dB | 0.6 dB |

The model runs each device at its design current, while the currents of the check netlist come out 2.7 to 9.2 % low, which accounts for most of the difference. A one-off run of the model with the currents of the check's op run, on the sizes before the redesign, came within 0.03 dB of the AC run; it is not part of `make sizing`. The gain budget is judged on the model, at design current, and the AC runs are judged as well (gain_ac).

## CMFB loop

The CMFB is a two-pole loop: the output node and the mirror that carries the sense current to the controlled sinks. One diode drives its own gate and the controlled half of both sinks, so the mirror pole is gm of the diode over 2 pi Chalf (2 + 1/ratio). Each sense pair sees 1/divider of the output common mode on one gate, so the diode takes gm of one sense device times that voltage, and each controlled sink copies it at the mirror ratio. The common-mode transconductance per output is therefore gm_sense times the sense fraction times the ratio. The crossover is solved with the mirror pole in the loop, and the budget asks for the mirror pole at least three times above it in each phase (the architecture, section OTA). The phi1 load is 0.2 pF per output and the phi2 load is the least phi2 load over cap corners (1.44 pF). The feedforward capacitors add about 0.35 pF of common-mode load in phi1, which we leave out to stay on the safe side.

The case of the design review (S2) makes a test. With its numbers (50/2 controlled sinks driven 7.5:1 from a 10 uA diode of 125 uS, 0.557 pF of gate per half, 5 gms = 183 uS) the formulas give a 16.7 MHz mirror pole and crossovers of 47.9 MHz with 19.3 deg in phi1 and 12.8 MHz with 52.6 deg in phi2. The review gives 16.8 MHz, 48 MHz with 19 deg and 13 MHz with 52 deg. The review's gms of 36.5 uS is half the gm of one sense device, so its 5 gms is the same as our gm_sense times 1/3 times 7.5. Our own gate formula puts 0.566 pF on a 50/2 half, 1.6 % more than the review, which gives 16.5 MHz.

The mirror ratio stays at 7.5, so the diode takes the 10 uA of the CMFB budget. Shorter controlled sinks raise the pole, and 30/0.75 is the longest that clears phi2. The phi1 bank then needs a sense fraction of 1/16. From `make sizing`, 2026-12-25:

| corner | mirror pole | phi1 crossover | phi1 phase margin | phi2 crossover | phi2 phase margin | imbalance | phi2 CM shift | phi1 CM shift |
|---|---|---|---|---|---|---|---|---|
| tt | 81.1 MHz | 23.4 MHz | 73.9 deg | 17.6 MHz | 77.7 deg | 3.84 uA | 0 | 0 |
| ss -40 C | 93.2 MHz | 26.9 MHz | 73.9 deg | 20.3 MHz | 77.7 deg | 5.57 uA | 9.2 mV | 48.5 mV |
| ss 125 C | 67.7 MHz | 19.7 MHz | 73.8 deg | 14.9 MHz | 77.6 deg | 2.44 uA | 10.2 mV | 53.7 mV |
| ff 125 C | 68.6 MHz | 20.0 MHz | 73.7 deg | 15.1 MHz | 77.6 deg | 2.17 uA | 12.0 mV | 63.2 mV |

The imbalance is the current left at each output with the controlled sink at its nominal share. Each current device of the check netlist copies a diode of its own size at VDS = VGS, and loses gm times the VGS it lacks at its own VDS. The output keeps what the PMOS load loses, less what the two sinks lose, plus half of what the tail loses. It lies within 7 % of the current that the check's op run puts into the held output. An imbalance I moves the output common mode by I Rout/(1 + Gm_cm Rout), close to I/Gm_cm. We take the change of the imbalance from its tt value, because a fixed imbalance is set right by the nominal share of the controlled sink in the OTA's bias. Note that this rests on the OTA's bias being centred at tt: taken whole, the 5.57 uA at ss -40 C would move the phi2 common mode by about 30 mV, over the budget, and the imbalance itself comes from the check netlist's plain diode copies, not from the OTA's own bias network. The budget of 20 mV is judged in phi2, where the residue is taken. The phi1 bank, with its small sense fraction, lets the common mode move by up to 63 mV in phi1. That is not a budget here, but it moves the OTA input common mode through the followers, so the tail headroom (R5) must be checked on the OTA with it.

## phi1 offset-storage loop

In phi1 each output drives the opposite summing node through its follower and through the feedforward capacitor Cff = 0.5 pF. With Cx = C1 + C2 + Cin + Cwire on the summing node, the feedback is beta = Cff/(Cff + Cx) at high frequency, and the follower adds a pole at gm_f/(2 pi (Cff + Cx)) and a zero at gm_f/(2 pi Cff). The output load is 0.2 pF plus Cff (1 - beta). The folding node adds a pole at (gm + gmbs) of the NMOS cascode over the node's capacitance, taken as the cascode's gate capacitance plus the overlap of the sinks and of the pair (0.42 pF, junction capacitance left out). The phase margin is worked out at every device and cap corner, and the least is 65.6 deg at tt with the high caps (beta 0.242, crossover 68.7 MHz, folding pole 630 MHz). The design review found about 68 deg (S1).

## Budgets

From `make sizing`, 2026-12-25:

| budget | figure | limit | status |
|---|---|---|---|
| tau at ss 125 C | 5.61 ns | 5.7 ns | closed, 0.09 ns to spare |
| gain of the model, least (ff 125 C) | 67.5 dB | 63 dB | closed |
| gain of the AC runs, least (ff 125 C) | 68.1 dB | 63 dB | closed |
| settling plus finite-gain error (R4), model gain | 0.24 % | 0.40 % | closed |
| settling plus finite-gain error (R4), AC gain | 0.23 % | 0.40 % | closed |
| tail headroom at ss -40 C, fully steered (R5) | 89 mV | 50 mV | closed |
| lowest output with the NMOS cascode in saturation (ss 125 C) | 0.379 V | 0.4 V | closed |
| room under VDD for the highest output (ss 125 C) | 0.370 V | 0.4 V | closed |
| NMOS cascode current, pair fully steered (R9) | 15 uA | above 0 | closed |
| output branch over tail | 0.607 | 0.6 | closed |
| supply current at tt | 360 uA | 400 uA | closed |
| sink reach with a tail at twice W (R3) | 230 uA | 225 uA a side | closed, 5 uA to spare |
| supply with a tail at twice W (R3) | 500 uA | at least 430 uA | closed |
| CMFB mirror pole over CM crossover, least (S2) | 3.43 | 3 | closed |
| phi2 output CM shift from the imbalance (S2) | 12.0 mV | 20 mV | closed |
| phi1 loop phase margin (S1) | 65.6 deg | 60 deg | closed |

The lowest output is the folding node (VDSAT of the sink plus the 80 mV margin) plus VDSAT of the NMOS cascode, and the room for the highest output is the same stack on the PMOS side.
The tail headroom is VDD - (0.2 V + |VGS| of the pair at 140 uA) - VDSAT of the tail - VDSAT of its cascode, all at ss -40 C. The design review's R3 is closed because each sink can reach 80 uA + 2 x 75 uA = 230 uA, more than the 225 uA a side that a doubled tail asks for, so the outputs stay in regulation while the supply reads 500 uA. R9 holds because 155 uA of sink under a 140 uA tail leaves 15 uA in the cascode of the steered side. The margins of R3 and tau are thin.

## Benches that take the budgets over

Each budget here is a prediction. The OTA issue that follows compares each one, once, with the bench that measures it:

| budget | bench and row |
|---|---|
| tau and R4 | x2 at the ss corners, settling and finite-gain errors |
| gain | ota_ac, gain at 1 Hz |
| R5 tail headroom | ota_dc at ss -40 C, tail VSD - VDSAT |
| R3 | ota_dc on the copy with a tail at twice W |
| R9 | step and x2, least cascode current |
| swing | x2, the +/-250 mV stretch case |
| S2 mirror pole | cmfb bench, cmfb_pm in both phases |
| S2 CM shift | x2, cm_error |
| S1 | fsloop bench, phi1_pm |

## Check against ngspice

The script types out the sized core (sizing/check.tcl): tail with its cascode, the pair with its n-well on the common source, folding sinks, NMOS cascodes and PMOS loads with their cascodes. The current devices are biased by diode-connected copies fed with their design current, the cascode gates sit at the levels the model found (each lower device 80 mV, or 50 mV for the tail, above its VDSAT), the inputs are at 0.2 V and the outputs are held at 0.9 V. It runs the operating point at tt, ss -40 C and ff 125 C and compares every device's ID, gm and VDSAT with its prediction, and the folding node and the imbalance with the model. An AC run gives the gain. A row is a miss when it is more than 20 % off, or more than 3 dB for the gain. In `make sizing` of 2026-12-25 there was no miss. The device currents read 2.7 to 9.2 % low, the folding node 1.3 to 2.3 % high, the imbalance 4.4 to 6.3 % low and the gain 0.6 to 1.0 dB high.

## Tests

tests/sizing.test holds the worked example, a case just past each budget limit, the worst-corner pick with unequal values in both orders, and bad inputs. tests/sizing_budgets.test covers the formulas of the new budgets without a simulator: the crossover against its closed form, the review's CMFB case, the CM shift and phi1 loop against calculations written in the test, the gain of a made-up half circuit, the swing with the bias margin, the 3 dB comparison (a factor of 2 either way is a miss) and the pair loop with the output wiring. tests/sizing_bias.test covers the bias runs: the reader, the deck, a held device against the sweep, the sink's gds at 0.2 V against 0.9 V, the body effect, and the committed sizes at tt, where the model's gain must lie within 3 dB of the AC run and its imbalance and folding node within 10 % of the op run. tests/sizing_devices.test covers the sweep reader, interpolation and a real sweep compared with a separate operating point.
