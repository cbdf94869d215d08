# Tap cells: the cell list's tap cell (swtap) at both ends of every row and every
# SWELK_TAP_DISTANCE um along it, checkerboarded. The kit's latch-up rule LU.a bounds the
# distance from a device to a tie.
cut_rows
tapcell \
  -distance $::env(SWELK_TAP_DISTANCE) \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master $::env(TAP_CELL_NAME)
