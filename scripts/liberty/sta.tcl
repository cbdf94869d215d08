# OpenSTA read gate: OpenSTA (sta) reads one Liberty file. Fails (exit 1) on a missing file, a
# non-zero exit, any line of its output that holds "warning" or "error", or when the library it
# read holds no cell (OpenSTA passes some faults with a warning only and exits 0).
#   tclsh scripts/liberty/sta.tcl ?-run DIR? FILE
# -run: the folder for OpenSTA's script (default $BUILD/liberty/sta); a test gives its own.
proc fail {msg} { puts "lib_sta: FAIL $msg"; exit 1 }
set dir [file join [file dirname [file normalize [info script]]] .. .. build liberty sta]
if {[info exists ::env(BUILD)] && $::env(BUILD) ne ""} { set dir [file join $::env(BUILD) liberty sta] }
if {[lindex $argv 0] eq "-run" && [llength $argv] == 3} { set dir [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {[llength $argv] != 1} { puts stderr "usage: tclsh scripts/liberty/sta.tcl ?-run DIR? FILE"; exit 2 }
set lib [file normalize [lindex $argv 0]]
if {![file exists $lib]} { fail "no file $lib" }
if {[auto_execok sta] eq ""} { fail "OpenSTA (sta) is not on PATH" }

file mkdir $dir
set f [file tempfile script [file join $dir read_XXXXXX.tcl]]
puts $f "read_liberty {$lib}"
puts $f "puts \"SWELK_CELLS \[llength \[get_lib_cells -quiet */*\]\]\""
puts $f "exit 0"
close $f
set rc [catch {exec sta -no_init -no_splash -exit $script 2>@1} out opts]
file delete $script
foreach l [split $out "\n"] {
    if {[regexp -nocase {warning|error} $l]} { fail "$lib: OpenSTA: $l" }
}
if {$rc} { fail "$lib: OpenSTA exited with an error: [string range $out 0 400]" }
if {![regexp -line {^SWELK_CELLS (\d+)$} $out -> n]} { fail "$lib: OpenSTA did not report the library's cells: $out" }
if {$n < 1} { fail "$lib: OpenSTA read no cell" }
puts "lib_sta: ok $lib ($n cells, no warning or error)"
