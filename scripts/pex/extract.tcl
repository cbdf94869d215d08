# Parasitic extraction of one cell (Swelk specification, §6.4): Magic's R and C extraction of
# $BUILD/cells/<cell>/layout/<cell>.mag into $BUILD/pex/<cell>/<cell>_pex.spice, in its own run folder.
#   tclsh scripts/pex/extract.tcl CELL
# Environment: BUILD (the build folder), SWELK_MAGIC (the Magic command line, from the Makefile).
# The kit ships one interconnect description (typical, specification §2), so one extraction serves
# every corner. Fails (exit 1) when Magic fails, when no netlist is written, or when the netlist's
# .subckt pin order differs from the hand-written schematic's (cells/<cell>/<cell>.cdl): parent
# netlists instantiate the cell by position.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::spice

proc fail {msg} { puts stderr "pex: $msg"; exit 1 }

if {[llength $argv] != 1} { fail "usage: tclsh scripts/pex/extract.tcl CELL" }
set cell [lindex $argv 0]
foreach v {BUILD SWELK_MAGIC} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "environment variable $v is not set" }
}
set mag [file join $::env(BUILD) cells $cell layout $cell.mag]
set cdl [file join $root cells $cell $cell.cdl]
if {![file exists $mag]} { fail "$cell: no layout $mag (run make layout)" }
if {![file exists $cdl]} { fail "$cell: no schematic $cdl" }

set dir [file join $::env(BUILD) pex $cell]
file delete -force $dir
file mkdir $dir
file copy $mag [file join $dir $cell.mag]

# Magic's R and C recipe (ngspice() style: X devices, as the kit's MOS models are subcircuits).
# The .ext files stay in the run folder: ext2spice writes nothing without them.
set f [open [file join $dir pex_magic.tcl] w]
puts $f [join [list \
    "load $cell" \
    "select top cell" \
    "extract path ." \
    "extract style ngspice()" \
    "extract do local" \
    "extract do resistance" \
    "extract all" \
    "ext2sim labels on" \
    "ext2sim" \
    "extresist tolerance 10" \
    "extresist all" \
    "ext2spice lvs" \
    "ext2spice cthresh 0" \
    "ext2spice rthresh 0" \
    "ext2spice extresist on" \
    "ext2spice -o ${cell}_pex.spice" \
    "quit -noprompt"] "\n"]
close $f

set here [pwd]
cd $dir
set rc [catch {exec {*}$::env(SWELK_MAGIC) pex_magic.tcl >& pex.log} err]
cd $here
if {$rc} { fail "$cell: Magic failed: $err (see [file join $dir pex.log])" }

set out [file join $dir ${cell}_pex.spice]
if {![file exists $out] || [file size $out] == 0} { fail "$cell: Magic wrote no netlist $out" }

# The pin order must equal the hand schematic's.
if {[catch {swelk::spice::subckt_pins $out $cell} pex_pins]} { fail "$cell: $pex_pins" }
if {[catch {swelk::spice::subckt_pins $cdl $cell} cdl_pins]} { fail "$cell: $cdl_pins" }
if {$pex_pins ne $cdl_pins} {
    fail "$cell: extracted pin order {$pex_pins} differs from the schematic's {$cdl_pins}"
}
puts "pex: $cell: $out (pins $pex_pins)"
