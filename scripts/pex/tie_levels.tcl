# The extracted netlist of a tie cell against its Verilog model, in DC (Swelk specification, §6.4:
# "swtie's levels are checked in DC"; limit §10: logic levels after extraction within 5 % of VDD of
# the rail).
#
#   tclsh scripts/pex/tie_levels.tcl -cell CELL ?-corners {typ slow}? ?-netlist FILE? ?-model FILE?
#                                    ?-run DIR? ?-load_ua UA?
#
# For each corner: iverilog runs the Verilog model (default cells/CELL/CELL.v) and reads the value of
# each of its two outputs; ngspice runs the extracted netlist (default $BUILD/pex/CELL/CELL_pex.spice)
# at the corner's models, VDD and temperature with a load current of UA uA (default load_ua below)
# drawn from the output the model holds at 1 and driven into the one it holds at 0
# (bench/tie_levels.sp). Each output must lie within 5 % of VDD of the rail the model names.
# The load current: a tie output drives gate inputs only, at most 8 of them (Swelk specification,
# §7, max fanout), and a gate input draws no DC current but its gate leakage, picoamperes for the
# kit's sg13_lv devices; 10 uA is so a margin of more than a thousand over any fanout that the
# block allows, and it also covers an output shared by the flow between ties (README, swtie).
# Prints one line a check; exit 1 when any check fails or cannot be made, 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]
set load_ua 10

proc main {argv} {
    global load_ua
    set o [bench::opts $argv [dict create cell "" corners [swelk::table::corners] netlist "" model "" run "" load_ua $load_ua]]
    set cell [dict get $o cell]
    if {$cell eq ""} { error "usage: tie_levels.tcl -cell CELL ?-corners LIST? ?-netlist FILE? ?-model FILE? ?-run DIR? ?-load_ua UA?" }
    set netlist [dict get $o netlist]
    if {$netlist eq ""} { set netlist [file join [bench::build] pex $cell ${cell}_pex.spice] }
    set model [dict get $o model]
    if {$model eq ""} { set model [file join [bench::root] cells $cell $cell.v] }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] bench tie $cell] }
    set ua [dict get $o load_ua]
    if {![string is double -strict $ua] || $ua <= 0} { error "-load_ua '$ua' is not a current in uA" }
    if {![llength [dict get $o corners]]} { error "no corner asked for" }
    set fails 0
    puts "tie_levels: $cell, netlist $netlist, model $model, load $ua uA on each output"
    set lv [bench::tie_model_levels [file join $run verilog] $model $cell]
    set hi {}; set lo {}
    dict for {p v} $lv {
        if {$v eq "1"} { lappend hi $p } elseif {$v eq "0"} { lappend lo $p } else { error "the model's $p is $v, neither 1 nor 0" }
    }
    if {[llength $hi] != 1 || [llength $lo] != 1} { error "the model holds {$hi} at 1 and {$lo} at 0; one of each expected" }
    foreach corner [dict get $o corners] {
        set vdd [swelk::table::corner $corner vdd]
        set r [bench::tie_levels [file join $run $corner] $corner $cell $netlist $hi $lo $ua]
        foreach {pin key rail} [list $hi v_hi $vdd $lo v_lo 0.0] {
            set v [dict get $r $key]
            set ok [expr {abs($v - $rail) <= 0.05 * $vdd}]
            if {!$ok} { incr fails }
            puts [format "%s %s level %s: netlist %.4f V under %s uA, model %s, rail %.3f V, limit 5 %% of VDD = %.4f V" \
                      [expr {$ok ? "PASS" : "FAIL"}] $corner $pin $v $ua [dict get $lv $pin] $rail [expr {0.05 * $vdd}]]
        }
    }
    if {$fails} { puts "tie_levels: $fails check(s) failed"; exit 1 }
    puts "tie_levels: all checks passed"
}

if {[catch {main $argv} err]} {
    puts "tie_levels: ERROR: $err"
    exit 1
}
