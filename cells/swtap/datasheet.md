# swtap

Swelk datasheet of swtap (Swelk specification, §4 and §5). Written by make datasheet (tclsh scripts/datasheet/write.tcl -cell swtap) at commit 62a1c886e29c;
every figure below is read from a Liberty file named in the Runs section, and
scripts/datasheet/check.tcl checks each one against that file. Regenerate, never edit: make datasheet-update.

## Function

No logic: well and substrate taps only (an ntap1 strip on VDD, a ptap1 ring on VSS).

## Pins

| pin | direction |
|---|---|
| VDD | supply (power) |
| VSS | supply (ground) |

Sized beside: no kit cell. The kit has no cell of this kind (Swelk specification, §4), so this
datasheet gives Swelk's figures alone.

## Corner typ: mos_tt, 1.20 V, 25 C

No input pin: no capacitance, delay, transition or internal energy figures.

| figure | unit | swtap | run |
|---|---|---|---|
| area | um^2 | 4.8384 | [1] |
| leakage (cell_leakage_power) | pW | 0 | [1] |

## Corner slow: mos_ss, 1.08 V, 125 C

No input pin: no capacitance, delay, transition or internal energy figures.

| figure | unit | swtap | run |
|---|---|---|---|
| area | um^2 | 4.8384 | [2] |
| leakage (cell_leakage_power) | pW | 0 | [2] |

## Supply noise

Not measured: cells/noise.tsv, the table of the supply-noise bench (Swelk specification, §8.4:
peak current and charge drawn from VDD per input edge, beside the kit cell; reports/noise.md),
has no row for swtap, which has no input. This datasheet holds no supply-noise figure.

## Runs

[1] Swelk, typ: liberty/swelk_typ_1p20V_25C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl typ); its last commit: 874cd17.
[2] Swelk, slow: liberty/swelk_slow_1p08V_125C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl slow); its last commit: 874cd17.
