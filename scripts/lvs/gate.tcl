# The LVS gate's verdict on a run of the kit's run_lvs.py (Swelk specification §6.2, limit §10:
# match). The deck exits 0 even on a mismatch, so the log is read:
#   tclsh scripts/lvs/gate.tcl LOG
# Passes only when the log is whole (it reaches the deck's closing run-time line), says
# "Congratulations! Netlists match." and says nowhere that they don't match or that an error
# occurred. Anything else exits 1 with the reason.
lassign $argv log
proc fail {msg} { puts "LVS FAIL: $msg"; exit 1 }
if {$log eq ""} { fail "usage: lvs_gate.tcl LOG" }
if {![file exists $log]} { fail "no log $log" }
set f [open $log r]; set t [read $f]; close $f
if {![regexp {LVS Total Run time} $t]} { fail "the log is not whole (no closing run-time line): $log" }
if {[regexp {Netlists don't match} $t]} { fail "netlists don't match ($log)" }
if {[regexp -line {^.*: (ERROR|FATAL)\M.*$} $t line]} { fail "the log reports an error: [string trim $line]" }
set n [regexp -all {Congratulations! Netlists match\.} $t]
if {$n != 1} { fail "the log says 'Netlists match' $n times, not once ($log)" }
puts "LVS PASS: netlists match ($log)"
