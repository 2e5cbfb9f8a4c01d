# Studies

Four short ngspice decks back cases 1 and 4 of the second review of the plan, the booster of the MDAC (findings R6 and S5) and its summing-node short (finding S4). None is a signed-off block. They use ideal sources where the case does not depend on the devices, and kit devices where it does. Every figure below was printed by the command given with it, run from the project root with PDK_ROOT set. Outputs land in build/studies/DECK.CORNER/ (the filled-in deck and run.log).

```
tclsh doc/studies/run.tcl DECK CORNER
```

The runner copies the deck, points its `.lib` line at the kit's sky130.lib.spice with the process section of the corner, sets `.temp`, and runs ngspice in batch mode with one thread. It exits non-zero with a message on a missing deck, an unknown corner, a missing PDK_ROOT or any ngspice error. Note that the kit's ss section carries nominal passives, so ss_cold here is slow transistors at -40 C with nominal MiM capacitance, not the high-capacitance corner of the specification. The high corner makes each capacitor about 14% larger (0.61 pF against 0.53 pF), which makes the kick slightly larger.

## phi1_kick: summing-node kick at phi1 rise

The deck holds one half-circuit pair of the switched-capacitor network: C1 and C2 on each side as four cap_mim_m3_1 units of 8 x 8 um, the pfet_01v8 input pair at 40/0.5 per side with its n-well on the common source and a 140 uA tail, and two nfet_01v8 followers (10/1) with ideal sinks, connected through phi1e switches. The bottom plates are driven by ideal sources with 1 ns edges. Cycle 1 is Vin = -0.9 V with dn, so on the p side C1 ends phi2 at 0.5 V and C2 at 0.4 V. Cycle 2 samples vinp = 1.35 V, which pushes 0.531 pF x (0.85 + 0.95) V = 0.96 pC into the p summing node and pulls the same out of the n node.

The follower gates are held at 0.9 V. In the stage the OTA would pull the p-side gate down during the kick, which makes no difference there because that follower is already off and only its sink removes charge.

The error is the p summing node at the end of phi1 (0.1 ns before phi1e falls) against its settled level at the end of the first phi1. The differential error is the same for v(sump) - v(sumn). Pair share is the p-side drain current over the tail current at the same instant (0.5 when balanced, 0 when the p side is off).

| run | followers | rise (mV) | error (mV) | diff. error (mV) | pair share |
|---|---|---|---|---|---|
| case 1, tt | 5 uA | 814 | 633 | 634 | 0.000 |
| case 1, tt | 15 uA | 797 | 230 | 231 | 0.045 |
| case 1, tt | 20 uA | 793 | 55.0 | 56.4 | 0.35 |
| x2 worst kick, tt | 5 uA | 350 | 169 | 171 | 0.11 |
| x2 worst kick, tt | 15 uA | 342 | 0.96 | 1.13 | 0.497 |
| case 1 shorted first, tt | 5 uA | 100 | 0.013 | 0 | 0.500 |
| case 1, ss_cold | 5 uA | 818 | 634 | 634 | 0.000 |
| case 1, ss_cold | 15 uA | 800 | 230 | 230 | 0.021 |
| case 1, ss_cold | 20 uA | 796 | 51.2 | 52.5 | 0.34 |
| x2 worst kick, ss_cold | 5 uA | 350 | 168 | 169 | 0.074 |
| x2 worst kick, ss_cold | 15 uA | 342 | 0.48 | 0.58 | 0.498 |
| case 1 shorted first, ss_cold | 5 uA | 97 | 0.007 | 0 | 0.500 |

The table was printed by `tclsh doc/studies/run.tcl phi1_kick tt` and `tclsh doc/studies/run.tcl phi1_kick ss_cold`. The settled summing-node level is 0.237 V at tt and 0.188 V at ss_cold. The n node falls by 660 mV (tt) and 623 mV (ss_cold) in the 5 uA case runs, to about -0.4 V.

The case holds. With 5 uA followers the p node is still about 0.87 V when phi1e falls, and the p side of the pair carries no current at either corner. At 15 uA the x2 bench's worst kick (a = -200 mV then +200 mV with dz, 0.42 pC) settles to within 1 mV, while the case still leaves 230 mV, so an x2 bench alone would pass a design that fails here. 20 uA finishes slewing but leaves about 50 mV.

The short-first run closes a transmission gate (nfet 10/0.15 and pfet 20/0.15) between the summing nodes for 4 ns from phi1 rise and connects the followers 0.5 ns after it opens. The equal and opposite kicks cancel in the short, the excursion drops to about 100 mV, and the 5 uA followers then settle to within 0.02 mV. The deck is exactly symmetric, so the zero differential error says nothing about mismatch between the two sides or the short's own charge injection into unequal nodes. Those belong to the MDAC's residue bench.

