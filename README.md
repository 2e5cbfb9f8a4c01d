# khatile

khatile is a library of SKY130 analog layout primitives drawn in Magic Tcl, and, built from them, the x2 residue stage (MDAC) of a 1.5-bit pipelined ADC with its sub-ADC comparators. The same converter front end is placed on several chips, so every cell is held to a written specification over seven corners, is clean in DRC and LVS, and is measured again on its extracted netlist.

The primitives are built, each at three sizes (the mirror also at the sinks and the loads of the OTA, and the MiM array at its two divider banks): the guard ring (p+ substrate ring and n+ n-well ring), the common-centroid differential pair, the cascode current mirror, the MiM unit capacitor array and the transmission gate. The OTA has a sizing from sizing/sizing.tcl, an xschem schematic, and a layout drawn from the primitives by layout/ota.tcl, clean in DRC and LVS and measured by its benches on the extracted netlist at every corner (the OTA description). The MDAC has a schematic typed out of its cell table, schematic/mdac.tcl, with bootstrapped input and feedback switches, offset storage, the summing-node one-shot and the code gating, and its x2, step and residue benches meet the binding rows on it at every corner, as does its power-up bench, which runs it from a supply at 0 V (the MDAC description). Its layout and the comparator are not drawn yet. signoff/pending lists every row, cell and fault still open, with its reason.

## On a fresh machine

    make          # every layout, netlist and both sign-off runs
    make check    # the tests, the schematic check, the own layout and twin checks, the OTA sizing and both sign-off runs

Everything built lands in build/. `make` needs PDK_ROOT set to the folder that holds sky130A. `make crossing` runs the OTA at the crossing corners, a study outside CI (signoff/crossing.toml, the crossing-corner note). `make rc-elements` counts where the elements of the OTA's extraction with wire resistance come from (the design description, Elements of the extraction with wire resistance).

## Sign-off

`signoff` is the project's sign-off. It runs DRC, LVS, extraction and the benches of signoff/primitives.toml and signoff/mdac.toml against the locked limits, which are byte-equal copies of the specification (`signoff lock` compares them). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which is not a sign-off.

## Tools

| tool | used for | on this machine |
|---|---|---|
| Magic 8.3 | layout generators, DRC during the build, ring extraction | 8.3.629 |
| netgen | LVS inside `signoff` | 1.5.321 |
| xschem 3.4 | schematics and testbenches | 3.4.7 |
| ngspice 45 | benches and studies | 45 |
| KLayout (Python module) | the own guard-ring and centroid checks, via $PYTHON_EXE | 0.30.8 |
| tclsh with tcllib | netlist script, tests (tcltest) | Tcl 8.6.16, tcllib 2.0 |
| signoff | the project's sign-off | 1.6c |
| make, patch | build, planted faults | GNU Make 4.4.1 |

Every package named here is served on this machine, so no nearest substitute is used.

## Layout

| path | contents |
|---|---|
| layout/primitives/ | one Magic Tcl proc a primitive, sizes.tcl holds the size table |
| layout/ota.tcl | the OTA layout, drawn from the cell table of schematic/ota.tcl with the primitives as subcells |
| layout/build.tcl | draws one cell (CELL=name) into build/gds and build/mag |
| netlist/ | primitives.tcl and the netlists it typed out |
| schematic/ | the cell tables of the OTA and the MDAC (ota.tcl, mdac.tcl), draw.tcl that types xschem schematics and symbols out of them, and the files it wrote |
| benches/ | ngspice benches run by signoff |
| sizing/ | OTA sizing script (`make sizing`) and the sizes it writes |
| checks/ | own checks: guard rings, bare-ring connectivity, common centroid and dummies, and the twins of the OTA's cell table; the element count of an extraction with wire resistance |
| signoff/ | sign-off configurations, locked limits copies, pending |
| tests/ | tcltest suites, cases/, fixtures/, faults/ |
| doc/ | design description, review table, studies |
