* Swelk bench deck (bench/latch_search.sp): copies of a latch side by side in one transient, each
* driven by its own PWL sources (the clock and the two data pins: linear ramps whose 20-80 % time is
* the slew asked for) and loaded by its own grounded capacitor on the output. The copies share only
* the ideal supplies, so each one is the run of one point of a search (bench/latch_search.tcl).
* Measured, for each copy: the output at the start of its timed edges, at its end and its extreme
* between the two; the time at which the output first crosses its arrival level; the 20-80 % time of
* the first copy's timed edges; the key nodes inside the cell at the start and the end. A run after
* a clock history starts from the history's end state: .ic lines of every node of the cell instance
* and of its output net (without uic: held in the operating point, released at t = 0). A history
* run (its start or its rest) measures every node of the cell instance instead.
* Filled in by bench/latch_search.tcl: fields between at-signs are replaced, nothing else.
* cell @CELL@, corner @CORNER@, netlist @NETLIST@
* @WHAT@
@CORNER_LINES@
.include @NETLIST@
Vdd vdd 0 @VDD@
Vss vss 0 0
@COPIES@
.option method=gear
* A PWL corner on the grid of equal steps that ngspice walks is otherwise reached through a last step
* of some 1e-21 s in which the run stops ("Timestep too small"; the project's findings list): seen
* in the narrow history's close runs of A at (1.263, 0.3294), the pin's ramp ending at 6.001 ns with
* 2 ps steps, at both corners. Four runs of the short, settled and narrow histories at slow gave
* the same measurements to every printed digit with and without it (trial runs, not kept).
.option minbreak=1e-16
* The largest step: a twenty-fifth of the deck's fastest ramp, at most 2 ps; the rest of a history
* run's hold, a two-hundredth of it (bench/latch_search.tcl). The run stops 20.5 steps after the last
* measured time (bench::stop_time in bench/lib.tcl says why).
.tran @STEP@n @TSTOP@n 0 @STEP@n
@MEAS@
.end
