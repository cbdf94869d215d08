# Supply noise (Swelk specification, §8.4; §4 "sized beside"). The kit cells of cells/noise.tsv are
# extracted from the kit's GDS by the same recipe as Swelk's cells (scripts/pex/extract.tcl with the
# kit's GDS and its CDL for the pin order) into $(BUILD)/pex_kit/<kit cell>/, for measurement only,
# and held to the same capacitance gate (scripts/pex/cap_check.tcl). scripts/noise/noise.tcl then
# measures every cell of the table beside its kit cell into $(BUILD)/noise/noise.md (run folders
# $(BUILD)/noise/run/<cell>), and the independent check scripts/noise/check.tcl re-measures each of
# its figures (run folders $(BUILD)/noise/check/<cell>) before the report is kept. The committed
# report is reports/noise.md: `make noise-update` copies the built one over it (then commit it with
# the datasheets, which read it); tests/4_cells/80_noise.tcl checks the committed one. Logic cells are
# measured per input edge, latches (kind latch: swtspcn_1 beside sg13g2_dlhq_1) per clock edge in four
# clock cycles, with §10's targets judged in the report. Before a cell's layout exists it can be
# measured on a stand-in netlist by hand (noise.tcl and check.tcl -netlist CELL=FILE); the report
# then says so, and the check run here (without the option) fails it until make noise-update.
KITREF := $(KIT)/libs.ref/sg13g2_stdcell
KIT_GDS := $(KITREF)/gds/sg13g2_stdcell.gds
KIT_CDL := $(KITREF)/cdl/sg13g2_stdcell.cdl
NOISE_CELLS := $(shell tclsh $(ROOT)/scripts/noise/cells.tcl swelk)
NOISE_KIT := $(shell tclsh $(ROOT)/scripts/noise/cells.tcl kit)
PEX_KIT := $(foreach k,$(NOISE_KIT),$(BUILD)/pex_kit/$(k)/$(k)_pex.spice)
NOISE_DEPS := $(ROOT)/cells/noise.tsv $(ROOT)/cells/cells.tsv $(ROOT)/tech/corners.tsv \
              $(ROOT)/scripts/noise/noise.tcl $(ROOT)/scripts/noise/check.tcl \
              $(ROOT)/lib/tcl/swelk/spice.tcl $(ROOT)/lib/tcl/swelk/table.tcl $(ROOT)/bench/lib.tcl

.PHONY: pex-kit noise-update
pex-kit: $(PEX_KIT)
noise: $(BUILD)/noise/noise.md

define SWELK_PEX_KIT_RULE
$(BUILD)/pex_kit/$(1)/$(1)_pex.spice: $(KIT_GDS) $(KIT_CDL) $(PEX_DEPS)
	SWELK_MAGIC="$(MAGIC)" tclsh $(ROOT)/scripts/pex/extract.tcl -gds $(KIT_GDS) -cdl $(KIT_CDL) -dir $(BUILD)/pex_kit/$(1) $(1)
	tclsh $(ROOT)/scripts/pex/cap_check.tcl $$@ $(BUILD)/pex_kit/$(1)/plain/$(1)_c.spice $(1) > $(BUILD)/pex_kit/$(1)/cap_check.txt \
	  || { cat $(BUILD)/pex_kit/$(1)/cap_check.txt; rm -f $$@; exit 1; }
endef
$(foreach k,$(NOISE_KIT),$(eval $(call SWELK_PEX_KIT_RULE,$(k))))

# The check reads the pins from the Liberty built beside (the committed one may lag a new cell).
$(BUILD)/noise/noise.md: $(foreach c,$(NOISE_CELLS),$(BUILD)/pex/$(c)/$(c)_pex.spice) $(PEX_KIT) $(LIB_FILES_OUT) $(NOISE_DEPS)
	@mkdir -p $(BUILD)/noise
	tclsh $(ROOT)/scripts/noise/noise.tcl -out $@.new -run $(BUILD)/noise/run
	tclsh $(ROOT)/scripts/noise/check.tcl -report $@.new -run $(BUILD)/noise/check -libdir $(BUILD)/liberty > $(BUILD)/noise/check.txt \
	  || { cat $(BUILD)/noise/check.txt; exit 1; }
	@tail -1 $(BUILD)/noise/check.txt
	mv $@.new $@

noise-update: $(BUILD)/noise/noise.md
	cp $(BUILD)/noise/noise.md $(ROOT)/reports/noise.md
