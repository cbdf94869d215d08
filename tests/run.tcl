# Swelk test runner. Runs the test files level by level (OpenRAM's order: library, DRC, LVS,
# cells, block), prints the unmet list (specification §13), and ends with "N passed, N failed".
#   tclsh tests/run.tcl ?LEVEL ...?     (LEVEL: a folder name under tests/, e.g. 2_drc)
# Exit status 1 if any case failed.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib tcl]
source [file join $here lib testlib.tcl]
# -force: Tcl has an old built-in "case" command, replaced here by the test library's.
namespace import -force swelk::test::*

set levels [lsort [glob -nocomplain -type d -tails -directory $here {[0-9]_*}]]
if {[llength $argv]} { set levels $argv }
foreach level $levels {
    puts "== $level"
    foreach f [lsort [glob -nocomplain -directory [file join $here $level] *.tcl]] {
        set swelk::test::current_file [file join $level [file tail $f]]
        if {[catch {uplevel #0 [list source $f]} err]} {
            # A test file that cannot be read or run is a failing case, never a skip.
            lappend swelk::test::results [list "$level/[file tail $f] (file)" 0 $err {} $f]
            puts "FAIL  $level/[file tail $f]: the file did not run: $err"
        }
    }
}

# Swelk specification §10: CI ends within 60 minutes. .ci/run sets SWELK_CI_START; a run outside
# CI gives no evidence for it, and the item stays on the unmet list.
if {[info exists env(SWELK_CI_START)]} {
    case "CI: this run has taken at most 60 minutes so far" -items {ci.time} {
        set s [expr {[clock seconds] - $env(SWELK_CI_START)}]
        puts "      [expr {$s / 60}] min [expr {$s % 60}] s since .ci/run started"
        if {$s > 3600} { error "CI has taken $s s" }
    }
}

set pass 0; set fail 0
set out [open [file join [swelk::test::build] test-results.tsv] w]
foreach r $swelk::test::results {
    lassign $r name ok reason items file
    if {$ok} { incr pass } else { incr fail }
    puts $out [join [list $name [expr {$ok ? "pass" : "fail"}] $items $reason $file] "\t"]
}
close $out

# The unmet list reads this run's results.
if {[catch {exec tclsh [file join $here lib unmet.tcl] [file join [swelk::test::build] test-results.tsv] 2>@1} u]} {
    puts $u
    puts "FAIL  the unmet list could not be made"
    incr fail
} else {
    puts $u
}
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
