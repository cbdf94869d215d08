# bench/latch_search.tcl -- the independent bench's own searches of a latch's setup, hold and
# minimum pulse width entries (Swelk specification, §6.6: an independent re-simulation; limits of
# §10), for clock-high-evaluate latches of the form bench/latch.tcl reads (swtspcn_1).
#
#   source bench/latch_search.tcl      (sources bench/latch.tcl and bench/lib.tcl)
#
# It uses nothing of the characterizer's (scripts/liberty/, swelk::spice, swelk::liberty): its deck
# is bench/latch_search.sp, its runner and measurements are here and in bench/lib.tcl. What each
# entry means is the README's definition (its table rows "setup and hold" and "min_pulse_width_high,
# min_pulse_width_low"); how this bench finds it is its own:
#
# Runs. Every edge is a linear ramp whose 20-80 % time is the slew (0-100 % in slew / 0.6); the
# output Q drives a grounded capacitor of the smallest load of Q's delay tables; every other data
# pin is held high. One ngspice run a point of a search (the deck can hold several copies of the
# cell, each with its own sources and load, but one copy a run cost the least: in one run of 16
# copies each took 1.6 times as long as alone). The largest time step is a twenty-fifth of the
# run's fastest ramp, at most 2 ps. Against a fiftieth, at most 1 ps, on swtspcn_1's extracted
# netlist at typ (trial runs, not kept): pin A's close runs at (1.263, 0.3294) moved the setup by
# 0.13 ps and the hold by 0.22 ps, the high_fall pulse at 0.0966 ns by 0.08 ps; at (0.0186, 0.0186)
# a twentieth, at most 2 ps, moved the setup by 0.01 ps and the hold by 0.1 ps; the runs took 1.5
# to 1.9 times less.
#
# Constraints, at a point (data slew, clock slew) of the 3 x 3 tables; the offset is the time from
# the data pin's 50 % crossing to the clock's (positive: the data first).
#  close runs (setup_falling and hold_falling rise_constraint): the clock rises with the pin low
#    (Q set to 0); the pin rises around the clock's fall. Setup passes when Q is within 10 % of VDD
#    of VDD 1 ns after the later of the two ramps and first reached that level no more than 10 %
#    later, counted from the pin's 50 % crossing, than in the reference run (the pin's ramp ending
#    0.5 ns before the clock's ramp starts). Hold passes when Q stays within 10 % of VDD of 0 from
#    the start of the earlier ramp to that end.
#  open runs (setup_rising and hold_rising fall_constraint): the clock rises with the pin high and
#    falls 0.5 ns later (Q set to 1, node x precharged); the pin falls around the clock's next rise.
#    Setup passes when Q is within 10 % of VDD of 0 at the end and first reached that level no more
#    than 10 % later, counted from the clock's 50 % crossing, than in the reference run. Hold
#    passes when Q stays within 10 % of VDD of VDD throughout.
#  The setup is the least offset that passes, the hold the least time from the clock's crossing to
#  the pin's (minus the offset) that passes. The clock's edges that only set Q up are ramps of the
#  point's clock slew, and the earlier timed ramp starts 0.5 ns after the last of them.
# Minimum pulse widths, at each slew of Q's delay index up to the reference slew (bench/reference.tsv;
# 0.0186 and 0.0966 ns): the clock pulse's width from 50 % to 50 %. A pulse narrower than its ramp
# rises at the ramp's rate for its width, holds until the trailing ramp's line meets it and falls
# along that line, so that its 50 % crossings stay the width apart; at half the ramp or less it
# never crosses 50 % and fails without a run. Q must be within 10 % of VDD of the right rail 2 ns
# after the pulse's trailing ramp ends.
#  high rise: A and B high, Q 0 before (a 0.5 ns clock pulse with A low, then A rises): Q must rise.
#  high fall: A low, B high, Q 1 before (a 0.5 ns clock pulse with A and B high, then A falls): Q
#    must fall.
#  low, three cases (bench::search::low_cases): the clock rises with A and B high (Q 1), then with
#    the clock high A falls (low_A), B falls (low_B) or both fall (low_AB); x stays low and Q 1. The
#    low pulse must precharge x so that Q falls on the clock's next rise. Which pin fell decides
#    what it must precharge: with A low, x alone; with B low and A high, x stays joined to m through
#    MN0, and the pulse charges m too (and needs more: issue 19, at slow with clock slew 0.0966 ns,
#    A low 0.2083 ns, B low 0.2352 ns on an extraction of its own).
#  min_pulse_width_high is the greatest of its four searches (two cases, two slews), _low the
#  greatest of its six (three cases, two slews), each search the greater of its two histories
#  (bench::search::greatest; the report line names the case, slew and history that gave it).
#
# The search (each of the above, to 0.5 ps), on a measure of each run that is 0 or less where the
# check passes and grows as it fails (bench::search::setup_metric, hold_metric, pulse_metric):
#  - a scan from the passing end inward in steps of a sixth of the span, one run a point, to the
#    first failing point. The passing ends: the reference run (+omax, omax = 0.5 ns plus half the
#    two ramps) for a setup, the pin that much after the clock (-omax) for a hold, a pulse of 0.6
#    ns plus the ramp for a pulse; the scans end at -omax, +omax and half the ramp. The setup's and
#    the hold's scans of one kind share their runs (one offset, one run).
#  - a refinement of the bracket (the last passing and the first failing point of all the runs so
#    far): each round a point, the secant through the search's own last two points where that lies
#    inside the bracket, else the bracket's middle (and the middle too when the bracket is not at
#    most half as wide as two rounds before), at least half the resolution from both ends; until
#    the bracket is no wider than the resolution. The entry is the bracket's passing end.
# A passing end that fails, a scan without a failing point, an output that was not set up before
# the timed edges or a slew that is not the one asked for are errors, never a value.
#
# Clock histories. Each entry is the greatest over the histories of the clock before its timed
# edges (the README's definition); every search above is made once for each history of its kind:
#  short: the set-up edges and the timed edges in one transient, the earlier timed ramp starting
#    WAIT (0.5 ns) after the last set-up ramp ends (the runs described above).
#  settled (constraint runs, high_rise, high_fall): the levels before the timed edges held until
#    every node has settled (open runs: the clock low, the data pins high, Q 1; close runs: the clock
#    high, the pin low, the other high, Q 0; high_rise: the clock low, A and B high, Q 0; high_fall:
#    the clock low, A low, B high, Q 1). The bench simulates that history itself, in a history run
#    of SETTLE_HOLD (100 us) after the set-up edges (ramps of the reference slew, bench/reference.tsv),
#    in two ngspice runs: the start (the set-up edges and the first HIST_FINE, 2 ns, of the hold at
#    the timed runs' step) and the rest of the hold from the start's end state (carried by .ic as
#    below), gear, largest step a HIST_STEPS-th (200th) of it. One run with the coarse step all
#    through misses the fast transients after the set-up edges: x of the low pulse's history at slow,
#    100 ns after A fell, came out -87.8 mV with 0.5 ns steps, -82.5 mV with 50 ps, -78.60 mV with
#    5 ps and -78.54 mV with 1 ps; the two runs with 0.5 ns steps after a fine start of 1, 2 or 5 ns
#    gave -78.55 mV (trial runs of bench::search::history, not kept). Every node of the cell instance
#    (the nodes of its subcircuit, bench::search::cell_nodes) and Q are measured at the end of the
#    hold and at its middle; a node that moved by more than SETTLE_TOL (1 mV) between the two has
#    not settled, and that is an error (bench::search::settle_check). Why half the hold and 1 mV:
#    the slowest node, m (charged through MN3 below its threshold while the clock is low), reached
#    at slow 0.62 V after 0.5 ns of clock low (the short runs), 0.78 V after 20 ns, 0.86 V after
#    200 ns, 0.914 V after 2 us and 0.9195 V from 20 us on; at typ 0.74 V, 0.86, 0.93, 0.996 V,
#    1.0354 V after 20 us, 1.03654 V after 50 us and 100 us, and the same to 1 uV after 200 us,
#    400 us and 1 ms (open runs of A, trial runs of bench::search::history, not kept). A node that
#    moved less than 1 mV over the last half of the hold lies within 1 mV of its settled level as
#    long as it relaxes with a time constant under 0.7 of the hold (70 us). And 1 mV is little: the
#    0.141 V of m between 20 ns of clock low and settled moved slow A's hold_rising at (0.0186,
#    0.0186) from 0.0864 to 0.0917 ns, some 0.04 ps a mV, against the searches' 0.5 ps. One
#    history run a corner, run kind, pin and state, shared by every point and offset of its
#    searches (the settled state does not depend on the set-up edges' slew).
#  long (the low pulses only, whose x floats low and leaks upward: no settled state; the dynamic
#    hold is 50.7 us at slow): the same history run held LOW_HOLD (1 us, well inside the dynamic
#    hold at both corners), not judged for settling; one for each low case (its pins fall in it).
#  narrow (constraint runs; bench::search::phase_histories, phase_edges): the clock's phase before
#    the timed clock edge as short as the Liberty under test allows: open runs, the low phase before
#    the timed rise is the clock pin's min_pulse_width_low, close runs, the high phase before the
#    timed fall is its min_pulse_width_high (50 % to 50 %, read with bench::lib from the file being
#    judged: missing or not a positive number is an error). Every clock edge is a ramp of the
#    point's clock slew, and the phase's first ramp must end before the timed one starts: where
#    the Liberty's width is less than the ramp (0-100 %), the phase is the ramp, the least that
#    whole ramps make (a narrower pulse would not reach the rail, and the timed edge would not be a
#    ramp of the point's slew from it), and the report line says so. Open: the clock rises with the
#    pin high (Q 1) and stays high LEAD + WAIT (1 ns) at least before the low phase and the pin's
#    ramp, as the short history's timed edges start LEAD + ramp + WAIT after that rise (from the
#    initial operating point Q takes some 0.7 ns at slow to reach VDD: the half keeper MP6 holds x
#    up until qi rises; with the pin's ramp 0.5 ns after the set-up rise Q was at 0 V there), then
#    the low phase, then the timed rise. With the pin early it falls while the clock is high (x
#    low, the pin not followed). Close: a set-up
#    pulse with the pin low (Q 0), LEAD high, then LEAD low at least, then the high phase, then the
#    timed fall; the pin's ramp no earlier than LEAD after the set-up pulse's fall (with the pin
#    early it rises while the clock is low). The setup's reference run is, as in every history,
#    the pin 0.5 ns plus half the two ramps early in the same clock. After a short low phase with
#    A and B high, x's precharge must charge m and f too and is incomplete: setup_rising grows as
#    the low phase shrinks (issue 18: slow, A, (0.0186, 0.0186), an extraction of its own: +0.1065
#    ns after 0.2086 ns of clock low, -0.0450 after 0.3, -0.0510 after 0.4, -0.0523 after 0.5).
#  midway (open runs): the same with the low phase the middle between the narrow history's and the
#    short history's least low time (WAIT plus the ramp: the timed rise then starts WAIT after the
#    set-up fall; more where the pin's ramp starts first). Why the middle: the narrow and short
#    histories check the gap's two ends; a setup that peaks inside it (the low phase trading x's
#    precharge against m's) would be missed, and the middle is the point farthest from both ends
#    (issue 18's figures fall steadily with the low time; 1.5 times the narrow phase would lie
#    outside the gap where the narrow phase is above two thirds of the short history's low time, as
#    at the clock slew 1.263 ns: 2.105 ns against 2.605 ns).
#  Cost: the narrow and midway searches run at every point checked (the default three), some 20
#    runs each, no history run.
#  A timed run after a history run starts from the history's end state: every node of the cell
#    instance and Q's net set by .ic to its voltage at the end of the hold (without uic: ngspice
#    holds them in its operating point and releases them at t = 0; an .ic that names a node ngspice
#    does not have is an error), the clock and data sources at their levels at that end, the timed
#    edges starting PRE (0.2 ns) after t = 0 at the same offsets as in the short runs. Q and the key
#    nodes (KEY_NODES: x m qi qb) at the start of the timed edges must lie within CARRY_TOL (1 mV)
#    of the history's end, or it is an error. A history run whose Q is not at the state's rail at
#    the end, or whose log lacks a node's value, is an error. The carry-over against one transient
#    (tests/4_cells/44_resim_latch_search.tcl): 20 ns of clock low, A falling 85 and 95 ps after the
#    opening edge at slow, the history run and the timed run from its end gave Q, x, m, qi and qb
#    within 10 uV and Q's arrival within 0.05 ps of the whole in one transient.
#  The entry is the greatest of its histories' values (bench::search::over_histories).
if {[info commands bench::latch::pins] eq ""} { source [file join [file dirname [file normalize [info script]]] latch.tcl] }

