Design review
=============

The plan of the x2 residue stage went through one design review before any design work, with findings R1 to R11. The first table gives each finding as the project now handles it. A finding is covered once the named bench or fault exists and runs in ``make check``. Figures of the OTA benches below come from the sign-off run of 2026-12-25 on the extracted OTA of commit 64d35da, with the schematic's figures where they are quoted as such; the OTA description (Figures by corner) gives those of its present layout. Figures of the stage's benches come from the same run, on the stage's schematic, as the MDAC description gives them (Figures by corner). Where the part it needs is not built yet, the row says which issue brings it, and the pending list of the sign-off holds the matching rows.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - blocking
     - With the top plates reset to a fixed level the output carries the pair offset divided by the feedback factor, about 4.3 mV sigma or 1.08% of a 400 mV output. The x2 Monte Carlo at a = +/-100 mV can then not pass with 30 samples, and no pair size rescues it.
     - Offset storage in phi1. Each output drives the opposite summing node through an NMOS source follower and a phi1e switch, and the vcmi pin and the output short are removed.
     - x2_mc bench at tt on the extracted mdac, 30 samples, row x2_error_mc, plus a study copy without the follower path that must fail it. Pending: x2_mc runs on the extracted mdac, after the MDAC layout. On the schematic, tests/mdac_bench.test runs the x2 bench on a copy with 5 mV in series with one pair gate: the stage leaves 10 uV of it at the output for equal inputs.
   * - R2
     - blocking
     - At ss -40 C with a = +/-200 mV the low output is 0.5 V, below what an nfet CMFB sense device needs, so that device is off and the output common mode sits 50 to 100 mV from 0.9 V.
     - Each CMFB pair senses its output through a 3:1 MiM divider refreshed to about 0.95 V, in two banks that swap between the phases. The review of the changed plan (S3) raised the refresh level to about 1.1 V.
     - cmfb bench on the extracted OTA: the control-current slope with the outputs at +/-0.4 V, seen through the measured phi2 divider, is 0.69 to 0.84 of its zero-signal slope at the seven corners (0.58 to 0.77 on the schematic). The x2 bench on the stage's schematic holds the output common mode within 16.5 mV of 0.9 V at ss_cold over every case in range, the +/-200 and +/-250 mV ones included (row cm_error, met on the schematic; the layout is pending).
   * - R3
     - blocking
     - With the tail at twice W, all core current still leaves through the sinks. With 20 to 30 uA of CMFB range per side the supply reads 340 to 392 uA and passes the 400 uA row while the outputs rail. The plain tail mirror also gave 116 uA instead of 140 uA.
     - At least 75 uA of each sink under CMFB control with twice that range, and a cascoded tail mirror.
     - Fault tail_twice_w on the drawn OTA (tail device at twice W in the layout and the schematic alike): lvs matches and supply_current reads 459.0 to 460.4 uA at tt, tt_cold and tt_hot on the extracted netlist, so the row fails. The clean OTA reads 391.5 to 392.7 uA extracted. Before the OTA design pass a copy of the schematic with the tail at twice W read 455.0 uA at tt, with the outputs at 1.26 V instead of near 0.9 V, because the CMFB needs a large excursion to reach the sinks' extra range (OTA description, Planted faults).
   * - R4
     - major
     - At ss 125 C a 7.6 ns time constant leaves 0.77% settling error at the end of phi2, and 55 dB of gain adds 0.40%, which is 1.17% before any mismatch.
     - Error budget split into settling <= 0.15% (tau <= 5.7 ns, gm >= 650 uS at ss 125 C) and finite gain <= 0.25% (>= 63 dB at ff 125 C).
     - x2 bench on the stage's schematic, a second run of the +200 mV case with phi2 held for 200 ns, at every corner: the settled error is 0.089 to 0.216 % and the settling part 0.006 to 0.259 %. At ss_hot the settling part misses its 0.15 % and the sum, 0.48 %, misses the 0.4 %, because the load precharged to the far end (second review, case 2) adds to what the budget had; x2_error holds there at 0.48 % (the MDAC description, Open points).
   * - R5
     - major
     - At ss -40 C with the OTA input at 0.35 V, a 20/1 pair at 70 uA leaves 40 mV for the tail, and 40/0.5 leaves 0.21 V before the 60 mV step of phi2.
     - OTA input common mode near 0.2 V, set by the R1 followers, pair length 0.5 um and tail VDSAT <= 0.15 V at ss -40 C.
     - ota_dc bench on the extracted OTA, project row tail_headroom: the tail and its cascode keep 61.0 mV over VDSAT at ss_cold fully steered (61.5 mV balanced), and 66.2 mV or more at the other corners. Both stay saturated at the crossing corners outside the specification, down to a 1.62 V supply (the crossing-corner note). The pair itself exists as diffpair_ota (pfet 16 x 5/0.5 per side as sized for the OTA, n-well at the source), held to its systematic offset by the pair bench (row pair_offset). In the stage the x2 bench reads the tail margin by replicas: 60.1 mV at the end of phi2 at ss_cold and 16.7 mV least in the cycle, while a kick at phi2 rise steers the pair (the MDAC description, Open points).
   * - R6
     - major
     - A transmission gate of nfet 4/0.15 and pfet 8/0.15 is 6.4 kohm at 0.9 V and 35.8 kohm at 1.0 V at ss -40 C. As the C1 feedback switch it puts a pole at 16 to 94 MHz near the 21 to 44 MHz crossover and costs 22 to over 50 degrees. A static loop bench at 0.9 V and constant inputs hide it.
     - Ron limits over each switch's range (1.2 kohm in the loop, 2.5 kohm elsewhere), bootstrapped NMOS or large gates, and the code gated into phi2 so only one switch is in series with C2.
     - tgate bench, resistance against voltage at every corner, with stretch rows for tgate_lg (1.2 kohm, met) and tgate_dac (2.5 kohm at its references, met); the dead zone shows at ss_cold. The stage's input and C1 switches are bootstrapped nfets; the residue bench reads their resistance by replicas at every case and at the ends of 0.4 to 1.4 V, project rows sampling_ron (651 ohm worst) and feedback_ron (431 ohm), with follower_ron (838 ohm), all on the schematic. The x2, step and residue benches alternate the input sign from cycle to cycle. The loop bench at outputs of 0.9 V and 0.8/1.0 V is pending on a later issue.
   * - R7
     - major
     - The feedback inductors of ota_ac tie the pair's gates to the 0.9 V output common mode. At tt the tail falls from 116 to 4.6 uA and gm from 1.37 to 0.08 mS, so the gain row measures a starved amplifier.
     - A series source of (input CM - 0.9 V) in each inductor path.
     - ota_ac bench on the extracted OTA: the input common mode lies within 0.02 mV of the followers' level, the tail current within 0.1 % of ota_dc's, and the 1 Hz gain within 0.02 dB of gm Rout from the operating point, at every corner (tests/ota_bench.test repeats the checks at tt on the schematic).
   * - R8
     - major
     - In the static phi2 loop bench the summing nodes have no DC path and rshunt outweighs the off switch, so they sit near 0 V instead of their phi1 level.
     - mdac_lb brings the summing nodes out as pins, and the loop bench ties them to their phi1 level through 10 Gohm.
     - loop bench, which fails when a summing node is more than 10 mV from its phi1 level. Pending: mdac_lb and the loop bench come with a later issue.
   * - R9
     - major
     - With 120 uA sinks under a 140 uA tail, a fully steered pair (any step with a >= 100 mV) asks one cascode for -20 uA, so it cuts off and the folding node jumps.
     - Output branches carry at least 0.6 of the tail (85 uA each, sinks 155 uA).
     - ota_dc bench on the extracted OTA: with the pair fully steered either way, the least NMOS cascode current is 5.2 uA (ss_cold) to 21.9 uA (9.8 to 16.8 uA on the schematic). The step and x2 benches print the least cascode current over the transient on the stage's schematic, by replicas. It goes below zero at four corners in x2 (-22.0 uA least, ff_cold, for up to 3.1 ns at ss_cold) and at ss_cold in step (-0.2 uA), when the load precharged to the far end joins at phi2 rise and pulls an output below its folding node; the check that it stays above zero is missed as printed (the MDAC description, Open points).
   * - R10
     - minor
     - A MiM spacing fault cut all the way to zero merges the units, which the DRC deck allows, so the planted fault could pass.
     - The planted cut brings the spacing to 0.5 um.
     - Fault mim_spacing_cut on caparray_stage, which fails drc (capm.2a).
   * - R11
     - minor
     - No bench measured the CMFB loop's own stability, although the capacitive dividers and 75 uA of controlled sink current make it less certain.
     - A CMFB loop-gain bench in both phases, as a project row (the locked limits hold no such row).
     - cmfb bench on the extracted OTA, project row cmfb_pm: 67.4 deg least (phi2, ff_cold; 63.1 deg on the schematic, phi1 at ss_cold), with a Tian probe between each bank bus and its sense gate.

