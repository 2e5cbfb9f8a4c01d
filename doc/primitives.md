# Primitives

Every primitive is a Tcl proc in layout/primitives/ that draws its own devices with Magic paint commands and takes its parameters as a dict. Each transistor primitive sits in its own guard ring, which is also its only body tie, so a missing ring leaves the body open and fails LVS as well as the own ring check (`make rings`). The sizes of every primitive live in one table, layout/primitives/sizes.tcl, and every row there is a cell of the sign-off configuration signoff/primitives.toml. netlist/primitives.tcl types the schematic netlists from the same table, apart from the layout code, and the typed netlists are committed in netlist/.

A generator stops with a message naming the parameter when it gets a value it cannot draw (tests/generators.test and one suite per primitive show each case).

The figures below come from `signoff run signoff/primitives.toml -j 6` on the extracted netlists, run on 2026-12-24 (2 min 48 s wall), unless a line says otherwise. The pictures are rendered from the built GDS with `$PYTHON_EXE doc/render.py build/gds/CELL.gds doc/img/CELL.png`.

## guardring

A closed ring of tap under its implant, with li and met1 over the whole ring and single contacts (licon and mcon) every 4 um along its middle. The n ring also lays the n-well under itself and its whole interior. The ring's only port is its tie label on met1.

| parameter | meaning |
|---|---|
| kind | p (p+ substrate ring) or n (n+ ring in an n-well) |
| width, height | inner size in um, at least 0.84 |
| rows | ring width, in contact rows of 0.34 um (contacts are drawn in one row) |

| cell | kind | inner size (um) | rows | area (um^2) |
|---|---|---|---|---|
| guardring_sm | p | 2 x 2 | 1 | 9.42 |
| guardring_ota | n | 18 x 8.5 | 1 | 185.7 |
| guardring_lg | p | 40 x 20 | 2 | 908.1 |

![guardring_ota](img/guardring_ota.png)

signoff's LVS refuses a cell whose schematic holds no device, and a bare ring has none, so LVS of the three rings stays open on the pending list with a reason starting "tool:". `make ringnets` (checks/ringnet.tcl) stands in: Magic extracts each ring and the check passes only when it finds one net on one port named tie and no device. All three rings pass it.

## diffpair

A common-centroid pair in one row. Fingers come in units of two that share a drain (S A D A S), and the units run ABBA BAAB along the row, so one A and one B finger sit beside the dummies at each end. With plain ABBA both row ends were A fingers sharing their source with an idle dummy, and the extracted contact resistance gave 363 uV of systematic offset on the smallest pair. Dummy gates are tied to the ring. The pfet pair can tie its n-well to the common source (well s), which is how the OTA uses it.

| parameter | meaning |
|---|---|
| device | nfet or pfet (nfet_01v8, pfet_01v8) |
| w, l | finger width and length in um (at least 0.42 and 0.15) |
| fingers | fingers per side, a multiple of 8 |
| dummies | dummy fingers at each row end, at least 1 |
| well | pfet only: b (own pin) or s (the common source) |
| rows | ring width in contact rows |

| pin | meaning |
|---|---|
| da, db | drains of sides A and B |
| ga, gb | gates |
| s | common source |
| b | ring tie (absent with well s, where the ring is on s) |

| cell | device | per side | dummies | well | area (um^2) |
|---|---|---|---|---|---|
| diffpair_sm | nfet | 8 x 0.5/0.15 | 1 | p ring on b | 61.7 |
| diffpair_ota | pfet | 16 x 5/0.5 | 1 | s | 312.9 |
| diffpair_lg | pfet | 16 x 5/1 | 2 | b, two ring rows | 545.6 |

![diffpair_ota](img/diffpair_ota.png)

The pair bench (benches/pair.sp) sweeps the differential gate voltage at the tail current of each size and reads the offset where both drain currents are equal, with the drains held by sources. Limit pair_offset is 100 uV.

| corner | diffpair_sm | diffpair_ota | diffpair_lg |
|---|---|---|---|
| tt | 15.6 | 7.32 | 2.35 |
| tt_cold | 15.7 | 7.25 | 2.35 |
| tt_hot | 15.6 | 7.42 | 2.36 |
| ss_cold | 16.0 | 7.25 | 2.35 |
| ss_hot | 15.8 | 7.42 | 2.36 |
| ff_cold | 15.6 | 7.24 | 2.34 |
| ff_hot | 15.5 | 7.42 | 2.35 |

