# LEF (Swelk specification, §5 and §6.5): Magic's "lef write" of each cell's layout, normalised by
# scripts/lef/write.tcl (swelk::lef) into $(BUILD)/lef/swelk.lef; then the LEF gate compares the
# committed lef/swelk.lef with it and checks pins, SIZE and tracks against the GDS.
#   make lef          regenerate and run the gate
#   make lef-update   copy the regenerated LEF over the committed one (then review and commit)
LEF_DEPS := $(ROOT)/scripts/lef/magic.tcl $(ROOT)/scripts/lef/write.tcl $(ROOT)/lib/tcl/swelk/lef.tcl \
            $(ROOT)/lib/tcl/swelk/table.tcl $(ROOT)/tech/template.tsv $(ROOT)/cells/cells.tsv
.PHONY: lef-update

lef: $(BUILD)/lef/gate.done

$(BUILD)/lef/swelk.lef: $(GDS) $(LEF_DEPS)
	@rm -rf $(BUILD)/lef/magic && mkdir -p $(BUILD)/lef/magic
	cd $(BUILD)/lef/magic && SWELK_CELLS="$(CELLS)" SWELK_MAGDIR=$(BUILD)/cells \
	  $(MAGIC) $(ROOT)/scripts/lef/magic.tcl > lef_magic.log 2>&1 || { tail -20 lef_magic.log; exit 1; }
	tclsh $(ROOT)/scripts/lef/write.tcl $(BUILD)/lef/magic $@

$(BUILD)/lef/gate.done: $(BUILD)/lef/swelk.lef $(ROOT)/lef/swelk.lef $(ROOT)/scripts/lef/gate.tcl $(ROOT)/scripts/lef/gds.py
	@rm -f $@
	tclsh $(ROOT)/scripts/lef/gate.tcl -ref $(BUILD)/lef/swelk.lef -gds $(BUILD)/gds -run $(BUILD)/lef/gate
	@touch $@

lef-update: $(BUILD)/lef/swelk.lef
	cp $(BUILD)/lef/swelk.lef $(ROOT)/lef/swelk.lef
