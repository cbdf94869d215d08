# A latch's extracted netlist against its Verilog model (Swelk specification, §6.4; limits of §10).
#
#   tclsh scripts/pex/latch_against_model.tcl -cell CELL ?-corners {typ slow}? ?-netlist FILE?
#                                 ?-model FILE? ?-libdir DIR? ?-run DIR?
#
# For each corner, one sequence of input edges (bench/latch.tcl: 17 steps, each one edge of the clock
# or of a data pin, with a settling gap after it) is run on the netlist (default
# $BUILD/pex/CELL/CELL_pex.spice) in ngspice at the corner's models, VDD and temperature, and on the
# model (default cells/CELL/CELL.v) in iverilog with +define+SWELK_<CORNER> and its specify delays,
# both at the reference point of bench/reference.tsv (input slew, 20-80 %, and output load) read
# from the corner's Liberty file (liberty/, or DIR with -libdir), as the model's delays were. The
# model's inputs change at the 50 % times of the netlist's input ramps. Checked:
#  - levels: at the end of every step the netlist's output lies within 5 % of VDD of the rail that
#    the model's output names at that time (Swelk specification, §10, logic levels after extraction;
#    an unknown model output fails), and has settled (it moved by less than 0.1 % of VDD over the last
#    fifth of the gap: a level still moving is no level). The steps cover: transparent while the clock
#    is 1 (a rising A & B is followed), holding while it is 0 (A & B rising and falling), the opening
#    edge with A & B = 0 and 1, and a falling A & B while the clock is 1, which the precharged logic
#    unit does not follow: the netlist's output stays 1, and so does the model's (it states this).
#  - delays: each output edge that a step causes, 50 % to 50 %, of the netlist within 5 % or 2 ps,
#    whichever is larger, of the model's (§10): the clock's rising edge with Q rising and with Q
#    falling, and each data pin's rising edge while the clock is 1 (Q rising). No input edge makes Q
#    fall through a data pin (a falling A & B while the clock is 1 is not followed), so the data
#    pins' falling arcs have no delay to compare: the script says so on a NOTE line.
# Prints one line a check; exit 1 when any check fails or cannot be made (no netlist, no model,
# no Liberty, ngspice or iverilog failing), 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench latch.tcl]

proc main {argv} {
    set o [bench::opts $argv [dict create cell "" corners [swelk::table::corners] netlist "" model "" run "" libdir ""]]
    set cell [dict get $o cell]
    if {$cell eq ""} { error "usage: latch_against_model.tcl -cell CELL ?-corners LIST? ?-netlist FILE? ?-model FILE? ?-libdir DIR? ?-run DIR?" }
    if {[swelk::table::cell $cell kind] ne "latch"} { error "$cell is not a latch of cells/cells.tsv (inverters and buffers: scripts/pex/against_model.tcl)" }
    set netlist [dict get $o netlist]
    if {$netlist eq ""} { set netlist [file join [bench::build] pex $cell ${cell}_pex.spice] }
    if {![file isfile $netlist]} { error "no netlist $netlist" }
    set model [dict get $o model]
    if {$model eq ""} { set model [file join [bench::root] cells $cell $cell.v] }
    if {![file isfile $model]} { error "no model $model" }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] bench pex $cell] }
    if {![llength [dict get $o corners]]} { error "no corner asked for" }
    set fails 0
    puts "latch_against_model: $cell, netlist $netlist, model $model"
    foreach corner [dict get $o corners] {
        set vdd [swelk::table::corner $corner vdd]
        set lpath [bench::liberty_path $corner]
        if {[dict get $o libdir] ne ""} { set lpath [file join [dict get $o libdir] [file tail $lpath]] }
        set lc [bench::lib::cell [bench::lib::read $lpath] $cell]
        lassign [bench::refpoint $lc] slew load
        puts "latch_against_model: $corner: reference point of $lpath: input slew $slew ns, load $load pF"
        set m [bench::latch::vrun [file join $run $corner verilog] $model $cell $lc $slew $load [list SWELK_[string toupper $corner]]]
        set s [bench::latch::sim [file join $run $corner spice] $corner $cell $netlist $lc $slew $load]
        set k 0
        foreach st [bench::latch::steps] mv [dict get $m level] v [dict get $s level] v0 [dict get $s settle] {
            incr k
            set desc [lindex $st 5]
            if {$mv ni {0 1}} {
                incr fails
                puts [format "FAIL %s level after step %d (%s): netlist output %.4f V, model %s (no rail)" $corner $k $desc $v $mv]
                continue
            }
            set rail [expr {$mv ? $vdd : 0.0}]
            set ok [expr {abs($v - $rail) <= 0.05 * $vdd}]
            set settled [expr {abs($v - $v0) <= 0.001 * $vdd}]
            if {!$ok || !$settled} { incr fails }
            puts [format "%s %s level after step %d (%s): netlist output %.4f V%s, model %s, rail %.3f V, limit 5 %% of VDD = %.4f V" \
                      [expr {$ok && $settled ? "PASS" : "FAIL"}] $corner $k $desc $v \
                      [expr {$settled ? "" : [format " (not settled: %.4f V a fifth of the gap earlier)" $v0]}] $mv $rail [expr {0.05 * $vdd}]]
        }
        set k 0
        foreach st [bench::latch::steps] {
            lassign $st role lvl q from edge
            if {$from ne ""} {
                set name [bench::latch::arc_name $lc $k]
                if {[catch {bench::latch::vdelay $m $k $q} mdel]} {
                    incr fails
                    puts "FAIL $corner $name: no model delay ($mdel)"
                } elseif {![dict exists $s delay $k]} {
                    incr fails
                    puts "FAIL $corner $name: no netlist delay"
                } else {
                    set sdel [dict get $s delay $k]
                    set ok [bench::within_ns $sdel $mdel]
                    if {!$ok} { incr fails }
                    puts [format "%s %s %s (step %d): netlist %s ps, model %s ps, limit +-%s ps" \
                              [expr {$ok ? "PASS" : "FAIL"}] $corner $name [expr {$k + 1}] [bench::ps $sdel] [bench::ps $mdel] [bench::ps [bench::tol_ns $mdel]]]
                }
            }
            incr k
        }
        set out [dict get [bench::latch::pins $lc] out]
        puts "NOTE $corner: [join [lmap d [dict get [bench::latch::pins $lc] data] {string cat $d->$out}] { and }] falling: no delay compared; no input edge makes $out fall through a data pin (a falling [dict get [bench::latch::pins $lc] expr] while the clock is 1 is not followed, step 9)"
    }
    if {$fails} { puts "latch_against_model: $fails check(s) failed"; exit 1 }
    puts "latch_against_model: all checks passed"
}

if {[catch {main $argv} err]} {
    puts "latch_against_model: ERROR: $err"
    exit 1
}
