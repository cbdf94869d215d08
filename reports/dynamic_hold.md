# Dynamic hold of swtspcn_1

Swelk specification, §5: a dynamic latch states the longest hold time of its dynamic nodes at
the slow corner. Made by tclsh scripts/bench/dynamic_hold.tcl (make dynamic-hold; the run line below gives its options) at
commit 307ab2cbd3ea. Regenerate, never edit: make dynamic-hold-update. Every case and figure is
checked by the independent bench scripts/bench/dynamic_hold_check.tcl (the leakage current of
the node against its capacitance, from DC sweeps and a slow ramp).

## Conditions

- corner: slow (mos_ss, 1.08 V, 125 C)
- netlist: $BUILD/pex/swtspcn_1/swtspcn_1_pex.spice (make pex: the extracted RC netlist)
- output load: 0.005 pF (Swelk specification, §7, output load)
- input edges: linear ramps of 0.1 ns (0-100 %); CLK rises at 1 ns with A = B = Q's level before the case; a case started by CLK rising has CLK fall at 3 ns and A, B move to its levels at 4 ns; every start edge at 6 ns
- criterion: Q leaves its rail by 10 % of VDD (0.108 V), timed from the start edge's 50 % crossing; watched from 5.0 ns after the start edge
- span: 1 ms watched in each case; a case whose output stays on its rail that long is "held"
- run: tclsh scripts/bench/dynamic_hold.tcl -netlist $BUILD/pex/swtspcn_1/swtspcn_1_pex.spice -corner slow -span 1e6

## Cases

| case | what | node | Q | time to leave the rail (ns) | x 5 ns after the start edge (V) | x at the end (V) |
|---|---|---|---|---|---|---|
| x_high_00 | x floats high, A = 0, B = 0: CLK rises with A & B = 0, Q = 1 before | x | 0 | held | 1.0800 | 1.0800 |
| x_high_01 | x floats high, A = 0, B = 1: CLK rises with A & B = 0, Q = 1 before | x | 0 | held | 1.0800 | 1.0800 |
| x_high_10 | x floats high, A = 1, B = 0: CLK rises with A & B = 0, Q = 1 before | x | 0 | held | 1.0800 | 1.0800 |
| x_low_A | x floats low: A falls while CLK = 1 after Q = 1 (B = 1) | x | 1 | 50687.1 | -0.1261 | 1.0800 |
| x_low_B | x floats low: B falls while CLK = 1 after Q = 1 (A = 1) | x | 1 | 69677 | -0.0714 | 1.0800 |
| qi_kept_0 | qi kept: CLK falls after Q = 0 (A = B = 0) and stays 0 | qi | 0 | held | 1.0800 | 1.0800 |
| qi_kept_1 | qi kept: CLK falls after Q = 1 (A = B = 1) and stays 0 | qi | 1 | held | 1.0799 | 1.0800 |

## Figures

| figure | value | case |
|---|---|---|
| dynamic hold time (ns), the least of the cases | 50687.1 | x_low_A |
| lowest clock rate that follows, 50 % duty (Hz) | 9864.43 | x_low_A |

## Reading

The binding case is x_low_A: x floats low: A falls while CLK = 1 after Q = 1 (B = 1). The output leaves its rail 50.69 us
after the start edge, so the clock may stay high for less than that, and at 50 % duty the latch
follows clock rates down to 9.864 kHz.
Held for the whole span of 1 ms: x_high_00, x_high_01, x_high_10, qi_kept_0, qi_kept_1.
A case "x floats low" arises only when A & B falls while CLK = 1, which the circuit does not follow
(the precharged unit: Q stays 1, as the Verilog model states). With A & B falling only while
CLK = 0 those cases do not arise, and every other case held for the whole span: the latch then
follows clock rates down to 1 / (2 x span) = 500 Hz at least (a longer span was not simulated).
