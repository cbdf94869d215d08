# Makes the in-context LVS input for a cell without devices (swtap, swfill_*): the kit's deck
# extracts no circuit from a layout without devices and reports a mismatch, and Netgen reports
# such a cell "Not checked", so the cell is checked between two swinv_1 instead: a short or a
# break in its rails, or a wrong pin, shows as a mismatch of the three.
#   tclsh scripts/lvs/context.tcl CELL GDSDIR OUTDIR
# Writes OUTDIR/CELL_in_context.gds (labels promoted) and OUTDIR/CELL_in_context.cdl.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv cell gdsdir outdir
if {$outdir eq ""} { puts stderr "usage: lvs_context.tcl CELL GDSDIR OUTDIR"; exit 1 }
set top ${cell}_in_context
file mkdir $outdir
exec $env(PYTHON_EXE) [file join $root scripts drc compose.py] --gds-dir $gdsdir \
    --out [file join $outdir $top.gds] --top $top --row "swinv_1 $cell swinv_1" --promote 2>@1
proc text {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc pins {cdl cell} {
    foreach line [split [text $cdl] "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> p]} { return [regexp -all -inline {\S+} $p] }
    }
    error "no .subckt $cell in $cdl"
}
set inv [file join $root cells swinv_1 swinv_1.cdl]
set own [file join $root cells $cell $cell.cdl]
set map {A0 Y0 A2 Y2}
set ip [pins $inv swinv_1]
set cp [pins $own $cell]
set sub(A) A0; set sub(Y) Y0
set x0 [lmap p $ip {expr {$p in {A Y} ? "${p}0" : $p}}]
set x2 [lmap p $ip {expr {$p in {A Y} ? "${p}2" : $p}}]
set f [open [file join $outdir $top.cdl] w]
puts $f "* In-context LVS of $cell (scripts/lvs/context.tcl): swinv_1 | $cell | swinv_1."
puts $f [text $inv]
puts $f [text $own]
puts $f ".SUBCKT $top A0 Y0 A2 Y2 VDD VSS"
puts $f "X0 $x0 swinv_1"
puts $f "X1 $cp $cell"
puts $f "X2 $x2 swinv_1"
puts $f ".ENDS"
close $f
puts "lvs_context: [file join $outdir $top.gds] [file join $outdir $top.cdl]"
