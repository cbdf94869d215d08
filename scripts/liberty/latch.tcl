# The characterizer's benches of the latches (cells of kind latch in cells/cells.tsv): sourced by
# scripts/liberty/characterize.tcl, whose conventions they keep (its header): linear input ramps
# whose 20-80 % time is the slew (0-100 % in slew / 0.6), delays 50 % to 50 %, transitions 20-80 %,
# a grounded capacitor as the load, the largest time step a twentieth of the smallest ramp of the
# run or swelk::spice's tmax where that is less, every run at the corner's models, supply and
# temperature, an output that has not settled to within 0.5 % of VDD of its rail where it must is
# an error, and the charges of each output edge's window taken less the static current. Two
# differences, both for the latch's floating node x: its runs integrate with Gear's method (with
# the trapezoidal rule the supply currents rang from one time step to the next, +/- 385 nA at typ
# with x floating near 0 V, so a static current read at one time point was wrong by that much);
# and the windows are 2 ns + 2 ramps + 20 ns/pF of load (the logic cells': 60 ns/pF), the settle
# checks holding each one.
#
# The latch is clock-high-evaluate (swtspcn_1: while CLK = 1, Q = A & B; while CLK = 0, Q holds),
# and its logic unit is precharged: while CLK = 1 its node x can only fall. So Q rises from a data
# pin while the clock is high, but a falling data pin is not followed until the next precharge (Q
# stays 1); a rising A & B must come before the closing (falling) clock edge less its setup time, a
# falling one near the opening (rising) edge, inside its setup and hold window there. The benches
# measure what the circuit does:
# - Clock arc (rising_edge, non_unate), one run a (slew, load) point: the clock rises with the data
#   high (Q set to 1) and falls (edges of the smallest index slew); the data pins all fall 0.5 ns
#   later; the clock rises (a ramp of the slew): Q falls (cell_fall, fall_transition, fall_power);
#   the clock falls, the data rise 1 ns after its ramp, the clock rises 1 ns after theirs: Q rises
#   (cell_rise, ...). Data edges are ramps of the smallest index slew. Each output edge's window
#   runs from the start of its clock ramp to the start of the next clock ramp. The clock pin's
#   capacitance: from the charge up to the clock's 50 % crossing, the mean of its two measured
#   rises (rise) and of the two falls that follow them (fall), then the mean over the table's
#   points. (With A low and B high the fall is some 0.5 % slower at typ, but a static current
#   flows through MN3 in that state, which the window would carry; all data low carries none.)
# - Data arcs (combinational, positive_unate, while transparent), one run a pin and point: the
#   clock rises (a ramp of the smallest index slew) with the pin low and the other data pins high
#   (Q set to 0); the pin rises (a ramp of the slew): Q rises (cell_rise, rise_transition,
#   rise_power); the pin falls with the clock still high, and Q must stay within 0.5 % of VDD of
#   VDD to 1 ns after that ramp, or the run is an error: the arc has no fall tables because the
#   circuit has no such edge. The pin's capacitance: its rise and its fall in this run, then the
#   means over the table's points.
# - Clock power of edges that change no output (the clock pin's internal_power, by its slew alone,
#   the smallest index load on Q): four windows, each from the start of a clock ramp to the start
#   of the next edge: a rise and the fall after it with the data low (Q stays 0, node x stays
#   high), and a rise and the fall after it with the data high (Q stays 1; x falls on the rise and
#   is precharged on the fall). Q must stay within 10 % of VDD of its rail in each window. The
#   internal energy of each window is swelk::liberty::internal_energy with no load (no output
#   edge); rise_power is the mean of the two rises, fall_power of the two falls.
# - Leakage (latch::leakage): every state of the clock, the data pins and Q, each at its DC operating
#   point (every node is driven in each; the keeper's level set by .nodeset on its node).
# - Setup and hold (constraint tables, the data pin's slew by the clock's, constraint_slews of
#   swelk::liberty; the smallest index load on Q; the other data pins high), each the result of
#   swelk::liberty::boundary (bisection to search_resolution, 1 ps) on the time from the data's
#   50 % crossing to the clock's. Two kinds of run, each for one clock edge:
#   close: the clock rises with the pin low (Q set to 0), the pin rises around the clock's fall.
#   open: the clock rises with the pin high (Q set to 1) and falls (edges of the smallest index
#     slew, 0.5 ns apart), the pin falls around the clock's next rise.
#   Setup (setup_falling rise_constraint from close runs, setup_rising fall_constraint from open
#   runs): the least time before the clock's crossing at which the pin is captured: Q within 10 %
#   of VDD of its new rail at the end (1 ns after the later edge's ramp) and its arrival there no
#   more than 10 % later than with the pin's edge 0.5 ns before the clock's ramp (the search's
#   first, passing end; from the pin's 50 % crossing in close runs, the clock's in open runs).
#   Hold (hold_falling rise_constraint, hold_rising fall_constraint, from the same runs): the least
#   time after the clock's crossing at which the pin changes nothing: Q stays within 10 % of VDD of
#   its old rail from the start of the earlier edge to the end. The hold's bracket starts at the
#   setup's result (a run that captured the pin) and the nearest later run of the setup search
#   that left Q quiet (or 0.1 ns later).
#   No setup_falling or hold_falling fall_constraint is written: a falling data pin while the clock
#   is high is not followed, and after the clock falls it changes nothing, so the closing edge
#   constrains rising data alone; falling data is constrained at the opening edge, where it must
#   settle before the setup_rising time or stay until the hold_rising time.
#   Clock history (latch::histories): each kind of run is made after three histories, and each
#   entry is the greatest of the three results. short: the set-up edges above, 0.5 ns before the timed
#   ones. settled: the state before the timed edges (open: the clock low, the data high, Q = 1;
#   close: the clock high, the pin low, Q = 0) held since before the run, i.e. the run starts at
#   that state's DC operating point (the keeper's node set to Q's level by .nodeset; Q must be at
#   its rail there, or the run is an error), and the timed edges come 0.5 ns after the start. Why:
#   while the clock is low, node m is charged by MN3 towards VDD - Vtn and goes on charging long
#   after 0.5 ns (at slow 0.63 V 0.5 ns after the set-up pulse, 0.79 V after 20 ns, 0.92 V from
#   20 us on, the DC point's level; a scratch transient on the extracted netlist, not kept), and
#   the higher m, the more slowly x falls at the opening edge: the hold_rising grows with the low
#   time (slow, pin A, the tables' first point: 0.0824 ns after 0.5 ns, 0.0884 after 20 ns,
#   0.0936 settled) while setup_rising shrinks (-0.0527 ns short, -0.0648 settled; scratch
#   bisections to 0.5 ps, not kept). narrow: the clock's phase before the timed edge as short as
#   the cell's own minimum pulse width (latch::widths, the pulses section's): open runs, the low
#   phase before the timed rise is min_pulse_width_low (50 % to 50 %), its fall a ramp of the
#   clock slew (the clock's edges have its slew, as in the pulse searches), after a set-up pulse of
#   at least 2 ns high (Q set to 1; the pin's edge no earlier than 2 ns after its rise); close
#   runs, the high phase before the timed fall is min_pulse_width_high, its rise a ramp of the
#   clock slew, after a set-up pulse of 2 ns that sets Q to 0 and at least 0.5 ns low (the pin's
#   edge no earlier than 0.5 ns after its fall); never less than the clock slew's ramp (whole
#   ramps: the first ends as the timed one starts). Where Q does not come out right even with the
#   pin's edge early (the search's passing end), the phase is widened by tenths until it does and
#   the log says so: the pulse widths were searched at the pulse slews alone, and at a slower
#   clock edge a phase of that width need not work. (A first version made the phase's first ramp
#   of the smallest index slew, the fastest fall with the same 50 % crossing: at clock slew 0.3294
#   ns a low phase of 0.29 ns then left Q at 1 with B low at slow, and the entries there came out
#   up to 0.87 ns above the independent bench's, which makes the clock's edges of its slew; a clock
#   whose edges differ that much is not one the tables describe.) Q must be within 0.5 % of VDD of
#   its set level
#   where the narrow phase starts, or the run is an error (after 0.5 ns high at slow it was not:
#   0.09 V, still rising).
#   Why: a low phase that is too short leaves x's precharge incomplete while A and B join it to m
#   and f, and a pin falling just after the opening edge then reaches Q late (the shared case
#   c-setup-lowtime: at slow, A, the tables' first point, setup_rising +0.1065 ns after 0.2086 ns of
#   clock low against -0.0523 after 0.5 ns, from the issue's own bisections). So no history alone
#   is the worst for every entry.
# - Minimum pulse widths (the clock pin's min_pulse_width_high and _low): the clock pulse's width
#   50 % to 50 %, with ramps of the slew (a pulse narrower than its ramp rises at the ramp's rate,
#   holds where the fall would meet it and falls at the same rate; at half the ramp or less it
#   never crosses 50 % and counts as failing). High: Q must come out right after one pulse, rising
#   (the data high, Q set to 0 before) and falling (the first data pin low, Q set to 1 before).
#   Low (latch::low_cases): each data pin alone, and all of them, fall while the clock is high (Q
#   stays 1, node x stays low), and the clock's low pulse must precharge x so that Q falls on the
#   next rise; with A high and B low x is joined to m through A and the pulse must charge both
#   (the shared case c-lowpulse-b). Pass: Q within 10 % of VDD of its rail 2 ns after the pulse.
#   Each is searched by swelk::liberty::boundary at each of swelk::liberty's pulse_slews and, for the
#   high pulses, after the clock histories short and settled (as above; settled: the clock low with
#   the data at their new levels and Q at its old one, the run starting at that DC point); the
#   attribute is swelk::liberty::greatest of the results. The low pulse has no settled history: before it the
#   clock is high and node x floats low, leaking upwards (the dynamic hold of §5 bounds how long),
#   and the higher x has leaked, the less the low pulse has to precharge; it is searched after the
#   short history alone.