None of the findings concerns the guard rings or the systematic offset of the pairs, which are the parts built so far. The rings are covered by the fault guard_ring_deleted (own check ``make rings``, checks/guardring.py) and by lvs through guard_ring_deleted_lvs. The pairs' offset is covered by the pair bench (row pair_offset) at all three sizes. Their common-centroid order and dummies, and the common centroid and dummy ring of the MiM arrays, are checked on the drawn shapes by ``make centroids`` (checks/centroid.py), which catches the faults pair_not_centroid, caps_not_centroid and pair_dummies_removed in the sign-off run of the primitives.

Second review of the plan
-------------------------

A second review of the plan raised four cases that the benches of the plan would not catch. Each case was first resolved as a rule in the design description (the design description, Rules from the second review) and stays open in the pending list until the named bench exists. The study notes (Studies, under phi1_kick and dc_state) give the full tables.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Case
     - What the study or hand calculation showed
     - Resolution
   * - Case 1, phi1 kick. After a cycle at Vin = -0.9 V with dn, sampling vinp = 1.35 V pushes about 0.95 pC into the p summing node, and an NMOS follower can only remove it through its sink.
     - Study phi1_kick (``tclsh doc/studies/run.tcl phi1_kick tt`` and ``... phi1_kick ss_cold``). The p node rises 814 mV at tt (818 mV at ss_cold) from its 0.24 V level. At the end of phi1 it is still 633 mV high with 5 uA followers (634 mV at ss_cold) and the p side of the pair carries no current. With 15 uA it is 230 mV high and with 20 uA 55 mV (51 mV at ss_cold). The x2 bench's worst kick (0.42 pC) leaves only 0.96 mV at 15 uA, so that bench would pass a design that fails the case. Shorting the summing nodes for 4 ns before the followers connect brings the excursion down to about 100 mV and the error at the end of phi1 to 0.013 mV with 5 uA followers. The case holds.
     - Built: the stage shorts its summing nodes (and its outputs) by a one-shot from the rising edge of phi1, before phi1e. The residue bench runs a cycle at -0.9 V with dn directly followed by one at +0.9 V with dp and reads 0.86 to 2.43 mV of residue error on that cycle (case1_error_mv) on the stage's schematic, within the 10 mV of residue_error at every corner.
   * - Case 2, switched load. Benches keep the 1 pF load in phi1, while the real load is switched in phi2 and arrives with old charge.
     - Hand calculation on the second review's estimates. Without CL the phi1 load is about 0.2 pF, so the OTA's unity-gain frequency in the offset-storage loop rises from about 86 MHz to 500 MHz while the follower pole stays near 16 MHz, which no bench with CL connected can show. At phi2 rise CL can hold up to 0.5 V away from 0.9 V, so 1 pF x 0.5 V = 0.5 pC has to be slewed, and 0.5 pC at 70 uA takes about 7 ns of phi2. No simulation was run.
     - Built: the phi1 loops run without CL on the extracted OTA (cmfb bench in phi1 with 0.2 pF a side, fsloop bench). The x2, step and residue benches of the stage join 1 pF of MiM to each output in phi2 through an nfet whose gate rises over 2 ns, precharged in phi1 to 0.4 or 1.4 V, whichever is farther from the coming output. The loop bench will do the same when it comes.
   * - Case 3, full range. No binding bench applies inputs over most of the stage's +/-1.0 V range (x2 reaches +/-0.4 V, residue 0 and about +/-0.25 V).
     - Hand calculation. At Vin = +0.9 V with dp the input pins sit at vinp = 1.35 V and vinn = 0.45 V and the residue of +0.8 V puts the outputs at 1.3 and 0.5 V. Input switches, bottom plates and the output stage then work within 50 to 100 mV of the ends of their 0.4 to 1.4 V ranges, which no binding case reaches. No simulation was run.
     - Built: the residue bench applies +/-0.6 and +/-0.9 V besides 0 V and both sides of each threshold, with the sign alternating, and its residue error is 0.86 to 2.47 mV over all cases at the seven corners on the stage's schematic.
   * - Case 4, DC state. A DC solution opens every capacitor, so CMFB sense gates and boosted gates are set by leakage and rshunt, and the supply row and loop bench read a state the stage never has.
     - Study dc_state (``tclsh doc/studies/run.tcl dc_state tt``). With the outputs at 0.9 V, op puts the sense gate at 0.372 V and the sink at 0.014 uA, against 0.950 V and 95.8 uA when clocked. Rerunning op with rshunt at 1e10 and 1e14 moves the sense gate to 0.010 and 0.887 V (sink 69 uA), so rshunt and leakage set it. The bootstrapped switch's gate is 0.0009 V in op (2.2 Gohm) against 2.64 V clocked (86 ohm), so a loop through it is open. The case holds.
     - Part built: ota brings the CMFB sense gates (csp, csn) out as pins apart from the bank buses; ota_dc averages the supply over ten clocked cycles and holds its operating points at the clocked levels; ota_ac, noise, slew and cmfb hold the sense gates at vr plus the divider fraction of the outputs. All of them run on the extracted netlist of the drawn OTA, which labels the nets they read. The boosted gates of mdac_lb and the loop bench come with a later issue; pending row planned:mdac:case:dc_state.

