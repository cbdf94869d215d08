# invchain on the Swelk platform (Swelk specification, §7). Run through the project's
# `make block` (mk/80_block.mk), which exports ROOT, BUILD and PDK_ROOT.
export PLATFORM      = swelk
export PLATFORM_DIR  = $(ROOT)/platform/swelk
export DESIGN_NAME   = invchain
export DESIGN_NICKNAME = invchain

# The structural netlist is taken as written: no synthesis, no buffers, no resizing.
export SYNTH_NETLIST_FILES = $(ROOT)/blocks/invchain/invchain.v
export VERILOG_FILES       = $(ROOT)/blocks/invchain/invchain.v
export SDC_FILE            = $(ROOT)/blocks/invchain/invchain.sdc
export DONT_BUFFER_PORTS       = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_ANTENNA_REPAIR     = 1
export REMOVE_ABC_BUFFERS      = 1
export GPL_TIMING_DRIVEN       = 0
export GPL_ROUTABILITY_DRIVEN  = 0

export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.5
