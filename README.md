# Swelk

A small clocking cell library for the IHP SG13G2 open kit, for clock networks beside LNA and VCO
blocks, where quiet supplies matter more than raw speed. What it is to be: the Swelk specification
(`../shared/spec/swelk-specification.md`); every item it asks for is a row of
`../shared/spec/items.tsv`, and every test run prints the ones not yet met (the unmet list).

## Two commands on a fresh machine

    make -j$(nproc)          # builds the library into build/: every cell, view and report
    make -j$(nproc) test     # builds, then runs the tests (tests/run.tcl); .ci/run calls this

Both need `PDK_ROOT` (the folder holding `ihp-sg13g2`), `PYTHON_EXE` (a Python with KLayout's
module, for the kit's `run_drc.py` and `run_lvs.py`) and `FLOW_HOME` (OpenROAD-flow-scripts), and
on PATH: magic 8.3, netgen, klayout, ngspice 45, openroad, sta, yosys, iverilog and verilator 5, as
the `chip` machine has them. `.ci/run` installs Debian's packages it uses (tcl, tcllib, make,
patch) and stops with a message if a tool that no registry here serves is missing.

The tests end with the unmet list and a line `N passed, N failed`; the run fails if any case fails.
They run side by side, each case in a worker of its own and its own run folder
(`$BUILD/tests/run/<level>/<file>/<case number>/`), as many at once as make's `-j` (or
`tclsh tests/run.tcl -j N ?LEVEL ...?`; without either, `SWELK_TEST_JOBS` or the number of cores).
The output keeps the file and case order, whatever order the cases end in; each level ends with its
wall time and the sum of its case times, and `.ci/run` repeats those lines at its end.
`tclsh tests/benchmark.tcl` measures the build and test time per cell and projects them to the
library of §4 (its last report: tests/benchmark.md).

Figures of commit 328ae16 on this 8-core machine:
- `tclsh tests/run.tcl -j 1`: 368 cases, 448 s wall, 434 s the sum of the case times;
  `tclsh tests/run.tcl -j 8`: the same 368 cases, 56 s wall (sum of case times 403 s), 13 % of
  the serial sum. The longest case, the DRC fault of §9 (a Metal1 spacing cut, the kit's DRC on
  the cell and on the array), takes 32-35 s and bounds the 2_drc level.
- `tclsh tests/benchmark.tcl -results build/benchmark/test-results-j1.tsv` (the case times of the
  `-j 1` run): build 3.9 min of work for today's five cells (1.7 min wall on 8 cores, 2.0 on 2) and
  tests 7.2 min (0.9 min on 8 cores, 3.6 on 2). Projected to the 22 cells of §4 with the second
  ring, under the model and assumptions that tests/benchmark.md states (a sequential cell's
  characterization and simulating tests ten times swinv_1's): build 67 min of work, 32 min wall
  on 8 cores and 36 on 2; tests 183 min of work, 23 min wall on 8 cores and 92 on 2. The 60
  minutes of §10 would hold on 8 cores (about 55 min) and not on 2. Two things dominated: the
  characterizer ran each corner's cells in one process (two jobs of 30 and 26 min; one job a cell
  and corner would give 8.5 min on 8 cores), and the independent bench's cases, which each
  re-simulate the cell. Since then (issue of item 1) the characterizer runs one job a cell and
  corner (`characterize.tcl -cell CELL -part`, joined by scripts/liberty/merge.tcl into a file
  byte for byte equal to the one-process run's: compared with `cmp` on both corners' files of the
  eight cells before the step size changed); these figures have not been measured again.

## What is built now
Item 1 of §4: swinv_1, swinv_4, swbuf_4 (the clock-tree buffer), swtie, swtap, swfill_1, swfill_2
and swfill_4, each through every sign-off step of the specification's §6, and a routed block (§7).
Since edition 2 of the specification: RC netlists that keep the layout's capacitance (§6.4, gated
on every cell), input capacitance as a driver sees it (§6.6, checked by the independent bench's own
delay-equivalent measurement), a characterizer that runs through decks that used to stop ngspice,
and tests that run side by side. The supply-noise bench of §8.4 measures the inverters and the
buffer beside their kit cells (below, "Supply noise"). Item 2, swtspcn_1 (the TSPC dynamic latch),
is drawn, characterized, modelled and checked entry by entry by the independent bench (below,
"swtspcn_1", and the table of Liberty entry types). The precharge-race study of §8.1 shows what its
keeper is worth (below, "The precharge race"). The other latches and cells of §4, the counter
block, the other studies of §8 and the fast corner are not built yet; they are on the unmet list.

