# Swelk test runner. Runs the test files level by level (OpenRAM's order: library, DRC, LVS,
# cells, block), gathers the figures the cases recorded into $BUILD/figures.tsv, prints the unmet
# list (specification §13), and ends with "N passed, N failed".
#   tclsh tests/run.tcl ?-j N? ?-dir DIR? ?LEVEL ...?
#     LEVEL    a folder name under tests/ (or DIR), e.g. 2_drc; all of them by default
#     -j N     cases run side by side (default: $SWELK_TEST_JOBS, else the number of cores)
#     -dir D   the folder that holds the levels (default tests/; the runner's own test uses another)
# Exit status 1 if any case failed, 2 on a wrong option.
#
# Each test file is sourced once here, with `case` only recording its cases. Then every case runs
# in a worker of its own (tclsh tests/lib/worker.tcl) in its own run folder
# $BUILD/tests/run/<level>/<file>/<case number>/, up to N at a time, a case after the cases it
# -needs. The results are printed in file order and case order, whatever order they end in, and
# after each level its wall time and the sum of its case times.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
# -force: Tcl has an old built-in "case" command, replaced here by the test library's.
namespace import -force swelk::test::*

# The runner's state lives in this namespace: the test files' top-level code, sourced at the global
# level, cannot overwrite it.
namespace eval swelk::run {
    variable here [file dirname [file normalize [info script]]]
    variable jobs ""
    variable tests $here
    variable levels {}
    variable rundir ""
    # entries: the printing order; each is {head LEVEL}, {case ID}, {file NAME REASON PATH} or
    # {tail LEVEL}. C(ID): a case (file, index, name, items, needs, state, result ...).
    variable entries {}
    variable C
    array set C {}
    variable ncase 0
    variable running 0
    variable printed 0
    variable level_ids
    array set level_ids {}
    variable all_done 0
}

proc swelk::run::usage {msg} {
    puts stderr "run.tcl: $msg"
    puts stderr "usage: tclsh tests/run.tcl ?-j N? ?-dir DIR? ?LEVEL ...?"
    exit 2
}

proc swelk::run::options {argv} {
    variable jobs; variable tests; variable levels
    if {[info exists ::env(SWELK_TEST_JOBS)]} { set jobs $::env(SWELK_TEST_JOBS) }
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -glob -- $a {
            -j      { if {$i + 1 >= [llength $argv]} { usage "-j needs a number" }; set jobs [lindex $argv [incr i]] }
            -j*     { set jobs [string range $a 2 end] }
            -dir    { if {$i + 1 >= [llength $argv]} { usage "-dir needs a folder" }; set tests [file normalize [lindex $argv [incr i]]] }
            -*      { usage "unknown option $a" }
            default { lappend levels $a }
        }
    }
    if {$jobs eq "" && [catch {exec nproc} jobs]} { usage "the number of cores is unknown (nproc: $jobs); give -j N" }
    if {![string is integer -strict $jobs] || $jobs < 1} { usage "the job count must be a whole number from 1 up, not '$jobs'" }
    if {![llength $levels]} { set levels [lsort [glob -nocomplain -type d -tails -directory $tests {[0-9]_*}]] }
    set levels [lmap l $levels { string trimright $l / }]
    foreach l $levels {
        if {![regexp {^[0-9]_[^/]+$} $l] || ![file isdirectory [file join $tests $l]]} { usage "no level '$l' in $tests" }
    }
}

proc swelk::run::now {} { return [clock milliseconds] }