namespace eval bench::search {
    # Q's distance from its rail (fraction of VDD) and the arrival's pushout (fraction of the
    # reference copy's arrival) that pass.
    variable margin 0.1
    variable pushout 0.1
    # The reference copy: the pin's ramp ends this long (ns) before the clock's starts.
    variable early 0.5
    # The set-up edges: each this long (ns) before the next edge.
    variable lead 0.5
    # Q is judged this long (ns) after the later ramp (constraints) or after the pulse (pulses).
    variable after 1.0
    variable pulse_after 2.0
    # The passing end of the pulse scans: this much (ns) plus the ramp.
    variable pulse_start 0.6
    # The time step: the fastest ramp over steps_a_ramp, at most step_max (ns).
    variable steps_a_ramp 25
    variable step_max 0.002
    # The searches' points and resolution (ns).
    variable coarse 6
    variable resolution 0.0005
    # ngspice runs, runs reused and simulated copies since the last bench::search::reset.
    variable runs 0
    variable reused 0
    variable ncopies 0
    # The run folder of the searches and the run folders of earlier runs to reuse (reuse_log).
    variable rundir ""
    variable reuse {}
    # The runs of the current search, by point.
    variable memo
    array set memo {}
    # The clock histories (the header): the short runs' wait (ns) from the last set-up ramp to the
    # earlier timed ramp; the settled history's hold (ns) and the most (V) a node may move over its
    # last half; the low pulse's long history (ns); a history run's largest step, its hold over
    # hist_steps; the set-up edges' slew of a history run ("": the reference slew); the timed edges'
    # start (ns) after a history; the most (V) Q and the key nodes may lie off the history's end
    # there; the key nodes.
    variable wait 0.5
    variable settle_hold 100000.0
    variable settle_tol 0.001
    variable low_hold 1000.0
    variable hist_steps 200
    variable hist_fine 2.0
    variable hist_slew ""
    variable pre 0.2
    variable carry_tol 0.001
    variable key_nodes {x m qi qb}
    # History runs since the last bench::search::reset, the history runs by their key, the cell
    # nodes by netlist.
    variable hruns 0
    variable hmemo
    array set hmemo {}
    variable nodememo
    array set nodememo {}
}

proc bench::search::reset {} { variable runs 0; variable reused 0; variable ncopies 0; variable hruns 0 }

# The 0-100 % time of an edge whose 20-80 % time is SLEW.
proc bench::search::ramp {slew} { return [expr {$slew / 0.6}] }

# The deck's largest time step (ns): its fastest ramp over steps_a_ramp, at most step_max.
proc bench::search::step {ramps} {
    variable steps_a_ramp; variable step_max
    return [expr {min([tcl::mathfunc::min {*}$ramps] / double($steps_a_ramp), $step_max)}]
}

# The greater of value-label pairs: the pair {value label} whose value is the greatest (the first
# of equal ones). PAIRS: a list of {value label}; an empty list or a value that is not a number is
# an error.
proc bench::search::greatest {pairs} {
    if {![llength $pairs]} { error "greatest: no values" }
    set best ""
    foreach p $pairs {
        set v [lindex $p 0]
        if {![string is double -strict $v]} { error "greatest: '$v' is not a number" }
        if {$best eq "" || $v > [lindex $best 0]} { set best $p }
    }
    return $best
}

# The entry of a search made after each clock history: RESULTS a list of {history value}; returns
# {value history} of the greatest value (bench::search::greatest: the first of equal ones).
proc bench::search::over_histories {results} {
    if {![llength $results]} { error "over_histories: no history" }
    return [greatest [lmap r $results {
        if {[llength $r] != 2} { error "over_histories: '$r' is not {history value}" }
        list [lindex $r 1] [lindex $r 0]
    }]]
}

# The settle check of a history run (the header): NAMES the nodes, END and MID their values (V) at
# the end of the hold and at its middle. Returns {node moved} of the node that moved the most; one
# that moved by more than TOL (V), a value that is not a number or lists of unequal lengths are
# errors (WHAT names the run).
proc bench::search::settle_check {names end mid tol what} {
    if {![llength $names] || [llength $end] != [llength $names] || [llength $mid] != [llength $names]} {
        error "$what: [llength $names] nodes, [llength $end] end values, [llength $mid] middle values"
    }
    set worst ""; set most -1.0
    foreach n $names e $end h $mid {
        foreach v [list $e $h] { if {![string is double -strict $v]} { error "$what: node $n: '$v' is not a number" } }
        set d [expr {abs($e - $h)}]
        if {$d > $most} { set most $d; set worst $n }
    }
    if {$most > $tol} {
        error "$what: the history has not settled: node $worst moved [format %.3f [expr {1000 * $most}]] mV over the last half of the hold (at most [format %.3f [expr {1000 * $tol}]] mV)"
    }
    return [list $worst $most]
}

