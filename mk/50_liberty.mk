# Liberty (Swelk specification, §2, §5, §6.6): scripts/liberty/characterize.tcl writes each core corner's file
# into $(BUILD)/liberty/ from ngspice runs of the extracted netlists (run folders $(BUILD)/char/<corner>).
# The committed copies are liberty/<same names>; `make liberty-gates` compares them with the
# regenerated ones and runs OpenSTA and the project's checker on both (tests/4_cells/20_liberty.tcl
# runs the same gates with their failure cases).
LIB_PAIRS := $(shell tclsh $(ROOT)/scripts/liberty/corners.tcl)
LIB_CORNERS := $(foreach i,$(shell seq 1 2 $(words $(LIB_PAIRS))),$(word $(i),$(LIB_PAIRS)))
LIB_FILES_OUT := $(foreach i,$(shell seq 2 2 $(words $(LIB_PAIRS))),$(BUILD)/liberty/$(word $(i),$(LIB_PAIRS)))
LIB_DEPS := $(ROOT)/scripts/liberty/characterize.tcl $(ROOT)/lib/tcl/swelk/liberty.tcl \
            $(ROOT)/lib/tcl/swelk/spice.tcl $(ROOT)/lib/tcl/swelk/table.tcl \
            $(ROOT)/tech/corners.tsv $(ROOT)/tech/template.tsv $(ROOT)/cells/cells.tsv

.PHONY: liberty-gates liberty-update
liberty: $(LIB_FILES_OUT)

define SWELK_LIB_RULE
$(BUILD)/liberty/$(2): $(PEX) $(LIB_DEPS)
	@mkdir -p $(BUILD)/char
	tclsh $(ROOT)/scripts/liberty/characterize.tcl $(1) > $(BUILD)/char/$(1).log 2>&1 || { tail -5 $(BUILD)/char/$(1).log; exit 1; }
	@tail -1 $(BUILD)/char/$(1).log
endef
$(foreach i,$(shell seq 1 2 $(words $(LIB_PAIRS))),$(eval $(call SWELK_LIB_RULE,$(word $(i),$(LIB_PAIRS)),$(word $(shell expr $(i) + 1),$(LIB_PAIRS)))))

liberty-gates: $(LIB_FILES_OUT)
	tclsh $(ROOT)/scripts/liberty/compare.tcl -dirs $(ROOT)/liberty $(BUILD)/liberty
	@for f in $(notdir $(LIB_FILES_OUT)); do \
	  tclsh $(ROOT)/scripts/liberty/sta.tcl $(ROOT)/liberty/$$f && tclsh $(ROOT)/scripts/liberty/sta.tcl $(BUILD)/liberty/$$f && \
	  tclsh $(ROOT)/scripts/liberty/check.tcl $(ROOT)/liberty/$$f && tclsh $(ROOT)/scripts/liberty/check.tcl $(BUILD)/liberty/$$f || exit 1; \
	done

# Copies the regenerated files over the committed ones (then review and commit them with the
# Verilog models and datasheets, which read them).
liberty-update: $(LIB_FILES_OUT)
	cp $(LIB_FILES_OUT) $(ROOT)/liberty/
