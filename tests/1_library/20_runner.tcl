# The test runner (tests/run.tcl) on its own small tree (tests/cases/runner/), in a scratch BUILD
# in the case's run folder and with that tree's items.tsv: one failing case among cases run side
# by side fails the run, is printed in its place and is on the unmet list, in the same order as
# with one job; a worker that ends without a result, or with a garbled one, is a failing case; a
# test file that does not parse is a failing case; a case whose needed case failed fails; a wrong
# job count or a level that is not there stops the run; the figures that cases record reach
# $BUILD/figures.tsv afresh each run, and the unmet list prints the missed ones.
namespace eval runtest {
    variable R [swelk::test::root]
    variable tree [file join $R tests cases runner]
    # Runs the runner on LEVELS of the tree with JOBS; returns {exit-status output}.
    proc run {name jobs args} {
        variable R; variable tree
        set rc [catch {exec env -u SWELK_CI_START -u SWELK_TEST_JOBS BUILD=[swelk::test::work $name] \
                           SWELK_ITEMS=[file join $tree items.tsv] \
                           tclsh [file join $R tests run.tcl] -dir $tree -j $jobs {*}$args 2>@1} out opts]
        if {!$rc} { return [list 0 $out] }
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "the runner did not run: $out" }
        # exec adds this line of its own after a non-zero exit.
        regsub {\n?child process exited abnormally$} $out "" out
        return [list [lindex $ec 2] $out]
    }
    # The verdict lines in order, without their times.
    proc verdicts {out} {
        set v {}
        foreach l [split $out "\n"] {
            if {[regexp {^(PASS|FAIL)  (.*?)\s+[0-9.]+s$} $l -> k n]} {
                lappend v "$k $n"
            } elseif {[regexp {^FAIL  (.*)$} $l -> n]} {
                lappend v "FAIL $n"
            }
        }
        return $v
    }
    proc last {out} { return [lindex [split [string trimright $out "\n"] "\n"] end] }
    # The reason line printed under the FAIL line of NAME.
    proc reason {out name} {
        set lines [split $out "\n"]
        set k [lsearch -regexp $lines "^FAIL  [regsub -all {[][(){}.*+?^$\\|]} $name {\\&}]\\s"]
        if {$k < 0} { error "no FAIL line for '$name'" }
        return [string trim [lindex $lines $k+1]]
    }
    proc expect {cond msg} { if {![uplevel 1 [list expr $cond]]} { error $msg } }
}

case "Runner: one failing case among cases run side by side (3 jobs) fails the run, in its place, on the unmet list, in the order of a 1-job run" {
    lassign [runtest::run j3 3 1_mixed] rc out
    set want {
        "PASS runner: a slow passing case" "PASS runner: a quick passing case" "FAIL runner: the failing case"
        "PASS runner: a case in its own run folder" "PASS runner: a case that needs the keeping one reads its value"
        "PASS runner: a case that keeps a value"
    }
    runtest::expect {$rc == 1} "exit status $rc, not 1: $out"
    runtest::expect {[runtest::last $out] eq "5 passed, 1 failed"} "last line '[runtest::last $out]'"
    runtest::expect {[runtest::verdicts $out] eq [list {*}$want]} "verdicts in another order: [join [runtest::verdicts $out] { | }]"
    runtest::expect {[runtest::reason $out "runner: the failing case"] eq "a planted failure"} "reason '[runtest::reason $out "runner: the failing case"]'"
    runtest::expect {[regexp -line {^case\trunner: the failing case: a planted failure$} $out]} "the unmet list does not hold the failing case: $out"
    runtest::expect {[regexp -line {^item\trunner.three\t.*\tfailing: runner: the failing case$} $out]} "the failing case's item is not on the unmet list as failing"
    runtest::expect {[string match "*output of the slow case\nPASS  runner: a slow passing case *" $out]} "a case's output is not printed before its verdict"
    lassign [runtest::run j1 1 1_mixed] rc1 out1
    runtest::expect {$rc1 == 1 && [runtest::last $out1] eq "5 passed, 1 failed"} "with 1 job: exit status $rc1, last line '[runtest::last $out1]'"
    runtest::expect {[runtest::verdicts $out1] eq [runtest::verdicts $out]} "1 job and 3 jobs print other orders"
}

case "Runner: a worker that ends without a result (exit 3, exit 0) or with a garbled one is a failing case" {
    lassign [runtest::run crash 3 2_crash] rc out
    runtest::expect {$rc == 1} "exit status $rc, not 1: $out"
    runtest::expect {[runtest::last $out] eq "1 passed, 3 failed"} "last line '[runtest::last $out]'"
    runtest::expect {[string match "*exit status 3*wrote no result*" [runtest::reason $out "runner: a body that exits with status 3"]]} "exit 3: [runtest::reason $out "runner: a body that exits with status 3"]"
    runtest::expect {[string match "*exit status 0*wrote no result*" [runtest::reason $out "runner: a body that exits with status 0 before its end"]]} "exit 0: [runtest::reason $out "runner: a body that exits with status 0 before its end"]"
    runtest::expect {[string match "*result is garbled*" [runtest::reason $out "runner: a worker whose result file is garbled after the body"]]} "garbled: [runtest::reason $out "runner: a worker whose result file is garbled after the body"]"
    runtest::expect {[regexp -line {^case\trunner: a body that exits with status 3: } $out]} "the crashed case is not on the unmet list"
}

