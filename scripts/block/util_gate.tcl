# Utilisation gate of the routed block (the issue's part "The block uses them": a core utilisation of
# at least 60 %).
#   tclsh scripts/block/util_gate.tcl METRICS
# METRICS is the flow's final metrics file (OpenROAD-flow-scripts' 6_report.json, written by its
# final report from the routed design). Read from it: finish__design__instance__utilization (the
# standard cells' area, tap cells included and fill cells left out, over the core area),
# finish__design__instance__area and finish__design__core__area. Passes only when the file parses as
# JSON, the three are numbers, the utilisation equals area / core area (to 1e-4 of it) and it is at
# least 0.60. Prints the figure; exits 1 with the reason otherwise. The report states
# finish__design__instance__area twice, first with the fill cells and then without; the JSON reader
# keeps the last, which the check of area / core area holds to the utilisation.
package require json

proc fail {msg} { puts "UTIL FAIL: $msg"; exit 1 }
set limit 0.60

if {[llength $argv] != 1} { puts stderr "usage: util_gate.tcl METRICS"; exit 2 }
set path [lindex $argv 0]
if {![file exists $path]} { fail "no metrics file $path" }
set f [open $path r]; set text [read $f]; close $f
if {[catch {json::json2dict $text} d]} { fail "$path does not parse as JSON: $d" }
if {[catch {dict size $d}]} { fail "$path is not a JSON object" }
foreach k {finish__design__instance__utilization finish__design__instance__area finish__design__core__area} {
    if {![dict exists $d $k]} { fail "$path has no $k" }
    set v [dict get $d $k]
    if {![string is double -strict $v]} { fail "$k is '$v', not a number" }
    set m($k) $v
}
set util $m(finish__design__instance__utilization)
set area $m(finish__design__instance__area)
set core $m(finish__design__core__area)
if {$core <= 0 || $area <= 0} { fail "cell area $area or core area $core is not positive" }
if {abs($area / $core - $util) > 1e-4 * $util} {
    fail "utilisation $util is not the cell area over the core area ($area / $core = [format %.6f [expr {$area / $core}]])"
}
set line [format "utilisation %.2f %% (cells %.2f um2 over core %.2f um2), limit %.0f %%" \
    [expr {100.0 * $util}] $area $core [expr {100.0 * $limit}]]
if {$util < $limit} { fail $line }
puts "UTIL PASS: $line"
