# Verilog models in Verilator. Gate: scripts/verilog/lint.tcl: `verilator --lint-only -Wall` on each
# model's functional form (FUNCTIONAL), with and without USE_POWER_PINS, prints nothing; on its
# timed form (no define, and each corner's define) nothing but SPECIFYIGN on the specify block
# (Verilator does not read specify blocks), and nothing at all for a model without one. Every cell
# of cells/cells.tsv is linted; damaged copies go to each case's run folder.
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval ltest {
    variable work [benchtest::dir verilator]
    variable model [file join [swelk::test::root] cells swinv_1 swinv_1.v]
    variable tap [file join [swelk::test::root] cells swtap swtap.v]
}

# A damaged copy of MODEL: the text with MAP (string map pairs) applied, which must change it.
proc ltest::damaged {name model map} {
    variable work
    set t [benchtest::readfile $model]
    set d [string map $map $t]
    if {$d eq $t} { error "the damage to $name changed nothing" }
    return [benchtest::writefile [file join $work $name src.v] $d]
}

# The PASS lines of a gate's output: exactly WANT of them, or an error.
proc ltest::passes {out want} {
    set p [lsearch -all -inline -glob [split $out "\n"] "PASS *"]
    if {[llength $p] != $want} { error "[llength $p] PASS lines where $want were expected: [join $p { | }]" }
}

foreach c [swelk::table::cellnames] {
    set timed [expr {[swelk::table::cell $c kind] eq "logic" ? "nothing but SPECIFYIGN on its specify block" : "clean too (no specify block)"}]
    case "Verilator lint of $c: functional form clean with and without USE_POWER_PINS, timed form $timed" \
        [string map [list @C@ $c] {
        set out [benchtest::passes verilog/lint.tcl -cell @C@ -run [file join $ltest::work @C@]]
        puts [join [lsearch -all -inline -glob [split $out "\n"] "PASS*"] "\n"]
    }]
}

case "Verilator gate: an unused input fails in every form" {
    set m [ltest::damaged unused $ltest::model [list "    input A,\n" "    input A,\n    input B,\n"]]
    benchtest::fails {"FAIL swinv_1 functional form*%UNUSEDSIGNAL*'B'*" "FAIL swinv_1 timed form*%UNUSEDSIGNAL*'B'*"} \
        verilog/lint.tcl -cell swinv_1 -model $m -run [file join $ltest::work unused]
}

case "Verilator gate: a width mismatch fails in every form" {
    set m [ltest::damaged width $ltest::model [list "    not (Y, A);" "    assign Y = ~{A, A};"]]
    benchtest::fails {"FAIL swinv_1 functional form*%WIDTHTRUNC*" "FAIL swinv_1 timed form*%WIDTHTRUNC*"} \
        verilog/lint.tcl -cell swinv_1 -model $m -run [file join $ltest::work width]
}

case "Verilator gate: an unused power pin fails with USE_POWER_PINS only, the forms without it pass" {
    set m [ltest::damaged pwr $ltest::model [list "    inout VSS,\n" "    inout VSS,\n    input VBN,\n"]]
    set out [benchtest::fails {"FAIL swinv_1 *+define+USE_POWER_PINS): *%UNUSEDSIGNAL*'VBN'*"} \
        verilog/lint.tcl -cell swinv_1 -model $m -run [file join $ltest::work pwr]]
    ltest::passes $out 3
}

case "Verilator gate: a fault in the functional form alone fails there, the timed forms pass" {
    set m [ltest::damaged func $ltest::model [list "\nendmodule" "\n`ifdef FUNCTIONAL\n    wire spare;\n`endif\nendmodule"]]
    set out [benchtest::fails {"FAIL swinv_1 functional form*%UNUSEDSIGNAL*'spare'*"} \
        verilog/lint.tcl -cell swinv_1 -model $m -run [file join $ltest::work func]]
    ltest::passes $out 4
}

case "Verilator gate: a fault inside the specify block fails in the timed form, the functional form passes" {
    set m [ltest::damaged timed $ltest::model [list "    specify\n" "    specify\n    specparam tpd = 0.1;\n"]]
    set out [benchtest::fails {"FAIL swinv_1 timed form*%UNUSEDSIGNAL*'tpd'*"} \
        verilog/lint.tcl -cell swinv_1 -model $m -run [file join $ltest::work timed]]
    ltest::passes $out 2
}

case "Verilator gate: a specify block without its FUNCTIONAL guard fails in the functional form" {
    set m [ltest::damaged guard $ltest::model [list "`ifndef FUNCTIONAL\n" "`ifndef FUNCTIONAL_OFF\n"]]
    set out [benchtest::fails {"FAIL swinv_1 functional form*%SPECIFYIGN*"} \
        verilog/lint.tcl -cell swinv_1 -model $m -run [file join $ltest::work guard]]
    ltest::passes $out 4
}

case "Verilator gate: a tap model (no specify block) with an unused input fails in every form" {
    set m [ltest::damaged tapin $ltest::tap [list "    inout VSS\n" "    inout VSS,\n    input A\n"]]
    benchtest::fails {"FAIL swtap functional form*%UNUSEDSIGNAL*'A'*" "FAIL swtap timed form*%UNUSEDSIGNAL*'A'*"} \
        verilog/lint.tcl -cell swtap -model $m -run [file join $ltest::work tapin]
}

case "Verilator gate: a model cut in half, and another cell's model, fail" {
    set t [benchtest::readfile $ltest::model]
    set m [benchtest::writefile [file join $ltest::work cut src.v] [string range $t 0 [expr {[string length $t] / 2}]]]
    benchtest::fails {"FAIL swinv_1 functional form*%Error*" "FAIL swinv_1 timed form*%Error*"} \
        verilog/lint.tcl -cell swinv_1 -model $m -run [file join $ltest::work cut]
    benchtest::fails {"FAIL swinv_1 functional form*%DECLFILENAME*%Error*" "FAIL swinv_1 timed form*%DECLFILENAME*%Error*"} \
        verilog/lint.tcl -cell swinv_1 -model $ltest::tap -run [file join $ltest::work other]
}

case "Verilator gate: a missing model fails" {
    set out [benchtest::fails ERROR verilog/lint.tcl -cell swinv_1 -model [file join $ltest::work none.v] -run [file join $ltest::work none]]
    if {![string match "*no model*" $out]} { error "the gate failed for another reason: $out" }
}

# PATH without verilator: the folders of PATH that hold no verilator, and a folder of the case's own
# with tclsh (which may share a folder with verilator). The gate runs under it and must stop.
case "Verilator gate: verilator absent from PATH fails" {
    set bin [file join $ltest::work bin]
    file mkdir $bin
    set tclsh [lindex [auto_execok tclsh] 0]
    if {$tclsh eq ""} { error "no tclsh on PATH" }
    file link -symbolic [file join $bin tclsh] [file normalize $tclsh]
    set dirs [list $bin]
    foreach d [split $::env(PATH) :] {
        if {$d ne "" && ![file executable [file join $d verilator]]} { lappend dirs $d }
    }
    foreach d $dirs { if {[file executable [file join $d verilator]]} { error "verilator is still in $d" } }
    set saved $::env(PATH)
    set ::env(PATH) [join $dirs :]
    try {
        set out [benchtest::fails ERROR verilog/lint.tcl -cell swinv_1 -run [file join $ltest::work nopath]]
    } finally {
        set ::env(PATH) $saved
    }
    if {![string match "*verilator is not on PATH*" $out]} { error "the gate failed for another reason: $out" }
}
