# Parasitic extraction of one cell (Swelk specification, §6.4): Magic's R and C extraction of
# $BUILD/cells/<cell>/layout/<cell>.mag into $BUILD/pex/<cell>/<cell>_pex.spice, and a plain C-only
# extraction of the same layout into $BUILD/pex/<cell>/plain/<cell>_c.spice, in the cell's own run
# folder.
#   tclsh scripts/pex/extract.tcl CELL
#   tclsh scripts/pex/extract.tcl -gds GDS -cdl CDL -dir DIR CELL
# The second form extracts the cell CELL of the GDS library GDS (the kit's sg13g2_stdcell, measured
# beside a Swelk cell: Swelk specification, §8.4, "extracted the same way from the kit's layout")
# into the run folder DIR by the same recipe, for measurement only: Magic reads the library, loads
# CELL and numbers its ports in the order of the .subckt CELL line of CDL (the kit's schematic, which
# stands in for the hand-written one), writes CELL.mag into DIR, and the rest is as for a Swelk cell.
# Every pin of that line must be a port of the layout; the pin order check below then holds the
# netlist to the same line. A cell with subcells is an error (the kit's are flat).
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
# (cells/<cell>/<cell>.cdl, or CDL): parent netlists instantiate the cell by position. Whether the RC netlist
# keeps the layout's capacitance is judged by scripts/pex/cap_check.tcl.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::spice

proc fail {msg} { puts stderr "pex: $msg"; exit 1 }

set usage "usage: tclsh scripts/pex/extract.tcl ?-gds GDS -cdl CDL -dir DIR? CELL"
set opt [dict create gds "" cdl "" dir ""]
set rest $argv
while {[llength $rest] > 1} {
    set rest [lassign $rest k v]
    if {![dict exists $opt [string trimleft $k -]] || [string index $k 0] ne "-"} { fail "unknown option '$k'; $usage" }
    dict set opt [string trimleft $k -] $v
}
if {[llength $rest] != 1} { fail $usage }
set cell [lindex $rest 0]
set gds [dict get $opt gds]
if {($gds eq "") != ([dict get $opt cdl] eq "") || ($gds eq "") != ([dict get $opt dir] eq "")} {
    fail "-gds, -cdl and -dir go together; $usage"
}
foreach v {BUILD SWELK_MAGIC} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "environment variable $v is not set" }
}
if {$gds eq ""} {
    set mag [file join $::env(BUILD) cells $cell layout $cell.mag]
    set cdl [file join $root cells $cell $cell.cdl]
    set dir [file join $::env(BUILD) pex $cell]
    if {![file exists $mag]} { fail "$cell: no layout $mag (run make layout)" }
} else {
    set gds [file normalize $gds]
    set cdl [file normalize [dict get $opt cdl]]
    set dir [file normalize [dict get $opt dir]]
    if {![file isfile $gds]} { fail "$cell: no GDS library $gds" }
}
if {![file exists $cdl]} { fail "$cell: no schematic $cdl" }

file delete -force $dir
file mkdir [file join $dir plain]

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

# A cell of a GDS library (second form): Magic reads the library, loads CELL, numbers its ports in
# the schematic's pin order, labels each net that has no label and writes CELL.mag into DIR. The
# labels: Magic names an unlabelled net after a point of it, with a '#' at the end (a_111_82#), and
# when extresist gives such a net resistor nodes it removes the net's node ("killnode" in the
# .res.ext) and names the resistor nodes without the '#' (a_111_82.t0 ...), so that ext2spice then
# writes none of the net's capacitors (sg13g2_buf_4's inner node lost all of its 1.73 fF; cap_check
# fails it). Every net of a Swelk cell carries a label (the layout's netlabel); here a label of the
# same name without the '#' is placed on the net's point (from a first extraction into names/), so
# that both netlists name the net alike and keep its capacitors. A Tcl error inside Magic is printed
# with a marker and Magic quits, so that no script waits at Magic's prompt; the .mag is then read
# here.
proc import_gds {dir gds cdl} {
    if {[catch {swelk::spice::subckt_pins $cdl $::cell} pins]} { fail "$::cell: $pins" }
    set script [string map [list @GDS@ [list $gds] @CELL@ [list $::cell] @PINS@ [list $pins]] {
if {[catch {
    gds read @GDS@
    if {[lsearch -exact [cellname list allcells] @CELL@] < 0} { error "no cell @CELL@ in the GDS" }
    load @CELL@
    select top cell
    set i 0
    foreach p @PINS@ { port $p index [incr i] }
    file mkdir names
    extract path names
    extract style ngspice()
    extract all
    set f [open names/@CELL@.ext r]; set t [read $f]; close $f
    foreach l [split $t "\n"] {
        if {[regexp {^node "([^"]*)#" \S+ \S+ (-?\d+) (-?\d+) (\S+)} $l -> n x y ty]} {
            if {[regexp "(?n)^node \"$n\" " $t]} { error "the net $n# of the layout has a namesake $n" }
            box values ${x}i ${y}i [expr {$x + 1}]i [expr {$y + 1}]i
            label $n c $ty
            puts "SWELK-LABEL: $n on $ty at $x $y"
        }
    }
    save @CELL@
} e]} { puts "SWELK-IMPORT-ERROR: $e" }}]
    magic_run $dir import [list $script]
    set log [file join $dir import.log]
    set f [open $log r]; set text [read $f]; close $f
    if {[regexp -line {SWELK-IMPORT-ERROR: (.*)$} $text -> e]} { fail "$::cell: Magic could not import it from $gds: $e (see $log)" }
    set mag [file join $dir $::cell.mag]
    if {![file exists $mag]} { fail "$::cell: Magic wrote no $mag (see $log)" }
    set f [open $mag r]; set text [read $f]; close $f
    if {[regexp -line {^use } $text]} { fail "$::cell: the GDS cell has subcells; only flat cells are extracted" }
    return $mag
}
if {$gds ne ""} {
    set mag [import_gds $dir $gds $cdl]
} else {
    file copy $mag [file join $dir $cell.mag]
}
file copy $mag [file join $dir plain $cell.mag]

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
# The netlist in one order (scripts/pex/canonical.tcl says why).
source [file join [file dirname [file normalize [info script]]] canonical.tcl]
if {[catch {canonical_netlist $out $cell} msg]} { fail "$cell: $msg" }

puts "pex: $cell: $out (pins $pex_pins; $nr resistor nodes with the doubled coupling taken out); plain C: $plain"
