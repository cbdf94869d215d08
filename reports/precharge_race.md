# Precharge race of swtspcn_1

Swelk specification, §8.1: the clock edge is swept slower and slower until a TSPC latch without its
keeper (a bench variant of swtspcn_1) loses its level, its output leaving its rail by more than 10 % of
VDD; swtspcn_1 must hold at that slope and at every faster one ("TSPC BiCMOS dynamic latch logic",
section III, Fig. 4). Made by tclsh scripts/study/precharge_race.tcl (make precharge-race; the run line below gives its options) at
commit 317a63f365e4. Regenerate, never edit: make precharge-race-update.

## Conditions

- corner typ: mos_tt, 1.20 V, 25 C
- corner slow: mos_ss, 1.08 V, 125 C
- latch judged: $BUILD/pex/swtspcn_1/swtspcn_1_pex.spice (make pex: the extracted RC netlist)
- unkept variant: written by the study from $BUILD/pex/swtspcn_1/swtspcn_1_pex.spice with the keeper's feedback inverter (MP3/MN7 of the schematic, qb -> qi) removed, found by its connections: X12 (nmos), X14 (pmos); MP2/MN6 and the half keeper MP6 stay
- output load: 0.005 pF on each Q (Swelk specification, §7)
- clock edge: a linear ramp; the slope is its 20-80 % time (0-100 % = slope / 0.6); setting edges 0.05 ns; largest time step a 300th of the ramp's 0-100 % time, at least 2 ps
- slopes: 0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 45 ns, then 100, 200, 500, 1000 ns only while the unkept variant has not failed
- criterion: the excursion is the greatest distance of Q from its rail, either way, from the edge's start to 3.0 ns after its end, in % of VDD; a latch fails a case above 10.00 %; a latch's figure at a slope is its worst case
- run: tclsh scripts/study/precharge_race.tcl -netlist $BUILD/pex/swtspcn_1/swtspcn_1_pex.spice -unkept_from $BUILD/pex/swtspcn_1/swtspcn_1_pex.spice -corners {typ slow}

## Cases

| case | edge | Q | what |
|---|---|---|---|
| fall_q1_ab11 | fall | 1 | CLK falls, Q = 1, A = B = 1 |
| fall_q1_a0 | fall | 1 | CLK falls, Q = 1, A fell to 0 while CLK = 1 (B = 1) |
| fall_q1_b0 | fall | 1 | CLK falls, Q = 1, B fell to 0 while CLK = 1 (A = 1) |
| fall_q0 | fall | 0 | CLK falls, Q = 0, A = B = 0 |
| rise_q1 | rise | 1 | CLK rises, Q = 1, A = B = 1 (Q stays 1) |
| rise_q0 | rise | 0 | CLK rises, Q = 0, A = B = 0 (Q stays 0) |

## Sweep

| corner | slope (ns) | unkept: excursion (% of VDD) | unkept: worst case | swtspcn_1: excursion (% of VDD) | swtspcn_1: worst case |
|---|---|---|---|---|---|
| typ | 0.05 | 1.69 | rise_q1 | 0.70 | rise_q1 |
| typ | 0.1 | 1.19 | rise_q1 | 0.57 | rise_q1 |
| typ | 0.2 | 0.85 | rise_q1 | 0.34 | rise_q1 |
| typ | 0.5 | 0.65 | rise_q1 | 0.13 | rise_q1 |
| typ | 1 | 0.81 | rise_q1 | 0.05 | rise_q1 |
| typ | 2 | 45.31 | rise_q1 | 0.02 | rise_q1 |
| typ | 5 | 101.65 | rise_q1 | 0.01 | fall_q1_a0 |
| typ | 10 | 100.90 | rise_q1 | 0.00 | fall_q1_ab11 |
| typ | 20 | 101.55 | rise_q1 | 0.00 | fall_q1_ab11 |
| typ | 45 | 101.51 | rise_q1 | 0.00 | fall_q1_a0 |
| slow | 0.05 | 1.47 | rise_q1 | 0.64 | rise_q1 |
| slow | 0.1 | 1.24 | rise_q1 | 0.59 | rise_q1 |
| slow | 0.2 | 0.86 | rise_q1 | 0.43 | rise_q1 |
| slow | 0.5 | 0.63 | rise_q1 | 0.19 | rise_q1 |
| slow | 1 | 0.54 | rise_q1 | 0.08 | rise_q1 |
| slow | 2 | 0.93 | rise_q1 | 0.03 | rise_q1 |
| slow | 5 | 102.66 | rise_q1 | 0.01 | rise_q1 |
| slow | 10 | 101.42 | rise_q1 | 0.00 | fall_q1_a0 |
| slow | 20 | 102.04 | rise_q1 | 0.00 | fall_q1_ab11 |
| slow | 45 | 102.51 | rise_q1 | 0.00 | fall_q1_a0 |

## Cases at each corner

The fastest slope at which the unkept variant fails each case, and swtspcn_1's greatest excursion in that case over the slopes run.

| corner | case | unkept first fails at (ns) | unkept excursion there (% of VDD) | swtspcn_1: greatest excursion (% of VDD) | at (ns) |
|---|---|---|---|---|---|
| typ | fall_q1_ab11 | 20 | 100.00 | 0.03 | 0.05 |
| typ | fall_q1_a0 | 10 | 100.01 | 0.04 | 0.05 |
| typ | fall_q1_b0 | 10 | 100.01 | 0.03 | 0.05 |
| typ | fall_q0 | held | - | 0.04 | 0.05 |
| typ | rise_q1 | 2 | 45.31 | 0.70 | 0.05 |
| typ | rise_q0 | held | - | 0.04 | 0.05 |
| slow | fall_q1_ab11 | 45 | 100.01 | 0.06 | 0.05 |
| slow | fall_q1_a0 | 20 | 100.01 | 0.06 | 0.05 |
| slow | fall_q1_b0 | 20 | 100.01 | 0.06 | 0.05 |
| slow | fall_q0 | held | - | 0.06 | 0.05 |
| slow | rise_q1 | 5 | 102.66 | 0.64 | 0.05 |
| slow | rise_q0 | held | - | 0.07 | 0.05 |

## Verdict

| corner | unkept first fails at (ns) | case | swtspcn_1: greatest excursion at that slope and faster (% of VDD) | at (ns) | verdict |
|---|---|---|---|---|---|
| typ | 2 | rise_q1 | 0.70 | 0.05 | PASS |
| slow | 5 | rise_q1 | 0.64 | 0.05 | PASS |

Overall: PASS
