# swinv_1

Swelk datasheet of swinv_1 (Swelk specification, §4 and §5). Written by make datasheet (tclsh scripts/datasheet/write.tcl -cell swinv_1) at commit 03bf6486fd0b;
every figure below is read from a Liberty file named in the Runs section, and
scripts/datasheet/check.tcl checks each one against that file. Regenerate, never edit: make datasheet-update.

## Function

Y = !A (Liberty function)

## Pins

| pin | direction |
|---|---|
| A | input |
| Y | output |
| VDD | supply (power) |
| VSS | supply (ground) |

Sized beside: the kit's sg13g2_inv_1, at the same corner, input slew and load.

The two columns come from two characterizations. Swelk's input capacitance is the whole charge
drawn from the input over an edge, divided by VDD, averaged over the table's points (the
output's Miller charge included), and its internal energy is the supply charge less the
load's; the kit's Liberty does not say how its figures were measured. The kit's column is
therefore a reference, not a measurement under Swelk's bench.

## Corner typ: mos_tt, 1.20 V, 25 C

Input slew 0.0966 ns (20-80 %), load 0.0243123 pF: the reference point of bench/reference.tsv, a point of the Swelk tables.

| figure | unit | swinv_1 | sg13g2_inv_1 | run |
|---|---|---|---|---|
| area | um^2 | 9.6768 | 5.4432 | [1] [2] |
| A input capacitance | pF | 0.0049425 | 0.0028675 | [1] [2] |
| A->Y delay, output rising (cell_rise) | ns | 0.12322 | 0.13001 | [1] [2] |
| A->Y delay, output falling (cell_fall) | ns | 0.10964 | 0.12005 | [1] [2] |
| A->Y output transition, rising (rise_transition) | ns | 0.10966 | 0.11355 | [1] [2] |
| A->Y output transition, falling (fall_transition) | ns | 0.082421 | 0.091346 | [1] [2] |
| A->Y internal energy, output rising (rise_power) | pJ | 0.0028437 | 0.0017153 | [1] [2] |
| A->Y internal energy, output falling (fall_power) | pJ | 0.0026375 | 0.001756 | [1] [2] |
| leakage, mean of the input states (cell_leakage_power) | pW | 60.093 | 63.003 | [1] [2] |

## Corner slow: mos_ss, 1.08 V, 125 C

Input slew 0.0966 ns (20-80 %), load 0.0156726 pF: the reference point of bench/reference.tsv, a point of the Swelk tables.

| figure | unit | swinv_1 | sg13g2_inv_1 | run |
|---|---|---|---|---|
| area | um^2 | 9.6768 | 5.4432 | [3] [4] |
| A input capacitance | pF | 0.0047495 | 0.0027026 | [3] [4] |
| A->Y delay, output rising (cell_rise) | ns | 0.13368 | 0.13195 | [3] [4] |
| A->Y delay, output falling (cell_fall) | ns | 0.1224 | 0.12514 | [3] [4] |
| A->Y output transition, rising (rise_transition) | ns | 0.1153 | 0.11645 | [3] [4] |
| A->Y output transition, falling (fall_transition) | ns | 0.091989 | 0.097071 | [3] [4] |
| A->Y internal energy, output rising (rise_power) | pJ | 0.0023145 | 0.0013711 | [3] [4] |
| A->Y internal energy, output falling (fall_power) | pJ | 0.0021598 | 0.0013863 | [3] [4] |
| leakage, mean of the input states (cell_leakage_power) | pW | 304.16 | 306.52 | [3] [4] |

## Supply noise

Not measured yet. The supply-noise study (Swelk specification, §8.4: peak supply current and
charge per clock edge beside the kit cell) is a later issue; this datasheet holds no
supply-noise figure, for Swelk or for the kit.

## Runs

[1] Swelk, typ: liberty/swelk_typ_1p20V_25C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl typ); its last commit: 3ec27a1.
[2] Kit, typ: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_inv_1, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swinv_1) at commit 03bf6486fd0b; tables looked up bilinearly at the Swelk reference point.
[3] Swelk, slow: liberty/swelk_slow_1p08V_125C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl slow); its last commit: 3ec27a1.
[4] Kit, slow: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, cell sg13g2_inv_1, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swinv_1) at commit 03bf6486fd0b; tables looked up bilinearly at the Swelk reference point.
