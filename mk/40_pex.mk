# Extraction (Swelk specification, §6.4): Magic R and C of each cell's layout, one run folder a
# cell: $(BUILD)/pex/<cell>/<cell>_pex.spice, with the plain C-only extraction of the same layout in
# $(BUILD)/pex/<cell>/plain/<cell>_c.spice. scripts/pex/extract.tcl fails when a netlist is missing
# or its pin order differs from the hand-written schematic's; scripts/pex/cap_check.tcl then fails
# the step when a net's total capacitance in the RC netlist is not within 1 % of the plain one
# (limit §10), and the RC netlist is removed. The layout step writes the .mag beside the GDS.
PEX_DEPS := $(ROOT)/scripts/pex/extract.tcl $(ROOT)/scripts/pex/canonical.tcl $(ROOT)/scripts/pex/cap_check.tcl $(ROOT)/lib/tcl/swelk/spice.tcl
PEX := $(foreach c,$(CELLS),$(BUILD)/pex/$(c)/$(c)_pex.spice)

pex: $(PEX)

define SWELK_PEX_RULE
$(BUILD)/pex/$(1)/$(1)_pex.spice: $(BUILD)/gds/$(1).gds $(ROOT)/cells/$(1)/$(1).cdl $(PEX_DEPS)
	SWELK_MAGIC="$(MAGIC)" tclsh $(ROOT)/scripts/pex/extract.tcl $(1)
	tclsh $(ROOT)/scripts/pex/cap_check.tcl $$@ $(BUILD)/pex/$(1)/plain/$(1)_c.spice $(1) > $(BUILD)/pex/$(1)/cap_check.txt \
	  || { cat $(BUILD)/pex/$(1)/cap_check.txt; rm -f $$@; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call SWELK_PEX_RULE,$(c))))
