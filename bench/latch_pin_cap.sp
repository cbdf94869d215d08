* Swelk bench deck (bench/latch_pin_cap.sp): the delay-equivalent capacitance of a latch's input
* pin (Swelk specification, §6.6), as bench/pin_cap.sp measures it for a one-input cell: the same
* fixed driver, an inverter of the kit's devices with the sizes of the kit's sg13g2_inv_1 (nmos
* 0.74/0.13 um, pmos 1.12/0.13 um), drives the pin while the cell's output drives a grounded load;
* identical copies of the driver, on the same input, each drive one grounded capacitor of the sweep.
* The latch's other pins are PWL sources (a latch must be set into a state before the measured
* edges: bench/latch_entries.tcl writes them). The drivers' input (din) is a PWL whose measured
* edges lie after TD: it falls (the pin rises) and then rises (the pin falls).
* Measured: the 50 % delay from the drivers' input to the pin and to each capacitor, for both
* measured edges; the pin's and the output's levels before each measured edge and at the end.
* Filled in by bench/latch_entries.tcl: fields between at-signs are replaced, nothing else.
* SWEEP_LINES holds, for each capacitor k, its driver (xsk, into node sk) and its capacitor (csk);
* SWEEP_MEAS its two delay measurements (dsr_k, dsf_k).
* cell @CELL@, corner @CORNER@, netlist @NETLIST@, run @RUN@
@CORNER_LINES@
.include @NETLIST@
Vdd vdd 0 @VDD@
Vss vss 0 0
Vdrv din 0 PWL(@PWL_DIN@)
@OTHER_SOURCES@
* The fixed driver, the same as bench/pin_cap.sp's.
.subckt swelk_bench_driver a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
xdrv din pin vdd vss swelk_bench_driver
Xdut @PINS@ @CELL@
Cl out 0 @LOAD@p
@SWEEP_LINES@
.option method=gear
* A PWL corner on the grid of equal steps that ngspice walks is otherwise reached through a last step
* of some 1e-21 s in which the run stops ("Timestep too small"; the project's findings list).
.option minbreak=1e-16
* The run stops 20.5 steps after the last measured time (bench::stop_time in bench/lib.tcl says why).
.tran @STEP@n @TSTOP@n 0 @STEP@n
.meas tran d_pin_rise trig v(din) val=@VMID@ fall=1 td=@TD@n targ v(pin) val=@VMID@ rise=1 td=@TD@n
.meas tran d_pin_fall trig v(din) val=@VMID@ rise=1 td=@TD@n targ v(pin) val=@VMID@ fall=1 td=@TD@n
@SWEEP_MEAS@
.meas tran v_pin_lo find v(pin) at=@T1@n
.meas tran v_pin_hi find v(pin) at=@T2@n
.meas tran v_pin_end find v(pin) at=@TLAST@n
.meas tran v_out_1 find v(out) at=@T1@n
.meas tran v_out_2 find v(out) at=@T2@n
.meas tran v_out_end find v(out) at=@TLAST@n
.end
