# ninramp: build every layout and netlist from source, then sign off

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PDK_ROOT ?= /opt/pdk
BUILD := build

PAIR_CELLS := nr_pair_s nr_pair_m nr_pair_l
MIRROR_CELLS := nr_mirror1_s nr_mirror1_m nr_mirror1_l nr_mirror2_s nr_mirror2_m nr_mirror2_l
PRIMITIVES := $(PAIR_CELLS) $(MIRROR_CELLS)

LIBRARY := layout/lib/nr.tcl layout/lib/mos_array.tcl layout/build.tcl
LAYOUTS := $(PRIMITIVES:%=$(BUILD)/layout/%.gds)

MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

SIZING_SOURCES := $(wildcard sizing/*.tcl) sizing/stage_op.sp signoff/clock.limits.toml \
	layout/primitives/nr_pair.params layout/primitives/nr_mirror.params layout/lib/nr.tcl

.PHONY: all layout sizing sizing-doc sizing-doc-check signoff check test setup clean
.DELETE_ON_ERROR:

all: layout sizing signoff

layout: $(LAYOUTS)

# one Magic run writes the layout, the LEF and the netlist of a cell
$(PAIR_CELLS:%=$(BUILD)/layout/%.gds): $(BUILD)/layout/%.gds: layout/primitives/nr_pair.tcl layout/primitives/nr_pair.params $(LIBRARY)
	NR_GENERATOR=pair NR_CELL=$* NR_OUT=$(BUILD) $(MAGIC) layout/build.tcl </dev/null >$(BUILD)/$*.magic.log 2>&1 \
		|| { tail -n 5 $(BUILD)/$*.magic.log; exit 1; }

$(MIRROR_CELLS:%=$(BUILD)/layout/%.gds): $(BUILD)/layout/%.gds: layout/primitives/nr_mirror.tcl layout/primitives/nr_mirror.params $(LIBRARY)
	NR_GENERATOR=mirror NR_CELL=$* NR_OUT=$(BUILD) $(MAGIC) layout/build.tcl </dev/null >$(BUILD)/$*.magic.log 2>&1 \
		|| { tail -n 5 $(BUILD)/$*.magic.log; exit 1; }

$(LAYOUTS): | $(BUILD)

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

signoff: layout
	signoff run signoff/primitives.toml

check:
	tclsh tests/run.tcl

setup:
	sh tools/setup.sh

test: setup
	$(MAKE) layout
	$(MAKE) sizing
	$(MAKE) sizing-doc-check
	$(MAKE) check
	$(MAKE) signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$' || true

clean:
	rm -rf $(BUILD)