case "Runner: a test file that does not parse, or a case with an unknown option, is a failing case" {
    lassign [runtest::run garbled 3 3_garbled] rc out
    runtest::expect {$rc == 1} "exit status $rc, not 1: $out"
    runtest::expect {[runtest::last $out] eq "1 passed, 2 failed"} "last line '[runtest::last $out]'"
    runtest::expect {[regexp -line {^FAIL  3_garbled/10_unparsed.tcl: the file did not run: missing close-brace} $out]} "no failure for the unparsed file: $out"
    runtest::expect {[regexp -line {^FAIL  3_garbled/20_option.tcl: the file did not run: .*unknown option '-item'} $out]} "no failure for the unknown option: $out"
    runtest::expect {[regexp -line {^case\t3_garbled/10_unparsed.tcl \(file\): } $out]} "the unparsed file is not on the unmet list"
}

case "Runner: a case whose needed case failed fails without running; a -needs of no case, or two cases that need each other, fail" {
    lassign [runtest::run needs 3 4_needs] rc out
    runtest::expect {$rc == 1} "exit status $rc, not 1: $out"
    runtest::expect {[runtest::last $out] eq "0 passed, 5 failed"} "last line '[runtest::last $out]'"
    runtest::expect {[runtest::reason $out "runner: a case that needs the failing one"] eq "needs the case 'runner: a needed case that fails', which failed"} "needed case failed: [runtest::reason $out "runner: a case that needs the failing one"]"
    runtest::expect {![regexp -line {^ran$} $out]} "the case whose needed case failed ran"
    runtest::expect {[string match "*names 'runner: no such case', which is no case*" [runtest::reason $out "runner: a case that needs no such case"]]} "no such case: $out"
    runtest::expect {[string match "*cycle*" [runtest::reason $out "runner: a case that needs the next one"]]} "cycle: $out"
}

case "Runner: a job count of 0, or one that is not a number, or a level that is not there stops the run with an error" {
    foreach j {0 x} {
        lassign [runtest::run bad_$j $j 1_mixed] rc out
        runtest::expect {$rc == 2} "-j $j: exit status $rc, not 2: $out"
        runtest::expect {[string match "*job count must be a whole number*" $out]} "-j $j: $out"
    }
    foreach l {9_nothing ..} {
        lassign [runtest::run bad_level 3 $l] rc out
        runtest::expect {$rc == 2} "level $l: exit status $rc, not 2: $out"
        runtest::expect {[string match "*no level '$l'*" $out]} "level $l: $out"
    }
}

case "Runner: figures recorded by cases reach BUILD/figures.tsv afresh each run; the unmet list prints the missed one, not the met one; a garbled figure fails its case" {
    # A stale row of an earlier run, which must not survive this one.
    file mkdir [swelk::test::work figures]
    set f [open [swelk::test::work figures figures.tsv] w]; puts $f "runner.fig.stale\t9\t1\t0\tstale"; close $f
    lassign [runtest::run figures 3 5_figures] rc out
    runtest::expect {$rc == 1} "exit status $rc, not 1 (the garbled figure's case fails): $out"
    runtest::expect {[runtest::last $out] eq "2 passed, 1 failed"} "last line '[runtest::last $out]'"
    runtest::expect {[string match "*tab or a line break*" [runtest::reason $out "runner: a case that records a figure with a tab in its note fails"]]} "garbled: $out"
    set f [open [swelk::test::work figures figures.tsv] r]; set t [read $f]; close $f
    set rows [lsearch -all -inline -not -glob [split [string trim $t] "\n"] "#*"]
    runtest::expect {$rows eq [list "runner.fig.met\t0.5\t0.75\t1\tmet: 0.5 of at most 0.75" "runner.fig.missed\t0.8\t0.75\t0\tmissed: 0.8 above 0.75"]} "figures.tsv holds: $t"
    runtest::expect {[regexp -line {^figure\trunner\.fig\.missed\t0\.8\tlimit 0\.75\tmissed: 0\.8 above 0\.75$} $out]} "the unmet list does not print the missed figure: $out"
    runtest::expect {![regexp {runner\.fig\.(met|stale)} [regsub -all {PASS  [^\n]*} $out ""]]} "the unmet list prints the met or the stale figure: $out"
    runtest::expect {[regexp -line {^== Unmet list .*, 1 figures, 1 failing cases} $out]} "the unmet list's counts: $out"
}