namespace eval latch {
    # The latches: the clock pin, the data pins, the output, the latch group's data_in (the
    # function of the data pins that the latch evaluates while the clock is high), and the inner
    # node of its keeper (the leakage's DC points set its level). A latch of cells/cells.tsv that is not here is an
    # error, never a cell left out.
    variable cells {
        swtspcn_1 {clock CLK data {A B} output Q data_in "(A&B)" keeper qi}
    }
    # Pass criteria of the searches: the output's distance from its rail (fraction of VDD), and the
    # delay pushout limit (fraction of the reference delay).
    variable margin 0.1
    variable pushout 0.1
    # Settled: within this fraction of VDD of the rail.
    variable settle 0.005
    # The results of the constraint runs (the hold searches reuse the setup searches' runs).
    variable memo
    array set memo {}
    variable runs 0
    # The clock histories before the timed edges of the constraint runs: short (the set-up edges
    # end 0.5 ns before them), settled (the state held since before the run: its DC operating
    # point) and narrow (the clock's phase before the timed edge as short as the cell's own minimum
    # pulse width allows). Each entry is the greatest over them. The high pulses are searched
    # after pulse_histories (narrow needs the widths they give).
    variable histories {short settled narrow}
    variable pulse_histories {short settled}
    # The minimum pulse widths {high low} of the pulses section, by cell (latch::widths), and the
    # folder of a section's figures (characterize.tcl -section sets it: a constraint section reads
    # the pulses section's figures there).
    variable widths_memo
    array set widths_memo {}
    variable partsdir ""
    # The narrow phases widened where Q did not come out right with the pin early (latch::narrow_phase).
    variable narrow_widen [dict create]
    # The section being run (latch::section), the run folder's last part; "point" for -point runs.
    variable section point
    variable maxcap_memo
    array set maxcap_memo {}
}

proc latch::spec {cell key} { variable cells; return [dict get $cells $cell $key] }
proc latch::net {pin} { return [string tolower $pin] }
# The ramp (0-100 %) of the smallest index slew: the edges that are not measured.
proc latch::fast {} { return [expr {[lindex $swelk::liberty::slews 0] / 0.6}] }
proc latch::step {args} {
    set s $swelk::spice::tmax
    foreach T $args { set s [expr {min($s, $T / 20.0)}] }
    return $s
}

# PWL points {t v ...} of a level V0 and its edges {start level ramp ...} (times in ns).
proc latch::edges {v0 events} {
    set pts [list 0 $v0]
    set cur $v0
    foreach {t v r} $events {
        # An edge that starts where the previous one ends, computed another way, may come out a
        # rounding error earlier: it starts there.
        if {$t < [lindex $pts end-1] && $t > [lindex $pts end-1] - 1e-9} { set t [lindex $pts end-1] }
        if {$t < [lindex $pts end-1]} { error "latch: edge at $t ns before the previous one ends" }
        if {$t > [lindex $pts end-1]} { lappend pts $t $cur }
        lappend pts [expr {$t + $r}] $v
        set cur $v
    }
    return $pts
}

# The PWL source text of points {t v ...} with the one more corner at TCORNER that
# swelk::spice::tran asks for.
proc latch::pwl {pts tcorner} {
    set out {}
    set last -1
    foreach {t v} $pts {
        if {$t <= $last} { error "latch: PWL times do not rise ($t after $last ns)" }
        append out " [::num $t]n [::num $v]"
        set last $t
    }
    if {$tcorner <= $last} { error "latch: PWL ends at $last ns, after the stop corner $tcorner ns" }
    return "PWL($out ${tcorner}n [::num [lindex $pts end]])"
}

# One run: SOURCES {pin points ...} (a pin not given is held at VDD), the load on the output, the
# measurement lines, the last measured time and the largest step. Returns the measurements.
proc latch::run {cell tag title sources load meas tlast step names {optional {}}} {
    variable runs
    set tl [::num $tlast]
    set tc [swelk::spice::tran_corner $tl $step]
    set body [list ".include [::netlist $cell]" "VDD vdd 0 $::V" "VSS vss 0 0"]
    foreach pin [concat [spec $cell clock] [spec $cell data]] {
        set pts [expr {[dict exists $sources $pin] ? [dict get $sources $pin] : [list 0 $::V]}]
        lappend body "V$pin [net $pin] 0 [pwl $pts $tc]"
    }
    lappend body [::instance $cell]
    lappend body "CL [net [spec $cell output]] 0 [::num $load]p"
    lappend body ".option method=gear" {*}[swelk::spice::tran $tl $step]
    lappend body {*}$meas
    incr runs
    return [swelk::spice::run [dir $cell] $tag \
        [swelk::spice::deck $::corner "$cell $title" [join $body "\n"]] $names 0 $optional]
}

# Charges of a window less the static current (the settled current of the state before the split
# time, of the state after it); r holds q<src><m>, i<src><m>a (start) and i<src><m>b (end).
proc latch::net_charges {r m from to split} {
    set out {}
    foreach src {vdd vss} {
        set q [dict get $r q$src$m]
        set q [expr {$q - ([dict get $r i${src}${m}a] * ($split - $from) + [dict get $r i${src}${m}b] * ($to - $split)) * 1e-9}]
        lappend out $q
    }
    return $out
}

# Measurement lines of a window M: charges of VDD and VSS, static currents at its ends.
proc latch::window_meas {m from to} {
    set L {}
    foreach src {VDD VSS} {
        set s [string tolower $src]
        lappend L ".measure tran q$s$m INTEG i($src) FROM=[::num $from]n TO=[::num $to]n"
        lappend L ".measure tran i$s${m}a FIND i($src) AT=[::num $from]n"
        lappend L ".measure tran i$s${m}b FIND i($src) AT=[::num $to]n"
    }
    return $L
}
proc latch::window_names {m} { return [list qvdd$m qvss$m ivdd${m}a ivdd${m}b ivss${m}a ivss${m}b] }

