# Verilog models (Swelk specification, §5). Each cell's model is regenerated from its source
# (cells/<cell>/<cell>.v) with the specify section that scripts/verilog/specify.tcl writes from the
# committed Liberty files (liberty/), into $(BUILD)/verilog/<cell>.v; iverilog compiles it at
# every corner and in its functional form (FUNCTIONAL), with and without the power pins, and
# Verilator lints it (scripts/verilog/lint.tcl, run folder $(BUILD)/verilog/lint/<cell>).
# tests/4_cells/50_verilog.tcl compares the committed model with the regenerated one and
# 52_verilator.tcl lints each committed model; `make verilog-update` copies the regenerated models
# over the committed ones (then commit them).
VERILOG_DEPS := $(ROOT)/scripts/verilog/specify.tcl $(ROOT)/scripts/verilog/lint.tcl $(ROOT)/bench/lib.tcl \
                $(ROOT)/bench/reference.tsv \
                $(ROOT)/tech/corners.tsv $(wildcard $(ROOT)/liberty/*.lib)
SWELK_CORNERS := $(shell echo 'lappend auto_path {$(ROOT)/lib/tcl}; package require swelk::table; puts [string toupper [swelk::table::corners]]' | tclsh)
VERILOG := $(foreach c,$(CELLS),$(BUILD)/verilog/$(c).v)

.PHONY: verilog-update
verilog: $(VERILOG)

define SWELK_VERILOG_RULE
$(BUILD)/verilog/$(1).v: $(ROOT)/cells/$(1)/$(1).v $(VERILOG_DEPS)
	@mkdir -p $(BUILD)/verilog
	tclsh $(ROOT)/scripts/verilog/specify.tcl -cell $(1) -out $(BUILD)/verilog/$(1).v.new
	for k in $(SWELK_CORNERS); do \
	  iverilog -gspecify -DSWELK_$$$$k -o $(BUILD)/verilog/$(1).$$$$k.vvp $(BUILD)/verilog/$(1).v.new || exit 1; \
	  iverilog -gspecify -DSWELK_$$$$k -DUSE_POWER_PINS -o $(BUILD)/verilog/$(1).$$$$k.pwr.vvp $(BUILD)/verilog/$(1).v.new || exit 1; \
	done
	iverilog -gspecify -DFUNCTIONAL -o $(BUILD)/verilog/$(1).functional.vvp $(BUILD)/verilog/$(1).v.new
	iverilog -gspecify -DFUNCTIONAL -DUSE_POWER_PINS -o $(BUILD)/verilog/$(1).functional.pwr.vvp $(BUILD)/verilog/$(1).v.new
	tclsh $(ROOT)/scripts/verilog/lint.tcl -cell $(1) -model $(BUILD)/verilog/$(1).v.new -run $(BUILD)/verilog/lint/$(1)
	mv $(BUILD)/verilog/$(1).v.new $(BUILD)/verilog/$(1).v
endef
$(foreach c,$(CELLS),$(eval $(call SWELK_VERILOG_RULE,$(c))))

verilog-update: $(VERILOG)
	for c in $(CELLS); do cp $(BUILD)/verilog/$$c.v $(ROOT)/cells/$$c/$$c.v; done
