# DRC (Swelk specification §6.1): the kit's run_drc.py --no_density on each cell alone (a tapless
# cell between two swtap), and on the abutment array of every ordered pair of cells with flipped
# rows above and below that share its rails. One run folder a run: $(BUILD)/drc/<name>/.
# The tools run here; the verdicts are the tests' (tests/2_drc/), through scripts/drc/gate.tcl.
#   make drc-categories  remakes scripts/drc/deck_categories.tsv, the deck's rule categories that the
#                        gate requires of every report, each with its description (which holds the
#                        rule's value), from swinv_1's run (then review and commit)
TAPLESS := $(shell tclsh $(ROOT)/scripts/tables/cells.tcl all tapless)
DRC_RUNS := $(CELLS) array
# The gate and what it reads (the block's DRC, mk/80_block.mk, runs it too).
DRC_GATE := $(addprefix $(ROOT)/scripts/drc/,gate.tcl deck.tcl lyrdb.py deck_categories.tsv)
.PHONY: drc-categories

drc: $(foreach r,$(DRC_RUNS),$(BUILD)/drc/$(r).done)

# A cell with its own taps: the cell's GDS as built.
$(BUILD)/drc/%.done: $(BUILD)/gds/%.gds $(ROOT)/scripts/drc/kit_drc.tcl $(ROOT)/scripts/drc/compose.py $(BUILD)/gds/swtap.gds
	@mkdir -p $(BUILD)/drc
	@if echo " $(TAPLESS) " | grep -q " $* "; then \
	  $(PYTHON_EXE) $(ROOT)/scripts/drc/compose.py --gds-dir $(BUILD)/gds --out $(BUILD)/drc/$*_between_swtap.gds \
	    --top $*_between_swtap --row "swtap $* swtap" && \
	  tclsh $(ROOT)/scripts/drc/kit_drc.tcl $(BUILD)/drc/$*_between_swtap.gds $*_between_swtap $(BUILD)/drc/$*; \
	else \
	  tclsh $(ROOT)/scripts/drc/kit_drc.tcl $(BUILD)/gds/$*.gds $* $(BUILD)/drc/$*; \
	fi
	@touch $@

$(BUILD)/drc/array.done: $(GDS) $(ROOT)/scripts/drc/kit_drc.tcl $(ROOT)/scripts/drc/compose.py
	@mkdir -p $(BUILD)/drc
	$(PYTHON_EXE) $(ROOT)/scripts/drc/compose.py --gds-dir $(BUILD)/gds --out $(BUILD)/drc/swelk_array.gds \
	  --top swelk_array --pairs "$(CELLS)"
	tclsh $(ROOT)/scripts/drc/kit_drc.tcl $(BUILD)/drc/swelk_array.gds swelk_array $(BUILD)/drc/array
	@touch $@

drc-categories: $(BUILD)/gds/swinv_1.gds $(ROOT)/scripts/drc/deck_categories.tcl $(ROOT)/scripts/drc/deck.tcl $(ROOT)/scripts/drc/lyrdb.py
	tclsh $(ROOT)/scripts/drc/deck_categories.tcl $< swinv_1 $(BUILD)/drc/categories $(ROOT)/scripts/drc/deck_categories.tsv
