# rowcells on the Swelk platform (Swelk specification, §7). Run through the project's
# `make block` (mk/80_block.mk), which exports ROOT, BUILD and PDK_ROOT.
export PLATFORM      = swelk
export PLATFORM_DIR  = $(ROOT)/platform/swelk
export DESIGN_NAME   = rowcells
export DESIGN_NICKNAME = rowcells

# The structural netlist goes through the flow's synthesis (Yosys), which keeps the written
# instances and maps its constants to swtie (hilomap); the flow then repairs, sizes and buffers with
# the library's cells (platform/swelk/config.mk).
export VERILOG_FILES = $(ROOT)/blocks/rowcells/rowcells.v
export SDC_FILE      = $(ROOT)/blocks/rowcells/rowcells.sdc
# The library has no antenna diode cell, so the flow's antenna repair has none to insert.
export SKIP_ANTENNA_REPAIR = 1

export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.75