# The nodes of CELL's subcircuit in NETLIST that are not its pins, in lower case (ngspice's names
# inside an instance X0 are x0.<node>): every node of its X (the tokens before the first parameter
# but the last, the subcircuit's name), M (four), R, C and D (two) lines. A line of another kind
# inside the subcircuit, no .subckt CELL or two, or a subcircuit without a node are errors.
proc bench::search::cell_nodes {netlist cell} {
    variable nodememo
    set key [file normalize $netlist]
    if {[info exists nodememo($key)]} { return $nodememo($key) }
    set lines {}
    foreach l [split [bench::readfile $netlist] "\n"] {
        if {[regexp {^\s*\+(.*)$} $l -> rest]} {
            if {![llength $lines]} { error "$netlist: a continuation line first" }
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $l
        }
    }
    set in 0; set found 0; set ports {}; set nodes {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} [string tolower $l]]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "*"} continue
        if {!$in} {
            if {[lindex $w 0] eq ".subckt" && [lindex $w 1] eq [string tolower $cell]} {
                if {$found} { error "$netlist: two .subckt $cell" }
                set in 1; set found 1
                foreach t [lrange $w 2 end] { if {[string first = $t] >= 0} break; lappend ports $t }
            }
            continue
        }
        if {[lindex $w 0] eq ".ends"} { set in 0; continue }
        switch -- [string index [lindex $w 0] 0] {
            x {
                set n {}
                foreach t [lrange $w 1 end] { if {[string first = $t] >= 0} break; lappend n $t }
                if {[llength $n] < 2} { error "$netlist: an instance of $cell without nodes: $l" }
                set n [lrange $n 0 end-1]
            }
            m { set n [lrange $w 1 4] }
            r - c - d { set n [lrange $w 1 2] }
            default { error "$netlist: a line of $cell that the bench does not read: $l" }
        }
        foreach x $n { if {$x ni $ports && $x ni $nodes && $x ne "0"} { lappend nodes $x } }
    }
    if {!$found} { error "$netlist: no .subckt $cell" }
    if {$in} { error "$netlist: .subckt $cell without .ends" }
    if {![llength $nodes]} { error "$netlist: $cell has no node of its own" }
    set nodememo($key) $nodes
    return $nodes
}

# The set-up edges of a run kind (the header) with ramps R (0-100 %, ns). STATE: open or close (a
# constraint search's runs; PIN the searched pin), high_rise, high_fall or low (the pulse searches;
# PIN the first data pin, or for low each pin that falls: the pin's edges are theirs). Returns a
# dict: clk and pin, each {v0 edges} (bench::search::edge_points: the level at 0 and the edges),
# tset (ns: the end of the last set-up ramp), levels (the clock's and the pin's levels after it, 0
# or 1), q (Q's level after it). Every other data pin is held high.
proc bench::search::setup_sequence {state r} {
    variable lead
    set t1 0.2
    switch -- $state {
        open {
            # The clock up with the pin high (Q set to 1), down LEAD later (x precharged).
            set clk [list 0 [list $t1 1 $r [expr {$t1 + $r + $lead}] 0 $r]]
            set pin [list 1 {}]
            set tset [expr {$t1 + 2 * $r + $lead}]
            set q 1
        }
        close {
            # The clock up with the pin low (Q set to 0).
            set clk [list 0 [list $t1 1 $r]]
            set pin [list 0 {}]
            set tset [expr {$t1 + $r}]
            set q 0
        }
        high_rise - high_fall {
            # A clock pulse of LEAD with A low (high_rise: Q set to 0) or A and B high (high_fall: Q
            # set to 1); A rises (falls) LEAD after it.
            set up [expr {$state eq "high_rise"}]
            set clk [list 0 [list $t1 1 $r [expr {$t1 + $r + $lead}] 0 $r]]
            set ta [expr {$t1 + 2 * $r + 2 * $lead}]
            set pin [list [expr {1 - $up}] [list $ta $up $r]]
            set tset [expr {$ta + $r}]
            set q [expr {1 - $up}]
        }
        low {
            # The clock rises with the data pins high (Q 1, x low); the case's pins fall LEAD later,
            # the clock high (with A high, x stays joined to m through MN0: the pulse must precharge
            # m too).
            set clk [list 0 [list $t1 1 $r]]
            set ta [expr {$t1 + $r + $lead}]
            set pin [list 1 [list $ta 0 $r]]
            set tset [expr {$ta + $r}]
            set q 1
        }
        default { error "setup_sequence: '$state' is none of open, close, high_rise, high_fall, low" }
    }
    set levels {}
    foreach s [list $clk $pin] {
        lassign $s v edges
        foreach {t l rr} $edges { set v $l }
        lappend levels $v
    }
    return [dict create clk $clk pin $pin tset $tset levels $levels q $q]
}

# The short history (the header): the set-up edges in the timed run itself.
proc bench::search::short {} { return [dict create label short] }

# The clock-phase histories of KIND's runs at the clock slew CSLEW (the header): narrow, the clock's
# phase before the timed clock edge (open: the low phase before the rise; close: the high phase
# before the fall) the Liberty's own minimum pulse width of the clock pin (LC's min_pulse_width_low
# or _high), but never less than the least that whole ramps of CSLEW make (the ramp: the phase's
# first ramp ends as the timed one starts); and, for open runs, midway, the middle between the
# narrow history's phase and the short history's least low time (WAIT plus the ramp). Returns a
# list of dicts: label, phase (ns), attr (the Liberty attribute), liberty (its value, ns), least
# (ns), raised (1 when the Liberty's value was below the least), short (ns, midway only). The
# attribute missing, or not a positive number, is an error.
proc bench::search::phase_histories {lc kind cslew} {
    variable wait
    set p [bench::latch::pins $lc]
    set clk [dict get $p clk]
    switch -- $kind {
        open { set attr min_pulse_width_low }
        close { set attr min_pulse_width_high }
        default { error "phase_histories: kind '$kind' is neither close nor open" }
    }
    set pg [bench::lib::pin $lc $clk]
    if {![bench::lib::has_attr $pg $attr]} { error "Liberty: the clock pin $clk has no $attr (the narrow clock history of the $kind runs has that phase)" }
    set lv [bench::lib::attr $pg $attr]
    if {![string is double -strict $lv] || $lv <= 0} { error "Liberty: the clock pin's $attr '$lv' is not a positive number (the narrow clock history of the $kind runs has that phase)" }
    set least [ramp $cslew]
    set w [expr {max($lv, $least)}]
    set out [list [dict create label narrow phase $w attr $attr liberty $lv least $least raised [expr {$lv < $least}]]]
    if {$kind eq "open"} {
        set ls [expr {$wait + $least}]
        lappend out [dict create label midway phase [expr {($w + $ls) / 2.0}] attr $attr liberty $lv least $least raised 0 short $ls]
    }
    return $out
}

# The clock's and the pin's times of a run after a clock-phase history (the header): KIND's timed
# clock edge crosses 50 % PHASE (ns) after the phase's first edge does; OFF the pin's crossing before
# the clock's; RD and RC the pin's and the clock's ramps (0-100 %, ns). open: the clock rises with
# the pin high (Q set to 1) and stays high LEAD + WAIT (1 ns) at least, before both the phase's
# first ramp and the pin's ramp start: from the initial operating point Q takes some 0.7 ns at slow
# to reach VDD (the half keeper MP6 holds x up until qi rises; with the clock falling 0.5 ns after
# the set-up rise, a fast fall and a low phase of 0.29 ns, Q was at 0.09 V at the timed rise), and
# in the short history too the timed edges start LEAD + ramp + WAIT after that rise; then the low
# phase, PHASE before the timed rise. close: the clock rises with the pin low (Q set to 0: it is 0
# from the operating point on), falls LEAD later, stays low LEAD at least, rises PHASE before the
# timed fall; the pin's ramp no earlier than LEAD after the set-up pulse's fall. With the pin early
# it moves while the clock is in its set-up level (open: the clock high and x low, the falling pin
# not followed; close: the clock low). The first set-up ramp starts at 0.2 ns; every clock edge is
# a ramp of RC. Returns a dict: c0 (the clock at 0), cset (its edges
# before the timed one, bench::search::edge_points), cl (its level after them), tc td (ns, the
# clock's and the pin's timed 50 % crossings), t0 (ns, the start of the earlier timed ramp). A
# phase less than RC (its ramps could not reach the rail) is an error.
proc bench::search::phase_edges {kind phase off rd rc} {
    variable lead; variable wait
    if {![string is double -strict $phase] || $phase < $rc * (1 - 1e-9)} { error "phase_edges: a phase of '$phase' ns, less than the clock's ramp $rc ns" }
    # Times with the timed clock crossing at 0, shifted after.
    set tc 0.0
    set td [expr {-$off}]
    set tp [expr {$td - $rd / 2.0}]
    set tq [expr {$tc - $phase - $rc / 2.0}]
    switch -- $kind {
        open {
            set tr1 [expr {min($tq, $tp) - $lead - $wait}]
            set first [expr {$tr1 - $rc}]
            set cset [list $first 1 $rc $tq 0 $rc]
            set cl 0
        }
        close {
            set tfe [expr {min($tq, $tp) - $lead}]
            set first [expr {$tfe - 2 * $rc - $lead}]
            set cset [list $first 1 $rc [expr {$tfe - $rc}] 0 $rc $tq 1 $rc]
            set cl 1
        }
        default { error "phase_edges: kind '$kind' is neither close nor open" }
    }
    set sh [expr {0.2 - $first}]
    set out {}
    foreach {t l r} $cset { lappend out [expr {$t + $sh}] $l $r }
    set tc [expr {$tc + $sh}]; set td [expr {$td + $sh}]
    return [dict create c0 0 cset $out cl $cl tc $tc td $td t0 [expr {min($tc - $rc / 2.0, $td - $rd / 2.0)}]]
}

