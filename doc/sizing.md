# OTA sizing

The OTA is sized by `tclsh sizing/sizing.tcl`, a tclsh script that starts from the stage's budgets, picks each device from gm/ID data that it simulates itself, and then checks its own prediction against an ngspice run of the sized core. Its output, sizing/ota_sizes.tcl, is the starting point of the OTA schematic. `make sizing` runs it (about a minute), writes the report to build/sizing/report.txt and fails when the committed size file differs from the one just written.

## The source flow

The thesis "Design of multiply-by-two amplifier for 1.5 bit pipelined analogue-to-digital converter application" (section 3.2, Table 3.1) sizes its OTA from the load and the wanted gain and bandwidth: Ro = 1/(2 pi f CL), Gm = A/Ro, ID = Gm Vov/2, and GBW = Gm/(2 pi CL). The script recomputes its worked example (gain 100 at 40 dB, 1 MHz cut-off, CL = 50 pF, Vov = 0.15 V), which is also a test case (tests/cases/sizing_worked_example.txt):

| figure | thesis | script |
|---|---|---|
| Ro | 3.183 kohm | 3.183 kohm |
| Gm | 31.416 mS | 31.416 mS |
| ID | 2.356 mA | 2.356 mA |

The square law behind ID = Gm Vov/2 is too coarse for our short devices in moderate inversion, so the own design takes gm, VDSAT and the current density from simulation instead.

## Our design

The load is the next stage's sampling capacitor, 1 pF per output, which follows the MiM cap corner (0.875 to 1.135 times nominal, from the caparray bench). C1 = C2 = 554.6 fF (caparray_stage, extracted at tt), with 65 fF of top-plate wiring. The input capacitance of the pair is taken as 2/3 Cox W L plus 0.25 fF/um of overlap, with Cox = 8.3 fF/um^2.

The flow is:

1. The feedback factor beta = C1/(C1 + C2 + Cin + Cwire) and the phi2 load CL + C1(1 - beta) + Cwire are worked out at each cap corner.
2. The pair's gm must give tau <= 5.7 ns at ss 125 C, so gm >= load/(beta tau) at the worst cap corner, plus 10 % for wiring and the loop switch. The pair grows in steps of eight 5 um fingers a side from 40/0.5 until its gm at ss 125 C, read from the sweep at 70 uA, clears that. Cin grows with it, so beta is worked out again each step.
3. Every other device is given a gm/ID of 10 to 12 at tt, which sets its width from the sweep's current density, rounded up to whole 5 um fingers.
4. Each device is then read back from the sweeps at tt, ss -40 C, ss 125 C and ff 125 C at its own current density.

`sizing/devices.tcl` makes the sweeps: one nfet_01v8 or pfet_01v8 of W = 10 um at each length used, |VGS| from 0.2 to 1.8 V at |VDS| = 0.9 V, one thread, seed 1, at each corner. It reads id, gm, gds, vdsat and vth of the inner BSIM4 instance. Any ngspice error line, a line it can't parse or a value that is not a finite number stops the script.

The sizes from `make sizing` (build/sizing/report.txt), at tt:

| device | type | W (um) | L (um) | fingers | ID (uA) | gm (uS) | gm/ID (1/V) | VDSAT (V) |
|---|---|---|---|---|---|---|---|---|
| input pair, each side | pfet | 80 | 0.5 | 16 | 70 | 949 | 13.6 | 0.118 |
| tail | pfet | 125 | 1 | 25 | 140 | 1419 | 10.1 | 0.170 |
| tail cascode | pfet | 105 | 0.5 | 21 | 140 | 1689 | 12.1 | 0.140 |
| folding sink, fixed part | nfet | 50 | 2 | 10 | 80 | 975 | 12.2 | 0.148 |
| folding sink, CMFB part | nfet | 50 | 2 | 10 | 75 | 939 | 12.5 | 0.144 |
| NMOS cascode | nfet | 30 | 1 | 6 | 85 | 1061 | 12.5 | 0.140 |
| PMOS load | pfet | 150 | 2 | 30 | 85 | 854 | 10.0 | 0.168 |
| PMOS cascode | pfet | 150 | 2 | 30 | 85 | 854 | 10.0 | 0.168 |