Offsets are in uV. tests/pair_bench.test checks the bench against the schematic netlists, where the pairs carry no wiring and so no systematic offset: a 100 uV source in series with one gate reads 100 uV within 0.5 uV for each size, and the other two sizes stay below 0.5 uV.

`make centroids` (checks/centroid.py) reads each pair from its GDS. It takes every gate as poly over diffusion, gives it to side A or B through the drain net (da or db) that its diffusion reaches, and compares the area-weighted centroids of the two sides in x and y against a tolerance of 10 nm. It also counts the dummy gates from each row end to the first gate of a side, which must be at least the size table's dummies. On the built cells (`make centroids`, 2026-12-25) all three pairs read 0.0 nm in x and in y, with 1, 1 and 2 dummies at each end as asked. The order AABB BAAB, a planted fault (pair_not_centroid), reads 1020, 1720 and 2720 nm in x, one unit pitch, and diffpair_ota drawn without dummies (pair_dummies_removed) fails on both ends. LVS alone does not see the dummies of diffpair_ota, because every terminal of them is on s and netgen drops them as shorted devices.

The OTA sizing asks for 80/0.5 a side (the sizing description), so diffpair_ota has 16 fingers a side. With the first 8 fingers its offset was 29.4 uV at tt.

The pair_mc bench reads the signed offset of diffpair_ota over 30 mismatch samples at tt. It gives 3.97 mV at 3 sigma against the stretch limit of 2 mV, so that row is missed (5.96 mV with 8 fingers a side). Other pairs were tried on the schematic netlist with the same bench (`signoff sim CONFIG pair_mc --corner tt --samples 30 --schematic` on a private configuration holding the trial pair):

| pair per side | 3 sigma (mV) |
|---|---|
| 8 x 5/0.5 | 5.88 |
| 8 x 5/1 | 4.22 |
| 16 x 5/1 | 2.95 |
| 16 x 10/1 | 2.09 |
| 16 x 10/2 | 1.49 |

Only the last one meets 2 mV, and its gate capacitance, about 1.8 pF a side, is larger than C1 and C2 together, which would ruin the feedback factor of the stage. The stage stores the OTA offset on the summing nodes in phi1 instead (design review, R1), and the pair size is settled in the sizing work.

## mirror

The mirror is a low-voltage cascode current mirror. Every mirror finger sits in series with its own cascode finger, and two such stacks share a drain, so a unit reads S M J C D C J M S along the row (J is the joint between a mirror finger and its cascode). The units of the input side (A) and of the outputs run in a palindromic order, with dummy gates tied to the ring at both ends of every row. The guard ring is the only body tie: a p ring for nfet, an n ring with its n-well for pfet.

The generator draws a mirror in one of two modes. With joint off (mirror_sm, mirror_lg) the joints are uncontacted diffusion, there is one output, and the input is diode-connected inside the cell: the mirror gates sit on in and the cascode gates on bias, which must come from a bias branch at the same current density as the mirror. With joint on (mirror_ota, mirror_load) every joint is contacted and brought out as a pin of its side, so the folded cascode of the OTA can feed its folding node there. The mirror gates (mg) and the cascode gates (cg) are pins of their own, and one input side feeds several outputs. The units then follow a map of rows, first row on top. Each row is a palindrome, and each side has as many units in a row as in the row mirrored about the middle row, so every side has its centroid in the middle of the cell in x and in y. The rows share their tracks through m1 columns at both ends inside the ring, and a tap strip tied to the ring, with a contact every 4 um, runs between rows. Above each row the source track comes first, then each output between its own joint and a shield track on s, and the bias tracks (in, ja, mg, cg) last, beyond a shield. The end sources of the row tie the shields. With an output track beside a bias track, the OTA's common mode coupled into the load gates (49 fF from vop to vbpl) and its phi1 CM loop lost 11 deg at ss_cold (OTA description, Drawn from the primitives).

| parameter | meaning |
|---|---|
| device | nfet or pfet |
| w, l | finger width and mirror length in um |
| lc | cascode length in um, l when left out with joint off, and required with joint on |
| fingers | input fingers, even |
| ratio | with joint off, output fingers = ratio x fingers, a whole even number |
| cascode | on or off, where off drops the bias pin (joint on needs it on) |
| joint | on or off (off when left out) |
| outputs | with joint on, the fingers of each output, each even and at least 2, for example {16 16} |
| map | with joint on, rows of units, first row on top, each unit A or an output number. It may be left out for a single output, and the row is then made as with joint off. |
| dummies, rows | dummy gates at each row end (1), ring width in contact rows (1) |

