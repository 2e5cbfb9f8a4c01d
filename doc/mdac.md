# MDAC

The MDAC is the x2 residue stage of the 1.5-bit pipeline: a fully differential flip-around amplifier around the OTA, with bottom-plate sampling, offset storage in phi1 and a three-level DAC. This note describes the schematic (schematic/mdac.sch, typed out of the cell table schematic/mdac.tcl), how it is clocked, and what its three benches measure on it. The layout comes with a later issue, so every figure here is of the schematic.

## How it works

Each half has two capacitors of four 8 x 8 um MiM units (caparray_stage), C1 and C2, with their top plates on the summing node and their bottom plates switched. The p half's summing node (sump) is the OTA's inverting input, so C1 of the p half closes the loop from voutp.

In phi1 a bootstrapped switch connects both bottom plates of a half to its input. phi1e connects each OTA output, through the OTA's own source follower, to the summing node of its own C1, so the OTA sits in unity gain with its inputs one follower drop below the output common mode, near 0.25 V. The top plates then hold the input plus the OTA's offset. A 0.75 pF feedforward capacitor beside each follower makes the loop stable (design review S1). phi1e falls first and isolates the summing nodes, and the input switches open at the end of phi1, so the charge they inject does not depend on the input.

In phi2 a second bootstrapped switch connects C1's bottom plate to the output, and a transmission gate connects C2's bottom plate to the DAC level. Charge conservation on the top plates gives

    Vout = (1 + C2/C1) Vin - (C2/C1) D Vref = 2 Vin - D Vref

with the stored offset cancelled. The code follows the 1.5-bit table of the design description:

| Vin (differential) | code | C2 of the p half | C2 of the n half | residue |
|---|---|---|---|---|
| above +Vref/4 | dp | refp | refn | 2 Vin - Vref |
| -Vref/4 to +Vref/4 | dz | vcm | vcm | 2 Vin |
| below -Vref/4 | dn | refn | refp | 2 Vin + Vref |

For example, Vin = +0.6 V gives dp and a residue of +0.2 V, so the outputs settle at 1.0 and 0.8 V. Each code is ANDed with phi2 by a NAND gate and an inverter inside the stage, so only one switch (tgate_dac) sits in series with C2, and a code that changes during phi1 does nothing.

### The two shorts at the start of phi1

When phi1 closes the input switches, each bottom plate jumps from its phi2 level to the new input. After a cycle at -0.9 V with dn, sampling +0.9 V moves the p plates by up to 0.95 V and the n plates by the same amount the other way, about 1 pC into each summing node (second review, case 1). The NMOS followers can pull a summing node up quickly but can only sink their 5 uA, so they would still be recovering at the end of phi1.

The stage therefore shorts the two summing nodes together at the rising edge of phi1, before phi1e closes. The equal and opposite kicks cancel in the short. A one-shot makes the pulse locally: a latch of two NOR gates is armed by phi2 and disarmed by phi1 delayed through a slow inverter into a 7.5 x 7.5 um MiM capacitor, and the short's enable is phi1 AND armed. In the stage the pulse is 1.60 ns (ff_cold) to 4.15 ns (ss_hot) wide and ends 0.84 ns (ss_hot) or more before phi1e rises (x2 bench, the run named under Figures by corner). Once disarmed, the latch stays so until the next phi2, so the short never closes at the end of phi1, where it would erase the stored offset (review S4). The tests show what a short that also closes at the end of phi1 would do (Checks below).

The same pulse shorts the two outputs together. Without it, the last residue (up to 1.2 V differential after a clipped cycle) reaches the summing nodes through the feedforward capacitors when phi1e closes, and the offset-storage loop still carried 100 to 250 uV of it at the end of phi1. That left 475 uV at the output of a +100 uV case that followed a -300 mV one (x2 runs at tt while designing).

### Switches

The input and C1 switches are bootstrapped nfets. Their gate driver (booster) charges a MiM capacitor to VDD while the switch is open and then puts it between the switch's source and gate, so VGS stays near the boost whatever the signal. A slow top-plate pfet (1/1) lets the gate rise over about 2 ns, so that a switch closing onto a plate at the other end of the range lets the plate follow before the gate is fully boosted. The gate is discharged through an nfet cascode whose gate is at VDD. When the switch opens, that cascode conducts only once its source has fallen a body-raised threshold below VDD, so it sees the boosted gate less VDD plus that threshold. With the 8 x 8 um capacitor of the booster study this reached 2.03 V at tt when a clipped output (1.49 V) opened the C1 switch. The boost is therefore about 1.2 V: the input booster has a 5 x 5 um capacitor and drives both input switches of its half (nfet 5/0.15 each), the C1 booster a 4 x 4 um one for its nfet 10/0.15.