proc latch::expect_level {r name level what tag} {
    variable settle
    if {abs([dict get $r $name] - $level) > $settle * $::V} {
        error "$tag: $what: Q is [dict get $r $name] V, not within [expr {$settle * 100}] % of VDD of $level V"
    }
}

# ---------------------------------------------------------------------------------------------
# The clock arc at one (slew, load) point.
proc latch::clock_point {cell slew load tag} {
    set V $::V
    set c [net [spec $cell clock]]
    set y [net [spec $cell output]]
    set T [expr {$slew / 0.6}]
    set Td [fast]
    set step [step $T]
    set W [expr {2.0 + 2.0 * $T + 20.0 * $load}]
    set t0 0.1
    set tf0 [expr {$t0 + $Td + 2.0 + 20.0 * $load}]
    set td1 [expr {$tf0 + $Td + 0.5}]
    set tr1 [expr {$td1 + $Td + 1.0}]
    set tf1 [expr {$tr1 + $T + $W}]
    set td2 [expr {$tf1 + $T + 1.0}]
    set tr2 [expr {$td2 + $Td + 1.0}]
    set tf2 [expr {$tr2 + $T + $W}]
    set tend [expr {$tf2 + $T + 1.0}]
    set h [expr {$V / 2.0}]; set lo [expr {0.2 * $V}]; set hi [expr {0.8 * $V}]
    set src [dict create [spec $cell clock] [edges 0 [list $t0 $V $Td $tf0 0 $Td $tr1 $V $T $tf1 0 $T $tr2 $V $T $tf2 0 $T]]]
    foreach p [spec $cell data] { dict set src $p [edges $V [list $td1 0 $Td $td2 $V $Td]] }
    set M {}
    lappend M ".measure tran d1 TRIG v($c) VAL=$h RISE=1 TD=[::num $tr1]n TARG v($y) VAL=$h FALL=1 TD=[::num $tr1]n"
    lappend M ".measure tran s1 TRIG v($y) VAL=$hi FALL=1 TD=[::num $tr1]n TARG v($y) VAL=$lo FALL=1 TD=[::num $tr1]n"
    lappend M ".measure tran d2 TRIG v($c) VAL=$h RISE=1 TD=[::num $tr2]n TARG v($y) VAL=$h RISE=1 TD=[::num $tr2]n"
    lappend M ".measure tran s2 TRIG v($y) VAL=$lo RISE=1 TD=[::num $tr2]n TARG v($y) VAL=$hi RISE=1 TD=[::num $tr2]n"
    lappend M ".measure tran x1 WHEN v($y)=$h FALL=1 TD=[::num $tr1]n" ".measure tran x2 WHEN v($y)=$h RISE=1 TD=[::num $tr2]n"
    lappend M {*}[window_meas 1 $tr1 $tf1] {*}[window_meas 2 $tr2 $tf2]
    foreach {k at} [list v0 $tr1 v1 $tf1 v1b $tr2 v2 $tf2 v3 $tend] { lappend M ".measure tran $k FIND v($y) AT=[::num $at]n" }
    foreach {k from} [list qcr1 $tr1 qcr2 $tr2 qcf1 $tf1 qcf2 $tf2] {
        lappend M ".measure tran $k INTEG i(V[spec $cell clock]) FROM=[::num $from]n TO=[::num [expr {$from + $T / 2.0}]]n"
    }
    set names [concat {d1 s1 d2 s2 x1 x2 v0 v1 v1b v2 v3 qcr1 qcr2 qcf1 qcf2} [window_names 1] [window_names 2]]
    set r [run $cell $tag "clock arc, slew $slew ns, load $load pF" $src $load $M $tend $step $names]
    expect_level $r v0 $V "before the clock's rise with the data low" $tag
    expect_level $r v1 0 "at the end of the falling edge's window" $tag
    expect_level $r v1b 0 "after the data rose with the clock low" $tag
    expect_level $r v2 $V "at the end of the rising edge's window" $tag
    expect_level $r v3 $V "after the clock's fall" $tag
    set res [dict create]
    foreach {m edge from to} [list 1 fall $tr1 $tf1 2 rise $tr2 $tf2] {
        set d [expr {[dict get $r d$m] * 1e9}]
        set s [expr {[dict get $r s$m] * 1e9}]
        if {$d <= 0 || $s <= 0} { error "$tag: non-positive delay or transition ($d, $s ns)" }
        set x [expr {[dict get $r x$m] * 1e9}]
        if {$x <= $from || $x >= $to} { error "$tag: output crossing of window $m lies outside it" }
        lassign [net_charges $r $m $from $to $x] qdd qss
        dict set res cell_$edge $d
        dict set res ${edge}_transition $s
        dict set res ${edge}_power [swelk::liberty::internal_energy [expr {-$qdd * 1e12}] [expr {$qss * 1e12}] $load $V]
    }
    dict set res cap_rise [swelk::liberty::mean [list \
        [swelk::liberty::input_capacitance [expr {-[dict get $r qcr1] * 1e12}] $V] \
        [swelk::liberty::input_capacitance [expr {-[dict get $r qcr2] * 1e12}] $V]]]
    dict set res cap_fall [swelk::liberty::mean [list \
        [swelk::liberty::input_capacitance [expr {[dict get $r qcf1] * 1e12}] $V] \
        [swelk::liberty::input_capacitance [expr {[dict get $r qcf2] * 1e12}] $V]]]
    return $res
}

# ---------------------------------------------------------------------------------------------
# The transparent arc of data pin PIN at one (slew, load) point.
proc latch::data_point {cell pin slew load tag} {
    variable settle
    set V $::V
    set a [net $pin]
    set y [net [spec $cell output]]
    set T [expr {$slew / 0.6}]
    set Tc [fast]
    set step [step $T]
    set t0 0.1
    set t1 [expr {$t0 + $Tc + 2.0 + 20.0 * $load}]
    set W [expr {2.0 + 2.0 * $T + 20.0 * $load}]
    set t2 [expr {$t1 + $T + $W}]
    set tend [expr {$t2 + $T + 1.0}]
    set h [expr {$V / 2.0}]; set lo [expr {0.2 * $V}]; set hi [expr {0.8 * $V}]
    set src [dict create [spec $cell clock] [edges 0 [list $t0 $V $Tc]] $pin [edges 0 [list $t1 $V $T $t2 0 $T]]]
    set M {}
    lappend M ".measure tran d1 TRIG v($a) VAL=$h RISE=1 TD=[::num $t1]n TARG v($y) VAL=$h RISE=1 TD=[::num $t1]n"
    lappend M ".measure tran s1 TRIG v($y) VAL=$lo RISE=1 TD=[::num $t1]n TARG v($y) VAL=$hi RISE=1 TD=[::num $t1]n"
    lappend M ".measure tran x1 WHEN v($y)=$h RISE=1 TD=[::num $t1]n"
    lappend M {*}[window_meas 1 $t1 $t2]
    lappend M ".measure tran v0 FIND v($y) AT=[::num $t1]n" ".measure tran v1 FIND v($y) AT=[::num $t2]n"
    lappend M ".measure tran qmin MIN v($y) FROM=[::num $t2]n TO=[::num $tend]n"
    lappend M ".measure tran qh1 INTEG i(V$pin) FROM=[::num $t1]n TO=[::num [expr {$t1 + $T / 2.0}]]n"
    lappend M ".measure tran qh2 INTEG i(V$pin) FROM=[::num $t2]n TO=[::num [expr {$t2 + $T / 2.0}]]n"
    set names [concat {d1 s1 x1 v0 v1 qmin qh1 qh2} [window_names 1]]
    set r [run $cell $tag "$pin->[spec $cell output] while transparent, slew $slew ns, load $load pF" $src $load $M $tend $step $names]
    expect_level $r v0 0 "before $pin's rise with the clock high" $tag
    expect_level $r v1 $V "at the end of the rising edge's window" $tag
    if {[dict get $r qmin] < (1.0 - $settle) * $V} {
        error "$tag: Q fell to [dict get $r qmin] V after $pin fell with the clock high: the precharged latch that the characterizer describes keeps Q (its transparent arc has no fall)"
    }
    set d [expr {[dict get $r d1] * 1e9}]
    set s [expr {[dict get $r s1] * 1e9}]
    if {$d <= 0 || $s <= 0} { error "$tag: non-positive delay or transition ($d, $s ns)" }
    set x [expr {[dict get $r x1] * 1e9}]
    if {$x <= $t1 || $x >= $t2} { error "$tag: output crossing lies outside its window" }
    lassign [net_charges $r 1 $t1 $t2 $x] qdd qss
    return [dict create cell_rise $d rise_transition $s \
        rise_power [swelk::liberty::internal_energy [expr {-$qdd * 1e12}] [expr {$qss * 1e12}] $load $V] \
        cap_rise [swelk::liberty::input_capacitance [expr {-[dict get $r qh1] * 1e12}] $V] \
        cap_fall [swelk::liberty::input_capacitance [expr {[dict get $r qh2] * 1e12}] $V]]
}

