# Datasheets (Swelk specification, §4 "sized beside", §5: figures per corner, each naming the run
# that made it). Gate: scripts/datasheet/check.tcl: every figure of cells/<cell>/datasheet.md equals
# the committed Liberty (Swelk) or the kit's Liberty (kit cell) at the stated reference point, every
# figure is present and names a run with its command and commit; a cell without supply-noise
# figures says that they are not measured (the figures themselves: tests/4_cells/80_noise.tcl);
# swtap says that it has no kit cell. Only figures are compared, so a datasheet made
# at another commit passes. Damaged copies go to each case's run folder.
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval dstest {
    variable work [benchtest::dir datasheet]
    variable sheet [file join [swelk::test::root] cells swinv_1 datasheet.md]
}

# A latch's datasheet also states its minimum pulse widths and its dynamic hold (Swelk
# specification, §5): its case is evidence for the dynamic-hold item too (the figures themselves:
# tests/4_cells/84_dynamic_hold.tcl; the latch's own gate cases: 72_datasheet_latch.tcl).
foreach c [swelk::table::cellnames] {
    set items [list cell.$c.datasheet]
    if {[swelk::table::cell $c kind] eq "latch"} { lappend items cell.$c.dynamic_hold }
    case "datasheet of $c: every figure equals its Liberty file and names its run" -items $items [string map [list @C@ $c] {
        set out [benchtest::passes datasheet/check.tcl -cell @C@]
        puts [string trim $out]
    }]
}

# A copy of swinv_1's datasheet in which the Swelk (col 2) or kit (col 3) value of the row whose
# label starts with LABEL in CORNER's section is multiplied by F.
proc dstest::edited {name corner label col f} {
    variable sheet; variable work
    set lines [split [benchtest::readfile $sheet] "\n"]
    set in 0; set done 0
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set l [lindex $lines $k]
        if {[string match "## Corner *" $l]} { set in [string match "## Corner $corner:*" $l] }
        if {$in && [string match "| $label*" $l]} {
            set f0 [split $l "|"]
            set v [string trim [lindex $f0 [expr {$col + 1}]]]
            lset f0 [expr {$col + 1}] " [format %.5g [expr {$v * $f}]] "
            lset lines $k [join $f0 "|"]
            set done 1; break
        }
    }
    if {!$done} { error "no row '$label' at $corner" }
    return [benchtest::writefile [file join $work $name.md] [join $lines "\n"]]
}

# Just past the gate's limit (half a unit of the fifth significant digit): a figure 3e-4 off
# (several units of the fifth digit) fails, each way; one figure at one corner, the rest intact.
foreach {corner label col f} {
    typ  "A->Y delay, output rising" 2 1.0003
    typ  "A->Y delay, output rising" 2 0.9997
    slow "A input capacitance" 2 1.0003
    slow "A->Y internal energy, output falling" 2 0.9997
    slow "leakage" 3 1.0003
    typ  "area" 3 0.9997
} {
    set what [expr {$col == 2 ? "Swelk" : "kit"}]
    case "datasheet gate: the $what '$label' at $corner times $f fails, only that figure" [list apply {{corner label col f what} {
        set file [dstest::edited x_${corner}_${col}_$f $corner $label $col $f]
        benchtest::fails [list "FAIL $corner: [expr {$col == 3 ? "kit sg13g2_inv_1 " : ""}]$label*"] datasheet/check.tcl -cell swinv_1 -file $file
    }} $corner $label $col $f $what]
}

proc dstest::without {name pattern} {
    variable sheet; variable work
    set lines [split [benchtest::readfile $sheet] "\n"]
    set k [lsearch -glob $lines $pattern]
    if {$k < 0} { error "no line '$pattern'" }
    return [benchtest::writefile [file join $work $name.md] [join [lreplace $lines $k $k] "\n"]]
}

case "datasheet gate: a figure row removed fails" {
    benchtest::fails {"FAIL typ: figure fall_transition:A:Y is missing"} datasheet/check.tcl -cell swinv_1 \
        -file [dstest::without no_row "| A->Y output transition, falling*"]
}
case "datasheet gate: swtap's statement that its supply noise is not measured, removed, fails" {
    set lines [split [benchtest::readfile [file join [swelk::test::root] cells swtap datasheet.md]] "\n"]
    set k [lsearch -glob $lines "Not measured:*"]
    if {$k < 0} { error "swtap's datasheet has no 'Not measured:' line" }
    set f [benchtest::writefile [file join $dstest::work swtap_noise.md] [join [lreplace $lines $k $k] "\n"]]
    benchtest::fails {"FAIL supply noise: cells/noise.tsv has no row for swtap and the section does not say that it is not measured"} datasheet/check.tcl -cell swtap -file $f
}
case "datasheet gate: a run without its commit, or a row naming no listed run, fails" {
    set t [benchtest::readfile $dstest::sheet]
    set f [benchtest::writefile [file join $dstest::work nocommit.md] [regsub -line {^(\[1\] .*?); its last commit: .*$} $t {\1.}]]
    benchtest::fails {"FAIL run \\\[1\\\] names no command or no commit*"} datasheet/check.tcl -cell swinv_1 -file $f
    set f [benchtest::writefile [file join $dstest::work norun.md] [regsub -line {^\[4\] .*$} $t ""]]
    benchtest::fails {"FAIL slow: * names run \\\[4\\\], which the Runs section does not list"} datasheet/check.tcl -cell swinv_1 -file $f
}
case "datasheet gate: a load other than the reference point fails" {
    set t [benchtest::readfile $dstest::sheet]
    regexp {load ([0-9.]+) pF} $t -> load
    set f [benchtest::writefile [file join $dstest::work load.md] [regsub {load [0-9.]+ pF} $t "load [format %.6g [expr {$load * 1.01}]] pF"]]
    benchtest::fails {"FAIL typ: slew * and load * are not the reference point*" "FAIL typ: *"} datasheet/check.tcl -cell swinv_1 -file $f
}
case "datasheet gate: swtap without its no-kit-cell statement fails" {
    set t [benchtest::readfile [file join [swelk::test::root] cells swtap datasheet.md]]
    set f [benchtest::writefile [file join $dstest::work swtap.md] [string map {"no kit cell" "no kit figure"} $t]]
    benchtest::fails {"FAIL the cell has no kit cell and the datasheet does not say so"} datasheet/check.tcl -cell swtap -file $f
}
case "datasheet gate: a missing datasheet or Liberty file fails" {
    benchtest::fails ERROR datasheet/check.tcl -cell swinv_1 -file [file join $dstest::work none.md]
    set d [benchtest::libcopy datasheet_nolib {}]
    file delete [file join $d [swelk::table::corner slow liberty]]
    benchtest::fails ERROR datasheet/check.tcl -cell swinv_1 -libdir $d
}