The study leaves out the OTA and its loop, the sampling switches' resistance, the switches' junction areas (no ad/as given) and the corners other than tt and ss_cold.

## dc_state: capacitive CMFB divider and bootstrapped gate in op

The deck has one CMFB divider bank with both outputs held at 0.9 V: one MiM unit from each output to the sense gate and four units from the sense gate to ground (the 1/3 ratio). A transmission gate refreshes the sense gate to 0.95 V in phi1, and the sense gate drives an nfet_01v8 sink (10/2) into a folding node held at 0.5 V. Beside it, a bootstrapped nfet_01v8 switch (10/0.15) with a 0.5 pF boost capacitor and ideal booster switches is closed in phi2, with 1 mV across it. The deck starts in phi2, so `op` sees the static amplify phase that a DC bench would. The transient then runs four clock cycles from the same state, and the clocked figures are taken at the end of the fourth phi2 (the sink average over the third cycle).

| figure | op (static phi2) | clocked |
|---|---|---|
| sense gate (V) | 0.372 | 0.950 |
| sink current (uA) | 0.014 | 95.8 (average 95.8) |
| boosted gate (V) | 0.0009 | 2.64 |
| switch resistance | 2.2 Gohm | 86 ohm |

The table was printed by `tclsh doc/studies/run.tcl dc_state tt`.

To show what sets the op level, the filled-in deck was rerun with rshunt changed, from the project root:

```
cd build/studies/dc_state.tt && for r in 1e10 1e14; do sed "s/rshunt=1e12/rshunt=$r/" dc_state.sp > rshunt$r.sp && ngspice -b rshunt$r.sp | grep '^op_'; done
```

| rshunt (ohm) | sense gate (V) | sink current (uA) |
|---|---|---|
| 1e10 | 0.010 | 0.0001 |
| 1e12 | 0.372 | 0.014 |
| 1e14 | 0.887 | 69.4 |

The case holds. In op the sense gate sits where the refresh gate's off-state leakage and rshunt divide, not where the outputs put it, and the sink current follows from that, anywhere from nothing to 69 uA here against 95.8 uA when clocked. The boosted gate has no charge in op, so the switch is open and a loop through it is broken. Changing `.options rshunt` from inside the control block did not move the op level, so the rerun edits the deck copy.

## booster: bootstrapped sampling switch

This deck is the first design of the bootstrapped NMOS switch that the MDAC needs for input sampling and for C1's feedback switch (R6), held to the review's stress rule (S5). The stage draws the same devices from kit devices, with smaller boost capacitors and two input switches on one booster (the MDAC description). The switch (nfet 10/0.15) gets its gate from an 8 x 8 um MiM capacitor that is charged to VDD while the switch is open and then sits between the input and the gate. A pfet with its well on the top plate (2/0.15, gate on the boosted gate) charges the top plate, and an nfet (0.42/0.5) holds the bottom plate at ground. A pfet (1/1, well on the top plate) joins the top plate to the gate. Its gate is pulled to the bottom plate by two nfets (clock and boosted gate), and to VDD by a pfet while open. An nfet with its gate on the boosted gate joins the bottom plate to the input, and the gate is discharged through an nfet cascode (4/0.15, gate at VDD) and a 1/0.15 nfet, with a pfet that holds the node between them at VDD while closed. The clocks are ideal, 10 MHz, closed from 2 to 47 ns of each period.

Copy a has 1 mV across the switch at an input level from 0.4 to 1.4 V and reads the on-resistance in the middle of the second closing. Copy b drives 1.06 pF of MiM (C1 and C2 of one side) from an input that steps between 0.45 and 1.35 V while the switch is open, as the residue bench's full-scale cycles do. For each booster device it takes the largest of |VGS|, |VGD|, |VDS| and |VBS|, with the terminals as drawn, over the second and third closings and the phases around them, and prints the largest over the devices as booster_stress_v. The first closing starts from op and is left out. Copy c is the switch alone with its gate held by a source at the input plus the measured boost, as a second simulation of the on-resistance.

| corner | largest on-resistance, at 1.4 V (ohm) | at 0.4 V (ohm) | boost (V) | booster_stress_v (V) | device |
|---|---|---|---|---|---|
| tt | 105 | 86 | 1.51 | 1.85 | xf |
| tt_cold | 82 | 69 | 1.53 | 1.89 | cas |
| tt_hot | 140 | 104 | 1.43 | 1.84 | xs |
| ss_cold | 103 | 86 | 1.53 | 1.87 | cas |
| ss_hot | 158 | 121 | 1.47 | 1.85 | xf |
| ff_cold | 60 | 53 | 1.52 | 1.85 | xf |
| ff_hot | 141 | 103 | 1.37 | 1.84 | xs |

