# swtspcn_1

Swelk datasheet of swtspcn_1 (Swelk specification, §4 and §5). Written by make datasheet (tclsh scripts/datasheet/write.tcl -cell swtspcn_1) at commit 62a1c886e29c;
every figure below is read from a Liberty file named in the Runs section, and
scripts/datasheet/check.tcl checks each one against that file. Regenerate, never edit: make datasheet-update.

## Function

Q = IQ (Liberty function)

IQ, IQN: a latch, enable CLK, data (A&B) (Liberty latch group): transparent while CLK = 1.

What the circuit does (and the Verilog model states): at the opening (rising) edge of CLK, Q takes
A & B; while CLK = 1 a rising A & B is followed, a falling one is not (the logic unit is
precharged while CLK = 0 and can only discharge while CLK = 1: Q stays 1 until the next opening
edge); while CLK = 0, Q holds. A falling A & B must therefore be settled before the opening edge,
a rising one before the closing (falling) edge less the setup time.

## Pins

| pin | direction |
|---|---|
| CLK | input |
| A | input |
| B | input |
| Q | output |
| VDD | supply (power) |
| VSS | supply (ground) |

Sized beside: the kit's sg13g2_dlhq_1, at the same corner, input slew and load.

The kit's pins are named otherwise; the two latch groups pair them: CLK beside GATE, Q beside Q, A beside D, B beside D. Each row
names Swelk's pins; the kit's column gives the paired pin's figure (A and B share the kit's one
data pin D: the kit latch has one data input where swtspcn_1 has the AND of two).

The two columns come from two characterizations: Swelk's from its own (README, Liberty entry
types), while the kit's Liberty does not say how its figures were measured; the kit's column is
a reference, not a measurement under Swelk's bench. Constraints are read at the reference
slew on both the constrained and the related pin; a kit figure its Liberty lacks is "none".
No row gives a data pin's falling arc: in swtspcn_1 a falling A & B while CLK = 1 makes no output edge.

## Corner typ: mos_tt, 1.20 V, 25 C

Input slew 0.0966 ns (20-80 %), load 0.0242459 pF: the reference point of bench/reference.tsv, a point of the Swelk tables.

| figure | unit | swtspcn_1 | sg13g2_dlhq_1 | run |
|---|---|---|---|---|
| area | um^2 | 48.384 | 30.845 | [1] [2] |
| CLK input capacitance | pF | 0.0064579 | 0.0022834 | [1] [2] |
| A input capacitance | pF | 0.0016781 | 0.0022826 | [1] [2] |
| B input capacitance | pF | 0.0017612 | 0.0022826 | [1] [2] |
| CLK->Q delay, output rising (cell_rise) | ns | 0.47152 | 0.2533 | [1] [2] |
| CLK->Q delay, output falling (cell_fall) | ns | 0.30678 | 0.25345 | [1] [2] |
| CLK->Q output transition, rising (rise_transition) | ns | 0.11354 | 0.10618 | [1] [2] |
| CLK->Q output transition, falling (fall_transition) | ns | 0.094226 | 0.080936 | [1] [2] |
| A->Q delay, output rising, CLK = 1 (cell_rise) | ns | 0.45521 | 0.2792 | [1] [2] |
| A->Q output transition, rising, CLK = 1 (rise_transition) | ns | 0.11352 | 0.1062 | [1] [2] |
| B->Q delay, output rising, CLK = 1 (cell_rise) | ns | 0.4702 | 0.2792 | [1] [2] |
| B->Q output transition, rising, CLK = 1 (rise_transition) | ns | 0.11352 | 0.1062 | [1] [2] |
| A setup to CLK falling, A rising (setup_falling rise_constraint) | ns | 0.27338 | 0.11763 | [1] [2] |
| A hold after CLK falling, A rising (hold_falling rise_constraint) | ns | -0.2519 | -0.10802 | [1] [2] |
| A setup to CLK rising, A falling (setup_rising fall_constraint) | ns | -0.061733 | none | [1] [2] |
| A hold after CLK rising, A falling (hold_rising fall_constraint) | ns | 0.11077 | none | [1] [2] |
| B setup to CLK falling, B rising (setup_falling rise_constraint) | ns | 0.28635 | 0.11763 | [1] [2] |
| B hold after CLK falling, B rising (hold_falling rise_constraint) | ns | -0.26181 | -0.10802 | [1] [2] |
| B setup to CLK rising, B falling (setup_rising fall_constraint) | ns | -0.054455 | none | [1] [2] |
| B hold after CLK rising, B falling (hold_rising fall_constraint) | ns | 0.10085 | none | [1] [2] |
| CLK minimum pulse width, high (min_pulse_width_high) | ns | 0.2432 | 0.20082 | [1] [2] |
| CLK minimum pulse width, low (min_pulse_width_low) | ns | 0.1729 | none | [1] [2] |
| leakage, mean of the input states (cell_leakage_power) | pW | 204.07 | 368.54 | [1] [2] |

## Corner slow: mos_ss, 1.08 V, 125 C