With the pair at 80/0.5, Cin is 241 fF, beta is 0.402 at the high cap corner (0.392 nominal), and the phi2 load reaches 1.58 pF. The supply budget at tt is 360 uA: 140 uA of tail, two branches of 85 uA, 20 uA of CMFB, 10 uA of followers and 20 uA of bias. The pair is twice the 40/0.5 of the plan, so diffpair_ota was redrawn with 16 fingers a side.

## Budgets

| budget | figure | limit | status |
|---|---|---|---|
| tau at ss 125 C | 4.98 ns | 5.7 ns | closed |
| settling error in the 37 ns linear window | 0.059 % | 0.15 % | closed |
| gain, least of the AC runs (ff 125 C) | 64.0 dB | 63 dB | closed, 1.0 dB to spare |
| settling plus finite-gain error, with the AC gain (R4) | 0.22 % | 0.40 % | closed |
| tail headroom at ss -40 C, fully steered (R5) | 89 mV | 50 mV | closed |
| VDSAT stack under the low output (ss 125 C) | 0.370 V | 0.4 V | closed |
| VDSAT stack over the high output (ss 125 C) | 0.393 V | 0.4 V | closed, 7 mV to spare |
| NMOS cascode current, pair fully steered (R9) | 15 uA | above 0 | closed |
| output branch over tail | 0.607 | 0.6 | closed |
| supply current at tt | 360 uA | 400 uA | closed |
| sink reach with a tail at twice W (R3) | 230 uA | 225 uA a side | closed, 5 uA to spare |
| supply with a tail at twice W (R3) | 500 uA | at least 430 uA | closed |

The tail headroom is VDD - (0.2 V + |VGS| of the pair at 140 uA) - VDSAT of the tail - VDSAT of its cascode, all at ss -40 C. The design review's R3 is closed because each sink can reach 80 uA + 2 x 75 uA = 230 uA, more than the 225 uA a side that a doubled tail asks for, so the outputs stay in regulation while the supply reads 500 uA. R9 holds because 155 uA of sink under a 140 uA tail leaves 15 uA in the cascode of the steered side. The margins of R3, the high swing and the ff 125 C gain are thin, and the OTA schematic must be checked against each of them.

## Check against ngspice

The script types out the sized core (sizing/check.tcl): tail with its cascode, the pair with its n-well on the common source, folding sinks, NMOS cascodes and PMOS loads with their cascodes. The current devices are biased by diode-connected copies fed with their design current, the cascode gates sit 0.1 V above each lower device's predicted VDSAT, the inputs are at 0.2 V and the outputs are held at 0.9 V. It runs the operating point at tt, ss -40 C and ff 125 C and compares every device's ID, gm and VDSAT with its prediction. All 72 comparisons lie within 9 %. The currents read 4 to 8 % low, because the diode copies run at VDS = VGS while the core devices sit near VDSAT + 0.1 V.

The script's own gain estimate, gm1 times the cascoded output resistance, uses gds from the sweep at 0.9 V across each device. It is 74 to 83 % above an AC run of the same core (outputs held for DC through 1e12 H), so all three gain comparisons are listed as misses in the report: 80.5 dB predicted against 67.2 dB at tt, 81.2 against 69.3 dB at ss -40 C, and 79.4 against 64.0 dB at ff 125 C. The folding sinks sit only about 0.1 V above VDSAT, where their output resistance is far below its value at 0.9 V. The gain budget and R4 are therefore judged on the AC figures.

## Tests

tests/sizing.test holds the worked example, a case just past each budget limit (a tail headroom of 49 mV fails and 51 mV passes, and likewise tau, gain, supply and the doubled-tail supply), the worst-corner pick with unequal values in both orders, and bad inputs (a negative or non-numeric CL, nan, an unparsable op line, a missing ngspice). tests/sizing_devices.test covers the sweep reader, interpolation and a real sweep compared with a separate operating point.
