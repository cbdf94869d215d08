* Swelk bench deck (bench/latch_seq.sp): the latch sequence of bench/latch.tcl on a netlist. Each of
* the clock (c) and the two data pins (d1, d2) is a PWL source of linear ramps whose 20-80 % time is
* the Liberty input slew; the output drives a grounded load. Measured: each step's output level at
* its end and a fifth of the settling gap earlier, the 50 %-to-50 % delay of each output edge that a
* step causes (from that step's edge), and the clock's 20-80 % time.
* Filled in by bench/latch.tcl (bench::latch::sim): fields between at-signs are replaced, nothing else.
* cell @CELL@, corner @CORNER@, netlist @NETLIST@
@CORNER_LINES@
.include @NETLIST@
Vdd vdd 0 @VDD@
Vss vss 0 0
Vc c 0 PWL(@PWL_C@)
Vd1 d1 0 PWL(@PWL_D1@)
Vd2 d2 0 PWL(@PWL_D2@)
Xdut @PINS@ @CELL@
Cl out 0 @LOAD@p
.option method=gear
* The run stops 20.5 steps after the last measured time (bench::stop_time in bench/lib.tcl says why).
.tran @STEP@n @TSTOP@n 0 @STEP@n
@MEAS@
.end
