# Datasheets (Swelk specification, §4 "sized beside", §5). scripts/datasheet/write.tcl writes each cell's
# datasheet from the committed Liberty files and the kit's into $(BUILD)/datasheet/<cell>.md, and
# scripts/datasheet/check.tcl checks every figure of it against those files. `make datasheet-update`
# copies them over cells/<cell>/datasheet.md (then commit them); tests/4_cells/70_datasheet.tcl checks
# the committed ones.
DATASHEET_DEPS := $(ROOT)/scripts/datasheet/write.tcl $(ROOT)/scripts/datasheet/check.tcl $(ROOT)/bench/lib.tcl \
                  $(ROOT)/bench/reference.tsv $(ROOT)/tech/corners.tsv $(ROOT)/cells/cells.tsv \
                  $(wildcard $(ROOT)/liberty/*.lib) $(ROOT)/reports/noise.md $(ROOT)/cells/noise.tsv
DATASHEET := $(foreach c,$(CELLS),$(BUILD)/datasheet/$(c).md)

.PHONY: datasheet-update
datasheet: $(DATASHEET)

define SWELK_DATASHEET_RULE
$(BUILD)/datasheet/$(1).md: $(ROOT)/cells/$(1)/$(1).cdl $(DATASHEET_DEPS)
	@mkdir -p $(BUILD)/datasheet
	tclsh $(ROOT)/scripts/datasheet/write.tcl -cell $(1) -out $(BUILD)/datasheet/$(1).md.new
	tclsh $(ROOT)/scripts/datasheet/check.tcl -cell $(1) -file $(BUILD)/datasheet/$(1).md.new
	mv $(BUILD)/datasheet/$(1).md.new $(BUILD)/datasheet/$(1).md
endef
$(foreach c,$(CELLS),$(eval $(call SWELK_DATASHEET_RULE,$(c))))

datasheet-update: $(DATASHEET)
	for c in $(CELLS); do cp $(BUILD)/datasheet/$$c.md $(ROOT)/cells/$$c/datasheet.md; done