Input slew 0.0966 ns (20-80 %), load 0.0156069 pF: the reference point of bench/reference.tsv, a point of the Swelk tables.

| figure | unit | swtspcn_1 | sg13g2_dlhq_1 | run |
|---|---|---|---|---|
| area | um^2 | 48.384 | 30.845 | [3] [4] |
| CLK input capacitance | pF | 0.0061309 | 0.002129 | [3] [4] |
| A input capacitance | pF | 0.0016029 | 0.0021335 | [3] [4] |
| B input capacitance | pF | 0.0016573 | 0.0021335 | [3] [4] |
| CLK->Q delay, output rising (cell_rise) | ns | 0.68569 | 0.34114 | [3] [4] |
| CLK->Q delay, output falling (cell_fall) | ns | 0.43716 | 0.35239 | [3] [4] |
| CLK->Q output transition, rising (rise_transition) | ns | 0.12515 | 0.11301 | [3] [4] |
| CLK->Q output transition, falling (fall_transition) | ns | 0.11363 | 0.092923 | [3] [4] |
| A->Q delay, output rising, CLK = 1 (cell_rise) | ns | 0.65382 | 0.38112 | [3] [4] |
| A->Q output transition, rising, CLK = 1 (rise_transition) | ns | 0.12516 | 0.11295 | [3] [4] |
| B->Q delay, output rising, CLK = 1 (cell_rise) | ns | 0.6823 | 0.38112 | [3] [4] |
| B->Q output transition, rising, CLK = 1 (rise_transition) | ns | 0.12518 | 0.11295 | [3] [4] |
| A setup to CLK falling, A rising (setup_falling rise_constraint) | ns | 0.38211 | 0.17894 | [3] [4] |
| A hold after CLK falling, A rising (hold_falling rise_constraint) | ns | -0.35162 | -0.16395 | [3] [4] |
| A setup to CLK rising, A falling (setup_rising fall_constraint) | ns | -0.0025875 | none | [3] [4] |
| A hold after CLK rising, A falling (hold_rising fall_constraint) | ns | 0.14341 | none | [3] [4] |
| B setup to CLK falling, B rising (setup_falling rise_constraint) | ns | 0.40726 | 0.17894 | [3] [4] |
| B hold after CLK falling, B rising (hold_falling rise_constraint) | ns | -0.37134 | -0.16395 | [3] [4] |
| B setup to CLK rising, B falling (setup_rising fall_constraint) | ns | -0.054341 | none | [3] [4] |
| B hold after CLK rising, B falling (hold_rising fall_constraint) | ns | 0.13008 | none | [3] [4] |
| CLK minimum pulse width, high (min_pulse_width_high) | ns | 0.35885 | 0.23595 | [3] [4] |
| CLK minimum pulse width, low (min_pulse_width_low) | ns | 0.23526 | none | [3] [4] |
| leakage, mean of the input states (cell_leakage_power) | pW | 909.87 | 1700.6 | [3] [4] |

## Dynamic hold

How long the nodes that swtspcn_1 leaves floating, or holds with its keeper, keep Q on its rail
(Swelk specification, §5), from the dynamic-hold report [5] (not from a Liberty file), whose
independent bench (scripts/bench/dynamic_hold_check.tcl) checks every case and figure. The report
states its cases and the binding one. Its conditions:

- corner: slow (mos_ss, 1.08 V, 125 C)
- netlist: $BUILD/pex/swtspcn_1/swtspcn_1_pex.spice (make pex: the extracted RC netlist)

| figure | unit | swtspcn_1 | sg13g2_dlhq_1 | case | run |
|---|---|---|---|---|---|
| dynamic hold time, the least of the report's cases | ns | 50687.1 | none | x_low_A | [5] |
| lowest clock rate that follows, 50 % duty | Hz | 9864.43 | none | x_low_A | [5] |

The kit's column is none: sg13g2_dlhq_1 is a static latch, with no node left floating.

## Supply noise

Peak current and charge drawn from VDD on each clock edge, in four clock cycles (Swelk specification, §8.4; §4), swtspcn_1
beside the kit's sg13g2_dlhq_1, both from their extracted netlists, from the supply-noise report [6]
(not from a Liberty file), whose independent bench (scripts/noise/check.tcl) checks every figure.
The report states the window of each edge and that leakage is not taken out. Its conditions:

