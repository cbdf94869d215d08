* Test input of tests/4_cells/40_resim.tcl, written for the project: a stand-in for a one-input
* inverting cell, to check the bench's delay-equivalent capacitance (bench/pin_cap.sp) on a pin
* whose load is known. Fields between at-signs are replaced by the test.
* The input pin A carries @CPIN@ fF to VSS, and @CDIR@ fF more through a clamp: a capacitor to a
* node that a diode holds near VSS while the pin rises and that floats while it falls (the node
* starts at VSS, and the bench's one rise comes before its one fall). So the pin is about
* CPIN + CDIR while it rises and CPIN while it falls; the diode's clamp (tens of mV) takes a few
* per cent off CDIR's share up to the pin's 50 % crossing. The diode's model has no temperature
* dependence (EG=0, XTI=0), so both corners see the same load.
* The output Y is an ideal inverter of A (a voltage-controlled source), which draws nothing from A.
.subckt @CELL@ A Y VDD VSS
Cpin A VSS @CPIN@f
Cdir A ndir @CDIR@f
Ddir ndir VSS swelk_test_clamp
.model swelk_test_clamp D (IS=1e-12 N=0.03 EG=0 XTI=0)
Einv Y VSS VDD A 1
.ends