# ---------------------------------------------------------------------------------------------
# The internal energy of clock edges that change no output, at one clock slew: {rise fall}.
proc latch::clock_power_point {cell slew tag} {
    variable margin
    set V $::V
    set y [net [spec $cell output]]
    set load $swelk::liberty::min_load
    set T [expr {$slew / 0.6}]
    set Td [fast]
    set step [step $T]
    set W [expr {2.0 + 2.0 * $T}]
    set ta 0.1
    set tb [expr {$ta + $T + $W}]
    set tc [expr {$tb + $T + $W}]
    set td [expr {$tc + $T + $W}]
    set te [expr {$td + $T + $W}]
    set tf [expr {$te + $Td + 1.0}]
    set tg [expr {$tf + $T + $W}]
    set th [expr {$tg + $T + $W}]
    set ti [expr {$th + $T + $W}]
    set tend [expr {$ti + $T + $W}]
    set src [dict create [spec $cell clock] [edges 0 [list $ta $V $T $tb 0 $T $tc $V $T $td 0 $T $tf $V $T $tg 0 $T $th $V $T $ti 0 $T]]]
    foreach p [spec $cell data] { dict set src $p [edges 0 [list $te $V $Td]] }
    set M {}
    set names {}
    foreach {m from to} [list 1 $tc $td 2 $td $te 3 $th $ti 4 $ti $tend] {
        lappend M {*}[window_meas $m $from $to]
        lappend M ".measure tran qmax$m MAX v($y) FROM=[::num $from]n TO=[::num $to]n" ".measure tran qmin$m MIN v($y) FROM=[::num $from]n TO=[::num $to]n"
        lappend names {*}[window_names $m] qmax$m qmin$m
    }
    set r [run $cell $tag "clock edges that change no output, slew $slew ns" $src $load $M $tend $step $names]
    set e {}
    foreach {m from to level} [list 1 $tc $td 0 2 $td $te 0 3 $th $ti $V 4 $ti $tend $V] {
        foreach k {qmax qmin} {
            if {abs([dict get $r $k$m] - $level) > $margin * $V} {
                error "$tag: Q left its level $level V in window $m ([dict get $r $k$m] V): the clock edge changed the output"
            }
        }
        lassign [net_charges $r $m $from $to [expr {$from + $T / 2.0}]] qdd qss
        lappend e [swelk::liberty::internal_energy [expr {-$qdd * 1e12}] [expr {$qss * 1e12}] 0 $V]
    }
    lassign $e r0 f0 r1 f1
    return [list [swelk::liberty::mean [list $r0 $r1]] [swelk::liberty::mean [list $f0 $f1]]]
}

# ---------------------------------------------------------------------------------------------
# Leakage of each input state (pW): {when value ...}: the clock, the data pins and Q (with the
# clock low Q holds either level), every one of the states a value of its own. Where every node is
# driven (the clock low, or high with the data's function true), a DC operating point, the keeper's
# level set by .nodeset on its node (the latch's keeper node, which the netlist must hold). With
# the clock high and the function false, node x keeps its precharge by its charge alone and a DC
# point does not hold it: those states are entered in one transient (edges of the smallest index
# slew) and their power is the mean over the last 1 ns of 5 ns in each. The power: what VDD and the
# inputs held at VDD deliver.
proc latch::has_node {cell node} {
    set f [open [::netlist $cell] r]; set text [read $f]; close $f
    set in 0
    foreach l [split $text "\n"] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} { set in 1; continue }
        if {$in && [string tolower [lindex $w 0]] eq ".ends"} { return 0 }
        if {$in && [lsearch -exact [lrange $w 1 end] $node] >= 0} { return 1 }
    }
    return 0
}

proc latch::power_of {r V ivdd inputs levels} {
    set i [dict get $r $ivdd]
    foreach {name level} [concat {*}[lmap n $inputs l $levels {list $n $l}]] {
        if {$level} { set i [expr {$i + [dict get $r $name]}] }
    }
    return [expr {-$V * $i * 1e12}]
}

proc latch::leakage {cell} {
    variable settle
    set V $::V
    set clk [spec $cell clock]
    set data [spec $cell data]
    set out [spec $cell output]
    set keep [spec $cell keeper]
    if {![has_node $cell $keep]} { error "the netlist [::netlist $cell] has no node $keep (the keeper's node, for the leakage's DC points)" }
    set pins [concat $clk $data]
    set n [llength $data]
    set res {}
    # Every state: clock, data (binary count), Q. Each is a DC operating point: every node of
    # swtspcn_1 is driven there, node x too while the clock is high with A & B low (MP6, the half
    # keeper, holds it at VDD while qi is low), and the DC point is the state's steady current.
    # (Those three states used to be 5 ns transients, from before MP6: the transient's current was
    # still settling, 7 % above the DC point in state CLK&A&!B&!Q at typ, which the independent
    # bench's 100 us hold found.)
    for {set c 0} {$c < 2} {incr c} {
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set dv {}
            for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { lappend dv [expr {($k >> $b) & 1}] }
            set f [expr [join [concat 1 $dv] &&]]
            foreach q [expr {$c ? [list $f] : {0 1}}] {
                set levels [concat $c $dv]
                set when [join [concat [lmap p $pins l $levels {expr {$l ? $p : "!$p"}}] [expr {$q ? $out : "!$out"}]] &]
                # A DC point: the first point of a DC sweep of a source that drives nothing (ngspice
                # measures the results of a sweep).
                set body [list ".include [::netlist $cell]" "VDD vdd 0 $V" "VSS vss 0 0" "VSWEEP sweep 0 0"]
                foreach p $pins l $levels { lappend body "V$p [net $p] 0 [expr {$l * $V}]" }
                lappend body [::instance $cell] ".nodeset v(x1.$keep)=[::num [expr {$q * $V}]]" ".dc VSWEEP 0 1 1" \
                    ".measure dc idd FIND i(VDD) AT=0" ".measure dc iq FIND v([net $out]) AT=0"
                set names {idd iq}
                foreach p $pins { lappend body ".measure dc i$p FIND i(V$p) AT=0"; lappend names [string tolower i$p] }
                set tag "leakage_[string map {& _ ! n} $when]"
                set r [swelk::spice::run [dir $cell] $tag \
                    [swelk::spice::deck $::corner "$cell leakage, $when" [join $body "\n"]] $names]
                if {abs([dict get $r iq] - $q * $V) > $settle * $V} { error "$tag: Q is [dict get $r iq] V at the DC point of $when" }
                lappend res $when [power_of $r $V idd [lmap p $pins {string tolower i$p}] $levels]
            }
        }
    }
    return $res
}

