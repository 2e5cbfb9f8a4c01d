# khatile: layouts, netlists, own checks and sign-off. Everything built lands in build/.

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= $(or $(PYTHON_EXE),python3)

# every cell of the size table
PRIMITIVES := $(shell echo 'namespace eval prim {}; source layout/primitives/sizes.tcl; puts [dict keys $$prim::sizes]' | tclsh)
ifeq ($(strip $(PRIMITIVES)),)
$(error no cell read from layout/primitives/sizes.tcl)
endif
RINGS := $(filter guardring_%,$(PRIMITIVES))
CENTROIDS := $(filter diffpair_% mirror_% caparray_%,$(PRIMITIVES))
GDS := $(PRIMITIVES:%=build/gds/%.gds)
NETLISTS := $(PRIMITIVES:%=build/netlist/%.spice)
BLOCKS := ota
BLOCK_GDS := $(BLOCKS:%=build/gds/%.gds)
LAYOUT_SOURCES := layout/build.tcl $(wildcard layout/primitives/*.tcl)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATIC_NETLISTS := build/netlist/ota.spice build/netlist/mdac.spice

XSCHEM_FILES := ota.sch ota.sym diffpair_ota.sym tgate_sm.sym mirror_ota.sym mirror_load.sym caparray_bank_b.sym caparray_bank_a.sym mdac.sch mdac.sym caparray_stage.sym tgate_dac.sym tgate_lg.sym

.PHONY: all gds netlists schematics ota-views mdac-views rings ringnets centroids twins crossing rc-elements sizing test check signoff signoff-primitives signoff-mdac clean
.DELETE_ON_ERROR:

all: gds netlists centroids signoff

gds: $(GDS) $(BLOCK_GDS)

define draw_cell
	@mkdir -p build/logs build/gds build/mag
	CELL=$* $(MAGIC) layout/build.tcl > build/logs/$*.magic.log 2>&1 || { cat build/logs/$*.magic.log; exit 1; }
	@grep '^build:' build/logs/$*.magic.log
endef

$(GDS): build/gds/%.gds: $(LAYOUT_SOURCES)
	$(draw_cell)

# blocks drawn from the primitives, with the cell table of their schematic
$(BLOCK_GDS): build/gds/%.gds: layout/%.tcl schematic/%.tcl schematic/table.tcl $(LAYOUT_SOURCES) $(GDS)
	$(draw_cell)

netlists: $(NETLISTS) $(SCHEMATIC_NETLISTS)

$(NETLISTS) &: $(wildcard netlist/*.tcl) layout/primitives/sizes.tcl
	tclsh netlist/primitives.tcl build/netlist

# the committed schematics must be what schematic/draw.tcl types out of the cell tables
schematics:
	@mkdir -p build/schematic
	tclsh schematic/draw.tcl build/schematic
	for file in $(XSCHEM_FILES); do cmp build/schematic/$$file schematic/$$file || exit 1; done

# headless xschem, subcircuit with its pins; symbols of the primitives come from schematic/
# xschem 3.4 exits with 10 after a good netlist, so the netlist itself is checked instead
# a schematic netlists its subcircuits (mdac places ota), so every drawing counts
build/netlist/%.spice: schematic/%.sch $(wildcard schematic/*.sym) $(wildcard schematic/*.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	-XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/schematic xschem -n -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $< > build/netlist/$*.xschem.log 2>&1
	@! grep -i 'error' build/netlist/$*.xschem.log || { echo "xschem reported an error for $<"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.xschem.log; echo "no .subckt $* in $@"; exit 1; }

# two xschem runs at once in build/netlist clash (seen with make -j), so mdac waits for ota
build/netlist/mdac.spice: | build/netlist/ota.spice

# pictures for the OTA description: the schematic, the layout, and the Bode plot of the last sign-off run at tt
ota-views: schematic/ota.sch build/gds/ota.gds
	@mkdir -p doc/img $(HOME)/.xschem
	-XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/schematic xschem -n -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' --svg --plotfile $(CURDIR)/doc/img/ota_schematic.svg $< > build/ota_views.log 2>&1
	test -s doc/img/ota_schematic.svg
	$(PYTHON) doc/render.py build/gds/ota.gds doc/img/ota_layout.png
	cp build/signoff/mdac/spec/ota_ac/tt/bode.svg doc/img/ota_bode.svg

# pictures for the MDAC description: the schematic, and the phases, an x2 cycle, the residue
# sequence and the power-up of the last sign-off run at tt
mdac-views: schematic/mdac.sch
	@mkdir -p doc/img $(HOME)/.xschem
	-XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/schematic xschem -n -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' --svg --plotfile $(CURDIR)/doc/img/mdac_schematic.svg $< > build/mdac_views.log 2>&1
	test -s doc/img/mdac_schematic.svg
	cp build/signoff/mdac/spec/x2/tt/timing.svg doc/img/mdac_timing.svg
	cp build/signoff/mdac/spec/x2/tt/x2_cycle.svg doc/img/mdac_x2_cycle.svg
	cp build/signoff/mdac/spec/residue/tt/residue.svg doc/img/mdac_residue.svg
	cp build/signoff/mdac/spec/powerup/tt/powerup_fast.svg doc/img/mdac_powerup.svg

# own guard-ring check on every primitive
# MiM arrays hold no transistor and no ring, so the check has nothing to judge there
rings: $(GDS)
	$(PYTHON) checks/guardring.py $(filter-out build/gds/caparray_%,$(GDS))

# stands in for LVS on the bare rings, which signoff's lvs refuses
ringnets: $(RINGS:%=build/gds/%.gds)
	RING_GDS="$^" $(MAGIC) checks/ringnet.tcl

# common centroid and dummies of every pair, mirror and MiM array, from the drawn shapes
centroids: $(CENTROIDS:%=build/gds/%.gds)
	$(PYTHON) checks/centroid.py $^

# every twin pair of the differential path alike in device, W, L and fingers
twins:
	tclsh checks/twins.tcl schematic/ota.tcl

# study outside CI: ota at the crossing corners (doc/crossing.md)
crossing: $(BLOCK_GDS) $(SCHEMATIC_NETLISTS)
	@start=$$(date +%s); signoff run signoff/crossing.toml; status=$$?; \
	echo "signoff crossing: $$(( $$(date +%s) - start )) s wall"; exit $$status

# where the elements of the OTA's extraction with wire resistance come from: signoff extracts
# it from a copy of the configuration with ota on rc, and the script counts by net and layer
rc-elements: build/gds/ota.gds build/netlist/ota.spice
	@mkdir -p build/rc
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' signoff/mdac.toml > build/rc/ota_rc.toml
	! grep -q '^parasitics = "c"$$' build/rc/ota_rc.toml
	signoff extract build/rc/ota_rc.toml ota
	$(PYTHON) checks/rc_elements.py build/extracted/ota.spice build/signoff/ota_rc.extract.ota/cells/ota/rc

# OTA sizing; the committed size file must be what the script writes
sizing:
	@mkdir -p build/sizing
	tclsh sizing/sizing.tcl -out build/sizing/ota_sizes.tcl > build/sizing/report.txt 2>&1; \
	status=$$?; cat build/sizing/report.txt; exit $$status
	cmp build/sizing/ota_sizes.tcl sizing/ota_sizes.tcl

test: netlists gds
	tclsh tests/all.tcl

check: test schematics rings ringnets centroids twins sizing signoff

signoff: signoff-primitives signoff-mdac

# each run prints its own wall time for the records
signoff-primitives: $(GDS)
	@start=$$(date +%s); signoff run signoff/primitives.toml; status=$$?; \
	echo "signoff primitives: $$(( $$(date +%s) - start )) s wall"; exit $$status

signoff-mdac: $(BLOCK_GDS) $(SCHEMATIC_NETLISTS)
	@start=$$(date +%s); signoff run signoff/mdac.toml; status=$$?; \
	echo "signoff mdac: $$(( $$(date +%s) - start )) s wall"; exit $$status

clean:
	rm -rf build
