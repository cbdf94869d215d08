# Swelk build and test time per cell, and the §4 library projected

Made by `tclsh tests/benchmark.tcl -results build/benchmark/test-results-j1.tsv -out build/benchmark/benchmark.md` at commit 328ae167438b, 2026-12-17.
Build steps: measured now in build/benchmark/build (make -j1, one target at a time; make's own start, 0.2 s, taken off each). Test case times: build/benchmark/test-results-j1.tsv (368 cases).

## Build time per cell (s, one job each)

| cell | layout | drc | lvs | pex | verilog | datasheet | char_typ | char_slow | sum |
|---|---|---|---|---|---|---|---|---|---|
| swinv_1 | 1.0 | 13.8 | 4.2 | 1.1 | 0.1 | 0.2 | 14.0 | 12.0 | 46.5 |
| swtap | 1.0 | 12.9 | 5.6 | 1.1 | 0.1 | 0.0 | 1.0 | 0.0 | 21.7 |
| swfill_1 | 0.9 | 12.9 | 5.4 | 1.1 | 0.1 | 0.1 | 0.0 | 1.0 | 21.6 |
| swfill_2 | 0.9 | 13.7 | 4.1 | 1.0 | 0.1 | 0.2 | 0.0 | 0.0 | 20.0 |
| swfill_4 | 1.0 | 14.9 | 4.7 | 1.2 | 0.1 | 0.2 | 0.0 | 0.0 | 22.1 |

Library-wide steps (s): drc_array 16.2, xor 0.3, lef 1.7, char_typ 0.5, char_slow 0.3, block_flow 29.9, block_drc 50.2, block_lvs 3.4, block_sta 0.1.

## Test time per cell (s, sum of case times)

| cell | its evidence cases (items cell.<cell>.*) | other cases naming it |
|---|---|---|
| swinv_1 | 50.8 | 64.0 |
| swtap | 1.6 | 0.2 |
| swfill_1 | 1.8 | 0.1 |
| swfill_2 | 1.8 | 11.4 |
| swfill_4 | 1.7 | 0.1 |

Library-wide cases (gates, faults, block; those naming a cell included): 376.4 s. Longest case: 31.7 s (DRC fault: a Metal1 spacing cut below rule M1.b in swinv_1 is caught alone and in the array).

## Projection

Model: wall = sum over stages of max(work / cores, longest single job). Build stages: (1) layout;
(2) DRC, LVS, extraction, Verilog, datasheets, the array DRC, XOR, LEF and the block; (3) characterization,
one job a corner (as scripts/liberty/characterize.tcl runs now). Tests: one stage, a job a case (the runner's
single pool). Assumptions, stated:
- A new cell's layout, DRC, LVS, extraction, Verilog and datasheet step costs the fill cells' mean (the
  device-free part) plus swinv_1's excess over it times a factor: 6.0 for a sequential cell (items
  setup_hold), 3.0 for a mux, 1 for the other logic cells; tap and fill cells cost the measured mean.
- Characterization and the simulating test kinds (pex, resim, lib, and setup_hold and dynamic_hold, which are
  costed as swinv_1's resim cases) cost swinv_1's times 10.0 for a sequential cell, 3.0 for a mux.
- The array DRC grows with the ordered pairs above a single fill cell's run; XOR and LEF with the cells; the §7
  counter block costs 1.0 x the measured invchain. The block's flow runs on 2 cores (BLOCK_CORES) but counts
  as one job here. Library-wide test cases stay as measured; §8 studies, §8.4 noise and §9 patch cases of the new
  cells are not counted (no measure yet).

| library | cells | build work | build wall, 8 cores | build wall, 2 cores | test work | test wall, 8 cores | test wall, 2 cores |
|---|---|---|---|---|---|---|---|
| now (measured cells) | 5 | 3.9 min | 1.7 min | 2.0 min | 7.2 min | 0.9 min | 3.6 min |
| §4 with the second ring | 22 | 67.2 min | 31.8 min | 35.7 min | 183.4 min | 22.9 min | 91.7 min |

- now (measured cells): the characterization stage is 2 jobs (one a corner) of 0.3 min and 0.2 min. With one job a cell and corner the build wall would be 1.6 min on 8 cores and 2.0 min on 2.
- §4 with the second ring: the characterization stage is 2 jobs (one a corner) of 30.4 min and 26.0 min. With one job a cell and corner the build wall would be 8.5 min on 8 cores and 33.6 min on 2.
