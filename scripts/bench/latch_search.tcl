# The independent bench's own setup, hold and minimum pulse width searches of a latch (Swelk
# specification, §6.6: an independent re-simulation; limit of §10: "Liberty arc vs independent
# re-simulation: within 5 % or 2 ps, whichever is larger", bench::within_ns).
#
#   tclsh scripts/bench/latch_search.tcl -cell CELL ?-corners {typ slow}? ?-checks {setup_hold pulse}?
#       ?-pins {A B}? ?-points {{PIN DSLEW CSLEW} ...}? ?-netlist FILE? ?-libdir DIR? ?-run DIR?
#       ?-reuse {DIR ...}?
#
# Reads the Liberty file of each corner (liberty/<file of the corner table>, or DIR/<same name>),
# finds the cell's latch pins (bench::latch::pins) and simulates the extracted netlist (default
# $BUILD/pex/CELL/CELL_pex.spice) with bench/latch_search.sp; how each entry is searched is in the
# header of bench/latch_search.tcl. Nothing of the characterizer's is used.
#  setup_hold: at each point (the data pin's slew, the clock's), the close runs give setup_falling
#    and hold_falling rise_constraint, the open runs setup_rising and hold_rising fall_constraint.
#    The Liberty's tables are looked up at the point (bilinear, bench::lib::lookup). Default points,
#    from the library's one constraint template (variable_1 constrained_pin_transition): its first
#    index_1 and index_2 values on every pin of -pins (default: the latch's data pins), and its last
#    index_1 with its middle index_2 value on the first of them; -points replaces them.
#  pulse: min_pulse_width_high, the greatest of the high_rise and high_fall searches, and
#    min_pulse_width_low, the greatest of the low searches over its cases (low_A, low_B, low_AB:
#    which data pins fell with the clock high, bench::search::low_cases), each at every slew of Q's
#    delay index up to the reference slew (bench/reference.tsv); the line gives every search's width
#    and names the case, slew and history that gave the greatest.
#  Clock histories: every search is made after each history of its kind (the header of
#    bench/latch_search.tcl): short, and settled (a history run of 100 us, the constraints and the
#    high pulses) or long (1 us, the low pulses); the constraints also after narrow (the clock's
#    phase before the timed edge the Liberty's own min_pulse_width_low, open runs, or
#    min_pulse_width_high, close runs, read from the file being judged; at least the clock's ramp,
#    the line saying so where it was raised) and the open runs after midway (the low phase between
#    narrow's and the short history's least). A value is the greatest of its histories'
#    (bench::search::over_histories), and its line shows each history's value and each narrow or
#    midway history's phase. A history run that has not settled, a history result missing or
#    garbled, a state not carried into the timed run, a clock phase that is not the one asked for,
#    or a Liberty without the clock pin's pulse widths (or with one that is not a positive number)
#    when the constraints are checked is an ERROR.
#  -reuse: run folders of earlier runs of this bench; a deck whose text equals the deck of the same
#    place in one of them, beside its ngspice log, is not run again (bench::search::reuse_log): a
#    damaged copy of the Liberty that changes no deck is judged against the same simulations.
# Prints one line a check (an entry that the Liberty lacks, or that cannot be read, is a FAIL line
# of its own); exit 1 when any check fails or cannot be made (an error prints "latch_search: ERROR
# ..."), 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench latch_search.tcl]

set fails 0
proc report {ok what msg} {
    global fails
    if {!$ok} { incr fails }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $what: $msg"
    flush stdout
}

# The clock phase of a clock-phase history H (bench::search::phase_histories) for its search's
# report, "" for another history; CSLEW the point's clock slew.
proc phase_note {h cslew} {
    if {![dict exists $h phase]} { return "" }
    set ph [expr {[dict get $h attr] eq "min_pulse_width_low" ? "low" : "high"}]
    set w [format %.6f [dict get $h phase]]
    if {[dict get $h label] eq "midway"} {
        return " ($ph phase $w ns: the middle of the narrow history's and the short history's least, [format %.6f [dict get $h short]] ns)"
    }
    if {[dict get $h raised]} {
        return " ($ph phase $w ns: the least that whole ramps of the clock slew $cslew ns make; the Liberty's [dict get $h attr] [bench::g [dict get $h liberty]] ns is narrower)"
    }
    return " ($ph phase $w ns: the Liberty's [dict get $h attr])"
}

