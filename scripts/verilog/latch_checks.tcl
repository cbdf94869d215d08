# The timing checks of a latch's Verilog model, run in iverilog (Swelk specification, §5: setup and
# hold arcs of sequential cells, the minimum clock pulse width of dynamic latches; the model's timing
# checks take their limits from the Liberty file).
#
#   tclsh scripts/verilog/latch_checks.tcl -cell CELL ?-model FILE? ?-libdir DIR? ?-run DIR?
#
# For each corner, the timed model (default cells/CELL/CELL.v, +define+SWELK_<CORNER>) is run in one
# iverilog simulation of many instances, each driven through one scenario, with the limits read from
# the corner's Liberty (liberty/, or DIR) at the reference point (bench/latch.tcl: constraints at the
# reference slew on both pins, the clock's min_pulse_width_high and _low); EPS is 1 ps. Each scenario
# states the output before its critical edge (a known 0 or 1) and after it: X for a violation, the
# latch's function (what the circuit does, bench/latch.tcl) for a clean run.
#  - Each data pin, each edge (rise, fall), the other data pin at 1, against the closing (falling)
#    clock edge at tc (setup_falling s, hold_falling h): the data edge at tc - s + EPS (inside the
#    window, at its setup end: a setup violation, X), tc + h - EPS (inside, at its hold end: a hold
#    violation, X), tc - s - EPS and tc + h + EPS (just outside: the function). A window narrower than
#    2 EPS has no inside point: an error.
#  - Where the Liberty has setup_rising (the opening edge): the data edge at to - s + EPS (X) and
#    to - s - EPS (the function).
#  - The clock high for min_pulse_width_high - EPS (X) and + EPS (the function); low for
#    min_pulse_width_low - EPS (X) and + EPS.
#  - The sequence of bench/latch.tcl with no violation: no unknown output, the function at every step.
# Prints one line a scenario; exit 1 when any fails or cannot be run, 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench latch.tcl]

namespace eval lc {
    variable eps 0.001
}
proc lc::g {x} { return [format %.6g $x] }

# A scenario: name, pin (the data pin under test, P; the other is O), events (a list of {time role
# value}: role C (the clock), P or O, initial values at time 0 included), before {time value},
# after {time value}.
proc lc::scenario {name pin events before after} {
    return [dict create name $name pin $pin events $events before $before after $after]
}

