# swtie

Swelk datasheet of swtie (Swelk specification, §4 and §5). Written by make datasheet (tclsh scripts/datasheet/write.tcl -cell swtie) at commit 62a1c886e29c;
every figure below is read from a Liberty file named in the Runs section, and
scripts/datasheet/check.tcl checks each one against that file. Regenerate, never edit: make datasheet-update.

## Function

HI = 1 (Liberty function)
LO = 0 (Liberty function)

## Pins

| pin | direction |
|---|---|
| HI | output |
| LO | output |
| VDD | supply (power) |
| VSS | supply (ground) |

Sized beside: the kit's sg13g2_tiehi and the kit's sg13g2_tielo, at the same corner.
The kit has one tie cell for each level; swtie holds both, so it stands beside the two.

## Corner typ: mos_tt, 1.20 V, 25 C

No input pin: no capacitance, delay, transition or internal energy figures.

| figure | unit | swtie | sg13g2_tiehi | sg13g2_tielo | run |
|---|---|---|---|---|---|
| area | um^2 | 16.934 | 7.2576 | 7.2576 | [1] [2] |
| leakage (cell_leakage_power) | pW | 45.732 | 58.066 | 57.848 | [1] [2] |

## Corner slow: mos_ss, 1.08 V, 125 C

No input pin: no capacitance, delay, transition or internal energy figures.

| figure | unit | swtie | sg13g2_tiehi | sg13g2_tielo | run |
|---|---|---|---|---|---|
| area | um^2 | 16.934 | 7.2576 | 7.2576 | [3] [4] |
| leakage (cell_leakage_power) | pW | 10.594 | 14.339 | 12.601 | [3] [4] |

## Supply noise

Not measured: cells/noise.tsv, the table of the supply-noise bench (Swelk specification, §8.4:
peak current and charge drawn from VDD per input edge, beside the kit cell; reports/noise.md),
has no row for swtie, which has no input. This datasheet holds no supply-noise figure.

## Runs

[1] Swelk, typ: liberty/swelk_typ_1p20V_25C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl typ); its last commit: 874cd17.
[2] Kit, typ: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, cells sg13g2_tiehi and sg13g2_tielo, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swtie) at commit 62a1c886e29c.
[3] Swelk, slow: liberty/swelk_slow_1p08V_125C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl slow); its last commit: 874cd17.
[4] Kit, slow: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, cells sg13g2_tiehi and sg13g2_tielo, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swtie) at commit 62a1c886e29c.