# A history run (the header): the set-up edges of STATE (bench::search::setup_sequence; PIN the
# searched pin, the first data pin for a high pulse state, or the pins that fall for the low state:
# a list of one or more; every other data pin high), ramps of the history slew, then the
# levels held HOLD ns; with SETTLE the settle check. Two ngspice runs: the start, the set-up edges
# and the first HIST_FINE ns of the hold at the timed runs' step (a steps_a_ramp-th of the ramp, at
# most step_max), and the rest of the hold from the start's end state (.ic of every cell node and
# Q, as a timed run after a history), at a HIST_STEPS-th of the rest. Once a corner, netlist,
# state, pin and hold (bench::search::hmemo). Returns a dict: label (settled with SETTLE, else
# long), state pin hold slew, levels (the clock's and the pin's, 0 or 1), nodes (the cell's nodes)
# and ends (their values at the end, V, as ngspice printed them), qe (Q's), moved ({node V} of the
# settle check, or {}), name (the decks' name, NAME_start and NAME_hold).
proc bench::search::history {dir corner cell netlist lc state pin hold settle} {
    variable hmemo; variable hist_slew; variable hist_steps; variable hist_fine; variable settle_tol
    variable margin; variable hruns
    set key [list [file normalize $dir] $corner $cell [file normalize $netlist] $state $pin $hold $settle $hist_slew $hist_steps $hist_fine]
    if {[info exists hmemo($key)]} { return $hmemo($key) }
    set vdd [swelk::table::corner $corner vdd]
    set p [bench::latch::pins $lc]
    set clk [dict get $p clk]
    if {![llength $pin] || ([llength $pin] > 1 && $state ne "low")} { error "history: the pins '$pin' for a $state history (one pin; the low state one or more)" }
    foreach x $pin { if {$x ni [dict get $p data]} { error "history: $x is not a data pin of the latch ([dict get $p data])" } }
    if {![string is double -strict $hold] || $hold < 2 * $hist_fine} { error "history: a hold of '$hold' ns, not a time of at least twice the fine start ($hist_fine ns)" }
    set slew [expr {$hist_slew eq "" ? [lindex [bench::refpoint $lc] 0] : $hist_slew}]
    set r [ramp $slew]
    set s [setup_sequence $state $r]
    set nodes [cell_nodes $netlist $cell]
    set idx [lsearch -all $nodes *]
    set name hist_${state}_[join $pin _]_[string map {. p} [format %g $hold]]
    set what "history run: $state, $pin, the set-up edges (ramps of $slew ns) then the levels held $hold ns"
    # The start: the set-up edges and HIST_FINE ns of the levels.
    set t1 [expr {[dict get $s tset] + $hist_fine}]
    set pw [dict create $clk [edge_points $vdd {*}[dict get $s clk]]]
    foreach d [dict get $p data] {
        dict set pw $d [expr {$d in $pin ? [edge_points $vdd {*}[dict get $s pin]] : [edge_points $vdd 1 {}]}]
    }
    set meas [list ".meas tran qe_@K@ find v(@Q@) at=[t $t1]"]
    foreach i $idx n $nodes { lappend meas ".meas tran he${i}_@K@ find v(x@K@.$n) at=[t $t1]" }
    lassign [deck $dir ${name}_start $corner $cell $netlist $lc [load $lc] "$what: the start, $hist_fine ns held" \
                 [list [dict create pwl $pw meas $meas]] [list $r] $t1 {} {}] m
    set where "[file join $dir ${name}_start] ($what)"
    set ends1 [bench::need $m [lmap i $idx { format he%d_0 $i }] $where]
    lassign [bench::need $m qe_0 $where] qe1
    # The rest of the hold, from the start's end state.
    lassign [dict get $s levels] cl pl
    set pw [dict create $clk [edge_points $vdd $cl {}]]
    foreach d [dict get $p data] { dict set pw $d [edge_points $vdd [expr {$d in $pin ? $pl : 1}] {}] }
    set ic {}
    foreach n $nodes v $ends1 { lappend ic $n $v }
    set t2 [expr {$hold - $hist_fine}]
    set tm [expr {$hold / 2.0 - $hist_fine}]
    set meas [list ".meas tran qe_@K@ find v(@Q@) at=[t $t2]" ".meas tran qm_@K@ find v(@Q@) at=[t $tm]"]
    foreach i $idx n $nodes {
        lappend meas ".meas tran he${i}_@K@ find v(x@K@.$n) at=[t $t2]" ".meas tran hm${i}_@K@ find v(x@K@.$n) at=[t $tm]"
    }
    lassign [deck $dir ${name}_hold $corner $cell $netlist $lc [load $lc] "$what: the rest, [bench::g $t2] ns from the start's end" \
                 [list [dict create pwl $pw meas $meas ic [dict create ic $ic q $qe1]]] [list $r] $t2 {} {} [expr {$t2 / double($hist_steps)}]] m
    incr hruns 2
    set where "[file join $dir ${name}_hold] ($what)"
    set ends [bench::need $m [lmap i $idx { format he%d_0 $i }] $where]
    set mids [bench::need $m [lmap i $idx { format hm%d_0 $i }] $where]
    lassign [bench::need $m {qe_0 qm_0} $where] qe qm
    set want [dict get $s q]
    if {$want ? $qe < (1 - $margin) * $vdd : $qe > $margin * $vdd} {
        error "$where: Q at [bench::g $qe] V at the end of the hold, not at [expr {$want ? "VDD" : "VSS"}]"
    }
    set moved {}
    if {$settle} {
        set moved [settle_check [concat $nodes Q] [concat $ends $qe] [concat $mids $qm] $settle_tol $where]
    }
    set h [dict create label [expr {$settle ? "settled" : "long"}] state $state pin $pin hold $hold slew $slew \
               levels [dict get $s levels] nodes $nodes ends $ends qe $qe moved $moved name $name]
    set hmemo($key) $h
    return $h
}

# The timed run's start after history H (a bench::search::history dict) of STATE and PIN: a dict
# with ic (the copy's initial conditions: {node value ...} of the cell's nodes, and q, Q's) and
# levels ({clock pin}, 0 or 1). A history of another state or pin is an error.
proc bench::search::carried {h state pin} {
    if {[dict get $h state] ne $state || [dict get $h pin] ne $pin} {
        error "a history of [dict get $h state] $pin for a run of $state $pin"
    }
    set ic {}
    foreach n [dict get $h nodes] v [dict get $h ends] { lappend ic $n $v }
    return [dict create ic $ic q [dict get $h qe] levels [dict get $h levels]]
}

# The key nodes' measurements of a run (at the start of the timed edges T0 and at the end TE, ns)
# and their check after a history H (the header): Q's value QPRE and each key node's at T0 within
# carry_tol of the history's end.
proc bench::search::key_meas {netlist cell t0 te} {
    variable key_nodes
    set nodes [cell_nodes $netlist $cell]
    set out {}
    foreach n $key_nodes {
        if {$n ni $nodes} { error "$netlist: $cell has no node $n (the key nodes: $key_nodes)" }
        lappend out ".meas tran k_${n}_pre_@K@ find v(x@K@.$n) at=[t $t0]" ".meas tran k_${n}_end_@K@ find v(x@K@.$n) at=[t $te]"
    }
    return $out
}
proc bench::search::key_values {m where} {
    variable key_nodes
    set out {}
    foreach n $key_nodes {
        dict set out $n [bench::need $m [list k_${n}_pre_0 k_${n}_end_0] $where]
    }
    return $out
}
proc bench::search::carry_check {h qpre keys where} {
    variable carry_tol
    set end [dict create Q [dict get $h qe]]
    foreach n [dict get $h nodes] v [dict get $h ends] { dict set end $n $v }
    set now [dict create Q $qpre]
    dict for {n v} $keys { dict set now $n [lindex $v 0] }
    dict for {n v} $now {
        if {![dict exists $end $n]} { error "$where: no history value of $n" }
        if {abs($v - [dict get $end $n]) > $carry_tol} {
            error "$where: $n at [bench::g $v] V at the start of the timed edges, [bench::g [dict get $end $n]] V at the end of the [dict get $h label] history (at most [format %.3f [expr {1000 * $carry_tol}]] mV apart): the state was not carried"
        }
    }
}

# ---------------------------------------------------------------------------------------------
# PWL text of points {t v ...} (ns, V): times must not decrease; a repeated point is dropped, a
# time repeated with another level is an error.
proc bench::search::pwl {points} {
    set out {}
    set lt ""; set lv ""
    foreach {t v} $points {
        if {$lt ne ""} {
            if {$t < $lt - 1e-12} { error "pwl: time $t ns before $lt ns" }
            if {abs($t - $lt) <= 1e-12} {
                if {abs($v - $lv) > 1e-12} { error "pwl: two levels at $t ns" }
                continue
            }
        }
        lappend out [format %.6fn $t] [format %.6g $v]
        set lt $t; set lv $v
    }
    return [join $out " "]
}