# The scenarios of one corner, for the Liberty cell group LC; U: the time unit of the timeline (ns).
proc lc::scenarios {lc u} {
    variable eps
    set slew [lindex [bench::refpoint $lc] 0]
    set p [bench::latch::pins $lc]
    set out {}
    foreach pin [dict get $p data] {
        set c [bench::latch::constraints $lc $pin $slew]
        foreach {e} {rise fall} {
            if {![dict exists $c setup_falling] || ![dict exists [dict get $c setup_falling] $e]} continue
            set s [dict get $c setup_falling $e]
            if {![dict exists [dict get $c hold_falling] $e]} { error "$pin: setup_falling $e has no hold_falling $e" }
            set h [dict get $c hold_falling $e]
            if {$s + $h < 2 * $eps} { error "$pin $e: the setup and hold window (tc - $s, tc + $h) ns is narrower than 2 EPS: no violation can be placed in it" }
            # Closing edge at tc; opening edge at to = u; data from its initial level.
            set to $u; set tc [expr {3 * $u}]
            set init [expr {$e eq "rise" ? 0 : 1}]
            set fin [expr {1 - $init}]
            # Before the data edge: Q is what the opening edge evaluated (A & B = init).
            foreach {what td} [list "inside the window at its setup end (tc - setup + EPS)" [expr {$tc - $s + $eps}] \
                                   "inside the window at its hold end (tc + hold - EPS)" [expr {$tc + $h - $eps}] \
                                   "just before the window (tc - setup - EPS)" [expr {$tc - $s - $eps}] \
                                   "just after the window (tc + hold + EPS)" [expr {$tc + $h + $eps}]] {
                set inside [string match "inside*" $what]
                # The function: a rising A & B is followed while the clock is 1 (before tc) and held
                # while it is 0; a falling one is never followed (Q stays 1).
                set clean [expr {$e eq "fall" ? 1 : ($td < $tc ? 1 : 0)}]
                set kind [expr {$inside ? ([string match "*setup end*" $what] ? "setup violation" : "hold violation") : "clean"}]
                lappend out [scenario "$pin $e $what of the closing edge (setup_falling [g $s] ns, hold_falling [g $h] ns): $kind" $pin \
                                 [list [list 0 C 0] [list 0 P $init] [list 0 O 1] [list $to C 1] [list $tc C 0] [list $td P $fin]] \
                                 [list [expr {$to + $u}] $init] [list [expr {$tc + $u}] [expr {$inside ? "x" : $clean}]]]
            }
        }
        if {[dict exists $c setup_rising]} {
            foreach {e s} [dict get $c setup_rising] {
                # The opening edge at to2; Q = 1 held from a first cycle; the data edge before to2.
                set init [expr {$e eq "rise" ? 0 : 1}]
                set fin [expr {1 - $init}]
                set to1 $u; set tc1 [expr {2 * $u}]; set to2 [expr {4 * $u}]
                foreach {what td inside} [list "inside the window at its setup end (to - setup + EPS)" [expr {$to2 - $s + $eps}] 1 \
                                              "just before the window (to - setup - EPS)" [expr {$to2 - $s - $eps}] 0] {
                    # Clean: the opening edge evaluates A & B = fin.
                    lappend out [scenario "$pin $e $what of the opening edge (setup_rising [g $s] ns): [expr {$inside ? "setup violation" : "clean"}]" $pin \
                                     [list [list 0 C 0] [list 0 P $init] [list 0 O 1] [list $to1 C 1] [list $tc1 C 0] [list $td P $fin] [list $to2 C 1]] \
                                     [list [expr {3 * $u}] $init] [list [expr {5 * $u}] [expr {$inside ? "x" : $fin}]]]
                }
            }
        }
    }
    lassign [bench::latch::pulse_widths $lc] hi lo
    set pin [lindex [dict get $p data] 0]
    # High pulse: a first cycle evaluates 0 (P = 0); P rises while the clock is 0; the opening edge
    # at 4u, the closing edge a width later: Q = 1 if the pulse is wide enough.
    foreach {w inside} [list [expr {$hi - $eps}] 1 [expr {$hi + $eps}] 0] {
        lappend out [scenario "clock high for [g $w] ns (min_pulse_width_high [g $hi] ns [expr {$inside ? "- EPS): pulse-width violation" : "+ EPS): clean"}]" $pin \
                         [list [list 0 C 0] [list 0 P 0] [list 0 O 1] [list $u C 1] [list [expr {2 * $u}] C 0] [list [expr {3 * $u}] P 1] \
                              [list [expr {4 * $u}] C 1] [list [expr {4 * $u + $w}] C 0]] \
                         [list [expr {3.5 * $u}] 0] [list [expr {6 * $u}] [expr {$inside ? "x" : 1}]]]
    }
    # Low pulse: the clock high from u to 2u with A & B = 0 (Q = 0), then low for the width; P rises
    # while the clock is 1 at 1.5u (Q = 1, followed), so that the next opening edge evaluates 1.
    foreach {w inside} [list [expr {$lo - $eps}] 1 [expr {$lo + $eps}] 0] {
        lappend out [scenario "clock low for [g $w] ns (min_pulse_width_low [g $lo] ns [expr {$inside ? "- EPS): pulse-width violation" : "+ EPS): clean"}]" $pin \
                         [list [list 0 C 0] [list 0 P 0] [list 0 O 1] [list $u C 1] [list [expr {1.5 * $u}] P 1] [list [expr {2 * $u}] C 0] \
                              [list [expr {2 * $u + $w}] C 1]] \
                         [list [expr {1.75 * $u}] 1] [list [expr {4 * $u}] [expr {$inside ? "x" : 1}]]]
    }
    return $out
}

# One iverilog run of all SCENARIOS on MODEL: a dict index -> {before after} (the output's values).
proc lc::run {dir model cell lc scenarios define} {
    file mkdir $dir
    set p [bench::latch::pins $lc]
    set data [dict get $p data]
    set tb "`timescale 1ns/1fs\nmodule swelk_latch_checks_tb;\n"
    set k 0
    foreach sc $scenarios {
        set pin [dict get $sc pin]
        set other [lindex [lsearch -all -inline -not -exact $data $pin] 0]
        set role [dict create C [dict get $p clk] P $pin O $other]
        append tb "    reg c$k, p$k, o$k;\n    wire q$k;\n"
        set conns [list ".[dict get $p clk](c$k)" ".$pin\(p$k)" ".$other\(o$k)" ".[dict get $p out](q$k)"]
        append tb "    $cell u$k ([join $conns {, }]);\n"
        # Events and samples in time order.
        set ev {}
        foreach e [dict get $sc events] {
            lassign $e t r v
            lappend ev [list $t "[string tolower [string map {C c P p O o} $r]]$k = 1'b$v;"]
        }
        lassign [dict get $sc before] tb0 -
        lassign [dict get $sc after] ta -
        lappend ev [list $tb0 "\$display(\"BEFORE $k %b\", q$k);"] [list $ta "\$display(\"AFTER $k %b\", q$k);"]
        set ev [lsort -real -index 0 $ev]
        append tb "    initial begin\n"
        set now 0.0
        foreach e $ev {
            lassign $e t what
            if {$t > $now} { append tb "        #[format %.6f [expr {$t - $now}]];\n"; set now $t }
            append tb "        $what\n"
        }
        append tb "    end\n"
        incr k
    }
    append tb "endmodule\n"
    bench::writefile [file join $dir tb.v] $tb
    set vvp [file join $dir tb.vvp]
    file delete $vvp
    if {[catch {exec iverilog -gspecify -D$define -o $vvp [file join $dir tb.v] [file normalize $model] 2>@1} msg]} {
        error "iverilog could not compile $model: $msg"
    }
    if {[catch {exec vvp -n $vvp 2>@1} log]} { error "vvp failed on $model: $log" }
    bench::writefile [file join $dir vvp.log] $log
    set r [dict create]
    foreach l [split $log "\n"] {
        if {[regexp {^(BEFORE|AFTER) (\d+) ([01xz])$} $l -> w i v]} { dict set r $i $w $v }
    }
    return $r
}