The cells of item 1, beside their kit cells (sizes from the hand-written schematics; figures in each
cell's datasheet, which names its runs):
- swinv_4: Y = !A, four fingers a device, 2.96 um NMOS and 4.48 um PMOS in all, as sg13g2_inv_4;
  7 sites.
- swbuf_4: X = A, two stages: 0.74 / 1.68 um, then swinv_4's devices, the widths of sg13g2_buf_4
  (its first-stage PMOS is one finger of 1.68 um where the kit's has two of 0.84); 10 sites. Its
  datasheet gives how far apart its rise and fall delays are at the reference point, beside the
  kit cell's (the row "delay, rising minus falling").
- swtie: HI = 1 and LO = 0 in one cell, beside sg13g2_tiehi and sg13g2_tielo. No gate is tied to a
  rail: MP0 pulls HI to VDD with its gate on LO, MN0 pulls LO to VSS with its gate on HI, and a
  diode-connected MN1 on LO sets the pair's state at power-up (it is off once LO is low). Its DC
  levels after extraction are checked at typ and slow with 10 uA drawn from HI and 10 uA driven
  into LO (scripts/pex/tie_levels.tcl): a tie output drives gate inputs only, at most 8 of them
  under the §7 max fanout, each drawing no DC current but gate leakage of picoamperes, so 10 uA is
  a margin of more than a thousand. With it, HI sits 17 mV below VDD at typ and 26 mV at slow, LO
  10 and 16 mV above VSS, against the 60 and 54 mV of §10 (`tclsh scripts/pex/tie_levels.tcl -cell
  swtie`, build of this issue's commit a3d9c02).

## The tree
| path | what |
|---|---|
| tech/template.tsv | the template (specification §3): row, site, rails, tracks, NWell and pSD edges, the ptap1 ring and ntap1 strip |
| tech/corners.tsv | the corners (§2): model sections, VDD, temperature, RC, Liberty file names |
| cells/cells.tsv | the cell list; a new cell is a folder and one line here |
| cells/noise.tsv | the supply-noise bench's table (§8.4): each cell with the kit cell it is measured beside, the bench's input and output pins and the kit cell's pins that take the same signals; a new cell is one line here |
| cells/<cell>/ | layout.tcl (Magic), <cell>.cdl (schematic written by hand), <cell>.v (Verilog), datasheet.md |
| lib/tcl/swelk/ | Tcl packages: table, layout, spice, liberty, lef |
| scripts/<step>/ | each step's driver, gate and helpers, one folder a step: tables, layout, drc, lvs, xor, pex, liberty, lef, verilog, datasheet, block, noise (the supply-noise bench and its independent check), study (the studies of §8: the precharge race), bench (the independent re-simulation bench; its decks and library are in bench/), and docs (the README's figures that quote a committed file, held to tests/cases/readme/quotes.tsv) |
| mk/ | make rules a step |
| liberty/, lef/ | committed Liberty (typ, slow) and LEF |
| reports/ | committed short reports: noise.md, the supply-noise figures (§8.4); dynamic_hold.md, swtspcn_1's dynamic hold (§5); precharge_race.md, the precharge-race study (§8.1) |
| platform/swelk/, blocks/ | the OpenROAD-flow-scripts platform and the blocks |
| tests/ | tests by level (1_library, 2_drc, 3_lvs, 4_cells, 5_block), cases, fixtures, planted patches; the runner (run.tcl, lib/) and the benchmark (benchmark.tcl) |

## How the layout is made
Each cell's `layout.tcl` runs in Magic 8.3 with the kit's magicrc. The transistors come from the
kit's own generators (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`), placed by the
`swelk::layout` package on the template. The kit's Magic support has no generator for the `ptap1`
and `ntap1` taps, so Swelk paints them from the template table with Magic's plain tap types
(`psd`/`psc`, `nsd`/`nsc`): a ptap1 ring around each cell's NMOS region and an ntap1 strip under
the VDD rail. pSD is drawn as bands at fixed heights through Magic's `MASKHINTS_PSD` property.
swfill_1 is one site wide, too narrow for the ring's pSD (rule pSD.k), so it is tapless and is
checked between two swtap cells.

The ptap1 ring's top strip runs between each cell's NMOS and PMOS, so no gate poly crosses from one
to the other: gates are joined in Metal1. In a device of several fingers the Metal1 strap over its
gate contacts closes the drain columns in, so the x4 cells (swinv_4, swbuf_4) join their drains in
Metal2: a vertical strap on each drain column through Via1 and a bar between the straps. The LEF
carries that Metal2 as part of the output pin, and the LEF gate follows each pin's net from its
Metal1 through Via1 and Metal2. Every inner net is named by a label (swelk::layout::netlabel;
swbuf_4's n1): on Magic 8.3.629 the RC extraction leaves out every capacitor of a net without one
(swbuf_4's n1 lost all of its 2.2 fF: 2.235 fF with its label, `make pex` at commit a8d4dbb),
which the capacitance gate catches.

swtspcn_1 (item 2 of §4, kind `latch`) is 20 sites wide. Its schematic has NMOS of three widths
(0.74, 0.30 and 0.15 um), and two devices of different widths cannot share a contact column: the
narrower one's gate would stand 0.04 um from the wider one's Activ, where rule Gat.d asks 0.07. So
its NMOS row is six Activ islands: MN9 (the clock inverter's NMOS); MN3; one stack of five fingers
with their gates kept apart (`mos ... -strap 0`: MN0, MN1, MN2, MN5, MN4, columns x, m, f, VSS, n2,
qi, gates A, B, CLK, x, CLK); MN6; MN7; MN8. Without MN9 they needed 7.97 um, more than 16 sites
(7.68 um), with Act.b (0.21 um) between the islands and the ptap1 ring's pSD margin (0.46 um from
each side, rule pSD.d). MN9 and MP5, the inverter that drives MN3's gate (clkb), stand at the left;
MN9 beside MN3 and MN3's VDD column between the inverter's clkb column and MN3's gate contact move
the stack 1.12 um right, and the stack moves by whole sites (its A, B and CLK pins sit on tracks): 3
sites more than the 17 of the cell without the inverter. The 0.15 um devices are the generator's
dog-bone, whose contact columns and gate contact `mos` returns where the generator draws them. One
layer of Metal1 cannot carry the cell's nets in a plane, so six Metal2 straps through Via1 carry the
crossings: m from MN3's source to the stack's second column, which lies between the gate contacts of
A and B; x from MN5's gate contact, under the Metal1 bar that joins the stack's two CLK gates, to
MP1's gate and MP0's drain; the keeper's qi from MN7/MP3's drain to MN6/MP2's gate, over the qb
columns; clkb from the inverter's drain column to MN3's gate, over MN3's VDD column; CLK from MN4's
gate contact to the inverter's gate column (part of the CLK pin in the LEF); and qi from MP1's drain
column to the gate of MP6, the half keeper of x, which stands in the PMOS row's free room above MN3
(the straps other than CLK's are inner nets, LEF OBS). MN7's gate joins MN8's by a GatPoly bar under
both Activs (MN7 sits 0.04 um above the template's NMOS line, for the bar's Gat.d spacing to its
Activ). MN3's drain takes VDD from a Metal1 column between the inverter and MN3, and so does MP6's
source (MP6, 0.15 um wide, sits 0.075 um above the template's PMOS line: its dog-bone heads reach
that far below the channel and the NWell must enclose them by 0.31 um, rule NW.c). In 20 sites the
middle of the ring's top strip lies more than 6 um along the ring from the bottom strip's contacts
(rule LU.d1), so the top strip has a contact of its own at its left end, on a Metal1 column from the
VSS rail.

## Extraction: the doubled coupling taken out of Magic's RC netlist
Magic's R and C recipe (`extract do resistance`, `extresist`, `ext2spice extresist on`) counts
every coupling capacitance twice (Magic issue #550, open; tests/findings.tsv): extresist adds each
coupling capacitor to the substrate capacitance of both its nets, as capacitance on the nets'
resistor nodes (the `rnode` lines of the `.res.ext`), and ext2spice keeps the coupling capacitor as
well. In swinv_1, net A totalled 0.93 fF (a run before commit 1c7fb5e, which brought the figure;
its tree was not recorded) where a plain C-only extraction of the same layout gives 0.57 fF
(`make pex` at commit a8d4dbb: 0.56784 fF). Three remedies were open (the Swelk specification,
§6.4, allows Magic's or klayout-pex's parasitics): take the doubled part out of Magic's RC netlist,
another Magic recipe, or klayout-pex.

Swelk takes the doubled part out, at its source: scripts/pex/extract.tcl runs Magic twice, and
between the runs sets every `rnode` capacitance of the `.res.ext` to 0, so that ext2spice writes
each net's substrate capacitance from the `.ext` (on the net's main node) and its coupling
capacitors, once. Why this one:
- On Magic 8.3.629 the `rnode` capacitances are the doubled part and nothing else: net by net they
  add up to the net's coupling capacitors (swinv_1's A: 85.0 + 109.9 + 168.5 = 363.4 aF against its
  couplings 97.9 + 265.5 aF; a run before commit 1c7fb5e, its tree not recorded), while the net's
  own substrate capacitance comes from the `.ext` node line. Taking them out leaves the netlist's
  capacitors equal to the `.ext`'s.
- No other Magic recipe was found that keeps the R network without the addition: in the Magic
  source read for this (resis/ResReadExt.c, ResReadCapacitor) the addition depends only on
  resistance extraction's signal option, and none of the options that `extresist help` and
  `ext2spice help` list on this Magic turns it off.
- klayout-pex is not installed here; it would come from the package registry into a Python 3.12
  environment of about 320 MB, and its 2.5D engine gives capacitance only, not the resistors.

What it changes: a net's substrate capacitance sits on its main node instead of being spread over
its resistor nodes; in swinv_1 the resistors between them are under 20 ohm (the bulk tie of its
NMOS, 1.07 kohm, carries no capacitance; `make pex` at commit a8d4dbb), so the spread is far below a
picosecond. Whether the result keeps the layout's capacitance is a gate of its own
(scripts/pex/cap_check.tcl), on every cell at every build and test run: each net's total (to substrate plus coupling, the RC
netlist's subnodes joined into their net through its resistors) within 1 % of the plain C-only
extraction that the same step writes beside it ($BUILD/pex/<cell>/plain/). The two extractions are
identical since `extract do resistance` was left off the RC run (scripts/pex/extract.tcl). With it,
Magic extracted the substrate as a region of its own and changed the nets' substrate capacitance in
the `.ext` itself, before extresist: on swinv_1 the A-VSS capacitor came out 1.2 % above the plain
extraction (net A +0.44 %, VSS +0.58 %, `make pex` on commit 8f8b9eb), and on swinv_4, whose A and
gate straps run under Metal2, net A +1.38 % and VSS +1.63 %, past the 1 % limit. Without it,
extresist builds the same resistor network (swinv_4: the same 52 resistors with the same values,
terminals numbered differently), and every net's total equals the plain extraction's to the
printed digit (`make pex` before commit 17c3491, which brought this; at commit a8d4dbb swinv_4 has
52 resistors and every net's total equals the plain extraction's).


The RC netlist is then written in one order (scripts/pex/canonical.tcl): Magic wrote its elements
in an order, and under names, that changed from build to build (same devices, resistors and
capacitors, same nodes and values). ngspice's figures moved with it by a little: the
precharge-race study's excursion of the unkept latch at typ and 45 ns, far past its rail, came out
101.70 and 102.31 % of VDD from two builds, past the study's own 0.5 % check of the committed
report (the first CI run of issue 8, at 29ab3ec). The devices are sorted by their nodes and
parameters (a device's own node order kept), then the resistors and capacitors, each with its two
nodes in sorted order, sorted by nodes and value, and each kind numbered afresh; any other line in
the subcircuit is an error. Two builds' netlists of swtspcn_1 so rewritten were equal byte for byte.
## Changing a cell
The committed views are regenerated and compared on every test run, so after a change:

    make -j$(nproc) && make lef-update liberty-update verilog-update noise-update datasheet-update

then commit the sources and the views together (Liberty, LEF, Verilog models and datasheets
depend on each other). One test run a build folder: two runs sharing `build/` remove each other's
run folders.

## Sign-off, as the tests run it
- DRC: the kit's `run_drc.py --no_density` on each cell and on an array in which every ordered pair
  of cells stands side by side, with flipped rows above and below sharing the rails; the verdict
  is read from the report (lyrdb) with KLayout's reader (scripts/drc/gate.tcl, for the block too):
  zero violations, and every rule category of the deck as it runs here, with the rule values of
  the kit. KLayout lists a category whenever its rule runs, violated or not, and the kit's rule
  files write each rule's value into its category's description ("5.5. Act.a : Min. Activ width :
  0.15 µm"), so the gate holds each report to the committed list scripts/drc/deck_categories.tsv
  (862 categories, each with the kit's rule file that writes it and its description as the full
  run wrote it, in UTF-8 with tabs, newlines and backslashes escaped; made from swinv_1's run by
  `make drc-categories`). It fails a report that lacks a category, naming them: a run with
  `--no_feol` lists 812 and fails on the 50 front-end ones (case c-drc-feol); and a report that
  describes one otherwise, naming them and showing both texts: a run of a copy of the kit's DRC
  folder with Act.a loosened to 0.10 um in its rules JSON lets case c-drc-feol's 0.10 um Activ
  through and fails on Act.a's description. `run_drc.py --drc_json` with the same loosened JSON
  changes nothing here (the deck lets the kit's own rules JSON win over it), and the test of it
  holds the gate to what the report says ran. Tests hold the list to the kit (every category its
  rule files of this run write by name is listed, but for two that a rule writes only for some
  layouts, Seal.l and MIM.gR; every rules-JSON value those files read is in a listed description,
  but for two named in tests/cases/drc/unrecorded_rule_values.tsv, Gat.g's bend length and
  MIM.gR's value; the kit's deck is the one the list was made from) and each built report, the
  block's too, to exactly the list, descriptions included. A front-end cut (swinv_1's NMOS 5 nm
  past rules Gat.d and Cnt.e, tests/patches/drc_feol_gat_d_cut.patch) is caught alone, in the
  array and in the routed block.
- LVS: the kit's `run_lvs.py` against the hand-written schematic, judged from its log, plus a check
  that the schematic's `.subckt` pin order equals the layout's port order (both the deck and Netgen
  match pins by name). The kit's deck extracts no circuit from a cell without devices and Netgen
  reports such a cell "Not checked", so swtap and the fill cells are checked in context, between
  two swinv_1 (scripts/lvs/context.tcl).
- Originality: a KLayout XOR of Activ, GatPoly and Metal1 of each cell against every cell of the
  kit's sg13g2_stdcell finds no equal pair (build/xor/report.txt).
- Extraction and simulation: Magic R and C extraction with the doubled coupling taken out (above),
  checked net by net against a plain C-only extraction of the same layout (each net's total within
  1 %, Swelk specification §10; scripts/pex/cap_check.tcl); ngspice on the extracted netlist at
  typ and slow against the Verilog model's function and delays (5 % or 2 ps; inverters and
  buffers, scripts/pex/against_model.tcl; latches, a sequence of input edges,
  scripts/pex/latch_against_model.tcl, below); swtie's levels in DC under load (above,
  scripts/pex/tie_levels.tcl); tap and fill cells get a DC test (VDD to VSS current under 1 pA:
  they hold no device between their rails).
- Verilog models: one file a cell, in two forms. The timed form (no define) is the function and a
  specify block of the Liberty's delays at the reference point (typ, or slow with `SWELK_SLOW`), for
  simulators that read specify: `iverilog -gspecify` runs it and must measure the Liberty's delays
  to 0.5 fs (scripts/verilog/check.tcl). The functional form (define `FUNCTIONAL`, as SkyWater's
  libraries name it) leaves the specify block out: for Verilator and zero-delay simulation.
  `verilator --lint-only -Wall` (Verilator 5.046, scripts/verilog/lint.tcl, every build and test
  run) lints every functional form clean, with and without `USE_POWER_PINS`. The timed form of a
  cell with delays cannot lint clean: Verilator does not read specify blocks and stops with
  SPECIFYIGN on them, with or without `--timing`, so Verilator users define `FUNCTIONAL`; the lint
  holds the timed form to that warning alone. Tap and fill models have no specify block and lint
  clean in both forms. A latch's model also makes its Liberty's setup, hold and pulse-width checks
  (below, "swtspcn_1").
- Liberty: written by the Tcl characterizer (scripts/liberty/characterize.tcl) from ngspice runs of the
  extracted netlists; the committed files must equal the regenerated ones within 1 % or 0.5 ps,
  OpenSTA must read them with no warning, and a checker of the project's own catches what OpenSTA
  passes in silence. An independent bench (bench/) re-simulates an arc and each entry type.
- Liberty entry types: each is measured by the characterizer one way and checked by the
  independent bench another (table below). The area, which no run simulates, is the layout
  boundary's width times the row height, and is held instead to the committed LEF's SIZE, in
  every Liberty file and every datasheet (Swelk specification, §5; scripts/liberty/area_check.tcl,
  also run by `make liberty-gates`).
- LEF: regenerated from Magic's `lef write` and compared; each pin on its Metal1 (and Metal2) and
  on a track crossing with room for a Via1; the pins are the schematic's ports; SIZE equals the
  boundary.
- The block (blocks/rowcells, section below): every row cell, placed, repaired and routed by
  OpenROAD-flow-scripts on the project's platform (platform/swelk); the merged GDS through the
  kit's DRC and LVS; OpenSTA at typ and slow with the §7 constraints and derates; the core
  utilisation from the flow's report. The block's figures in its section's table are held to the
  build (tests/5_block/60_readme.tcl), and its worst slacks to an independent OpenSTA run
  (tests/5_block/70_sta_check.tcl).
- The faults of §9 that apply to these cells are damaged copies made by the tests (patches in
  tests/patches/, each saying in its first lines that it is a deliberate test bug). swbuf_4's inner
  node n1 cut between its stages is caught by its LVS and, on its own extracted copy, by the
  simulation against the model. swtspcn_1's inputs A and B swapped in its layout (A on the lower
  device of its stack) are caught by its LVS (tests/patches/lvs_inputs_swapped.patch) and, on the
  copy's extraction, by the independent bench's setup and hold search against the Liberty: A's
  device is then the lower one, whose constraints are B's, each past §10's limit (5 % or 2 ps) of
  A's (typ, at the tables' first point, the copy's greatest over its clock histories against
  the Liberty's entry: setup_falling 0.2339 ns against the Liberty's 0.2178, hold_falling -0.2180
  against -0.2038, setup_rising -0.0281 against -0.0332, hold_rising 0.0568 against 0.0673;
  `scripts/bench/latch_search.tcl -pins A -points {{A 0.0186 0.0186}}` on the copy at commit
  cb4a1c9; all four of A's constraint types fail, as tests/4_cells/86_precharge_race.tcl asks).
  The extracted copy against the Verilog model (scripts/pex/latch_against_model.tcl) does not
  catch it: its function is the same (A & B) and its A->Q and B->Q delays stay within §10's 5 % of
  the model's, only in the other order (typ: A->Q 466.69 ps against the model's 455.21, +2.5 %;
  B->Q 455.15 against 470.20, -3.2 %; slow: +3.5 % and -4.2 %; `scripts/pex/latch_against_model.tcl`
  on the copy at commit a8d4dbb); the test records that as measured.
- The precharge race (§8.1) and the keeper cut of §9: section "The precharge race" below.

## The precharge race (§8.1) and the keeper cut (§9)
scripts/study/precharge_race.tcl (`make precharge-race`; the committed report reports/precharge_race.md,
`make precharge-race-update`) writes, in its run folder, an unkept variant of swtspcn_1 from the
extracted netlist: the keeper's feedback inverter (MP3/MN7 of the schematic: gate on qb, drain on
qi) removed, found by its connections in the netlist; MP2/MN6 and the half keeper MP6 stay. It is a
bench file of the study, never an option of the cell. The study then sweeps the clock edge (a linear
ramp; its slope is the 20-80 % time: 0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 45 ns, then 100 ns to
1 us only while the unkept latch has not failed) at typ and slow, both latches in one run a slope
and corner, in six cases: the clock falling with Q = 1 (A = B = 1, A fallen while the clock was
high, B fallen) and with Q = 0, and the clock rising with Q held at 1 (A = B = 1) and at 0. A latch
fails a case when Q leaves its rail by more than 10 % of VDD from the edge to 3 ns after it. Largest
time step: a 300th of the ramp, at least 2 ps (with 100 steps a ramp the unkept figure at the
failing edge moved by 17 % of VDD, with 1000 by 3 %; the first failing slope did not move; with 20,
swtspcn_1 failed falsely at 45 ns; trial runs before commit 2af138c, not kept).

Result (reports/precharge_race.md, made at 317a63f, on the netlist in canonical order; the first report, at c1af33f, differed only at 45 ns, by 0.2 % of VDD): the unkept latch first fails at 2 ns (typ,
45.3 % of VDD) and 5 ns (slow, 102.7 %), on the rising clock edge with Q = 1 and A = B = 1: MN4
turns on while MP0 still holds x high, and qi, with no keeper, is pulled down. On the falling edge
(x precharged while MN4 still conducts), the paper's race ("TSPC BiCMOS dynamic latch logic",
section III, Fig. 4), it fails from 10 ns (typ) and 20 ns (slow). The cases with Q = 0 never fail.
swtspcn_1 stays within 0.70 % of VDD (typ) and 0.64 % (slow) at the first failing slope and at
every faster one: verdict PASS at both corners (item study.precharge_race). The study also draws
Q of both latches at that slope into $BUILD/study/precharge_race/run/ (SVG, not committed).
tests/patches/keeper_cut.patch puts a 0.30 um slot in the Metal2 strap J3 that brings MN7/MP3's
drain back to qi, in a copy of the layout source; the copy is drawn and extracted on its own
(MN7/MP3 then sit on a net of their own), and the study's slow-edge test on it fails at typ at 2 ns
(102.96 % of VDD, the study on the cut copy at commit a8d4dbb) (item patch.keeper_cut). The study
(`tclsh scripts/study/precharge_race.tcl`, as `make precharge-race` runs it) took 3 min 52 s on one
core at commit a8d4dbb (20 runs, with another job beside it); the tests of
tests/4_cells/86_precharge_race.tcl took 451 s of case time, 227 s wall on 2 jobs (that file alone,
`tclsh tests/run.tcl -j 2 4_cells`, on commit a8d4dbb with the edit of the file that prints the
swapped copy's figures).

## The routed block: rowcells
blocks/rowcells/rowcells.v is a structural netlist that, once through the flow, holds every row cell
of the list; every instance reaches an output port (the flow's floorplan step removes logic that
reaches none). `make block` runs OpenROAD-flow-scripts on it (mk/80_block.mk, 2 cores, seed 42),
then the gates. As written, the netlist holds:
- swinv_1: a chain c0-c3 from port in to net hub; the loads of hub, l0-l11; k0 and k1, whose inputs
  are the constants 1'b1 and 1'b0 and whose outputs are the ports zero and one; ci, which inverts
  clk into clkb.
- swinv_4: d0-d11, each from an l<i> to out[i].
- swtspcn_1: a two-phase chain of latches from port d to port q, p0 and p2 on clk and p1 on clkb,
  so that no data races through two latches open at once; each latch's B input is port en. The
  chain ends on a latch of clk, which launches q on clk's rise.

The flow adds the rest: swbuf_4 as port buffers, the repair's buffers and the clock tree's
buffers; swtie for the constants; swinv_1 as the clock tree's dummy loads; swtap from the tap cell
step (platform/swelk/tapcell.tcl: both ends of every row and every SWELK_TAP_DISTANCE along it);
the fill cells from the fill step.

### The block's figures
Every figure of the block that the build reproduces is in this one table; the text around it
gives no other figure of the build (its numbers are the written netlist's, the specification's,
the gates' limits, and run times named with their run). `make block-figures` prints the table from
the build's outputs (scripts/block/figures.tcl; under `$BUILD/block`: the routed DEF in
orfs/results/swelk/rowcells/base/, the flow's logs and its final report 6_report.json in
orfs/logs/swelk/rowcells/base/, the sign-off STA report sta.rpt, drc/ and lvs/), in this form and
order; after a change of the block, the printed table replaces this one. tests/5_block/60_readme.tcl
holds every row to the build it runs on, to the character (`tclsh scripts/block/figures.tcl -check
README.md build/block rowcells` lists the rows that differ). The values below: `make -j8 all` at
commit e1bc6d6, then `make block-figures`. Against the build of commit 1b51b4a, on which this table
was first written, only the two hold slacks moved (typ 0.140 to 0.133 ns, slow 0.031 to 0.019 ns):
the Liberty of e1bc6d6 holds swtspcn_1's hold_rising over both clock histories (the section on
Liberty entry types), and the worst hold path is p0/A against CLK's rising edge; the routed cells,
the clock tree and the utilisation came out the same. `make -j8 block` at commit 0ddfaf1, with
the Liberty of 874cd17 (swtspcn_1's constraints after the narrow clock phases, its wider
min_pulse_width_low; the section on Liberty entry types), gave every row the same. The slacks are
also checked by an independent OpenSTA run (below, "Independent check of the slacks").