Review of the changed plan
--------------------------

A review of the changed plan found five faults, S1 to S5. S1 to S3 concern the OTA and are covered by its benches on the extracted layout; S4 and S5 concern the stage and are covered by its benches and tests on its schematic, with the rows on the extracted stage pending on its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - S1
     - blocking
     - The follower alone cannot close the phi1 loop without CL: its pole near 12 MHz sits under an OTA crossover near 86 MHz, with 16 deg of margin.
     - A phi1 feedforward capacitor beside each follower, switched at both ends. With 0.5 pF and tgate_dac at the output end the margin was 49.7 deg at ss_cold, because the switch's resistance near 0.9 V when cold made a pole at the crossover; 0.75 pF with tgate_lg at the output end is kept.
     - fsloop bench on the extracted OTA, project row phi1_pm: 63.6 deg least (ff_cold; 65.6 deg on the schematic). The summing nodes are within 2.1 mV of their final level 47 ns after the case 1 kick. The stage places the same followers' switches and feedforward capacitors, the capacitor's output end opening with phi1 after its summing-node end, and its x2, step and residue benches run through them at every corner (the MDAC description).
   * - S2
     - blocking
     - The CMFB mirror pole at 17 MHz sat under a 48 MHz CM crossover in phi1 (19 deg).
     - Controlled sinks of 30/0.75 from a cascoded 4/0.75 diode fed by a fixed 20 uA, a phi1 bank of 1/18 and a phi2 bank of 0.29.
     - cmfb bench on the extracted OTA: mirror pole 36.2 to 54.3 MHz, 4.45 times the CM crossover or more in both phases; cmfb_pm 67.4 deg least. The output CM error in ota_dc is bounded by the project row ota_cm_error (80 mV, derived in the design description): 45.7 mV worst extracted (end of phi1, ss_cold) and 10.5 mV at the end of phi2 (ss_hot). The x2 bench's row cm_error reads 15.0 mV worst on the stage's schematic; on the extracted stage it is pending on the layout.
   * - S3
     - major
     - With the refresh level at 0.95 V the CMFB tail was at its edge at ss -40 C.
     - Refresh level and CMFB reference vr made inside the cell: a sense device's VGS over 0.3 V across a poly resistor, about 1.1 V at tt (1.05 to 1.28 V over corners).
     - ota_dc bench on the extracted OTA: CMFB tail margin 126 to 431 mV with the outputs held at 0.4 and 1.4 V. The sense device of the high side keeps 45.7 mV or more extracted (ss_hot) and 97.0 mV or more on the schematic, since the OTA design pass holds its drain near vcmc with a feed into an nfet diode. With a PMOS sense-load diode at L = 0.5 um it was 4.8 mV into triode at ss_cold on the schematic, and the x2 bench read 23.2 mV of output CM error at ss_cold for the +/-250 mV inputs.
   * - S4
     - major
     - A summing-node short made as phi1 AND NOT phi1e also closes at the end of phi1 and erases the stored offset.
     - A one-shot from the rising edge of phi1, in the stage.
     - The stage makes the short with a one-shot from the rising edge of phi1, latched off until the next phi2, so it never closes at the end of phi1 (the MDAC description); the x2 bench reads the pulse at 1.60 to 4.15 ns, ending 0.84 ns or more before phi1e rises, and its enable under 7 mV from the end of phi1 to the next phi1. tests/mdac_bench.test runs the x2 bench at tt on copies with 5 mV in series with one pair gate: the stage as designed leaves 10 uV of it at the output and 0.13 % of x2 error, and a copy whose short is driven by phi1 AND NOT phi1e leaves 12.0 mV and 3.10 %, so x2 fails. The residue bench was not run on these copies.
   * - S5
     - major
     - Booster stress was printed only as VGS and VGD from the x2 bench.
     - Every booster device's largest VGS, VGD, VDS and VBS printed over the x2 and residue benches as a binding project row.
     - Project rows booster_stress (residue bench) and booster_stress_x2 (x2 bench): the largest of the four over every booster device and main switch of the stage, at every transition after the warm-up cycle, is 1.865 to 1.919 V over the seven corners on the stage's schematic (ss_cold worst). The boost capacitors are smaller than the booster study's (5 x 5 um and 4 x 4 um against 8 x 8 um), because the study's size put the C1 booster's discharge cascode at 2.03 V when a clipped output opened it.

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - P1
     - blocking
     - The OTA's bias loop had a state without current, so a stage powered up from 0 V never biased.
     - Start-up devices in the OTA (the OTA description).
     - powerup bench, rows powerup_x2_error and powerup_cm_error.