# --- The list: every test file sourced once, its cases recorded ------------------------------------
proc swelk::run::list_level {level} {
    variable tests; variable rundir; variable entries; variable C; variable ncase
    lappend entries [list head $level]
    file delete -force [file join $rundir $level]
    foreach f [lsort [glob -nocomplain -directory [file join $tests $level] *.tcl]] {
        set rel [file join $level [file tail $f]]
        set fdir [file join $rundir $level [file rootname [file tail $f]]]
        file mkdir [file join $fdir list]
        set swelk::test::current_file $rel
        set swelk::test::dir [file join $fdir list]
        set swelk::test::count 0
        set swelk::test::cases {}
        set err [catch {uplevel #0 [list source $f]} msg]
        set ids {}
        foreach c $swelk::test::cases {
            set id [incr ncase]
            set C($id) [dict merge $c [dict create file $f rel $rel level $level state pending need {} \
                                            dir [file join $fdir [dict get $c index]]]]
            lappend ids $id
            lappend entries [list case $id]
        }
        # -needs names cases of the same file.
        foreach id $ids {
            set need {}
            foreach n [dict get $C($id) needs] {
                set m [lmap j $ids { expr {[dict get $C($j) name] eq $n ? $j : [continue]} }]
                if {[llength $m] != 1 || $m == $id} {
                    set what [expr {[llength $m] ? "this case itself or more than one case" : "no case"}]
                    done $id [dict create ok 0 time 0.0 output "" reason "-needs names '$n', which is $what of $rel"]
                    break
                }
                lappend need $m
            }
            dict set C($id) need $need
        }
        if {$err} {
            # A test file that cannot be read or run is a failing case, never a skip.
            lappend entries [list file $rel [string map {"\n" " | " "\t" " "} $msg] $f]
        }
    }
    lappend entries [list tail $level]
}

proc swelk::run::done {id result} {
    variable C
    dict set C($id) state done
    dict set C($id) result $result
}

# --- The workers -----------------------------------------------------------------------------------
proc swelk::run::start {id} {
    variable C; variable running; variable here
    set d [dict get $C($id) dir]
    file delete -force $d
    file mkdir $d
    set needed [lmap j [dict get $C($id) need] { dict get $C($j) dir }]
    swelk::test::write_atomic [file join $d case.tcl] [dict create file [dict get $C($id) file] \
        rel [dict get $C($id) rel] index [dict get $C($id) index] name [dict get $C($id) name] needed $needed]
    set ch [open |[list [info nameofexecutable] [file join $here lib worker.tcl] $d 2>@1] r]
    fconfigure $ch -blocking 0
    dict set C($id) state running
    dict set C($id) t0 [now]
    dict set C($id) out ""
    fileevent $ch readable [list swelk::run::readable $ch $id]
    incr running
}

proc swelk::run::readable {ch id} {
    variable C
    dict append C($id) out [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set status 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set status [lindex $ec 2] }
            CHILDKILLED { set status "killed by [lindex $ec 2]" }
            default     { set status "lost ($msg)" }
        }
    }
    finish $id $status
}

# A worker has ended: its result file is the verdict. A worker that wrote none, or a garbled one,
# or that ended with a non-zero status, is a failing case.
proc swelk::run::finish {id status} {
    variable C; variable running
    incr running -1
    set d [dict get $C($id) dir]
    set out [dict get $C($id) out]
    set f [open [file join $d output.txt] w]; puts -nonewline $f $out; close $f
    dict set C($id) t1 [now]
    set wall [expr {([dict get $C($id) t1] - [dict get $C($id) t0]) / 1000.0}]
    set res [file join $d result.tcl]
    set r ""
    if {[file exists $res]} { set h [open $res r]; set r [read $h]; close $h }
    set tail [string map {"\n" " | "} [string range [string trim $out] end-400 end]]
    if {$tail ne ""} { set tail "; its last output: $tail" }
    if {$r eq ""} {
        set r [dict create ok 0 time $wall reason "the worker ended (exit status $status) and wrote no result$tail"]
    } elseif {[catch {dict get $r name} n] || [catch {dict get $r ok} ok] || $ok ni {0 1}
              || [catch {dict get $r reason}] || [catch {dict get $r time} t] || ![string is double -strict $t]} {
        set r [dict create ok 0 time $wall reason "the worker's result is garbled: [string range $r 0 200]"]
    } elseif {$n ne [dict get $C($id) name]} {
        set r [dict create ok 0 time $wall reason "the worker's result names another case: $n"]
    } elseif {$status ne "0"} {
        set r [dict create ok 0 time $t reason "the worker ended with exit status $status after its result ([dict get $r reason])$tail"]
    }
    dict set r output $out
    done $id $r
    schedule
}

# Starts workers while there are free jobs and cases whose needed cases are done; a case whose
# needed case failed fails here, without a worker.
proc swelk::run::schedule {} {
    variable C; variable entries; variable running; variable jobs
    set changed 1
    while {$changed} {
        set changed 0
        foreach e $entries {
            lassign $e kind id
            if {$kind ne "case" || [dict get $C($id) state] ne "pending"} continue
            set wait 0
            foreach j [dict get $C($id) need] {
                if {[dict get $C($j) state] ne "done"} { set wait 1; break }
                if {![dict get $C($j) result ok]} {
                    done $id [dict create ok 0 time 0.0 output "" reason "needs the case '[dict get $C($j) name]', which failed"]
                    set wait 1; set changed 1; break
                }
            }
            if {$wait || $running >= $jobs} continue
            start $id
        }
    }
    if {$running == 0} {
        # Nothing runs and nothing can start: what is left waits on itself.
        foreach e $entries {
            lassign $e kind id
            if {$kind eq "case" && [dict get $C($id) state] eq "pending"} {
                done $id [dict create ok 0 time 0.0 output "" reason "its -needs wait on each other (a cycle)"]
            }
        }
    }
    print_ready
}

proc swelk::run::verdict {name ok reason t} {
    if {$ok} {
        puts [format "PASS  %-70s %6.1fs" $name $t]
    } else {
        puts [format "FAIL  %-70s %6.1fs" $name $t]
        puts "      $reason"
    }
}

