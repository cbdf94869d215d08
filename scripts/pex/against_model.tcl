# The extracted netlist against the Verilog model (Swelk specification, §6.4; limits of §10).
#
#   tclsh scripts/pex/against_model.tcl -cell CELL ?-corners {typ slow}? ?-netlist FILE? ?-model FILE? ?-run DIR?
#                               ?-libdir DIR?
#
# For each corner: ngspice runs the extracted netlist (default $BUILD/pex/CELL/CELL_pex.spice) at the
# corner's models, VDD and temperature; iverilog runs the Verilog model (default cells/CELL/CELL.v)
# with +define+SWELK_<CORNER> and its specify delays. Both are driven at the reference point of
# bench/reference.tsv (input slew, 20-80 %, and output load), whose values are read from the
# corner's committed Liberty file (liberty/, or DIR with -libdir), as the model's delays were. Checked:
#  - function: with the input at VSS and at VDD (DC), the netlist's output lies within 5 % of VDD of
#    the rail that the model's output names (Swelk specification, §10, logic levels after extraction);
#  - delay: each output edge's delay (50 % to 50 %) of the netlist lies within 5 % or 2 ps, whichever
#    is larger, of the model's delay for that edge as the iverilog run measures it (§10).
# Prints one line a check; exit 1 when any check fails or cannot be made (no netlist, no model,
# ngspice or iverilog failing), 0 when all pass. One-input inverters and buffers are benched (the
# model's own levels and edges say which; the arc's pins are the Liberty cell's input and output
# unless -in and -out name them); any other model is an error. Tie cells: scripts/pex/tie_levels.tcl.
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]

proc main {argv} {
    set o [bench::opts $argv [dict create cell "" corners [swelk::table::corners] netlist "" model "" run "" libdir "" in "" out ""]]
    set cell [dict get $o cell]
    if {$cell eq ""} { error "usage: bench_pex.tcl -cell CELL ?-corners LIST? ?-netlist FILE? ?-model FILE? ?-run DIR?" }
    set netlist [dict get $o netlist]
    if {$netlist eq ""} { set netlist [file join [bench::build] pex $cell ${cell}_pex.spice] }
    set model [dict get $o model]
    if {$model eq ""} { set model [file join [bench::root] cells $cell $cell.v] }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] bench pex $cell] }
    if {![llength [dict get $o corners]]} { error "no corner asked for" }
    set fails 0
    puts "bench_pex: $cell, netlist $netlist, model $model"
    foreach corner [dict get $o corners] {
        set vdd [swelk::table::corner $corner vdd]
        set lpath [bench::liberty_path $corner]
        if {[dict get $o libdir] ne ""} { set lpath [file join [dict get $o libdir] [file tail $lpath]] }
        set lc [bench::lib::cell [bench::lib::read $lpath] $cell]
        lassign [bench::lib::io_pins $lc [dict get $o in] [dict get $o out]] in out
        lassign [bench::refpoint $lc] slew load
        puts "bench_pex: $corner: reference point of $lpath: input slew $slew ns, load $load pF"
        set m [bench::vmeasure [file join $run $corner verilog] $model $cell $in $out [list SWELK_[string toupper $corner]]]
        set levels [join [list [dict get $m out_inlo] [dict get $m out_inhi] [dict get $m out_inlo2] [dict get $m e_inrise] [dict get $m e_infall]] ""]
        switch -- $levels {
            10101 { set sense negative_unate; set keys {rise d_rise d_infall fall d_fall d_inrise} }
            01010 { set sense positive_unate; set keys {rise d_rise d_inrise fall d_fall d_infall} }
            default { error "$corner: the model is neither an inverter nor a buffer (levels and edges $levels); only one-input cells of those two kinds are benched" }
        }
        set dc [bench::dc_levels [file join $run $corner spice] $corner $cell $netlist $in $out]
        # Function: each input level, the rail the model names.
        foreach {lvl key want} [list VSS v_out_inlo [dict get $m out_inlo] VDD v_out_inhi [dict get $m out_inhi]] {
            set v [dict get $dc $key]
            set rail [expr {$want ? $vdd : 0.0}]
            set ok [expr {abs($v - $rail) <= 0.05 * $vdd}]
            if {!$ok} { incr fails }
            puts [format "%s %s level: input at %s, netlist output %.4f V, model %s, rail %.3f V, limit 5 %% of VDD = %.4f V" \
                      [expr {$ok ? "PASS" : "FAIL"}] $corner $lvl $v $want $rail [expr {0.05 * $vdd}]]
        }
        # Delays: the output edge that each input edge causes. A transient whose output does not
        # make both edges measures no delay: both delay checks fail, with ngspice's message.
        if {[catch {bench::tran [file join $run $corner spice] $corner $cell $netlist $in $out $slew $load $sense} tr]} {
            incr fails 2
            puts "FAIL $corner rise delay: no delay measured ($tr)"
            puts "FAIL $corner fall delay: no delay measured"
            continue
        }
        foreach {edge spicekey vkey} $keys {
            set s [dict get $tr $spicekey]
            set v [dict get $m $vkey]
            set ok [bench::within_ns $s $v]
            if {!$ok} { incr fails }
            puts [format "%s %s %s delay: netlist %s ps, model %s ps, limit +-%s ps" \
                      [expr {$ok ? "PASS" : "FAIL"}] $corner $edge [bench::ps $s] [bench::ps $v] [bench::ps [bench::tol_ns $v]]]
        }
    }
    if {$fails} { puts "bench_pex: $fails check(s) failed"; exit 1 }
    puts "bench_pex: all checks passed"
}

if {[catch {main $argv} err]} {
    puts "bench_pex: ERROR: $err"
    exit 1
}
