# The independent check of the dynamic-hold report (Swelk specification, §5; DEVELOPERS.md, Gates:
# each reported figure compared with an independent simulation tightly enough to catch a factor of
# 2, and min for max).
#
#   tclsh scripts/bench/dynamic_hold_check.tcl ?-report FILE? ?-netlist FILE? ?-run DIR? ?-tol F?
#
# Reads the report (default reports/dynamic_hold.md) and re-derives every case and figure another
# way than scripts/bench/dynamic_hold.tcl, which runs one long transient a case and watches the
# output. This bench runs no long transient and shares no step with it: its runner, parser and decks
# are bench/lib.tcl's and its own (the bench uses swelk::spice), its samples come from ngspice's
# wrdata and are worked in Tcl, and its cases are written here again from the hand-written
# schematic. The netlist (default: the one the report names, in $BUILD/pex/<cell>/) is copied with
# the inner nodes x and qi made ports, so that a source can hold them. For each case:
#  - the node's drift: a DC sweep of the node held by a source over the case's conditions (CLK, A,
#    B at their levels after the start edge), from where the case leaves it across the far rail,
#    gives the current that the rest of the cell drives into it, I(V), and the output Q(V); V* is
#    the first level at which Q lies 10 % of VDD off its rail;
#  - its capacitance C(V): a 3 ns ramp of the held node over the same range, C = (I(V) - i(t)) / (dV/dt);
#  - its start level V0: the level before the start edge (an operating point, the node free), moved
#    by the charge that the start edge pushes into the node while a source holds it there (the
#    integral of that source's current over the edge), through the integral of C(V);
#  - the node holds indefinitely if I(V) changes sign between V0 and V* (the node settles before Q
#    leaves its rail); else it leaves after t = integral from V0 to V* of C(V) / I(V) dV, plus
#    nothing for the output stages (nanoseconds against microseconds). qi (kept by the keeper while
#    CLK = 0) is swept from its rail: it holds if I(V) pushes it back to the rail all the way to V*.
# Checked, each a PASS or FAIL line:
#  - the report names the command and commit that made it and states the corner, the criterion and
#    the span; it has each of this bench's cases once, and no other;
#  - each case held in the report is held here (or leaves after more than the span), and each case
#    with a time has one here within tol (default 0.1) of this bench's time;
#  - the dynamic hold time equals the least time of the report's own cases (to its printed digits)
#    and names that case, which is also this bench's least, within tol; the lowest clock rate equals
#    1 / (2 x that time) (printed digits), and the high phase it stands for, 1 / (2 x rate), lies
#    within tol of this bench's least time. A report in which every case held states the bounds of
#    its span.
# The tolerance: the two benches agree to about 1 % on the stand-in netlist (the quasi-static
# integral leaves out only the output stages' nanoseconds and the transient's step error); a factor
# of 2 either way, or the greatest time of the cases in place of the least, is far past 10 %.
# Prints one line a check; exit 1 when any check fails or cannot be made (a missing or garbled
# report, a missing netlist or node, ngspice failing), 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]

namespace eval dc {
    variable fails 0
    variable step 0.001
    variable frac 0.1
    variable cell swtspcn_1
    # name -> {node CLK A B before-start {CLK A B} start-pin rail}: the conditions after the start
    # edge, the ones before it (Q before it: 1 when A = B = 1 before, or when CLK rises to start the
    # case: the bench's worst start, qi falling at the edge), the pin whose edge starts the case, and
    # Q's rail after it.
    variable cases {
        x_high_00 {x 1 0 0 {0 0 0} CLK 0}
        x_high_01 {x 1 0 1 {0 0 1} CLK 0}
        x_high_10 {x 1 1 0 {0 1 0} CLK 0}
        x_low_A   {x 1 0 1 {1 1 1} A 1}
        x_low_B   {x 1 1 0 {1 1 1} B 1}
        qi_kept_0 {qi 0 0 0 {1 0 0} CLK 0}
        qi_kept_1 {qi 0 1 1 {1 1 1} CLK 1}
    }
}

proc dc::report {ok what msg} {
    variable fails
    if {!$ok} { incr fails }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $what: $msg"
}

