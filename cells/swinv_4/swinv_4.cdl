* swinv_4: Y = !A. Schematic written by hand (not derived from the layout).
* Sized beside sg13g2_inv_4: four fingers a device, 2.96 um NMOS and 4.48 um PMOS in all.
* Pin order: inputs, outputs, VDD, VSS.
.SUBCKT swinv_4 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
