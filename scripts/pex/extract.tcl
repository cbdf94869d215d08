# Parasitic extraction of one cell (Swelk specification, §6.4): Magic's R and C extraction of
# $BUILD/cells/<cell>/layout/<cell>.mag into $BUILD/pex/<cell>/<cell>_pex.spice, and a plain C-only
# extraction of the same layout into $BUILD/pex/<cell>/plain/<cell>_c.spice, in the cell's own run
# folder.
#   tclsh scripts/pex/extract.tcl CELL
# Environment: BUILD (the build folder), SWELK_MAGIC (the Magic command line, from the Makefile).
# The kit ships one interconnect description (typical, specification §2), so one extraction serves
# every corner. The RC recipe is Magic's (extract, extresist, ext2spice extresist on) with two
# departures. First, "extract do resistance" is left off: on Magic 8.3.629 it changes the nets'
# substrate capacitance in the .ext (swinv_4's A, under Metal2 straps, by +3 %) while extresist
# builds the same resistor network without it (same resistors, same values; README). Second, one
# remedy: the capacitance that extresist adds a second time for every coupling capacitor
# (Magic issue #550) is taken out of the .res.ext before ext2spice writes the netlist (see
# remove_doubled_coupling below; the README says why this remedy). Each net's substrate capacitance
# then sits on the net's main node, where the plain extraction puts it, with its coupling
# capacitors; the resistors lead from it to the device terminals.
# Fails (exit 1) when Magic fails, when a netlist is not written, when the .res.ext does not read,
# or when the netlist's .subckt pin order differs from the hand-written schematic's
# (cells/<cell>/<cell>.cdl): parent netlists instantiate the cell by position. Whether the RC netlist
# keeps the layout's capacitance is judged by scripts/pex/cap_check.tcl.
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
file mkdir [file join $dir plain]
file copy $mag [file join $dir $cell.mag]
file copy $mag [file join $dir plain $cell.mag]

# Runs the Magic script LINES in DIR (the .ext files stay there: ext2spice writes nothing without
# them); LOG is its log.
proc magic_run {dir name lines} {
    set f [open [file join $dir $name.tcl] w]
    puts $f [join [concat $lines [list "quit -noprompt"]] "\n"]
    close $f
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$::env(SWELK_MAGIC) $name.tcl >& $name.log} err]
    cd $here
    if {$rc} { fail "$::cell: Magic failed: $err (see [file join $dir $name.log])" }
}

# Magic's extresist writes each net's coupling capacitance a second time, as capacitance to
# substrate on the net's resistor nodes (Magic issue #550; resis/ResReadExt.c, ResReadCapacitor),
# while ext2spice keeps the coupling capacitors and the net's own substrate capacitance of the .ext
# as well. The rnode capacitance of the .res.ext is that doubled part and nothing else (on Magic
# 8.3.629: each net's rnode capacitances add up to the sum of its coupling capacitors), so it is set
# to 0 here; the check that the result keeps the layout's capacitance is scripts/pex/cap_check.tcl's.
# Returns the number of rnode lines. A line that starts with "rnode" and does not read as
# rnode "NAME" R C X Y TYPE is an error.
proc remove_doubled_coupling {path} {
    if {![file exists $path]} { fail "$::cell: Magic wrote no $path" }
    set f [open $path r]; set text [read $f]; close $f
    set out {}
    set n 0
    foreach l [split [string trimright $text "\n"] "\n"] {
        if {[string match "rnode*" $l]} {
            if {![regexp {^rnode\s+("[^"]*")\s+(\S+)\s+(\S+)\s+(\S+\s+\S+\s+\S+)\s*$} $l -> name r c rest]
                || ![string is double -strict $c]} {
                fail "$::cell: unreadable rnode line in $path: '$l'"
            }
            set l "rnode $name $r 0 $rest"
            incr n
        }
        lappend out $l
    }
    if {$n == 0} { fail "$::cell: $path holds no rnode line" }
    set f [open $path w]; puts $f [join $out "\n"]; close $f
    return $n
}

# The plain C-only extraction that the RC netlist is checked against (run folder plain/).
magic_run [file join $dir plain] plain [list \
    "load $cell" \
    "extract path ." \
    "extract style ngspice()" \
    "extract all" \
    "ext2spice lvs" \
    "ext2spice cthresh 0" \
    "ext2spice -o ${cell}_c.spice"]
set plain [file join $dir plain ${cell}_c.spice]
if {![file exists $plain] || [file size $plain] == 0} { fail "$cell: Magic wrote no netlist $plain" }

# Magic's R and C recipe (ngspice() style: X devices, as the kit's MOS models are subcircuits), in two
# runs: extraction and extresist, then the doubled part out of the .res.ext, then ext2spice.
magic_run $dir rc_extract [list \
    "load $cell" \
    "select top cell" \
    "extract path ." \
    "extract style ngspice()" \
    "extract do local" \
    "extract no resistance" \
    "extract all" \
    "ext2sim labels on" \
    "ext2sim" \
    "extresist tolerance 10" \
    "extresist all"]
set nr [remove_doubled_coupling [file join $dir $cell.res.ext]]
magic_run $dir rc_netlist [list \
    "load $cell" \
    "extract path ." \
    "ext2spice lvs" \
    "ext2spice cthresh 0" \
    "ext2spice rthresh 0" \
    "ext2spice extresist on" \
    "ext2spice -o ${cell}_pex.spice"]

set out [file join $dir ${cell}_pex.spice]
if {![file exists $out] || [file size $out] == 0} { fail "$cell: Magic wrote no netlist $out" }

# The pin order must equal the hand schematic's.
if {[catch {swelk::spice::subckt_pins $out $cell} pex_pins]} { fail "$cell: $pex_pins" }
if {[catch {swelk::spice::subckt_pins $cdl $cell} cdl_pins]} { fail "$cell: $cdl_pins" }
if {$pex_pins ne $cdl_pins} {
    fail "$cell: extracted pin order {$pex_pins} differs from the schematic's {$cdl_pins}"
}
puts "pex: $cell: $out (pins $pex_pins; $nr resistor nodes with the doubled coupling taken out); plain C: $plain"
