* swtap: no devices; the rails only. Schematic written by hand (not derived from the layout).
.SUBCKT swtap VDD VSS
.ENDS