proc main {argv} {
    set o [bench::opts $argv [dict create cell "" model "" libdir "" run ""]]
    set cell [dict get $o cell]
    if {$cell eq ""} { error "usage: latch_checks.tcl -cell CELL ?-model FILE? ?-libdir DIR? ?-run DIR?" }
    if {[swelk::table::cell $cell kind] ne "latch"} { error "$cell is not a latch of cells/cells.tsv" }
    set model [dict get $o model]
    if {$model eq ""} { set model [file join [bench::root] cells $cell $cell.v] }
    if {![file isfile $model]} { error "no model $model" }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] verilog latch_checks $cell] }
    set fails 0
    foreach corner [swelk::table::corners] {
        set lpath [bench::liberty_path $corner]
        if {[dict get $o libdir] ne ""} { set lpath [file join [dict get $o libdir] [file tail $lpath]] }
        set lc [bench::lib::cell [bench::lib::read $lpath] $cell]
        lassign [bench::refpoint $lc] slew load
        # The time unit: longer than every limit and delay of the corner, so that the edges of a
        # scenario are far apart but for the one under test.
        set big 0.0
        foreach pin [dict get [bench::latch::pins $lc] data] {
            dict for {tt v} [bench::latch::constraints $lc $pin $slew] { foreach {e x} $v { set big [expr {max($big, abs($x))}] } }
        }
        foreach x [bench::latch::pulse_widths $lc] { set big [expr {max($big, $x)}] }
        foreach from [bench::latch::delay_arcs $lc] {
            foreach tb {cell_rise cell_fall} {
                # A data arc has no cell_fall (the precharged latch does not follow a falling input).
                if {![llength [bench::lib::groups [bench::lib::timing $lc [dict get [bench::latch::pins $lc] out] $from] $tb]]} continue
                set big [expr {max($big, [bench::latch::delay $lc $from $tb $slew $load])}]
            }
        }
        set u [expr {2.0 + 4.0 * $big}]
        set scs [lc::scenarios $lc $u]
        set r [lc::run [file join $run $corner] $model $cell $lc $scs SWELK_[string toupper $corner]]
        set k 0
        foreach sc $scs {
            lassign [dict get $sc before] - wb
            lassign [dict get $sc after] - wa
            set gb [expr {[dict exists $r $k BEFORE] ? [dict get $r $k BEFORE] : "none"}]
            set ga [expr {[dict exists $r $k AFTER] ? [dict get $r $k AFTER] : "none"}]
            set ok [expr {$gb eq $wb && $ga eq $wa}]
            if {!$ok} { incr fails }
            puts "[expr {$ok ? "PASS" : "FAIL"}] $corner [dict get $sc name]: Q $gb before, $ga after ($wb and $wa expected)"
            incr k
        }
        # A clean run of the sequence: no unknown output, the function at every step.
        set vr [bench::latch::vrun [file join $run $corner sequence] $model $cell $lc $slew $load [list SWELK_[string toupper $corner]]]
        set want [lmap st [bench::latch::steps] {lindex $st 2}]
        set got [dict get $vr level]
        set xs [llength [lsearch -all -regexp [lmap c [dict get $vr changes] {lindex $c 1}] {[xz]}]]
        set ok [expr {$got eq $want && $xs == 0}]
        if {!$ok} { incr fails }
        puts "[expr {$ok ? "PASS" : "FAIL"}] $corner the sequence of bench/latch.tcl, clean (no limit broken): Q [join $got {}] at the steps' ends ([join $want {}] expected), $xs unknown output value(s)"
    }
    if {$fails} { puts "latch_checks: $fails check(s) failed"; exit 1 }
    puts "latch_checks: all checks passed"
}

if {[catch {main $argv} err]} {
    puts "latch_checks: ERROR: $err"
    exit 1
}
