# The precharge-race study (Swelk specification, §8.1). scripts/study/precharge_race.tcl writes an
# unkept variant of swtspcn_1 (its keeper's feedback inverter removed) from the extracted netlist,
# sweeps the clock slope on both latches at typ and slow into
# $(BUILD)/study/precharge_race/precharge_race.md (run folders and the waveform drawings, SVG, in
# $(BUILD)/study/precharge_race/run/), and scripts/study/precharge_race_check.tcl re-reads the report
# (sections, rows, verdicts) before it is kept. The committed report is reports/precharge_race.md:
# `make precharge-race-update` copies the built one over it; tests/4_cells/86_precharge_race.tcl
# checks the committed one and runs the study again.
PRECHARGE_RACE_DEPS := $(ROOT)/scripts/study/precharge_race.tcl $(ROOT)/scripts/study/precharge_race_check.tcl \
                       $(ROOT)/bench/lib.tcl $(ROOT)/lib/tcl/swelk/table.tcl $(ROOT)/tech/corners.tsv

.PHONY: precharge-race precharge-race-update
precharge-race: $(BUILD)/study/precharge_race/precharge_race.md

$(BUILD)/study/precharge_race/precharge_race.md: $(BUILD)/pex/swtspcn_1/swtspcn_1_pex.spice $(PRECHARGE_RACE_DEPS)
	@mkdir -p $(BUILD)/study/precharge_race
	tclsh $(ROOT)/scripts/study/precharge_race.tcl -out $@.new -run $(BUILD)/study/precharge_race/run
	tclsh $(ROOT)/scripts/study/precharge_race_check.tcl -report $@.new > $(BUILD)/study/precharge_race/check.txt \
	  || { cat $(BUILD)/study/precharge_race/check.txt; exit 1; }
	@tail -1 $(BUILD)/study/precharge_race/check.txt
	mv $@.new $@

precharge-race-update: $(BUILD)/study/precharge_race/precharge_race.md
	cp $(BUILD)/study/precharge_race/precharge_race.md $(ROOT)/reports/precharge_race.md
