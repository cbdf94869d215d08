# Lints a cell's Verilog model with Verilator (verilator --lint-only -Wall), in each of its forms.
#
#   tclsh scripts/verilog/lint.tcl -cell CELL ?-model FILE? ?-run DIR?
#
# The model (default cells/CELL/CELL.v) is copied to DIR/CELL.v, so that Verilator's file-name check
# (DECLFILENAME) holds it to the cell's name, and read with --top-module CELL.
# 1. The functional form (+define+FUNCTIONAL), with and without +define+USE_POWER_PINS: Verilator
#    exits 0 and prints no warning or error.
# 2. The timed form (no define, and SWELK_<CORNER> for each corner after the first), with and
#    without USE_POWER_PINS: Verilator does not read specify blocks; it warns SPECIFYIGN on each
#    of their lines and stops. Passes when every warning is a SPECIFYIGN on a line inside the
#    model's specify block (there is at least one) and there is no other warning or error; a model
#    without a specify block (tap, fill) must be clean in this form too.
# Prints one line a check; exit 1 when any check fails or cannot be made (no verilator on PATH,
# no model), 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]

# Runs Verilator on MODEL with the macros DEFS; returns {exit-status output}.
proc lint_run {run cell model defs} {
    set args [list --lint-only -Wall --top-module $cell --Mdir [file join $run obj]]
    foreach d $defs { lappend args +define+$d }
    set rc [catch {exec verilator {*}$args $model 2>@1} out opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { error "verilator did not run: $out" }
    return [list $rc $out]
}

# The messages of a Verilator run: a list of {code line text}; code is the warning's code (or
# "Error"), line the line number in the model (0 when none is given).
proc lint_messages {out} {
    set r {}
    foreach l [split $out "\n"] {
        if {[regexp {^%(Warning|Error)(?:-([A-Z0-9_]+))?: (.*)$} $l -> kind code text]} {
            if {$kind eq "Error" && [regexp {^Exiting due to} $text]} continue
            set line 0
            regexp {^[^:]*:([0-9]+):} $text -> line
            lappend r [list [expr {$code eq "" ? $kind : $code}] $line $text]
        }
    }
    return $r
}

proc main {argv} {
    set o [bench::opts $argv [dict create cell "" model "" run ""]]
    set cell [dict get $o cell]
    if {$cell eq ""} { error "usage: lint.tcl -cell CELL ?-model FILE? ?-run DIR?" }
    if {[auto_execok verilator] eq ""} { error "verilator is not on PATH" }
    set model [dict get $o model]
    if {$model eq ""} { set model [file join [bench::root] cells $cell $cell.v] }
    if {![file isfile $model]} { error "no model $model" }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] verilog lint $cell] }
    file mkdir $run
    set copy [file join $run $cell.v]
    if {[file normalize $copy] ne [file normalize $model]} { file copy -force $model $copy }
    set text [bench::readfile $copy]
    # The lines of the specify block (from "specify" to "endspecify"), counted from 1.
    set spec {}
    set inside 0
    set k 0
    foreach l [split $text "\n"] {
        incr k
        if {[regexp {^\s*specify\M} $l]} { set inside 1 }
        if {$inside} { lappend spec $k }
        if {[regexp {^\s*endspecify\M} $l]} { set inside 0 }
    }
    set fails 0
    set runs {}
    foreach pw {{} USE_POWER_PINS} {
        lappend runs functional [list FUNCTIONAL {*}$pw]
        lappend runs timed $pw
        foreach corner [lrange [swelk::table::corners] 1 end] {
            lappend runs timed [list SWELK_[string toupper $corner] {*}$pw]
        }
    }
    foreach {form defs} $runs {
        lassign [lint_run $run $cell $copy $defs] rc out
        set msgs [lint_messages $out]
        set shown "$form form ([expr {[llength $defs] ? [join [lmap d $defs {expr {"+define+$d"}}] " "] : "no define"}])"
        set bad {}
        set ign 0
        foreach m $msgs {
            lassign $m code line txt
            if {$form eq "timed" && $code eq "SPECIFYIGN" && $line in $spec} { incr ign; continue }
            lappend bad "%$code: $txt"
        }
        if {$form eq "functional" || ![llength $spec]} {
            set ok [expr {!$rc && ![llength $msgs]}]
            if {$rc && ![llength $msgs]} { lappend bad "exit status non-zero without a message: [string range $out 0 400]" }
            set what "lints clean"
        } else {
            set ok [expr {![llength $bad] && $ign > 0}]
            if {!$ign && ![llength $bad]} { lappend bad "no SPECIFYIGN on its specify block (lines [lindex $spec 0]-[lindex $spec end]): does Verilator read specify blocks now?" }
            set what "warns only SPECIFYIGN ($ign), on its specify block (lines [lindex $spec 0]-[lindex $spec end]): Verilator does not read specify"
        }
        if {$ok} {
            puts "PASS $cell $shown: verilator --lint-only -Wall $what"
        } else {
            incr fails
            puts "FAIL $cell $shown: verilator --lint-only -Wall: [join $bad { | }]"
        }
    }
    if {$fails} { puts "verilog_lint: $fails check(s) failed"; exit 1 }
    puts "verilog_lint: all checks passed"
}

if {[catch {main $argv} err]} {
    puts "verilog_lint: ERROR: $err"
    exit 1
}
