* Test input of tests/4_cells/32_tie_levels.tcl (not a product netlist): wraps the extracted tie
* cell, renamed @CELL@_core, so that its pin @PIN@ sits @SLOPE@ x (VDD - @VZERO@) volts away from
* the cell's own output, the other pin unchanged: a move that is 0 at the corner whose VDD is
* @VZERO@ V and the asked-for one at the other corner.
.subckt @CELL@ HI LO VDD VSS
X0 @HIX@ @LOX@ VDD VSS @CELL@_core
B0 @PIN@ @PIN@i V = @SLOPE@ * (V(VDD,VSS) - @VZERO@)
.ends