# The library's constraint index: {index_1 index_2} of its one lu_table_template whose variable_1
# is constrained_pin_transition.
proc constraint_index {top} {
    set l {}
    foreach t [bench::lib::groups $top lu_table_template] {
        if {[bench::lib::has_attr $t variable_1] && [bench::lib::attr $t variable_1] eq "constrained_pin_transition"} { lappend l $t }
    }
    if {[llength $l] != 1} { error "Liberty: [llength $l] constraint templates (variable_1 constrained_pin_transition), one expected" }
    set t [lindex $l 0]
    return [list [bench::lib::numbers [bench::lib::attr $t index_1]] [bench::lib::numbers [bench::lib::attr $t index_2]]]
}

proc main {argv} {
    global fails
    set o [bench::opts $argv [dict create cell "" corners [swelk::table::corners] checks {setup_hold pulse} \
                                  pins "" points "" netlist "" libdir "" run "" reuse ""]]
    set cell [dict get $o cell]
    if {$cell eq ""} { error "usage: latch_search.tcl -cell CELL ?-corners LIST? ?-checks {setup_hold pulse}? ?-pins LIST? ?-points {{PIN DSLEW CSLEW} ...}? ?-netlist FILE? ?-libdir DIR? ?-run DIR? ?-reuse {DIR ...}?" }
    foreach c [dict get $o checks] { if {$c ni {setup_hold pulse}} { error "unknown check '$c' (setup_hold, pulse)" } }
    if {![llength [dict get $o checks]]} { error "no check asked for" }
    set netlist [dict get $o netlist]
    if {$netlist eq ""} { set netlist [file join [bench::build] pex $cell ${cell}_pex.spice] }
    if {![file isfile $netlist]} { error "no netlist $netlist" }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] bench latch_search $cell] }
    set bench::search::rundir $run
    set bench::search::reuse {}
    foreach r [dict get $o reuse] {
        if {![file isdirectory $r]} { error "-reuse: no folder $r" }
        lappend bench::search::reuse [file normalize $r]
    }
    bench::search::reset
    foreach corner [dict get $o corners] {
        set t0 [clock milliseconds]; set r0 $bench::search::runs; set u0 $bench::search::reused; set h0 $bench::search::hruns
        set vdd [swelk::table::corner $corner vdd]
        set name [swelk::table::corner $corner liberty]
        set lpath [expr {[dict get $o libdir] eq "" ? [bench::liberty_path $corner] : [file join [dict get $o libdir] $name]}]
        set top [bench::lib::read $lpath]
        set lc [bench::lib::cell $top $cell]
        set lp [bench::latch::pins $lc]
        set clk [dict get $lp clk]
        set pins [expr {[dict get $o pins] eq "" ? [dict get $lp data] : [dict get $o pins]}]
        foreach pin $pins { if {$pin ni [dict get $lp data]} { error "-pins: $pin is not a data pin of $cell ([dict get $lp data])" } }
        set dir [file join $run $corner]
        if {"setup_hold" in [dict get $o checks]} {
            if {[dict get $o points] ne ""} {
                set points [dict get $o points]
            } else {
                lassign [constraint_index $top] i1 i2
                set points {}
                foreach pin $pins { lappend points [list $pin [lindex $i1 0] [lindex $i2 0]] }
                lappend points [list [lindex $pins 0] [lindex $i1 end] [lindex $i2 [expr {[llength $i2] / 2}]]]
            }
            foreach pt $points {
                if {[llength $pt] != 3} { error "-points: '$pt' is not {PIN DSLEW CSLEW}" }
                lassign $pt pin dslew cslew
                if {$pin ni [dict get $lp data]} { error "-points: $pin is not a data pin of $cell" }
                foreach s [list $dslew $cslew] { if {![string is double -strict $s] || $s <= 0} { error "-points: slew '$s' is not a positive number" } }
                foreach {kind types} {close {setup_falling rise_constraint hold_falling rise_constraint} open {setup_rising fall_constraint hold_rising fall_constraint}} {
                    set rs {}; set notes {}
                    foreach h [concat [bench::search::histories $dir $corner $cell $netlist $lc $kind $pin] [bench::search::phase_histories $lc $kind $cslew]] {
                        lappend rs [bench::search::constraint $dir $corner $cell $netlist $lc $kind $pin $dslew $cslew $h]
                        lappend notes [phase_note $h $cslew]
                    }
                    foreach {type table} $types key {setup hold} {
                        lassign [bench::search::over_histories [lmap r $rs { list [dict get $r history] [dict get $r $key] }]] bv
                        set what "$corner $pin $type $table at ($dslew, $cslew)"
                        set of "the greatest of: [join [lmap r $rs { format {%s %.6f ns} [dict get $r history] [dict get $r $key] }] {, }]"
                        set how "($kind runs: [join [lmap r $rs n $notes { format {%s%s %d runs, bracket %s ns} [dict get $r history] $n [dict get $r runs] [join [lmap x [dict get $r ${key}_bracket] {format %.6f $x}] { to }] }] {; }])"
                        if {[catch {bench::lib::constraint $lc $pin $clk $type $table $dslew $cslew} lv]} {
                            report 0 $what "liberty: $lv; bench [format %.6f $bv] ns ($of) $how"
                            continue
                        }
                        report [bench::within_ns $bv $lv] $what \
                            "liberty [bench::g $lv] ns, bench [format %.6f $bv] ns ($of), limit +-[format %.6f [bench::tol_ns $lv]] ns $how"
                    }
                }
            }
        }
        if {"pulse" in [dict get $o checks]} {
            set found {}
            set cases [concat {high_rise high_fall} [lmap c [bench::search::low_cases $lc] {lindex $c 0}]]
            foreach slew [bench::search::pulse_slews $lc] {
                foreach case $cases {
                    lassign [bench::search::pulse_case $lc $case] state hpins
                    set rs {}
                    foreach h [bench::search::histories $dir $corner $cell $netlist $lc $state $hpins] {
                        lappend rs [bench::search::pulse $dir $corner $cell $netlist $lc $case $slew $h]
                    }
                    lassign [bench::search::over_histories [lmap r $rs { list [dict get $r history] [dict get $r width] }]] w hbest
                    set hs [join [lmap r $rs { format {%s %.6f ns %d runs} [dict get $r history] [dict get $r width] [dict get $r runs] }] {, }]
                    dict lappend found [expr {$state eq "low" ? "low" : "high"}] [list $w "$case at $slew ns [format %.6f $w] ns (the greater of: $hs)" "$case at $slew ns, $hbest history"]
                }
            }
            set pg [bench::lib::pin $lc $clk]
            foreach attr {min_pulse_width_high min_pulse_width_low} sense {high low} {
                lassign [bench::search::greatest [lmap x [dict get $found $sense] {list [lindex $x 0] [lindex $x 2]}]] bv from
                set of "greatest of: [join [lmap x [dict get $found $sense] {lindex $x 1}] {; }]"
                set what "$corner $clk $attr"
                if {![bench::lib::has_attr $pg $attr]} { report 0 $what "liberty: no $attr; bench [format %.6f $bv] ns ($of)"; continue }
                set lv [bench::lib::attr $pg $attr]
                if {![string is double -strict $lv]} { report 0 $what "liberty: '$lv' is not a number; bench [format %.6f $bv] ns ($of)"; continue }
                report [bench::within_ns $bv $lv] $what "liberty [bench::g $lv] ns, bench [format %.6f $bv] ns ($of), limit +-[format %.6f [bench::tol_ns $lv]] ns; the greatest: $from"
            }
        }
        puts "NOTE $corner: [expr {$bench::search::runs - $r0}] ngspice runs, [expr {$bench::search::reused - $u0}] reused, of them [expr {$bench::search::hruns - $h0}] history runs, [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    }
    puts "NOTE step: a [set bench::search::steps_a_ramp]th of the fastest ramp, at most [expr {1000 * $bench::search::step_max}] ps; resolution [expr {1000 * $bench::search::resolution}] ps; histories: short (the timed edges [bench::g $bench::search::wait] ns after the set-up edges), settled (held [bench::g [expr {$bench::search::settle_hold / 1000.0}]] us, every node within [bench::g [expr {1000 * $bench::search::settle_tol}]] mV over its last half), long (the low pulses, held [bench::g [expr {$bench::search::low_hold / 1000.0}]] us), a history run's step a [set bench::search::hist_steps]th of its hold, narrow (the constraint runs: the clock's phase before the timed edge the Liberty's min_pulse_width_low (open) or _high (close), at least the clock's ramp) and midway (open runs: the middle of narrow's phase and the short history's least low time); netlist $netlist; commit [bench::commit]"
    if {$fails} { puts "latch_search: $fails check(s) failed"; exit 1 }
    puts "latch_search: all checks passed"
}

if {[catch {main $argv} err]} {
    puts "latch_search: ERROR: $err"
    exit 1
}
