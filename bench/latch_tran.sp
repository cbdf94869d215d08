* Swelk bench deck (bench/latch_tran.sp): one transient of a latch for the independent bench's
* entry checks (bench/latch_entries.tcl). The clock (c) and the two data pins (d1, d2) are PWL
* sources of linear ramps; the output drives a grounded load. What each run measures (delays,
* transitions, the charges VDD delivers and VSS sinks over a window, levels, average currents) is
* written by the procedure that fills the deck, in MEAS.
* Filled in by bench/latch_entries.tcl: fields between at-signs are replaced, nothing else.
* cell @CELL@, corner @CORNER@, netlist @NETLIST@, run @RUN@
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
* A PWL corner on the grid of equal steps that ngspice walks is otherwise reached through a last step
* of some 1e-21 s in which the run stops ("Timestep too small"; the project's findings list).
.option minbreak=1e-16
* The run stops 20.5 steps after the last measured time (bench::stop_time in bench/lib.tcl says why).
.tran @STEP@n @TSTOP@n 0 @STEP@n
@MEAS@
.end
