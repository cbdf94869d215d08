# swinv_4

Swelk datasheet of swinv_4 (Swelk specification, §4 and §5). Written by make datasheet (tclsh scripts/datasheet/write.tcl -cell swinv_4) at commit 67379ae5d0da (with uncommitted changes);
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

Sized beside: the kit's sg13g2_inv_4, at the same corner, input slew and load.

The two columns come from two characterizations. Swelk's input capacitance is the load the
pin puts on its driver: 2 Q / VDD with Q the charge drawn from the input up to its 50 %
crossing, averaged over the table's points (README, Liberty entry types), and its internal
energy is the supply charge less the load's; the kit's Liberty does not say how its figures
were measured. The kit's column is therefore a reference, not a measurement under Swelk's bench.

## Corner typ: mos_tt, 1.20 V, 25 C

Input slew 0.0966 ns (20-80 %), load 0.0969439 pF: the reference point of bench/reference.tsv, a point of the Swelk tables.

| figure | unit | swinv_4 | sg13g2_inv_4 | run |
|---|---|---|---|---|
| area | um^2 | 16.934 | 10.886 | [1] [2] |
| A input capacitance | pF | 0.01233 | 0.011221 | [1] [2] |
| A->Y delay, output rising (cell_rise) | ns | 0.11968 | 0.12924 | [1] [2] |
| A->Y delay, output falling (cell_fall) | ns | 0.10694 | 0.11971 | [1] [2] |
| A->Y output transition, rising (rise_transition) | ns | 0.10601 | 0.11268 | [1] [2] |
| A->Y output transition, falling (fall_transition) | ns | 0.080384 | 0.091173 | [1] [2] |
| A->Y delay, rising minus falling (cell_rise - cell_fall) | ns | 0.01274 | 0.0095327 | [1] [2] |
| A->Y internal energy, output rising (rise_power) | pJ | 0.0077297 | 0.006339 | [1] [2] |
| A->Y internal energy, output falling (fall_power) | pJ | 0.0074182 | 0.0058733 | [1] [2] |
| leakage, mean of the input states (cell_leakage_power) | pW | 240.37 | 251.89 | [1] [2] |

## Corner slow: mos_ss, 1.08 V, 125 C

Input slew 0.0966 ns (20-80 %), load 0.0627665 pF: the reference point of bench/reference.tsv, a point of the Swelk tables.

| figure | unit | swinv_4 | sg13g2_inv_4 | run |
|---|---|---|---|---|
| area | um^2 | 16.934 | 10.886 | [3] [4] |
| A input capacitance | pF | 0.011651 | 0.010552 | [3] [4] |
| A->Y delay, output rising (cell_rise) | ns | 0.12806 | 0.1289 | [3] [4] |
| A->Y delay, output falling (cell_fall) | ns | 0.11765 | 0.12254 | [3] [4] |
| A->Y output transition, rising (rise_transition) | ns | 0.10905 | 0.11457 | [3] [4] |
| A->Y output transition, falling (fall_transition) | ns | 0.087514 | 0.095803 | [3] [4] |
| A->Y delay, rising minus falling (cell_rise - cell_fall) | ns | 0.010406 | 0.0063632 | [3] [4] |
| A->Y internal energy, output rising (rise_power) | pJ | 0.0061844 | 0.0049093 | [3] [4] |
| A->Y internal energy, output falling (fall_power) | pJ | 0.0059745 | 0.0045109 | [3] [4] |
| leakage, mean of the input states (cell_leakage_power) | pW | 1216.4 | 1225.7 | [3] [4] |

## Supply noise

Not measured yet. The supply-noise study (Swelk specification, §8.4: peak supply current and
charge per clock edge beside the kit cell) is a later issue; this datasheet holds no
supply-noise figure, for Swelk or for the kit.

## Runs

[1] Swelk, typ: liberty/swelk_typ_1p20V_25C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl typ); its last commit: 67379ae, with uncommitted changes.
[2] Kit, typ: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_inv_4, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swinv_4) at commit 67379ae5d0da (with uncommitted changes); tables looked up bilinearly at the Swelk reference point.
[3] Swelk, slow: liberty/swelk_slow_1p08V_125C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl slow); its last commit: 67379ae, with uncommitted changes.
[4] Kit, slow: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, cell sg13g2_inv_4, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swinv_4) at commit 67379ae5d0da (with uncommitted changes); tables looked up bilinearly at the Swelk reference point.
