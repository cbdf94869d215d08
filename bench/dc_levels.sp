* Swelk bench deck (bench/dc_levels.sp): DC of a one-input, one-output cell at both input levels.
* Measured: the output level and the currents drawn from VDD and from the input source, with the input at VSS and at VDD.
* Filled in by bench/lib.tcl (bench::dc_levels): fields between at-signs are replaced, nothing else.
* cell @CELL@, corner @CORNER@, netlist @NETLIST@
@CORNER_LINES@
.include @NETLIST@
Vdd vdd 0 @VDD@
Vss vss 0 0
Vin in 0 0
Xdut @PINS@ @CELL@
.dc Vin 0 @VDD@ @VDD@
.meas dc v_out_inlo find v(out) at=0
.meas dc v_out_inhi find v(out) at=@VDD@
.meas dc i_vdd_inlo find i(Vdd) at=0
.meas dc i_vdd_inhi find i(Vdd) at=@VDD@
.meas dc i_in_inhi find i(Vin) at=@VDD@
.end
