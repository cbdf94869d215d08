# LVS gate of the block (Swelk specification, §7 and §10: LVS match of the merged GDS against the
# routed netlist). The kit's run_lvs.py exits 0 on a mismatch, so the verdict is read from its log:
#   tclsh scripts/block/lvs_gate.tcl LOG
# Passes only when the log is complete (its final run-time line is there), the comparison ran in
# deep mode and strict port mode (top-port mismatches not ignored), says "Congratulations! Netlists match." once, and reports no mismatch.
proc fail {msg} { puts "LVS FAIL: $msg"; exit 1 }
if {[llength $argv] != 1} { puts stderr "usage: block_lvs_gate.tcl LOG"; exit 2 }
set path [lindex $argv 0]
if {![file exists $path]} { fail "no log $path" }
set f [open $path r]; set x [read $f]; close $f
if {![regexp {LVS Total Run time [0-9.]+ seconds\s*$} $x]} { fail "$path is cut short (no final run-time line)" }
if {[regexp {Netlists don't match} $x]} { fail "netlists don't match ($path)" }
if {![regexp {Selected IGNORE_TOP_PORTS_MISMATCH option: *(\S*)} $x - ign] || $ign ni {"" false}} {
    fail "$path does not show top-port mismatches as errors"
}
if {![regexp {deep +mode is enabled} $x]} { fail "$path is not a deep-mode run" }
if {![regexp {Starting SG13G2 LVS Comparison in strict port mode} $x]} {
    fail "$path does not show a comparison in strict port mode"
}
set n [regexp -all {Congratulations! Netlists match\.} $x]
if {$n != 1} { fail "$path says 'Netlists match' $n times, expected once" }
puts "LVS PASS: netlists match ($path)"
