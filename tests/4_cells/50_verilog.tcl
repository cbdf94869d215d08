# Verilog models (Swelk specification, §5: function, with specify delays taken from the Liberty
# file; §6.6: the Verilog delays come from the Liberty file). Gate: scripts/verilog/check.tcl: the
# committed model equals the one scripts/verilog/specify.tcl regenerates from the committed Liberty,
# iverilog compiles it at every corner and in its functional form (FUNCTIONAL), and for a logic
# cell an iverilog run measures the Liberty's delays at the reference point and the function, and
# the functional form's function with no delay; for a latch, the function and delays of the
# sequence of bench/latch.tcl. Damaged copies go to each case's run folder.
# Verilator's lint of the models: 52_verilator.tcl; a latch's timing checks: 54_latch_model.tcl.
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval vtest {
    variable work [benchtest::dir verilog]
    variable model [file join [swelk::test::root] cells swinv_1 swinv_1.v]
}

foreach c [swelk::table::cellnames] {
    set items [expr {[swelk::table::cell $c kind] in {logic tie latch} ? [list cell.$c.verilog] : {}}]
    case "Verilog model of $c: equals the regenerated one, compiles at every corner and in its functional form[expr {[llength $items] ? {, function (and delays) equal the Liberty's} : {}}]" \
        -items $items [string map [list @C@ $c] {
        set out [benchtest::passes verilog/check.tcl -cell @C@ -run [file join $vtest::work @C@]]
        puts [join [lsearch -all -inline -glob [split $out "\n"] "PASS*"] "\n"]
    }]
}

