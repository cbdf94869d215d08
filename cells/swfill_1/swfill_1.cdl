* swfill_1: no devices; the rails only. Schematic written by hand (not derived from the layout).
.SUBCKT swfill_1 VDD VSS
.ENDS
