# swinv_4

Swelk datasheet of swinv_4 (Swelk specification, §4 and §5). Written by make datasheet (tclsh scripts/datasheet/write.tcl -cell swinv_4) at commit 62a1c886e29c;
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

Peak current and charge drawn from VDD on each input edge (Swelk specification, §8.4; §4), swinv_4
beside the kit's sg13g2_inv_4, both from their extracted netlists, from the supply-noise report [5]
(not from a Liberty file), whose independent bench (scripts/noise/check.tcl) checks every figure.
The report states the window of each edge and that leakage is not taken out. Its conditions:

- corner: typ (mos_tt, 1.20 V, 25 C)
- input edge: 0.05 ns (20-80 %): the Swelk specification's slew convention (§2), in which the block's 0.05 ns clock transition (§7) reaches a cell; a raised cosine, VDD (1 - cos(pi t / L)) / 2 over L = 0.12205 ns (0-100 %), smooth where a linear ramp's corners would make the supply current jump
- load: 0.005 pF, a grounded capacitor on the output

| figure | unit | swinv_4 | sg13g2_inv_4 | Swelk / kit | run |
|---|---|---|---|---|---|
| peak current drawn from VDD, input rising | uA | 38.436 | 36.681 | 1.048 | [5] |
| charge drawn from VDD, input rising | fC | -5.1011 | -5.1438 | 0.9917 | [5] |
| peak current drawn from VDD, input falling | uA | 518.55 | 518.95 | 0.9992 | [5] |
| charge drawn from VDD, input falling | fC | 21.394 | 21.319 | 1.004 | [5] |

Not judged: §8.4's targets (peak ratio at most 0.75, charge ratio at most 1.0) are the latches'
and clock gates' items; an inverter's or buffer's ratios are reported without a verdict.

## Runs

[1] Swelk, typ: liberty/swelk_typ_1p20V_25C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl typ); its last commit: 874cd17.
[2] Kit, typ: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_inv_4, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swinv_4) at commit 62a1c886e29c; tables looked up bilinearly at the Swelk reference point.
[3] Swelk, slow: liberty/swelk_slow_1p08V_125C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl slow); its last commit: 874cd17.
[4] Kit, slow: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, cell sg13g2_inv_4, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swinv_4) at commit 62a1c886e29c; tables looked up bilinearly at the Swelk reference point.
[5] Supply noise, typ: reports/noise.md, made by make noise (tclsh scripts/noise/noise.tcl) at commit 307ab2cbd3ea; its last commit: 7cb528d.