# The points of a pin that starts at level V0 (0 or 1) and has EDGES {start level ramp ...} (ns).
proc bench::search::edge_points {vdd v0 edges} {
    set pts [list 0 [expr {$v0 * $vdd}]]
    set lv $v0
    foreach {t l r} $edges {
        lappend pts $t [expr {$lv * $vdd}] [expr {$t + $r}] [expr {$l * $vdd}]
        set lv $l
    }
    return $pts
}

# The points of a clock pulse (ns, V) whose leading ramp crosses 50 % at T0 and whose trailing ramp
# crosses it W later, ramps R (0-100 %); SENSE high (0, VDD, 0) or low (VDD, 0, VDD). A pulse
# narrower than R rises at the ramp's rate for W, holds until the trailing ramp's line meets it
# and falls along that line (see the header). W must exceed R / 2.
proc bench::search::pulse_points {sense t0 w r vdd} {
    if {$w <= $r / 2.0} { error "pulse_points: a pulse of $w ns with ramps of $r ns never crosses 50 %" }
    set ts [expr {$t0 - $r / 2.0}]
    set top [expr {min($w, $r) / $r}]
    if {$w >= $r} {
        set shape [list $ts 0 [expr {$ts + $r}] 1 [expr {$ts + $w}] 1 [expr {$ts + $w + $r}] 0]
    } else {
        set shape [list $ts 0 [expr {$ts + $w}] $top [expr {$ts + $r}] $top [expr {$ts + $w + $r}] 0]
    }
    set out {}
    foreach {t f} $shape { lappend out $t [expr {($sense eq "high" ? $f : 1.0 - $f) * $vdd}] }
    return $out
}

# ---------------------------------------------------------------------------------------------
# The Liberty facts the searches use: Q's smallest delay-table load (pF) and the index of its
# delay tables' input slews (ns), from the clock arc's cell_rise.
proc bench::search::q_table {lc} {
    set p [bench::latch::pins $lc]
    set t [bench::lib::timing $lc [dict get $p out] [dict get $p clk]]
    return [lrange [bench::lib::table [bench::lib::group $t cell_rise]] 0 1]
}
proc bench::search::load {lc} {
    lassign [q_table $lc] i1 i2
    return [tcl::mathfunc::min {*}$i2]
}
# The pulse searches' slews: the delay index's slews up to the reference slew.
proc bench::search::pulse_slews {lc} {
    lassign [q_table $lc] i1 i2
    lassign [bench::refpoint $lc] rslew
    set out {}
    foreach s $i1 { if {$s <= $rslew * (1 + 1e-9)} { lappend out $s } }
    if {![llength $out]} { error "Liberty: no delay index slew up to the reference slew $rslew ns" }
    return $out
}

# ---------------------------------------------------------------------------------------------
# ngspice on DIR/NAME.sp, like bench::ngspice but for measurements that may find nothing: a
# measurement named in MAYFAIL (glob patterns) whose level was never crossed is reported, not an
# error. Returns {measures failed}: the measurement dict (bench::measures) and the names that found
# nothing. Any other error line, a failed measurement of another name or a non-zero exit is an error.
proc bench::search::ngspice {dir name mayfail} {
    variable runs; variable reused
    if {[reuse_log $dir $name]} {
        incr reused
        set rc 0
    } else {
        bench::spiceinit $dir
        set ::env(PDK) ihp-sg13g2
        set cwd [pwd]
        cd $dir
        set rc [catch {exec ngspice -b $name.sp -o $name.log 2>@1} out]
        cd $cwd
        incr runs
    }
    set log ""
    if {[file exists [file join $dir $name.log]]} { set log [bench::readfile [file join $dir $name.log]] }
    if {$rc} { error "ngspice failed on $dir/$name.sp: $out [string range $log end-800 end]" }
    set failed {}
    foreach l [split $log "\n"] {
        if {[regexp {^\s*Error: measure\s+(\S+)\s} $l -> m]} {
            set ok 0
            foreach p $mayfail { if {[string match $p $m]} { set ok 1 } }
            if {!$ok} { error "ngspice on $dir/$name.sp: $l" }
            lappend failed $m
            continue
        }
        if {[regexp {^\s*\.meas\S*\s+tran\s+(\S+)\s.*failed!\s*$} $l -> m]} {
            if {$m ni $failed} { error "ngspice on $dir/$name.sp: $l" }
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)} $l] || [regexp -nocase {measure.*failed|failed.*measure} $l]
            || [regexp {could not find|not found|singular matrix|Timestep too small|non-existent node} $l]} {
            error "ngspice on $dir/$name.sp: $l"
        }
    }
    return [list [bench::measures $log] $failed]
}

# Reuse of earlier runs (scripts/bench/latch_search.tcl -reuse): when bench::search::reuse lists
# run folders of earlier runs of the bench, a deck DIR/NAME.sp whose path below bench::search::
# rundir names, in one of them, a deck of the very same text with its ngspice log beside it is not
# run again: that log is copied beside it and read as if ngspice had written it. Returns 1 when it
# did so.
proc bench::search::reuse_log {dir name} {
    variable reuse; variable rundir
    if {![llength $reuse] || $rundir eq ""} { return 0 }
    set here [file normalize [file join $dir $name.sp]]
    set root [file normalize $rundir]
    if {[string first $root/ $here] != 0} { return 0 }
    set rel [string range $here [expr {[string length $root] + 1}] end]
    set text [bench::readfile $here]
    foreach r $reuse {
        set old [file join $r $rel]
        set log "[file rootname $old].log"
        if {[file isfile $old] && [file isfile $log] && [bench::readfile $old] eq $text} {
            file copy -force $log [file join $dir $name.log]
            return 1
        }
    }
    return 0
}

# Writes and runs one deck of copies. COPIES: a list of dicts, each with pwl (pin -> points) and
# meas (measurement lines, in which @K@ stands for the copy's number, @Q@ for its output net, @P@
# for a pin's net as @P:pin@), and, for a run after a history, ic (a dict of bench::search::
# carried: .ic lines of the copy's cell nodes and its output net). RAMPS: every ramp of the deck
# (ns); TEND: the last measured time (ns); EXTRA: measurement lines of the deck. STEP: the largest
# time step (ns), "" for bench::search::step of RAMPS. Returns {measures failed} of
# bench::search::ngspice.
proc bench::search::deck {dir name corner cell netlist lc load what copies ramps tend extra mayfail {step ""}} {
    variable ncopies
    file mkdir $dir
    set p [bench::latch::pins $lc]
    set pins [concat [list [dict get $p clk]] [dict get $p data]]
    set out [dict get $p out]
    set f [bench::common_fields $corner $cell $netlist [dict create [dict get $p clk] c {*}[concat {*}[lmap d [dict get $p data] {list $d [string tolower $d]}]] $out q VDD vdd VSS vss]]
    set lines {}; set meas {}
    set k 0
    foreach c $copies {
        set map [dict create VDD vdd VSS vss $out q_$k]
        foreach pin $pins { dict set map $pin [net $pin $k] }
        lappend lines "* copy $k"
        foreach pin $pins {
            lappend lines "V[net $pin $k] [net $pin $k] 0 PWL([pwl [dict get $c pwl $pin]])"
        }
        lappend lines "X$k [bench::pins_line $netlist $cell $map] $cell" "Cl$k q_$k 0 ${load}p"
        if {[dict exists $c ic]} {
            foreach {n v} [dict get $c ic ic] { lappend lines ".ic v(x$k.$n)=$v" }
            lappend lines ".ic v(q_$k)=[dict get $c ic q]"
        }
        set sub [list @K@ $k @Q@ q_$k]
        foreach pin $pins { lappend sub @P:$pin@ [net $pin $k] }
        foreach m [dict get $c meas] { lappend meas [string map $sub $m] }
        incr k
        incr ncopies
    }
    set st [expr {$step eq "" ? [step $ramps] : $step}]
    dict set f WHAT $what
    dict set f COPIES [join $lines "\n"]
    dict set f MEAS [join [concat $meas $extra] "\n"]
    dict set f STEP [format %.6g $st]
    # The stop time: bench::stop_time (20.5 steps after the last measured time). The copies' ramps
    # start off any common grid, and ngspice's walk can still meet the stop time within 1e-21 s and
    # stop with "Timestep too small" there (seen at 6.493 ns with 2 ps steps: every odd multiple of
    # half a step failed, every other time passed). A run that stops so at its stop time, after
    # every measured time, runs again with the stop time a third of a step later, at most twice.
    # ngspice prints that time to six significant digits: it is the stop time when it lies within
    # 1e-5 of it, relatively (5.55684 ns printed for a stop time of 5.556845 ns, a narrow-history
    # run at slow; the 1e-6 ns first used here took it for another time and stopped the bench).
    # With -reuse, each of the three decks is looked for first (the run reused may have stopped
    # so at the first stop time).
    set texts {}
    foreach extra_steps {0 0.33 0.66} {
        set tstop [expr {[bench::stop_time $tend $st] + $extra_steps * $st}]
        dict set f TSTOP [format %.10g $tstop]
        lappend texts $tstop [bench::fill latch_search.sp $f]
    }
    foreach {tstop text} $texts {
        bench::writefile [file join $dir $name.sp] $text
        if {[reuse_log $dir $name]} { return [ngspice $dir $name $mayfail] }
    }
    foreach {tstop text} $texts {
        bench::writefile [file join $dir $name.sp] $text
        if {![catch {ngspice $dir $name $mayfail} res]} { return $res }
        if {![regexp {Timestep too small; time = ([-0-9.eE+]+)} $res -> tt] || abs($tt * 1e9 - $tstop) > max(1e-6, 1e-5 * $tstop)} { error $res }
    }
    error $res
}
proc bench::search::net {pin k} { return "[string tolower $pin]_$k" }
proc bench::search::t {ns} { return [format %.6fn $ns] }

