* Swelk bench deck (bench/dc_supply.sp): DC current from VDD to VSS of a cell with no logic (tap,
* fill) at the corner's VDD: a DC sweep of the supply from 0 to VDD, read at VDD. Filled in by bench/lib.tcl
* (bench::dc_supply): fields between at-signs are replaced, nothing else. rshunt puts 1e15 ohm from
* each node to ground, so that the floating well and substrate nodes of a tapless cell have a DC
* path; it adds VDD / 1e15 ohm (about 1 fA) to the current drawn from VDD.
* cell @CELL@, corner @CORNER@, netlist @NETLIST@
@CORNER_LINES@
.include @NETLIST@
Vdd vdd 0 @VDD@
Vss vss 0 0
Xdut @PINS@ @CELL@
.option rshunt=1e15
.dc Vdd 0 @VDD@ @VDD@
.meas dc i_vdd find i(Vdd) at=@VDD@
.meas dc i_vss find i(Vss) at=@VDD@
.end
