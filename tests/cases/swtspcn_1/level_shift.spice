* Test input of tests/4_cells/34_pex_latch.tcl (not a product netlist): wraps a latch netlist, its
* cell renamed @CELL@_core, so that its output pin Q sits @SHIFT@ x VDD away from the cell's own
* output while that output is past mid-rail on one side (@SIGN@ selects: high when empty, low when
* "-"), and 0 V away otherwise. The smooth step (tanh over 10 mV) keeps the transient solvable.
.subckt @CELL@ CLK A B Q VDD VSS
X0 CLK A B Qi VDD VSS @CELL@_core
B0 Q Qi V = @SHIFT@ * V(VDD,VSS) * (0.5 + 0.5 * tanh(@SIGN@(V(Qi,VSS) - 0.5 * V(VDD,VSS)) / 0.01))
.ends
