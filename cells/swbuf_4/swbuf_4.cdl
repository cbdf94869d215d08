* swbuf_4: X = A, the clock-tree buffer. Schematic written by hand (not derived from the layout).
* Two stages, sized beside sg13g2_buf_4: a first inverter of 0.74 um NMOS and 1.68 um PMOS driving
* the inner node n1, and a second of four fingers a device (2.96 um NMOS, 4.48 um PMOS in all).
* Pin order: inputs, outputs, VDD, VSS.
.SUBCKT swbuf_4 A X VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
