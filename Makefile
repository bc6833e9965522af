# ninramp: build every layout and netlist from source, then sign off

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
BUILD := build
# simulations at a time in make test, one a core of the two-core CI machine
JOBS ?= 2

# every layout/primitives/nr_GEN.tcl is a generator whose cells are the names
# at the start of the lines of its nr_GEN.params
GENERATORS := $(patsubst layout/primitives/nr_%.tcl,%,$(wildcard layout/primitives/nr_*.tcl))
cells_of = $(shell sed -n 's/^\(nr_[a-z0-9_]*\)[[:space:]].*/\1/p' layout/primitives/nr_$(1).params)
$(foreach gen,$(GENERATORS),$(eval CELLS_$(gen) := $(call cells_of,$(gen))))
PRIMITIVES := $(foreach gen,$(GENERATORS),$(CELLS_$(gen)))

LIBRARY := $(wildcard layout/lib/*.tcl) layout/build.tcl
LAYOUTS := $(PRIMITIVES:%=$(BUILD)/layout/%.gds)

MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

CELL_DESCRIPTIONS := $(wildcard xschem/cells/*.tcl)
DESCRIBED_CELLS := $(basename $(notdir $(CELL_DESCRIPTIONS)))
BENCH_CELLS := $(filter tb_%,$(DESCRIBED_CELLS))
SCHEMATIC_CELLS := $(filter-out tb_%,$(DESCRIBED_CELLS))
NETLISTS := $(SCHEMATIC_CELLS:%=$(BUILD)/xschem/%.spice) $(BENCH_CELLS:%=$(BUILD)/bench/%.spice)
XSCHEM_FILES := $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc

# xschem needs a writable HOME, which CI does not have, with its .xschem
# folder made up front so that parallel runs do not race to make it
XSCHEM_HOME := $(abspath $(BUILD)/xschem/home)
XSCHEM = HOME=$(XSCHEM_HOME) xschem -n -s -q --rcfile xschem/xschemrc

SIZING_SOURCES := $(wildcard sizing/*.tcl) sizing/stage_op.sp signoff/clock.limits.toml \
	layout/primitives/nr_pair.params layout/primitives/nr_mirror.params layout/lib/nr.tcl \
	layout/primitives/nr_caparray.tcl

.PHONY: all layout merged merge-compare check-rings check-latchup check-wide-metal sizing sizing-doc sizing-doc-check schematics schematics-check netlists signoff plots clock-compare long check test setup clean
.DELETE_ON_ERROR:

all: layout sizing netlists signoff

layout: $(LAYOUTS)

# one Magic run writes the layout, the LEF and the netlist of a cell; a
# generator that needs a layer Magic does not write adds it in nr_GEN.fix.py
define generator_rules
$$(CELLS_$(1):%=$$(BUILD)/layout/%.gds): $$(BUILD)/layout/%.gds: layout/primitives/nr_$(1).tcl layout/primitives/nr_$(1).params $$(wildcard layout/primitives/nr_$(1).fix.py) $$(LIBRARY)
	NR_GENERATOR=$(1) NR_CELL=$$* NR_OUT=$$(BUILD) $$(MAGIC) layout/build.tcl </dev/null >$$(BUILD)/$$*.magic.log 2>&1 \
		|| { tail -n 5 $$(BUILD)/$$*.magic.log; rm -f $$@; exit 1; }
	$$(if $$(wildcard layout/primitives/nr_$(1).fix.py),$$(PYTHON_EXE) layout/primitives/nr_$(1).fix.py $$@ || { rm -f $$@; exit 1; })
endef
$(foreach gen,$(GENERATORS),$(eval $(call generator_rules,$(gen))))

$(LAYOUTS): | $(BUILD)

# our merged extraction of the cells whose sign-off names it in its extracted
# key: Magic's capacitance-only netlist with parallel fingers as one device.
# With the key set, signoff extract hands back our own netlist, so the key's
# variable is emptied and the header is checked.
MERGED_CELLS := nr_caparray_stage
MERGED := $(MERGED_CELLS:%=$(BUILD)/merged/%.spice)
merged: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds tools/merge_extracted.tcl
	@mkdir -p $(@D)
	signoff extract signoff/primitives.toml $* -D stage_netlist=
	@head -n 1 $(BUILD)/extracted/$*.spice | grep -q 'extracted by Magic' \
		|| { echo "$(BUILD)/extracted/$*.spice is not Magic's own extraction"; exit 1; }
	tclsh tools/merge_extracted.tcl $(BUILD)/extracted/$*.spice $@

# the capacitance bench at tt on the merged and on Magic's own extraction
# must give the same stage capacitances within 0.1%
MERGE_RUN := $(BUILD)/signoff/primitives.sim.cap/spec/cap/tt/run.log
merge-compare: layout merged
	signoff sim signoff/primitives.toml cap --corner tt
	cp $(MERGE_RUN) $(BUILD)/merged/cap_merged.txt
	signoff sim signoff/primitives.toml cap --corner tt -D stage_netlist=
	cp $(MERGE_RUN) $(BUILD)/merged/cap_unmerged.txt
	tclsh tools/compare_merge.tcl $(BUILD)/merged/cap_merged.txt $(BUILD)/merged/cap_unmerged.txt

# each declared guard ring is one closed loop of tap diffusion and reaches its
# supply's label through contacts and metal; every primitive declares its
# rings in build/rings
check-rings: layout
	@set --; for cell in $(PRIMITIVES); do \
		[ -f $(BUILD)/rings/$$cell.rings ] || { echo "check-rings: $$cell has no $(BUILD)/rings/$$cell.rings"; exit 1; }; \
		set -- "$$@" $(BUILD)/layout/$$cell.gds $(BUILD)/rings/$$cell.rings; \
	done; \
	$(PYTHON_EXE) checks/rings.py "$$@"

# our own LU.b and wide-metal measurements of every primitive: every place
# goes to the report in build/checks, the summary and any miss to the log
define rule_check
	@mkdir -p $(BUILD)/checks
	@status=0; $(PYTHON_EXE) checks/$(1).py $(LAYOUTS) >$(BUILD)/checks/$(1).txt 2>&1 || status=$$?; \
	grep -v ': pass$$' $(BUILD)/checks/$(1).txt; \
	echo "every place: $(BUILD)/checks/$(1).txt"; \
	exit $$status
endef

check-latchup: layout
	$(call rule_check,latchup)

check-wide-metal: layout
	$(call rule_check,wide_metal)

$(BUILD):
	mkdir -p $(BUILD)

# the sizing run fails on a negative margin or an operating point out of tolerance
sizing: $(BUILD)/sizing/sizes.tcl

$(BUILD)/sizing/sizes.tcl: $(SIZING_SOURCES) | $(BUILD)
	tclsh sizing/run.tcl $(BUILD)/sizing

# doc/sizing.md is the committed copy of the table that the run writes
sizing-doc: sizing
	cp $(BUILD)/sizing/sizing.md doc/sizing.md

sizing-doc-check: sizing
	@sed 1,3d $(BUILD)/sizing/sizing.md > $(BUILD)/sizing/sizing.body
	@sed 1,3d doc/sizing.md | cmp -s - $(BUILD)/sizing/sizing.body \
		|| { echo "doc/sizing.md differs from $(BUILD)/sizing/sizing.md: run make sizing-doc"; exit 1; }

# xschem/*.sch and *.sym are the committed copies of what the descriptions draw
schematics: sizing
	tclsh xschem/generate.tcl xschem

schematics-check: sizing
	@rm -rf $(BUILD)/xschem/generated
	@tclsh xschem/generate.tcl $(BUILD)/xschem/generated >/dev/null
	@status=0; \
	for file in $(BUILD)/xschem/generated/*; do \
		name=$${file##*/}; \
		if [ ! -f xschem/$$name ]; then \
			echo "xschem/$$name is missing: run make schematics"; status=1; \
		elif ! cmp -s $$file xschem/$$name; then \
			echo "xschem/$$name differs from its description: run make schematics"; status=1; \
		fi; \
	done; \
	for file in $$(grep -l '^\* generated by xschem/draw.tcl' xschem/*.sch xschem/*.sym 2>/dev/null); do \
		if [ ! -f $(BUILD)/xschem/generated/$${file##*/} ]; then \
			echo "$$file is generated but no description in xschem/cells draws it"; status=1; \
		fi; \
	done; \
	exit $$status