| figure | value | from |
|---|---|---|
| routed instances of swinv_1 | 20 | 6_final.def |
| routed instances of swinv_4 | 12 | 6_final.def |
| routed instances of swbuf_4 | 20 | 6_final.def |
| routed instances of swtie | 2 | 6_final.def |
| routed instances of swtspcn_1 | 3 | 6_final.def |
| routed instances of swtap | 26 | 6_final.def |
| routed instances of swfill_1 | 22 | 6_final.def |
| routed instances of swfill_2 | 14 | 6_final.def |
| routed instances of swfill_4 | 43 | 6_final.def |
| clock nets found by CTS | 1 | 4_1_cts.log CTS-0008 |
| sinks of clock net clk | 3 | 4_1_cts.log CTS-0010 |
| clock buffers created by CTS | 3 | 4_1_cts.log CTS-0018 |
| input port buffers | 3 | 3_3_place_gp.log RSZ-0027 |
| output port buffers | 13 | 3_3_place_gp.log RSZ-0028 |
| fanout violations found by the resizer in placement | 1 | 3_3_place_gp.log RSZ-0035 |
| buffers inserted by the resizer in placement | 2 | 3_3_place_gp.log RSZ-0038 |
| cells resized by the resize step's repair_design | 0 | 3_4_place_resized.log final row |
| buffers inserted by the resize step's repair_design | 0 | 3_4_place_resized.log final row |
| tie cells inserted by repair_tie_fanout | 2 | 2_1_floorplan.log RSZ-0042 |
| core utilisation | 68.82 % | 6_report.json finish__design__instance__utilization |
| instance area (tap cells in, fill cells out) | 1185.41 um2 | 6_report.json finish__design__instance__area |
| core area | 1722.47 um2 | 6_report.json finish__design__core__area |
| worst setup slack, typ | 0.000 ns | sta.rpt |
| worst hold slack, typ | 0.133 ns | sta.rpt |
| worst setup slack, slow | 0.000 ns | sta.rpt |
| worst hold slack, slow | 0.019 ns | sta.rpt |
| max transition violations, typ | 0 | sta.rpt |
| max transition violations, slow | 0 | sta.rpt |
| max capacitance violations, typ | 0 | sta.rpt |
| max capacitance violations, slow | 0 | sta.rpt |
| max fanout violations (OpenSTA), typ | 0 | sta.rpt |
| max fanout violations (OpenSTA), slow | 0 | sta.rpt |
| nets over the max fanout (load pins counted), typ | 0 | sta.rpt |
| nets over the max fanout (load pins counted), slow | 0 | sta.rpt |
| drivers without parasitics | 0 unannotated, 0 partial | sta.rpt |
| DRC violations (run_drc.py --no_density) | 0 | drc lyrdb, drc/gate.tcl |
| LVS (run_lvs.py, deep) | match | lvs/6_final.log, lvs_gate.tcl |

How the flow's steps run, each OpenROAD's or Yosys's own (no stand-in: tests/5_block/50_flow.tcl
checks the platform and the block folders for a procedure, rename or alias of repair_design,
clock_tree_synthesis and their helpers, and the flow's logs for both commands run):
- Synthesis: the flow's Yosys script reads the netlist with the Liberty cells as boxes, so the
  written instances stay and ABC has nothing to map; hilomap turns the constants into swtie outputs
  (TIEHI_CELL_AND_PORT swtie HI, TIELO_CELL_AND_PORT swtie LO), and the floorplan step's
  repair_tie_fanout gives each load a swtie of its own (RSZ-0042; tests/5_block/50_flow.tcl checks
  that k0/A is driven by a swtie HI and k1/A by a swtie LO in the routed netlist). A netlist that
  skips synthesis (SYNTH_NETLIST_FILES, as an earlier block, invchain, did) would keep its
  constants: OpenROAD links them to nets of its own (one_ and zero_, typed power and ground) that no
  tie cell drives, where §4 asks for the constants through swtie's gates and no gate tied to a rail.
- Repair: as written, net hub (c3/Y) has 12 loads, past §7's max fanout of 8: OpenSTA on the written
  netlist reports it at typ and slow (tests/5_block/50_flow.tcl). The flow's resizer finds it during
  timing-driven global placement (RSZ-0035, RSZ-0038) and the placer's rebuffering then takes out
  the buffers it finds needless: in the routed netlist hub drives some of the inverters and a
  swbuf_4 the rest, and no net has more than 8 loads (the same test counts them). swbuf_4's routed
  instances beyond the port and clock buffers are the repair's. The resize step's repair_design then
  repairs what is left (the cells it resized and the buffers it inserted are in the table). Port
  buffering (RSZ-0027, RSZ-0028) puts a swbuf_4 on every input but the clock (d, en, in) and on
  every output but zero and one, which carry constants. swbuf_4 is the buffer of synthesis, repair,
  port buffering and CTS (MIN_BUF_CELL_AND_PORTS, CTS_BUF_LIST).