# ---------------------------------------------------------------------------------------------
# One constraint run. KIND close (the pin rises against the clock's fall) or open (the pin falls
# against the clock's rise); OFF (ns): the pin's 50 % crossing before the clock's; HIST the clock's
# history (bench::search::short, or a bench::search::history of KIND and PIN). Returns a dict: off,
# delay (ns: Q's arrival, from the pin's crossing (close) or the clock's (open), "" when Q never
# arrived), qpre (V, Q at the start of the timed edges), qend (V, Q at the end), qext (V, Q's
# extreme from the start of the earlier timed ramp to the end: the highest in close runs, the
# lowest in open runs), keys (key node -> {V at the start, V at the end}).
proc bench::search::constraint_run {dir name corner cell netlist lc kind pin dslew cslew off hist} {
    variable early; variable after; variable margin; variable wait; variable pre
    set vdd [swelk::table::corner $corner vdd]
    set p [bench::latch::pins $lc]
    set clk [dict get $p clk]
    if {$pin ni [dict get $p data]} { error "$pin is not a data pin of the latch ([dict get $p data])" }
    set rd [ramp $dslew]; set rc [ramp $cslew]
    set omax [expr {$early + ($rd + $rc) / 2.0}]
    if {abs($off) > $omax * (1 + 1e-9)} { error "constraint_run: offset $off ns outside +-$omax ns" }
    if {$kind eq "close"} {
        set cedge fall; set dedge rise; set c1 0; set d1 1
    } elseif {$kind eq "open"} {
        set cedge rise; set dedge fall; set c1 1; set d1 0
    } else { error "constraint_run: kind '$kind' is neither close nor open" }
    set label [dict get $hist label]
    set copy [dict create]
    set phase ""
    if {$label eq "short"} {
        # The set-up edges (ramps of the clock slew: the clock up at 0.2 ns; close: Q set to 0;
        # open: down LEAD later, Q set to 1, x precharged); the earlier timed ramp starts WAIT
        # after the last of them.
        set s [setup_sequence $kind $rc]
        lassign [dict get $s clk] c0 cset
        lassign [dict get $s pin] d0 dset
        lassign [dict get $s levels] cl dl
        set t0 [expr {[dict get $s tset] + $wait}]
    } elseif {[dict exists $hist phase]} {
        # A clock phase of its own before the timed clock edge (bench::search::phase_edges).
        set phase [dict get $hist phase]
        set e [phase_edges $kind $phase $off $rd $rc]
        foreach k {c0 cset cl tc td t0} { set $k [dict get $e $k] }
        set d0 [expr {1 - $d1}]; set dl $d0; set dset {}
    } else {
        # After a history run: its end state by .ic, the sources at its levels, the earlier timed
        # ramp PRE after t = 0.
        dict set copy ic [carried $hist $kind $pin]
        lassign [dict get $copy ic levels] c0 d0
        set cl $c0; set dl $d0
        set cset {}; set dset {}
        set t0 $pre
    }
    if {$cl != 1 - $c1 || $dl != 1 - $d1} { error "constraint_run: the clock at $cl and $pin at $dl before the timed edges of a $kind run" }
    if {$phase eq ""} {
        set tc [expr {$t0 + max($off + $rd / 2.0, $rc / 2.0)}]
        set td [expr {$tc - $off}]
    }
    set te [expr {max($td + $rd / 2.0, $tc + $rc / 2.0) + $after}]
    set hi [expr {(1 - $margin) * $vdd}]; set lo [expr {$margin * $vdd}]
    set pw [dict create $clk [edge_points $vdd $c0 [concat $cset [list [expr {$tc - $rc / 2.0}] $c1 $rc]]]]
    foreach d [dict get $p data] {
        dict set pw $d [expr {$d eq $pin ? [edge_points $vdd $d0 [concat $dset [list [expr {$td - $rd / 2.0}] $d1 $rd]]] : [edge_points $vdd 1 {}]}]
    }
    if {$kind eq "close"} {
        set meas [list ".meas tran arr_@K@ when v(@Q@)=[bench::g $hi] rise=1 td=[t $t0]" \
                      ".meas tran qext_@K@ max v(@Q@) from=[t $t0] to=[t $te]"]
    } else {
        set meas [list ".meas tran arr_@K@ when v(@Q@)=[bench::g $lo] fall=1 td=[t $t0]" \
                      ".meas tran qext_@K@ min v(@Q@) from=[t $t0] to=[t $te]"]
    }
    lappend meas ".meas tran qpre_@K@ find v(@Q@) at=[t $t0]" ".meas tran qend_@K@ find v(@Q@) at=[t $te]"
    lappend meas {*}[key_meas $netlist $cell $t0 $te]
    # The timed ramps' 20-80 % times.
    set v20 [bench::g [expr {0.2 * $vdd}]]; set v80 [bench::g [expr {0.8 * $vdd}]]
    foreach {key pn e up td0 r} [list s_d [net $pin 0] $dedge $d1 $td $rd s_c [net $clk 0] $cedge $c1 $tc $rc] {
        set a [expr {$up ? $v20 : $v80}]; set b [expr {$up ? $v80 : $v20}]
        set from [t [expr {$td0 - $r}]]
        lappend meas ".meas tran $key trig v($pn) val=$a $e=1 td=$from targ v($pn) val=$b $e=1 td=$from"
    }
    if {$phase ne ""} {
        # The clock's phase before the timed edge, 50 % to 50 %.
        set v50 [bench::g [expr {0.5 * $vdd}]]
        set from [t [expr {$tc - $phase - $rc}]]
        set e1 [expr {$c1 ? "fall" : "rise"}]
        lappend meas ".meas tran w_ph trig v([net $clk 0]) val=$v50 $e1=1 td=$from targ v([net $clk 0]) val=$v50 $cedge=1 td=$from"
    }
    dict set copy pwl $pw
    dict set copy meas $meas
    set what "$kind run after the $label history: $pin [expr {$d1 ? "rising" : "falling"}] at slew $dslew ns, [format %.6f $off] ns before the clock's [expr {$c1 ? "rising" : "falling"}] edge at slew $cslew ns"
    lassign [deck $dir $name $corner $cell $netlist $lc [load $lc] $what [list $copy] [list $rd $rc] $te {} {arr_*}] m failed
    foreach {key want} [list s_d $dslew s_c $cslew] {
        set s [expr {[lindex [bench::need $m $key "$dir/$name"] 0] * 1e9}]
        if {abs($s - $want) > 0.01 * $want} { error "$dir/$name: the bench's $key is $s ns, asked for $want ns" }
    }
    if {$phase ne ""} {
        set w [expr {[lindex [bench::need $m w_ph "$dir/$name"] 0] * 1e9}]
        if {abs($w - $phase) > 1e-4} { error "$dir/$name: the clock's phase before the timed edge is [format %.6f $w] ns, asked for [format %.6f $phase] ns" }
    }
    lassign [bench::need $m {qpre_0 qend_0 qext_0} "$dir/$name"] qpre qend qext
    set keys [key_values $m "$dir/$name"]
    if {$label ne "short" && $phase eq ""} { carry_check $hist $qpre $keys "$dir/$name" }
    if {$kind eq "close" ? $qpre > $lo : $qpre < $hi} {
        error "$dir/$name: Q at [bench::g $qpre] V before the timed edges, not set to [expr {$kind eq "close" ? 0 : 1}]"
    }
    if {[dict exists $m arr_0]} {
        set delay [expr {[dict get $m arr_0] * 1e9 - ($kind eq "close" ? $td : $tc)}]
        if {$delay <= 0} { error "$dir/$name: Q arrived [bench::g $delay] ns after the edge that moves it" }
    } elseif {"arr_0" in $failed} {
        set delay ""
    } else { error "$dir/$name: no measurement arr_0" }
    return [dict create off $off delay $delay qpre $qpre qend $qend qext $qext keys $keys]
}

