# Swelk platform for OpenROAD-flow-scripts (Swelk specification, §3 and §7).
# Kept in the project, outside $(FLOW_HOME); a design selects it with PLATFORM = swelk and
# PLATFORM_DIR = $(ROOT)/platform/swelk. The project's Makefile exports ROOT, BUILD and PDK_ROOT.
# Only the kit's tech LEF, layer map and rule files are used from the kit: no kit standard cell.
ifeq ($(ROOT),)
$(error swelk platform: ROOT is not set (run the flow through the project's make block))
endif
ifeq ($(BUILD),)
$(error swelk platform: BUILD is not set (run the flow through the project's make block))
endif
ifeq ($(PDK_ROOT),)
$(error swelk platform: PDK_ROOT is not set)
endif

export PROCESS = ihp-sg13g2
SWELK_KIT      = $(PDK_ROOT)/ihp-sg13g2
# Files written at build time by scripts/block/platform.tcl (they hold absolute paths and the
# template's numbers): the kit's tech LEF plus SITE swelk_site, and the kit's .lyt.
export SWELK_PLATFORM_BUILD ?= $(BUILD)/block/platform

# Tech and cells ---------------------------------------------------------------------------
# Names and figures from the project's tables, read once (:=) when make reads this file.
SWELK_CELLS    := $(shell tclsh $(ROOT)/scripts/tables/cells.tcl)
SWELK_TYP_LIB  := $(shell tclsh $(ROOT)/scripts/block/table.tcl corner typ liberty)
SWELK_SITE     := $(shell tclsh $(ROOT)/scripts/block/table.tcl t site_name)
SWELK_TAP      := $(shell tclsh $(ROOT)/scripts/tables/cells.tcl tap)
SWELK_FILL     := $(shell tclsh $(ROOT)/scripts/tables/cells.tcl fill)
ifeq ($(strip $(SWELK_CELLS)),)
$(error swelk platform: no cells read from cells/cells.tsv)
endif
ifneq ($(words $(SWELK_TYP_LIB) $(SWELK_SITE) $(SWELK_TAP)),3)
$(error swelk platform: the project's tables could not be read)
endif

export TECH_LEF  := $(SWELK_PLATFORM_BUILD)/swelk_tech.lef
export SC_LEF    ?= $(ROOT)/lef/swelk.lef
# Flow steps time the design at typ; sign-off STA reads both corners (scripts/block/sta.tcl).
export LIB_FILES ?= $(ROOT)/liberty/$(SWELK_TYP_LIB)
export GDS_FILES := $(foreach c,$(SWELK_CELLS),$(BUILD)/gds/$(c).gds)
export CDL_FILES := $(foreach c,$(SWELK_CELLS),$(ROOT)/cells/$(c)/$(c).cdl)

export TAP_CELL_NAME := $(SWELK_TAP)
export FILL_CELLS    := $(SWELK_FILL)
export DONT_USE_CELLS ?=
# The flow's own steps use the library's cells (Swelk specification, §4): swbuf_4, the clock-tree
# buffer, is the buffer that synthesis, repair_design, repair_timing and port buffering insert and the
# clock tree's buffer; swtie's HI and LO replace every constant 1 and 0 of the netlist (Yosys's
# hilomap) and are split one a load by repair_tie_fanout. Sizing picks among the logic cells of the
# Liberty file (swinv_1, swinv_4).
SWELK_TIE      := $(shell tclsh $(ROOT)/scripts/tables/cells.tcl tie)
ifneq ($(SWELK_TIE),swtie)
$(error swelk platform: the cell list's tie cell is '$(SWELK_TIE)', not swtie)
endif
export MIN_BUF_CELL_AND_PORTS = swbuf_4 A X
export TIEHI_CELL_AND_PORT    = swtie HI
export TIELO_CELL_AND_PORT    = swtie LO
export CTS_BUF_LIST          ?= swbuf_4
# Synthesis (Yosys, ABC): the driver of the inputs and the load of the outputs ABC assumes (fF; §7's
# output load is 5 fF).
export ABC_DRIVER_CELL = swbuf_4
export ABC_LOAD_IN_FF  = 5

# Floorplan --------------------------------------------------------------------------------
export PLACE_SITE   := $(SWELK_SITE)
export TAPCELL_TCL  = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL      = $(PLATFORM_DIR)/pdn.tcl
# CTS: OpenROAD's clock_tree_synthesis, with the limits its buffer characterization needs when the
# Liberty states no max_transition (cts_limits.tcl; not a stand-in).
export PRE_CTS_TCL  = $(PLATFORM_DIR)/cts_limits.tcl
export IO_PLACER_H ?= Metal3
export IO_PLACER_V ?= Metal2

# Route ------------------------------------------------------------------------------------
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5

# Finishing --------------------------------------------------------------------------------
export KLAYOUT_TECH_FILE = $(SWELK_PLATFORM_BUILD)/swelk.lyt
# The kit's OpenRCX rules (its typical interconnect, Swelk specification §2) for the SPEF.
export RCX_RULES = $(SWELK_KIT)/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
# The kit's DRC and LVS are run by the project (scripts/block/drc.tcl, scripts/block/lvs.tcl).
export KLAYOUT_DRC_FILE =
export PWR_NETS_VOLTAGES ?=
export GND_NETS_VOLTAGES ?=

# Platform figures that are not the template's -------------------------------------------
# swtap every SWELK_TAP_DISTANCE um of a row (um; the kit's rule LU.a allows 20 um to a tie).
export SWELK_TAP_DISTANCE ?= 20
# Metal4 and Metal5 power straps (um).
export SWELK_STRAP_WIDTH  ?= 1.6
export SWELK_STRAP_PITCH  ?= 20
export SWELK_STRAP_OFFSET ?= 5
