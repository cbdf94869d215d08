* Test input (tests/cases/swtspcn_1/stand_in.spice): a transistor-level stand-in of the hand-written
* schematic cells/swtspcn_1/swtspcn_1.cdl for simulation before the layout's extracted netlist exists:
* the schematic's M lines as X lines (ngspice reaches the kit's MOS models as subcircuits), no
* parasitics. The schematic's own comments follow.
* swtspcn_1: clock-high-evaluate TSPC dynamic latch (Swelk specification, §4 item 2): while CLK = 1,
* Q = A & B; while CLK = 0, Q holds. Schematic written by hand (not derived from the layout), after
* the CMOS TSPC N-block of "TSPC BiCMOS dynamic latch logic", sections II and III.
* - Stage 1, the NMOS logic unit: MP0 precharges node x to VDD while CLK = 0; MN0 (A) and MN1 (B),
*   two stacked devices, and the clock foot MN2 discharge it while CLK = 1 if A & B. The unit's
*   internal node m is precharged to VDD - Vtn by the NMOS MN3 (gate on x), not to VDD.
* - Stage 2: MP1 pulls qi up once x has fallen; MN4 (CLK) and MN5 (x) pull it down while CLK = 1 and
*   x is high. While CLK = 0 neither drives qi.
* - The keeper: MP2/MN6 invert qi to qb, and the small feedback inverter MP3/MN7 holds qi from qb.
* - The output inverter MP4/MN8: Q = !qb = qi.
* Pin order: inputs, outputs, VDD, VSS.
.SUBCKT swtspcn_1 CLK A B Q VDD VSS
XMP0 x CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN0 x A m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN1 m B f VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 f CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN3 VDD x m VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP1 qi x VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN4 qi CLK n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN5 n2 x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 qb qi VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN6 qb qi VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP3 qi qb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN7 qi qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP4 Q qb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN8 Q qb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
