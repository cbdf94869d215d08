# Swelk: rules for developers

Swelk is a small clocking cell library for the IHP SG13G2 open kit (under `$PDK_ROOT/ihp-sg13g2`).
What to build is the Swelk specification (`../shared/spec/swelk-specification.md`); every item it
asks for is a row of `../shared/spec/items.tsv`. The reference papers are in `../shared/reference/`
(cite them by title and section, see its INDEX.md). `../shared/notes/kit-tools.md` holds facts
about the kit's tools on this machine. Work orders are the open issues.

## The field
- The library's worth is cells that are clean in the kit's DRC and LVS, work after extraction, abut,
  and route in a real block. Grow by more cells, drives, corners and views, not by machinery.
- Layout is generated: Tcl that calls Magic 8.3's device generators from the kit's tech and places
  the result on Swelk's template. No kit cell is copied or renamed.
- Write as the field does: Magic Tcl, KLayout Python, SPICE benches, Makefiles, the kit's layer and
  device names. The preferred language is Tcl.
- Commit sources, small LEF and Liberty files and short reports; never GDS, waveforms or extraction
  output.
- No rule is set aside and no check loosened to pass. No gate is eased.
- Test inputs the project writes itself go in tests/cases/; files taken from elsewhere in
  tests/fixtures/.

## The machine
- Tools on PATH: magic, netgen, klayout, ngspice 45, openroad, sta, yosys, iverilog, verilator 5.
  `$PYTHON_EXE` has the klayout module for the kit's `run_drc.py` and `run_lvs.py`.
- For ngspice, copy the kit's `libs.tech/ngspice/.spiceinit` beside the deck, with
  `set num_threads=1` added; export `PDK=ihp-sg13g2`.