- corner: typ (mos_tt, 1.20 V, 25 C)
- input edge: 0.05 ns (20-80 %): the Swelk specification's slew convention (§2), in which the block's 0.05 ns clock transition (§7) reaches a cell; a raised cosine, VDD (1 - cos(pi t / L)) / 2 over L = 0.12205 ns (0-100 %), smooth where a linear ramp's corners would make the supply current jump
- load: 0.005 pF, a grounded capacitor on the output
- clock edge: 0.05 ns (20-80 %), the same raised cosine as the input edge, on the clock pin; the data pins change together, with the same edge, in the clock's low phase
- latch pins: swtspcn_1's clock CLK, data A and B, output Q; the kit's sg13g2_dlhq_1: GATE takes CLK, D takes A, D takes B, output Q
- latch cycles: both cells are transparent or evaluate while the clock is high and hold while it is low, so Q switches only on a rising clock edge in both; a cycle is a rising clock edge and the falling edge 2.0 ns later, which closes it and changes Q in neither; a falling edge's rows are those of the cycle it closes. The clock rises at 0.5 ns and every 6.0 ns after; the first cycle, with the data at 0, sets Q to 0 and is not measured. Then: data rises at 4.5 ns; 'switches 0 to 1' (all data pins 1, Q 0 before the rising edge, 1 after it) at 6.5 ns; 'steady at 1' (data 1 = Q) at 12.5 ns; data falls at 16.5 ns; 'switches 1 to 0' (data 0, Q 1 before, 0 after) at 18.5 ns; 'steady at 0' (data 0 = Q) at 24.5 ns. The data is settled 2.0 ns before each rising edge, as swtspcn_1 needs (a falling A & B is not followed once its logic unit has evaluated)
- latch windows: each clock edge's charge is taken over 2.0 ns from the start of its ramp (a rising edge's to the falling edge; a falling edge's to the next data slot); no data edge lies in a window

| figure | unit | swtspcn_1 | sg13g2_dlhq_1 | Swelk / kit | run |
|---|---|---|---|---|---|
| peak current drawn from VDD, clock rising, switches 0 to 1 | uA | 149.52 | 202.65 | 0.7378 | [6] |
| charge drawn from VDD, clock rising, switches 0 to 1 | fC | 39.014 | 27.263 | 1.431 | [6] |
| peak current drawn from VDD, clock rising, steady at 1 | uA | 136.04 | 148.58 | 0.9156 | [6] |
| charge drawn from VDD, clock rising, steady at 1 | fC | 10.198 | 8.1691 | 1.248 | [6] |
| peak current drawn from VDD, clock rising, switches 1 to 0 | uA | 121.85 | 139.28 | 0.8749 | [6] |
| charge drawn from VDD, clock rising, switches 1 to 0 | fC | 16.961 | 22.829 | 0.743 | [6] |
| peak current drawn from VDD, clock rising, steady at 0 | uA | 21.248 | 134.87 | 0.1575 | [6] |
| charge drawn from VDD, clock rising, steady at 0 | fC | -1.091 | 7.3152 | -0.1491 | [6] |
| peak current drawn from VDD, clock falling, switches 0 to 1 | uA | 105.03 | 106.2 | 0.989 | [6] |
| charge drawn from VDD, clock falling, switches 0 to 1 | fC | 13.243 | 10.876 | 1.218 | [6] |
| peak current drawn from VDD, clock falling, steady at 1 | uA | 105.03 | 105.34 | 0.9971 | [6] |
| charge drawn from VDD, clock falling, steady at 1 | fC | 13.244 | 10.66 | 1.242 | [6] |
| peak current drawn from VDD, clock falling, switches 1 to 0 | uA | 49.982 | 111.2 | 0.4495 | [6] |
| charge drawn from VDD, clock falling, switches 1 to 0 | fC | 4.2667 | 12.396 | 0.3442 | [6] |
| peak current drawn from VDD, clock falling, steady at 0 | uA | 49.98 | 111.02 | 0.4502 | [6] |
| charge drawn from VDD, clock falling, steady at 0 | fC | 4.213 | 11.541 | 0.365 | [6] |

Judged (§8.4, §10: Swelk / kit at most 0.75 for the peak current, 1.0 for the charge), on the
greatest of the eight ratios of each kind, as the report [6] judges them:

- Target noise.swtspcn_1.peak: greatest ratio 0.9971 at clock falling, steady at 1, limit 0.75: missed.
- Target noise.swtspcn_1.charge: greatest ratio 1.431 at clock rising, switches 0 to 1, limit 1.0: missed.

## Runs

[1] Swelk, typ: liberty/swelk_typ_1p20V_25C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl typ); its last commit: 874cd17.
[2] Kit, typ: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_dlhq_1, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swtspcn_1) at commit 62a1c886e29c; tables looked up bilinearly at the Swelk reference point.
[3] Swelk, slow: liberty/swelk_slow_1p08V_125C.lib, made by make liberty (tclsh scripts/liberty/characterize.tcl slow); its last commit: 874cd17.
[4] Kit, slow: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, cell sg13g2_dlhq_1, read by make datasheet (tclsh scripts/datasheet/write.tcl -cell swtspcn_1) at commit 62a1c886e29c; tables looked up bilinearly at the Swelk reference point.
[5] Dynamic hold, slow: reports/dynamic_hold.md, made by tclsh scripts/bench/dynamic_hold.tcl at commit 307ab2cbd3ea; its last commit: 7cb528d.
[6] Supply noise, typ: reports/noise.md, made by make noise (tclsh scripts/noise/noise.tcl) at commit 307ab2cbd3ea; its last commit: 7cb528d.