# ---------------------------------------------------------------------------------------------
# Constraint runs. KIND close: Q set to 0 (the clock rises with the pin low), the pin rises around
# the clock's fall. KIND open: Q set to 1 (the clock rises with the pin high and falls), the pin
# falls around the clock's next rise. U: the time from the pin's 50 % crossing to the clock's
# (positive: the pin first), ns. Returns {qend qlo qhi delay}: Q at the end, Q's least and greatest
# values from the start of the earlier of the two edges to the end, and Q's delay to its last
# arrival within the margin of its new rail (close: rising, from the pin's 50 % crossing; open:
# falling, from the clock's; "" when Q never arrives there).
proc latch::constraint_run {cell pin kind dslew cslew u {hist short}} {
    variable memo
    variable settle
    set key [list $cell $pin $kind $dslew $cslew $hist [format %.6f $u]]
    if {[info exists memo($key)]} { return $memo($key) }
    set V $::V
    set h [expr {$V / 2.0}]
    set clk [spec $cell clock]
    set c [net $clk]
    set a [net $pin]
    set y [net [spec $cell output]]
    set Td [expr {$dslew / 0.6}]
    set Tc [expr {$cslew / 0.6}]
    set Tf [fast]
    set step [step $Td $Tc]
    set t0 0.1
    # The state before the timed edges: set up by edges of the smallest slew that end 0.5 ns
    # before them (short), or held since before the run began (settled: the DC operating point
    # of that state, the keeper's node set to Q's level).
    set pre {}
    switch -- $hist {
        short {}
        settled {
            set q0 [expr {$kind eq "close" ? 0 : $V}]
            set pre [list [nodeset $cell $q0]]
        }
        narrow {
            # The phase before the timed clock edge as short as the cell's minimum pulse width
            # allows (close: the high phase, min_pulse_width_high; open: the low phase,
            # min_pulse_width_low), 50 % to 50 %, its first ramp of the smallest index slew and the
            # timed ramp of the clock slew; never less than half the two ramps, where the first
            # ramp ends as the timed one starts. The set-up pulse before it as in the short history.
            set P [narrow_phase $cell $pin $kind $dslew $cslew]
        }
        default { error "latch: unknown clock history '$hist' (short, settled, narrow)" }
    }
    switch -- $kind {
        close {
            if {$hist eq "short"} {
                set tc50 [expr {$t0 + $Tf + 0.5 + $Td / 2.0 + max($u, 0.0) + $Tc / 2.0}]
                set c0 0
                set clkev [list $t0 $V $Tf [expr {$tc50 - $Tc / 2.0}] 0 $Tc]
            } elseif {$hist eq "narrow"} {
                # The clock rises with the pin low (Q set to 0) and falls 2 ns later; at least
                # 0.5 ns low; the high phase P; the timed fall. The pin's edge no earlier than 0.5 ns
                # after the set-up pulse's fall (with the pin early it rises while the clock is low).
                set t1 [expr {$t0 + $Tf + 2.0}]
                set tc50 [expr {$t1 + $Tf + 0.5 + max($P + $Tc / 2.0, $u + $Td / 2.0)}]
                set c0 0
                set tn [expr {$tc50 - $P - $Tc / 2.0}]
                set clkev [list $t0 $V $Tf $t1 0 $Tf $tn $V $Tc [expr {$tc50 - $Tc / 2.0}] 0 $Tc]
                set qset 0
            } else {
                set tc50 [expr {$t0 + 0.5 + $Td / 2.0 + max($u, 0.0) + $Tc / 2.0}]
                set c0 $V
                set clkev [list [expr {$tc50 - $Tc / 2.0}] 0 $Tc]
            }
            set ds [expr {$tc50 - $u - $Td / 2.0}]
            set pinev [list $ds $V $Td]
            set v0 0
            set dmeas "TRIG v($a) VAL=$h RISE=1 TARG v($y) VAL=[expr {(1.0 - $latch::margin) * $V}] RISE=LAST"
        }
        open {
            if {$hist eq "short"} {
                set t1 [expr {$t0 + $Tf + 0.5}]
                set tc50 [expr {$t1 + $Tf + 0.5 + $Td / 2.0 + max($u, 0.0) + $Tc / 2.0}]
                set clkev [list $t0 $V $Tf $t1 0 $Tf [expr {$tc50 - $Tc / 2.0}] $V $Tc]
                set rise 2
            } elseif {$hist eq "narrow"} {
                # The clock rises with the pin high (Q set to 1), stays high at least 2 ns, falls
                # (a ramp of the smallest index slew) P before the timed rise. The pin's edge no
                # earlier than 2 ns after the set-up rise (with the pin early it falls while the
                # clock is high and x is low: Q stays 1 until the timed rise).
                set tc50 [expr {$t0 + $Tf + 2.0 + max($P + $Tc / 2.0, $u + $Td / 2.0)}]
                set tn [expr {$tc50 - $P - $Tc / 2.0}]
                set clkev [list $t0 $V $Tf $tn 0 $Tc [expr {$tc50 - $Tc / 2.0}] $V $Tc]
                set rise 2
                set qset $V
            } else {
                set tc50 [expr {$t0 + 0.5 + $Td / 2.0 + max($u, 0.0) + $Tc / 2.0}]
                set clkev [list [expr {$tc50 - $Tc / 2.0}] $V $Tc]
                set rise 1
            }
            set c0 0
            set ds [expr {$tc50 - $u - $Td / 2.0}]
            set pinev [list $ds 0 $Td]
            set v0 $V
            set dmeas "TRIG v($c) VAL=$h RISE=$rise TARG v($y) VAL=[expr {$latch::margin * $V}] FALL=LAST"
        }
        default { error "latch: unknown constraint run '$kind'" }
    }
    set tfrom [expr {min($ds, $tc50 - $Tc / 2.0)}]
    set tend [expr {max($tc50 + $Tc / 2.0, $ds + $Td) + 1.0}]
    set src [dict create $clk [edges $c0 $clkev] $pin [edges $v0 $pinev]]
    set M [concat $pre [list ".measure tran qend FIND v($y) AT=[::num $tend]n" \
        ".measure tran qlo MIN v($y) FROM=[::num $tfrom]n TO=[::num $tend]n" \
        ".measure tran qhi MAX v($y) FROM=[::num $tfrom]n TO=[::num $tend]n" \
        ".measure tran qpre FIND v($y) AT=[::num $tfrom]n" \
        ".measure tran dq $dmeas"]]
    set names {qend qlo qhi qpre}
    if {$hist eq "narrow"} {
        # Q set before the narrow phase: at its rail where that phase's first ramp starts.
        lappend M ".measure tran qset FIND v($y) AT=[::num $tn]n"
        lappend names qset
    }
    set tag [format "%s_%s_%s_%s_%s_%s" $kind $hist $pin $dslew $cslew [string map {- m . p} [format %.4f $u]]]
    set r [run $cell $tag "$pin $kind, $hist clock history, data slew $dslew ns, clock slew $cslew ns, offset $u ns" $src \
        $swelk::liberty::min_load $M $tend $step $names {dq}]
    if {$hist eq "narrow" && abs([dict get $r qset] - $qset) > $settle * $V} {
        error "$tag: Q is [dict get $r qset] V where the narrow phase starts, not within [expr {$settle * 100}] % of VDD of $qset V: the set-up pulse did not set it"
    }
    # A settled state is the DC point: Q must be at its rail there, or the point is not the state.
    if {$hist eq "settled" && abs([dict get $r qpre] - $q0) > $settle * $V} {
        error "$tag: Q is [dict get $r qpre] V before the timed edges, not within [expr {$settle * 100}] % of VDD of $q0 V: the DC point is not the settled state"
    }
    set d [expr {[dict exists $r dq] ? [dict get $r dq] * 1e9 : ""}]
    set memo($key) [list [dict get $r qend] [dict get $r qlo] [dict get $r qhi] $d]
    return $memo($key)
}

