# Dynamic hold (Swelk specification, §5: a dynamic latch states the longest hold time of its dynamic
# nodes at the slow corner). scripts/bench/dynamic_hold.tcl measures swtspcn_1's extracted netlist
# at slow into $(BUILD)/dynamic_hold/dynamic_hold.md (run folders $(BUILD)/dynamic_hold/run/<case>),
# and the independent bench scripts/bench/dynamic_hold_check.tcl re-derives every case and figure
# (run folders $(BUILD)/dynamic_hold/check/<case>) before the report is kept. The committed report is
# reports/dynamic_hold.md: `make dynamic-hold-update` copies the built one over it (then commit it
# with the datasheets, which read it); tests/4_cells/84_dynamic_hold.tcl checks the committed one.
DYNHOLD_DEPS := $(ROOT)/scripts/bench/dynamic_hold.tcl $(ROOT)/scripts/bench/dynamic_hold_check.tcl \
                $(ROOT)/lib/tcl/swelk/spice.tcl $(ROOT)/lib/tcl/swelk/table.tcl $(ROOT)/bench/lib.tcl \
                $(ROOT)/tech/corners.tsv

.PHONY: dynamic-hold dynamic-hold-update
dynamic-hold: $(BUILD)/dynamic_hold/dynamic_hold.md

$(BUILD)/dynamic_hold/dynamic_hold.md: $(BUILD)/pex/swtspcn_1/swtspcn_1_pex.spice $(DYNHOLD_DEPS)
	@mkdir -p $(BUILD)/dynamic_hold
	tclsh $(ROOT)/scripts/bench/dynamic_hold.tcl -cell swtspcn_1 -out $@.new -run $(BUILD)/dynamic_hold/run
	tclsh $(ROOT)/scripts/bench/dynamic_hold_check.tcl -report $@.new -run $(BUILD)/dynamic_hold/check > $(BUILD)/dynamic_hold/check.txt \
	  || { cat $(BUILD)/dynamic_hold/check.txt; exit 1; }
	@tail -1 $(BUILD)/dynamic_hold/check.txt
	mv $@.new $@

dynamic-hold-update: $(BUILD)/dynamic_hold/dynamic_hold.md
	cp $(BUILD)/dynamic_hold/dynamic_hold.md $(ROOT)/reports/dynamic_hold.md