The ports are in out bias s b with joint off (in out s b without the cascode), and in ja out1 j1 out2 j2 ... mg cg s b with joint on.

| pin | layer | mode | function |
|---|---|---|---|
| in | met2 | both | input cascode drain, where the reference current goes in, and with joint off also the mirror gates |
| out | met2 | joint off | output current |
| bias | met1 | joint off | cascode gates |
| ja | met2 | joint on | joints of the input side |
| out1, out2, ... | met2 | joint on | cascode drains of each output |
| j1, j2, ... | met2 | joint on | joints of each output, the folding nodes |
| mg, cg | met2 | joint on | mirror gates and cascode gates |
| s | met2 | both | sources |
| b | met1 | both | guard ring, the body |

| cell | devices | current | output range | area (um^2) |
|---|---|---|---|---|
| mirror_sm | nfet 2:4 x 4/1, cascodes 4/1, one row | 10 to 20 uA | 0.4 to 1.4 V | 208.5 |
| mirror_ota | nfet 2:16:16 x 5/2, cascodes 5/1, one row | 10 uA in, 80 uA an output | 0.4 to 1.4 V | 2352.4 |
| mirror_load | pfet 4:68:68 x 5/2, cascodes 5/2, five rows | 5 uA in, 85 uA an output | 0.4 to 1.4 V | 12787 |
| mirror_lg | pfet 4:28 x 10/2, cascodes 10/1, one row | 20 to 140 uA | 0.9 to 1.4 V | 1953.7 |

mirror_ota holds the fixed folding sinks of both OTA halves with their NMOS cascodes (134.3 x 17.5 um), and mirror_load the PMOS loads of both halves with their cascodes (150.4 x 85.0 um). Their outputs are the OTA's outputs, which span 0.4 to 1.4 V each. The OTA is to wire them as below, with 10 uA into ibias and 5 uA out of vbpl. The cascode gate levels come from the OTA's diodes Mgn (nfet 1.25/4, fed 5 uA by Mgnsrc) and Mgp (pfet 2/2, fed 5 uA by Mgpsink). The OTA places both cells, and its cell table instantiates them through their symbols (OTA description, Layout).

| pin | mirror_ota | mirror_load |
|---|---|---|
| in, mg | ibias | vbpl |
| ja | refm | prefm |
| out1, j1 | vop, foldp | vop, loadp |
| out2, j2 | von, foldn | von, loadn |
| cg | vbnc | vbpc |
| s, b | VSS | VDD |

In the OTA the pair feeds and the controlled sinks draw current at foldp and foldn, so the cascodes of mirror_ota carry 85 uA while its mirror fingers carry 80 uA. The bench leaves every joint open and judges the mirror alone.

The mirror bench holds the input at the reference current and sweeps each output over its range. mirror_ota and mirror_load are biased as the OTA biases them: mg is tied to in, and cg comes from a kit copy of Mgn or Mgp fed with 5 uA. Their two outputs are swept twice, against each other from 0.4 to 1.4 V and back, as a differential output moves them, and together, as a common-mode move does. mirror_sm and mirror_lg take their cascode bias from a diode-connected kit device at 1/16 of the input cascode's W/L, fed with the reference current. The bench prints the worst of |Iout/(ratio Iin) - 1| over the range and over the outputs of each size, in %. Limit mirror_error is 1 %.

The sweep is a transient ramp of 1 V a millisecond, not a DC sweep. On the extracted mirror_load a DC sweep fell back to gmin stepping at every point, about 25 s a point, so a corner would have taken over 40 minutes. Extraction lists half of the parallel fingers with drain and source swapped, and in the hsa compatibility mode that signoff sets ngspice then does not converge from the previous point. With the fingers in one orientation, or without hsa, the same sweep converged (trial runs of the mirror_load part of the deck at tt). A ramp ten times slower moved no figure by more than 0.0005 % at tt on the extracted netlists.

The figures below are from `signoff run signoff/primitives.toml` on 2026-12-25 on the sources of commit 44414ec, with the shield tracks (SIGNOFF OPEN, 346 s wall on four cores, every failing item on signoff/pending), read from the run logs under build/signoff/primitives/spec. Errors are in %. The run before the shields (commit 45b1e22) read the same figures within 0.002 %.

