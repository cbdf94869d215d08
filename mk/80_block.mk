# Block (Swelk specification, §7): the rowcells block (every row cell of the list) placed, repaired
# and routed by OpenROAD-flow-scripts on the Swelk platform (platform/swelk), then the kit's DRC and
# LVS on the merged GDS, OpenSTA at every core corner and the core utilisation from the flow's final
# report. Run folder: $(BUILD)/block. Every gate exits non-zero on a miss.
BLOCK        ?= rowcells
BLOCK_DIR    := $(BUILD)/block
BLOCK_WORK   := $(BLOCK_DIR)/orfs
BLOCK_RES    := $(BLOCK_WORK)/results/swelk/$(BLOCK)/base
BLOCK_CONFIG := $(ROOT)/blocks/$(BLOCK)/config.mk
# Two cores, a fixed seed (limits by count, never by time).
BLOCK_CORES  ?= 2
BLOCK_SEED   ?= 42
SWELK_LIBDIR ?= $(ROOT)/liberty
BLOCK_ENV    := HOME=$(BLOCK_DIR)/flowhome KLAYOUT_HOME=$(BLOCK_DIR)/flowhome/klayout XDG_RUNTIME_DIR=$(BLOCK_DIR)/flowhome/run
BLOCK_FLOW   := env MAKEFLAGS= MFLAGS= $(BLOCK_ENV) $(MAKE) --no-print-directory -C $(FLOW_HOME) \
                DESIGN_CONFIG=$(BLOCK_CONFIG) WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(BLOCK_CORES) OR_SEED=$(BLOCK_SEED)
