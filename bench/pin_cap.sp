* Swelk bench deck (bench/pin_cap.sp): the delay-equivalent capacitance of an input pin (Swelk
* specification, §6.6). One fixed driver, an inverter of the kit's devices with the sizes of the
* kit's sg13g2_inv_1 (nmos 0.74/0.13 um, pmos 1.12/0.13 um), drives the cell's input pin while the
* cell's output drives a grounded load; identical copies of the driver, on the same input source,
* each drive one grounded capacitor of the sweep. The drivers' common input is a linear ramp whose
* 20-80 % time is the given slew: it falls at t1 (the pin rises) and rises at t2 (the pin falls).
* Measured: the 50 % delay from the drivers' input to the pin and to each capacitor, for both
* edges; the pin's and the cell output's levels before each edge and at the end (settled).
* Filled in by bench/lib.tcl (bench::pin_cap): fields between at-signs are replaced, nothing else.
* SWEEP_LINES holds, for each capacitor k, its driver (xsk, into node sk) and its capacitor
* (csk); SWEEP_MEAS its two delay measurements (dsr_k, dsf_k).
* cell @CELL@, corner @CORNER@, netlist @NETLIST@
@CORNER_LINES@
.include @NETLIST@
Vdd vdd 0 @VDD@
Vss vss 0 0
Vdrv din 0 PWL(0 @VDD@ @T1@n @VDD@ @T1R@n 0 @T2@n 0 @T2R@n @VDD@)
* The fixed driver, written here once.
.subckt swelk_bench_driver a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
* The driver of the pin.
xdrv din pin vdd vss swelk_bench_driver
Xdut @PINS@ @CELL@
Cl out 0 @LOAD@p
* The sweep.
@SWEEP_LINES@
.option method=gear
* The run stops 20.5 steps after the last measured time (bench::stop_time in bench/lib.tcl says why).
.tran @STEP@n @TSTOP@n 0 @STEP@n
.meas tran d_pin_rise trig v(din) val=@VMID@ fall=1 targ v(pin) val=@VMID@ rise=1
.meas tran d_pin_fall trig v(din) val=@VMID@ rise=1 targ v(pin) val=@VMID@ fall=1
@SWEEP_MEAS@
.meas tran v_pin_lo find v(pin) at=@T1@n
.meas tran v_pin_hi find v(pin) at=@T2@n
.meas tran v_pin_end find v(pin) at=@TLAST@n
.meas tran v_out_hi find v(out) at=@T1@n
.meas tran v_out_lo find v(out) at=@T2@n
.meas tran v_out_end find v(out) at=@TLAST@n
.end