| corner | mirror_sm | mirror_ota | mirror_load | mirror_lg |
|---|---|---|---|---|
| tt | 0.204 | 0.304 | 0.147 | 0.094 |
| tt_cold | 0.230 | 0.347 | 0.170 | 0.025 |
| tt_hot | 0.188 | 0.314 | 0.128 | 0.312 |
| ss_cold | 0.221 | 0.344 | 0.169 | 0.025 |
| ss_hot | 0.266 | 0.328 | 0.127 | 0.321 |
| ff_cold | 0.241 | 0.352 | 0.172 | 0.024 |
| ff_hot | 0.198 | 0.304 | 0.130 | 0.303 |

Every size meets 1 % at every corner, and the worst is mirror_ota at ff_cold. For mirror_ota and mirror_load the worst output is out2 at every corner, 0.026 to 0.038 % above out1 for mirror_ota and 0.002 to 0.003 % for mirror_load, whether the outputs move apart or together. On the schematic netlists the same deck reads 0.089 to 0.133 % for mirror_ota and 0.042 to 0.081 % for mirror_load over the seven corners (ngspice 45 on the deck of commit 45b1e22 with the kit's corner models, 2026-12-25). The extracted figures are 0.20 to 0.25 % higher on mirror_ota and 0.05 to 0.13 % higher on mirror_load, which is what the wiring adds.

tests/mirror_bench.test checks the bench on the schematic netlists. With one of the 16 out1 fingers of mirror_ota removed it reads 6.31 % for an expected 6.25 %, one extra finger reads 6.34 %, and one of 68 removed from mirror_load reads 1.51 % for an expected 1.47 %. With one finger off one output and two off the other, the bench reads 12.56 % (mirror_ota) and 2.98 % (mirror_load) whichever output lost two.

The mirror_mc bench reads the signed error of out1 of mirror_ota with both outputs at 0.9 V, the OTA's output common mode, over 30 samples at tt (same run). out2 has as many fingers of the same size, so its spread is the same, and picking the worse output in each sample would fold the signed figure. The mean is -0.05 % and sigma 1.05 %, so 3 sigma about the mean spans -3.20 to +3.11 %, which misses the stretch limit of 2 %. The input is the OTA's sink reference, two fingers of 5/2 with 20 um^2 of gate, a quarter of the 2 x 10/4 input of the earlier mirror_ota, which spanned -1.26 to +1.29 %. Area alone accounts for a factor of two (about 2.6 %), and the rest was not separated. A larger input changes the OTA's reference device or its sink ratio, so the row stays on the pending list for the OTA design. mirror_load was not run under mismatch, because the row and its bench take one size.

`make centroids` reads each mirror from its GDS. It takes every gate as poly over diffusion and gives it to a side by the nets of the two diffusions beside it. A gate between s and a joint (ja, j1, j2, ...) is a mirror gate of that side, a gate between a joint and a drain (in, out1, out2, ...) is a cascode gate, and a gate with s on both sides is a dummy. An uncontacted joint of a joint-off mirror has no net of its own, so its cascode gate takes the side of its drain (in or out), and the mirror gate across the joint follows it. The check compares the area-weighted centroid of each side's mirror gates and of its cascode gates with those of side A, in x and y against 10 nm, and counts at least the asked dummy gates at both ends of every row (1 where the size table gives none). On the built cells (`make centroids`, 2026-12-25, sources of commit 4d1c058, with the shield tracks) all four mirrors read 0.0 nm in both axes, with one dummy at each end of each row, five rows for mirror_load. tests/centroid.test holds small mirror layouts around the limits: an output 11 nm off fails and 9 nm passes in each axis, the input unit swapped with its neighbour of output 2 fails on either side of the middle (2940 and 4410 nm for sides 1 and 2, one and one and a half unit pitches), and a row without a dummy at one end fails.

The planted fault mirror_joint_open draws the first j1 joint of the top row with its contact and li but without its strap to the j1 track. lvs fails on mirror_ota and on mirror_load (same run), where the cut-off finger pair appears as two more devices (parallel ones counted as one) and one more net than the schematic holds.

![mirror_ota](img/mirror_ota.png)

![mirror_load](img/mirror_load.png)

## caparray

The MiM array places unit cap_mim_m3_1 capacitors in a map inside a ring of dummy units, whose plates are all tied to pin dummy. Each bottom plate (met3) drops through via2 to its own met2 track, which runs down to that capacitor's bottom collector. Each top plate (capm, contacted to met4) takes a met4 stub to its own met4 track, which runs up to the top collector, so top and bottom wiring never cross. The right half of the core is drawn as the mirror image of the left half with the capacitors swapped, so the map must pair every capacitor with a different partner across the middle. Inside the ring C1 and C2 then see the same wiring. Capacitors of equal unit count must also share one centroid. A map may instead hold capacitors of unequal unit count, which then need only the mirror, and dividers (see Dividers below).

| parameter | meaning |
|---|---|
| w, l | unit capm size in um, at least 2 um |
| rows, columns | core size, with an even column count |
| map | rows of lower-case capacitor names, top row first, mirror-symmetric, and with one common centroid where all unit counts are equal |
| dividers | optional: divider names, each with {upper NAME lower NAME}; the upper capacitor is one unit, and the units of each divider face the upper and lower of one other divider across the middle |
| collectors | below (when left out) or above: with above, the bottom-plate collectors stack over the top-plate ones, so that a cell placed below its wiring reaches every pin from above |

The ports are D_in, D_mid and D_gnd of each divider in the order given, then NAME_top and NAME_bot for every other capacitor in name order, then dummy.

| cell | units | capacitors | C each, tt (fF) | area (um^2) |
|---|---|---|---|---|
| caparray_sm | 4 x 4 um, 2 x 2 core | c1, c2 | 72.1 | 793.8 |
| caparray_stage | 8 x 8 um, 4 x 4 core | c1p, c2p, c1n, c2n | 554.6 | 5428.4 |
| caparray_lg | 12 x 12 um, 4 x 6 core | c1, c2 | 3696 | 12309 |

The caps bench ramps each bottom plate in turn with the top plates held by sources and compares the charge, so it prints C1/C2 - 1 for each size (both sides of the stage array). Limit cap_ratio is 0.1 %. Every size reads 0 at all seven corners, because the extracted wiring of C1 and C2 is the same to the simulator's precision. tests/caps_bench.test shows that the bench does see a real difference: a C2p unit drawn 35 nm wider reads 0.1072 %, equal to the hand value within 2e-4 %. The same suite compares each capacitance with the kit's formula, 2 fF/um^2 x (w + 0.15)(l + 0.15) per unit, which the schematic netlists meet to all printed digits. The extracted values are about 4.4 % higher, mostly because Magic counts the met4 over met3 overlap of each unit.

The caps_mc bench reads the stage array's C1p/C2p - 1 over 30 samples at tt: 3 sigma about the mean spans -0.110 to +0.106 %, which misses the stretch limit of 0.1 %. The kit's MiM mismatch alone predicts 0.12 % for four 8 x 8 um units. Larger units were tried on the schematic netlist with the same bench (`signoff sim CONFIG caps_mc --corner tt --samples 30 --schematic` on a private configuration holding the trial array):

| unit | C each (fF) | 3 sigma (%) |
|---|---|---|
| 8 x 8 um | 531 | 0.148 |
| 10 x 10 um | 824 | 0.119 |
| 12 x 12 um | 1181 | 0.099 |

Only 12 x 12 um units meet 0.1 %, and they more than double C1 and C2. C1 + C2 is the sampling load that the previous stage drives, which the plan holds at about 1 pF, so the row is out of reach at the planned capacitor size and stays on the pending list. Note that ngspice drops MiM mismatch after alter or alterparam with reset, so neither mismatch bench uses them.

The same `make centroids` reads each array from its GDS. It gives every capm unit to the capacitor whose NAME_top pin its top plate reaches, compares the area-weighted centroids of every pair of capacitors in x and y against 10 nm, and checks that the units fill a grid whose outer ring is all on pin dummy. On the built cells (`make centroids`, 2026-12-25) every array reads 0.0 nm in both axes, with complete rings of 12, 20 and 24 dummy units. The planted fault caps_not_centroid draws two neighbouring units of caparray_stage in each other's place while the map and its check stay unchanged, and c1n and c1p then read 7200 nm apart in x, half a column pitch.

The planted fault mim_spacing_cut brings two units of caparray_stage to 0.5 um apart (not to zero, because touching MiM shapes merge legally), and drc fails on capm.2a.

![caparray_stage](img/caparray_stage.png)

### Dividers

A divider is one upper unit over N lower units with all their top plates (capm and met4, the kit's c0) on one node, mid. The upper unit's bottom plate (met3, c1) is the input, in, and the bottom plates of the lower units are gnd. With gnd at 0 and nothing else on mid, mid follows in by 1/(1 + N). The CMFB of the OTA uses two banks of such dividers, one divider a side (the OTA description, CMFB), and caparray_bank_a and caparray_bank_b hold them, with p on the left and n as its mirror image. The OTA places both cells (OTA description, Layout). Both sizes take collectors above, so their bottom-plate tracks (met2) run up the column gaps beside the top-plate tracks (met4) to collectors stacked over the mid collectors.

    caparray_bank_b {caparray {w 8 l 8 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}} collectors above}}

