# swfill_2

Swelk datasheet of swfill_2 (Swelk specification, §4 and §5). Written by make datasheet (tclsh scripts/datasheet/write.tcl -cell swfill_2) at commit 62a1c886e29c;
every figure below is read from a Liberty file named in the Runs section, and
scripts/datasheet/check.tcl checks each one against that file. Regenerate, never edit: make datasheet-update.

## Function

No logic: a fill (spacer) cell that carries the rails across a gap in a row.

## Pins

| pin | direction |
|---|---|
| VDD | supply (power) |
| VSS | supply (ground) |

Sized beside: the kit's sg13g2_fill_2, at the same corner.

## Corner typ: mos_tt, 1.20 V, 25 C

No input pin: no capacitance, delay, transition or internal energy figures.

| figure | unit | swfill_2 | sg13g2_fill_2 | run |
|---|---|---|---|---|
| area | um^2 | 4.8384 | 3.6288 | [1] [2] |
| leakage (cell_leakage_power) | pW | 0 | 0 | [1] [2] |

## Corner slow: mos_ss, 1.08 V, 125 C

No input pin: no capacitance, delay, transition or internal energy figures.

| figure | unit | swfill_2 | sg13g2_fill_2 | run |
|---|---|---|---|---|
| area | um^2 | 4.8384 | 3.6288 | [3] [4] |
| leakage (cell_leakage_power) | pW | 0 | 0 | [3] [4] |

## Supply noise

Not measured: cells/noise.tsv, the table of the supply-noise bench (Swelk specification, §8.4:
peak current and charge drawn from VDD per input edge, beside the kit cell; reports/noise.md),
has no row for swfill_2, which has no input. This datasheet holds no supply-noise figure.

## Runs

[1] Swelk, typ: liberty/swelk_typ_1p20V_25C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl typ); its last commit: 874cd17.
[2] Kit, typ: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_fill_2, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swfill_2) at commit 62a1c886e29c.
[3] Swelk, slow: liberty/swelk_slow_1p08V_125C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl slow); its last commit: 874cd17.
[4] Kit, slow: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, cell sg13g2_fill_2, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swfill_2) at commit 62a1c886e29c.
