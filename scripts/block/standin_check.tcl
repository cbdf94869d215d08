# Stand-in check of the flow's platform and block folders: OpenROAD-flow-scripts' resize and CTS
# steps must run OpenROAD's own repair_design and clock_tree_synthesis, not a replacement.
#   tclsh scripts/block/standin_check.tcl ?-logs LOGDIR? DIR ...
# DIR: the platform folder (platform/swelk) and the block folder (blocks/<block>); each must hold a
# config.mk. Fails when:
#   - a Tcl file of a DIR defines (proc), renames or aliases one of the flow's repair and CTS
#     commands or their helpers: repair_design, repair_design_helper, repair_timing,
#     repair_timing_helper, clock_tree_synthesis (a stand-in);
#   - a config.mk sets a step hook (PRE_*_TCL, POST_*_TCL, PLATFORM_TCL) to a file that is not a
#     Tcl file of one of the DIRs (so that the check above could not read it), or to one that
#     does not exist;
#   - a DIR or its config.mk is missing, or a config.mk line that sets a hook cannot be read;
#   - with -logs (the flow's log folder of a run, logs/swelk/<block>/base): the resize step's log
#     (3_4_place_resized.log) does not show OpenROAD's repair_design run (the command line the flow
#     echoes, then its repair table to its "final" row), or the CTS step's log (4_1_cts.log) does not
#     show clock_tree_synthesis run (the command line, then TritonCTS's count of clock nets, CTS-0008),
#     or a log is missing.
# Prints each hook and "STANDIN PASS", or "STANDIN FAIL: reasons"; exits 1 on a failure.
proc fail {msg} { puts "STANDIN FAIL: $msg"; exit 1 }
set logs ""
if {[lindex $argv 0] eq "-logs"} { set logs [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {[llength $argv] < 1} { puts stderr "usage: standin_check.tcl ?-logs LOGDIR? DIR ..."; exit 2 }

set names {repair_design repair_design_helper repair_timing repair_timing_helper clock_tree_synthesis}
set alt [join $names |]
set problems {}
set tclfiles {}
foreach d $argv {
    if {![file isdirectory $d]} { fail "no folder $d" }
    if {![file readable [file join $d config.mk]]} { fail "no [file join $d config.mk]" }
    foreach t [glob -nocomplain -directory $d -type f *.tcl] { lappend tclfiles [file normalize $t] }
}

# Stand-ins in the Tcl files (comment lines left out).
foreach t $tclfiles {
    set f [open $t r]; set text [read $f]; close $f
    set n 0
    foreach line [split $text "\n"] {
        incr n
        if {[regexp {^\s*#} $line]} continue
        foreach {re what} [list \
            "(?:^|\[\\s;\\\[\])proc\\s+(?:::)?($alt)(?:\\s|\$)" "defines" \
            "(?:^|\[\\s;\\\[\])rename\\s+(?:::)?($alt)(?:\\s|\$)" "renames" \
            "(?:^|\[\\s;\\\[\])interp\\s+alias\\s+\\S+\\s+(?:::)?($alt)(?:\\s|\$)" "aliases"] {
            if {[regexp -- $re $line - name]} { lappend problems "[file tail $t]:$n $what $name (a stand-in)" }
        }
    }
}

# Hooks set in the config files: each must name one of the Tcl files read above.
foreach d $argv {
    set cfg [file join $d config.mk]
    set f [open $cfg r]; set text [read $f]; close $f
    set n 0
    foreach line [split $text "\n"] {
        incr n
        if {[regexp {^\s*#} $line]} continue
        if {![regexp {(?:^|\s)((?:PRE|POST)_[A-Z_]+_TCL|PLATFORM_TCL)\s*[:?+]?=} $line - var]} continue
        if {![regexp {^\s*(?:export\s+)?(?:PRE|POST|PLATFORM)[A-Z_]*\s*[:?+]?=\s*(\S+)\s*$} $line - value]} {
            lappend problems "[file tail $d]/config.mk:$n: cannot read the hook line '$line'"; continue
        }
        # The folders' make variables: $(PLATFORM_DIR) is the platform folder (the first DIR),
        # $(ROOT) the tree that holds it.
        set pdir [file normalize [lindex $argv 0]]
        set path [string map [list {$(PLATFORM_DIR)} $pdir {$(ROOT)} [file dirname [file dirname $pdir]]] $value]
        if {[regexp {\$} $path]} { lappend problems "$var = $value: a path this check cannot resolve"; continue }
        set path [file normalize $path]
        if {![file exists $path]} { lappend problems "$var = $value: no such file"; continue }
        if {$path ni $tclfiles} { lappend problems "$var = $value: not a Tcl file of the folders checked"; continue }
        puts "hook $var = [file tail $path]"
    }
}
# The flow's own commands in the run's logs.
proc slurp {p} { set f [open $p r]; set t [read $f]; close $f; return $t }
if {$logs ne ""} {
    set rl [file join $logs 3_4_place_resized.log]
    set cl [file join $logs 4_1_cts.log]
    foreach l [list $rl $cl] { if {![file exists $l]} { fail "no log $l" } }
    set r [slurp $rl]
    if {![regexp {(?n)^repair_design( .*)?$\n(.*\n)*?Iteration \|.*\n(.*\n)*?\s*final \|([^\n]*)} $r - - - - row]} {
        lappend problems "[file tail $rl] does not show repair_design run (its command line, then its repair table to the final row)"
    } else {
        puts "resize: repair_design ran; final row |$row"
    }
    set c [slurp $cl]
    if {![regexp {(?n)^clock_tree_synthesis( .*)?$\n(.*\n)*?\[INFO CTS-0008\] TritonCTS found (\d+) clock nets} $c - - - nclk]} {
        lappend problems "[file tail $cl] does not show clock_tree_synthesis run (its command line, then CTS-0008)"
    } else {
        puts "cts: clock_tree_synthesis ran; TritonCTS found $nclk clock net(s)"
    }
}
if {[llength $problems]} { fail [join $problems "; "] }
puts "STANDIN PASS: no stand-in for [join $names {, }] in [llength $tclfiles] Tcl file(s) of [join $argv {, }]"
