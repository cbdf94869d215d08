# Supply noise per input edge and per clock edge

Swelk specification, §8.4 (supply noise) and §4 ("sized beside"): the peak current and the charge
drawn from VDD on each input edge of a logic cell and each clock edge of a latch, for each cell of
cells/noise.tsv and the kit cell it is sized beside.
Made by make noise (tclsh scripts/noise/noise.tcl) at commit 307ab2cbd3ea. Regenerate, never edit:
make noise-update. Each figure is checked by the independent bench scripts/noise/check.tcl.

## Conditions

- corner: typ (mos_tt, 1.20 V, 25 C)
- input edge: 0.05 ns (20-80 %): the Swelk specification's slew convention (§2), in which the block's 0.05 ns clock transition (§7) reaches a cell; a raised cosine, VDD (1 - cos(pi t / L)) / 2 over L = 0.12205 ns (0-100 %), smooth where a linear ramp's corners would make the supply current jump
- load: 0.005 pF, a grounded capacitor on the output
- netlists: the extracted RC netlists (Magic, the doubled coupling taken out, each net within 1 % of a plain C extraction): Swelk cells from make pex, kit cells extracted the same way from the kit's GDS into the build folder (make pex-kit)
- window: each input edge's charge is taken from the start of its ramp to the start of the next ramp (or the end): 2.0 ns; the input rises at 0.5 ns and falls 2.0 ns later
- leakage: not taken out (the charge is all that VDD delivers in the window); the settled VDD current at a window's end, flowing for the whole window, would be at most 0.0096 % of that window's charge
- peak: the greatest current out of the VDD source into the cell in the window
- clock edge: 0.05 ns (20-80 %), the same raised cosine as the input edge, on the clock pin; the data pins change together, with the same edge, in the clock's low phase
- latch pins: swtspcn_1's clock CLK, data A and B, output Q; the kit's sg13g2_dlhq_1: GATE takes CLK, D takes A, D takes B, output Q
- latch cycles: both cells are transparent or evaluate while the clock is high and hold while it is low, so Q switches only on a rising clock edge in both; a cycle is a rising clock edge and the falling edge 2.0 ns later, which closes it and changes Q in neither; a falling edge's rows are those of the cycle it closes. The clock rises at 0.5 ns and every 6.0 ns after; the first cycle, with the data at 0, sets Q to 0 and is not measured. Then: data rises at 4.5 ns; 'switches 0 to 1' (all data pins 1, Q 0 before the rising edge, 1 after it) at 6.5 ns; 'steady at 1' (data 1 = Q) at 12.5 ns; data falls at 16.5 ns; 'switches 1 to 0' (data 0, Q 1 before, 0 after) at 18.5 ns; 'steady at 0' (data 0 = Q) at 24.5 ns. The data is settled 2.0 ns before each rising edge, as swtspcn_1 needs (a falling A & B is not followed once its logic unit has evaluated)
- latch windows: each clock edge's charge is taken over 2.0 ns from the start of its ramp (a rising edge's to the falling edge; a falling edge's to the next data slot); no data edge lies in a window
- latch leakage: not taken out; the settled VDD current at a window's end, flowing for the whole window, would add at most 0.12 fC to a window's charge (the steady-at-0 cycles of a cell may draw charges of that order)

## Figures

| cell | input edge | peak current drawn from VDD (uA) | charge drawn from VDD (fC) |
|---|---|---|---|
| swinv_1 | rising | 12.291 | -0.96164 |
| swinv_1 | falling | 175.78 | 10.613 |
| sg13g2_inv_1 | rising | 11.585 | -0.93881 |
| sg13g2_inv_1 | falling | 172.8 | 10.155 |
| swinv_4 | rising | 38.436 | -5.1011 |
| swinv_4 | falling | 518.55 | 21.394 |
| sg13g2_inv_4 | rising | 36.681 | -5.1438 |
| sg13g2_inv_4 | falling | 518.95 | 21.319 |
| swbuf_4 | rising | 353.44 | 20.347 |
| swbuf_4 | falling | 231.39 | 20.924 |
| sg13g2_buf_4 | rising | 351.86 | 19.31 |
| sg13g2_buf_4 | falling | 236.22 | 20.507 |

## Swelk beside kit

