* swtspcn_1: clock-high-evaluate TSPC dynamic latch (Swelk specification, §4 item 2): while CLK = 1,
* Q = A & B; while CLK = 0, Q holds. Schematic written by hand (not derived from the layout), after
* the CMOS TSPC N-block of "TSPC BiCMOS dynamic latch logic", sections II and III.
* - Stage 1, the NMOS logic unit: MP0 precharges node x to VDD while CLK = 0; MN0 (A) and MN1 (B),
*   two stacked devices, and the clock foot MN2 discharge it while CLK = 1 if A & B. The unit's
*   internal node m is precharged to VDD - Vtn by the NMOS MN3, not to VDD, while CLK = 0: MN3's gate
*   is clkb, the clock inverted in the cell by MP5/MN9, so that it is off while the unit evaluates.
*   (With its gate on x, as first drawn, MN3 drove m against the grounded B and clock-foot stack
*   while CLK = 1, A = 0, B = 1: 64 uA at typ, found by the characterizer's leakage run.)
* - Stage 2: MP1 pulls qi up once x has fallen; MN4 (CLK) and MN5 (x) pull it down while CLK = 1 and
*   x is high. While CLK = 0 neither drives qi.
* - The keeper: MP2/MN6 invert qi to qb, and the small feedback inverter MP3/MN7 holds qi from qb.
* - The half keeper of x: MP6 (gate qi) holds x at VDD while qi is low, so that x, precharged high
*   and floating while CLK = 1 with A & B = 0, does not drift down by leakage (at slow it went from
*   1.13 V to 0.67 V in 1 ms without it, into the level where Q starts to move). The logic unit's
*   stack overpowers it when A & B = 1.
* - The output inverter MP4/MN8: Q = !qb = qi.
* Pin order: inputs, outputs, VDD, VSS.
.SUBCKT swtspcn_1 CLK A B Q VDD VSS
MP0 x CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN0 x A m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 m B f VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 f CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 VDD clkb m VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP1 qi x VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN4 qi CLK n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 n2 x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 qb qi VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN6 qb qi VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3 qi qb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN7 qi qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP4 Q qb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN8 Q qb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 clkb CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN9 clkb CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP6 x qi VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ENDS
