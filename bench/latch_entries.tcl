# bench/latch_entries.tcl -- the independent bench's own runs of a latch's Liberty entries, other
# than setup, hold and pulse width (scripts/bench/latch_search.tcl searches those): the latch group's
# function and the arcs' edges, the clock arc and the data arcs (delay, transition, internal
# energy), the clock pin's internal energy of edges that change no output, the pins' delay-equivalent
# capacitance, the leakage of each state and max_capacitance. scripts/bench/resim.tcl calls
# bench::lent::check for a cell of kind latch.
#
# Decks: bench/latch_tran.sp (one transient, PWL sources on the clock and data pins) and
# bench/latch_pin_cap.sp. Measurement and Liberty reading: bench/lib.tcl and bench/latch.tcl. Nothing
# of the characterizer's packages is used. The runs are the bench's own: their sequences, edge
# times, windows and time steps are chosen here (the README's table of Liberty entries says where
# they differ from the characterizer's and why the entries still mean the same).
#
# Conventions: slews are 20-80 % times and a ramp is linear over slew / 0.6 (0-100 %); the edges that
# are not measured are ramps of fast_ramp; delays 50 % to 50 %; a window's internal energy is
# VDD (q_vdd + q_vss) / 2 less the load's C VDD^2 / 2 when the output switches in it, with q_vdd the
# charge VDD delivers and q_vss the charge VSS sinks from the start of the causing ramp to the start
# of the next edge of the same run (no static current is taken out: a latch's leakage of some
# 300 pW over a window of at most 40 ns is 1e-17 J, under 0.1 % of the smallest energy judged).
if {[info commands bench::latch::pins] eq ""} { source [file join [file dirname [file normalize [info script]]] latch.tcl] }

namespace eval bench::lent {
    # The ramp (0-100 %, ns) of the edges that are not measured.
    variable fast_ramp 0.02
    # A logic level after extraction lies within this fraction of VDD of its rail (§10).
    variable level_tol 0.05
    # Settled: the output moves by less than this fraction of VDD over the last fifth of a wait.
    variable settle 0.001
    # The hold time (ns) of a leakage state, the span at its end over which the current is averaged,
    # and the run's largest time step (ns). A node that an NMOS charges towards VDD - Vtn (the logic
    # unit's m while the clock is low) keeps drawing a subthreshold current that falls off as 1/t: in
    # a trial run at typ (state !CLK&!A&!B&Q, not kept) VDD's current averaged 3.1 nA over 24-29 ns,
    # 144 pA over 1-2 us, 121 pA over 10-12 us and 117 pA over 80-100 us. So the state is held for
    # 100 us and the last 20 us are averaged; ngspice's error control sets the steps after the edges.
    variable leak_hold 100000.0
    variable leak_span 20000.0
    variable leak_step 100.0
}

# The least and the greatest of a list of numbers (an empty list or a non-number is an error): the
# output's least level after a data pin's fall and its greatest distance from its rail in the clock
# pin's quiet windows are judged through them.
proc bench::lent::least {xs} {
    if {![llength $xs]} { error "least of no values" }
    foreach x $xs { if {![string is double -strict $x]} { error "least: '$x' is not a number" } }
    return [lindex [lsort -real $xs] 0]
}
proc bench::lent::greatest {xs} {
    if {![llength $xs]} { error "greatest of no values" }
    foreach x $xs { if {![string is double -strict $x]} { error "greatest: '$x' is not a number" } }
    return [lindex [lsort -real $xs] end]
}

# The largest time step (ns) of a run whose output drives LOAD (pF): 2 ps up to 0.05 pF, where the
# output's edges are as fast as 28 ps, and 5 ps above (edges of 0.2 ns and slower). ngspice's own
# error control takes smaller steps where the circuit needs them, and every ramp's corners are
# breakpoints. Trial runs on swtspcn_1's extracted netlist at typ (not kept): against 0.6 ps steps,
# 2 ps moved no delay or transition by more than 0.1 ps at 0.001 pF (5 ps moved a 28 ps transition
# by 0.75 ps), and 5 ps moved none by more than 0.5 ps at 0.31 pF.
proc bench::lent::step {load} { return [expr {$load <= 0.05 ? 0.002 : 0.005}] }

# The wait (ns) after an edge of ramp RAMP into LOAD (pF), long enough for the output to settle at
# every table point (each run checks it).
proc bench::lent::wait {ramp load} { return [expr {2.0 + 4.0 * $ramp + 40.0 * $load}] }

# A sequence of edges: ITEMS a list of {role level ramp wait} (role C, D1 or D2, level 0 or 1),
# each edge starting WAIT ns after the previous one started plus its ramp (a wait of 0 starts the
# next edge with this one). INIT: the roles' levels at t = 0. Returns a dict: start (list, ns), pwl
# (role -> PWL text at supply VDD), end (ns: the last edge's end plus its wait).
proc bench::lent::sequence {init items vdd {t0 0.5}} {
    set t $t0
    set lv $init
    foreach r {C D1 D2} { set pts($r) [list 0 [expr {[dict get $lv $r] * $vdd}]]; set last($r) 0.0 }
    set start {}
    set end $t
    foreach it $items {
        lassign $it role level ramp wait
        if {$role ni {C D1 D2}} { error "sequence: role '$role'" }
        if {$last($role) >= $t} { error "sequence: $role's edge at $t ns overlaps its previous one" }
        set last($role) [expr {$t + $ramp}]
        lappend start $t
        lappend pts($role) [format %.6gn $t] [expr {[dict get $lv $role] * $vdd}] [format %.6gn [expr {$t + $ramp}]] [expr {$level * $vdd}]
        dict set lv $role $level
        set end [expr {$t + $ramp + $wait}]
        if {$wait > 0} { set t $end }
    }
    set pwl [dict create]
    foreach r {C D1 D2} { dict set pwl $r [join $pts($r) " "] }
    return [dict create start $start pwl $pwl end $end]
}

