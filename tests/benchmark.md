# Swelk build and test time per cell, and the §4 library projected

Made by `tclsh tests/benchmark.tcl -results build/benchmark/test-results-j1.tsv` at commit f0d99073c60c, 2026-12-17.
Build steps: measured now in /work/wt-runner/build/benchmark/build (make -j1, one target at a time; make's own start, 0.2 s, taken off each). Test case times: build/benchmark/test-results-j1.tsv (333 cases).

## Build time per cell (s, one job each)

| cell | layout | drc | lvs | pex | verilog | datasheet | char_typ | char_slow | sum |
|---|---|---|---|---|---|---|---|---|---|
| swinv_1 | 1.1 | 16.7 | 3.5 | 0.4 | 0.0 | 0.2 | 16.0 | 15.0 | 52.9 |
| swtap | 1.0 | 18.0 | 3.6 | 0.3 | 0.0 | 0.1 | 0.0 | 1.0 | 24.1 |
| swfill_1 | 1.1 | 17.0 | 4.2 | 0.3 | 0.1 | 0.2 | 0.0 | 0.0 | 22.8 |
| swfill_2 | 0.8 | 13.6 | 4.7 | 0.2 | 0.0 | 0.2 | 0.0 | 0.0 | 19.6 |
| swfill_4 | 1.0 | 12.1 | 4.5 | 0.3 | 0.1 | 0.2 | 1.0 | 0.0 | 19.2 |

Library-wide steps (s): drc_array 16.5, xor 0.4, lef 1.5, char_typ 0.1, char_slow 0.6, block_flow 39.7, block_drc 61.5, block_lvs 5.5, block_sta 0.1.

## Test time per cell (s, sum of case times)

| cell | its evidence cases (items cell.<cell>.*) | other cases naming it |
|---|---|---|
| swinv_1 | 15.0 | 42.1 |
| swtap | 1.2 | 0.1 |
| swfill_1 | 1.2 | 0.1 |
| swfill_2 | 1.2 | 7.7 |
| swfill_4 | 1.3 | 0.1 |

Library-wide cases (gates, faults, block; those naming a cell included): 181.9 s. Longest case: 23.8 s (DRC fault: a Metal1 spacing cut below rule M1.b in swinv_1 is caught alone and in the array).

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
| now (measured cells) | 5 | 4.4 min | 2.1 min | 2.2 min | 3.4 min | 0.4 min | 1.7 min |
| §4 with the second ring | 22 | 80.0 min | 36.5 min | 41.1 min | 66.0 min | 8.3 min | 33.0 min |

- now (measured cells): the characterization stage is 2 jobs (one a corner) of 0.3 min and 0.3 min. With one job a cell and corner the build wall would be 2.1 min on 8 cores and 2.2 min on 2.
- §4 with the second ring: the characterization stage is 2 jobs (one a corner) of 34.7 min and 32.5 min. With one job a cell and corner the build wall would be 10.3 min on 8 cores and 40.0 min on 2.
