* Test input of tests/4_cells/30_pex_sim.tcl (not a product netlist): wraps the extracted cell,
* renamed @CELL@_core, so that its output pin Y sits @SHIFT@ x VDD away from the cell's own output
* while that output is past mid-rail on one side (@SIGN@ selects: high when empty, low when "-"),
* and 0 V away otherwise. The smooth step (tanh over 10 mV) keeps the transient solvable.
.subckt @CELL@ A Y VDD VSS
X0 A Yi VDD VSS @CELL@_core
B0 Y Yi V = @SHIFT@ * V(VDD,VSS) * (0.5 + 0.5 * tanh(@SIGN@(V(Yi,VSS) - 0.5 * V(VDD,VSS)) / 0.01))
.ends