# The searches' measures of a constraint run R (a constraint_run dict) at supply VDD: a number
# that is 0 or less when the check passes and greater when it fails, and that moves smoothly with
# the offset where the run's outcome does (the refinement interpolates it). Each part is scaled to
# lie near -1 when it passes by all it can and near 1 when it fails by all it can (bench::search::
# scaled), so that between two such runs the interpolated point is the bracket's middle.
#  setup: the greater of 1 / (1 + pushout) - dref / delay (0 or less: the arrival no more than
#    pushout later than DREF; a Q that never arrives counts as an infinite delay) and Q's distance
#    short of its new rail's band at the end, as a fraction of VDD.
#  hold: Q's extreme beyond its old rail's band, as a fraction of VDD.
proc bench::search::setup_metric {kind r vdd dref} {
    variable margin; variable pushout
    set d [dict get $r delay]
    set lim [expr {1.0 / (1 + $pushout)}]
    set a [scaled [expr {$lim - ($d eq "" ? 0.0 : $dref / $d)}] [expr {1.0 - $lim}] $lim]
    set q [expr {[dict get $r qend] / $vdd}]
    set b [scaled [expr {$kind eq "close" ? (1 - $margin) - $q : $q - $margin}] $margin [expr {1 - $margin}]]
    return [expr {max($a, $b)}]
}
proc bench::search::hold_metric {kind r vdd} {
    variable margin
    set q [expr {[dict get $r qext] / $vdd}]
    return [scaled [expr {$kind eq "close" ? $q - $margin : (1 - $margin) - $q}] $margin [expr {1 - $margin}]]
}
# G over PASS where it is 0 or less (PASS: the most by which it can pass), over FAIL where greater.
proc bench::search::scaled {g pass fail} {
    return [expr {$g <= 0 ? $g / $pass : $g / $fail}]
}

# ---------------------------------------------------------------------------------------------
# The two stages of every search. CMD is a command prefix that takes a point and returns its
# measure (0 or less: passes).
# The scan: POINTS in order from the passing end; the first must pass. Stops at the first failing
# point; returns {p gp f gf}: the last passing point and its measure, the first failing one and its
# measure. No failing point is an error.
proc bench::search::scan {cmd points what} {
    set p ""
    foreach x $points {
        set g [{*}$cmd $x]
        if {$g > 0} {
            if {$p eq ""} { error "$what: the passing end [format %.6f $x] ns fails" }
            return [list $p $gp $x $g]
        }
        set p $x; set gp $g
    }
    error "$what: every point of the scan passes, down to [format %.6f $p] ns"
}
# The bracket that the runs so far give to the measure CMD: POINTS (CMD's points that have run,
# or need none) in order from the passing end; the last passing one before the first failing one,
# and their measures: {p gp f gf}. No failing point is an error.
proc bench::search::known {cmd points what} {
    set p ""
    foreach x $points {
        set g [{*}$cmd $x]
        if {$g > 0} {
            if {$p eq ""} { error "$what: the passing end [format %.6f $x] ns fails" }
            return [list $p $gp $x $g]
        }
        set p $x; set gp $g
    }
    error "$what: no failing point"
}

