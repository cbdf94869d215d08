# Swelk: builds every cell, view and report into $(BUILD).
#   make            the whole library (layout, DRC, LVS, XOR, extraction, Liberty, LEF, Verilog,
#                   datasheets, the block), the supply-noise, dynamic-hold and precharge-race
#                   reports
#   make test       the tests (tests/run.tcl), after the build
#   make <step>     one step: layout drc lvs xor pex liberty lef verilog datasheet block noise
#                   dynamic-hold precharge-race
#   make cell-<c>   one cell's layout, DRC and LVS
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must point at the folder that holds ihp-sg13g2)
endif
ROOT    := $(abspath .)
BUILD   ?= $(ROOT)/build
KIT     := $(PDK_ROOT)/ihp-sg13g2
KITTECH := $(KIT)/libs.tech
MAGICRC := $(KITTECH)/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
# One process per run folder; make -j shares the cores between runs.
JOBS    ?= $(shell nproc)
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS   := $(shell tclsh $(ROOT)/scripts/tables/cells.tcl)
LOGIC   := $(shell tclsh $(ROOT)/scripts/tables/cells.tcl logic)
# Cells with devices (logic, latch and tie): LVS alone, flat; the others in context (mk/22_lvs.mk).
DEVICE_CELLS := $(LOGIC) $(shell tclsh $(ROOT)/scripts/tables/cells.tcl latch) \
                $(shell tclsh $(ROOT)/scripts/tables/cells.tcl tie)
export PDK_ROOT BUILD ROOT PYTHON_EXE
export PDK := ihp-sg13g2

.PHONY: all test clean layout drc lvs xor pex liberty lef verilog datasheet block noise dynamic-hold precharge-race
all: layout drc lvs xor pex liberty lef verilog datasheet block noise dynamic-hold precharge-race

# The tests run side by side: as many at once as make's own -jN (make -j$(nproc) test), else the
# runner's default ($SWELK_TEST_JOBS, or the number of cores).
TEST_JOBS = $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS)))
test: all
	tclsh $(ROOT)/tests/run.tcl $(if $(TEST_JOBS),-j $(TEST_JOBS))

clean:
	rm -rf $(BUILD)

# Each step's rules: mk/<step>.mk.
include $(sort $(wildcard $(ROOT)/mk/*.mk))
