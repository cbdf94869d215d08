# Extraction (Swelk specification, §6.4): Magic R and C of each cell's layout, one run folder a
# cell: $(BUILD)/pex/<cell>/<cell>_pex.spice. scripts/pex/extract.tcl fails when a netlist is missing or its
# pin order differs from the hand-written schematic's. The layout step writes the .mag beside the GDS.
PEX_DEPS := $(ROOT)/scripts/pex/extract.tcl $(ROOT)/lib/tcl/swelk/spice.tcl
PEX := $(foreach c,$(CELLS),$(BUILD)/pex/$(c)/$(c)_pex.spice)

pex: $(PEX)

define SWELK_PEX_RULE
$(BUILD)/pex/$(1)/$(1)_pex.spice: $(BUILD)/gds/$(1).gds $(ROOT)/cells/$(1)/$(1).cdl $(PEX_DEPS)
	SWELK_MAGIC="$(MAGIC)" tclsh $(ROOT)/scripts/pex/extract.tcl $(1)
endef
$(foreach c,$(CELLS),$(eval $(call SWELK_PEX_RULE,$(c))))