# One run of bench/latch_tran.sp in DIR (deck NAME.sp): SEQ a bench::lent::sequence dict, LOAD (pF)
# on the output, STEP the largest time step (ns), MEAS the measurement lines; the run ends at the
# sequence's end. Returns the measurements.
proc bench::lent::run {dir name corner cell netlist lc seq load step meas} {
    file mkdir $dir
    set roles [bench::latch::rolemap $lc]
    set out [dict get [bench::latch::pins $lc] out]
    set f [bench::common_fields $corner $cell $netlist [dict create [dict get $roles C] c [dict get $roles D1] d1 [dict get $roles D2] d2 $out out VDD vdd VSS vss]]
    foreach r {C D1 D2} { dict set f PWL_$r [dict get $seq pwl $r] }
    dict set f RUN $name
    dict set f LOAD $load
    dict set f STEP [format %.6g $step]
    dict set f TSTOP [bench::stop_time [dict get $seq end] $step]
    dict set f MEAS [join $meas "\n"]
    bench::writefile [file join $dir $name.sp] [bench::fill latch_tran.sp $f]
    return [bench::measures [bench::ngspice $dir $name]]
}

proc bench::lent::n {t} { return [format %.6gn $t] }

# Measurement lines. NET: c, d1, d2 or out. Times in ns.
proc bench::lent::m_delay {name net edge oedge t vdd} {
    set v [expr {0.5 * $vdd}]; set td [n [expr {$t - 0.001}]]
    return ".meas tran $name trig v($net) val=$v $edge=1 td=$td targ v(out) val=$v $oedge=1 td=$td"
}
proc bench::lent::m_slew {name net edge t vdd} {
    set td [n [expr {$t - 0.001}]]
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    if {$edge eq "rise"} { return ".meas tran $name trig v($net) val=$lo rise=1 td=$td targ v($net) val=$hi rise=1 td=$td" }
    return ".meas tran $name trig v($net) val=$hi fall=1 td=$td targ v($net) val=$lo fall=1 td=$td"
}
proc bench::lent::m_window {name from to} {
    return [list ".meas tran qdd_$name integ i(Vdd) from=[n $from] to=[n $to]" \
                ".meas tran qss_$name integ i(Vss) from=[n $from] to=[n $to]"]
}
proc bench::lent::m_at {name t} { return ".meas tran $name find v(out) at=[n $t]" }
# The output's level at the end of a wait that ends at T, and a fifth of the wait earlier.
proc bench::lent::m_settle {name t wait} {
    return [list [m_at ${name}_end $t] [m_at ${name}_set [expr {$t - 0.2 * $wait}]]]
}

# A window's internal energy (pJ): VDD (q_vdd + q_vss) / 2, less C VDD^2 / 2 of LOAD (pF) when the
# output switches in it (SWITCHES 1).
proc bench::lent::energy {m name vdd load switches where} {
    lassign [bench::need $m [list qdd_$name qss_$name] $where] qdd qss
    set e [expr {$vdd * (-$qdd + $qss) / 2.0}]
    if {$switches} { set e [expr {$e - $load * 1e-12 * $vdd * $vdd / 2.0}] }
    return [expr {$e * 1e12}]
}

# The output at a rail, settled, or an error: V at its end, S a fifth of the wait earlier, LEVEL 0/1.
proc bench::lent::settled {m name level vdd where} {
    variable level_tol
    variable settle
    lassign [bench::need $m [list ${name}_end ${name}_set] $where] v s
    if {abs($v - $level * $vdd) > $level_tol * $vdd} { error "$where: the output at $v V at the end of $name, not at [expr {$level ? "VDD" : "VSS"}]" }
    if {abs($v - $s) > $settle * $vdd} { error "$where: the output has not settled at the end of $name ($s V, then $v V)" }
}

# ---------------------------------------------------------------------------------------------
# The clock arc at (SLEW, LOAD): the clock's measured rise with both data pins high (set while the
# clock is low, after a clock pulse with them low has set Q to 0): Q rises; the clock falls, both
# data pins fall, the clock's measured rise: Q falls. Each window: from the start of the measured
# clock ramp to the start of the clock's fall after it. Returns a dict: d_rise d_fall s_rise s_fall
# (ns), e_rise e_fall (pJ, internal energy of the windows), s_in (ns, the measured clock's 20-80 %).
proc bench::lent::clock_point {dir corner cell netlist lc slew load} {
    variable fast_ramp
    set vdd [swelk::table::corner $corner vdd]
    set R [expr {$slew / 0.6}]; set F $fast_ramp
    set G [wait $R $load]; set g [wait $F $load]
    set seq [sequence {C 0 D1 0 D2 0} [list \
        [list C 1 $F $g] [list C 0 $F $g] [list D1 1 $F 0] [list D2 1 $F $g] \
        [list C 1 $R $G] [list C 0 $F $g] [list D1 0 $F 0] [list D2 0 $F $g] \
        [list C 1 $R $G] [list C 0 $F $g]] $vdd]
    lassign [lrange [dict get $seq start] 4 5] tr tr_end
    lassign [lrange [dict get $seq start] 8 9] tf tf_end
    set meas [list [m_delay d_rise c rise rise $tr $vdd] [m_slew s_rise out rise $tr $vdd] \
                  [m_delay d_fall c rise fall $tf $vdd] [m_slew s_fall out fall $tf $vdd] \
                  [m_slew s_in c rise $tr $vdd] [m_at q_before_rise $tr] [m_at q_before_fall $tf]]
    lappend meas {*}[m_window rise $tr $tr_end] {*}[m_window fall $tf $tf_end] \
        {*}[m_settle w_rise $tr_end $G] {*}[m_settle w_fall $tf_end $G]
    set step [step $load]
    set m [run $dir clk $corner $cell $netlist $lc $seq $load $step $meas]
    set where "$dir/clk.sp"
    foreach {k lvl} {q_before_rise 0 q_before_fall 1} {
        set v [lindex [bench::need $m $k $where] 0]
        if {abs($v - $lvl * $vdd) > 0.05 * $vdd} { error "$where: the output at $v V before the measured edge ($k)" }
    }
    settled $m w_rise 1 $vdd $where
    settled $m w_fall 0 $vdd $where
    set r [dict create]
    foreach k {d_rise d_fall s_rise s_fall s_in} { dict set r $k [expr {[lindex [bench::need $m $k $where] 0] * 1e9}] }
    if {abs([dict get $r s_in] - $slew) > 0.01 * $slew} { error "$where: clock slew [dict get $r s_in] ns, asked for $slew ns" }
    dict set r e_rise [energy $m rise $vdd $load 1 $where]
    dict set r e_fall [energy $m fall $vdd $load 1 $where]
    return $r
}

# A data arc at (SLEW, LOAD): role ROLE (D1 or D2) rises with the clock high and the other data pin
# high (the clock's rise with ROLE low set Q to 0): Q rises; then ROLE falls with the clock still
# high, at the same slew: whether Q follows (it must not: the arc has no fall edge). Window of the
# rise: from the start of ROLE's ramp to the start of its fall. Returns a dict: d_rise s_rise (ns),
# e_rise (pJ), q_min_after_fall (V, the output's least level from the fall's start to the end of its
# wait), s_in.
proc bench::lent::data_point {dir corner cell netlist lc role slew load} {
    variable fast_ramp
    set vdd [swelk::table::corner $corner vdd]
    set other [expr {$role eq "D1" ? "D2" : "D1"}]
    set R [expr {$slew / 0.6}]; set F $fast_ramp
    set G [wait $R $load]; set g [wait $F $load]
    set init [dict create C 0 $role 0 $other 1]
    set seq [sequence $init [list [list C 1 $F $g] [list $role 1 $R $G] [list $role 0 $R $G] [list C 0 $F $g]] $vdd]
    lassign [lrange [dict get $seq start] 1 3] tr tf tc
    set net [string tolower $role]
    set meas [list [m_delay d_rise $net rise rise $tr $vdd] [m_slew s_rise out rise $tr $vdd] \
                  [m_slew s_in $net rise $tr $vdd] [m_at q_before_rise $tr] \
                  ".meas tran q_min_after_fall min v(out) from=[n $tf] to=[n $tc]"]
    lappend meas {*}[m_window rise $tr $tf] {*}[m_settle w_rise $tf $G]
    set step [step $load]
    set m [run $dir data $corner $cell $netlist $lc $seq $load $step $meas]
    set where "$dir/data.sp"
    set v [lindex [bench::need $m q_before_rise $where] 0]
    if {abs($v) > 0.05 * $vdd} { error "$where: the output at $v V before the data pin's rise, not at VSS" }
    settled $m w_rise 1 $vdd $where
    set r [dict create]
    foreach k {d_rise s_rise s_in} { dict set r $k [expr {[lindex [bench::need $m $k $where] 0] * 1e9}] }
    if {abs([dict get $r s_in] - $slew) > 0.01 * $slew} { error "$where: data slew [dict get $r s_in] ns, asked for $slew ns" }
    dict set r e_rise [energy $m rise $vdd $load 1 $where]
    dict set r q_min_after_fall [lindex [bench::need $m q_min_after_fall $where] 0]
    return $r
}

# The clock pin's edges that change no output, at clock slew SLEW and LOAD on the output: with both
# data pins low (Q 0: x stays precharged) a rise and the fall after it; with both high (Q 1) a fall
# and the rise after it (x precharged on the fall, discharged on the rise). Each window from the
# start of the clock's ramp to the start of the next edge. Returns a dict: e_rise_q0 e_fall_q0
# e_rise_q1 e_fall_q1 (pJ), q_dev (V: the output's greatest distance from its rail in the windows).
proc bench::lent::clock_quiet_point {dir corner cell netlist lc slew load} {
    variable fast_ramp
    set vdd [swelk::table::corner $corner vdd]
    set R [expr {$slew / 0.6}]; set F $fast_ramp
    set G [wait $R $load]; set g [wait $F $load]
    set seq [sequence {C 0 D1 0 D2 0} [list \
        [list C 1 $F $g] [list C 0 $F $g] \
        [list C 1 $R $G] [list C 0 $R $G] \
        [list D1 1 $F 0] [list D2 1 $F $g] [list C 1 $F $g] \
        [list C 0 $R $G] [list C 1 $R $G] [list C 0 $F $g]] $vdd]
    set st [dict get $seq start]
    set w [dict create rise_q0 [lrange $st 2 3] fall_q0 [lrange $st 3 4] fall_q1 [lrange $st 7 8] rise_q1 [lrange $st 8 9]]
    set meas [list [m_slew s_in c rise [lindex $st 2] $vdd]]
    dict for {k ft} $w {
        lassign $ft a b
        lappend meas {*}[m_window $k $a $b] \
            ".meas tran qmax_$k max v(out) from=[n $a] to=[n $b]" ".meas tran qmin_$k min v(out) from=[n $a] to=[n $b]"
    }
    set step [step $load]
    set m [run $dir quiet $corner $cell $netlist $lc $seq $load $step $meas]
    set where "$dir/quiet.sp"
    set r [dict create]
    set devs {}
    dict for {k ft} $w {
        dict set r e_$k [energy $m $k $vdd $load 0 $where]
        lassign [bench::need $m [list qmax_$k qmin_$k] $where] hi lo
        lappend devs [expr {[string match *q1 $k] ? $vdd - $lo : $hi}]
    }
    dict set r q_dev [greatest $devs]
    set s_in [expr {[lindex [bench::need $m s_in $where] 0] * 1e9}]
    if {abs($s_in - $slew) > 0.01 * $slew} { error "$where: clock slew $s_in ns, asked for $slew ns" }
    return $r
}

# ---------------------------------------------------------------------------------------------
# The delay-equivalent capacitance of a latch's input pin of role ROLE at the reference point (SLEW,
# LOAD), with the fixed driver and the capacitor sweep of bench/pin_cap.sp (bench::cap_sweep,
# bench::equiv_cap). The pin's measured rise and fall come after the latch has been set:
#  data pin: the clock rises with the pin low and the other data pin high (Q 0); the pin rises
#    (Q rises) and falls (Q stays 1: the arc has no fall edge).
#  clock, CASE q_rises: a clock pulse with the data low sets Q to 0, the data rise, then the
#    measured clock rise (Q rises) and fall; CASE q_falls: a pulse with the data high sets Q to 1,
#    the data fall, the measured rise (Q falls) and fall.
# Returns a dict: c_rise c_fall (pF), d_pin_rise d_pin_fall (ns).
proc bench::lent::pin_cap {dir corner cell netlist lc role slew load {case ""}} {
    variable fast_ramp
    file mkdir $dir
    set vdd [swelk::table::corner $corner vdd]
    set caps [bench::cap_sweep]
    set roles [bench::latch::rolemap $lc]
    set out [dict get [bench::latch::pins $lc] out]
    set R [expr {$slew / 0.6}]; set F $fast_ramp
    set g [wait $F $load]; set G [wait $R $load]
    # din is the inverse of the pin. Other roles: levels as PWL through bench::lent::sequence.
    if {$role eq "C"} {
        set dlv [expr {$case eq "q_rises" ? 0 : ($case eq "q_falls" ? 1 : "")}]
        if {$dlv eq ""} { error "pin_cap: the clock's case '$case' is neither q_rises nor q_falls" }
        set t0 0.5
        set t1 [expr {$t0 + 2 * ($F + $g)}]
        set t2 [expr {$t1 + $R + $G}]
        set din [list 0 $vdd [n $t0] $vdd [n [expr {$t0 + $F}]] 0 [n [expr {$t0 + $F + $g}]] 0 [n [expr {$t0 + 2 * $F + $g}]] $vdd \
                     [n $t1] $vdd [n [expr {$t1 + $R}]] 0 [n $t2] 0 [n [expr {$t2 + $R}]] $vdd]
        set td [expr {$t1 - 0.001}]
        # The data change between the pulse's end and the measured rise.
        set tdat [expr {$t0 + 2 * $F + $g + 0.5 * $g}]
        set lv0 [expr {$dlv * $vdd}]; set lv1 [expr {(1 - $dlv) * $vdd}]
        set other [list "Vd1 d1 0 PWL(0 $lv0 [n $tdat] $lv0 [n [expr {$tdat + $F}]] $lv1)" \
                       "Vd2 d2 0 PWL(0 $lv0 [n $tdat] $lv0 [n [expr {$tdat + $F}]] $lv1)"]
        set pinmap [dict create [dict get $roles C] pin [dict get $roles D1] d1 [dict get $roles D2] d2 $out out VDD vdd VSS vss]
        set qlv [expr {$case eq "q_rises" ? {0 1 1} : {1 0 0}}]
    } elseif {$role in {D1 D2}} {
        set oth [expr {$role eq "D1" ? "D2" : "D1"}]
        set tc 0.5
        set t1 [expr {$tc + $F + $g}]
        set t2 [expr {$t1 + $R + $G}]
        set din [list 0 $vdd [n $t1] $vdd [n [expr {$t1 + $R}]] 0 [n $t2] 0 [n [expr {$t2 + $R}]] $vdd]
        set td [expr {$t1 - 0.001}]
        set other [list "Vc c 0 PWL(0 0 [n $tc] 0 [n [expr {$tc + $F}]] $vdd)" "V[string tolower $oth] [string tolower $oth] 0 $vdd"]
        set pinmap [dict create [dict get $roles $role] pin [dict get $roles C] c [dict get $roles $oth] [string tolower $oth] $out out VDD vdd VSS vss]
        set qlv {0 1 1}
    } else { error "pin_cap: role '$role'" }
    set tend [expr {$t2 + $R + $G}]
    set f [bench::common_fields $corner $cell $netlist $pinmap]
    set lines {}; set meas {}
    set vmid [expr {0.5 * $vdd}]
    set k 0
    foreach c $caps {
        incr k
        lappend lines "xs$k din s$k vdd vss swelk_bench_driver" "cs$k s$k 0 ${c}f"
        lappend meas ".meas tran dsr_$k trig v(din) val=$vmid fall=1 td=[n $td] targ v(s$k) val=$vmid rise=1 td=[n $td]" \
            ".meas tran dsf_$k trig v(din) val=$vmid rise=1 td=[n $td] targ v(s$k) val=$vmid fall=1 td=[n $td]"
    }
    set step [step $load]
    dict set f RUN pin_cap_[string tolower $role]$case
    dict set f PWL_DIN [join $din " "]
    dict set f OTHER_SOURCES [join $other "\n"]
    dict set f SWEEP_LINES [join $lines "\n"]
    dict set f SWEEP_MEAS [join $meas "\n"]
    dict set f LOAD $load
    dict set f VMID $vmid
    dict set f TD [format %.6g $td]
    dict set f T1 [format %.6g $t1]
    dict set f T2 [format %.6g $t2]
    dict set f TLAST [format %.6g [expr {$tend - 0.01}]]
    dict set f STEP [format %.6g $step]
    dict set f TSTOP [bench::stop_time $tend $step]
    set name pin_cap
    bench::writefile [file join $dir $name.sp] [bench::fill latch_pin_cap.sp $f]
    set m [bench::measures [bench::ngspice $dir $name]]
    set where "$dir/$name.sp"
    lassign [bench::need $m {v_pin_lo v_pin_hi v_pin_end v_out_1 v_out_2 v_out_end} $where] plo phi pend o1 o2 o3
    foreach {what v want} [list "pin before its rise" $plo 0 "pin before its fall" $phi $vdd "pin at the end" $pend 0] {
        if {abs($v - $want) > 0.01 * $vdd} { error "$where: $what at $v V, not at its rail" }
    }
    foreach what {"before the pin's rise" "before the pin's fall" "at the end"} v [list $o1 $o2 $o3] lvl $qlv {
        if {abs($v - $lvl * $vdd) > 0.05 * $vdd} { error "$where: the output $what at $v V, not at [expr {$lvl ? "VDD" : "VSS"}]" }
    }
    set r [dict create]
    foreach k {d_pin_rise d_pin_fall} { dict set r $k [expr {[lindex [bench::need $m $k $where] 0] * 1e9}] }
    set dr {}; set df {}
    for {set k 1} {$k <= [llength $caps]} {incr k} {
        lassign [bench::need $m [list dsr_$k dsf_$k] $where] a b
        lappend dr [expr {$a * 1e9}]; lappend df [expr {$b * 1e9}]
    }
    dict set r c_rise [expr {[bench::equiv_cap $caps $dr [dict get $r d_pin_rise]] * 1e-3}]
    dict set r c_fall [expr {[bench::equiv_cap $caps $df [dict get $r d_pin_fall]] * 1e-3}]
    return $r
}

# ---------------------------------------------------------------------------------------------
# The leakage of one state WHEN (a Liberty "when" string over the clock, the data pins and the
# output, every pin named once: "!CLK&A&B&!Q"): the state is entered as a circuit enters it: a
# clock pulse with A & B equal to the state's Q sets Q, the data take the state's levels while the
# clock is low, and the clock rises if the state has it high. The state is held for leak_hold ns;
# the power is the mean over the last leak_span ns of VDD's current and the currents of the inputs
# held at VDD, times VDD (pW). The output must then sit at the state's level. Returns the power.
proc bench::lent::leakage {dir corner cell netlist lc when} {
    variable fast_ramp; variable leak_hold; variable leak_span; variable leak_step; variable level_tol
    set vdd [swelk::table::corner $corner vdd]
    set p [bench::latch::pins $lc]
    set roles [bench::latch::rolemap $lc]
    set names [dict create [dict get $roles C] C [dict get $roles D1] D1 [dict get $roles D2] D2 [dict get $p out] Q]
    set st [dict create]
    foreach term [split [string map {" " "" "\"" ""} $when] &] {
        set neg [string match !* $term]
        set pin [string trimleft $term !]
        if {![dict exists $names $pin]} { error "leakage_power when \"$when\": '$pin' is no pin of the latch" }
        set role [dict get $names $pin]
        if {[dict exists $st $role]} { error "leakage_power when \"$when\": $pin named twice" }
        dict set st $role [expr {!$neg}]
    }
    if {[dict size $st] != 4} { error "leakage_power when \"$when\" does not name every pin of the latch" }
    set q [dict get $st Q]
    set F $fast_ramp; set g [wait $F 0.0]
    set items [list [list C 1 $F $g] [list C 0 $F $g]]
    foreach r {D1 D2} { if {[dict get $st $r] != $q} { lappend items [list $r [dict get $st $r] $F $g] } }
    if {[dict get $st C]} { lappend items [list C 1 $F $g] }
    set seq [sequence [dict create C 0 D1 $q D2 $q] $items $vdd]
    set t1 [expr {[dict get $seq end] + $leak_hold}]
    dict set seq end $t1
    set t0 [expr {$t1 - $leak_span}]
    set meas [list ".meas tran i_vdd avg i(Vdd) from=[n $t0] to=[n $t1]" [m_at q_end $t1]]
    foreach r {C D1 D2} { lappend meas ".meas tran i_[string tolower $r] avg i(V[string tolower $r]) from=[n $t0] to=[n $t1]" }
    set m [run $dir leak $corner $cell $netlist $lc $seq 0.001 $leak_step $meas]
    set where "$dir/leak.sp"
    set v [lindex [bench::need $m q_end $where] 0]
    if {abs($v - $q * $vdd) > $level_tol * $vdd} { error "$where: state \"$when\": the output at $v V" }
    set i [expr {-[lindex [bench::need $m i_vdd $where] 0]}]
    foreach r {C D1 D2} {
        if {[dict get $st $r]} { set i [expr {$i - [lindex [bench::need $m i_[string tolower $r] $where] 0]}] }
    }
    return [expr {1e12 * $vdd * $i}]
}

# ---------------------------------------------------------------------------------------------
# A one-dimensional Liberty table (an input pin's internal power by its slew): {index_1 values}.
proc bench::lent::table1 {g} {
    set i1 [bench::lib::numbers [bench::lib::attr $g index_1]]
    set v {}
    foreach r [bench::lib::attr $g values] { lappend v {*}[bench::lib::numbers $r] }
    if {[llength $v] != [llength $i1] || ![llength $i1]} { error "Liberty: table [lindex $g 0] has [llength $v] values for [llength $i1] index points" }
    if {[bench::lib::has_attr $g index_2]} { error "Liberty: table [lindex $g 0] of an input pin's internal power has an index_2" }
    return [list $i1 $v]
}
proc bench::lent::lookup1 {tbl x} {
    lassign $tbl i1 v
    lassign [bench::lib::bracket $i1 $x] a b fa
    return [expr {[lindex $v $a] + ([lindex $v $b] - [lindex $v $a]) * $fa}]
}

# What the Liberty's latch group and arcs say the output does at each step of bench::latch::steps:
# while the enable is low the output holds; at the enable's rise it takes data_in; while the enable
# is high a data pin's edge that turns data_in moves the output only if the data arc has the
# output's edge (a data arc with cell_rise alone: a falling data_in is not followed). PREV starts at
# the circuit's first level. Returns the list of expected levels, and the steps whose expectation
# comes from a missing fall edge in FOLLOWS (a dict step -> note).
proc bench::lent::expected_levels {lc first} {
    set p [bench::latch::pins $lc]
    set roles [bench::latch::rolemap $lc]
    set out [dict get $p out]
    set edges [dict create]
    foreach r {D1 D2} {
        set t [bench::lib::timing $lc $out [dict get $roles $r]]
        dict set edges $r [list [llength [bench::lib::groups $t cell_rise]] [llength [bench::lib::groups $t cell_fall]]]
    }
    set lv [dict create C 0 D1 0 D2 1]
    set prev $first
    set exp {}
    set k 0
    foreach s [bench::latch::steps] {
        lassign $s role lvl
        set din_before [expr {[dict get $lv D1] && [dict get $lv D2]}]
        dict set lv $role $lvl
        set din [expr {[dict get $lv D1] && [dict get $lv D2]}]
        if {![dict get $lv C]} {
            set q $prev
        } elseif {$role eq "C"} {
            set q $din
        } elseif {$din == $din_before} {
            set q $prev
        } else {
            lassign [dict get $edges $role] has_rise has_fall
            set q [expr {$din ? ($has_rise ? 1 : $prev) : ($has_fall ? 0 : $prev)}]
        }
        lappend exp $q
        set prev $q
        incr k
    }
    return $exp
}

# ---------------------------------------------------------------------------------------------
# The checks of a latch's Liberty cell LC at CORNER against the bench's own runs of NETLIST, in run
# folder DIR. CHECKS, any of:
#  function  the latch group and the arcs' edges against the sequence of bench/latch.tcl at the
#            reference point (each step's output level), and the arcs' timing_type and
#            timing_sense from the same run;
#  clock     the clock arc: cell_rise, cell_fall, rise_transition, fall_transition at the points,
#            and its rise_power and fall_power at the points of the two smallest loads;
#  data      each data arc: cell_rise, rise_transition at the points, rise_power at the points of
#            the two smallest loads, and whether the output follows the pin's fall (the Liberty
#            writes a fall table exactly when it does);
#  quiet     the clock pin's internal power (edges that change no output) at the table's first,
#            reference and last slew;
#  leakage   each state's leakage_power and cell_leakage_power, the mean of the states;
#  maxcap    max_capacitance and default_max_transition;
#  pincap    the pins' rise_capacitance, fall_capacitance and capacitance;
#  arc       the function and the clock arc's cell_rise and cell_fall at the reference point (the
#            one arc of the Swelk specification, §6.6);
#  entries   all of them but arc.
# POINTS: all (the reference point and the table's four corners) or ref (the reference point alone).
# Each verdict goes through the caller's procedures report, rel_ok and edge_order
# (scripts/bench/resim.tcl), with the tolerances passed in TOL (dict: power cap leak maxcap).
proc bench::lent::check {corner lib lc cell netlist dir checks tol {which all}} {
    variable level_tol
    set known {function clock data quiet leakage maxcap pincap arc entries}
    foreach c $checks { if {$c ni $known} { error "latch check '$c' (known: $known)" } }
    if {$which ni {all ref}} { error "latch points '$which': all or ref" }
    set refonly [expr {$which eq "ref"}]
    if {"entries" in $checks} { lappend checks function clock data quiet leakage maxcap pincap }
    set arconly [expr {"arc" in $checks && "clock" ni $checks}]
    if {"arc" in $checks} { lappend checks function }
    set vdd [swelk::table::corner $corner vdd]
    set p [bench::latch::pins $lc]
    set roles [bench::latch::rolemap $lc]
    set out [dict get $p out]
    set clk [dict get $p clk]
    lassign [bench::refpoint $lc] rslew rload
    set ct [bench::lib::timing $lc $out $clk]
    lassign [bench::lib::table [bench::lib::group $ct cell_rise]] i1 i2
    if {"function" in $checks} {
        # The function: the sequence of bench/latch.tcl at the reference point.
        set sim [bench::latch::sim [file join $dir seq] $corner $cell $netlist $lc $rslew $rload]
        set lev {}
        foreach v [dict get $sim level] {
            if {$v >= (1 - $level_tol) * $vdd} { lappend lev 1 } elseif {$v <= $level_tol * $vdd} { lappend lev 0 } else {
                error "$dir/seq: the output at $v V at the end of a step, at no rail (within [expr {100 * $level_tol}] % of VDD)"
            }
        }
        set exp [expected_levels $lc [lindex $lev 0]]
        set k 0
        set moved_rise {}; set moved_fall {}; set moved_cfall 0; set data_rise 0; set data_against 0
        set prev ""
        foreach s [bench::latch::steps] l $lev e $exp {
            lassign $s role lvl - - - note
            report [expr {$l == $e}] "$corner function step [expr {$k + 1}]" \
                "[dict get $roles $role] to $lvl: liberty (latch group enable $clk, data_in [dict get $p expr], and the data arcs' edges) says $out = $e, bench $out = $l ([bench::g [lindex [dict get $sim level] $k]] V): $note"
            if {$prev ne "" && $l != $prev} {
                if {$role eq "C"} { if {$lvl} { lappend moved_rise $l } else { set moved_cfall 1 } } else {
                    if {$l == $lvl} { incr data_rise } else { incr data_against }
                }
            }
            set prev $l
            incr k
        }
        # The clock arc's type and sense from the same run: the output moved at the clock's rises
        # only (rising_edge), to both levels (non_unate).
        set btype [expr {$moved_cfall ? "falling_edge or both" : ([llength $moved_rise] ? "rising_edge" : "none")}]
        set bsense [expr {[llength [lsort -unique $moved_rise]] == 2 ? "non_unate" : ([lsort -unique $moved_rise] eq "1" ? "positive_unate" : "negative_unate")}]
        report [expr {[bench::lib::attr $ct timing_type] eq $btype}] "$corner timing_type $clk->$out" \
            "liberty [bench::lib::attr $ct timing_type], bench $btype (the output moved at the clock's rises to [lsort -unique $moved_rise], at a fall: [expr {$moved_cfall ? "yes" : "no"}])"
        report [expr {[bench::lib::attr $ct timing_sense] eq $bsense}] "$corner timing_sense $clk->$out" \
            "liberty [bench::lib::attr $ct timing_sense], bench $bsense"
        foreach r {D1 D2} {
            set t [bench::lib::timing $lc $out [dict get $roles $r]]
            set tt [expr {[bench::lib::has_attr $t timing_type] ? [bench::lib::attr $t timing_type] : "combinational"}]
            set bs [expr {$data_rise && !$data_against ? "positive_unate" : "not positive_unate"}]
            report [expr {$tt eq "combinational" && [bench::lib::attr $t timing_sense] eq $bs}] "$corner timing [dict get $roles $r]->$out" \
                "liberty $tt [bench::lib::attr $t timing_sense], bench combinational $bs (data edges with the clock high moved the output with them $data_rise times, against them $data_against times)"
        }
    }
    set points [list [list $rslew $rload]]
    if {!$refonly && !$arconly} {
        foreach s [list [lindex $i1 0] [lindex $i1 end]] {
            foreach c [list [lindex $i2 0] [lindex $i2 end]] { lappend points [list $s $c] }
        }
    }
    set tnames {cell_rise d_rise cell_fall d_fall rise_transition s_rise fall_transition s_fall}
    if {"arc" in $checks || "clock" in $checks} {
        set k 0
        foreach pt $points {
            lassign $pt s c
            set r [clock_point [file join $dir clk[incr k]] $corner $cell $netlist $lc $s $c]
            set csim($pt) $r
            foreach {t key} $tnames {
                if {$arconly && $t ni {cell_rise cell_fall}} continue
                set lv [bench::lib::lookup [bench::lib::table [bench::lib::group $ct $t]] $s $c]
                set bv [dict get $r $key]
                report [bench::within_ns $bv $lv] "$corner $clk->$out $t at ($s ns, $c pF)" \
                    "liberty [bench::ps $lv] ps, bench [bench::ps $bv] ps, limit +-[bench::ps [bench::tol_ns $lv]] ps"
            }
        }
    }
    if {"clock" in $checks} {
        # The clock arc's internal energy at the points of the two smallest loads.
        set ip [bench::lib::internal_power $lc $out $clk]
        foreach pt $points {
            lassign $pt s c
            if {$c > [lindex $i2 1] * (1 + 1e-9)} continue
            set r $csim($pt)
            foreach t {rise_power fall_power} key {e_rise e_fall} {
                set lp($t) [bench::lib::lookup [bench::lib::table [bench::lib::group $ip $t]] $s $c]
                set en($t) [dict get $r $key]
                report [rel_ok $en($t) $lp($t) [dict get $tol power]] "$corner $clk->$out $t at ($s ns, $c pF)" \
                    "liberty [bench::g $lp($t)] pJ, bench [bench::g $en($t)] pJ, limit +-[expr {100 * [dict get $tol power]}] %"
            }
            edge_order "$corner edge order $clk->$out rise_power/fall_power at ($s ns, $c pF)" \
                $lp(rise_power) $lp(fall_power) $en(rise_power) $en(fall_power) pJ
        }
    }
    if {"maxcap" in $checks} {
        # max_capacitance: the clock arc at the table's first slew and the Liberty's max_capacitance.
        set mc [bench::lib::attr [bench::lib::pin $lc $out] max_capacitance]
        set target [bench::reference max_cap_slew]
        set dmt [bench::lib::attr $lib default_max_transition]
        report [expr {[string is double -strict $dmt] && abs($dmt - $target) <= 1e-9}] "$corner default_max_transition" \
            "liberty '$dmt' ns, the bench's max_cap_slew $target ns (bench/reference.tsv)"
        set pt [list [lindex $i1 0] $mc]
        if {[info exists csim($pt)]} { set r $csim($pt) } else { set r [clock_point [file join $dir maxcap] $corner $cell $netlist $lc {*}$pt] }
        set slow [bench::slower [dict get $r s_rise] [dict get $r s_fall]]
        report [rel_ok $slow $target [dict get $tol maxcap]] "$corner max_capacitance of $out" \
            "liberty $mc pF; at it the bench's slower output transition of the clock arc is [bench::g $slow] ns (rise [bench::g [dict get $r s_rise]], fall [bench::g [dict get $r s_fall]]) for $target ns, limit +-[expr {100 * [dict get $tol maxcap]}] %"
    }
    if {"data" in $checks} {
        # The data arcs: delay, transition, internal energy; no fall edge.
        foreach role {D1 D2} {
            set pin [dict get $roles $role]
            set t [bench::lib::timing $lc $out $pin]
            set ip [bench::lib::internal_power $lc $out $pin]
            set k 0
            set qmins {}
            foreach pt $points {
                lassign $pt s c
                set r [data_point [file join $dir [string tolower $pin][incr k]] $corner $cell $netlist $lc $role $s $c]
                lappend qmins [dict get $r q_min_after_fall]
                foreach {tb key} {cell_rise d_rise rise_transition s_rise} {
                    set lv [bench::lib::lookup [bench::lib::table [bench::lib::group $t $tb]] $s $c]
                    set bv [dict get $r $key]
                    report [bench::within_ns $bv $lv] "$corner $pin->$out $tb at ($s ns, $c pF)" \
                        "liberty [bench::ps $lv] ps, bench [bench::ps $bv] ps, limit +-[bench::ps [bench::tol_ns $lv]] ps"
                }
                if {$c <= [lindex $i2 1] * (1 + 1e-9)} {
                    set lv [bench::lib::lookup [bench::lib::table [bench::lib::group $ip rise_power]] $s $c]
                    set bv [dict get $r e_rise]
                    report [rel_ok $bv $lv [dict get $tol power]] "$corner $pin->$out rise_power at ($s ns, $c pF)" \
                        "liberty [bench::g $lv] pJ, bench [bench::g $bv] pJ, limit +-[expr {100 * [dict get $tol power]}] %"
                }
            }
            set qmin [least $qmins]
            set written {}
            foreach tb {cell_fall fall_transition} { if {[llength [bench::lib::groups $t $tb]]} { lappend written $tb } }
            if {[llength [bench::lib::groups $ip fall_power]]} { lappend written fall_power }
            set follows [expr {$qmin < (1 - $level_tol) * $vdd}]
            report [expr {$follows == ([llength $written] > 0)}] "$corner $pin->$out fall edge" \
                "liberty writes [expr {[llength $written] ? [join $written {, }] : "no fall table"}]; bench: with the clock high the output's least level after $pin falls is [bench::g $qmin] V at the [llength $points] points ([expr {$follows ? "it follows" : "it does not follow"}], limit [expr {100 * $level_tol}] % of VDD)"
        }
    }
    if {"quiet" in $checks} {
        # The clock pin's edges that change no output, at the table's first, reference and last slew.
        set cp [bench::lib::pin $lc $clk]
        set cip [bench::lib::groups $cp internal_power]
        if {[llength $cip] != 1} { error "Liberty: $clk has [llength $cip] internal_power groups, one expected" }
        set cip [lindex $cip 0]
        set trise [table1 [bench::lib::group $cip rise_power]]
        set tfall [table1 [bench::lib::group $cip fall_power]]
        set k 0
        set slews [expr {$refonly ? [list $rslew] : [lsort -unique -real [list [lindex $i1 0] $rslew [lindex $i1 end]]]}]
        foreach s $slews {
            set r [clock_quiet_point [file join $dir quiet[incr k]] $corner $cell $netlist $lc $s [lindex $i2 0]]
            report [expr {[dict get $r q_dev] <= $level_tol * $vdd}] "$corner $clk edges with $out steady at $s ns" \
                "the output's greatest distance from its rail in the four windows [bench::g [dict get $r q_dev]] V, limit [expr {100 * $level_tol}] % of VDD"
            set br [expr {([dict get $r e_rise_q0] + [dict get $r e_rise_q1]) / 2.0}]
            set bf [expr {([dict get $r e_fall_q0] + [dict get $r e_fall_q1]) / 2.0}]
            foreach t {rise_power fall_power} bv [list $br $bf] tbl [list $trise $tfall] q0 [list [dict get $r e_rise_q0] [dict get $r e_fall_q0]] q1 [list [dict get $r e_rise_q1] [dict get $r e_fall_q1]] {
                set lv [lookup1 $tbl $s]
                set lpp($t) $lv
                report [rel_ok $bv $lv [dict get $tol power]] "$corner pin $clk $t at $s ns" \
                    "liberty [bench::g $lv] pJ, bench [bench::g $bv] pJ (the mean of the edge with $out at 0, [bench::g $q0] pJ, and at 1, [bench::g $q1] pJ), limit +-[expr {100 * [dict get $tol power]}] %"
            }
            edge_order "$corner edge order pin $clk rise_power/fall_power at $s ns" $lpp(rise_power) $lpp(fall_power) $br $bf pJ
        }
    }
    if {"leakage" in $checks} {
        # Leakage: each state, then the mean.
        set states [bench::lib::groups $lc leakage_power]
        if {![llength $states]} { error "Liberty: $cell has no leakage_power group" }
        set sum 0.0; set k 0
        foreach g $states {
            set when [string trim [bench::lib::attr $g when] "\" "]
            set lv [bench::lib::attr $g value]
            set bv [leakage [file join $dir leak[incr k]] $corner $cell $netlist $lc $when]
            set sum [expr {$sum + $bv}]
            report [rel_ok $bv $lv [dict get $tol leak]] "$corner leakage_power when $when" \
                "liberty [bench::g $lv] pW, bench [bench::g $bv] pW, limit +-[expr {100 * [dict get $tol leak]}] %"
        }
        set lv [bench::lib::attr $lc cell_leakage_power]
        set bv [expr {$sum / [llength $states]}]
        report [rel_ok $bv $lv [dict get $tol leak]] "$corner cell_leakage_power (mean of the [llength $states] states)" \
            "liberty [bench::g $lv] pW, bench [bench::g $bv] pW, limit +-[expr {100 * [dict get $tol leak]}] %"
    }
    if {"pincap" in $checks} {
        # The pins' delay-equivalent capacitance at the reference point.
        foreach role {C D1 D2} {
            set pin [dict get $roles $role]
            if {$role eq "C"} {
                set a [pin_cap [file join $dir cap_c_rises] $corner $cell $netlist $lc C $rslew $rload q_rises]
                set b [pin_cap [file join $dir cap_c_falls] $corner $cell $netlist $lc C $rslew $rload q_falls]
                set cr [expr {([dict get $a c_rise] + [dict get $b c_rise]) / 2.0}]
                set cf [expr {([dict get $a c_fall] + [dict get $b c_fall]) / 2.0}]
                set how "each the mean of two runs, one with $out rising at the measured clock rise (rise [bench::g [dict get $a c_rise]] pF, fall [bench::g [dict get $a c_fall]] pF), one with $out falling there (rise [bench::g [dict get $b c_rise]] pF, fall [bench::g [dict get $b c_fall]] pF)"
            } else {
                set a [pin_cap [file join $dir cap_[string tolower $pin]] $corner $cell $netlist $lc $role $rslew $rload]
                set cr [dict get $a c_rise]; set cf [dict get $a c_fall]
                set how "the clock high, the other data pin high: $out rises with the pin and stays at 1 when it falls"
            }
            set pg [bench::lib::pin $lc $pin]
            foreach {attr bv} [list capacitance [expr {($cr + $cf) / 2.0}] rise_capacitance $cr fall_capacitance $cf] {
                set lv [bench::lib::attr $pg $attr]
                report [rel_ok $lv $bv [dict get $tol cap]] "$corner pin $pin $attr" \
                    "liberty [bench::g $lv] pF, bench [bench::g $bv] pF (delay-equivalent, $how; at $rslew ns, $rload pF), limit +-[expr {100 * [dict get $tol cap]}] % of the bench"
            }
            edge_order "$corner edge order pin $pin rise_capacitance/fall_capacitance" \
                [bench::lib::attr $pg rise_capacitance] [bench::lib::attr $pg fall_capacitance] $cr $cf pF
        }
    }
}
