* swfill_2: no devices; the rails only. Schematic written by hand (not derived from the layout).
.SUBCKT swfill_2 VDD VSS
.ENDS