# Prints, in order, every entry whose turn has come and whose case is done.
proc swelk::run::print_ready {} {
    variable C; variable entries; variable printed; variable level_ids; variable all_done
    while {$printed < [llength $entries]} {
        lassign [lindex $entries $printed] kind a b f
        switch -- $kind {
            head { puts "== $a"; set level_ids($a) {} }
            file {
                lappend swelk::test::results [list "$a (file)" 0 $b {} $f 0.0]
                puts "FAIL  $a: the file did not run: $b"
            }
            case {
                if {[dict get $C($a) state] ne "done"} break
                set r [dict get $C($a) result]
                # One line, no tab: test-results.tsv holds it in one field.
                dict set r reason [string map {"\n" " | " "\t" " "} [string trimright [dict get $r reason]]]
                set out [string trimright [dict get $r output] "\n"]
                if {$out ne ""} { puts $out }
                lappend swelk::test::results [list [dict get $C($a) name] [dict get $r ok] [dict get $r reason] \
                                                  [dict get $C($a) items] [dict get $C($a) rel] [dict get $r time]]
                verdict [dict get $C($a) name] [dict get $r ok] [dict get $r reason] [dict get $r time]
                lappend level_ids([dict get $C($a) level]) $a
            }
            tail { level_line $a }
        }
        incr printed
        flush stdout
    }
    if {$printed == [llength $entries]} { set all_done 1 }
}

# A level's wall time runs from its first worker's start to its last worker's end. With more than
# one job the next level's cases start while a level's last ones run, so the walls may overlap.
proc swelk::run::level_line {level} {
    variable C; variable level_ids
    set sum 0.0; set t0 {}; set t1 {}
    foreach id $level_ids($level) {
        set sum [expr {$sum + [dict get $C($id) result time]}]
        if {[dict exists $C($id) t1]} { lappend t0 [dict get $C($id) t0]; lappend t1 [dict get $C($id) t1] }
    }
    set wall [expr {[llength $t0] ? ([tcl::mathfunc::max {*}$t1] - [tcl::mathfunc::min {*}$t0]) / 1000.0 : 0.0}]
    puts [format "== %s: %d cases, wall %.1f s, sum of case times %.1f s" $level [llength $level_ids($level)] $wall $sum]
}

proc swelk::run::main {argv} {
    variable levels; variable rundir; variable jobs; variable all_done; variable here
    options $argv
    # Workers run in their own folders: a relative BUILD would point elsewhere there.
    if {[info exists ::env(BUILD)]} { set ::env(BUILD) [swelk::test::build] }
    set rundir [file join [swelk::test::build] tests run]
    set t_start [now]
    foreach level $levels { list_level $level }
    schedule
    if {!$all_done} { vwait swelk::run::all_done }
    set wall [expr {([now] - $t_start) / 1000.0}]
    set sum 0.0
    foreach r $swelk::test::results { set sum [expr {$sum + [lindex $r 5]}] }
    puts [format "== all levels: %d cases on %d jobs, wall %.1f s, sum of case times %.1f s" \
              [llength $swelk::test::results] $jobs $wall $sum]

    # Swelk specification §10: CI ends within 60 minutes. .ci/run sets SWELK_CI_START; a run
    # outside CI gives no evidence for it, and the item stays on the unmet list. Judged here, after
    # every other case has ended.
    if {[info exists ::env(SWELK_CI_START)]} {
        set name "CI: this run has taken at most 60 minutes so far"
        set s [expr {[clock seconds] - $::env(SWELK_CI_START)}]
        puts "      [expr {$s / 60}] min [expr {$s % 60}] s since .ci/run started"
        set ok [expr {$s <= 3600}]
        set reason [expr {$ok ? "" : "CI has taken $s s"}]
        lappend swelk::test::results [list $name $ok $reason {ci.time} run.tcl 0.0]
        verdict $name $ok $reason 0.0
    }

    # test-results.tsv: name, verdict, items, reason, file, seconds (the unmet list reads the
    # first five).
    set pass 0; set fail 0
    file mkdir [swelk::test::build]
    set out [open [file join [swelk::test::build] test-results.tsv] w]
    foreach r $swelk::test::results {
        lassign $r name ok reason items file t
        if {$ok} { incr pass } else { incr fail }
        puts $out [join [list $name [expr {$ok ? "pass" : "fail"}] $items $reason $file $t] "\t"]
    }
    close $out

    # The figures that this run's cases recorded (swelk::test::figure), in the order of the cases:
    # $BUILD/figures.tsv is written afresh, so no row of an earlier run stays on the unmet list.
    variable C; variable entries
    set out [open [file join [swelk::test::build] figures.tsv] w]
    puts $out "# id\tvalue\tlimit\tmet\tnote: the figures that the cases of this run recorded (tests/run.tcl)"
    foreach e $entries {
        lassign $e kind id
        if {$kind ne "case"} continue
        set p [file join [dict get $C($id) dir] figures.tsv]
        if {![file exists $p]} continue
        set h [open $p r]; puts -nonewline $out [read $h]; close $h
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
}

swelk::run::main $argv
