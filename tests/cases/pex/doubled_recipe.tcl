# Magic's R and C recipe as Swelk used it before the doubled coupling was taken out (and as
# shared/notes/kit-tools.md gave it): extresist adds every coupling capacitor to both nets'
# capacitance to substrate while "ext2spice extresist on" keeps the coupling capacitor as well
# (Magic issue #550). tests/4_cells/25_pex_cap.tcl runs it on a copy of a cell's layout, with
# @CELL@ replaced, and the capacitance gate must fail its netlist.
load @CELL@
select top cell
extract path .
extract style ngspice()
extract do local
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o @CELL@_doubled.spice
quit -noprompt