# One delay of the committed model edited by one fs (the model's precision) at one corner: the
# regenerated model differs and the measured delay is no longer the Liberty's.
foreach {corner edge} {typ rise typ fall slow rise slow fall} {
    case "Verilog gate: the $corner $edge delay of the model 1 fs off the Liberty fails" [string map [list @C@ $corner @E@ $edge] {
        set lines [split [benchtest::readfile $vtest::model] "\n"]
        set k [expr {[lsearch -regexp $lines {^\s*// @C@: }] + 1}]
        if {![regexp {^(\s*\(A => Y\) = \()([0-9.]+), ([0-9.]+)(\);)$} [lindex $lines $k] -> a r f z]} { error "no specify line for @C@" }
        if {"@E@" eq "rise"} { set r [format %.6f [expr {$r + 1e-6}]] } else { set f [format %.6f [expr {$f - 1e-6}]] }
        lset lines $k "$a$r, $f$z"
        set m [benchtest::writefile [file join $vtest::work off_@C@_@E@.v] [join $lines "\n"]]
        set tb [expr {"@E@" eq "rise" ? "cell_rise" : "cell_fall"}]
        benchtest::fails [list "FAIL swinv_1: the model differs*" "FAIL @C@ $tb:*"] verilog/check.tcl -cell swinv_1 -model $m -run [file join $vtest::work off_@C@_@E@]
    }]
}

case "Verilog gate: rise and fall swapped in the specify line fails" {
    set t [benchtest::readfile $vtest::model]
    set t [regsub -all -line {^(\s*\(A => Y\) = \()([0-9.]+), ([0-9.]+)(\);)$} $t {\1\3, \2\4}]
    set m [benchtest::writefile [file join $vtest::work swapped.v] $t]
    benchtest::fails {"FAIL swinv_1: the model differs*" "FAIL typ cell_*" "FAIL slow cell_*"} verilog/check.tcl -cell swinv_1 -model $m -run [file join $vtest::work swapped]
}

case "Verilog gate: a Liberty whose typ cell_rise changed makes the committed model differ" {
    set refs [swelk::table::records [file join [swelk::test::root] bench reference.tsv]]
    foreach r $refs { set ref([dict get $r key]) [dict get $r value] }
    set d [benchtest::libcopy verilog_lib [list [list typ [list benchtest::in_cell swinv_1 [list benchtest::set_entry cell_rise $ref(slew_point) $ref(load_point) 0.5]]]]]
    benchtest::fails {"FAIL swinv_1: the model differs*" "FAIL typ cell_rise:*"} verilog/check.tcl -cell swinv_1 -libdir $d -run [file join $vtest::work lib]
}

case "Verilog gate: a model that is a buffer fails its function" {
    set m [benchtest::writefile [file join $vtest::work buf.v] [string map {"not (Y, A);" "buf (Y, A);"} [benchtest::readfile $vtest::model]]]
    benchtest::fails {"FAIL typ function:*" "FAIL slow function:*" "FAIL * cell_rise:*" "FAIL * cell_fall:*" "FAIL functional function*"} verilog/check.tcl -cell swinv_1 -model $m -run [file join $vtest::work buf]
}

case "Verilog gate: a specify block that lost its FUNCTIONAL guard gives the functional form delays, and fails" {
    set t [benchtest::readfile $vtest::model]
    set d [string map [list "`ifndef FUNCTIONAL\n" "`ifndef FUNCTIONAL_OFF\n"] $t]
    if {$d eq $t} { error "the model has no FUNCTIONAL guard" }
    set m [benchtest::writefile [file join $vtest::work noguard.v] $d]
    benchtest::fails {"FAIL swinv_1: the model differs*" "FAIL functional function*"} verilog/check.tcl -cell swinv_1 -model $m -run [file join $vtest::work noguard]
}

case "Verilog gate: a specify block written outside the generated markers fails" {
    set t [benchtest::readfile $vtest::model]
    set d [string map [list "    not (Y, A);\n" "    not (Y, A);\n    specify\n    endspecify\n"] $t]
    if {$d eq $t} { error "the edit changed nothing" }
    set m [benchtest::writefile [file join $vtest::work outside.v] $d]
    set out [benchtest::fails ERROR verilog/check.tcl -cell swinv_1 -model $m -run [file join $vtest::work outside]]
    if {![string match "*outside the generated markers*" $out]} { error "the gate failed for another reason: $out" }
}

case "Verilog gate: a missing model, a model without its markers, a missing or cut Liberty fail" {
    benchtest::fails ERROR verilog/check.tcl -cell swinv_1 -model [file join $vtest::work none.v] -run [file join $vtest::work none]
    set t [regsub -all -line {^.*generated by scripts/verilog/specify.tcl: (begin|end).*\n} [benchtest::readfile $vtest::model] ""]
    set m [benchtest::writefile [file join $vtest::work nomarker.v] $t]
    benchtest::fails ERROR verilog/check.tcl -cell swinv_1 -model $m -run [file join $vtest::work nomarker]
    set d [benchtest::libcopy verilog_nolib {}]
    file delete [file join $d [swelk::table::corner slow liberty]]
    benchtest::fails ERROR verilog/check.tcl -cell swinv_1 -libdir $d -run [file join $vtest::work nolib]
    set d [benchtest::libcopy verilog_cut {}]
    set f [file join $d [swelk::table::corner typ liberty]]
    set t [benchtest::readfile $f]
    benchtest::writefile $f [string range $t 0 [expr {[string length $t] / 2}]]
    benchtest::fails ERROR verilog/check.tcl -cell swinv_1 -libdir $d -run [file join $vtest::work cut]
}

case "Verilog gate: a model that iverilog cannot compile fails" {
    set m [benchtest::writefile [file join $vtest::work bad.v] [string map {"endmodule" ""} [benchtest::readfile [file join [swelk::test::root] cells swtap swtap.v]]]]
    benchtest::fails {"FAIL swtap: iverilog*"} verilog/check.tcl -cell swtap -model $m -run [file join $vtest::work bad]
}

case "Verilog gate: a functional form that iverilog cannot compile fails, the other forms compile" {
    set t [benchtest::readfile [file join [swelk::test::root] cells swtap swtap.v]]
    set d [string map [list "\nendmodule" "\n`ifdef FUNCTIONAL\n    not (;\n`endif\nendmodule"] $t]
    set m [benchtest::writefile [file join $vtest::work badfunc.v] $d]
    set out [benchtest::fails {"FAIL swtap: iverilog -DFUNCTIONAL *"} verilog/check.tcl -cell swtap -model $m -run [file join $vtest::work badfunc]]
    set n [llength [lsearch -all -glob [split $out "\n"] "PASS swtap: iverilog -DSWELK_*"]]
    if {$n != 2 * [llength [swelk::table::corners]]} { error "$n corner compiles passed where [expr {2 * [llength [swelk::table::corners]]}] were expected" }
}
