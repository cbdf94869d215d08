# Checks a cell's Verilog model (Swelk specification, §5: "a Verilog model (function, with specify
# delays taken from the Liberty file)"; §6.6: "the Verilog delays come from the Liberty file").
#
#   tclsh scripts/verilog/check.tcl -cell CELL ?-model FILE? ?-libdir DIR? ?-run DIR?
#
# 1. The model (default cells/CELL/CELL.v) equals, byte for byte, the one that
#    scripts/verilog/specify.tcl regenerates from it and the Liberty files (liberty/, or DIR).
# 2. iverilog compiles it at every corner (+define+SWELK_<CORNER>) and in its functional form
#    (+define+FUNCTIONAL), with and without USE_POWER_PINS.
# 3. For a logic cell: an iverilog run of the model (specify delays on) at each corner gives, for
#    each output edge, the delay that the corner's Liberty holds at the reference point
#    (cell_rise for the rising output, cell_fall for the falling one), within 0.5 fs (half the
#    model's time precision, what writing the value to 1 fs can lose); and the output at both input
#    levels is what the Liberty function states (!IN for an inverter, IN for a buffer: the one-input
#    cells benched so far; the pins are the Liberty cell's input and output). The functional form
#    (FUNCTIONAL) gives the same levels with no delay (its output edges at the input's time).
#    For a tie cell: each output of the model, timed (each corner) and functional, holds the value
#    of its Liberty function ("1" or "0").
#    For a latch (bench/latch.tcl reads its Liberty group): the sequence of bench/latch.tcl (each step
#    one input edge at the reference slew's 50 % time) run on the model at each corner: the output at
#    the end of every step is the step's level (what the circuit does: at the opening edge Q = A & B,
#    while the clock is 1 a rising A & B is followed and a falling one is not, while it is 0 Q
#    holds), and each output edge that a step causes comes the Liberty's delay after the step's
#    edge, within 0.5 fs: cell_rise and cell_fall of the clock's arc, cell_rise of each data pin's.
#    The data pins' cell_fall is written to the model but no input edge uses it (a falling A & B
#    while the clock is 1 does not make Q fall). The functional form: the same levels, each output
#    edge at its input edge's time. The timing checks: scripts/verilog/latch_checks.tcl.
# Prints one line a check; exit 1 when any check fails or cannot be made, 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench latch.tcl]

