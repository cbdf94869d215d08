# swbuf_4

Swelk datasheet of swbuf_4 (Swelk specification, §4 and §5). Written by make datasheet (tclsh scripts/datasheet/write.tcl -cell swbuf_4) at commit 62a1c886e29c;
every figure below is read from a Liberty file named in the Runs section, and
scripts/datasheet/check.tcl checks each one against that file. Regenerate, never edit: make datasheet-update.

## Function

X = A (Liberty function)

## Pins

| pin | direction |
|---|---|
| A | input |
| X | output |
| VDD | supply (power) |
| VSS | supply (ground) |

Sized beside: the kit's sg13g2_buf_4, at the same corner, input slew and load.

The two columns come from two characterizations. Swelk's input capacitance is the load the
pin puts on its driver: 2 Q / VDD with Q the charge drawn from the input up to its 50 %
crossing, averaged over the table's points (README, Liberty entry types), and its internal
energy is the supply charge less the load's; the kit's Liberty does not say how its figures
were measured. The kit's column is therefore a reference, not a measurement under Swelk's bench.

## Corner typ: mos_tt, 1.20 V, 25 C

Input slew 0.0966 ns (20-80 %), load 0.0964041 pF: the reference point of bench/reference.tsv, a point of the Swelk tables.

| figure | unit | swbuf_4 | sg13g2_buf_4 | run |
|---|---|---|---|---|
| area | um^2 | 24.192 | 14.515 | [1] [2] |
| A input capacitance | pF | 0.004164 | 0.0037021 | [1] [2] |
| A->X delay, output rising (cell_rise) | ns | 0.1906 | 0.19132 | [1] [2] |
| A->X delay, output falling (cell_fall) | ns | 0.16997 | 0.16665 | [1] [2] |
| A->X output transition, rising (rise_transition) | ns | 0.11247 | 0.11026 | [1] [2] |
| A->X output transition, falling (fall_transition) | ns | 0.088764 | 0.086404 | [1] [2] |
| A->X delay, rising minus falling (cell_rise - cell_fall) | ns | 0.020631 | 0.024669 | [1] [2] |
| A->X internal energy, output rising (rise_power) | pJ | 0.022681 | 0.018925 | [1] [2] |
| A->X internal energy, output falling (fall_power) | pJ | 0.022768 | 0.019388 | [1] [2] |
| leakage, mean of the input states (cell_leakage_power) | pW | 317.08 | 337.35 | [1] [2] |

## Corner slow: mos_ss, 1.08 V, 125 C

Input slew 0.0966 ns (20-80 %), load 0.0622203 pF: the reference point of bench/reference.tsv, a point of the Swelk tables.

| figure | unit | swbuf_4 | sg13g2_buf_4 | run |
|---|---|---|---|---|
| area | um^2 | 24.192 | 14.515 | [3] [4] |
| A input capacitance | pF | 0.0039127 | 0.0034637 | [3] [4] |
| A->X delay, output rising (cell_rise) | ns | 0.24056 | 0.23285 | [3] [4] |
| A->X delay, output falling (cell_fall) | ns | 0.21452 | 0.20256 | [3] [4] |
| A->X output transition, rising (rise_transition) | ns | 0.12222 | 0.12031 | [3] [4] |
| A->X output transition, falling (fall_transition) | ns | 0.10291 | 0.099275 | [3] [4] |
| A->X delay, rising minus falling (cell_rise - cell_fall) | ns | 0.026047 | 0.030286 | [3] [4] |
| A->X internal energy, output rising (rise_power) | pJ | 0.01791 | 0.014588 | [3] [4] |
| A->X internal energy, output falling (fall_power) | pJ | 0.017947 | 0.015025 | [3] [4] |
| leakage, mean of the input states (cell_leakage_power) | pW | 1636 | 1653.2 | [3] [4] |

## Supply noise

Peak current and charge drawn from VDD on each input edge (Swelk specification, §8.4; §4), swbuf_4
beside the kit's sg13g2_buf_4, both from their extracted netlists, from the supply-noise report [5]
(not from a Liberty file), whose independent bench (scripts/noise/check.tcl) checks every figure.
The report states the window of each edge and that leakage is not taken out. Its conditions:

- corner: typ (mos_tt, 1.20 V, 25 C)
- input edge: 0.05 ns (20-80 %): the Swelk specification's slew convention (§2), in which the block's 0.05 ns clock transition (§7) reaches a cell; a raised cosine, VDD (1 - cos(pi t / L)) / 2 over L = 0.12205 ns (0-100 %), smooth where a linear ramp's corners would make the supply current jump
- load: 0.005 pF, a grounded capacitor on the output

| figure | unit | swbuf_4 | sg13g2_buf_4 | Swelk / kit | run |
|---|---|---|---|---|---|
| peak current drawn from VDD, input rising | uA | 353.44 | 351.86 | 1.004 | [5] |
| charge drawn from VDD, input rising | fC | 20.347 | 19.31 | 1.054 | [5] |
| peak current drawn from VDD, input falling | uA | 231.39 | 236.22 | 0.9796 | [5] |
| charge drawn from VDD, input falling | fC | 20.924 | 20.507 | 1.02 | [5] |

Not judged: §8.4's targets (peak ratio at most 0.75, charge ratio at most 1.0) are the latches'
and clock gates' items; an inverter's or buffer's ratios are reported without a verdict.

## Runs

[1] Swelk, typ: liberty/swelk_typ_1p20V_25C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl typ); its last commit: 874cd17.
[2] Kit, typ: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_buf_4, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swbuf_4) at commit 62a1c886e29c; tables looked up bilinearly at the Swelk reference point.
[3] Swelk, slow: liberty/swelk_slow_1p08V_125C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl slow); its last commit: 874cd17.
[4] Kit, slow: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, cell sg13g2_buf_4, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swbuf_4) at commit 62a1c886e29c; tables looked up bilinearly at the Swelk reference point.
[5] Supply noise, typ: reports/noise.md, made by make noise (tclsh scripts/noise/noise.tcl) at commit 307ab2cbd3ea; its last commit: 7cb528d.