# The refinement of one or more searches side by side. SEARCHES: a list of {what cmd points}: the
# measure CMD and the command POINTS that lists its points run so far in order from the passing end
# (bench::search::known takes them). Each round, every search whose bracket (from all the runs so
# far, its own and the others': the setup's and the hold's of one kind share their runs) is wider
# than the resolution runs one point: the secant of its own last two points, where that lies inside
# the bracket (false position between the bracket's ends in its first round), or the bracket's
# middle where it does not or where the bracket is not at most half as wide as two of its rounds
# before. Every point lies at least half the resolution from both ends. A point that has run is not
# run again. Returns a list of {p f rounds}, one a search.
proc bench::search::refine {searches} {
    variable resolution
    set n [llength $searches]
    # Each search's widths (its brackets' widths, a round each) and own points {x g}.
    set widths [lrepeat $n {}]
    set own [lrepeat $n {}]
    set out [lrepeat $n {}]
    set round 0
    while 1 {
        set todo 0
        set k 0
        foreach s $searches {
            lassign $s what cmd points
            lassign [known $cmd [{*}$points] $what] p gp f gf
            set w [expr {abs($f - $p)}]
            if {$w <= $resolution} {
                lset out $k [list $p $f $round]
                incr k
                continue
            }
            incr todo
            set hist [lindex $widths $k]
            set mine [lindex $own $k]
            set x ""
            if {[llength $mine] >= 2} {
                lassign [lindex $mine end-1] x1 g1
                lassign [lindex $mine end] x2 g2
                if {$g1 != $g2} { set x [expr {$x2 - $g2 * ($x2 - $x1) / ($g2 - $g1)}] }
            } else {
                set x [expr {$p + ($f - $p) * (-$gp) / ($gf - $gp)}]
            }
            if {$x eq "" || ($x - $p) * ($x - $f) > 0
                || ([llength $hist] >= 2 && $w > 0.5 * [lindex $hist end-1])} {
                set x [expr {($p + $f) / 2.0}]
            }
            lset widths $k [lappend hist $w]
            set dir [expr {$f > $p ? 1.0 : -1.0}]
            set lo [expr {$p + $dir * $resolution / 2.0}]; set hi [expr {$f - $dir * $resolution / 2.0}]
            if {($x - $lo) * $dir < 0} { set x $lo }
            if {($hi - $x) * $dir < 0} { set x $hi }
            lset own $k [lappend mine [list $x [{*}$cmd $x]]]
            incr k
        }
        if {!$todo} break
        if {[incr round] > 40} { error "the refinement did not close in 40 rounds: [join [lmap s $searches {lindex $s 0}] {, }]" }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# The setup and hold of one pin at one point (DSLEW the pin's slew, CSLEW the clock's), from KIND's
# runs (close: setup_falling and hold_falling rise_constraint; open: setup_rising and hold_rising
# fall_constraint) after the clock history HIST (bench::search::short or a history run's dict).
# The coarse scans step by a COARSE-th of the span from +omax to -omax (omax: 0.5 ns plus half the
# two ramps); a point run once serves both scans. Returns a dict: history (HIST's label), setup hold
# (ns), dref (ns, the reference copy's arrival), setup_bracket hold_bracket (the final brackets:
# the setup in offsets, the hold in times after the clock), runs.
proc bench::search::constraint {dir corner cell netlist lc kind pin dslew cslew hist} {
    variable early; variable coarse
    variable memo
    variable runs; variable reused
    set r0 [expr {$runs + $reused}]
    set vdd [swelk::table::corner $corner vdd]
    set omax [expr {$early + ([ramp $dslew] + [ramp $cslew]) / 2.0}]
    set label [dict get $hist label]
    set id ${kind}_${pin}_[string map {. p} $dslew]_[string map {. p} $cslew]_$label
    array unset memo
    set what "$corner $pin $kind runs at ($dslew, $cslew) after the $label history"
    set grid {}
    for {set i 0} {$i <= $coarse} {incr i} { lappend grid [expr {$omax - 2.0 * $omax * $i / $coarse}] }
    set dref ""
    set ref [crun $dir $id $corner $cell $netlist $lc $kind $pin $dslew $cslew $hist [lindex $grid 0]]
    set dref [dict get $ref delay]
    if {$dref eq ""} { error "$what: Q does not arrive in the reference copy (the pin [format %.4f $omax] ns early)" }
    set scmd [list apply {{args} {
        lassign $args dir id corner cell netlist lc kind pin dslew cslew hist vdd dref x
        return [bench::search::setup_metric $kind [bench::search::crun $dir $id $corner $cell $netlist $lc $kind $pin $dslew $cslew $hist $x] $vdd $dref]
    }} $dir $id $corner $cell $netlist $lc $kind $pin $dslew $cslew $hist $vdd $dref]
    set hcmd [list apply {{args} {
        lassign $args dir id corner cell netlist lc kind pin dslew cslew hist vdd h
        return [bench::search::hold_metric $kind [bench::search::crun $dir $id $corner $cell $netlist $lc $kind $pin $dslew $cslew $hist [expr {-$h}]] $vdd]
    }} $dir $id $corner $cell $netlist $lc $kind $pin $dslew $cslew $hist $vdd]
    scan $scmd $grid "$what, setup"
    scan $hcmd $grid "$what, hold"
    lassign [refine [list [list "$what, setup" $scmd {bench::search::offsets 1}] [list "$what, hold" $hcmd {bench::search::offsets -1}]]] sb hb
    lassign $sb sp sf
    lassign $hb hp hf
    return [dict create history $label setup $sp hold $hp dref $dref setup_bracket [list $sp $sf] hold_bracket [list $hp $hf] runs [expr {$runs + $reused - $r0}]]
}
# The offsets run in the current search (bench::search::memo), times SENSE, from the greatest.
proc bench::search::offsets {sense} {
    variable memo
    return [lsort -real -decreasing [lmap k [array names memo] { expr {$sense * [dict get $memo($k) off]} }]]
}
# A constraint run, once an offset (bench::search::memo holds the runs of the current search).
proc bench::search::crun {dir id corner cell netlist lc kind pin dslew cslew hist off} {
    variable memo
    set key [format %.9f [expr {$off + 0.0}]]
    if {![info exists memo($key)]} {
        set memo($key) [constraint_run $dir ${id}_[array size memo] $corner $cell $netlist $lc $kind $pin $dslew $cslew $off $hist]
    }
    return $memo($key)
}

# ---------------------------------------------------------------------------------------------
# The low pulse's cases of LC's latch (the header): a list of {case pins}, low_<pin> for each data
# pin falling alone and, with two data pins or more, low_<the pins> for all of them falling.
proc bench::search::low_cases {lc} {
    set d [dict get [bench::latch::pins $lc] data]
    set out [lmap x $d { list low_$x $x }]
    if {[llength $d] > 1} { lappend out [list low_[join $d ""] $d] }
    return $out
}
# A pulse case of LC's latch: {state pins want sense}: the set-up state (bench::search::
# setup_sequence), the data pins that move in its set-up edges (high_rise, high_fall: the first
# data pin; a low case: its pins), Q's rail after the pulse (0 or 1), the pulse's sense (high, low).
# A case that is none of high_rise, high_fall and the low cases (bench::search::low_cases) is an
# error.
proc bench::search::pulse_case {lc case} {
    set d [dict get [bench::latch::pins $lc] data]
    switch -- $case {
        high_rise { return [list high_rise [lindex $d 0] 1 high] }
        high_fall { return [list high_fall [lindex $d 0] 0 high] }
    }
    foreach c [low_cases $lc] { if {[lindex $c 0] eq $case} { return [list low [lindex $c 1] 0 low] } }
    error "pulse case '$case' is none of high_rise, high_fall, [join [lmap c [low_cases $lc] {lindex $c 0}] {, }]"
}

# One pulse run: CASE high_rise, high_fall or a low case (the header; bench::search::pulse_case),
# the clock's slew SLEW and the pulse's width W (ns, more than half the ramp), after the clock
# history HIST (bench::search::short, or a history run of the case's state and pins). Returns a dict: want (Q's rail after the pulse,
# 0 or 1), qpre (V, Q at the start of the pulse), qend (V, Q 2 ns after the pulse), keys (key node
# -> {V at the start of the pulse, V 2 ns after it}).
proc bench::search::pulse_run {dir name corner cell netlist lc case slew w hist} {
    variable margin; variable pulse_after; variable wait; variable pre
    set vdd [swelk::table::corner $corner vdd]
    set p [bench::latch::pins $lc]
    set clk [dict get $p clk]
    set r [ramp $slew]
    lassign [pulse_case $lc $case] state fallers want sense
    set label [dict get $hist label]
    set copy [dict create]
    if {$label eq "short"} {
        # The set-up edges (bench::search::setup_sequence, ramps of the slew); the pulse's leading
        # ramp starts WAIT after the last of them.
        set s [setup_sequence $state $r]
        lassign [dict get $s clk] c0 cset
        set cl [lindex [dict get $s levels] 0]
        set a [edge_points $vdd {*}[dict get $s pin]]
        set ts [expr {[dict get $s tset] + $wait}]
    } else {
        # After a history run: its end state by .ic, the sources at its levels, the pulse's
        # leading ramp PRE after t = 0.
        dict set copy ic [carried $hist $state $fallers]
        lassign [dict get $copy ic levels] c0 a0
        set cl $c0
        set cset {}
        set a [edge_points $vdd $a0 {}]
        set ts $pre
    }
    if {$cl != ($sense eq "high" ? 0 : 1)} { error "pulse_run: the clock at $cl before a $sense pulse" }
    set t0 [expr {$ts + $r / 2.0}]
    set te [expr {$t0 + $w + $r / 2.0 + $pulse_after}]
    set c [concat [edge_points $vdd $c0 $cset] [pulse_points $sense $t0 $w $r $vdd]]
    set pw [dict create $clk $c]
    foreach d [dict get $p data] { dict set pw $d [expr {$d in $fallers ? $a : [edge_points $vdd 1 {}]}] }
    set meas [list ".meas tran qpre_@K@ find v(@Q@) at=[t $ts]" ".meas tran qend_@K@ find v(@Q@) at=[t $te]"]
    lappend meas {*}[key_meas $netlist $cell $ts $te]
    # The pulse's leading ramp: its 20-80 % time, where the pulse reaches 80 %.
    set v20 [bench::g [expr {0.2 * $vdd}]]; set v80 [bench::g [expr {0.8 * $vdd}]]
    set check [expr {$w >= 0.8 * $r}]
    if {$check} {
        set e [expr {$sense eq "high" ? "rise" : "fall"}]
        set a1 [expr {$sense eq "high" ? $v20 : $v80}]; set a2 [expr {$sense eq "high" ? $v80 : $v20}]
        set from [t [expr {$ts - 0.001}]]
        lappend meas ".meas tran s_c trig v([net $clk 0]) val=$a1 $e=1 td=$from targ v([net $clk 0]) val=$a2 $e=1 td=$from"
    }
    dict set copy pwl $pw
    dict set copy meas $meas
    set what "pulse run after the $label history: $case, a [format %.6f $w] ns $sense pulse of the clock, slew $slew ns"
    lassign [deck $dir $name $corner $cell $netlist $lc [load $lc] $what [list $copy] [list $r] $te {} {}] m
    if {$check} {
        set s [expr {[lindex [bench::need $m s_c "$dir/$name"] 0] * 1e9}]
        if {abs($s - $slew) > 0.01 * $slew} { error "$dir/$name: the clock's slew is $s ns, asked for $slew ns" }
    }
    lassign [bench::need $m {qpre_0 qend_0} "$dir/$name"] qpre qend
    set keys [key_values $m "$dir/$name"]
    if {$label ne "short"} { carry_check $hist $qpre $keys "$dir/$name" }
    if {$want ? $qpre > $margin * $vdd : $qpre < (1 - $margin) * $vdd} {
        error "$dir/$name: Q at [bench::g $qpre] V before the pulse, not set to [expr {1 - $want}]"
    }
    return [dict create w $w want $want qpre $qpre qend $qend keys $keys]
}

# The pulse search's measure of width W: Q's distance short of the right rail's band 2 ns after
# the pulse, as a fraction of VDD (0 or less: passes), scaled as the constraints' measures; a pulse
# of half the ramp or less leaves Q at its old rail without a run (1).
proc bench::search::pulse_metric {dir id corner cell netlist lc case slew hist w} {
    variable margin; variable memo
    if {$w <= [ramp $slew] / 2.0} { return 1.0 }
    set key [format %.9f $w]
    if {![info exists memo($key)]} {
        set memo($key) [pulse_run $dir ${id}_[array size memo] $corner $cell $netlist $lc $case $slew $w $hist]
    }
    set r $memo($key)
    set q [expr {[dict get $r qend] / [swelk::table::corner $corner vdd]}]
    return [scaled [expr {[dict get $r want] ? (1 - $margin) - $q : $q - $margin}] $margin [expr {1 - $margin}]]
}

# The widths run in the current pulse search, and half the ramp HALF (which fails without a run),
# from the greatest.
proc bench::search::widths {half} {
    variable memo
    return [lsort -real -decreasing [concat [lmap k [array names memo] { dict get $memo($k) w }] [list $half]]]
}

# One pulse search: CASE at the clock slew SLEW after the clock history HIST. The coarse scan steps
# by a COARSE-th of the span from pulse_start down to half the ramp. Returns a dict: case slew
# history width (ns) bracket runs.
proc bench::search::pulse {dir corner cell netlist lc case slew hist} {
    variable coarse; variable pulse_start; variable memo; variable runs; variable reused
    set r0 [expr {$runs + $reused}]
    array unset memo
    set half [expr {[ramp $slew] / 2.0}]
    set start [expr {$pulse_start + [ramp $slew]}]
    set label [dict get $hist label]
    set id pulse_${case}_[string map {. p} $slew]_$label
    set grid {}
    for {set i 0} {$i <= $coarse} {incr i} { lappend grid [expr {$start - ($start - $half) * $i / $coarse}] }
    set cmd [list bench::search::pulse_metric $dir $id $corner $cell $netlist $lc $case $slew $hist]
    set what "$corner $case pulse at $slew ns after the $label history"
    scan $cmd $grid $what
    lassign [lindex [refine [list [list $what $cmd [list bench::search::widths $half]]]] 0] p f
    return [dict create case $case slew $slew history $label width $p bracket [list $p $f] runs [expr {$runs + $reused - $r0}]]
}

# The histories of a run kind (the header): the short one and a history run, settled for STATE
# open, close, high_rise and high_fall, long for low. PIN: the searched pin (the first data pin for
# a high pulse state, the falling pins for low). The constraint runs' clock-phase histories are
# bench::search::phase_histories'.
proc bench::search::histories {dir corner cell netlist lc state pin} {
    variable settle_hold; variable low_hold
    if {$state eq "low"} {
        set h [history $dir $corner $cell $netlist $lc $state $pin $low_hold 0]
    } else {
        set h [history $dir $corner $cell $netlist $lc $state $pin $settle_hold 1]
    }
    return [list [short] $h]
}
