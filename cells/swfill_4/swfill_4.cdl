* swfill_4: no devices; the rails only. Schematic written by hand (not derived from the layout).
.SUBCKT swfill_4 VDD VSS
.ENDS
