# A test worker: runs one case of one test file in the case's run folder (tests/run.tcl starts one
# tclsh a case and reads its output and exit status).
#   tclsh tests/lib/worker.tcl RUNDIR
# RUNDIR/case.tcl (written by the runner) names the test file, the case's number and name in it, and
# the run folders of the cases it needs. The worker sources the file; only that case's body runs,
# and its result goes to RUNDIR/result.tcl. A worker that writes no result is a failing case.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib tcl]
source [file join $here testlib.tcl]
# -force: Tcl has an old built-in "case" command, replaced here by the test library's.
namespace import -force swelk::test::*

# In a procedure, so that the test file's top-level variables cannot overwrite the worker's.
proc worker {dir} {
    set f [open [file join $dir case.tcl] r]; set spec [read $f]; close $f
    set swelk::test::mode one
    set swelk::test::dir $dir
    set swelk::test::only [dict get $spec index]
    set swelk::test::want [dict get $spec name]
    set swelk::test::needed [dict get $spec needed]
    set swelk::test::current_file [dict get $spec rel]
    # Tools that write beside themselves write into the case's own folder.
    cd $dir
    if {[catch {uplevel #0 [list source [dict get $spec file]]} err]} {
        set reason "the file stopped before its case $swelk::test::only: [string map {"\n" " | "} $err]"
    } else {
        set reason "the file holds $swelk::test::count cases now, not case $swelk::test::only"
    }
    # Reached only when the case did not run (a case that runs ends the process).
    swelk::test::write_atomic [file join $dir result.tcl] \
        [list name [dict get $spec name] ok 0 reason $reason items {} time 0.0]
}
worker [file normalize [lindex $argv 0]]
exit 0