- CTS: OpenROAD's clock_tree_synthesis, unchanged and with no hook, with swbuf_4 as its root, sink
  and characterization buffer (CTS-0050, CTS-0051, CTS-0049). The sinks of clock net clk (CTS-0010)
  are p0's and p2's CLK and the input of ci; ci's output clkb, p1's clock, is a net of one sink,
  which CTS skips (CTS-0041). TritonCTS builds an H-tree of swbuf_4 (instances clkbuf_*: a root
  buffer and its leaf buffers) and adds a dummy load, a swinv_1 (clkload<n>) whose output is on no
  net, to balance the leaves; it renames ci on the way (ci_<n>). After CTS the flow runs
  repair_timing, and again after global routing. CTS characterizes its buffer with the Liberty's
  slew limit: on a Liberty without one, an earlier build stopped at once ("[INFO CTS-0049]
  Characterization buffer is swbuf_4." then "[ERROR CTS-0107] No max slew found for cell swbuf_4.").
  The Swelk Liberty files state default_max_transition: the greatest slew that §2 asks every table
  to cover and the output transition at which max_capacitance is set (the project's Liberty checker
  holds it to that).
- Flow settings: the block's config keeps SKIP_ANTENNA_REPAIR as its only skip (the library has no
  antenna diode cell), beside its floorplan and placement figures. The settings that stood in for a
  missing buffer or tie cell are gone (SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR,
  SKIP_REPAIR_TIE_FANOUT, DONT_BUFFER_PORTS, REMOVE_ABC_BUFFERS, the synthesis skip, and timing- and
  routability-driven placement turned off), so those steps run with the flow's defaults.
- Core utilisation: the flow's final report (6_report.json): the standard cells' area, tap cells
  included and fill cells left out, over the core area; tests/5_block/50_flow.tcl gets the same
  figure from the routed DEF's cells by their LEF sizes over its rows. The report states
  finish__design__instance__area twice, first with the fill cells and then without; the JSON reader
  of figures.tcl and of the utilisation gate keeps the last, and both hold it to the utilisation
  (area over core area). The gate (scripts/block/util_gate.tcl) asks for at least 60 %. The block's
  CORE_UTILIZATION (blocks/rowcells/config.mk) is set far below that because the floorplan sizes the
  core from the synthesized netlist alone (2_1_floorplan.log, IFP-0103), before the tap cells, the
  port buffers, the repair and the clock tree add their area.
- Gates: the kit's DRC and LVS (the cells' DRC gate, scripts/drc/gate.tcl, judges the block's report:
  zero errors and every rule category of the deck with its rule value; scripts/block/lvs_gate.tcl the
  LVS log; the LVS netlist is write_cdl's, with the fill and tap cells, on the cells' hand-written CDL, swtie's
  included); OpenSTA with the routed SPEF at typ and slow (scripts/block/sta.tcl, judged by
  scripts/block/sta_gate.tcl: slacks, max transition, max capacitance and max fanout, drivers
  without parasitics). The flow times the block at typ only; slow is judged at sign-off, with the
  clock tree timed propagated. A setup path into a latch's data pin (A, B) that borrows time from
  the open latch is reported by OpenSTA with a slack of exactly 0, whatever its margin
  (tests/5_block/40_derate.tcl leaves those out for that reason); sta.rpt lists every path with its
  slack, so a worst slack of 0 in the table can be traced to its path. An output pin on no net (a
  swtie's unused output, the clock tree's dummy load) has no parasitics: the STA report lists those
  and counts every other driver without parasitics against the gate.
- Independent check of the slacks: tests/5_block/70_sta_check.tcl runs scripts/block/sta_check.tcl,
  which shares no script with scripts/block/sta.tcl. OpenSTA reads the routed netlist, the committed
  Liberty files, an SDC of its own written from §7's table (tests/cases/block/spec7.sdc, held to §7
  by scripts/block/sdc_check.tcl in the same case) and the routed SPEF once for each corner; every
  net with a driver and a load must carry wire capacitance at each corner (report_net), and
  OpenSTA's worst_slack of each corner and side must equal the table's slack (from sta.rpt) to its
  printed digits. The wire-capacitance check is there because OpenSTA 3.1.0 times a corner without
  parasitics, and says nothing, when the SPEF is read under a name of its own (`read_spef -name`):
  `report_parasitic_annotation -name` then still reports the named set complete. A SPEF read once,
  without a corner, leaves wire capacitance on every net but moved the worst hold slack at slow in a
  trial run on the build of commit 1b51b4a; the comparison catches that one. Both are planted in
  copies of the check (tests/patches/sta_check_spef_named.patch, sta_check_spef_once.patch).
