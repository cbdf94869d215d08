* swinv_1 as a small RC netlist written by hand for tests/4_cells/22_char_robust.tcl. Not an
* extraction output: the two transistors of cells/swinv_1/swinv_1.cdl as the kit's subcircuit devices
* (X lines, as Magic's ngspice() extraction style writes them), each terminal reached from its pin
* through one resistor, and capacitances to the rails, in figures of the order of the extracted cell's.
* What it is for: with the characterizer's deck settings before the fix of its end time and
* breakpoints (.tran 1p TSTOP 0 5p, no corner of the input after the last measured time, ngspice's
* default minbreak), the bench at slew 1.263 ns and load 0.112208 pF on this netlist stopped with
* "Timestep too small" at its stop time, at typ and at slow, as on the extracted netlist; the test
* checks that this still holds before it counts the characterizer's pass on it.
.subckt swinv_1 A Y VDD VSS
X0 Y.t1 A.t1 VDD.t1 VDD.t0 sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 Y.t0 A.t0 VSS.t1 VSS.t0 sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
R0 Y Y.t0 9.3
R1 Y Y.t1 5.7
R2 A A.t1 15
R3 A A.t0 15
R4 VDD VDD.t0 8.5
R5 VDD VDD.t1 6.4
R7 VSS VSS.t0 1.07k
R8 VSS VSS.t1 8.8
C0 VDD A 0.098f
C4 A VSS 0.38f
C7 VDD.t0 VSS 0.23f
C9 A.t0 VSS 0.085f
C10 A.t1 VSS 0.11f
C11 Y.t1 VSS 0.1f
C12 Y.t0 VSS 0.078f
.ends