# The .nodeset line that puts the keeper's node of CELL at Q's level Q (V) in a run's DC point
# (the netlist must hold that node: latch::has_node).
proc latch::nodeset {cell q} {
    set keep [spec $cell keeper]
    if {![has_node $cell $keep]} { error "the netlist [::netlist $cell] has no node $keep (the keeper's node, for the settled state's DC point)" }
    return ".nodeset v(x1.$keep)=[::num $q]"
}

# Setup: Q ends within the margin of LEVEL and its delay lies within the pushout limit of DREF
# (with DREF "", the level alone).
proc latch::captured {res level dref} {
    variable margin
    variable pushout
    lassign $res qend qlo qhi d
    if {abs($qend - $level) > $margin * $::V} { return 0 }
    if {$dref ne "" && ($d eq "" || $d > (1.0 + $pushout) * $dref)} { return 0 }
    return 1
}
# Hold: Q stays within the margin of LEVEL from the start of the earlier edge to the end.
proc latch::quiet {res level} {
    variable margin
    lassign $res qend qlo qhi d
    return [expr {abs($qlo - $level) <= $margin * $::V && abs($qhi - $level) <= $margin * $::V}]
}

# The tests of swelk::liberty::boundary (larger X passes). Setup: X = U; hold: X = -U (the pin's
# 50 % crossing after the clock's).
proc latch::t_setup {cell pin kind hist ds cs dref u} {
    return [captured [constraint_run $cell $pin $kind $ds $cs $u $hist] [expr {$kind eq "close" ? $::V : 0}] $dref]
}
proc latch::t_hold {cell pin kind hist ds cs h} {
    return [quiet [constraint_run $cell $pin $kind $ds $cs [expr {-$h}] $hist] [expr {$kind eq "close" ? 0 : $::V}]]
}

# One clock edge's setup and hold for PIN at one (data slew, clock slew) point after the clock
# history HIST (short or settled): {setup hold}.
# The setup's bracket: the pin's edge 0.5 ns before or after the clock's ramp; the run with the pin
# first is the delay's reference. The hold's bracket: the setup's result (a run in which the pin
# was captured) and the nearest later run of the setup search that left Q quiet (or 0.1 ns later).
proc latch::edge_constraints {cell pin kind hist ds cs} {
    variable memo
    set res $swelk::liberty::search_resolution
    set far [expr {0.5 + ($ds + $cs) / 0.6 / 2.0}]
    set level [expr {$kind eq "close" ? $::V : 0}]
    set ref [constraint_run $cell $pin $kind $ds $cs $far $hist]
    if {$hist eq "narrow"} {
        # A narrow phase in which Q does not come out right even with the pin early is no clock
        # the latch works with at this clock slew (the pulse widths were searched at the pulse
        # slews only): the phase is widened by tenths until it does, and the log says so.
        variable narrow_widen
        set k 0
        while {![captured $ref $level ""]} {
            set p0 [narrow_phase $cell $pin $kind $ds $cs]
            if {[incr k] > 20} { error "$pin $kind (narrow history): Q is not right with the data edge $far ns before the clock's after a phase of $p0 ns ($ref)" }
            set p [expr {1.1 * $p0}]
            dict set narrow_widen [list $cell $pin $kind $ds $cs] $p
            array unset memo [list $cell $pin $kind $ds $cs narrow *]
            progress $cell "$pin $kind at ($ds, $cs), narrow history: Q not right with the pin early after a phase of $p0 ns; widened to $p ns"
            set ref [constraint_run $cell $pin $kind $ds $cs $far $hist]
        }
    }
    if {![captured $ref $level ""]} { error "$pin $kind ($hist history): Q is not right with the data edge $far ns before the clock's ($ref)" }
    set dref [lindex $ref 3]
    if {$dref eq "" || $dref <= 0} { error "$pin $kind ($hist history): no delay with the data edge $far ns before the clock's" }
    set su [swelk::liberty::boundary [list latch::t_setup $cell $pin $kind $hist $ds $cs $dref] $far [expr {-$far}] $res]
    set hfail [expr {-$su}]
    set hpass ""
    foreach key [array names memo [list $cell $pin $kind $ds $cs $hist *]] {
        set h [expr {-[lindex $key end]}]
        if {$h > $hfail && [t_hold $cell $pin $kind $hist $ds $cs $h] && ($hpass eq "" || $h < $hpass)} { set hpass $h }
    }
    if {$hpass eq ""} { set hpass [expr {$hfail + 0.1}] }
    return [list $su [swelk::liberty::boundary [list latch::t_hold $cell $pin $kind $hist $ds $cs] $hpass $hfail $res]]
}