BLOCK_SRC    := $(BLOCK_CONFIG) $(ROOT)/blocks/$(BLOCK)/$(BLOCK).v $(ROOT)/blocks/$(BLOCK)/$(BLOCK).sdc \
                $(wildcard $(ROOT)/platform/swelk/*) $(ROOT)/tech/template.tsv $(ROOT)/tech/corners.tsv \
                $(ROOT)/lef/swelk.lef $(wildcard $(ROOT)/liberty/*.lib) $(GDS)

.PHONY: block block-flow block-drc block-lvs block-sta block-util block-figures
block: $(BLOCK_DIR)/drc.pass $(BLOCK_DIR)/lvs.pass $(BLOCK_DIR)/sta.pass $(BLOCK_DIR)/util.pass

$(BLOCK_DIR)/platform/swelk_tech.lef: $(ROOT)/scripts/block/platform.tcl $(ROOT)/tech/template.tsv
	tclsh $(ROOT)/scripts/block/platform.tcl $(BLOCK_DIR)/platform

# The flow, from a clean work folder, once: the results are reused by the gates and the tests.
block-flow: $(BLOCK_DIR)/flow.done
$(BLOCK_DIR)/flow.done: $(BLOCK_DIR)/platform/swelk_tech.lef $(BLOCK_SRC)
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "block: FLOW_HOME must point at OpenROAD-flow-scripts' flow folder"; exit 1; }
	@rm -rf $(BLOCK_WORK) $(BLOCK_DIR)/flowhome $@ && mkdir -p $(BLOCK_DIR)/flowhome/klayout $(BLOCK_DIR)/flowhome/run && chmod 700 $(BLOCK_DIR)/flowhome/run
	$(BLOCK_FLOW) finish > $(BLOCK_DIR)/flow.log 2>&1 || { tail -40 $(BLOCK_DIR)/flow.log; echo "block: the flow failed (log $(BLOCK_DIR)/flow.log)"; exit 1; }
	@for f in 6_final.odb 6_final.v 6_final.spef 6_final.gds 6_final.sdc; do \
	  test -s $(BLOCK_RES)/$$f || { echo "block: the flow wrote no $$f"; exit 1; }; done
	touch $@

# LVS netlist: the routed design with its fill and tap cells, on the cells' hand-written CDL.
$(BLOCK_DIR)/$(BLOCK).cdl: $(BLOCK_DIR)/flow.done $(ROOT)/scripts/block/cdl.tcl $(foreach c,$(CELLS),$(ROOT)/cells/$(c)/$(c).cdl)
	cat $(foreach c,$(CELLS),$(ROOT)/cells/$(c)/$(c).cdl) > $(BLOCK_DIR)/cells.cdl
	$(BLOCK_ENV) BLOCK_ODB=$(BLOCK_RES)/6_final.odb BLOCK_MASTERS=$(BLOCK_DIR)/cells.cdl BLOCK_CDL=$@ \
	  openroad -no_init -no_splash -exit -threads $(BLOCK_CORES) $(ROOT)/scripts/block/cdl.tcl > $(BLOCK_DIR)/cdl.log 2>&1 \
	  || { tail -20 $(BLOCK_DIR)/cdl.log; exit 1; }

block-drc: $(BLOCK_DIR)/drc.pass
# The cells' DRC gate (scripts/drc/gate.tcl), with the block's top cell.
$(BLOCK_DIR)/drc.pass: $(BLOCK_DIR)/flow.done $(ROOT)/scripts/block/drc.tcl $(DRC_GATE)
	@rm -f $@
	$(BLOCK_ENV) tclsh $(ROOT)/scripts/block/drc.tcl $(BLOCK_RES)/6_final.gds $(BLOCK) $(BLOCK_DIR)/drc $(BLOCK_CORES)
	tclsh $(ROOT)/scripts/drc/gate.tcl $(BLOCK_DIR)/drc/6_final_$(BLOCK)_full.lyrdb $(BLOCK)
	touch $@

block-lvs: $(BLOCK_DIR)/lvs.pass
$(BLOCK_DIR)/lvs.pass: $(BLOCK_DIR)/$(BLOCK).cdl $(ROOT)/scripts/block/lvs.tcl $(ROOT)/scripts/block/lvs_gate.tcl
	@rm -f $@
	$(BLOCK_ENV) tclsh $(ROOT)/scripts/block/lvs.tcl $(BLOCK_RES)/6_final.gds $(BLOCK_DIR)/$(BLOCK).cdl $(BLOCK) $(BLOCK_DIR)/lvs
	tclsh $(ROOT)/scripts/block/lvs_gate.tcl $(BLOCK_DIR)/lvs/6_final.log
	touch $@

block-sta: $(BLOCK_DIR)/sta.pass
$(BLOCK_DIR)/sta.pass: $(BLOCK_DIR)/flow.done $(ROOT)/scripts/block/sta.tcl $(ROOT)/scripts/block/sta_gate.tcl
	@rm -f $@ $(BLOCK_DIR)/sta.rpt
	BLOCK_NETLIST=$(BLOCK_RES)/6_final.v BLOCK_SPEF=$(BLOCK_RES)/6_final.spef BLOCK_TOP=$(BLOCK) \
	BLOCK_SDC=$(ROOT)/blocks/$(BLOCK)/$(BLOCK).sdc BLOCK_LIBDIR=$(SWELK_LIBDIR) BLOCK_REPORT=$(BLOCK_DIR)/sta.rpt \
	  sta -no_init -no_splash -exit $(ROOT)/scripts/block/sta.tcl > $(BLOCK_DIR)/sta.log 2>&1 \
	  || { tail -20 $(BLOCK_DIR)/sta.log; exit 1; }
	tclsh $(ROOT)/scripts/block/sta_gate.tcl $(BLOCK_DIR)/sta.rpt
	touch $@

# Core utilisation (the issue's part "The block uses them": at least 60 %), from the flow's final metrics.
block-util: $(BLOCK_DIR)/util.pass
$(BLOCK_DIR)/util.pass: $(BLOCK_DIR)/flow.done $(ROOT)/scripts/block/util_gate.tcl
	@rm -f $@
	tclsh $(ROOT)/scripts/block/util_gate.tcl $(BLOCK_WORK)/logs/swelk/$(BLOCK)/base/6_report.json
	touch $@

# The block's figures: the table of the README's section on the block, printed from this build's
# outputs (make block first; a missing output is an error, and nothing is rebuilt here).
# tests/5_block/60_readme.tcl holds the README's table to them.
block-figures:
	@tclsh $(ROOT)/scripts/block/figures.tcl $(BLOCK_DIR) $(BLOCK)