- Time of the build of commit 1b51b4a (`make block`; not held by a test: times move from run to run
  and with the machine's load): the flow about 2 minutes from its first log to its last (the logs'
  time stamps), the kit's DRC 165 s and LVS 12 s (the totals their logs state), 2 cores each. The
  159 cases of tests/5_block on that build's outputs, `tclsh tests/run.tcl -j 2 5_block` at commit
  d1af3b0: 36 s wall, 64 s the sum of the case times (of which about 20 s is the case that sets each
  row of the figures' table one digit off: 37 runs of figures.tcl).

## Liberty entry types: how they are measured and checked
The characterizer is scripts/liberty/characterize.tcl with the packages swelk::spice and
swelk::liberty; the independent bench is scripts/bench/resim.tcl with bench/lib.tcl and the decks
bench/*.sp, which use nothing of the characterizer's (a test runs the bench with those packages
absent). Both simulate the extracted netlist ($BUILD/pex/<cell>/<cell>_pex.spice) at the corner's
models, supply and temperature. Conventions (Swelk specification, §2): delays 50 % to 50 %,
transitions and input slews 20-80 %. The bench's limits are those of §10.

| entry | characterizer | independent bench |
|---|---|---|
| delay (cell_rise, cell_fall) | One ngspice run a table point (7 slews x 7 loads): an ideal linear input ramp whose 20-80 % time is the index slew (0-100 % in slew / 0.6), rising, then falling once the output has settled; the load a grounded capacitor; 50 % of the input to 50 % of the output. The output must have settled to within 0.5 % of VDD of its rail at the end of each edge's window, or the run is an error. | Its own deck (bench/tran_arc.sp) at five table points (the reference point of bench/reference.tsv and the table's first and last slew with its first and last load), the Liberty looked up there: within 5 % or 2 ps, whichever is larger. |
| transition (rise_transition, fall_transition) | The same runs: the output's 20-80 % time. | The same five runs: within 5 % or 2 ps. |
| pin capacitance (capacitance, rise_capacitance, fall_capacitance) | The load the pin puts on its driver (§6.6): for each edge, 2 Q / VDD, Q the charge the input source delivers (rise) or takes back (fall) from the start of its ramp to the input's 50 % crossing (swelk::liberty::input_capacitance): the capacitor that needs the same charge to reach VDD / 2, which sets a driver's 50 % delay. The Miller charge that arrives after the input has crossed 50 % is left out. rise_capacitance and fall_capacitance are the means over the 49 table points; capacitance is the mean of the two. | The delay-equivalent capacitance itself (bench/pin_cap.sp): a fixed driver, an inverter of the kit's devices sized as sg13g2_inv_1 and fed a ramp of the reference slew, drives the pin (the cell's output loaded by the reference load) and, in the same run, a sweep of grounded capacitors (1 to 20 fF, 0.5 fF apart); the capacitor with the pin's 50 % delay is interpolated, pin rising and pin falling. rise_capacitance and fall_capacitance within 20 % of their edge's value, capacitance within 20 % of the mean. |
| internal power (rise_power, fall_power) | The same runs. Each output edge has its window: from the start of the input ramp that causes it to the start of the next ramp (or the end). Over the window, the charge drawn from VDD and the charge sunk into VSS, each less the static current (the settled current of the state before the output's 50 % crossing up to it, of the new state after it). The internal energy is VDD (q_vdd + q_vss) / 2 - C VDD^2 / 2 (swelk::liberty::internal_energy): the load's charge passes through one supply on each edge, and its switching energy C VDD^2 / 2 is the timing tool's to add. | The same energy from its own runs' charges over each edge's window (no static current taken out: it is far below the switching charge at these points), at the two smallest loads of its five points (the reference point and the first load), where the load's share does not swamp the difference: within 5 %. |
| leakage (leakage_power of each state, cell_leakage_power) | A DC sweep of the input over its two levels: the power VDD delivers plus the power the input source delivers (it counts with the input held at VDD, where the gate leaks into the input); one leakage_power group a state; cell_leakage_power the mean of the states (the kit's convention). Tap and fill cells: VDD's power at a DC point. | Its own DC deck (bench/dc_levels.sp) at both input levels, the same two powers: each state and the mean within 5 %. |
| max_capacitance | The load at which the slower of the two output transitions, driven by the smallest index slew (0.0186 ns), reaches 1.263 ns, the greatest slew that §2 asks every table to cover: secant steps on the load, at most 8 runs, to within 0.01 %. The table's loads are 0.001 pF and fixed fractions of it. | One run at the smallest slew loaded by the Liberty's max_capacitance: the slower of the two transitions within 5 % of 1.263 ns. |
| latch (latch group, Q's function "IQ"), latches only (swtspcn_1) | Written from the latch's row in scripts/liberty/latch.tcl: enable the clock pin, data_in the function it evaluates while the clock is high ("(A&B)"). The runs below hold the circuit to the one thing this form does not say: a data pin that falls while the clock is high is not followed (node x is precharged and can only fall); a data arc's run in which Q moves more than 0.5 % of VDD after its pin fell with the clock high is an error. | The sequence of 17 input edges of bench/latch.tcl (bench::latch::sim, the one the extracted-netlist check runs) at the reference point; the output's level at the end of each step within 5 % of VDD of a rail. The level that the Liberty's latch group and arcs give at each step: while the enable is low, the output holds; at its rise, it takes data_in; while it is high, a data edge that turns data_in moves the output only if the data arc has that output edge (its cell_rise or cell_fall table). Each step is judged (bench/latch_entries.tcl, check `function`). The same run gives the clock arc's timing_type (the output moved at the clock's rises only: rising_edge) and timing_sense (to both levels: non_unate) and the data arcs' (combinational, moving the output with the pin: positive_unate). A data_in that is not an AND of two pins, or an inverted enable, is an error of the bench. |
| clock arc (rising_edge, non_unate: cell_rise, cell_fall, rise_transition, fall_transition), latches | One run a table point (7 slews x 7 loads, loads from max_capacitance as below): the clock rises with the data high (Q set to 1) and falls; the data all fall; the clock's ramp of the index slew: Q falls; the clock falls, the data rise, the clock's next ramp: Q rises. Data and the first clock edges are ramps of the smallest index slew, 0.5 to 1 ns from the clock's ramps. 50 % of the clock to 50 % of Q, Q's 20-80 %; Q settled within 0.5 % of VDD at the end of each window, or the run is an error. | Its own deck (bench/latch_tran.sp), one run a point at five table points (the reference point and the table's first and last slew with its first and last load): a clock pulse with the data low sets Q to 0; both data pins rise; the clock's measured rise (a ramp of the point's slew): Q rises; the clock falls, both data fall, the clock's measured rise: Q falls. The edges not measured are 20 ps ramps, each followed by 2 ns + 40 ns/pF; each measured edge by 2 ns + 4 ramps + 40 ns/pF, Q at its rail and settled (moving less than 0.1 % of VDD over the last fifth) at the end. Largest time step 2 ps up to 0.05 pF, 5 ps above (trial runs: against 0.6 ps steps no delay or transition moved by more than 0.5 ps). Within 5 % or 2 ps. |
| data arcs while transparent (combinational, positive_unate: cell_rise and rise_transition only), latches | One run a pin and table point: the clock high (its rise set Q to 0 with the pin low), the other data pins high, the pin's ramp of the index slew: Q rises. No fall tables: with the clock high Q cannot fall from a data pin (above); the same run lets the pin fall and holds Q at VDD to 1 ns after. Q falls only on the clock's rise (the clock arc), and a falling A & B is timed by the opening edge's constraints below. | One run a pin and point, the same five points: the clock rises with the pin low and the other data pin high (Q 0); the pin's ramp: Q rises (cell_rise, rise_transition within 5 % or 2 ps); the pin falls at the same slew with the clock still high. Whether Q follows that fall (its least level after it below 95 % of VDD at any point) must agree with whether the Liberty writes a fall table (cell_fall, fall_transition or fall_power) on the arc. |
| internal power of a latch (Q's groups related to the clock: rise_power, fall_power; to a data pin: rise_power only) | The clock arc's and data arcs' runs, as for the logic cells (each window from the start of the causing ramp to the start of the next one, static current taken out, swelk::liberty::internal_energy). | The clock and data arcs' own runs: VDD (q_vdd + q_vss) / 2 - C VDD^2 / 2 over each output edge's window (from the start of the measured ramp to the start of the next edge; no static current taken out: some 300 pW over at most 40 ns is under 0.1 % of the least energy judged), at the points of the two smallest loads; within 5 %, and the clock arc's rise and fall in the same order as the bench's. |
| clock power without an output edge (the clock pin's internal_power: rise_power, fall_power by the clock's slew alone) | One run a slew (the 7 of the index), the smallest index load: a clock rise and the fall after it with the data low (Q stays 0, node x stays high), and with the data high (Q stays 1; x falls on the rise, is precharged on the fall); each window from its clock ramp's start to the next edge's, Q within 10 % of VDD of its rail throughout; internal_energy with no load; rise_power the mean of the two rises, fall_power of the two falls (swelk::liberty::mean). | One run a slew (the table's first, the reference and the last), the smallest index load: with the data low (Q 0) a clock rise and the fall after it, with the data high (Q 1) a fall and the rise after it, each window to the next edge's start, Q within 5 % of VDD of its rail throughout. rise_power is held to the mean of the two rises' energies, fall_power to the mean of the two falls' (the report line gives both: with Q at 1, x is discharged and precharged on every edge, and the energy is several times that with Q at 0), within 5 %. |
| setup and hold (constraint tables, 3 x 3: the data pin's slew by the clock's, 0.0186, 0.3294, 1.263 ns; template swelk_constraint_3x3), latches | Searches by swelk::liberty::boundary: bisection on the time from the data's 50 % crossing to the clock's, to 1 ps, from a bracket of +/- (0.5 ns + half the two ramps), in runs at the smallest index load with the other data pins high. setup_falling rise_constraint: the clock high with the pin low (Q 0), the pin rises before the clock falls; the least time before the fall at which Q arrives within 10 % of VDD of VDD, no more than 10 % later (from the pin's 50 %) than with the pin 0.5 ns before the clock's ramp, and is there 1 ns after the later ramp. hold_falling rise_constraint, the same runs: the least time after the fall from which the pin's rise leaves Q within 10 % of VDD of 0 throughout. setup_rising fall_constraint: Q set to 1 (a clock pulse with the pin high), the pin falls before the clock's next rise; the least time before the rise at which Q arrives within 10 % of VDD of 0 no more than 10 % later (from the clock's 50 %) than with the pin 0.5 ns early. hold_rising fall_constraint, the same runs: the least time after the rise from which the pin's fall leaves Q within 10 % of VDD of VDD throughout. No setup_falling or hold_falling fall_constraint: a falling data pin is not followed while the clock is high and changes nothing after its fall, so falling data is constrained at the opening edge only. Clock history: every run kind is made after three histories and each entry is the greatest of the three (swelk::liberty::greatest). Short: the edges that set Q up end 0.5 ns before the timed ones, as above. Settled: the state before the timed edges (open runs: the clock low, the data high, Q = 1; close runs: the clock high, the pin low, Q = 0) held since before the run: the run starts at that state's DC operating point (the keeper's node qi set to Q's level by .nodeset, Q checked at its rail there), the timed edges 0.5 ns later. Narrow: the clock's phase before the timed edge as short as the cell's own minimum pulse width (the pulses section's, which the build runs first): open runs, the clock low for min_pulse_width_low (50 % to 50 %) after 2 ns high with the data high (Q = 1); close runs, the clock high for min_pulse_width_high after a 2 ns pulse that set Q to 0 and at least 0.5 ns low; the phase's edges ramps of the clock slew, as in the pulse searches, and the phase never less than that ramp (whole ramps); widened by tenths where Q does not come out right even with the pin early (the section logs say where); Q checked at its set level where that phase starts. While the clock is low, node m is charged by MN3 towards VDD - Vtn and goes on charging long after 0.5 ns, and the higher m is at the opening edge the more slowly x falls: hold_rising grows with the clock-low time (the settled history gives it) and setup_rising shrinks. A low phase as short as min_pulse_width_low leaves x's precharge incomplete while A and B join it to m and f, and a pin falling just after the opening edge then reaches Q late: the narrow history gives setup_rising (figures below the table). The close runs' constraints came out the same after the short and the settled history, to 4 ps (B's, slow, at commit bf7b92e); the narrow one gives setup_falling where the pin's edge is slow (a high phase of min_pulse_width_high leaves little time for a pin still rising as it begins). The step: a twentieth of the faster of the two ramps (swtspcn_1's stand-in, pin A at typ, data slew 1.263 ns and clock slew 0.0186 ns: with 5 ps steps hold_rising moved by 4.4 ps, with 0.5 ps steps no constraint moved by more than 1 ps; trial runs not kept). | scripts/bench/latch_search.tcl (bench/latch_search.tcl, deck bench/latch_search.sp): its own runs and its own search under the same definitions. One ngspice run a point, at the smallest delay-table load on Q with the other data pin high; the timed edges are ramps of the point's slews, the edges that set Q up ramps of the clock slew. The search scans from the passing end (the pin 0.5 ns plus half the two ramps early for a setup, that much late for a hold) inward in sixths of the span to the first failure (a setup and a hold of one run kind share these runs), then refines with a secant on a measure that is 0 or less where the check passes (the arrival's pushout against the reference run, Q's margin from its rail), falling back to the bracket's middle, to 0.5 ps; the entry is the last passing point. Largest time step: a twenty-fifth of the fastest ramp, at most 2 ps. Every search is made after each clock history below, and the entry is the greatest of them (bench::search::over_histories, tested on unequal inputs in both orders), each output line giving every history's value. Short: the edges that set Q up end 0.5 ns before the timed ones. Settled, simulated by the bench itself, not taken from a DC point: a history run of the set-up edges, then the levels held 100 us (the edges and 2 ns at the timed runs' step, the rest carried over by .ic at a two-hundredth of it, Gear), every node within 1 mV at the end of its value at the hold's middle or the run is an error (node m, the slowest, at slow: 0.78 V after 20 ns, 0.914 V after 2 us, 0.9195 V from 20 us on); the timed run starts from the history's end, every node of the instance and Q set by .ic (no uic), and Q, x, m, qi and qb must lie within 1 mV of it when the timed edges start; a test holds the carried state to one transient of the whole sequence (the case c-hold-history's edges: Q, x, m, qi and qb within 10 uV, Q's arrival within 0.05 ps). Narrow: the clock's phase before the timed edge as short as the Liberty under test allows, read from the file being judged (missing, or not a positive number, is an error): before the opening edge (setup_rising, hold_rising) a low phase of the clock pin's min_pulse_width_low, before the closing edge (setup_falling, hold_falling) a high phase of its min_pulse_width_high, 50 % to 50 %, every clock edge a ramp of the point's clock slew; where the width is less than that ramp (0-100 %), the phase is the ramp, the least that whole ramps make, and the line says so (at the clock slew 0.3294 ns: 0.549 ns). Before it, for the opening edge, the clock rises with the pin high (Q 1) and stays high at least 1 ns before the low phase and the pin's ramp (from the operating point Q needs some 0.7 ns at slow to reach VDD), for the closing edge a 0.5 ns clock pulse with the pin low (Q 0), then at least 0.5 ns low; the setup's reference run stays the pin 0.5 ns plus half the two ramps early in the same clock. Midway (the opening edge's entries): the low phase halfway between narrow's and the short history's least (0.5 ns plus the ramp), the point farthest from both ends of the gap those two leave. After a short low phase with A and B high, x's precharge must also charge m and f and is incomplete, so setup_rising grows as the low phase shrinks: slow A at (0.0186, 0.0186) gave 0.0653 ns after narrow's 0.2353 ns against -0.0529 short, -0.0648 settled and -0.0508 midway (0.3831 ns); after 0.2086 ns, 0.1159 ns. Checked at (0.0186, 0.0186) on A and B and at (1.263, 0.3294) on A, all four types, typ and slow, within 5 % or 2 ps (§10). One corner: about 800 runs, 18 of them history runs, about 940 s on one core (`tclsh scripts/bench/latch_search.tcl -cell swtspcn_1 -corners C -libdir $BUILD/liberty` at commit 0ad4828 on a shared machine: typ 803 runs in 936.5 s, slow 789 in 941.5 s; without the narrow and midway histories and the low pulse's cases it was about 470 runs and 500 s, tests/4_cells/44_resim_latch_search.tcl at commit d34ee8a). On the Liberty of commit 874cd17 (the characterizer's three histories, its narrow phase made of whole ramps of the clock slew since commit 8ea8afa) every line passes at both corners, among them setup_rising at (0.0186, 0.0186) (slow A 0.0669 ns against the bench's 0.0653 ns) and setup_falling and setup_rising of A at (1.263, 0.3294) (slow 1.0545 against 1.0542 ns and -0.2489 against -0.2492 ns): the same command with `-libdir` on that Liberty and `-reuse` of the two runs above, whose decks it repeats, at commit 1f068ab. A build of the characterizer before 8ea8afa, whose narrow phase at the clock slew 0.3294 ns was 0.29 ns (0.3588 ns high at slow) with a first ramp of the smallest index slew (0.0186 ns) against the bench's 0.549 ns of two ramps of 0.3294 ns, failed those two entries at both corners in the two runs above (typ 1.0839 against 0.8301 ns and -0.1356 against -0.1699 ns, slow 1.2953 against 1.0542 ns and 0.6164 against -0.2492 ns); with that first ramp and phase the bench's own runs gave 1.0862, -0.1347, 1.2981 and 0.6191 ns (trial runs, not kept). On the Liberty of two histories (committed at a8d4dbb; the same command without -libdir, at commit 0ad4828) setup_rising at (0.0186, 0.0186) failed on both pins at both corners (slow A -0.0529 ns against 0.1159, typ A -0.0430 against 0.0193), and at slow A's setup_falling and setup_rising at (1.263, 0.3294) too; on the Liberty of one history (before commit bf7b92e) every hold_rising entry it checks failed (slow A at the first point: 0.0917 ns settled against 0.0803). The tests plant the short history's hold_rising, the settled history's setup_rising and the short history's setup_rising (below the narrow one's) in copies of the Liberty, and a copy without min_pulse_width_low and one with min_pulse_width_high garbled: each fails. The damaged-Liberty tests reuse the nominal runs' logs (`-reuse`), read only where the deck's text is the same. |
| min_pulse_width_high, min_pulse_width_low (the clock pin), latches | Searches by swelk::liberty::boundary (1 ps) on the clock pulse's 50 % to 50 % width, ramps of the slew, at the slews 0.0186 and 0.0966 ns (the reference slew and below: a clock at the latch's pin with slower edges than the reference slew is not covered, and slower edges need wider pulses: slow, A low, 0.1348 ns at 0.0186 ns and 0.2086 ns at 0.0966 ns, `make -j8 liberty` at commit 293d21d); a pulse narrower than half its ramp never crosses 50 % and counts as failing. High: Q right (within 10 % of VDD of its rail 2 ns after) after one pulse, rising (data high, Q 0 before) and falling (A low, Q 1 before). Low: each data pin alone, and both, fall with the clock high (Q stays 1, x stays low), the low pulse must precharge x so that Q falls on the next rise; with B low and A high, x is joined to m through A and the pulse must charge both, and it needs the widest pulse (the shared case c-lowpulse-b; slow, 0.0966 ns: 0.2353 ns against 0.2086 with A low, `make -j8 liberty` at commit 293d21d). Each attribute is the greatest of its searches (swelk::liberty::greatest). The high pulses are searched after both clock histories of the constraint runs (settled: the clock low with the data at their new levels and Q at its old one, held since before the run, its DC operating point); the low pulse after the short one only: before it the clock is high and node x floats low, leaking upwards, so no state settles (the dynamic hold of §5 bounds how long it may float), and the higher x has leaked, the less the low pulse has to precharge (a scratch search at slow gave the same width, to 0.5 ps, after 0.5 and after 20 ns of clock high; not kept). | The same bench. Each search scans from a pulse of 0.6 ns plus the ramp inward to the first failure, then refines as above. A pulse narrower than its ramp rises at the ramp's rate, holds until the trailing ramp's line meets it and falls along that line; at half the ramp or less it fails without a run. Q must be within 10 % of VDD of its rail 2 ns after the trailing ramp ends. Searches high_rise, high_fall and the low pulse's three cases at 0.0186 and 0.0966 ns, each after both clock histories (the setup and hold row; the low pulses' long history is 1 us of clock high with x floating, well inside the dynamic hold (§5), not judged for settling, a history run for each case). The low cases: the clock rises with A and B high (Q 1), then, the clock high, A falls alone (low_A: the low pulse precharges x alone), B alone (low_B: A high, x stays joined to m through MN0, which the pulse must charge too) or both (low_AB). Each attribute is held to the greatest of its searches (bench::search::greatest, tested on unequal inputs in both orders, over the low cases too), the line giving every search's width and naming the case, slew and history of the greatest, within 5 % or 2 ps. At slow and 0.0966 ns (short history): low_A 0.2037, low_B 0.2325, low_AB 0.2081 ns; at typ 0.1545, 0.1713 and 0.1571 ns (the runs named in the setup and hold row). min_pulse_width_low of the Liberty committed at a8d4dbb (0.2086 ns slow, 0.1576 typ, from A low alone) fails against 0.2325 and 0.1713 ns; the Liberty of commit 874cd17, the greatest of the characterizer's low cases (0.2353 and 0.1729 ns), passes. The long history gave the smaller widths (slow, low_A at 0.0186 ns: 0.1241 against 0.1320 ns short). A test writes the A-low case's greatest into a copy of the Liberty, and it fails. |
| leakage of a latch (leakage_power of each state of the clock, the data and Q; cell_leakage_power their mean) | The DC operating point of each state, the keeper's level set by .nodeset on its node qi (the netlist must hold that node): every node is driven in each state, x too while the clock is high with A & B low (the half keeper MP6 holds it at VDD while qi is low). The power VDD and the inputs held at VDD deliver. (Until this bench was written, the three states with the clock high and A & B low were 5 ns transients, a method from before MP6; the bench found state CLK&A&!B&!Q 7 % high at typ and 39 % at slow, a current still settling; the DC point now gives 262.2 pW at typ and 1209.3 pW at slow there, the bench's 100 us figures to 0.01 %.) | One transient a state: a clock pulse with A & B equal to the state's Q, the data set while the clock is low, the clock's rise if the state has it high; the state held for 100 us, the power the mean over the last 20 us of VDD's current and the currents of the inputs held at VDD, times VDD, Q checked at the state's level. (The subthreshold current charging node m towards VDD - Vtn falls off slowly: trial runs at typ, not kept, gave 3.1 nA at 24-29 ns, 121 pA at 10-12 us and 117 pA at 80-100 us in state !CLK&!A&!B&Q; in state CLK&A&!B&!Q the current at 80-100 us equals that at 0.8-1 ms to 0.01 %.) Each state and the mean within 5 %. |
| pin capacitance of a latch (CLK, A, B) | As for the logic cells (swelk::liberty::input_capacitance), from the clock arc's runs (the clock's two rises and the two falls after them) and the data arcs' runs (the pin's rise, and its fall with the clock high). | The delay-equivalent capacitance, as for the logic cells (the fixed driver and the sweep; deck bench/latch_pin_cap.sp), after the latch has been set: a data pin with the clock high and the other data pin high (Q rises with the pin, stays 1 when it falls); the clock in two runs, one with Q rising at the measured clock rise, one with Q falling there, each edge's value the mean of the two. Within 20 %. |
| area, every cell (tap and fill cells too) | Not simulated: the width of the layout's boundary (swelk::liberty::cell_width: the FIXED_BBOX of $BUILD/cells/<cell>/layout/<cell>.mag, scaled to the row height and held to a whole number of sites) times the row height of the template, written to six significant digits. | Not the bench: the area gate (scripts/liberty/area_check.tcl) shares no step with it. It reads the committed LEF with a reader of its own and takes each MACRO's SIZE w BY h, which the LEF gate holds to the GDS prBoundary (section "Sign-off, as the tests run it", LEF), and holds to w x h each cell's one area in every Liberty file (within half a unit of the sixth significant digit) and the Swelk area of each corner's section of its datasheet (within half a unit of the fifth, as the datasheet prints it); every cell of the list must be in each file and every cell of a file in the LEF. tests/4_cells/74_area.tcl runs it on the committed files, on $BUILD/liberty, and on copies that must fail: every area one site (2.4192 um2) too large, one cell one site too large or too small, 1.2 times the tolerance off each way (0.8 times passes), wrong, repeated or garbled datasheet rows, a missing or garbled LEF, SIZE, area line or file, a cell missing. With cell_width counting one site more (tests/patches/liberty_width_one_site.patch, on a copy) it gives each cell's LEF area plus one site from the built layouts (the test requires exactly that), and on Liberty and datasheet copies that hold those areas the gate fails on every cell, file and corner; unpatched, it gives the LEF's areas and the gate passes. |


The latch's runs (scripts/liberty/latch.tcl) keep these conventions with two differences, both for
its floating node x. They integrate with Gear's method: with the trapezoidal rule the supply
currents of swtspcn_1 rang from one time step to the next (+/- 385 nA at typ, with x floating near
0 V and the clock and A & B high; a run before commit 4a38e3e, its tree not recorded), so a static
current read at one time point, as the power's leakage correction reads it, was off by that much. And their windows are 2 ns + 2 ramps + 20 ns/pF
(the logic cells': 60 ns/pF), the settle checks holding each one. On its extracted netlist a corner
of swtspcn_1 takes some 27 minutes in one process (typ: 1613 s, 970 runs, in `make -j8` at 307ab2c
beside the other cells' jobs; the constraint searches some 930 s of it). So the build runs a latch
as one job a section of its characterization (`characterize.tcl -cell swtspcn_1 -part -section S`,
the sections listed by `-list-sections`: clock, data_A, data_B, quiet, pulses, and
cons_<pin>_<k>_<j> for each data pin, data slew k and clock slew j, which read the pulses section's
widths and run after it; figures and logs in $BUILD/char/parts/<corner>/swtspcn_1/), and one more
job joins them (`-sections DIR`) into the group a whole-cell run writes. Each section finds
max_capacitance by the same runs, and the join refuses sections that disagree on it. `make -j8
liberty` so took 10.5 min wall (70.7 min of CPU; sections 54 to 262 s at typ), on the tree of the
commit that brought the sections (its parent f843b30 and these changes), and wrote both corners'
files byte for byte equal to the whole-cell runs' of f843b30 (`cmp`). (Before the layout, on the
stand-in netlist: about 9 minutes a corner, 519 s at typ and 518 s at slow, at commit 7638096.)

The clock history of the constraint and pulse searches (the table's rows "setup and hold" and
"min_pulse_width_high, min_pulse_width_low"): until the case c-hold-history of the shared cases
showed otherwise, both the characterizer and the independent bench measured the opening-edge
constraints after a clock-low time of about 0.5 ns alone, and agreed because they shared that
history. After 20 ns of clock low, A falling 85 ps after the opening edge lost the latch's 1 at
slow, where the Liberty before commit bf7b92e said 0.0803 ns. Each entry is now the greater over
the short and the settled history. The characterizer's figures at the tables' first point (data and clock slew 0.0186 ns),
short / settled, in ns (`make liberty` at commit bf7b92e, which brought the histories; its section logs
$BUILD/char/parts/<corner>/swtspcn_1/*.log print each history's figures):

| corner | pin | hold_rising | setup_rising | setup_falling | hold_falling |
|---|---|---|---|---|---|
| typ | A | 0.06054 / 0.06728 | -0.04304 / -0.04978 | 0.21779 / 0.21779 | -0.20379 / -0.20379 |
| typ | B | 0.04978 / 0.05704 | -0.03474 / -0.04148 | 0.23387 / 0.23179 | -0.22030 / -0.21773 |
| slow | A | 0.08034 / 0.09189 | -0.05289 / -0.06482 | 0.33862 / 0.33862 | -0.31291 / -0.31291 |
| slow | B | 0.06404 / 0.07598 | -0.04148 / -0.05289 | 0.36351 / 0.35988 | -0.33978 / -0.33538 |

Against the Liberty of one history (the files before commit bf7b92e): every hold_rising entry grew, by
2.4 to 21.4 % (the most: slow, B at data slew 0.0186 ns and clock slew 1.263 ns, 0.2124 to 0.2579
ns); B's hold_falling moved by 0.2 to 1.3 % (the settled history's, less negative); setup_rising and
setup_falling stayed the short history's; min_pulse_width_high is the settled history's high_rise
search (typ 0.2392 to 0.2432 ns, slow 0.3509 to 0.3588); min_pulse_width_low did not change. tests/4_cells/46_hold_history.tcl runs the shared case's four stimulus files on the
extracted netlist with scripts/bench/stimulus_case.tcl (its own deck, bench/lib.tcl's runner and
Liberty reader) and holds the slow Liberty's hold_rising of A to the one that fails, and it makes
stimuli of the same form from the committed Liberty (each pin falling the Liberty's hold_rising plus
its §10 tolerance after the opening edge after 0.5, 20 and 200 ns of clock low: Q must hold 1; and
its setup_rising plus the tolerance before the edge after 0.5 ns, the history that gives setup_rising:
Q must capture 0), at both corners and on both pins (largest step a twenty-fifth of the ramp, at most 2
ps, as the independent bench's).

The short clock phases (the shared cases c-setup-lowtime and c-lowpulse-b): the Liberty allowed
low phases as short as its min_pulse_width_low, but its setup_rising held only after some 0.4 ns of
clock low, and its min_pulse_width_low had been searched with A low alone. After a short low phase
with A and B high, x's precharge must also charge m and f and is incomplete, and a pin falling just
after the opening edge reaches Q late (slow, A, the tables' first point: 1.98 to 2.00 times the
reference's arrival after 0.22 ns of clock low, 1.08 times after 0.5 ns); with B low and A high, the
low pulse must charge x and m together. So the low pulse is now searched after each data pin and
after both fell, and every constraint is also searched after the narrow history (the phase before
the timed edge as short as the minimum pulse width). The characterizer's figures at the tables'
first point, short / settled / narrow, in ns, and the minimum low pulse (`make -j8 liberty` at
commit 293d21d for the pulse searches and at commit 8ea8afa for the constraint searches, whose
narrow phase at the first point is the same in both and gave the same figures there; section logs
as above):

| corner | pin | setup_rising | hold_rising | setup_falling | hold_falling |
|---|---|---|---|---|---|
| typ | A | -0.04304 / -0.04978 / -0.03319 | 0.06054 / 0.06728 / 0.05186 | 0.21779 / 0.21779 / 0.20742 | -0.20379 / -0.20379 / -0.20535 |
| typ | B | -0.03474 / -0.04148 / -0.02800 | 0.04978 / 0.05704 / 0.04059 | 0.23387 / 0.23179 / 0.22402 | -0.22030 / -0.21773 / -0.22246 |
| slow | A | -0.05289 / -0.06482 / +0.06689 | 0.08034 / 0.09189 / 0.06039 | 0.33862 / 0.33862 / 0.32721 | -0.31291 / -0.31291 / -0.32050 |
| slow | B | -0.04148 / -0.05289 / -0.02593 | 0.06404 / 0.07598 / 0.04426 | 0.36351 / 0.35988 / 0.34951 | -0.33978 / -0.33538 / -0.34565 |

| corner | low pulse after A fell, 0.0186 / 0.0966 ns | after B fell | after both fell | min_pulse_width_low (before) |
|---|---|---|---|---|
| typ | 0.08749 / 0.15760 | 0.10360 / 0.17290 | 0.09152 / 0.16157 | 0.17290 (0.157598) |
| slow | 0.13481 / 0.20862 | 0.16300 / 0.23526 | 0.14085 / 0.21429 | 0.23526 (0.208618) |

Against the Liberty before that commit: setup_rising grew, most at the smallest clock slew (slow A
at the first point from -0.0529 to +0.0669 ns: A must now fall 67 ps before the opening edge);
setup_falling grew where the pin's edge is slow (a high phase of min_pulse_width_high leaves
little time for a pin still rising as it begins); min_pulse_width_low is the B-low search's (typ
0.157598 to 0.172904 ns, slow 0.208618 to 0.235262). The narrow phase's edges are ramps of the
clock slew, as in the pulse searches, and the phase is never less than that ramp: at clock slew
0.3294 ns a low phase of min_pulse_width_low cannot be made of whole ramps, and the phase is the
ramp, 0.549 ns. (A first version, the Liberty of commit c6f9028, made the phase's first
edge a ramp of the smallest index slew, a fast fall before the slow timed rise; at that clock slew
its entries came out far above the independent bench's, which makes every edge of the clock slew,
and a clock whose edges differ that much is not one the tables describe. Commit 874cd17 replaced
it.) Where Q does not come out right after the
narrow phase even with the pin early, the characterizer widens the phase by tenths and its log
says so; in the build of the committed Liberty no phase was widened. The minimum pulse widths were
searched at the clock slews 0.0186 and 0.0966 ns alone, and they hold for clock edges up to
0.0966 ns (the reference slew) only: a clock at the latch's pin with slower edges is not covered by
them. tests/4_cells/48_lowtime_pulse.tcl runs both shared cases'
stimulus files on the extracted netlist with scripts/bench/stimulus_case.tcl and holds the
committed Liberty to each failing one for a clock the Liberty allows (every phase at least its
minimum pulse width plus the §10 tolerance), and it makes stimuli of the same forms from the
committed Liberty at both corners: each pin falling setup_rising plus its tolerance before the
opening edge after the narrowest low phase the Liberty allows, a middle one and 0.5 ns (and on A at
(0.0186, 0.3294) and (0.3294, 0.0186) ns, every clock edge a ramp of the clock slew), Q capturing 0
in time; and a low pulse of min_pulse_width_low plus its tolerance after A, B and both fell, at
0.0186 and 0.0966 ns, Q falling.

The characterizer's largest time step is a twentieth of the input ramp, or 5 ps where that is
less. With 5 ps alone a fast edge's supply current was under-sampled: the bench found swinv_4's
fall_power at 0.0186 ns and 0.001 pF 7 % below its own value, and a run with the smaller step came
within 0.1 % of one at 0.5 ps (`characterize.tcl -cell swinv_4 -point 0.0186 0.001 typ`, with the
largest step of swelk::spice edited to 5, 1.55, 1 and 0.5 ps for trial runs, then restored; not kept;
before commit 0f4f36d, which brought these figures).

Buffers (swbuf_4) are benched as inverters are, with each output edge taken from the input edge
that causes it (the same edge for a positive-unate arc); the bench finds the arc's sense itself from
its DC levels and holds the Liberty's timing_sense to it. Tie cells (swtie) have no arc: the
characterizer writes area, leakage (DC, outputs open) and each output's function ("1", "0"); the
bench checks each function against its own DC level of that pin and the leakage within 5 %.

What the 20 % and 5 % limits alone cannot see: swinv_1's rise and fall pin capacitances differ by
about 3 %, and its rise and fall internal energies by 2 to 5 %, less than their tolerances, so
those entries written the wrong way round could pass the value checks. The bench therefore also
checks their edge order: at each point where its own rise and fall differ by more than 1 %, the
Liberty's rise minus fall must have the same sign (tests plant both swaps). What stays unseen: the
least or the greatest of the two pin capacitances written where their mean (`capacitance`) belongs
moves it by about 1.5 %, inside the 20 %; the mean itself is swelk::liberty::mean, tested on
unequal inputs in both orders. The bench's own edge sense is tested on a stand-in pin of known
load that is 1.5 fF larger while rising (tests/cases/bench/pin_standin.spice).

## swtspcn_1: model, extracted netlist against it, dynamic hold, datasheet
The TSPC dynamic latch of §4 item 2 (cells/swtspcn_1/swtspcn_1.cdl). Its logic unit is precharged:
node x goes to VDD while CLK = 0 and can only discharge while CLK = 1. So at the opening (rising)
edge Q takes A & B, while CLK = 1 a rising A & B is followed but a falling one is not (x stays low,
Q stays 1, until the next precharge), and while CLK = 0 the keeper holds Q. Everything below states
and checks what the circuit does, not a textbook latch's transparency both ways.
- The Verilog model (cells/swtspcn_1/swtspcn_1.v) holds the two nodes as state, x and qi, each
  written on every path of one always block: x = 1 while CLK = 0, 0 once A & B while CLK = 1, else
  held; qi = !x while CLK = 1, else held; Q = qi. Between the generated markers
  scripts/verilog/specify.tcl writes each corner's constraints as specparams, the task
  swelk_timing_checks and the specify block (path delays at the reference point; $setuphold of A
  and B, each conditioned on the other being 1, against the closing edge; $setup against the
  opening edge where the Liberty has setup_rising; $width of CLK high and low; a notifier). iverilog
  13 does not run specify timing checks (it prints "Timing checks are not supported"), so the task
  makes the same checks as code; on a violation Q turns unknown until the next evaluation.
  scripts/verilog/latch_checks.tcl shows it in iverilog at each corner: each data edge inside its
  setup or hold window by 1 ps gives X, 1 ps outside it gives the function, the clock 1 ps short of
  each minimum pulse width gives X and 1 ps past it the function, and a clean run of the sequence
  below has no X (tests/4_cells/54_latch_model.tcl, with faults). scripts/verilog/check.tcl runs the
  sequence on the model and holds its delays to the Liberty's to 0.5 fs; Verilator lints the
  functional form clean.
- The extracted netlist against the model (scripts/pex/latch_against_model.tcl, tests/4_cells/
  34_pex_latch.tcl, items cell.swtspcn_1.pex_typ and _slow): one sequence of 17 input edges
  (bench/latch.tcl) in ngspice and in iverilog at the reference point: the level after each step
  within 5 % of VDD of the model's rail, and the CLK->Q (rising, falling), A->Q and B->Q (rising)
  delays within 5 % or 2 ps. The step in which A & B falls while CLK = 1 is judged as a level: the
  netlist and the model both keep Q at 1 (a textbook latch model fails there). No input edge makes
  Q fall through A or B, so those arcs have no delay to compare. The item cases run on the extracted
  netlist and the committed Liberty; the gate's planted cases also use a stand-in
  (tests/cases/swtspcn_1/stand_in.spice: the first schematic's devices, no parasitics) with a
  hand-written test Liberty (tests/cases/swtspcn_1/liberty/, header says so).
- Dynamic hold (§5), scripts/bench/dynamic_hold.tcl at slow, reports/dynamic_hold.md: how long each
  node left floating (x while CLK = 1, high with A & B = 0, low after A & B fell) or kept (qi while
  CLK = 0) holds Q within 10 % of VDD of its rail; the least time of its cases is the dynamic hold,
  and 1 / (2 x that time) the lowest clock rate at 50 % duty. The committed report is of the
  extracted netlist (`make dynamic-hold-update`, made at the clean commit 307ab2c; the first report,
  made at 094288425493 with the layout and schematic changes not yet committed, gave the same
  figures to three digits): the binding case is x floating low after A falls while CLK = 1 (B = 1),
  50.7 us, so 9.86 kHz; x_low_B leaves after 69.7 us; x floating high
  holds at every A, B (the half keeper MP6 holds it at VDD) and qi holds while CLK = 0, for the whole
  1 ms span. (On the first schematic's devices alone, before clkb and MP6, the binding case gave
  59.7 us and x floating high settled at 0.67-1.07 V, in a run before commit a8309d3.) The
  independent check (scripts/bench/dynamic_hold_check.tcl, tests/4_cells/84_dynamic_hold.tcl) shares no step with it:
  from DC sweeps of the node held by a source it takes the leakage current I(V) and Q(V), from a
  3 us ramp the node's capacitance C(V), from the charge the start edge pushes into the held node
  its start level, and integrates C / I up to Q's 10 % point, or finds where I changes sign first
  (the node settles: held). On the extracted netlist it gave 51.6 us for the binding case, 1.8 %
  above the transient (limit 10 %; the check run of `make dynamic-hold` in the build of branch tspc
  at 0942884). The transient's accuracy is set by its largest step (ngspice's error control hardly sees
  the femtocoulombs a leaking node moves): with 5 us steps it came out 3 % short, with 500 ns 0.3 %
  (trial runs before commit 30a4848).
- The datasheet sets it beside sg13g2_dlhq_1, whose pins are D and GATE: CLK beside GATE, A and B
  each beside D (the kit latch has one data input); setup and hold at the reference slew on both
  pins, the minimum pulse widths (the kit states no low one: "none"), the capacitances, leakage,
  area, and the dynamic-hold figures from the report (the kit's none: a static latch). Its cases on
  a datasheet written from the test Liberty: tests/4_cells/72_datasheet_latch.tcl.

## Supply noise (§8.4): the bench and its independent check
scripts/noise/noise.tcl measures each cell of cells/noise.tsv (swinv_1, swinv_4, swbuf_4, and the
latch swtspcn_1, below) beside the kit cell it is sized beside (§4: sg13g2_inv_1, sg13g2_inv_4,
sg13g2_buf_4, sg13g2_dlhq_1), both from extracted
netlists. The kit cells are extracted from the kit's GDS by the same step as Swelk's cells
(scripts/pex/extract.tcl with `-gds`, `-cdl` and `-dir`: the kit's CDL gives the pin order; the
doubled coupling taken out; the capacitance gate), into `$BUILD/pex_kit/<kit cell>/`, for measurement
only: nothing of the kit's layout enters the tree. The kit's cells carry no labels on their inner
nets, and Magic's RC netlist drops every capacitor of an unlabelled net (tests/findings.tsv), so the
import labels each such net (sg13g2_buf_4's inner node). The conditions are §8.4's: typ, a grounded
0.005 pF load, a 0.05 ns input edge read as the 20-80 % slew of §2's convention (the one in which
the block's 0.05 ns clock transition, §7, reaches a cell). The edge is a raised cosine (0.122 ns
0-100 %), not the characterizer's linear ramp: at a ramp's corners the current through the input's
capacitance to VDD starts and stops at once, and an inverter's greatest current drawn on its rising
input was that jump, whose sampled height depended on the time step (swinv_4 with a linear ramp at
commit 7589606: 43.68 uA by `tclsh scripts/noise/noise.tcl`, 41.28 uA by its check; 41.1 to 42.5 uA
by the check with its step edited to 0.05 to 0.2 ps in trial runs, not kept). For each input
edge, rising and falling: the peak current drawn from VDD (the greatest current out of the supply
into the cell) and the charge drawn from VDD over the edge's window, from the start of its edge to
the start of the next (2 ns); leakage is not taken out (the settled current over a whole window is
under 0.01 % of every charge). The ratios Swelk / kit are written beside; §8.4's targets (0.75 and
1.0) are items of the latches and clock gates, so the logic cells' are reported, not judged. The report is
reports/noise.md (`make noise`, then `make noise-update`), and each logic cell's datasheet shows its
figures beside the kit cell's, checked against the report by scripts/datasheet/check.tcl.

The independent check, scripts/noise/check.tcl, re-measures every figure of the committed report with
nothing of the first bench (it runs with swelk::spice absent): its own deck and input expression,
the current through a 0 V source in series with the cell's VDD pin, the raw time points written by
wrdata with the peak and a trapezoid integral computed in Tcl (the first bench: .measure MIN and
INTEG of the supply's current), other edge times with 3 ns windows, steps of 0.5 ps instead of 1 ps,
and the pins from the Liberty files instead of the table. Each figure must lie within 1 % of its
own, and each ratio must equal the quotient of the report's figures. In the run of `make noise` at
commit 08dc5be the two benches agreed within 0.08 % (swinv_4's rising-input peak; the rest within
0.05 %). tests/4_cells/80_noise.tcl plants, in copies of the report, a doubled and a halved figure,
swbuf_4's rising and falling figures swapped (its two charges lie 2.8 % apart), the mean current
over a window where a peak belongs, one figure 1.05 % off the check's value on each side (0.95 %
passes), a ratio one printed digit off each way, a missing, garbled or incomplete report and a
missing netlist; it also runs the capacitance gate on each kit extraction and shows the gate
failing a kit cell imported without its labels (tests/patches/pex_kit_unlabelled.patch).

### Latches: swtspcn_1 beside sg13g2_dlhq_1
A latch (kind `latch` in cells/cells.tsv) is measured per clock edge. Its row of cells/noise.tsv
names its clock pin first, then its data pins, and the kit cell's pins that take the same signals:
swtspcn_1's CLK A B are sg13g2_dlhq_1's GATE D D. The kit latch has one data pin, so its GATE takes
CLK and its D takes both A and B, which the bench drives together with one waveform (A & B is then
the data). Conditions as above (typ, 0.005 pF on Q, every edge 0.05 ns 20-80 %, raised cosine), both
cells from extracted netlists (sg13g2_dlhq_1 from the kit's GDS by `make pex-kit`, 14 nets within 1 %
of the plain extraction, in a run before commit 549398b).

Which edge switches Q: both cells pass data while the clock is high (the kit's latch is
transparent, swtspcn_1's logic unit evaluates) and hold while it is low, so in both Q changes only on
a rising clock edge; the falling edge closes the cycle and changes Q in neither. A cycle is a rising
clock edge and the falling edge 2 ns later; the clock then stays low 4 ns, and every data edge lies
in that low phase, 2 ns after the falling edge and 2 ns before the next rising one, outside every
window. The data is thus settled before the opening edge, which swtspcn_1 needs: its logic unit is
precharged, so a falling A & B is not followed once node x has fallen (while CLK = 1 only a rising
A & B is). The run: a first cycle with the data at 0 sets Q to 0 and is not measured; then
- 'switches 0 to 1': A & B (D) rises in the low phase, Q is 0; the rising edge makes Q 1;
- 'steady at 1': A & B stays 1, Q is 1 and stays 1;
- 'switches 1 to 0': A & B falls in the low phase, Q is 1; the rising edge makes Q 0;
- 'steady at 0': A & B stays 0, Q stays 0.
Each clock edge's window is 2 ns from the start of its edge (a rising edge's to the falling edge, a
falling edge's to the next data slot); a falling edge's row is that of the cycle it closes. Both data
values are measured for Q switching and Q steady because the figures depend on them: with A & B = 1
swtspcn_1's logic unit discharges x on every rising edge and is precharged on every falling edge,
with A & B = 0 it does neither. So each cell has sixteen figures: peak current and charge, clock
rising and falling, four cycles. A charge may be negative: on swtspcn_1's rising edge in 'steady at
0' charge flows back into the supply (the clock couples the precharged node x above VDD).

Targets (§8.4, §10): for each latch the report's Targets section takes the greatest of its eight
ratios Swelk / kit of each kind and judges it against the limit (peak current at most 0.75, charge at
most 1.0), and lists the items missed (§8.4: "the cells that miss a target are printed"). The test
run records both as figures (build/figures.tsv, below): a missed target is a row of the unmet list
with its figure, and does not fail the run; a met target also has a case that names its item
(noise.swtspcn_1.peak, noise.swtspcn_1.charge) and passes only when the committed report's verdict
is met, so the item leaves the unmet list only then.

Figures now (typ; `make noise-update` on the extracted netlist of the 20-site layout, report made at
the clean commit 307ab2c, every figure equal to that of the first report, made at 094288425493 with
the layout and schematic changes of branch tspc not yet committed; reports/noise.md): the ratios Swelk / kit of swtspcn_1 beside sg13g2_dlhq_1.

| clock edge | cycle | peak ratio | charge ratio |
|---|---|---|---|
| rising | switches 0 to 1 | 0.7378 | 1.431 |
| rising | steady at 1 | 0.9156 | 1.248 |
| rising | switches 1 to 0 | 0.8749 | 0.743 |
| rising | steady at 0 | 0.1575 | -0.1491 |
| falling | switches 0 to 1 | 0.989 | 1.218 |
| falling | steady at 1 | 0.9971 | 1.242 |
| falling | switches 1 to 0 | 0.4495 | 0.3442 |
| falling | steady at 0 | 0.4502 | 0.365 |

Both targets are missed and printed: peak 0.9971 (falling edge, steady at 1; limit 0.75) and charge
1.431 (rising edge, switches 0 to 1; limit 1.0). swtspcn_1 has more internal nodes switching on each
clock edge than the kit's static latch has: its logic unit precharges and evaluates every cycle with
A & B = 1, its clock inverter (clkb) switches on both edges, and its layout is 1.6 times the kit
cell's area. An earlier measurement on the schematic's devices alone (no parasitics, before clkb and
the half keeper were added; run at 90808d8) gave 0.8112 and 0.8654. Nothing of the design was changed
for the targets.

The independent check measures latches with a bench of its own as for the logic cells (series
ammeter, wrdata samples, peak and trapezoid integral in Tcl, sin^2 edges, 0.5 ps steps), with the
pins from the Liberty files (the latch group's enable is the clock, the other inputs the data:
GATE, D for the kit; CLK, A and B for swtspcn_1) and its own timing: the clock rises at 1 ns and every
7 ns (high 2 ns, low 5 ns), the data 2 ns before a rising edge; windows 2 ns as the report's (the
settled current of a latch, up to 0.11 fC over a window on the stand-in of commit 90808d8, is a
share of the smallest charges). Its limit is 1 % of its own figure, or 0.05 uA / 0.02 fC where that
is larger: on the stand-in of commit 90808d8 the smallest figures (about 1 uA and -0.5 fC) differed
between the benches by their integration more than 1 % of so small a value, and the floors stay under a quarter of them (swtspcn_1's smallest in
the committed report: 21.2 uA and -1.09 fC). It also finds the greatest ratio and the verdict of
each target on its own and holds the Targets section and the Missed list to them. On the stand-in
report above (commit 90808d8, `tclsh scripts/noise/check.tcl -netlist swtspcn_1=... -libdir DIR`,
DIR a copy of the built typ Liberty with swtspcn_1's pins and latch group added, as swtspcn_1 has no
Liberty in this tree yet) every figure passed: within 0.03 % but for swtspcn_1's rising edge in
'steady at 1' (-0.29 % peak, -0.32 % charge) and in 'steady at 0' (+1.9 % of 0.86 uA, 0.016 uA,
inside the floor; +0.72 % charge). The 'steady at 1' difference is the check's longer low phase: with
the first bench's clock low 5 ns instead of 4 (a trial run, not kept) its figures are 111.03 uA and
7.0911 fC, within 0.04 % of the check's: swtspcn_1's precharged logic unit is still settling after 4
ns low. Option -cells of the check measures only some rows (the tests' planted faults use it);
-netlist CELL=FILE as for the first bench.

tests/4_cells/80_noise.tcl plants, for the latch: a figure doubled, one halved and the mean current
over a window written for a peak (each fails alone); rising and falling clock edges swapped, and Q
switching and Q steady swapped, on all of swtspcn_1's rows (every figure whose two values lie more
than 2 % apart in the check's own run must fail: 16 and 12 of 16 on the stand-in; swtspcn_1's falling
edges after 'switches 0 to 1' and in 'steady at 1' close the same state and are equal); four figures
just past the tolerance (two where 1 % governs, two where the floor does, one each way: fail) and
just inside it (pass); a row removed; the Targets section with the least ratio for the greatest, a
turned verdict and a wrong Missed list; a stand-in stated but not given to the check, given but not
stated (both fail), and both (passes); a latch row with the kit's pins turned round (the first bench
fails on Q's levels), without a kit pin for each pin, and a tie cell's row; a missing latch section
and garbled latch rows. Both benches' judgements are tested on unequal inputs in both orders, just
past 0.75 (missed), at it and just under (met), at 1.0 and past it, and with one of eight ratios past
the limit. The latch's datasheet section (scripts/datasheet/write.tcl and check.tcl: sixteen figures
and a line a target) is checked with a figure one digit off, a turned verdict and a row removed.
The committed report is checked one row of cells/noise.tsv at a time (a nominal case a row, with
-cells, whose bench values that row's planted cases use) and whole (the case that runs the check
alone), so a latch whose netlist or Liberty is missing fails its own cases, not the logic cells'.
With the extracted netlist, tests/4_cells/80_noise.tcl passes whole in the run of the merge (tclsh
tests/run.tcl -j 8 4_cells on branch tspc at f7f57e7: 500 passed, 0 failed for the level).