# The four constraints of PIN at one (data slew, clock slew) point: a dict timing_type -> value.
# Each is the greatest over the clock histories (latch::histories): the hold after the opening
# edge grows with the time the clock was low before it (node m charges on towards VDD - Vtn and x
# then falls more slowly), setup_rising shrinks with it, so no history alone is the worst: the
# settled one gives hold_rising, the narrow one (the low phase as short as min_pulse_width_low)
# setup_rising.
proc latch::constraints_point {cell pin ds cs} {
    variable histories
    set v [dict create]
    foreach hist $histories {
        lassign [edge_constraints $cell $pin close $hist $ds $cs] sf hf
        lassign [edge_constraints $cell $pin open $hist $ds $cs] sr hr
        foreach t {setup_falling hold_falling setup_rising hold_rising} x [list $sf $hf $sr $hr] { dict lappend v $t $x }
        progress $cell "$pin at ($ds, $cs) ns, $hist history: setup_falling $sf, hold_falling $hf, setup_rising $sr, hold_rising $hr ns"
    }
    set out [dict create]
    dict for {t xs} $v { dict set out $t [swelk::liberty::greatest $xs] }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Pulse widths. CASE: high_rise, high_fall, low_fall (above); HIST the clock history (short or
# settled, as for the constraint runs). Returns 1 when Q comes out right.
proc latch::pulse_run {cell case slew hist w} {
    variable margin
    variable settle
    set V $::V
    set T [expr {$slew / 0.6}]
    # A pulse that never crosses 50 % is no pulse of that width.
    if {$w <= $T / 2.0} { return 0 }
    set Tf [fast]
    set step [step $T]
    set clk [spec $cell clock]
    set p [lindex [spec $cell data] 0]
    set y [net [spec $cell output]]
    set t0 0.1
    set M {}
    switch -- $hist {
        short {}
        settled {
            # The state before the pulse held since before the run: its DC operating point, the
            # clock low and Q at its old level. (The low pulse has no such state: below.)
            if {$case ni {high_rise high_fall}} { error "latch: the $case pulse has no settled clock history (its node x floats)" }
        }
        default { error "latch: unknown clock history '$hist' of a pulse (short, settled)" }
    }
    # low_fall_<pins>: the low pulse after the data pins named (joined by _) fell with the clock
    # high; the other data pins stay high.
    set fallers {}
    if {[string match low_fall_* $case]} {
        set fallers [split [string range $case 9 end] _]
        if {![llength $fallers]} { error "latch: pulse case '$case' names no data pin" }
        foreach f $fallers { if {$f ni [spec $cell data]} { error "latch: pulse case '$case': $f is not a data pin of $cell" } }
        set case low_fall
    }
    switch -- $case {
        high_rise - high_fall {
            # The clock rises with the data at the other level (Q set), falls, the data changes.
            set v0 [expr {$case eq "high_rise" ? 0 : $V}]
            set lo 0; set hi $V
            set want [expr {$case eq "high_rise" ? $V : 0}]
            if {$hist eq "short"} {
                set t1 [expr {$t0 + $Tf + 1.0}]
                set t2 [expr {$t1 + $Tf + 0.5}]
                set tp [expr {$t2 + $Tf + 1.0}]
                set pre [list 0 0 $t0 0 [expr {$t0 + $Tf}] $V $t1 $V [expr {$t1 + $Tf}] 0]
                set pinev [edges $v0 [list $t2 [expr {$V - $v0}] $Tf]]
            } else {
                set tp [expr {$t0 + 1.0}]
                set pre [list 0 0]
                set pinev [edges [expr {$V - $v0}] {}]
                lappend M [nodeset $cell [expr {$V - $want}]] ".measure tran qpre FIND v($y) AT=[::num $tp]n"
            }
        }
        low_fall {
            # The clock rises with the data high (Q 1, node x discharged), the pins FALLERS fall
            # with the clock high (Q stays 1), then the low pulse.
            if {![llength $fallers]} { error "latch: pulse case low_fall names no data pin (low_fall_<pins>)" }
            set t1 [expr {$t0 + $Tf + 1.0}]
            set tp [expr {$t1 + $Tf + 1.0}]
            set pre [list 0 0 $t0 0 [expr {$t0 + $Tf}] $V]
            set pinev [edges $V [list $t1 0 $Tf]]
            set lo $V; set hi 0
            set want 0
        }
        default { error "latch: unknown pulse case '$case'" }
    }
    # The pulse from level LO to HI and back, width W between its 50 % crossings.
    set pts $pre
    if {$w > $T} {
        lappend pts $tp $lo [expr {$tp + $T}] $hi [expr {$tp + $w}] $hi [expr {$tp + $w + $T}] $lo
    } elseif {$w == $T} {
        lappend pts $tp $lo [expr {$tp + $T}] $hi [expr {$tp + 2.0 * $T}] $lo
    } else {
        set top [expr {$lo + ($hi - $lo) * $w / $T}]
        lappend pts $tp $lo [expr {$tp + $w}] $top [expr {$tp + $T}] $top [expr {$tp + $w + $T}] $lo
    }
    set tend [expr {$tp + $w + $T + 2.0}]
    lappend M ".measure tran qend FIND v($y) AT=[::num $tend]n"
    set names [expr {$hist eq "settled" ? {qend qpre} : {qend}}]
    set src [dict create $clk $pts]
    if {[llength $fallers]} {
        foreach f $fallers { dict set src $f $pinev }
        set case low_fall_[join $fallers _]
    } else {
        dict set src $p $pinev
    }
    set tag [format "pulse_%s_%s%s_%s" $case [expr {$hist eq "settled" ? "settled_" : ""}] $slew [string map {. p} [format %.4f $w]]]
    set r [run $cell $tag "pulse $case, $hist clock history, slew $slew ns, width $w ns" $src \
        $swelk::liberty::min_load $M $tend $step $names]
    if {$hist eq "settled" && abs([dict get $r qpre] - ($V - $want)) > $settle * $V} {
        error "$tag: Q is [dict get $r qpre] V before the pulse, not within [expr {$settle * 100}] % of VDD of [expr {$V - $want}] V: the DC point is not the settled state"
    }
    return [expr {abs([dict get $r qend] - $want) <= $margin * $V}]
}

# The low pulse's cases: low_fall_<pins>, one for each data pin falling alone and one for all of
# them. Which pins fell decides what the low pulse must precharge: with the first pin of the stack
# (A, MN0 on x) low, x alone; with a lower pin low and A high, x and the stack's node m through A
# too (swtspcn_1 at slow, clock slew 0.0966 ns: B low needs some 13 % more than A low, the issue of
# the shared case c-lowpulse-b).
proc latch::low_cases {cell} {
    set d [spec $cell data]
    set out [lmap p $d { string cat low_fall_ $p }]
    if {[llength $d] > 1} { lappend out low_fall_[join $d _] }
    return $out
}

# {min_pulse_width_high min_pulse_width_low}: each the greatest of its searches, over its cases,
# the pulse slews and, for the high pulses, the clock histories pulse_histories (the low pulse at
# the short one only: before it the clock is high and node x floats low, so no state settles, and
# the longer x floats the higher it has leaked and the less the low pulse has to precharge). The
# low pulse's cases: latch::low_cases.
proc latch::pulse_widths {cell} {
    variable pulse_histories
    set res $swelk::liberty::search_resolution
    set out {}
    foreach group [list {high_rise high_fall} [low_cases $cell]] {
        set ws {}
        foreach case $group {
            foreach s $swelk::liberty::pulse_slews {
                set T [expr {$s / 0.6}]
                foreach hist [expr {[string match low_fall* $case] ? {short} : $pulse_histories}] {
                    lappend ws [swelk::liberty::boundary [list latch::pulse_run $cell $case $s $hist] [expr {$T + 0.5}] [expr {$T / 2.0}] $res]
                    progress $cell "pulse $case, slew $s ns, $hist history: [lindex $ws end] ns"
                }
            }
        }
        lappend out [swelk::liberty::greatest $ws]
    }
    return $out
}

# The narrow history's phase (ns, 50 % to 50 %) before the timed edge of KIND's runs of PIN at
# (DSLEW, CSLEW): the minimum pulse width (close: high; open: low) or the clock slew's ramp (the
# least phase that whole ramps of that slew make), whichever is more; or the phase widened by
# latch::edge_constraints where Q did not come out right with the pin early.
proc latch::narrow_phase {cell pin kind dslew cslew} {
    variable narrow_widen
    set key [list $cell $pin $kind $dslew $cslew]
    if {[dict exists $narrow_widen $key]} { return [dict get $narrow_widen $key] }
    lassign [widths $cell] mpwh mpwl
    return [expr {max($kind eq "close" ? $mpwh : $mpwl, $cslew / 0.6)}]
}

# The minimum pulse widths {high low} of CELL for the narrow history: those of the pulses section
# run in this process, else its figures in the section folder (partsdir/pulses.dat, written by
# characterize.tcl -section pulses, which the build runs first). Missing or garbled: an error.
proc latch::widths {cell} {
    variable widths_memo
    variable partsdir
    if {![info exists widths_memo($cell)]} {
        if {$partsdir eq ""} { error "latch $cell: the narrow clock history needs the minimum pulse widths: run the pulses section first" }
        set fn [file join $partsdir pulses.dat]
        if {![file isfile $fn]} { error "latch $cell: the narrow clock history needs the pulses section's figures $fn" }
        set f [open $fn r]; set fig [string trim [read $f]]; close $f
        if {[catch {dict get $fig high} h] || [catch {dict get $fig low} l] || ![string is double -strict $h] || ![string is double -strict $l] || $h <= 0 || $l <= 0} {
            error "latch $cell: $fn holds no minimum pulse widths (high, low)"
        }
        set widths_memo($cell) [list $h $l]
    }
    return $widths_memo($cell)
}

# ---------------------------------------------------------------------------------------------
proc latch::maxcap_point {cell load} {
    set r [clock_point $cell [lindex $swelk::liberty::slews 0] $load "maxcap_[incr ::maxcap_runs]"]
    return [list [dict get $r rise_transition] [dict get $r fall_transition]]
}

proc latch::progress {cell what} {
    puts "characterize: $::corner: $cell: $what ([expr {([clock milliseconds] - $::t0) / 1000}] s, $latch::runs runs)"
    flush stdout
}

# The sections of a latch's characterization: each a job of its own in the build
# (characterize.tcl -section, one ngspice run at a time each), joined by latch::assemble; the
# whole-cell run (latch::cell) runs them one after the other. Each writes its decks in a folder of
# its own ($BUILD/char/<corner>/<cell>/<section>/). The sections: clock (max_capacitance and the
# clock arc, the clock pin's capacitance), data_<pin> (a data arc and that pin's capacitance),
# quiet (the clock power of edges that change no output, and leakage), pulses (the minimum pulse
# widths), cons_<pin>_<k>_<j> (the constraint tables' entry (k, j) of a data pin: data slew k of
# constraint_slews by clock slew j, one a section so that they share the cores; their narrow
# history reads the pulses section's widths,
# latch::widths, so the build runs pulses first and the whole-cell run lists it before them). Every
# section that needs the loads finds max_capacitance itself, by the same runs (a search of its
# own, the same result).
proc latch::sections {cell} {
    set s {clock}
    foreach pin [spec $cell data] { lappend s data_$pin }
    lappend s quiet pulses
    set n [llength $swelk::liberty::constraint_slews]
    foreach pin [spec $cell data] {
        for {set k 0} {$k < $n} {incr k} {
            for {set j 0} {$j < $n} {incr j} { lappend s cons_${pin}_${k}_$j }
        }
    }
    return $s
}

# The run folder of the section being run.
proc latch::dir {cell} {
    variable section
    return [file join $::build char $::corner $cell $section]
}

# max_capacitance and the load index: {mc loads}, found once a process.
proc latch::maxcap_loads {cell} {
    variable maxcap_memo
    if {![info exists maxcap_memo($cell)]} {
        set mc [swelk::liberty::num [swelk::liberty::find_maxcap [list latch::maxcap_point $cell] $::max_steps]]
        progress $cell "max_capacitance $mc pF"
        set maxcap_memo($cell) [list $mc [swelk::liberty::load_index $mc]]
    }
    return $maxcap_memo($cell)
}

# One section's figures, a dict.
proc latch::section {cell name} {
    variable section
    if {$name ni [sections $cell]} { error "latch $cell has no section '$name' (its sections: [sections $cell])" }
    set section $name
    set slews $swelk::liberty::slews
    switch -glob -- $name {
        clock {
            lassign [maxcap_loads $cell] mc loads
            set tabs [dict create]
            set cr {}; set cf {}
            set i 0
            foreach s $slews {
                set rows [dict create]
                set j 0
                foreach c $loads {
                    set r [clock_point $cell $s $c "clk_p${i}_$j"]
                    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict lappend rows $t [dict get $r $t] }
                    lappend cr [dict get $r cap_rise]
                    lappend cf [dict get $r cap_fall]
                    incr j
                }
                dict for {t row} $rows { dict lappend tabs $t $row }
                incr i
            }
            progress $cell "clock arc"
            return [dict create maxcap $mc loads $loads arc $tabs cap [list [swelk::liberty::mean $cr] [swelk::liberty::mean $cf]]]
        }
        data_* {
            set pin [string range $name 5 end]
            lassign [maxcap_loads $cell] mc loads
            set tabs [dict create]
            set cr {}; set cf {}
            set i 0
            foreach s $slews {
                set rows [dict create]
                set j 0
                foreach c $loads {
                    set r [data_point $cell $pin $s $c "${pin}_p${i}_$j"]
                    foreach t {cell_rise rise_transition rise_power} { dict lappend rows $t [dict get $r $t] }
                    lappend cr [dict get $r cap_rise]
                    lappend cf [dict get $r cap_fall]
                    incr j
                }
                dict for {t row} $rows { dict lappend tabs $t $row }
                incr i
            }
            progress $cell "$pin arc"
            return [dict create maxcap $mc arc $tabs cap [list [swelk::liberty::mean $cr] [swelk::liberty::mean $cf]]]
        }
        quiet {
            # Clock power of edges that change no output.
            set pr {}; set pf {}
            set i 0
            foreach s $slews {
                lassign [clock_power_point $cell $s "clkpower_$i"] er ef
                lappend pr $er
                lappend pf $ef
                incr i
            }
            progress $cell "clock power"
            set leak [leakage $cell]
            progress $cell "leakage"
            return [dict create clock_power [dict create rise $pr fall $pf] leakage $leak]
        }
        cons_* {
            lassign [split $name _] - pin k j
            # The narrow history's widths first: without them the section cannot run.
            widths $cell
            set ds [lindex $swelk::liberty::constraint_slews $k]
            set cs [lindex $swelk::liberty::constraint_slews $j]
            set v [constraints_point $cell $pin $ds $cs]
            progress $cell "$pin constraints, data slew $ds ns, clock slew $cs ns"
            return $v
        }
        pulses {
            variable widths_memo
            lassign [pulse_widths $cell] mpwh mpwl
            set widths_memo($cell) [list $mpwh $mpwl]
            progress $cell "pulse widths"
            return [dict create high $mpwh low $mpwl]
        }
    }
}

# The Liberty group of a latch from its sections' figures SECS (dict: section -> latch::section's
# dict). A missing section, or sections that disagree on max_capacitance, is an error.
proc latch::assemble {cell secs} {
    foreach n [sections $cell] { if {![dict exists $secs $n]} { error "latch $cell: no figures of section $n" } }
    set clk [spec $cell clock]
    set c [dict get $secs clock]
    set mc [dict get $c maxcap]
    set loads [dict get $c loads]
    set caps [dict create $clk [dict get $c cap]]
    set data_arcs [dict create]
    foreach pin [spec $cell data] {
        set d [dict get $secs data_$pin]
        if {[dict get $d maxcap] != $mc} { error "latch $cell: section data_$pin found max_capacitance [dict get $d maxcap], section clock $mc" }
        dict set data_arcs $pin [dict get $d arc]
        dict set caps $pin [dict get $d cap]
    }
    set q [dict get $secs quiet]
    set cons [dict create]
    foreach pin [spec $cell data] {
        set m [dict create]
        set n [llength $swelk::liberty::constraint_slews]
        for {set k 0} {$k < $n} {incr k} {
            set rows [dict create]
            for {set j 0} {$j < $n} {incr j} {
                dict for {type v} [dict get $secs cons_${pin}_${k}_$j] { dict lappend rows $type $v }
            }
            dict for {type row} $rows { dict lappend m $type $row }
        }
        dict set cons $pin [list setup_falling rise_constraint [dict get $m setup_falling] \
            hold_falling rise_constraint [dict get $m hold_falling] \
            setup_rising fall_constraint [dict get $m setup_rising] \
            hold_rising fall_constraint [dict get $m hold_rising]]
    }
    set p [dict get $secs pulses]
    set area [expr {[swelk::liberty::cell_width [file join $::build cells $cell layout $cell.mag]] * [swelk::table::t row_height]}]
    set d [dict create name $cell area $area leakage [dict get $q leakage] clock $clk data [spec $cell data] \
        output [spec $cell output] data_in [spec $cell data_in] caps $caps mpw_high [dict get $p high] mpw_low [dict get $p low] \
        clock_power [dict get $q clock_power] constraints $cons maxcap $mc slews $swelk::liberty::slews loads $loads \
        clock_arc [dict get $c arc] data_arcs $data_arcs]
    return [swelk::liberty::latch_cell $d]
}

# The whole cell in one process: its Liberty group.
proc latch::cell {cell} {
    set secs [dict create]
    foreach n [sections $cell] { dict set secs $n [section $cell $n] }
    return [assemble $cell $secs]
}

# One (slew, load) point of every arc: the figures, in Liberty units.
proc latch::point {cell slew load} {
    set out [dict create]
    dict for {k v} [clock_point $cell $slew $load point_[spec $cell clock]] { dict set out "[spec $cell clock]_$k" $v }
    foreach pin [spec $cell data] {
        dict for {k v} [data_point $cell $pin $slew $load point_$pin] { dict set out "${pin}_$k" $v }
    }
    return $out
}