# The netlist with the nodes x and qi of CELL made ports (after its own), as probe.spice in DIR.
proc dc::probe_netlist {netlist cell dir} {
    set lines [split [bench::readfile $netlist] "\n"]
    set k [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+${cell}(\\s|\$)"]
    if {$k < 0} { error "$netlist: no .subckt $cell" }
    set e [lsearch -regexp -nocase -start $k $lines {^\s*\.ends}]
    if {$e < 0} { error "$netlist: .subckt $cell has no .ends" }
    set body [join [lrange $lines [expr {$k + 1}] [expr {$e - 1}]] "\n"]
    foreach n {x qi} {
        if {![regexp -nocase "(^|\\s)${n}(\\s|\$)" $body]} { error "$netlist: $cell has no node $n (the bench holds x and qi)" }
    }
    set j $k
    while {$j + 1 < [llength $lines] && [regexp {^\+} [lindex $lines [expr {$j + 1}]]]} { incr j }
    set lines [linsert $lines [expr {$j + 1}] "+ x qi"]
    set out [file join $dir probe.spice]
    bench::writefile $out [join $lines "\n"]
    return $out
}

# wrdata file (wr_singlescale, wr_vecnames): a list of rows of numbers, the header dropped.
proc dc::table {path} {
    set rows {}
    set first 1
    foreach l [split [bench::readfile $path] "\n"] {
        set l [string trim $l]
        if {$l eq ""} continue
        if {$first} { set first 0; continue }
        set r [regexp -all -inline {\S+} $l]
        foreach x $r { if {![string is double -strict $x]} { error "$path: '$l' is not a row of numbers" } }
        lappend rows $r
    }
    if {[llength $rows] < 3} { error "$path: [llength $rows] rows" }
    return $rows
}

# A deck: the corner, the probe netlist, supplies, CLK A B as DC levels (a list of 0/1 or a PWL
# for one pin), the held node's source, the control lines.
proc dc::deck {corner netlist cell levels node_src control} {
    set vdd [swelk::table::corner $corner vdd]
    set t "* Swelk dynamic-hold check (scripts/bench/dynamic_hold_check.tcl)\n[bench::corner_lines $corner]"
    append t ".include [file normalize $netlist]\nVdd vdd 0 $vdd\nVss vss 0 0\n"
    foreach p {CLK A B} v $levels {
        if {[string is double -strict $v]} { append t "V$p [string tolower $p]n 0 [expr {$v * $vdd}]\n" } else { append t "V$p [string tolower $p]n 0 $v\n" }
    }
    # The .subckt line's pins, then the two probe ports of the continuation line that probe_netlist added.
    set pins [list {*}[bench::subckt_pins $netlist $cell] x qi]
    set map [dict create CLK clkn A an B bn Q qn VDD vdd VSS vss x xp qi qip]
    append t "Xdut [join [lmap p $pins {dict get $map $p}] { }] $cell\nCl qn 0 0.005p\n$node_src\n"
    append t ".options reltol=1e-6 abstol=1e-16\n.control\nset wr_singlescale\nset wr_vecnames\n$control\n.endc\n.end\n"
    return $t
}

# Linear interpolation of column COL at X in ROWS (column 0 monotonic).
proc dc::interp {rows x col} {
    set n [llength $rows]
    set up [expr {[lindex $rows end 0] > [lindex $rows 0 0]}]
    for {set k 1} {$k < $n} {incr k} {
        set x0 [lindex $rows [expr {$k - 1}] 0]; set x1 [lindex $rows $k 0]
        if {($up && $x >= $x0 && $x <= $x1) || (!$up && $x <= $x0 && $x >= $x1)} {
            if {$x1 == $x0} { return [lindex $rows $k $col] }
            set f [expr {($x - $x0) / ($x1 - $x0)}]
            return [expr {[lindex $rows [expr {$k - 1}] $col] + $f * ([lindex $rows $k $col] - [lindex $rows [expr {$k - 1}] $col])}]
        }
    }
    error "interp: $x outside [lindex $rows 0 0] .. [lindex $rows end 0]"
}

# qi kept (CLK = 0): from its rail, Q's 10 % point V* on the sweep SW ({V, Q, I} rows, from the rail
# the case starts at when START_HIGH); held when, beyond 1 % of VDD from the rail and up to V*, the
# cell drives qi back toward the rail everywhere; IMIN the least of that current (A).
proc dc::measure_kept {sw rail vdd start_high} {
    variable frac
    set qrail [expr {$rail * $vdd}]
    set vstar ""; set held 1; set imin ""
    foreach r $sw {
        lassign $r v vq i
        if {($start_high && $v > $qrail) || (!$start_high && $v < $qrail)} continue
        if {abs($vq - $qrail) > $frac * $vdd} { set vstar $v; break }
        if {abs($v - $qrail) <= 0.01 * $vdd} continue
        # The cell's current into qi (i) pushes it back to the rail: up (i > 0) from below VDD, down
        # (i < 0) from above VSS.
        set back [expr {$start_high ? $i : -$i}]
        if {$back <= 0} { set held 0 } elseif {$imin eq "" || $back < $imin} { set imin $back }
    }
    if {$vstar eq ""} { error "Q never leaves its rail over the sweep of qi" }
    return [dict create held $held t "" v0 $qrail vstar $vstar veq "" imin $imin]
}

# One case: a dict with held (1/0), t (ns, when not held), v0, vstar, veq (when held), imin (qi).
proc dc::measure {corner netlist cell name spec dir} {
    variable step; variable frac
    lassign $spec node clk a b before startpin rail
    set vdd [swelk::table::corner $corner vdd]
    file mkdir $dir
    set src [expr {$node eq "x" ? "xp" : "qip"}]
    set levels [list $clk $a $b]
    # The range: from 0.3 V past the rail the node starts near, across the other rail, 0.2 V past it.
    # x floats high (CLK = 1, A & B = 0) and qi kept at 1 start high; x floats low and qi kept at 0
    # start low.
    set start_high [expr {$node eq "x" ? !$rail : $rail}]
    set vfrom [expr {$start_high ? $vdd + 0.3 : -0.3}]
    set vto [expr {$start_high ? -0.2 : $vdd + 0.2}]
    set st [expr {$start_high ? -$step : $step}]
    set hold "V$node $src 0 DC 0"
    # 1. DC sweep: I(V), the cell's current into the node (through the holding source), and Q.
    set d [deck $corner $netlist $cell $levels $hold "dc V$node $vfrom $vto $st\nwrdata sweep.txt v(qn) i(V$node)"]
    bench::writefile [file join $dir sweep.sp] $d
    bench::ngspice $dir sweep
    set sw [table [file join $dir sweep.txt]]
    if {$node eq "qi"} { return [measure_kept $sw $rail $vdd $start_high] }
    # 2. The ramp: the same range in 3 us, slow enough that the nodes that the held node drives
    #    through its gates (n2 behind MN5, qi behind MP1) follow it as they do in the float, which
    #    moves some 0.1 V in microseconds (with a 3 ns ramp n2 lags, the capacitance's bump moves by
    #    0.2 V and the integral below comes out 3 % longer; from 300 ns on it changes by less than
    #    0.2 %); its charging current, some 2 nA, is still 40 times the leakage it is taken from.
    set tr 3000.0
    set d [deck $corner $netlist $cell $levels "V$node $src 0 PWL(0 $vfrom 1n $vfrom [expr {1.0 + $tr}]n $vto)" \
               "tran 1p [expr {2.0 + $tr}]n 0 1n\nwrdata ramp.txt v($src) i(V$node)"]
    bench::writefile [file join $dir ramp.sp] $d
    bench::ngspice $dir ramp
    set rows {}
    foreach r [table [file join $dir ramp.txt]] {
        lassign $r t v i
        if {$t > (1.0 + 0.005 * $tr) * 1e-9 && $t < (1.0 + 0.995 * $tr) * 1e-9} { lappend rows [list $v $i] }
    }
    set slope [expr {($vto - $vfrom) / ($tr * 1e-9)}]
    # 3. The start level: the node free before the start edge (an operating point; Q before it set
    #    by .ic on qi), then the charge that the edge pushes into the node while a source holds it.
    set qb [expr {[lindex $before 1] && [lindex $before 2] ? 1 : ($startpin eq "CLK" && $clk ? 1 : 0)}]
    set ic ".ic v(qip)=[expr {$qb * $vdd}]"
    set d [deck $corner $netlist $cell $before "" "op\necho VPRE \$&v($src)"]
    bench::writefile [file join $dir pre.sp] $d
    set log [bench::ngspice $dir pre]
    if {![regexp -line {^VPRE\s+(\S+)} $log -> vpre] || ![string is double -strict $vpre]} { error "$dir: no level before the start edge" }
    set pl {}
    foreach p {CLK A B} bv $before av $levels {
        if {$p eq $startpin} {
            lappend pl "PWL(0 [expr {$bv * $vdd}] 1n [expr {$bv * $vdd}] 1.1n [expr {$av * $vdd}])"
        } else {
            if {$bv != $av} { error "case $name: $p changes ($bv to $av) but is not the start pin" }
            lappend pl $av
        }
    }
    set d [deck $corner $netlist $cell $pl "V$node $src 0 DC $vpre\n$ic" "tran 1p 3n 0 1p\nwrdata edge.txt i(V$node) v(qn)"]
    bench::writefile [file join $dir edge.sp] $d
    bench::ngspice $dir edge
    # The charge the source took from the node over the edge (0.9 to 2 ns), less the settled current.
    set er [table [file join $dir edge.txt]]
    if {abs([lindex $er 0 2] - $qb * $vdd) > 0.05 * $vdd} { error "$dir: Q before the start edge is [lindex $er 0 2] V, not [expr {$qb * $vdd}] V" }
    set iend [lindex $er end 1]
    set q 0.0
    for {set k 1} {$k < [llength $er]} {incr k} {
        lassign [lindex $er [expr {$k - 1}]] t0 i0
        lassign [lindex $er $k] t1 i1
        if {$t0 < 0.9e-9 || $t1 > 2.0e-9} continue
        set q [expr {$q + 0.5 * ($i0 + $i1 - 2 * $iend) * ($t1 - $t0)}]
    }
    # C(V) on the sweep's grid; V0: where the integral of C from vpre reaches the charge q.
    set cg {}
    foreach r $sw {
        lassign $r v vq i
        if {($v - [lindex $rows 0 0]) * ($v - [lindex $rows end 0]) > 0} continue
        lappend cg [list $v [expr {([interp $sw $v 2] - [interp $rows $v 1]) / $slope}]]
    }
    set cg [lsort -real -index 0 $cg]
    foreach r $cg { if {[lindex $r 1] <= 0} { error "$dir: capacitance [lindex $r 1] F at [lindex $r 0] V is not positive" } }
    set acc 0.0
    set vv $vpre
    set dv [expr {($q > 0 ? 1 : -1) * 0.0001}]
    while {abs($acc) < abs($q)} {
        set acc [expr {$acc + [interp $cg $vv 1] * $dv}]
        set vv [expr {$vv + $dv}]
        if {$vv < [lindex $cg 0 0] || $vv > [lindex $cg end 0]} { error "$dir: the start level leaves the swept range" }
    }
    set v0 $vv
    # 4. V*, Q's 10 % point from V0 in the sweep's direction; the drift from V0 to V*: held at the
    #    first level where the cell no longer drives the node that way, else its time.
    set qrail [expr {$rail * $vdd}]
    set vstar ""
    foreach r $sw {
        lassign $r v vq i
        if {($start_high && $v > $v0) || (!$start_high && $v < $v0)} continue
        if {abs($vq - $qrail) > $frac * $vdd} { set vstar $v; break }
    }
    if {$vstar eq ""} { error "$dir: Q never leaves its rail over the sweep of $node" }
    set t 0.0; set held 0; set veq ""; set prev ""
    foreach r $sw {
        lassign $r v vq i
        if {($start_high && $v > $v0) || (!$start_high && $v < $v0)} continue
        if {($start_high && $v <= $vstar) || (!$start_high && $v >= $vstar)} break
        # i, the current through the holding source from the node, is the cell's current into the
        # node: it drives the node down when negative.
        set push [expr {$start_high ? -$i : $i}]
        if {$push <= 0} { set held 1; set veq $v; break }
        set c [interp $cg $v 1]
        if {$prev ne ""} {
            lassign $prev pv pc pp
            set t [expr {$t + 0.5 * ($c / $push + $pc / $pp) * abs($v - $pv)}]
        }
        set prev [list $v $c $push]
    }
    return [dict create held $held t [expr {$held ? "" : $t * 1e9}] v0 $v0 vstar $vstar veq $veq imin ""]
}

proc main {argv} {
    set o [bench::opts $argv [dict create report "" netlist "" run "" tol 0.1]]
    set rpath [dict get $o report]
    if {$rpath eq ""} { set rpath [file join [bench::root] reports dynamic_hold.md] }
    set text [bench::readfile $rpath]
    set tol [dict get $o tol]
    set cell $dc::cell
    # The report's head and conditions.
    set ok [regexp {Made by tclsh scripts/bench/dynamic_hold\.tcl \([^)]*\) at\s+commit ([0-9a-f]{7,40})} $text -> commit]
    dc::report $ok "report" [expr {$ok ? "names its command and commit $commit" : "names no command and commit"}]
    if {![regexp -line {^- corner: (\w+) } $text -> corner]} { error "$rpath states no corner" }
    dc::report [expr {$corner eq "slow"}] "corner" "$corner (the Swelk specification, §5, asks for the slow corner)"
    if {![regexp -line {^- span: .*$} $text]} { error "$rpath states no span" }
    if {![regexp -line {^- run: .* -span (\S+)$} $text -> span] || ![string is double -strict $span]} { error "$rpath: its run line states no span" }
    if {![regexp -line {^- criterion: Q leaves its rail by 10 % of VDD} $text]} { error "$rpath states no criterion of 10 % of VDD" }
    set netlist [dict get $o netlist]
    if {$netlist eq ""} {
        # The netlist the report names: $BUILD/... in the build folder, else relative to the repository.
        if {![regexp -line {^- netlist: (\S+)} $text -> nname]} { error "$rpath names no netlist" }
        if {[string match {$BUILD/*} $nname]} {
            set netlist [file join [bench::build] [string range $nname 7 end]]
        } else {
            set netlist [file join [bench::root] $nname]
        }
    }
    if {![file isfile $netlist]} { error "no netlist $netlist" }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] dynamic_hold check] }
    file mkdir $run
    set probe [dc::probe_netlist $netlist $cell $run]
    # The report's cases and figures.
    set rep [dict create]
    foreach {- n tv} [regexp -all -inline -line {^\| (\w+) \| [^|]+ \| (?:x|qi) \| [01] \| (\S+) \| \S+ \| \S+ \|$} $text] {
        if {[dict exists $rep $n]} { dc::report 0 "case $n" "appears twice in the report"; continue }
        dict set rep $n $tv
    }
    foreach n [dict keys $rep] {
        if {![dict exists $dc::cases $n]} { dc::report 0 "case $n" "is not a case of this bench" }
    }
    # Every case here.
    set mine [dict create]
    dict for {n spec} $dc::cases {
        if {![dict exists $rep $n]} { dc::report 0 "case $n" "missing from the report"; continue }
        set m [dc::measure $corner $probe $cell $n $spec [file join $run $n]]
        dict set mine $n $m
        set rv [dict get $rep $n]
        if {[dict get $m held]} {
            set how [expr {[lindex $spec 0] eq "qi" ? "held: the keeper drives qi back to its rail all the way to Q's 10 % point ([format %.4f [dict get $m vstar]] V), with at least [bench::g [dict get $m imin]] A" : "held: from V0 [format %.4f [dict get $m v0]] V the cell stops driving x toward Q's 10 % point ([format %.4f [dict get $m vstar]] V) at [format %.4f [dict get $m veq]] V"}]
            dc::report [expr {$rv eq "held"}] "case $n" "report $rv; bench $how"
        } else {
            set t [dict get $m t]
            if {$rv eq "held"} {
                dc::report [expr {$t > $span}] "case $n" "report held for [bench::g $span] ns; bench [bench::g $t] ns from V0 [format %.4f [dict get $m v0]] V to [format %.4f [dict get $m vstar]] V"
            } elseif {![string is double -strict $rv]} {
                dc::report 0 "case $n" "report '$rv' is neither a time nor held"
            } else {
                dc::report [expr {abs($rv - $t) <= $tol * $t}] "case $n" "report [bench::g $rv] ns, bench [bench::g $t] ns (from V0 [format %.4f [dict get $m v0]] V to V* [format %.4f [dict get $m vstar]] V), limit [expr {$tol * 100}] %"
            }
        }
    }
    # The figures: least of the report's own times, and of this bench's.
    set rmin ""; set rcase ""
    dict for {n tv} $rep {
        if {[string is double -strict $tv] && ($rmin eq "" || $tv < $rmin)} { set rmin $tv; set rcase $n }
    }
    set bmin ""; set bcase ""
    dict for {n m} $mine {
        if {![dict get $m held] && ($bmin eq "" || [dict get $m t] < $bmin)} { set bmin [dict get $m t]; set bcase $n }
    }
    if {![regexp -line {^\| dynamic hold time \(ns\), the least of the cases \| (.+) \| (.+) \|$} $text -> fh fhc]} { error "$rpath has no dynamic hold time figure" }
    if {![regexp -line {^\| lowest clock rate that follows, 50 % duty \(Hz\) \| (.+) \| (.+) \|$} $text -> fr frc]} { error "$rpath has no lowest clock rate figure" }
    if {$rmin eq ""} {
        set ok [expr {$fh eq "> [format %.6g $span]" && $fr eq "< [format %.6g [expr {1e9 / (2.0 * $span)}]]" && $bmin eq ""}]
        dc::report $ok "figures" "report: every case held, hold time '$fh', rate '$fr'; bench: [expr {$bmin eq "" ? "every case held" : "$bcase leaves after [bench::g $bmin] ns"}]"
    } else {
        set ok [expr {[string is double -strict $fh] && abs($fh - $rmin) <= 0.5e-5 * $rmin && $fhc eq $rcase}]
        dc::report $ok "dynamic hold time" "report $fh ns ($fhc); the least of its cases [bench::g $rmin] ns ($rcase)"
        set ok [expr {$bmin ne "" && $bcase eq $rcase && abs($rmin - $bmin) <= $tol * $bmin}]
        dc::report $ok "dynamic hold time, bench" "report [bench::g $rmin] ns ($rcase), bench [expr {$bmin eq "" ? "every case held" : "[bench::g $bmin] ns ($bcase)"}], limit [expr {$tol * 100}] %"
        set want [expr {1e9 / (2.0 * $rmin)}]
        set ok [expr {[string is double -strict $fr] && abs($fr - $want) <= 0.5e-5 * $want && $frc eq $rcase}]
        dc::report $ok "lowest clock rate" "report $fr Hz ($frc); 1 / (2 x [bench::g $rmin] ns) = [bench::g $want] Hz"
        if {$bmin ne ""} {
            # Held to the tolerance through the high phase it stands for, 1 / (2 rate), as the time is.
            set bw [expr {1e9 / (2.0 * $bmin)}]
            set ok [expr {[string is double -strict $fr] && $fr > 0 && abs(1e9 / (2.0 * $fr) - $bmin) <= $tol * $bmin}]
            dc::report $ok "lowest clock rate, bench" "report $fr Hz, bench [bench::g $bw] Hz; limit: 1 / (2 x rate) within [expr {$tol * 100}] % of the bench's [bench::g $bmin] ns"
        }
    }
    if {$dc::fails} { puts "dynamic_hold_check: $dc::fails check(s) failed"; exit 1 }
    puts "dynamic_hold_check: all checks passed"
}

if {[catch {main $argv} err]} {
    puts "dynamic_hold_check: ERROR: $err"
    if {[info exists ::env(SWELK_DEBUG)]} { puts $::errorInfo }
    exit 1
}
