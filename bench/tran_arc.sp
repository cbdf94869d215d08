* Swelk bench deck (bench/tran_arc.sp): one transient of a one-input, one-output cell. The input
* rises at t1 and falls at t2 with a linear ramp whose 20-80 % time is the Liberty input slew; the
* output drives a grounded load. Measured: delays (50 % to 50 %; each output edge from the input
* edge that causes it: the other edge for a negative-unate cell, the same edge for a positive one), output transitions (20-80 %),
* the charges that VDD delivers, VSS sinks and the input source delivers over each edge's window
* (from the start of its input ramp to the start of the next one, or the end), and the output
* near the end of each window, twice, to show that it has settled.
* Filled in by bench/lib.tcl (bench::tran): fields between at-signs are replaced, nothing else.
* cell @CELL@, corner @CORNER@, netlist @NETLIST@
@CORNER_LINES@
.include @NETLIST@
Vdd vdd 0 @VDD@
Vss vss 0 0
Vin in 0 PWL(0 0 @T1@n 0 @T1R@n @VDD@ @T2@n @VDD@ @T2R@n 0)
Xdut @PINS@ @CELL@
Cl out 0 @LOAD@p
.option method=gear
* The run stops 20.5 steps after the last measured time (bench::stop_time in bench/lib.tcl says why).
.tran @STEP@n @TSTOP@n 0 @STEP@n
.meas tran d_fall trig v(in) val=@VMID@ @IN_FOR_FALL@=1 targ v(out) val=@VMID@ fall=1
.meas tran d_rise trig v(in) val=@VMID@ @IN_FOR_RISE@=1 targ v(out) val=@VMID@ rise=1
.meas tran s_fall trig v(out) val=@V80@ fall=1 targ v(out) val=@V20@ fall=1
.meas tran s_rise trig v(out) val=@V20@ rise=1 targ v(out) val=@V80@ rise=1
.meas tran s_in_rise trig v(in) val=@V20@ rise=1 targ v(in) val=@V80@ rise=1
.meas tran q_vdd_inrise integ i(Vdd) from=@T1@n to=@T2@n
.meas tran q_vdd_infall integ i(Vdd) from=@T2@n to=@TEND@n
.meas tran q_vss_inrise integ i(Vss) from=@T1@n to=@T2@n
.meas tran q_vss_infall integ i(Vss) from=@T2@n to=@TEND@n
.meas tran q_in_rise integ i(Vin) from=@T1@n to=@T2@n
.meas tran q_in_fall integ i(Vin) from=@T2@n to=@TEND@n
.meas tran v_end_lo find v(out) at=@T1@n
.meas tran v_end_hi find v(out) at=@T2@n
.meas tran v_end_last find v(out) at=@TLAST@n
.meas tran v_set_hi find v(out) at=@TSET1@n
.meas tran v_set_last find v(out) at=@TSET2@n
.end
