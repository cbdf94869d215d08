# The runner's own test tree

Small test files that tests/1_library/20_runner.tcl runs tests/run.tcl on (`-dir` this folder, a
scratch BUILD, `SWELK_ITEMS=items.tsv`). They are not part of the suite: their bodies are cheap
and some fail on purpose.

| level | what |
|---|---|
| 1_mixed | passing cases, one failing case, a case that keeps a value and one that needs it |
| 2_crash | workers that end without a result (`exit 3`, and `exit 0` from inside a body) and one whose result file is garbled |
| 3_garbled | a test file that does not parse, and a case with an unknown option |
| 4_needs | a case whose needed case failed, a -needs that names no case, and two that need each other |
| 5_figures | cases that record a met and a missed figure (swelk::test::figure), and one whose figure is garbled |