| cell | kit cell | input edge | peak ratio (Swelk / kit) | charge ratio (Swelk / kit) |
|---|---|---|---|---|
| swinv_1 | sg13g2_inv_1 | rising | 1.061 | 1.024 |
| swinv_1 | sg13g2_inv_1 | falling | 1.017 | 1.045 |
| swinv_4 | sg13g2_inv_4 | rising | 1.048 | 0.9917 |
| swinv_4 | sg13g2_inv_4 | falling | 0.9992 | 1.004 |
| swbuf_4 | sg13g2_buf_4 | rising | 1.004 | 1.054 |
| swbuf_4 | sg13g2_buf_4 | falling | 0.9796 | 1.02 |

## Latch figures

| cell | clock edge | Q in the cycle | peak current drawn from VDD (uA) | charge drawn from VDD (fC) |
|---|---|---|---|---|
| swtspcn_1 | rising | switches 0 to 1 | 149.52 | 39.014 |
| swtspcn_1 | rising | steady at 1 | 136.04 | 10.198 |
| swtspcn_1 | rising | switches 1 to 0 | 121.85 | 16.961 |
| swtspcn_1 | rising | steady at 0 | 21.248 | -1.091 |
| swtspcn_1 | falling | switches 0 to 1 | 105.03 | 13.243 |
| swtspcn_1 | falling | steady at 1 | 105.03 | 13.244 |
| swtspcn_1 | falling | switches 1 to 0 | 49.982 | 4.2667 |
| swtspcn_1 | falling | steady at 0 | 49.98 | 4.213 |
| sg13g2_dlhq_1 | rising | switches 0 to 1 | 202.65 | 27.263 |
| sg13g2_dlhq_1 | rising | steady at 1 | 148.58 | 8.1691 |
| sg13g2_dlhq_1 | rising | switches 1 to 0 | 139.28 | 22.829 |
| sg13g2_dlhq_1 | rising | steady at 0 | 134.87 | 7.3152 |
| sg13g2_dlhq_1 | falling | switches 0 to 1 | 106.2 | 10.876 |
| sg13g2_dlhq_1 | falling | steady at 1 | 105.34 | 10.66 |
| sg13g2_dlhq_1 | falling | switches 1 to 0 | 111.2 | 12.396 |
| sg13g2_dlhq_1 | falling | steady at 0 | 111.02 | 11.541 |

## Latches beside kit

| cell | kit cell | clock edge | Q in the cycle | peak ratio (Swelk / kit) | charge ratio (Swelk / kit) |
|---|---|---|---|---|---|
| swtspcn_1 | sg13g2_dlhq_1 | rising | switches 0 to 1 | 0.7378 | 1.431 |
| swtspcn_1 | sg13g2_dlhq_1 | rising | steady at 1 | 0.9156 | 1.248 |
| swtspcn_1 | sg13g2_dlhq_1 | rising | switches 1 to 0 | 0.8749 | 0.743 |
| swtspcn_1 | sg13g2_dlhq_1 | rising | steady at 0 | 0.1575 | -0.1491 |
| swtspcn_1 | sg13g2_dlhq_1 | falling | switches 0 to 1 | 0.989 | 1.218 |
| swtspcn_1 | sg13g2_dlhq_1 | falling | steady at 1 | 0.9971 | 1.242 |
| swtspcn_1 | sg13g2_dlhq_1 | falling | switches 1 to 0 | 0.4495 | 0.3442 |
| swtspcn_1 | sg13g2_dlhq_1 | falling | steady at 0 | 0.4502 | 0.365 |

## Targets

§8.4's targets (§10: supply-noise ratio Swelk / kit, peak current at most 0.75, charge per edge at most
1.0), judged for each latch on the greatest of its eight ratios of each kind (two clock edges, four
cycles). Item: the row of the specification's item list; verdict: met or missed.

| item | cell | kit cell | greatest ratio | at (clock edge, Q in the cycle) | limit | verdict |
|---|---|---|---|---|---|---|
| noise.swtspcn_1.peak | swtspcn_1 | sg13g2_dlhq_1 | 0.9971 | falling, steady at 1 | 0.75 | missed |
| noise.swtspcn_1.charge | swtspcn_1 | sg13g2_dlhq_1 | 1.431 | rising, switches 0 to 1 | 1.0 | missed |

Missed (§8.4: the cells that miss a target are printed):
- swtspcn_1: peak ratio 0.9971 at falling, steady at 1, above 0.75 (noise.swtspcn_1.peak)
- swtspcn_1: charge ratio 1.431 at rising, switches 0 to 1, above 1.0 (noise.swtspcn_1.charge)

Not judged: §8.4's targets (peak ratio at most 0.75, charge ratio at most 1.0, §10) are items of
the latches and clock gates (noise.<cell>.peak and noise.<cell>.charge of the specification's item
list). These inverters and buffers are reported beside their kit cells without a verdict.
