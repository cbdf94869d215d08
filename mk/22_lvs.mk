# LVS (Swelk specification §6.2): the kit's run_lvs.py on each cell against its hand-written
# schematic (a cell with devices alone, flat; a cell without devices in context between two
# swinv_1, deep: see scripts/lvs/context.tcl), and Magic's LVS extraction for the port order.
# One run folder a cell: $(BUILD)/lvs/<cell>/. The verdicts are the tests' (tests/3_lvs/).
lvs: $(foreach c,$(CELLS),$(BUILD)/lvs/$(c).done)

.SECONDEXPANSION:
$(BUILD)/lvs/%.done: $(BUILD)/gds/%.gds $$(ROOT)/cells/$$*/$$*.cdl $(ROOT)/scripts/lvs/kit_lvs.tcl \
                     $(ROOT)/scripts/lvs/context.tcl $(ROOT)/scripts/lvs/magic_ext.tcl $(BUILD)/gds/swinv_1.gds
	@rm -rf $(BUILD)/lvs/$* && mkdir -p $(BUILD)/lvs/$*/magic
	@if echo " $(DEVICE_CELLS) " | grep -q " $* "; then \
	  tclsh $(ROOT)/scripts/lvs/kit_lvs.tcl $(BUILD)/gds/$*.gds $(ROOT)/cells/$*/$*.cdl $* $(BUILD)/lvs/$*/kit flat; \
	else \
	  tclsh $(ROOT)/scripts/lvs/context.tcl $* $(BUILD)/gds $(BUILD)/lvs/$*/ctx && \
	  tclsh $(ROOT)/scripts/lvs/kit_lvs.tcl $(BUILD)/lvs/$*/ctx/$*_in_context.gds $(BUILD)/lvs/$*/ctx/$*_in_context.cdl \
	    $*_in_context $(BUILD)/lvs/$*/kit deep; \
	fi
	cp $(BUILD)/cells/$*/layout/$*.mag $(BUILD)/lvs/$*/magic/
	cd $(BUILD)/lvs/$*/magic && SWELK_CELL=$* $(MAGIC) $(ROOT)/scripts/lvs/magic_ext.tcl > magic.out 2>&1 \
	  || { tail -5 magic.out; exit 1; }
	@touch $@