The maps of both sizes, top row first:

    caparray_bank_a      caparray_bank_b
    pl pl nl nl          pl nl
    pl pl nl nl          pu nu
    pl pl nl nl          pl nl
    pl pu nu nl
    pl pl nl nl
    pl pl nl nl
    pl pl nl nl
    pl pl nl nl

| pin | layer | function |
|---|---|---|
| p_in | met3 | input of divider p, the bottom plate of pu |
| p_mid | met3 | the top plates of pu and every pl unit |
| p_gnd | met3 | the bottom plates of the pl units |
| n_in, n_mid, n_gnd | met3 | the same for divider n |
| dummy | met3 | the dummy ring |

| cell | unit | core | each divider | width x height (um) | area (um^2) | dummy units |
|---|---|---|---|---|---|---|
| caparray_bank_a | 4 x 4 um | 8 x 4 | 1 over 15 | 84.0 x 59.6 | 5006.4 | 28 |
| caparray_bank_b | 8 x 8 um | 3 x 2 | 1 over 2 | 49.3 x 51.6 | 2543.9 | 14 |

The OTA places them in two rows, bank b between the halves of Cvr. The dummy ring is expensive on arrays this small. It adds a unit width at each side and a row pitch at top and bottom, plus 1 um of ring metal all round, while the gaps beside it stay because the outer columns route their top tracks there. Without it the same core and wiring would take about 74.0 x 46.4 um for bank a and 31.3 x 30.4 um for bank b, so the ring costs about 31 % of bank a's area and 63 % of bank b's. These two figures are worked out from the generator's pitches, not drawn.

