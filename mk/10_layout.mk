# Layout: each cell drawn by Magic from cells/<cell>/layout.tcl, in its own run folder
# $(BUILD)/cells/<cell>/layout; the GDS is copied to $(BUILD)/gds/<cell>.gds.
LAYOUT_DEPS := $(ROOT)/scripts/layout/layout.tcl $(ROOT)/lib/tcl/swelk/layout.tcl \
               $(ROOT)/lib/tcl/swelk/table.tcl $(ROOT)/tech/template.tsv
GDS := $(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds)

layout: $(GDS)

$(BUILD)/gds/%.gds: $(ROOT)/cells/%/layout.tcl $(LAYOUT_DEPS)
	@rm -rf $(BUILD)/cells/$*/layout && mkdir -p $(BUILD)/cells/$*/layout $(BUILD)/gds
	cd $(BUILD)/cells/$*/layout && SWELK_CELL=$* SWELK_OUT=. $(MAGIC) $(ROOT)/scripts/layout/layout.tcl > layout.log 2>&1 \
	  || { tail -20 layout.log; exit 1; }
	@test -s $(BUILD)/cells/$*/layout/$*.gds || { echo "layout: $* wrote no GDS"; exit 1; }
	cp $(BUILD)/cells/$*/layout/$*.gds $@

cell-%: $(BUILD)/gds/%.gds $(BUILD)/drc/%.done $(BUILD)/lvs/%.done ;