proc main {argv} {
    set o [bench::opts $argv [dict create cell "" model "" libdir "" run "" in "" out ""]]
    set cell [dict get $o cell]
    if {$cell eq ""} { error "usage: bench_verilog.tcl -cell CELL ?-model FILE? ?-libdir DIR? ?-run DIR?" }
    set model [dict get $o model]
    if {$model eq ""} { set model [file join [bench::root] cells $cell $cell.v] }
    if {![file isfile $model]} { error "no model $model" }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] bench verilog $cell] }
    file mkdir $run
    set fails 0
    # 1. Regenerated equals committed.
    set regen [file join $run $cell.regenerated.v]
    file delete $regen
    set args [list -cell $cell -in $model -out $regen]
    if {[dict get $o libdir] ne ""} { lappend args -libdir [dict get $o libdir] }
    if {[catch {exec tclsh [file join [bench::root] scripts verilog specify.tcl] {*}$args 2>@1} msg]} {
        error "scripts/verilog/specify.tcl failed: $msg"
    }
    if {[bench::readfile $regen] ne [bench::readfile $model]} {
        incr fails
        catch {exec diff $model $regen} d
        puts "FAIL $cell: the model differs from the regenerated one ($regen):\n$d"
    } else {
        puts "PASS $cell: the model equals the one regenerated from the Liberty files"
    }
    # 2. Compiles at every corner.
    foreach corner [list {*}[swelk::table::corners] functional] {
        foreach pw {0 1} {
            set defs [list -D[expr {$corner eq "functional" ? "FUNCTIONAL" : "SWELK_[string toupper $corner]"}]]
            if {$pw} { lappend defs -DUSE_POWER_PINS }
            if {[catch {exec iverilog -gspecify {*}$defs -o [file join $run compile.vvp] $model 2>@1} msg]} {
                incr fails
                puts "FAIL $cell: iverilog $defs does not compile the model: $msg"
            } else {
                puts "PASS $cell: iverilog $defs compiles the model"
            }
        }
    }
    # 3. Measured delays equal the Liberty's.
    set kind [swelk::table::cell $cell kind]
    if {$kind eq "tie"} {
        # A tie cell: each output of the model, timed and functional, holds its Liberty function.
        foreach corner [swelk::table::corners] {
            set lpath [bench::liberty_path $corner]
            if {[dict get $o libdir] ne ""} { set lpath [file join [dict get $o libdir] [file tail $lpath]] }
            set lc [bench::lib::cell [bench::lib::read $lpath] $cell]
            foreach form [list SWELK_[string toupper $corner] FUNCTIONAL] {
                set lv [bench::tie_model_levels [file join $run $corner $form] $model $cell $form]
                foreach p [bench::lib::groups $lc pin] {
                    set pin [lindex [bench::lib::args $p] 0]
                    set fn [bench::lib::attr $p function]
                    set got [expr {[dict exists $lv $pin] ? [dict get $lv $pin] : "absent"}]
                    set ok [expr {$got eq $fn}]
                    if {!$ok} { incr fails }
                    puts "[expr {$ok ? "PASS" : "FAIL"}] $corner function ($form): $pin = $got in the model; Liberty: $pin = $fn"
                }
            }
        }
    }
    if {$kind eq "latch"} {
        set want [lmap st [bench::latch::steps] {lindex $st 2}]
        foreach corner [swelk::table::corners] {
            set lpath [bench::liberty_path $corner]
            if {[dict get $o libdir] ne ""} { set lpath [file join [dict get $o libdir] [file tail $lpath]] }
            set lc [bench::lib::cell [bench::lib::read $lpath] $cell]
            lassign [bench::refpoint $lc] slew load
            set clk [dict get [bench::latch::pins $lc] clk]
            foreach form [list SWELK_[string toupper $corner] FUNCTIONAL] {
                if {$form eq "FUNCTIONAL" && $corner ne [lindex [swelk::table::corners] 0]} continue
                set shown [expr {$form eq "FUNCTIONAL" ? "functional" : $corner}]
                set r [bench::latch::vrun [file join $run $shown] $model $cell $lc $slew $load [list $form]]
                set got [dict get $r level]
                set bad {}
                set k 0
                foreach g $got w $want st [bench::latch::steps] {
                    incr k
                    if {$g ne $w} { lappend bad "step $k ([lindex $st 5]): $g" }
                }
                if {[llength $bad]} { incr fails }
                puts "[expr {[llength $bad] ? "FAIL" : "PASS"}] $shown function: the output at the end of each of the [llength $want] steps is [join $got {}] ([join $want {}] expected)[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"
                set k 0
                foreach st [bench::latch::steps] {
                    lassign $st role lvl q from edge
                    if {$from ne ""} {
                        set name [bench::latch::arc_name $lc $k]
                        set pin [dict get [bench::latch::rolemap $lc] $from]
                        set tb [expr {$edge eq "rise" ? "cell_rise" : "cell_fall"}]
                        set lv [expr {$form eq "FUNCTIONAL" ? 0.0 : [bench::latch::delay $lc $pin $tb $slew $load]}]
                        if {[catch {bench::latch::vdelay $r $k $q} mv]} {
                            incr fails
                            puts "FAIL $shown $name (step [expr {$k + 1}]): $mv"
                        } else {
                            set ok [expr {abs($mv - $lv) <= 0.5e-6 + 1e-12}]
                            if {!$ok} { incr fails }
                            if {$form eq "FUNCTIONAL"} {
                                puts [format "%s %s %s (step %d): the output edge %.6f ns after the input's (0 expected: no delay)" [expr {$ok ? "PASS" : "FAIL"}] $shown $name [expr {$k + 1}] [expr {$mv == 0 ? 0.0 : $mv}]]
                            } else {
                                puts [format "%s %s %s (step %d): model %.6f ns, Liberty %s %.6f ns at (%s ns, %s pF), limit 0.5 fs" \
                                          [expr {$ok ? "PASS" : "FAIL"}] $shown $name [expr {$k + 1}] $mv $tb $lv $slew $load]
                            }
                        }
                    }
                    incr k
                }
            }
        }
    }
    if {$kind eq "logic"} {
        foreach corner [swelk::table::corners] {
            set lpath [bench::liberty_path $corner]
            if {[dict get $o libdir] ne ""} { set lpath [file join [dict get $o libdir] [file tail $lpath]] }
            set lc [bench::lib::cell [bench::lib::read $lpath] $cell]
            lassign [bench::lib::io_pins $lc [dict get $o in] [dict get $o out]] in out
            lassign [bench::refpoint $lc] slew load
            set tm [bench::lib::timing $lc $out $in]
            set m [bench::vmeasure [file join $run $corner] $model $cell $in $out [list SWELK_[string toupper $corner]]]
            set fn [bench::lib::attr [bench::lib::pin $lc $out] function]
            # The levels the Liberty function names: {out with in = 0, out with in = 1}, and the
            # input edge that makes each output edge.
            switch -- [string map {" " "" "(" "" ")" ""} $fn] "!$in" {
                set want {1 0}; set edges {cell_rise d_infall 1 cell_fall d_inrise 0}
            } $in {
                set want {0 1}; set edges {cell_rise d_inrise 1 cell_fall d_infall 0}
            } default { error "$lpath: $cell $out = $fn; only inverters and buffers are benched" }
            set okf [expr {[list [dict get $m out_inlo] [dict get $m out_inhi]] eq $want && [dict get $m out_inlo2] eq [lindex $want 0]}]
            if {!$okf} { incr fails }
            puts "[expr {$okf ? "PASS" : "FAIL"}] $corner function: $out = [dict get $m out_inlo] with $in = 0, [dict get $m out_inhi] with $in = 1; Liberty: $out = $fn"
            foreach {tb key edge} $edges {
                set lv [bench::lib::lookup [bench::lib::table [bench::lib::group $tm $tb]] $slew $load]
                set mv [dict get $m $key]
                set want_edge [dict get $m [expr {$key eq "d_infall" ? "e_infall" : "e_inrise"}]]
                # Half the model's 1 fs precision: what writing the Liberty's value to 1 fs can lose.
                set ok [expr {abs($mv - $lv) <= 0.5e-6 + 1e-12 && $want_edge eq $edge}]
                if {!$ok} { incr fails }
                puts [format "%s %s %s: model %.6f ns (output to %s), Liberty %.6f ns at (%s ns, %s pF), limit 0.5 fs" \
                          [expr {$ok ? "PASS" : "FAIL"}] $corner $tb $mv $want_edge $lv $slew $load]
            }
        }
        # The functional form: the same function, no delay.
        set m [bench::vmeasure [file join $run functional] $model $cell $in $out FUNCTIONAL]
        lassign $want w0 w1
        set ok [expr {[dict get $m out_inlo] eq $w0 && [dict get $m out_inhi] eq $w1 && [dict get $m out_inlo2] eq $w0
                      && [dict get $m e_inrise] eq $w1 && [dict get $m e_infall] eq $w0
                      && [dict get $m d_inrise] == 0 && [dict get $m d_infall] == 0}]
        if {!$ok} { incr fails }
        puts [format "%s functional function (FUNCTIONAL): %s = %s with %s = 0, %s with %s = 1; output edges %s ns after the input's rise, %s ns after its fall (0 expected: no delay)" \
                  [expr {$ok ? "PASS" : "FAIL"}] $out [dict get $m out_inlo] $in [dict get $m out_inhi] $in \
                  [dict get $m d_inrise] [dict get $m d_infall]]
    }
    if {$fails} { puts "bench_verilog: $fails check(s) failed"; exit 1 }
    puts "bench_verilog: all checks passed"
}

if {[catch {main $argv} err]} {
    puts "bench_verilog: ERROR: $err"
    exit 1
}
