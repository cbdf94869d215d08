# Supply noise per input edge

Swelk specification, §8.4 (supply noise) and §4 ("sized beside"): the peak current and the charge
drawn from VDD on each input edge, for each cell of cells/noise.tsv and the kit cell it is sized
beside. Made by make noise (tclsh scripts/noise/noise.tcl) at commit 08dc5be6a871. Regenerate, never
edit: make noise-update. Each figure is checked by the independent bench scripts/noise/check.tcl.

## Conditions

- corner: typ (mos_tt, 1.20 V, 25 C)
- input edge: 0.05 ns (20-80 %): the Swelk specification's slew convention (§2), in which the block's 0.05 ns clock transition (§7) reaches a cell; a raised cosine, VDD (1 - cos(pi t / L)) / 2 over L = 0.12205 ns (0-100 %), smooth where a linear ramp's corners would make the supply current jump
- load: 0.005 pF, a grounded capacitor on the output
- netlists: the extracted RC netlists (Magic, the doubled coupling taken out, each net within 1 % of a plain C extraction): Swelk cells from make pex, kit cells extracted the same way from the kit's GDS into the build folder (make pex-kit)
- window: each input edge's charge is taken from the start of its ramp to the start of the next ramp (or the end): 2.0 ns; the input rises at 0.5 ns and falls 2.0 ns later
- leakage: not taken out (the charge is all that VDD delivers in the window); the settled VDD current at a window's end, flowing for the whole window, would be at most 0.0096 % of that window's charge
- peak: the greatest current out of the VDD source into the cell in the window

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

Not judged: §8.4's targets (peak ratio at most 0.75, charge ratio at most 1.0, §10) are items of
the latches and clock gates (noise.<cell>.peak and noise.<cell>.charge of the specification's item
list). These inverters and buffers are reported beside their kit cells without a verdict.