- Don't compile for the host's own instruction set (gcc's native-architecture flag): gcc 12.2
  miscompiles under it on some hosts.
- Registries: ask a registry only for packages that the project imports, never for another
  project's source or test data. What was refused is not asked for again by another name, route or
  site.
- Name no process or kit that isn't on this machine; a test of a wrong kit name uses `nokit`.
- One run folder a worker, one thread a ngspice run, fixed seeds, limits by count and not by
  seconds.

## Gates
- A check that can't run fails: a missing tool, file or report section, an unparsed line, a crash,
  a time-out or an undecided proof is never a pass, a zero or a silent skip. Each gate has a test
  that removes or garbles its input and must fail.
- Every gate has a case just past its limit, for each side and kind, that must fail. For a check over
  several corners, ports, clocks or layers, one case in which a single item fails while the rest
  pass, once for each side of the limit.
- Each worst, least or greatest value that is judged, reported or written to Liberty has a test on
  unequal inputs, in both orders, that fails when min and max change places.
- Each reported figure and each Liberty entry type is compared with an independent simulation
  tightly enough to catch a factor of 2, a swapped edge or sense, and min for max.
- A planted bug is a patch (tests/patches/) that a test applies to a copy, never a switch in the
  product. Its first lines say that it is a deliberate test bug.
- Nothing that gates CI is chosen by the commit's hash or count.

## The unmet list
Printed by every test run (tests/lib/unmet.tcl): each row of items.tsv without passing evidence in
that run, each figure not yet met (build/figures.tsv), each failing case, and each finding in
tests/findings.tsv. No release is cut while it holds a row. A case records a figure of the run with
`figure ID VALUE LIMIT MET NOTE` (MET 1 or 0; the runner gathers the rows of every case into
build/figures.tsv, afresh each run): a target that a figure misses is listed with its figure and
does not fail the run, and the case that names its item exists and passes only when it is met.

## Writing
- Cite a document by title and section, never by file name or number. A limit is the
  specification's: name its section.
- A check that is skipped or unmet is written down plainly, with its reason.
- Say what was run or read and what was not. A figure in the docs names the run that made it
  (command and commit).
- A README figure that quotes a committed file (a Liberty entry, the LEF, a schematic, a report, a
  committed list) is a row of tests/cases/readme/quotes.tsv, and so is each number of a sentence
  that attributes figures to such a file (section "The README's quoted figures" below).
- No file says that a person did what was done by a program.

## Layout of the tree
| path | what |
|---|---|
| tech/template.tsv, tech/corners.tsv | the two tables (specification §3, §2); nothing else repeats their numbers |
| cells/cells.tsv | the cell list: a new cell is its folder plus one line here |
| cells/<cell>/ | layout.tcl (Magic), <cell>.cdl (schematic written by hand), <cell>.v, datasheet.md |
| lib/tcl/swelk/ | Tcl packages: table, layout, spice, liberty, lef |
| scripts/<step>/ | each step's driver, gate and helpers (tables, layout, drc, lvs, xor, pex, liberty, lef, verilog, datasheet, block, bench, docs), matching mk/ and tests/ |
| mk/NN_<step>.mk | each step's make rules; the Makefile includes them all |
| liberty/, lef/ | committed Liberty and LEF |
| platform/swelk/, blocks/ | the OpenROAD-flow-scripts platform and the blocks |
| tests/run.tcl, tests/<level>/ | tests by level: 1_library, 2_drc, 3_lvs, 4_cells, 5_block; the runner and its worker (tests/lib/) |
| tests/benchmark.tcl | build and test time per cell, projected to the library of §4 (not a test); its report tests/benchmark.md |
| tests/cases/, tests/fixtures/, tests/patches/ | own inputs, outside inputs, planted bugs |
| build/ | everything built (never committed) |

## A cell's Verilog model
cells/<cell>/<cell>.v is written by hand but for its timing, in swinv_1.v's skeleton: a header
comment (function, specification sections, the two forms); `` `timescale 1ns/1fs `` and
`` `celldefine ``; `module <cell> (` with `inout VDD, inout VSS,` first, inside
`` `ifdef USE_POWER_PINS `` (a tap or fill cell, which has nothing else, has them always), then
the Liberty's pins by the same names; the function as gate primitives or continuous assignments
that use no power pin and carry no delay (`not (Y, A);`, `buf (X, A);`, `assign HI = 1'b1;`);
for a cell of kind logic or latch the two lines `// generated by scripts/verilog/specify.tcl: begin`
and `...: end`; `endmodule` and `` `endcelldefine ``. The specify block comes from the
Liberty only: `make verilog verilog-update` writes between the markers the specify block of each corner inside
`` `ifndef FUNCTIONAL ``, from the Liberty's timing arcs (it stops on a logic cell without one); a
cell of another kind holds no markers. Once the cell is in cells/cells.tsv,
tests/4_cells/50_verilog.tcl (iverilog, delays) and 52_verilator.tcl (`verilator --lint-only
-Wall`, both forms) check its model.

A latch (kind latch, swtspcn_1.v's skeleton) holds state, so its function is one `always` block on
its inputs' levels in which every state variable is written on every path, holding its own value
where the circuit holds (Verilog-2005 has no `always_latch`; Verilator warns LATCH on an
incomplete block), and `buf` to the output. The timed form adds, inside `` `ifndef FUNCTIONAL ``,
the regs `notifier`, `notified` and `violated`, `notifier` in the block's event list, and a call of
the task `swelk_timing_checks(violated)`, after which a violation makes the state unknown. Between
the markers specify.tcl writes each corner's constraints as specparams, that task (the Liberty's
setup, hold and pulse-width checks as code: iverilog 13 does not run specify timing checks, it
prints "Timing checks are not supported") and the specify block (path delays, `$setuphold`,
`$setup`, `$width` with the notifier, for simulators that do run them). The model states what the
circuit does, not a textbook latch (swtspcn_1: a falling A & B while CLK = 1 is not followed).
tests/4_cells/54_latch_model.tcl checks the timing checks in iverilog (scripts/verilog/latch_checks.tcl).

## Tests
A test file calls `case NAME ?-items {ID ...}? ?-needs {NAME ...}? BODY` (tests/lib/testlib.tcl):
BODY fails by raising an error. The items are rows of items.tsv; a passing case is this run's
evidence for them. `must_fail CMD ...` runs a gate that must report a failure (non-zero exit);
`gate CMD ...` one that must pass.

`tclsh tests/run.tcl ?-j N? ?LEVEL ...?` sources each test file once to list its cases, then runs
every case in a worker of its own: a `tclsh` (tests/lib/worker.tcl) that sources the file again
and runs that one case's body. Up to N workers run at once (`-j N`, else `SWELK_TEST_JOBS`, else the
number of cores; `make -jN test` passes N). The results are printed in file order and case order,
whatever order they end in, and each level ends with its wall time and the sum of its case times.
For a test file this means:
- A case writes only in its own run folder, `work` (or `work NAME ...` for a path inside it):
  `$BUILD/tests/run/<level>/<file>/<case number>/`. Nothing goes to a fixed folder under `$BUILD`,
  and a gate the case runs gets a run folder or report path inside it (`-run`, `--report`). The
  worker runs in that folder, so a tool that writes beside itself writes there.
- The top level of a file defines procedures and lists cases. It runs in the runner and again in
  every worker, so it runs no tool and writes nothing outside `work`; a damaged copy is made in the
  body that uses it. Work that several cases read (the XOR test layouts) is a case of its own.
- Cases share no interpreter: each file requires the packages it uses and reads no variable that a
  case of another file, or an earlier case of its own, set.
- A case that reads what another case of the same file computed names it: `-needs [list NAME]`.
  The needed case calls `keep VAR ...` (full names, e.g. `keep pextest::nominal`) to store the
  variables in its run folder; they are set again before the dependent body runs. The dependent case
  runs after it and fails without running ("needs the case ..., which failed") if it failed; a
  `-needs` that names no case of the file, or cases that need each other, fail.
- A body that ends its process (`exit`), a worker that writes no result or a garbled one, and a file
  that cannot be sourced are failing cases, never skips.

## The README's quoted figures
tests/1_library/30_readme_quotes.tcl runs scripts/docs/quotes.tcl (`make readme-quotes-check`),
which holds README.md to tests/cases/readme/quotes.tsv: each `quote` row's figure must round, at the
precision the README prints it, to the value its reader takes from the committed file (Liberty
through bench/lib.tcl's reader, LEF, schematic, a report's table, a list's rows); each `run` row's
sentence must name the row's commit; and every number of a sentence that attributes figures to a
committed file (by its path, "committed report", or forms like "the Liberty's 0.2178", "the
Liberty said 0.0803 ns") must be a row, as `quote`, `run` or `other` (a limit, a setting). The
script's header gives the readers and the scan. After a Liberty or a report is regenerated,
`make readme-quotes` prints every quote with its file's value now ("CHANGED" where it moved), and
`make readme-quotes-refresh` writes $BUILD/docs/README.md and $BUILD/docs/quotes.tsv with those
figures set: compare them with README.md and the list, reread each sentence whose figure moved (a
comparison may no longer hold), then copy them over. A new figure taken from a committed file is a
new row; a figure of a run names its command and commit in its sentence.
