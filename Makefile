PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
BUILD := build
# Every step runs with HOME inside build/, so no user file is read.
HOME := $(abspath $(BUILD))/home
export PDK_ROOT PDK HOME

MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
# The kit's xschemrc appends XSCHEM_USER_LIBRARY_PATH to its symbol path,
# which is how the testbenches find comparator.sym.
XSCHEM := XSCHEM_USER_LIBRARY_PATH=$(abspath xschem) xschem -n -s -q -x \
          --rcfile $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := test_via_stack test_mos test_common_centroid_pair test_common_centroid_pair_large \
         test_cross_coupled_latch test_cross_coupled_latch_large test_ptap_ring test_nwell_ring \
         comparator
PRIMITIVES := $(wildcard magic/*.tcl magic/primitives/*.tcl magic/cells/*.tcl)

.PHONY: all layouts netlists benches test signoff clean sizing sizing-sweeps loop-study

all: layouts netlists benches signoff

$(HOME)/.xschem:
	mkdir -p $@

# LAYOUTS
layouts: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: $(PRIMITIVES) | $(HOME)/.xschem
	mkdir -p $(BUILD)/log
	SHIPRIM_CELL=$* SHIPRIM_OUT=$(BUILD) $(MAGIC) magic/build.tcl > $(BUILD)/log/$*.magic.log 2>&1 \
		|| { cat $(BUILD)/log/$*.magic.log; exit 1; }
	test -s $@

# The comparator's layout takes its sizes from the schematic's netlist.
$(BUILD)/gds/comparator.gds: $(BUILD)/netlist/comparator.spice

# NETLISTS
TEST_CELLS := $(filter test_%,$(CELLS))
NETLISTS := $(TEST_CELLS:%=$(BUILD)/netlist/%.spice)
netlists: $(NETLISTS) $(BUILD)/netlist/comparator.spice

$(NETLISTS) &: netlist/test_cells.tcl magic/cells/test_cells.tcl | $(HOME)/.xschem
	tclsh netlist/test_cells.tcl $(BUILD)/netlist
	for f in $(NETLISTS); do test -s $$f || exit 1; done

$(BUILD)/netlist/comparator.spice: xschem/comparator.sch xschem/comparator.sym | $(HOME)/.xschem
	mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	grep -qx '.subckt comparator clock vref sense decision VIN VSS' $@

# BENCHES
BENCHES := comparator comparator_offset
benches: $(BENCHES:%=$(BUILD)/bench/%.spice)

$(BUILD)/bench/%.spice: xschem/tb/%.sch xschem/comparator.sch xschem/comparator.sym | $(HOME)/.xschem
	mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	grep -q '^xdut .* comparator$$' $@
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(@D)/

# EXTRACTED NETLISTS
# The balance tests read the netlists that signoff extracts, which always
# go to build/extracted.
BALANCED := test_common_centroid_pair test_common_centroid_pair_large \
            test_cross_coupled_latch test_cross_coupled_latch_large
EXTRACTED := $(BALANCED:%=build/extracted/%.spice)

$(EXTRACTED) &: $(BALANCED:%=$(BUILD)/gds/%.gds) $(NETLISTS)
	signoff extract signoff/dldo.toml $(BALANCED)
	for f in $(EXTRACTED); do test -s $$f || exit 1; done

# TESTS
test: $(EXTRACTED) $(BUILD)/netlist/comparator.spice benches | $(HOME)/.xschem
	$(MAGIC) tests/all.tcl

# STUDIES
# The loop study takes about an hour on 8 cores, so neither it nor the
# sweeps behind the sizing sheet run in CI. Their outputs are committed.
LOOP_JOBS ?= 7
loop-study:
	tclsh study/loop/sweep.tcl -jobs $(LOOP_JOBS)

sizing-sweeps:
	tclsh sizing/sweep.tcl

sizing:
	tclsh sizing/dldo.tcl

# SIGNOFF
signoff: layouts netlists benches
	signoff run signoff/dldo.toml

clean:
	rm -rf $(BUILD)
