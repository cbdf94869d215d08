* swtie: HI = 1 and LO = 0. Schematic written by hand (not derived from the layout).
* No gate is tied to a rail (Swelk specification, §4): MP0 pulls HI to VDD with its gate on LO,
* MN0 pulls LO to VSS with its gate on HI, and the diode-connected MN1 pulls LO low from any other
* state at power-up, after which the pair holds itself (MN1 is then off).
* Pin order: outputs, VDD, VSS.
.SUBCKT swtie HI LO VDD VSS
MP0 HI LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 LO HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 LO LO VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS
