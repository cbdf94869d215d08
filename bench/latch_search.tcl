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
#  low: the clock rises with A and B high (Q 1), A falls while the clock is high (x stays low), the
#    low pulse must precharge x so that Q falls on the clock's next rise.
#  min_pulse_width_high is the greatest of its four searches (two cases, two slews), _low the
#  greatest of its two (bench::search::greatest).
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
}

proc bench::search::reset {} { variable runs 0; variable reused 0; variable ncopies 0 }

# The 0-100 % time of an edge whose 20-80 % time is SLEW.
proc bench::search::ramp {slew} { return [expr {$slew / 0.6}] }

# The deck's largest time step (ns): a fiftieth of its fastest ramp, at most 1 ps.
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
            || [regexp {could not find|not found|singular matrix|Timestep too small} $l]} {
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
# for a pin's net as @P:pin@). RAMPS: every ramp of the deck (ns); TEND: the last measured time
# (ns); EXTRA: measurement lines of the deck. Returns {measures failed} of bench::search::ngspice.
proc bench::search::deck {dir name corner cell netlist lc load what copies ramps tend extra mayfail} {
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
        set sub [list @K@ $k @Q@ q_$k]
        foreach pin $pins { lappend sub @P:$pin@ [net $pin $k] }
        foreach m [dict get $c meas] { lappend meas [string map $sub $m] }
        incr k
        incr ncopies
    }
    set st [step $ramps]
    dict set f WHAT $what
    dict set f COPIES [join $lines "\n"]
    dict set f MEAS [join [concat $meas $extra] "\n"]
    dict set f STEP [format %.6g $st]
    # The stop time: bench::stop_time (20.5 steps after the last measured time). The copies' ramps
    # start off any common grid, and ngspice's walk can still meet the stop time within 1e-21 s and
    # stop with "Timestep too small" there (seen at 6.493 ns with 2 ps steps: every odd multiple of
    # half a step failed, every other time passed). A run that stops so at its stop time, after
    # every measured time, runs again with the stop time a third of a step later, at most twice.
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
        if {![regexp {Timestep too small; time = ([-0-9.eE+]+)} $res -> tt] || abs($tt * 1e9 - $tstop) > 1e-6} { error $res }
    }
    error $res
}
proc bench::search::net {pin k} { return "[string tolower $pin]_$k" }
proc bench::search::t {ns} { return [format %.6fn $ns] }

# ---------------------------------------------------------------------------------------------
# One constraint run. KIND close (the pin rises against the clock's fall) or open (the pin falls
# against the clock's rise); OFF (ns): the pin's 50 % crossing before the clock's. Returns a dict:
# off, delay (ns: Q's arrival, from the pin's crossing (close) or the clock's (open), "" when Q
# never arrived), qend (V, Q at the end), qext (V, Q's extreme from the start of the earlier timed
# ramp to the end: the highest in close runs, the lowest in open runs).
proc bench::search::constraint_run {dir name corner cell netlist lc kind pin dslew cslew off} {
    variable early; variable after; variable margin; variable lead
    set vdd [swelk::table::corner $corner vdd]
    set p [bench::latch::pins $lc]
    set clk [dict get $p clk]
    if {$pin ni [dict get $p data]} { error "$pin is not a data pin of the latch ([dict get $p data])" }
    set rd [ramp $dslew]; set rc [ramp $cslew]
    set omax [expr {$early + ($rd + $rc) / 2.0}]
    if {abs($off) > $omax * (1 + 1e-9)} { error "constraint_run: offset $off ns outside +-$omax ns" }
    # The clock up at 0.2 ns (close: Q set to 0); for open runs down LEAD later (Q set to 1, x
    # precharged). The earlier timed ramp starts LEAD after the last set-up ramp.
    set t1 0.2
    if {$kind eq "close"} {
        set cset [list $t1 1 $rc]
        set tset [expr {$t1 + $rc}]
        set d0 0; set d1 1; set cedge fall; set dedge rise; set c1 0
    } elseif {$kind eq "open"} {
        set cset [list $t1 1 $rc [expr {$t1 + $rc + $lead}] 0 $rc]
        set tset [expr {$t1 + 2 * $rc + $lead}]
        set d0 1; set d1 0; set cedge rise; set dedge fall; set c1 1
    } else { error "constraint_run: kind '$kind' is neither close nor open" }
    set t0 [expr {$tset + $lead}]
    set tc [expr {$t0 + max($off + $rd / 2.0, $rc / 2.0)}]
    set td [expr {$tc - $off}]
    set te [expr {max($td + $rd / 2.0, $tc + $rc / 2.0) + $after}]
    set hi [expr {(1 - $margin) * $vdd}]; set lo [expr {$margin * $vdd}]
    set pw [dict create $clk [edge_points $vdd 0 [concat $cset [list [expr {$tc - $rc / 2.0}] $c1 $rc]]]]
    foreach d [dict get $p data] {
        dict set pw $d [expr {$d eq $pin ? [edge_points $vdd $d0 [list [expr {$td - $rd / 2.0}] $d1 $rd]] : [edge_points $vdd 1 {}]}]
    }
    if {$kind eq "close"} {
        set meas [list ".meas tran arr_@K@ when v(@Q@)=[bench::g $hi] rise=1 td=[t $t0]" \
                      ".meas tran qext_@K@ max v(@Q@) from=[t $t0] to=[t $te]"]
    } else {
        set meas [list ".meas tran arr_@K@ when v(@Q@)=[bench::g $lo] fall=1 td=[t $t0]" \
                      ".meas tran qext_@K@ min v(@Q@) from=[t $t0] to=[t $te]"]
    }
    lappend meas ".meas tran qpre_@K@ find v(@Q@) at=[t $t0]" ".meas tran qend_@K@ find v(@Q@) at=[t $te]"
    # The timed ramps' 20-80 % times.
    set v20 [bench::g [expr {0.2 * $vdd}]]; set v80 [bench::g [expr {0.8 * $vdd}]]
    foreach {key pn e up td0 r} [list s_d [net $pin 0] $dedge $d1 $td $rd s_c [net $clk 0] $cedge $c1 $tc $rc] {
        set a [expr {$up ? $v20 : $v80}]; set b [expr {$up ? $v80 : $v20}]
        set from [t [expr {$td0 - $r}]]
        lappend meas ".meas tran $key trig v($pn) val=$a $e=1 td=$from targ v($pn) val=$b $e=1 td=$from"
    }
    set what "$kind run: $pin [expr {$d1 ? "rising" : "falling"}] at slew $dslew ns, [format %.6f $off] ns before the clock's [expr {$c1 ? "rising" : "falling"}] edge at slew $cslew ns"
    lassign [deck $dir $name $corner $cell $netlist $lc [load $lc] $what [list [dict create pwl $pw meas $meas]] [list $rd $rc] $te {} {arr_*}] m failed
    foreach {key want} [list s_d $dslew s_c $cslew] {
        set s [expr {[lindex [bench::need $m $key "$dir/$name"] 0] * 1e9}]
        if {abs($s - $want) > 0.01 * $want} { error "$dir/$name: the bench's $key is $s ns, asked for $want ns" }
    }
    lassign [bench::need $m {qpre_0 qend_0 qext_0} "$dir/$name"] qpre qend qext
    if {$kind eq "close" ? $qpre > $lo : $qpre < $hi} {
        error "$dir/$name: Q at [bench::g $qpre] V before the timed edges, not set to [expr {$kind eq "close" ? 0 : 1}]"
    }
    if {[dict exists $m arr_0]} {
        set delay [expr {[dict get $m arr_0] * 1e9 - ($kind eq "close" ? $td : $tc)}]
        if {$delay <= 0} { error "$dir/$name: Q arrived [bench::g $delay] ns after the edge that moves it" }
    } elseif {"arr_0" in $failed} {
        set delay ""
    } else { error "$dir/$name: no measurement arr_0" }
    return [dict create off $off delay $delay qend $qend qext $qext]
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
# fall_constraint). The coarse scans step by a COARSE-th of the span from +omax to -omax (omax: 0.5
# ns plus half the two ramps); a point run once serves both scans. Returns a dict: setup hold (ns),
# dref (ns, the reference copy's arrival), setup_bracket hold_bracket (the final brackets: the setup
# in offsets, the hold in times after the clock), runs.
proc bench::search::constraint {dir corner cell netlist lc kind pin dslew cslew} {
    variable early; variable coarse
    variable memo
    variable runs; variable reused
    set r0 [expr {$runs + $reused}]
    set vdd [swelk::table::corner $corner vdd]
    set omax [expr {$early + ([ramp $dslew] + [ramp $cslew]) / 2.0}]
    set id ${kind}_${pin}_[string map {. p} $dslew]_[string map {. p} $cslew]
    array unset memo
    set what "$corner $pin $kind runs at ($dslew, $cslew)"
    set grid {}
    for {set i 0} {$i <= $coarse} {incr i} { lappend grid [expr {$omax - 2.0 * $omax * $i / $coarse}] }
    set dref ""
    set ref [crun $dir $id $corner $cell $netlist $lc $kind $pin $dslew $cslew [lindex $grid 0]]
    set dref [dict get $ref delay]
    if {$dref eq ""} { error "$what: Q does not arrive in the reference copy (the pin [format %.4f $omax] ns early)" }
    set scmd [list apply {{args} {
        lassign $args dir id corner cell netlist lc kind pin dslew cslew vdd dref x
        return [bench::search::setup_metric $kind [bench::search::crun $dir $id $corner $cell $netlist $lc $kind $pin $dslew $cslew $x] $vdd $dref]
    }} $dir $id $corner $cell $netlist $lc $kind $pin $dslew $cslew $vdd $dref]
    set hcmd [list apply {{args} {
        lassign $args dir id corner cell netlist lc kind pin dslew cslew vdd h
        return [bench::search::hold_metric $kind [bench::search::crun $dir $id $corner $cell $netlist $lc $kind $pin $dslew $cslew [expr {-$h}]] $vdd]
    }} $dir $id $corner $cell $netlist $lc $kind $pin $dslew $cslew $vdd]
    scan $scmd $grid "$what, setup"
    scan $hcmd $grid "$what, hold"
    lassign [refine [list [list "$what, setup" $scmd {bench::search::offsets 1}] [list "$what, hold" $hcmd {bench::search::offsets -1}]]] sb hb
    lassign $sb sp sf
    lassign $hb hp hf
    return [dict create setup $sp hold $hp dref $dref setup_bracket [list $sp $sf] hold_bracket [list $hp $hf] runs [expr {$runs + $reused - $r0}]]
}
# The offsets run in the current search (bench::search::memo), times SENSE, from the greatest.
proc bench::search::offsets {sense} {
    variable memo
    return [lsort -real -decreasing [lmap k [array names memo] { expr {$sense * [dict get $memo($k) off]} }]]
}
# A constraint run, once an offset (bench::search::memo holds the runs of the current search).
proc bench::search::crun {dir id corner cell netlist lc kind pin dslew cslew off} {
    variable memo
    set key [format %.9f [expr {$off + 0.0}]]
    if {![info exists memo($key)]} {
        set memo($key) [constraint_run $dir ${id}_[array size memo] $corner $cell $netlist $lc $kind $pin $dslew $cslew $off]
    }
    return $memo($key)
}

# ---------------------------------------------------------------------------------------------
# One pulse run: CASE high_rise, high_fall or low (the header), the clock's slew SLEW and the
# pulse's width W (ns, more than half the ramp). Returns a dict: want (Q's rail after the pulse,
# 0 or 1), qend (V, Q 2 ns after the pulse).
proc bench::search::pulse_run {dir name corner cell netlist lc case slew w} {
    variable margin; variable pulse_after; variable lead
    set vdd [swelk::table::corner $corner vdd]
    set p [bench::latch::pins $lc]
    set clk [dict get $p clk]
    lassign [dict get $p data] da db
    set r [ramp $slew]
    set t1 0.2
    switch -- $case {
        high_rise {
            # Q set to 0: a clock pulse of LEAD with A low; A rises LEAD after it.
            set ta [expr {$t1 + 2 * $r + 2 * $lead}]
            set a [edge_points $vdd 0 [list $ta 1 $r]]
            set cset [list $t1 1 $r [expr {$t1 + $r + $lead}] 0 $r]
            set want 1; set sense high
        }
        high_fall {
            # Q set to 1: a clock pulse of LEAD with A and B high; A falls LEAD after it.
            set ta [expr {$t1 + 2 * $r + 2 * $lead}]
            set a [edge_points $vdd 1 [list $ta 0 $r]]
            set cset [list $t1 1 $r [expr {$t1 + $r + $lead}] 0 $r]
            set want 0; set sense high
        }
        low {
            # The clock rises with A and B high (Q 1, x low); A falls LEAD later, the clock high.
            set ta [expr {$t1 + $r + $lead}]
            set a [edge_points $vdd 1 [list $ta 0 $r]]
            set cset [list $t1 1 $r]
            set want 0; set sense low
        }
        default { error "pulse_run: case '$case' is none of high_rise, high_fall, low" }
    }
    set ts [expr {$ta + $r + $lead}]
    set t0 [expr {$ts + $r / 2.0}]
    set te [expr {$t0 + $w + $r / 2.0 + $pulse_after}]
    set c [concat [edge_points $vdd 0 $cset] [pulse_points $sense $t0 $w $r $vdd]]
    set pw [dict create $clk $c $da $a $db [edge_points $vdd 1 {}]]
    set meas [list ".meas tran qpre_@K@ find v(@Q@) at=[t $ts]" ".meas tran qend_@K@ find v(@Q@) at=[t $te]"]
    # The pulse's leading ramp: its 20-80 % time, where the pulse reaches 80 %.
    set v20 [bench::g [expr {0.2 * $vdd}]]; set v80 [bench::g [expr {0.8 * $vdd}]]
    set check [expr {$w >= 0.8 * $r}]
    if {$check} {
        set e [expr {$sense eq "high" ? "rise" : "fall"}]
        set a1 [expr {$sense eq "high" ? $v20 : $v80}]; set a2 [expr {$sense eq "high" ? $v80 : $v20}]
        set from [t [expr {$ts - 0.001}]]
        lappend meas ".meas tran s_c trig v([net $clk 0]) val=$a1 $e=1 td=$from targ v([net $clk 0]) val=$a2 $e=1 td=$from"
    }
    set what "pulse run: $case, a [format %.6f $w] ns $sense pulse of the clock, slew $slew ns"
    lassign [deck $dir $name $corner $cell $netlist $lc [load $lc] $what [list [dict create pwl $pw meas $meas]] [list $r] $te {} {}] m
    if {$check} {
        set s [expr {[lindex [bench::need $m s_c "$dir/$name"] 0] * 1e9}]
        if {abs($s - $slew) > 0.01 * $slew} { error "$dir/$name: the clock's slew is $s ns, asked for $slew ns" }
    }
    lassign [bench::need $m {qpre_0 qend_0} "$dir/$name"] qpre qend
    if {$want ? $qpre > $margin * $vdd : $qpre < (1 - $margin) * $vdd} {
        error "$dir/$name: Q at [bench::g $qpre] V before the pulse, not set to [expr {1 - $want}]"
    }
    return [dict create w $w want $want qend $qend]
}

# The pulse search's measure of width W: Q's distance short of the right rail's band 2 ns after
# the pulse, as a fraction of VDD (0 or less: passes), scaled as the constraints' measures; a pulse
# of half the ramp or less leaves Q at its old rail without a run (1).
proc bench::search::pulse_metric {dir id corner cell netlist lc case slew w} {
    variable margin; variable memo
    if {$w <= [ramp $slew] / 2.0} { return 1.0 }
    set key [format %.9f $w]
    if {![info exists memo($key)]} {
        set memo($key) [pulse_run $dir ${id}_[array size memo] $corner $cell $netlist $lc $case $slew $w]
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

# One pulse search: CASE at the clock slew SLEW. The coarse scan steps by a COARSE-th of the span
# from pulse_start down to half the ramp. Returns a dict: case slew width (ns) bracket runs.
proc bench::search::pulse {dir corner cell netlist lc case slew} {
    variable coarse; variable pulse_start; variable memo; variable runs; variable reused
    set r0 [expr {$runs + $reused}]
    array unset memo
    set half [expr {[ramp $slew] / 2.0}]
    set start [expr {$pulse_start + [ramp $slew]}]
    set id pulse_${case}_[string map {. p} $slew]
    set grid {}
    for {set i 0} {$i <= $coarse} {incr i} { lappend grid [expr {$start - ($start - $half) * $i / $coarse}] }
    set cmd [list bench::search::pulse_metric $dir $id $corner $cell $netlist $lc $case $slew]
    set what "$corner $case pulse at $slew ns"
    scan $cmd $grid $what
    lassign [lindex [refine [list [list $what $cmd [list bench::search::widths $half]]]] 0] p f
    return [dict create case $case slew $slew width $p bracket [list $p $f] runs [expr {$runs + $reused - $r0}]]
}