![caparray_bank_a](img/caparray_bank_a.png)

Two rules of the wiring only come into play with dividers. A unit under a unit on the same top net joins it with a met4 bridge across the row gap and takes no track of its own, so each core column of a divider has a single top track, from its top unit. Partner nets drawn wholly on opposite halves (p_mid and n_mid, p_in and n_in, p_gnd and n_gnd) share one collector slot, and each of their collectors spans only its own tracks, so p and n are wired as exact mirror images. Neither applies to caparray_sm, caparray_stage or caparray_lg, whose GDS and netlists were built before and after the change and compare equal (GDS with the timestamps zeroed, and by KLayout's layout diff).

The map of bank a keeps p on the left half and n on the right. With p and n lower units interleaved along each column, which put pu on the x centroid of its lower units, the top tracks of p and n ran side by side up every column gap, p_mid and n_mid were coupled by 55.7 fF, and a divider driven with the other side at 0 read 11.9 % low. The attempts below were read with `signoff sim signoff/primitives.toml divider --corner CORNER` on 2026-12-25, except the last row, which comes from the sign-off run below. Each error is the worse of p and n.

| bank a map and wiring | error at tt | error at ff_cold | tree |
|---|---|---|---|
| p and n interleaved, a top track for every unit | -11.9 % | not run | commit a9363dd |
| p left and n right, a top track for every unit | -5.4 % | -6.3 % | working tree, not committed |
| the same, the units of a column joined, one collector slot a net across the whole width | -3.4 % | -3.9 % | working tree, not committed |
| the same, partner collectors sharing a slot over their own tracks | -2.04 % | -2.38 % | commit 7dacb78 |

The price is the offset of pu from the centroid of its lower units, 8.32 um in x and 2.99 um in y in bank a. That is the least the positions of p allow, because every row holds two p units and every column one divider. A linear gradient of 1 % a millimetre in the MiM capacitance would move the fraction by less than 0.01 %, which is small against the 5 % of divider_ratio. Bank b has pu on the centroid of its two pl units.

The divider bench (benches/divider.sp) drives each divider alone with 1 V AC at 1 MHz on its in. Its gnd, the other divider's in and gnd, and the dummy ring sit at 0, and both mids are open (signoff's rshunt of 1e12 ohm gives them their DC level). It prints each fraction v(mid)/v(in), its signed error 100 (fraction (1 + N) - 1), and as error_pct the largest magnitude of the four. Limit divider_ratio is 5 %. The table is from the run named under mirror (commit 44414ec, collectors above), with fraction and signed error. With the collectors below the arrays (run on commit 7dacb78, 365 s wall on three cores) bank a read 0.20 to 0.30 % less low and bank b within 0.01 %, because the bottom-plate tracks now run up beside the mid tracks.

