# Liberty (Swelk specification, §2, §5, §6.6): scripts/liberty/characterize.tcl characterizes each cell at
# each core corner from ngspice runs of its extracted netlist (run folders $(BUILD)/char/<corner>/<cell>),
# and scripts/liberty/merge.tcl writes each corner's file into $(BUILD)/liberty/.
# The committed copies are liberty/<same names>; `make liberty-gates` compares them with the
# regenerated ones and runs OpenSTA and the project's checker on both (tests/4_cells/20_liberty.tcl
# runs the same gates with their failure cases), and the area gate (scripts/liberty/area_check.tcl:
# each cell's area in both, and in its datasheet, equals its LEF SIZE; tests/4_cells/74_area.tcl).
LIB_PAIRS := $(shell tclsh $(ROOT)/scripts/liberty/corners.tcl)
LIB_CORNERS := $(foreach i,$(shell seq 1 2 $(words $(LIB_PAIRS))),$(word $(i),$(LIB_PAIRS)))
LIB_FILES_OUT := $(foreach i,$(shell seq 2 2 $(words $(LIB_PAIRS))),$(BUILD)/liberty/$(word $(i),$(LIB_PAIRS)))
LIB_DEPS := $(ROOT)/scripts/liberty/characterize.tcl $(ROOT)/scripts/liberty/latch.tcl $(ROOT)/lib/tcl/swelk/liberty.tcl \
            $(ROOT)/lib/tcl/swelk/spice.tcl $(ROOT)/lib/tcl/swelk/table.tcl \
            $(ROOT)/tech/corners.tsv $(ROOT)/tech/template.tsv $(ROOT)/cells/cells.tsv

.PHONY: liberty-gates liberty-update
liberty: $(LIB_FILES_OUT)

# One job a cell and corner (characterize.tcl -cell CELL -part: the cell's group, log beside it in
# $(BUILD)/char/parts/<corner>/), then scripts/liberty/merge.tcl joins a corner's parts. A latch's
# runs take some 27 minutes a corner in one process, so a latch is one job a section of its
# characterization (characterize.tcl -section, figures and log in $(BUILD)/char/parts/<corner>/<cell>/;
# the sections: characterize.tcl -list-sections), and a last job joins them into its group
# (-sections), the same group a whole-cell run writes.
define SWELK_PART_RULE
$(BUILD)/char/parts/$(1)/$(2).lib: $(BUILD)/pex/$(2)/$(2)_pex.spice $(LIB_DEPS)
	@mkdir -p $(BUILD)/char/parts/$(1)
	tclsh $(ROOT)/scripts/liberty/characterize.tcl -cell $(2) -part $(1) $$@ > $(BUILD)/char/parts/$(1)/$(2).log 2>&1 \
	  || { tail -5 $(BUILD)/char/parts/$(1)/$(2).log; rm -f $$@; exit 1; }
	@tail -1 $(BUILD)/char/parts/$(1)/$(2).log
endef
define SWELK_SECTION_RULE
$(BUILD)/char/parts/$(1)/$(2)/$(3).dat: $(BUILD)/pex/$(2)/$(2)_pex.spice $(LIB_DEPS)
	@mkdir -p $(BUILD)/char/parts/$(1)/$(2)
	tclsh $(ROOT)/scripts/liberty/characterize.tcl -cell $(2) -part -section $(3) $(1) $$@ > $(BUILD)/char/parts/$(1)/$(2)/$(3).log 2>&1 \
	  || { tail -5 $(BUILD)/char/parts/$(1)/$(2)/$(3).log; rm -f $$@; exit 1; }
	@tail -1 $(BUILD)/char/parts/$(1)/$(2)/$(3).log
endef
define SWELK_LATCH_RULE
$(BUILD)/char/parts/$(1)/$(2).lib: $(foreach s,$(3),$(BUILD)/char/parts/$(1)/$(2)/$(s).dat)
	tclsh $(ROOT)/scripts/liberty/characterize.tcl -cell $(2) -part -sections $(BUILD)/char/parts/$(1)/$(2) $(1) $$@ > $(BUILD)/char/parts/$(1)/$(2).log 2>&1 \
	  || { tail -5 $(BUILD)/char/parts/$(1)/$(2).log; rm -f $$@; exit 1; }
	@tail -1 $(BUILD)/char/parts/$(1)/$(2).log
endef
define SWELK_LIB_RULE
$(BUILD)/liberty/$(2): $(foreach c,$(CELLS),$(BUILD)/char/parts/$(1)/$(c).lib) $(ROOT)/scripts/liberty/merge.tcl
	tclsh $(ROOT)/scripts/liberty/merge.tcl $(1) $$@ $(BUILD)/char/parts/$(1)
endef
LATCH_CELLS := $(shell tclsh $(ROOT)/scripts/tables/cells.tcl latch)
$(foreach k,$(LIB_CORNERS),$(foreach c,$(filter-out $(LATCH_CELLS),$(CELLS)),$(eval $(call SWELK_PART_RULE,$(k),$(c)))))
$(foreach c,$(LATCH_CELLS),$(eval LATCH_SECTIONS_$(c) := $(shell tclsh $(ROOT)/scripts/liberty/characterize.tcl -cell $(c) -list-sections)))
$(foreach k,$(LIB_CORNERS),$(foreach c,$(LATCH_CELLS),$(foreach s,$(LATCH_SECTIONS_$(c)),$(eval $(call SWELK_SECTION_RULE,$(k),$(c),$(s))))))
$(foreach k,$(LIB_CORNERS),$(foreach c,$(LATCH_CELLS),$(eval $(call SWELK_LATCH_RULE,$(k),$(c),$(LATCH_SECTIONS_$(c))))))
# A constraint section's narrow clock history reads the pulses section's widths (latch::widths).
$(foreach k,$(LIB_CORNERS),$(foreach c,$(LATCH_CELLS),$(foreach s,$(filter cons_%,$(LATCH_SECTIONS_$(c))),$(eval $(BUILD)/char/parts/$(k)/$(c)/$(s).dat: $(BUILD)/char/parts/$(k)/$(c)/pulses.dat))))
$(foreach i,$(shell seq 1 2 $(words $(LIB_PAIRS))),$(eval $(call SWELK_LIB_RULE,$(word $(i),$(LIB_PAIRS)),$(word $(shell expr $(i) + 1),$(LIB_PAIRS)))))

liberty-gates: $(LIB_FILES_OUT)
	tclsh $(ROOT)/scripts/liberty/compare.tcl -dirs $(ROOT)/liberty $(BUILD)/liberty
	@for f in $(notdir $(LIB_FILES_OUT)); do \
	  tclsh $(ROOT)/scripts/liberty/sta.tcl $(ROOT)/liberty/$$f && tclsh $(ROOT)/scripts/liberty/sta.tcl $(BUILD)/liberty/$$f && \
	  tclsh $(ROOT)/scripts/liberty/check.tcl $(ROOT)/liberty/$$f && tclsh $(ROOT)/scripts/liberty/check.tcl $(BUILD)/liberty/$$f || exit 1; \
	done
	tclsh $(ROOT)/scripts/liberty/area_check.tcl
	tclsh $(ROOT)/scripts/liberty/area_check.tcl -libdir $(BUILD)/liberty

# Copies the regenerated files over the committed ones (then review and commit them with the
# Verilog models and datasheets, which read them).
liberty-update: $(LIB_FILES_OUT)
	cp $(LIB_FILES_OUT) $(ROOT)/liberty/
