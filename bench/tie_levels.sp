* Swelk bench deck (bench/tie_levels.sp): DC levels of a tie cell's two outputs under load.
* A current source draws @LOAD_UA@ uA from the high output into VSS and another drives @LOAD_UA@ uA
* from VDD into the low output, each pulling its output towards the other rail.
* Measured: both output levels and the current drawn from VDD.
* Filled in by bench/lib.tcl (bench::tie_levels): fields between at-signs are replaced, nothing else.
* cell @CELL@, corner @CORNER@, netlist @NETLIST@
@CORNER_LINES@
.include @NETLIST@
Vdd vdd 0 @VDD@
Vss vss 0 0
Xdut @PINS@ @CELL@
Ihi hi 0 @LOAD@
Ilo vdd lo @LOAD@
* A DC sweep of the high output's load over 0, its value and twice it; the levels are read at its
* value (@LOAD@ A), the middle point.
.dc Ihi 0 @LOAD2@ @LOAD@
.meas dc v_hi find v(hi) at=@LOAD@
.meas dc v_lo find v(lo) at=@LOAD@
.meas dc i_vdd find i(Vdd) at=@LOAD@
.end