| switch | devices | range | limit (architecture) | worst on-resistance (Figures by corner) |
|---|---|---|---|---|
| input sampling | nfet 5/0.15, two a side, one booster | 0.4 to 1.4 V | 2.5 kohm | 651 ohm (ff_hot) |
| C1 to output | nfet 10/0.15 a side, own booster | 0.4 to 1.4 V | 1.2 kohm | 431 ohm (ff_hot) |
| DAC | tgate_dac (4 fingers of 4/8 um), three a side | its reference | 2.5 kohm | primitives row tgate_dac_ron |
| follower to summing node | nfet 2/0.15 on phi1e | 0.1 to 0.4 V | 2.5 kohm | 838 ohm (ss_hot) |
| feedforward, output end | tgate_lg on phi1 | 0.4 to 1.4 V | | |
| feedforward, summing-node end | nfet 2/0.15 on phi1e | 0.1 to 0.4 V | | |
| summing-node short | nfet 10/0.15 | 0.1 to 0.5 V | | |
| output short | nfet 20/0.15 and pfet 40/0.15 | 0.4 to 1.4 V | | |

The feedforward capacitor's output end opens with phi1, 1.2 ns after its summing-node end. When both opened on phi1e, the channel charge of the large output switch went through the capacitor into the summing node while its own switch was still opening. With 5 mV in series with one pair gate that left 0.55 mV at the output (the test's 5 mV copy at tt, run on 2026-12-25 before the change); with the output end on phi1 it leaves 10 uV (the test run named under Checks).

The summing-node short is one nfet rather than a tgate primitive, because tgate_dac has its dummies on one side and loaded sump by more than sumn, which left 150 to 210 uV of offset at the output (x2 runs at tt while designing, Attempts). The summing nodes sit near 0.3 V, where an nfet alone conducts well.

## Ports

| pin | direction | function | load it puts on its driver |
|---|---|---|---|
| vinp, vinn | in | stage input, common mode 0.9 V | one booster and two input switches a side |
| voutp, voutn | out | residue, common mode 0.9 V | |
| refp, refn | in | DAC references, 1.4 and 0.4 V | two tgate_dac each |
| vcm | in | output common-mode reference and DAC zero, 0.9 V | the OTA's banks and two tgate_dac |
| ibias | in | 10 uA into the pin | the OTA's reference diode |
| phi1 | in | sampling phase | the input boosters, the feedforward switches' nfets (2 x 160 um), the phi1 inverter (8/16), the one-shot and the OTA's banks |
| phi1e | in | offset storage, rises about 5 ns after phi1 and falls at least 1 ns before it | four nfets 2/0.15 |
| phi2 | in | amplify phase, non-overlapping with phi1 by at least 1 ns | the C1 boosters, the code gates, the one-shot's latch and the OTA's banks |
| dp, dz, dn | in | one-hot code, valid from phi2 rise to phi2 fall | one NAND gate each |
| VDD, VSS | supply | 1.8 V and ground | |

## Devices