The table was printed by `tclsh doc/studies/run.tcl booster CORNER` for each corner. The on-resistance is far under the 1.2 kohm of the feedback switch, and the stress stays under 1.95 V at every corner with 60 mV or more to spare. The boost is the voltage from input to gate at the end of the second closing with the input at 1.35 V.

The boost capacitor sets the stress. With the gate discharged through a cascode whose gate is at VDD, the cascode's drain-source voltage reaches the input plus the boost minus VDD plus its threshold, so a full 1.8 V boost overstresses it at the top of the input range. The deck went from a 15 x 15 um capacitor (cascode at 2.18 V at tt, and the main switch at 2.05 V across gate and drain when it closed onto the old load level) through 20 x 20, 14 x 14, 12 x 12 and 10 x 10 um (cascode at 2.06, 2.01, 1.97 and 1.92 V at tt) to 8 x 8 um. On the way, a slow top-plate pfet (1/1) made the main switch close gently enough for the load to follow, a weak bottom-plate nfet (0.42/0.5) let the gate fall before the bottom plate at opening, and the hold pfet kept the cascode's source at VDD while closed. Those runs were made at tt with the same command while designing and their logs were not kept.

Two checks tie the figures to something independent. The switch alone with its gate held 1.51 V above 1.4 V reads 106.9 ohm at tt against 105.1 ohm in the booster (copy c, 2 % apart). And the bottom-plate nfet reads 1.800 V at every corner, which is VDD from its gate to its drain while the switch is closed, as it must.

The study leaves out the phase generation of the stage (the clocks are ideal and complementary, with no non-overlap), the C1 feedback switch's own range and load, the junction areas of the devices (none given), the kit's MiM corners (the runner's ss and ff sections carry nominal passives) and mismatch. The stage's x2 and residue benches print booster_stress over every booster device in the stage itself (the MDAC description).

## oneshot: summing-node short from the rising edge of phi1

This deck is the first design of the summing-node short of case 1, made from kit devices so that it closes once at the rising edge of phi1, opens before phi1e rises and never closes at the end of phi1 (finding S4). A latch of two NOR gates is armed by phi2 and disarmed by a delayed copy of phi1. The short's enable is phi1 AND armed, so it closes when phi1 rises and opens when the delayed copy disarms the latch. At the end of phi1 the latch is already disarmed, and it stays so until the next phi2. The delay is one slow inverter (nfet 0.42/1, pfet 0.84/1) into a 7.5 x 7.5 um MiM capacitor, then a small inverter. The short itself is a transmission gate (nfet 10/0.15, pfet 20/0.15) between two summing nodes of 0.53 pF each, started 0.6 V apart. The phases are ideal 10 MHz sources with phi1e 5 ns after phi1. In the third period phi1 falls for 3 ns and rises again without a phi2 between, which must not close the short.

| corner | short closed (ns) | delayed copy of phi1 (ns) | opens before phi1e (ns) | least enable when due (V) | most enable otherwise (mV) | summing nodes apart at phi1e (mV) |
|---|---|---|---|---|---|---|
| tt | 2.52 | 2.37 | 2.36 | 1.84 | 0.4 | 0.001 |
| tt_cold | 2.11 | 1.97 | 2.77 | 1.84 | 0.3 | 0.003 |
| tt_hot | 3.08 | 2.89 | 1.80 | 1.83 | 0.6 | 0.000 |
| ss_cold | 2.53 | 2.35 | 2.34 | 1.84 | 0.3 | 0.003 |
| ss_hot | 3.70 | 3.49 | 1.16 | 1.84 | 0.5 | 0.000 |
| ff_cold | 1.80 | 1.68 | 3.09 | 1.84 | 0.3 | 0.007 |
| ff_hot | 2.63 | 2.47 | 2.25 | 1.83 | 0.8 | 0.001 |

The table was printed by `tclsh doc/studies/run.tcl oneshot CORNER` for each corner. The enable reaches VDD at each of the three rises of phi1 that follow a phi2 and stays under 1 mV at every end of phi1 and at the second rise of the third period. The short is closed for the delay of the disarming copy plus 0.1 to 0.2 ns of latch and gate delay, and opens at least 1.16 ns before phi1e (ss_hot). A first version with two slow stages and 6 x 6 um capacitors was closed for 7.0 ns at tt, past phi1e, and one slow stage with 6 x 6 um gave 1.3 to 2.6 ns. The 7.5 x 7.5 um capacitor was chosen to lengthen the shortest closing (ff_cold) to 1.8 ns, because the boosted sampling switches close through a slow pfet (booster study) and their kick may still be arriving; the rise time of their gates was not measured.

The study leaves out the kick itself (the nodes start apart and nothing drives them), the charge that the short injects into unequal nodes, the phase generation of the stage, the MiM corners and mismatch. Whether 1.8 ns covers the whole kick belongs to the residue bench of the stage, with the boosted switches in place.
