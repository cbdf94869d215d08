# DRC gate of the block (Swelk specification, §7 and §10: zero errors of run_drc.py --no_density).
#   tclsh scripts/block/drc_gate.tcl LYRDB
# Counts the <item> elements of the KLayout report database, one per violation, by rule
# (<category>). Passes only on a complete report (the root element closed, the categories and
# items sections present) with no item. Exits 1 with the reason otherwise.
proc fail {msg} { puts "DRC FAIL: $msg"; exit 1 }
if {[llength $argv] != 1} { puts stderr "usage: block_drc_gate.tcl LYRDB"; exit 2 }
set path [lindex $argv 0]
if {![file exists $path]} { fail "no report $path" }
set f [open $path r]; set x [read $f]; close $f
if {![regexp {<report-database>} $x] || ![regexp {</report-database>\s*$} $x]} {
    fail "$path is not a complete KLayout report database"
}
if {![regexp {<top-cell>[^<]+</top-cell>} $x]} { fail "$path names no top cell" }
if {![regexp {<categories>.*</categories>|<categories/>} $x]} { fail "$path has no categories section" }
if {![regexp {<items>.*</items>|<items/>} $x]} { fail "$path has no items section" }
set count 0
set byrule [dict create]
foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $x] {
    incr count
    if {![regexp {<category>'?([^<']*)'?</category>} $body - rule]} { set rule "(no category)" }
    dict incr byrule $rule
}
# An opened <item> that the scan did not count is a garbled report.
set opened [regexp -all {<item>} $x]
if {$opened != $count} { fail "$path: $opened items opened, $count complete" }
if {$count > 0} {
    set lines {}
    dict for {r n} $byrule { lappend lines "$r: $n" }
    fail "$count violation(s) in $path ([join $lines {, }])"
}
puts "DRC PASS: 0 violations in $path"