| part | devices | W/L (um) |
|---|---|---|
| amplifier | ota | the OTA description |
| C1, C2 | caparray_stage | four 8 x 8 um units each, a side |
| input switches | nfet, two a side | 5/0.15 |
| C1 switches | nfet, one a side | 10/0.15 |
| booster, each of four | MiM 5 x 5 um (input) or 4 x 4 um (C1); pfet 2/0.15 charging the top plate, pfet 1/1 from top plate to gate, nfet 0.42/0.5 holding the bottom plate, nfet 2/0.15 from bottom plate to input, nfet 1/0.15 twice and pfet 1/0.15 at the top-plate pfet's gate, nfet 4/0.15 cascode and 1/0.15 discharge, pfet 1/0.15 holding the node between them | |
| DAC switches | tgate_dac, three a side | 4 x 4/0.15 and 4 x 8/0.15 |
| code gates | NAND (nfet 2/0.15, pfet 2/0.15) and inverter (2/4), one a code | |
| follower switches | nfet, one a side | 2/0.15 |
| feedforward | tgate_lg, MiM 19 x 19 um (0.75 pF), nfet 2/0.15, a side | |
| summing-node short | nfet | 10/0.15 |
| output short | nfet and pfet | 20/0.15 and 40/0.15 |
| one-shot | slow inverter (nfet 0.42/1, pfet 0.84/1) into MiM 7.5 x 7.5 um, inverter 1/2, two NOR gates (nfet 1/0.15, pfet 4/0.15), NAND, inverter 2/4 | |
| phase inverters | phi1 8/16 (it drives the feedforward switches' pfets), phi2 1/2 | L = 0.15 |

Every device is a kit device or a primitive through its own symbol; the schematic holds no ideal element, no source and no m= on an own subcircuit. The stage has no current branch of its own (the followers and every bias sit in ota), so it places no mirror primitive.

## Schematic

![schematic](img/mdac_schematic.svg)

schematic/draw.tcl types mdac.sch and mdac.sym out of the cell table, as it does for ota, and `make schematics` checks that the committed files are what it writes. `make netlists` netlists it headless with the kit's xschemrc into build/netlist/mdac.spice, with ota as a subcircuit. `make mdac-views` draws the SVG above and copies the plots below from the last sign-off run.

## Timing

The benches clock the stage at 10 MHz with 2 ns of non-overlap. Times are from the start of a cycle, edges 0.2 ns.

| phase | rises | falls |
|---|---|---|
| phi1 | 1.0 ns | 48.8 ns |
| phi1e | 6.0 ns | 47.6 ns |
| summing-node and output shorts | with phi1 | 1.60 to 4.15 ns later |
| phi2 | 51.0 ns | 98.8 ns |
| code | 49.5 ns | 149.5 ns (the next code) |

![timing](img/mdac_timing.svg)

The plot shows, from the top, phi1, phi1e, the short and phi2, each offset by 2.5 V, and below them the boosted gates of the p side's input switch and C1 switch, 3.5 V down, over 290 to 410 ns of the x2 run at tt. The input gate rises over about 2 ns at the start of phi1 and falls at its end, and the C1 gate follows phi2.

## Benches

Three benches run the stage at every corner: x2, step and residue (benches/). Each drives the next stage's sampling capacitor, 1 pF of MiM on each output, through an nfet 10/0.15 whose gate rises over 2 ns to 1.5 V above the output in phi2, as the next stage's bootstrapped switch would. In phi1 an ideal switch precharges the capacitor to 0.4 or 1.4 V, whichever is farther from the output that is coming (second review, case 2). For equal inputs and the +/-100 uV cases, where both ends are equally far, the p side goes to 0.4 V and the n side to 1.4 V when a is positive. The input changes in the middle of phi2, and the code 1.3 ns before phi2 rises.

Every run starts inside the first phi1 with phi2 also high in the operating point, so that both CMFB banks start refreshed. With both phases low at t = 0, the bank that senses in phi1 came out of the operating point 0.8 V off, dumped its charge into vr at the first swap, and the phi1 common mode took over 1 us to recover (x2 runs at tt while designing, Attempts). The first cycle is a warm-up and is not judged; the booster stress is taken from the end of the warm-up.

**x2** applies the thesis' transient input set (section 3.4, Eq. 1) with dz, one case a cycle and the sign alternating: a warm-up at -200 mV, then +/-100, +/-200, +/-250 and +/-300 mV, +/-100 uV and equal inputs. The gain of each case is (Vo+ - Vo-)/(Vi+ - Vi-) at the end of phi2 (98.7 ns) over the input at the end of phi1 (47 ns). It prints:

| figure | meaning |
|---|---|
| gain_error_pct | |gain/2 - 1|, the worst of the +/-100 and +/-200 mV cases (row x2_error) |
| gain_error_250_pct, gain_error_300_pct, gain_error_100u_pct | the same for those cases (stretch rows) |
| slope_error_pct | the offset-free slope (Vod(+a) - Vod(-a))/(Vid(+a) - Vid(-a)) against 2, worst of 100 and 200 mV |
| zero_vod_mv | |Vod| for equal inputs (stretch row zero_output) |
| vocm_error_mv | |(voutp + voutn)/2 - 0.9 V| at the end of phi2, the worst case but the +/-300 mV ones (row cm_error) |
| vocm_error_300_mv | the same for the +/-300 mV cases, which drive the outputs past the 0.4 to 1.4 V range and are expected to clip, so they gate nothing |
| cascode_min_ua, cascode_reverse_ns | least NMOS cascode current over the cases within range, by replicas of the cascodes, and how long either conducts backwards (review R9) |
| tail_margin_mv, tail_margin_least_mv | least VSD - VDSAT of the tail and its cascode at the end of phi2 of the same cases, and the least over those cycles, by replicas (review R5) |
| booster_stress_v | largest of |VGS|, |VGD|, |VDS| and |VBS| of any booster device, main switches included (project row booster_stress_x2) |
| short_ns, short_to_phi1e_ns, short_late_v | width of the summing-node short at the rise of phi1 in the second cycle, the time from its end to the rise of phi1e, and the most its enable reaches from the end of phi1 to the next phi1 (review S4) |
| finite_gain_error_pct, settling_error_pct | a second run of the +200 mV case with phi2 held for 200 ns: the settled error is the static part, and the error 47.6 ns into phi2 less the settled one is the settling part (review R4) |

**step** runs a cycle at -100 mV and then a = +100 mV with phi2 held for 250 ns. settle_ns is the time from the middle of the phi2 edge to the last entry of the differential output into 1 % of its value at the end of the long phi2 (row settling).

**residue** applies, after a warm-up at -0.24 V, 0 V, +/-0.26 and +/-0.24 V (both sides of each threshold), +0.6 and -0.6 V, and +0.9, -0.9 and +0.9 V, with D from the table above. The last two are case 1 of the second review (-0.9 V with dn directly followed by +0.9 V with dp). It prints error_mv, the worst |Vod - (2 Vin - D Vref)| over the cases with Vref = v(refp) - v(refn) (row residue_error), case1_error_mv for the last cycle, booster_stress_v (project row booster_stress), and the switch resistances. These are read from replicas: kit devices of the switch's size with 1 mV across, their gate and source on copies of the switch's own at the end of each phase that closes it, and two more at the ends of the 0.4 to 1.4 V range with the gate as far above them as the booster puts it (project rows sampling_ron and feedback_ron). The follower switch is read at 0.1 and 0.4 V with its gate at VDD (project row follower_ron).

**powerup** runs the stage from a supply at 0 V with no operating point and no initial conditions (uic), twice: with the supply rising over 1 us, and rising over 5 ns with a drop-out to 0 V from 1210 to 1410 ns (falling and rising in 10 ns). The clocks run from t = 0 with the timing of x2, and they, refp, refn, vcm and the inputs follow the supply. The 10 uA reaches ibias from a pfet mirror on the supply, so the pin cannot rise past VDD, and its reference current rises with the supply. The inputs repeat +200, -200, +100 and -100 mV a side with dz, and the load is that of x2. Each cycle's x2 error and output CM error are read as in x2 and printed. The figures are the worst over fixed cycles: 26 to 29 of the slow run (1.6 to 2.0 us after the supply is up), and 8 to 11 and 26 to 29 of the fast run (0.8 us after the supply first comes up and 1.2 us after it comes back). x2_error_pct and cm_error_mv hold the project rows powerup_x2_error and powerup_cm_error to the limits of x2_error and cm_error. slow_bias_up and fast_bias_up give the time (s) at which vbnc first passes 0.5 V in each run. The OTA description (How it works) explains the start-up devices that these runs exercise.

![power-up](img/mdac_powerup.svg)

The supply, vbnc, vbpl, ibias and both outputs over the fast run at tt: the first start, the drop-out and the start after it.

![x2 cycle](img/mdac_x2_cycle.svg)

The outputs and inputs over the +200 and -200 mV cycles of the x2 run at tt. In phi2 the precharged load pulls each output towards the wrong end before the loop brings it to 0.9 +/- 0.4 V.

![residue](img/mdac_residue.svg)

Input and residue (differential) over the residue run at tt.

## CI time

The three benches are full transients: x2 runs 1.2 us and a second 0.5 us run, residue 1.1 us and step 0.4 us, with 0.1 ns steps. `signoff run signoff/mdac.toml` took 54.6 min of processor time at commit 2e44afa, against 1300 s before the stage's benches were added (the run of commit 829ab52 that the OTA description used to name). On two cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of 2e44afa) the whole .ci/run took 55 min 41 s, of which the mdac sign-off run took 1451 s and the primitives' 767 s. On a clean clone of 174f9b0, after the OTA design pass, it took 48 min 36 s (84.4 min of processor time, measured with GNU time), of which the mdac sign-off run took 1595 s and the primitives' 575 s. The corners and cases were not reduced.

## Figures by corner

The figures are from `signoff run signoff/mdac.toml` on 2026-12-25 on the sources of commit fb3a8f6, with the OTA of the OTA design pass (SIGNOFF OPEN, 8 min 42 s wall with 8 jobs, 44.6 min of processor time), read from the run logs under build/signoff/mdac/spec. mdac has no layout yet, so signoff runs its benches on the schematic (each row's ROW/schematic item), and each binding row of the stage stands on signoff/pending until the layout exists.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|---|
| x2 gain error, +/-100 and +/-200 mV (%) | 0.135 | 0.109 | 0.250 | 0.138 | 0.481 | 0.114 | 0.259 | 1 (x2_error) |
| offset-free slope error (%) | 0.134 | 0.108 | 0.250 | 0.138 | 0.369 | 0.114 | 0.259 |  |
| static part, +200 mV, phi2 held (%) | 0.093 | 0.089 | 0.145 | 0.095 | 0.216 | 0.108 | 0.163 | 0.25 (R4) |
| settling part, +200 mV (%) | 0.037 | 0.013 | 0.123 | 0.053 | 0.259 | 0.006 | 0.088 | 0.15 (R4) |
| x2 gain error, +/-250 mV (%) | 0.194 | 0.136 | 0.483 | 0.190 | 0.696 | 0.136 | 0.408 | 1, stretch |
| x2 gain error, +/-300 mV (%) | 0.54 | 0.28 | 1.44 | 0.42 | 1.83 | 0.25 | 1.22 | 1, stretch |
| x2 gain error, +/-100 uV (%) | 9.7 | 3.9 | 38.3 | 10.3 | 77.8 | 11.0 | 57.1 | 5, stretch |
| differential output, equal inputs (mV) | 0.027 | 0.007 | 0.112 | 0.041 | 0.274 | 0.001 | 0.043 | 2, stretch |
| output CM error, worst case in range (mV) | 5.4 | 5.6 | 13.4 | 6.8 | 14.0 | 3.9 | 15.0 | 20 (cm_error) |
| output CM error, +/-300 mV (mV) | 11.1 | 1.4 | 19.1 | 4.8 | 19.4 | 3.0 | 20.8 |  |
| tail margin at the end of phi2 (mV) | 81.9 | 65.3 | 103.9 | 60.1 | 97.7 | 70.5 | 110.4 | (R5) |
| tail margin, least in the cycle (mV) | 55.3 | 23.4 | 93.6 | 16.7 | 87.0 | 33.7 | 101.0 |  |
| least NMOS cascode current, x2 (uA) | -10.1 | -15.3 | 1.6 | -5.8 | -1.5 | -23.6 | 0.7 | (R9) |
| time a cascode conducts backwards, x2 (ns) | 1.09 | 3.26 | 0.00 | 4.35 | 0.23 | 1.63 | 0.00 |  |
| booster stress, x2 (V) | 1.872 | 1.899 | 1.886 | 1.921 | 1.906 | 1.867 | 1.883 | 1.95 (booster_stress_x2) |
| summing-node short, width (ns) | 2.52 | 2.10 | 3.10 | 2.83 | 4.15 | 1.60 | 2.37 |  |
| short's end to phi1e rise (ns) | 2.51 | 2.93 | 1.92 | 2.18 | 0.84 | 3.45 | 2.67 | above 0 (S4) |
| short's enable after phi1 (mV) | 3.0 | 2.8 | 6.2 | 2.7 | 4.7 | 2.6 | 7.4 |  |
| settling to 1 % (ns) | 29.8 | 27.1 | 33.5 | 31.6 | 37.2 | 24.0 | 30.3 | 50 (settling) |
| step error at the end of a normal phi2 (%) | 0.019 | 0.005 | 0.068 | 0.029 | 0.166 | 0.002 | 0.034 |  |
| least NMOS cascode current, step (uA) | 5.3 | 1.0 | 12.0 | -2.2 | 10.1 | 4.0 | 13.5 | (R9) |
| residue error, worst case (mV) | 1.04 | 0.91 | 1.79 | 0.89 | 2.44 | 1.01 | 2.07 | 10 (residue_error) |
| residue error, +0.9 V after -0.9 V (mV) | 1.04 | 0.90 | 1.77 | 0.89 | 2.42 | 1.00 | 2.06 |  |
| booster stress, residue (V) | 1.872 | 1.880 | 1.886 | 1.921 | 1.893 | 1.868 | 1.883 | 1.95 (booster_stress) |
| input switch on-resistance (ohm) | 307 | 235 | 460 | 273 | 440 | 227 | 646 | 2500 (sampling_ron) |
| C1 switch on-resistance (ohm) | 232 | 182 | 334 | 207 | 312 | 154 | 444 | 1200 (feedback_ron) |
| follower switch on-resistance (ohm) | 574 | 465 | 728 | 535 | 838 | 404 | 631 | 2500 (follower_ron) |

Every binding row of the stage holds on the schematic at every corner: x2_error 0.48 % worst (ss_hot), settling 37.2 ns (ss_hot), cm_error 15.0 mV (ff_hot), residue_error 2.4 mV (ss_hot), and the project rows booster_stress and booster_stress_x2 1.921 V (ss_cold), sampling_ron 646 ohm, feedback_ron 444 ohm (both ff_hot) and follower_ron 838 ohm (ss_hot). Of the stretch rows, x2_error_250 and zero_output are met, x2_error_300 is missed at tt_hot, ss_hot and ff_hot, and x2_error_100u at every corner but tt_cold (Open points below). After the OTA was drawn from the primitives, with its sink cascodes and controlled sinks resized (the OTA description, Drawn from the primitives), the sign-off run of commit 64d35da read x2_error 0.467 % (ss_hot), settling 37.1 ns (ss_hot), cm_error 14.9 mV (ff_hot), residue_error 2.36 mV (ss_hot), booster_stress 1.921 V (ss_cold), x2_error_250 0.69 % and zero_output 0.27 mV (both ss_hot) on the schematic. The table above was not run again.

The booster stress is set at ss_cold by the node between the C1 booster's discharge cascode and its discharge device: both devices read 1.921 V, the cascode from that node to its gate or body and the discharge device from it to its gate or source. Which edge takes the node there was not read out.

Against the run of commit 2e44afa, before the OTA design pass, the gain errors of the +/-100 to +/-300 mV cases, settling, residue, booster stress and switch resistances moved by under 7 % (at most 0.03 % of gain error, 0.1 ns, 0.04 mV, 0.012 V and 13 ohm), apart from ss_hot, where the static part of the gain error fell from 0.242 to 0.216 % and x2_error from 0.541 to 0.481 %, and from the +/-100 uV case (4.8 to 3.9 % at tt_cold, 80.3 to 77.8 % at ss_hot). The level that the short's enable reaches after phi1 rose by up to 0.8 mV (ff_hot). The common-mode and tail figures moved as the design pass meant them to. On the OTA's extracted netlist its phi1 common mode now ends at most 45.7 mV off 0.9 V instead of 65.5 mV, so the summing nodes sit lower at the cold corners, and the tail stack has more room. The tail margin at the end of phi2 rose from 33.7 to 60.1 mV at ss_cold, and the least in the cycle from -42.1 to 16.7 mV. The output CM error fell at the cold corners (ss_cold from 16.5 to 6.8 mV), at tt_hot (14.0 to 13.4 mV) and at ff_hot (16.5 to 15.0 mV), and rose at ss_hot (13.6 to 14.0 mV). At the hot corners the output common mode sits below 0.9 V and falls further with the signal, by 11 mV at ff_hot from the +/-100 mV case to the +/-250 mV case, and the +/-300 mV case reads up to 20.8 mV (ff_hot; 5.8 to 11.1 mV at tt). The least cascode current fell, in x2 at ss_hot from 0.2 to -1.5 uA and in step at ss_cold from -0.2 to -2.2 uA, and the time a cascode conducts backwards in x2 rose from 3.11 to 4.35 ns at ss_cold. The causes of the static error's fall at ss_hot and of the cascode current's fall were not separated.

### Power-up

The powerup figures and the stage figures quoted in this section are from `signoff run signoff/mdac.toml` on 2026-12-26 on the sources of commit 021bdb4 (SIGNOFF OPEN, the run that the OTA description names), on the stage's schematic, read from build/signoff/mdac/spec/powerup.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|---|
| x2 error, slow run, cycles 26 to 29 (%) | 0.132 | 0.104 | 0.242 | 0.132 | 0.361 | 0.112 | 0.263 | |
| x2 error, fast run, cycles 8 to 11 and 26 to 29 (%) | 0.131 | 0.105 | 0.243 | 0.427 | 0.374 | 0.112 | 0.269 | |
| x2 error, worse run (%) | 0.132 | 0.105 | 0.243 | 0.427 | 0.374 | 0.112 | 0.269 | 1 (powerup_x2_error) |
| output CM error, slow run (mV) | 3.1 | 6.1 | 7.8 | 10.6 | 6.4 | 2.4 | 10.3 | |
| output CM error, fast run (mV) | 4.2 | 3.1 | 6.9 | 10.6 | 5.2 | 8.4 | 12.5 | |
| output CM error, worse run (mV) | 4.2 | 6.1 | 7.8 | 10.6 | 6.4 | 8.4 | 12.5 | 20 (powerup_cm_error) |
| vbnc past 0.5 V, slow run (ns) | 832 | 874 | 817 | 879 | 826 | 869 | 809 | |
| vbnc past 0.5 V, fast run (ns) | 42 | 33 | 56 | 34 | 58 | 32 | 54 | |

Both rows hold at every corner. On the slow ramp the bias comes up at 1.46 to 1.58 V of supply, through the kick path, and on the fast one within 60 ns of the supply. After the drop-out the kick path stays off and Mlsinkb brings the bias back once ibias has risen, which takes most of a microsecond. In the per-cycle lines, the stage is back within both limits from cycle 19 to 22, depending on the corner, 0.6 to 0.9 us after the supply returns at 1.42 us, and the output common mode settles last, because vr charges its 2 pF from the 5 uA of its feed (a scratch run at ss_cold that saved vr, not kept, showed it still rising 1 us after the slow ramp). After the slow ramp the common mode at ss_cold still reads 10.5 and 10.6 mV in cycles 26 and 27 and 7.4 mV in cycle 29. At tt the counted cycles read 0.10 to 0.13 % of x2 error, against 0.126 % for the x2 bench's +/-100 and +/-200 mV cases in the same run. At ss_cold the first counted cycle of the fast run reads 0.427 %, against 0.11 to 0.13 % in the other counted cycles and 0.131 % in the x2 bench.

On the same run the stage's other rows read as before within rounding: x2_error 0.468 % (ss_hot), settling 37.1 ns (ss_hot), cm_error 14.6 mV (ff_hot), residue_error 2.36 mV (ss_hot), booster_stress and booster_stress_x2 1.921 V (ss_cold), sampling_ron 646 ohm, feedback_ron 443 ohm (both ff_hot) and follower_ron 838 ohm (ss_hot).

## Checks against hand calculations

Each kind of figure that the benches print was compared once with a hand calculation, on the schematic at tt, by tests/mdac_bench.test, which repeats the comparisons on every `make test`. The figures below are from `tclsh tests/all.tcl -file mdac_bench.test` on 2026-12-25 with the stage as at commit 2e44afa. The OTA's gain (69.56 dB) and pair transconductance (951 uS) come from the ota_ac bench in the same test run.

| figure | bench at tt | comparison | ratio or difference |
|---|---|---|---|
| x2 gain, settled | 0.093 % short of 2 | 1/(A beta) with A = 3007 and beta = C1/(C1 + C2 + Cin) = 0.407 (C1 = C2 = 0.531 pF from the kit's MiM formula, Cin = 0.244 pF of pair gate): 0.082 % | 1.14 |
| settling to 1 % | 29.8 ns | slewing from 1.17 V of error (the precharged load) to the linear range, 0.1 V / beta, at 140 uA over Ceff = 1.63 pF (10.8 ns), then tau ln(0.246 / 0.004) with tau = Ceff / (beta gm) = 4.22 ns (17.4 ns): 28.2 ns | 1.06 |
| residue, dp at +0.26 V | -0.4795 V | 2 x 0.26 - 1 = -0.48 V | 0.5 mV |
| residue, dz at +0.24 V | +0.4795 V | 2 x 0.24 = +0.48 V | 0.5 mV |
| residue, dn at -0.26 V | +0.4795 V | 2 x (-0.26) + 1 = +0.48 V | 0.5 mV |

The settled gain reads about 14 % more error than the small-signal 1/(A beta), because the +200 mV case takes each output 0.4 V from its centre, where the OTA's output resistance is lower. A factor of 2 in either term, a swapped phase or a swapped sign of D would be far outside these bounds, and the test fails at a ratio outside 0.7 to 1.4 (gain), 0.75 to 1.35 (settling) or 5 mV (residue).

The readout lines of the three benches are also run on made-up circuits with a known answer: per-case errors and common modes with the largest first and last, the +/-250, +/-300 and +/-100 uV cases apart, an output offset that moves the single-case gain but not the slope, booster stress pulses on either booster, a top plate 1.97 V over the rest, outputs built with the sign of D swapped, switch resistances at either end of the range, a first-order step of known time constant, and cascode dips on either side. A missing input, node or clock voids each run.

Three copies of the stage check that the benches see what they must. With one C2 unit of the p half removed, x2 reads a gain error of 6.96 %. With a 5 mV source in series with the vip gate of the pair, the stage as designed leaves 10 uV of it at the output for equal inputs and 0.134 % of gain error. The same copy with the summing-node short driven by phi1 AND NOT phi1e, which also closes at the end of phi1, leaves 12.0 mV at the output and 3.10 % of gain error, as review S4 expected (12.8 mV). These are tests of the benches; the fault c2_unit_removed comes with the layout.

## Open points and misses

- **x2_error_100u** (stretch, 5 %) is missed at six corners, from 9.7 % at tt to 77.8 % at ss_hot. The load precharged to the far end kicks the outputs about 1 V apart at phi2 rise, and what was left of it after 47.6 ns in the run of commit 2e44afa was 44 uV at tt and 321 uV at ss_hot against a 400 uV output. It is the settling part of the error below.
- **x2_error_300** (stretch, expected to clip) is missed at tt_hot (1.44 %), ss_hot (1.83 %) and ff_hot (1.22 %), where the high output cannot reach 1.5 V.
- **Error budget of R4.** At ss_hot the settled error is 0.216 % (budget 0.25 %) and the settling part 0.259 % (budget 0.15 %), 0.48 % together against the 0.4 % that R4 asks. x2_error holds there at 0.48 %. The settling part comes from the load precharged to the far end, which the budget did not have.
- **Cascode current (R9).** In x2 an NMOS cascode conducts backwards at five corners, up to 23.6 uA (ff_cold) and for up to 4.4 ns (ss_cold), and in step at ss_cold by 2.2 uA. It happens when the load precharged to the far end joins at phi2 rise and pulls an output below its folding node, not because the pair is steered, and it is over within a few ns. R9's check that the least current stays above zero is missed as printed.
- **Tail margin (R5) in the stage.** After the OTA design pass the tail and its cascode keep 60.1 mV at the end of phi2 at ss_cold, and stay saturated through the whole cycle at every corner (16.7 mV least, ss_cold, while a kick at phi2 rise steers the pair). Before it, the stage read 33.7 mV at the end of phi2 and -42.1 mV in the cycle.
- **Common mode after extraction.** cm_error has 5.0 mV to spare on the schematic. At the hot corners the stage's output common mode sits below 0.9 V and falls with the signal (at ff_hot from 4.2 mV low for +/-100 mV to 15.0 mV low for +/-250 mV). On the OTA's extracted netlist the common mode at the end of phi2 in ota_dc sits 9 to 12 mV lower than on the schematic (1.0 to 10.5 mV low against 0.8 mV low to 9.5 mV high, the OTA description), so the hot corners may miss cm_error once the stage is extracted. A trim of the controlled sinks cannot take it back alone, because it moves the phi1 common mode about three times as far, against the 80 mV of ota_cm_error. The OTA's phi2 common mode is bounded by the ota_cm_error row, which allows more than the stage's 20 mV because it is derived from the input common mode; cm_error itself binds the stage.
- **No mirror.** The stage places no mirror primitive, because it has no current branch of its own.

## Attempts recorded on the way

The figures of these attempts come from x2 and residue runs (`signoff sim signoff/mdac.toml BENCH --schematic`) and scratch copies of their run folders on 2026-12-25, while designing. Their logs were not kept.

- Start of the run: with both phases low at t = 0, the phi1 common mode started at 1.58 V and was still 80 mV high after ten cycles at tt, and vr fell from 1.18 to 0.97 V at the first swap. With phi2 also high in the operating point it settles within two cycles.
- Summing-node short as a tgate_dac: 150 to 210 uV at the output for equal inputs at tt, from its dummies on one side. One nfet leaves 28 uV.
- No output short: a +100 uV case after a -300 mV one read 475 uV of error at tt, because the summing nodes were still 100 to 250 uV apart at the end of phi1.
- Load switched by an ideal switch: it joined the precharged capacitor in 50 ps and drove an NMOS cascode to -261 uA at tt. The nfet with a 2 ns gate rise stands for the next stage's bootstrapped switch.
- Boost capacitors of 8 x 8 um (the booster study): the C1 booster's discharge cascode reached 2.03 V at tt when a clipped output (1.49 V) opened it. A weaker discharge device did not help (2.03 to 2.06 V). 6 x 6 um (input) and 5 x 5 um (C1) left 2.02 V at ss_cold in x2 and 1.94 V in residue; 5 x 5 and 4 x 4 um leave 1.92 V. A low-threshold discharge cascode (nfet_01v8_lvt) with the larger capacitors gave 1.93 V, but no generator here draws that device.
- Common mode with the OTA's sense load at L = 0.5 um: cm_error read 23.2 mV at ss_cold (the +/-250 mV case, with the high-side sense device in triode, review S3) and 20.4 mV at ff_hot (+/-300 mV). Sixteen fingers of 5/0.5 or eight of 5/0.35 both brought ss_cold to 18.3 to 18.7 mV; L = 0.35 um was kept, because it keeps the device's row. Its figures on the OTA's own benches are in the OTA description. The OTA design pass later replaced that PMOS diode by a feed into an nfet diode.
- Feedforward capacitor switched at both ends on phi1e: 0.55 mV at the output from 5 mV on one pair gate, and cm_error 6.9 mV at tt. With the output end on phi1: 10 uV and 3.9 mV.
- Common mode of the +/-300 mV cases: with them in vocm_error_mv, cm_error read 20.8 mV at ff_hot in the version before the feedforward change. They are printed apart as vocm_error_300_mv (18.8 mV worst now), because those outputs lie outside the stage's range.