netlists: $(NETLISTS)

# xschem exits 0 when it cannot find a symbol and writes IS MISSING in the
# netlist instead, so every netlist is searched for that and for devices
define check_netlist
if grep -n 'IS MISSING' $(1); then echo "$(1): xschem did not find every symbol"; exit 1; fi; \
grep -qvE '^([*.+]|[[:space:]]*$$)' $(1) || { echo "$(1) is empty: xschem wrote no device"; exit 1; }
endef

# a cell's netlist must hold kit devices and our own cells only, with no m=;
# the schematics name the laid-out stage array by its symbol alone, so the
# check reads its cells from the netlist that its layout generator writes
SCHEMATIC_LAYOUT_CELLS := nr_caparray_stage
SCHEMATIC_LAYOUT_GDS := $(SCHEMATIC_LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
SCHEMATIC_LAYOUT_NETLISTS := $(SCHEMATIC_LAYOUT_CELLS:%=$(BUILD)/netlist/%.spice)
$(BUILD)/xschem/%.spice: xschem/%.sch $(XSCHEM_FILES) checks/netlist.tcl $(SCHEMATIC_LAYOUT_GDS) | $(XSCHEM_HOME)
	@mkdir -p $(@D)
	$(XSCHEM) --tcl "set top_is_subckt 1" -o $(abspath $(@D)) -N $(@F) $< >$(@:.spice=.log) 2>&1 \
		|| { tail -n 5 $(@:.spice=.log); exit 1; }
	@$(call check_netlist,$@)
	@tclsh checks/netlist.tcl $@ $* $(SCHEMATIC_LAYOUT_NETLISTS) >/dev/null || { rm -f $@; exit 1; }

# testbenches: a plain deck whose first line is the title, with its subcircuits
$(BUILD)/bench/%.spice: xschem/%.sch $(XSCHEM_FILES) | $(XSCHEM_HOME)
	@mkdir -p $(@D)
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $< >$(@:.spice=.log) 2>&1 \
		|| { tail -n 5 $(@:.spice=.log); exit 1; }
	@$(call check_netlist,$@)

.PRECIOUS: xschem/%.sch
xschem/%.sch:
	@echo "xschem/$*.sch does not exist: run make schematics"; exit 1

$(XSCHEM_HOME):
	mkdir -p $@/.xschem

# the clock has no layout yet, so its run holds the exported schematic to the
# rows whose bench exists and ends in SIGNOFF OPEN while the rows are pending
signoff: layout netlists merged
	signoff run signoff/primitives.toml
	signoff run signoff/clock.toml

# trim and control curves from the long forms of make long on the mixed netlist,
# for doc/clock.md
SIM_RUNS := $(BUILD)/signoff
plots:
	tclsh tools/plot_curves.tcl trim doc/trim_curve.svg $(foreach corner,tt ss_cold ff_hot,$(corner)=$(BUILD)/mixed/long/trimsweep/$(corner)/run/ngspice.log)
	tclsh tools/plot_curves.tcl control doc/control_curve.svg $(foreach corner,tt ss_cold ff_hot,$(corner)=$(BUILD)/mixed/long/linearity/$(corner)/run/ngspice.log)

check:
	tclsh tests/run.tcl

setup:
	sh tools/setup.sh

test: setup
	$(MAKE) layout
	$(MAKE) check-rings
	$(MAKE) check-latchup
	$(MAKE) check-wide-metal
	$(MAKE) sizing
	$(MAKE) sizing-doc-check
	$(MAKE) schematics-check
	$(MAKE) netlists
	$(MAKE) check
	$(MAKE) signoff
	$(MAKE) array-compare
	$(MAKE) merge-compare
	$(MAKE) -j$(JOBS) mixed
	$(MAKE) mixed-compare
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$' || true

clean:
	rm -rf $(BUILD)

# the one-transient clock and tracking benches against the clock bench of
# commit 45f360c, at tt on the schematic (doc/clock.md, Clock bench)
clock-compare: netlists
	signoff sim signoff/study.toml clock_reference --schematic --corner tt
	signoff sim signoff/clock.toml clock --schematic --corner tt --samples 0
	signoff sim signoff/clock.toml tracking --schematic --corner tt
	tclsh tools/compare_clock.tcl $(SIM_RUNS)/study.sim.clock_reference/spec/clock_reference/tt/run.log \
		$(SIM_RUNS)/clock.sim.clock/spec/clock/tt/run.log $(SIM_RUNS)/clock.sim.tracking/spec/tracking/tt/run.log

# The clock's benches on the mixed netlist, the schematic of the rest with our
# merged extraction of the stage array (tools/mixed_sim.tcl). signoff holds the
# array's own schematic to the ROW/schematic items, so these runs judge the
# clock as it is trimmed. CI runs the short forms at the locked corners; make
# long runs the samples, every long form and the full trim sweep against the
# short set. make -jN runs N simulations at a time.
CORNERS := tt ss_cold ff_hot
STAGE_ARRAY := $(BUILD)/merged/nr_caparray_stage.spice
MIXED_BENCHES := clock tracking trimsweep linearity
LONG_BENCHES := clock tracking trimsweep linearity supplysens recovery
MIXED_RUNS = $(foreach bench,$(MIXED_BENCHES),$(CORNERS:%=$(BUILD)/mixed/$(bench)/%))
MIXED_SAMPLES = $(foreach seed,$(shell seq 1 30),$(BUILD)/mixed/clock/seed_$(seed)) \
	$(foreach seed,$(shell seq 1 10),$(BUILD)/mixed/trimcarry/seed_$(seed))
LONG_RUNS = $(foreach bench,$(LONG_BENCHES),$(CORNERS:%=$(BUILD)/mixed/long/$(bench)/%)) \
	$(foreach seed,$(shell seq 1 10),$(BUILD)/mixed/long/trimcarry/seed_$(seed))

# stem BENCH/POINT or long/BENCH/POINT, POINT a corner or seed_N at tt
mixed_words = $(subst /, ,$1)
mixed_point = $(lastword $(call mixed_words,$1))
mixed_bench = $(firstword $(call mixed_words,$(patsubst long/%,%,$1)))
mixed_deck = $(firstword $(if $(filter long/%,$1),$(wildcard $(BUILD)/bench/tb_$(call mixed_bench,$1)_long.spice)) \
	$(BUILD)/bench/tb_$(call mixed_bench,$1).spice)
mixed_corner = $(if $(filter seed_%,$(call mixed_point,$1)),tt,$(call mixed_point,$1))
mixed_seed = $(patsubst seed_%,%,$(filter seed_%,$(call mixed_point,$1)))

$(BUILD)/mixed/%/figures.txt: $(NETLISTS) $(STAGE_ARRAY) tools/mixed_sim.tcl
	tclsh tools/mixed_sim.tcl run $(@D) $(call mixed_deck,$*) $(STAGE_ARRAY) $(call mixed_corner,$*) $(call mixed_seed,$*)

mixed: $(MIXED_RUNS:%=%/figures.txt)
	tclsh tools/mixed_sim.tcl judge signoff/clock.limits.toml $(MIXED_RUNS)

# the sizing's model of the array from the table before (round 1) against the
# redrawn array's capacitance bench in sign-off, within 3% at each corner
array-compare:
	tclsh tools/compare_array.tcl $(BUILD)/sizing/table.tcl \
		$(foreach corner,$(CORNERS),$(corner)=$(SIM_RUNS)/primitives/spec/cap/$(corner)/run.log)

# the short trim sweep on the mixed netlist against the sizing's prediction,
# each figure within a tenth of the predicted step (doc/clock.md, Trim)
prediction-compare: $(foreach corner,$(CORNERS),$(BUILD)/mixed/trimsweep/$(corner)/figures.txt)
	tclsh tools/compare_prediction.tcl $(BUILD)/sizing/table.tcl signoff/clock.limits.toml \
		$(foreach corner,$(CORNERS),$(corner)=$(BUILD)/mixed/trimsweep/$(corner)/run/ngspice.log)

# the clock bench at tt on Magic's own extraction of the array against the
# merged one: the same code, the period within 0.05%, the edges within 10 ps
mixed-compare: $(BUILD)/mixed/clock/tt/figures.txt
	tclsh tools/mixed_sim.tcl run $(BUILD)/mixed/unmerged/clock/tt $(BUILD)/bench/tb_clock.spice \
		$(BUILD)/extracted/nr_caparray_stage.spice tt
	tclsh tools/compare_mixed.tcl $(BUILD)/mixed/clock/tt/run/ngspice.log $(BUILD)/mixed/unmerged/clock/tt/run/ngspice.log

long: $(MIXED_RUNS:%=%/figures.txt) $(MIXED_SAMPLES:%=%/figures.txt) $(LONG_RUNS:%=%/figures.txt)
	tclsh tools/mixed_sim.tcl judge signoff/clock.limits.toml $(MIXED_RUNS) $(MIXED_SAMPLES)
	tclsh tools/mixed_sim.tcl judge signoff/clock.limits.toml $(LONG_RUNS)
	tclsh tools/compare_trim.tcl $(foreach corner,$(CORNERS),$(corner) \
		$(BUILD)/mixed/trimsweep/$(corner)/run/ngspice.log \
		$(BUILD)/mixed/long/trimsweep/$(corner)/run/ngspice.log)

.PHONY: mixed mixed-compare array-compare prediction-compare
