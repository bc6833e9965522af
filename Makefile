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

.PHONY: all layout signoff check test setup clean
.DELETE_ON_ERROR:

all: layout signoff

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

signoff: layout
	signoff run signoff/primitives.toml

check:
	tclsh tests/run.tcl

setup:
	sh tools/setup.sh

test: setup
	$(MAKE) layout
	$(MAKE) check
	$(MAKE) signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$' || true

clean:
	rm -rf $(BUILD)