| corner | bank a p | bank a n | bank b p | bank b n | error_pct |
|---|---|---|---|---|---|
| tt | 0.061060, -2.30 % | 0.061060, -2.30 % | 0.329171, -1.25 % | 0.329171, -1.25 % | 2.30 |
| tt_cold | 0.061060, -2.30 % | 0.061060, -2.30 % | 0.329171, -1.25 % | 0.329171, -1.25 % | 2.30 |
| tt_hot | 0.061060, -2.30 % | 0.061060, -2.30 % | 0.329171, -1.25 % | 0.329171, -1.25 % | 2.30 |
| ss_cold | 0.061253, -1.99 % | 0.061253, -1.99 % | 0.329661, -1.10 % | 0.329661, -1.10 % | 1.99 |
| ss_hot | 0.061253, -1.99 % | 0.061253, -1.99 % | 0.329661, -1.10 % | 0.329661, -1.10 % | 1.99 |
| ff_cold | 0.060825, -2.68 % | 0.060825, -2.68 % | 0.328584, -1.42 % | 0.328584, -1.42 % | 2.68 |
| ff_hot | 0.060825, -2.68 % | 0.060825, -2.68 % | 0.328584, -1.42 % | 0.328584, -1.42 % | 2.68 |

divider_ratio is met at every corner, worst at ff_cold and ff_hot, where the MiM capacitance is lowest against the same wiring. The kit's MiM model has no temperature term, so the three tt corners read alike. The same run passes drc, lvs and pex on both cells and ends SIGNOFF OPEN as before, with only the LVS of the three guard rings failing, all on the pending list, and the other rows at their earlier figures. The fractions are low because mid carries wiring of its own, about 13.6 fF on bank a (7.3 fF to the substrate, 4.4 fF to the dummy ring and 1.9 fF to gnd beyond the units' own overlap) and 5.2 fF on bank b. The met4 over met3 that Magic counts in each unit (about 1.65 fF a unit on bank a, 5.86 fF on bank b) reaches the unit's own bottom plate, so it grows with the units and leaves the ratio alone. As a hand check at tt, the kit's 2 fF/um^2 x (w + 0.15)(l + 0.15) gives 34.445 fF a 4 x 4 um unit, and the extracted netlist of the run puts 39.96 fF of wiring on p_mid of bank a, of which 1.65 fF goes to p_in, so (34.445 + 1.65) / (16 x 34.445 + 39.96) = 0.06107 against the bench's 0.061060, and for bank b (132.85 + 5.86) / (3 x 132.85 + 22.85) = 0.32916 against 0.32917. tests/divider_bench.test runs the bench on the schematic netlists, where every divider reads 1/(1 + N) within 1e-6, and on copies with lower units taken out or added: eight units out of bank a p read 100 %, one out of bank b n 50 %, one out of bank a p 6.67 %, and one extra on bank a n -5.88 %, each as the hand value, with error_pct the largest magnitude whichever divider holds it.

