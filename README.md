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
on PATH: magic 8.3, netgen, klayout, ngspice 45, openroad, sta, yosys and iverilog, as the `chip`
machine has them. `.ci/run` installs Debian's packages it uses (tcl, tcllib, make, patch) and
stops with a message if a tool that no registry here serves is missing.

The tests end with the unmet list and a line `N passed, N failed`; the run fails if any case fails.
They run side by side, each case in a worker of its own and its own run folder
(`$BUILD/tests/run/<level>/<file>/<case number>/`), as many at once as make's `-j` (or
`tclsh tests/run.tcl -j N ?LEVEL ...?`; without either, `SWELK_TEST_JOBS` or the number of cores).
The output keeps the file and case order, whatever order the cases end in; each level ends with its
wall time and the sum of its case times, and `.ci/run` repeats those lines at its end.
`tclsh tests/benchmark.tcl` measures the build and test time per cell and projects them to the
library of §4 (its last report: tests/benchmark.md).

## What is built now
The spine (issue "The spine"): swinv_1, swtap, swfill_1, swfill_2 and swfill_4 through every
sign-off step of the specification's §6, and a routed block (§7). The other cells of §4, the
counter block, the studies of §8 and the fast corner are not built yet; they are on the unmet
list.

## The tree
| path | what |
|---|---|
| tech/template.tsv | the template (specification §3): row, site, rails, tracks, NWell and pSD edges, the ptap1 ring and ntap1 strip |
| tech/corners.tsv | the corners (§2): model sections, VDD, temperature, RC, Liberty file names |
| cells/cells.tsv | the cell list; a new cell is a folder and one line here |
| cells/<cell>/ | layout.tcl (Magic), <cell>.cdl (schematic written by hand), <cell>.v (Verilog), datasheet.md |
| lib/tcl/swelk/ | Tcl packages: table, layout, spice, liberty, lef |
| scripts/<step>/ | each step's driver, gate and helpers, one folder a step: tables, layout, drc, lvs, xor, pex, liberty, lef, verilog, datasheet, block, and bench (the independent re-simulation bench; its decks and library are in bench/) |
| mk/ | make rules a step |
| liberty/, lef/ | committed Liberty (typ, slow) and LEF |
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

## Changing a cell
The committed views are regenerated and compared on every test run, so after a change:

    make -j$(nproc) && make lef-update liberty-update verilog-update datasheet-update

then commit the sources and the views together (Liberty, LEF, Verilog models and datasheets
depend on each other). One test run a build folder: two runs sharing `build/` remove each other's
run folders.

## Sign-off, as the tests run it
- DRC: the kit's `run_drc.py --no_density` on each cell and on an array in which every ordered pair
  of cells stands side by side, with flipped rows above and below sharing the rails; the verdict
  is read from the report (lyrdb) with KLayout's reader.
- LVS: the kit's `run_lvs.py` against the hand-written schematic, judged from its log, plus a check
  that the schematic's `.subckt` pin order equals the layout's port order (both the deck and Netgen
  match pins by name). The kit's deck extracts no circuit from a cell without devices and Netgen
  reports such a cell "Not checked", so swtap and the fill cells are checked in context, between
  two swinv_1 (scripts/lvs/context.tcl).
- Originality: a KLayout XOR of Activ, GatPoly and Metal1 of each cell against every cell of the
  kit's sg13g2_stdcell finds no equal pair (build/xor/report.txt).
- Extraction and simulation: Magic R and C extraction; ngspice on the extracted netlist at typ and
  slow against the Verilog model's delays (5 % or 2 ps); tap and fill cells get a DC test (VDD to
  VSS current under 1 pA: they hold no device between their rails).
- Liberty: written by the Tcl characterizer (scripts/liberty/characterize.tcl) from ngspice runs of the
  extracted netlists; the committed files must equal the regenerated ones within 1 % or 0.5 ps,
  OpenSTA must read them with no warning, and a checker of the project's own catches what OpenSTA
  passes in silence. An independent bench (bench/) re-simulates an arc and each entry type.
- LEF: regenerated from Magic's `lef write` and compared; each pin on its Metal1 and on a track
  crossing with room for a Via1; SIZE equals the boundary.
- The block (blocks/invchain): 16 swinv_1 placed and routed by OpenROAD-flow-scripts on the
  project's platform (platform/swelk), with swtap as tap cell and the fill cells; the merged GDS
  through the kit's DRC and LVS; OpenSTA at typ and slow with the §7 constraints and derates.
- The faults of §9 that apply to these cells are damaged copies made by the tests (patches in
  tests/patches/, each saying in its first lines that it is a deliberate test bug).