`make centroids` reads the divider arrays too. For an array of unequal unit counts it takes the map and the dividers from the size table, gives each unit on a divider's mid pin to the upper or the lower capacitor by the net of its met3 bottom plate, and asks that the centroids of mirror partners be mirror images about the middle of the unit grid in x and equal in y, within 10 nm. For each divider it prints the offset of the upper unit from the centroid of its lower units, and fails the divider if that offset is more than 10 nm above the least that any of the divider's units would have as the upper one. On the built cells (`make centroids` at commit 001f510, 2026-12-25) both banks read their partners 0.0 nm off. Bank a reads pu 8320.0 nm in x and 2986.7 nm in y from the pl centroid, 8839.8 nm apart, which is the least its units allow, and bank b reads 0.0 nm. tests/centroid.test tries the check on made-up divider arrays. A clean one passes, and one with nu drawn in the place of an nl unit fails. Partners 11 nm off their mirror images in x or in y fail, and 9 nm pass. The worst pair is found whichever pair is off most. Uppers 10.7 nm beyond the least their units allow fail, with the best placed unit above or below them, and 9.3 nm pass. A divider drawn with two upper units, a unit whose bottom plate is on neither in nor gnd, and a table divider without its mid pin fail too. An array of unequal counts without a map in the size table, and a table with a garbled divider, cannot be checked and exit 2. tests/caparray.test covers the generator's side: an upper of two units, an empty or garbled dividers parameter, a divider without its lower capacitor, a missing mirror divider, unknown names and names used twice all stop with a message, and the bank sizes have the pin order above.

## tgate

The transmission gate is an nfet row in a p+ ring (VSS) below a pfet row in an n+ ring with its n-well (VDD). The rings are the only body ties. Fingers alternate a and b diffusions, and one shorted dummy sits at each row end. The a and b tracks run on met2, leave the rings on opposite sides and join the two rows outside them.

| parameter | meaning |
|---|---|
| wn, wp | width of one nfet and one pfet finger in um, at least 0.42 |
| l | length of both in um, at least 0.15 |
| nfingers, pfingers | fingers of each device |
| dummies | dummies at each row end, 1 when left out |

| pin | layer | function |
|---|---|---|
| a, b | met2 | switch terminals |
| en, enb | met1 | nfet and pfet gates |
| VDD, VSS | met1 | n+ ring and p+ ring |

| cell | nfet | pfet | use | area (um^2) |
|---|---|---|---|---|
| tgate_sm | 1 x 4/0.15 | 1 x 8/0.15 | smallest, the gate of design review R6 | 136.7 |
| tgate_dac | 4 x 4/0.15 | 4 x 8/0.15 | DAC switch (refn, vcm, refp) | 167.8 |
| tgate_lg | 32 x 5/0.15 | 32 x 10/0.15 | switch in the loop | 526.2 |

The tgate bench holds the switch ends 0.5 mV either side of a swept level and prints the resistance from 0.2 to 1.6 V in 0.05 V steps as a table in each corner's run log, and the worst over 0.4 to 1.4 V on a 10 mV grid. There is no locked row for the gate, so the project adds stretch rows against the switch limits of the stage: 1.2 kohm for tgate_lg over 0.4 to 1.4 V, 2.5 kohm for tgate_dac at its three reference levels, and 2.5 kohm for tgate_sm over 0.4 to 1.4 V.

Near 1.0 V both devices are barely on, and at ss -40 C the resistance peaks there. Resistance at 1.0 V in ohm:

| corner | tgate_sm | tgate_dac | tgate_lg |
|---|---|---|---|
| tt | 2873 | 729 | 78.3 |
| tt_cold | 13538 | 3393 | 334 |
| tt_hot | 1268 | 328 | 38.1 |
| ss_cold | 35882 | 8980 | 915 |
| ss_hot | 1817 | 466 | 52.0 |
| ff_cold | 4876 | 1227 | 130 |
| ff_hot | 924 | 241 | 30.4 |

At ss_cold tgate_sm reads 6350, 35882 and 7848 ohm at 0.9, 1.0 and 1.1 V, close to the 6.4, 35.8 and 7.7 kohm of design review R6.

| row | worst | where | status |
|---|---|---|---|
| tgate_lg, 1.2 kohm over 0.4 to 1.4 V | 915 ohm | ss_cold, 1.00 V | met at every corner |
| tgate_dac, 2.5 kohm at refn, vcm and refp | 1601 ohm | ss_cold, vcm | met at every corner |
| tgate_sm, 2.5 kohm over 0.4 to 1.4 V | 35882 ohm | ss_cold, 1.00 V | missed at tt, tt_cold, ss_cold and ff_cold |

tgate_dac over the whole 0.4 to 1.4 V range would miss 2.5 kohm at tt_cold and ss_cold, so it must only pass reference levels. tgate_sm is no stage switch. tests/tgate_bench.test compares the table with a separate operating point that forces a known current through the schematic gate (within 1 %, for example 8950 against 8963 ohm for tgate_dac at ss -40 C and 1.0 V) and with the two devices simulated alone and put in parallel.

![tgate_dac](img/tgate_dac.png)
