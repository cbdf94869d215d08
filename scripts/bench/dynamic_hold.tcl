# The dynamic hold of a TSPC latch (Swelk specification, §5: "Dynamic latches also state a minimum
# clock pulse width and the longest hold time of their dynamic nodes at the slow corner"): how long
# each node that the circuit leaves floating, or holds with its keeper, keeps the output on its rail,
# at the slow corner, and the lowest clock rate that the latch then follows.
#
#   tclsh scripts/bench/dynamic_hold.tcl -out FILE ?-cell CELL? ?-netlist FILE? ?-corner CORNER?
#                                        ?-span NS? ?-run DIR?
#
# The netlist (default $BUILD/pex/CELL/CELL_pex.spice, the extracted one; CELL swtspcn_1) with pins
# CLK A B Q VDD VSS, its output loaded by 0.005 pF (Swelk specification, §7, output load), at the
# corner (default slow) in ngspice, one transient a case. Each case sets the inputs, makes the one
# edge that starts it (linear ramps of 0.1 ns, 0-100 %) and then holds every input for the span
# (default 1e6 ns = 1 ms), in steps of at most a twenty-thousandth of the span (50 ns: ngspice's
# error control hardly sees the femtocoulombs a leaking node moves, so the step bound sets the
# accuracy; with 500 ns steps the binding case of the stand-in netlist came out 0.3 % short of a run
# with 50 ns steps, with 5 us steps 3 % short); the time it reports runs from that edge's 50 % crossing to the output's
# leaving its rail by 10 % of VDD (rising through 0.1 VDD from 0, falling through 0.9 VDD from 1), or
# "held" when the output stays within 10 % of VDD of its rail for the whole span after settling
# (5 ns). The cases, from the hand-written schematic (node names x, m, qi of cells/swtspcn_1/swtspcn_1.cdl):
#  - x floats high: CLK rises with A & B = 0 (A, B = 0 0, 0 1, 1 0); x, precharged, is driven by no
#    device while CLK = 1; Q = 0.
#  - x floats low: CLK rises with A = B = 1 (x discharged, Q = 1), then A (or B) falls while CLK = 1:
#    the precharged unit does not follow it, x is left floating low and Q at 1.
#  - qi kept: CLK falls after Q = 0 (A = B = 0) or Q = 1 (A = B = 1) and stays 0: the keeper holds qi.
# The report states each case: the output at its start (it must lie within 5 % of VDD of the rail
# that the case names, or the bench is wrong and stops), the time or "held", x at the end of the run.
# Figures: the dynamic hold time, the least time of all cases (their least: a latch whose clock
# stays high longer than that loses its level in the binding case); and the lowest clock rate that
# follows at 50 % duty cycle, 1 / (2 x that time): the high phase, during which x floats, lasts half
# a period. When every case holds for the span, both are bounds (more than the span; below
# 1 / (2 x span)). The report is checked by the independent bench scripts/bench/dynamic_hold_check.tcl.
# Exit 1 with a message on any error.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::table
package require swelk::spice

namespace eval dh {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
    variable ramp 0.1
    variable load 0.005
    variable settle 5.0
    variable frac 0.1
    # Cases: name, what, the levels of CLK A B after the start edge, the start pin, Q before the
    # start (set by a first opening edge with A = B = Q), Q's rail after it, the floating or kept node.
    variable cases {
        x_high_00 "x floats high, A = 0, B = 0: CLK rises with A & B = 0, Q = 1 before"   {1 0 0} CLK 1 0 x
        x_high_01 "x floats high, A = 0, B = 1: CLK rises with A & B = 0, Q = 1 before"   {1 0 1} CLK 1 0 x
        x_high_10 "x floats high, A = 1, B = 0: CLK rises with A & B = 0, Q = 1 before"   {1 1 0} CLK 1 0 x
        x_low_A   "x floats low: A falls while CLK = 1 after Q = 1 (B = 1)"               {1 0 1} A   1 1 x
        x_low_B   "x floats low: B falls while CLK = 1 after Q = 1 (A = 1)"               {1 1 0} B   1 1 x
        qi_kept_0 "qi kept: CLK falls after Q = 0 (A = B = 0) and stays 0"                {0 0 0} CLK 0 0 qi
        qi_kept_1 "qi kept: CLK falls after Q = 1 (A = B = 1) and stays 0"                {0 1 1} CLK 1 1 qi
    }
}

proc dh::readfile {p} { if {![file isfile $p]} { error "no file $p" }; set f [open $p r]; set d [read $f]; close $f; return $d }
proc dh::writefile {p d} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $d; close $f }

proc dh::opts {argv} {
    set d [dict create cell swtspcn_1 netlist "" corner slow span 1e6 run "" out ""]
    if {[llength $argv] % 2} { error "options come in pairs: $argv" }
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $d $k]} { error "unknown option -$k (known: [dict keys $d])" }
        dict set d $k $v
    }
    return $d
}

proc dh::build {} {
    variable root
    if {[info exists ::env(BUILD)] && $::env(BUILD) ne ""} { return $::env(BUILD) }
    return [file join $root build]
}

# One case's deck: PWL sources, the transient to the span's end, and the measurements; WHEN adds
# the crossing time of the output (only when the first run saw it leave its rail). The timeline: A
# and B at Q's level before the start and CLK at 0 from time 0; CLK rises at 1 ns (Q takes that
# level). A case started by CLK rising: CLK falls at 3 ns, A and B move to the case's levels at
# 4 ns, CLK rises again at 6 ns (the start). A case started by a data pin or by CLK falling: that
# edge at 6 ns, the other inputs already at the case's levels.
proc dh::deck {corner cell netlist pins c span when} {
    variable ramp; variable load; variable settle; variable frac
    lassign $c name what after start qb rail node
    set vdd [swelk::table::corner $corner vdd]
    set pwl [dict create CLK [list 0 0] A [list 0 [expr {$qb * $vdd}]] B [list 0 [expr {$qb * $vdd}]]]
    set lv [dict create CLK 0 A $qb B $qb]
    set edge {{p t to} {
        upvar 1 pwl pwl lv lv vdd vdd ramp ramp
        if {[dict get $lv $p] == $to} return
        dict lappend pwl $p [format %.6gn $t] [expr {[dict get $lv $p] * $vdd}] [format %.6gn [expr {$t + $ramp}]] [expr {$to * $vdd}]
        dict set lv $p $to
    }}
    apply $edge CLK 1.0 1
    set ts 6.0
    if {$start eq "CLK" && [lindex $after 0] == 1} {
        apply $edge CLK 3.0 0
        apply $edge A 4.0 [lindex $after 1]
        apply $edge B 4.0 [lindex $after 2]
    }
    apply $edge $start $ts [lindex $after [lsearch {CLK A B} $start]]
    foreach p {CLK A B} v $after {
        if {[dict get $lv $p] != $v} { error "case $name: $p is not at the case's level $v after the start edge" }
    }
    set tmid [expr {$ts + 0.5 * $ramp}]
    set tmon [expr {$ts + $ramp + $settle}]
    set tend [expr {$tmon + $span}]
    # The largest step: a twenty-thousandth of the span; a breakpoint one step after the last
    # measured time and the stop 20.5 steps later (swelk::spice::tran says why).
    set tmax [expr {$span / 20000.0}]
    set corner_t [expr {$tend + $tmax}]
    set stop [expr {$corner_t + 20.5 * $tmax}]
    set body {}
    lappend body ".include [file normalize $netlist]" "Vdd vdd 0 $vdd" "Vss vss 0 0"
    foreach p {CLK A B} {
        set l [dict get $pwl $p]
        lappend l [format %.10gn $corner_t] [lindex $l end]
        lappend body "V$p [string tolower $p] 0 PWL([join $l { }])"
    }
    set map [dict create CLK clk A a B b Q q VDD vdd VSS vss]
    lappend body "Xdut [join [lmap p $pins {dict get $map $p}] { }] $cell" "Cl q 0 ${load}p"
    # abstol: the leakage currents that move a floating node are some 10 pA, ngspice's default
    # current tolerance (1 pA) a tenth of that.
    lappend body ".option method=gear" ".option minbreak=1e-16" ".option abstol=1e-16"
    lappend body ".tran 0.001n [format %.10g $stop]n 0 [format %.6g $tmax]n"
    set thr [expr {$rail ? (1.0 - $frac) * $vdd : $frac * $vdd}]
    lappend body ".meas tran v_start find v(q) at=[format %.10g $tmon]n" \
        ".meas tran v_ext [expr {$rail ? "min" : "max"}] v(q) from=[format %.10g $tmon]n to=[format %.10g $tend]n" \
        ".meas tran v_x_end find v(xdut.x) at=[format %.10g $tend]n" \
        ".meas tran v_x_start find v(xdut.x) at=[format %.10g $tmon]n"
    set names {v_start v_ext v_x_end v_x_start}
    if {$when} {
        lappend body ".meas tran t_loss when v(q)=$thr [expr {$rail ? "fall" : "rise"}]=1 td=[format %.10g $tmon]n"
        lappend names t_loss
    }
    return [list [swelk::spice::deck $corner "Swelk dynamic-hold bench (scripts/bench/dynamic_hold.tcl): $cell, $name" [join $body "\n"]] \
                $names $tmid $thr $tend]
}

proc dh::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} c]} { return "unknown (no git)" }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} s] && $s ne ""} { append c " (with uncommitted changes)" }
    return $c
}

# A path as the report shows it: $BUILD/... for the build folder, relative for the repository, else
# its name alone (no machine path in a committed file).
proc dh::shown {path} {
    variable root
    set p [file normalize $path]
    foreach {base show} [list [file normalize [build]] {$BUILD} $root ""] {
        if {[string first $base/ $p] == 0} {
            set rel [string range $p [string length $base/] end]
            return [expr {$show eq "" ? $rel : "$show/$rel"}]
        }
    }
    return [file tail $p]
}
proc dh::netlist_note {path cell} {
    if {[file normalize $path] eq [file normalize [file join [build] pex $cell ${cell}_pex.spice]]} {
        return "make pex: the extracted RC netlist"
    }
    if {[string match *stand_in* [file tail $path]]} {
        return "the stand-in: the hand-written schematic's devices, no parasitics; not the extracted netlist"
    }
    return "given by -netlist; not the extracted netlist of make pex"
}

proc dh::fmt_time {ns} {
    if {$ns >= 1e6} { return "[format %.4g [expr {$ns / 1e6}]] ms" }
    if {$ns >= 1e3} { return "[format %.4g [expr {$ns / 1e3}]] us" }
    return "[format %.4g $ns] ns"
}
proc dh::fmt_rate {hz} {
    if {$hz >= 1e6} { return "[format %.4g [expr {$hz / 1e6}]] MHz" }
    if {$hz >= 1e3} { return "[format %.4g [expr {$hz / 1e3}]] kHz" }
    return "[format %.4g $hz] Hz"
}

proc dh::main {argv} {
    variable cases; variable ramp; variable load; variable settle; variable frac
    set o [opts $argv]
    set cell [dict get $o cell]
    set corner [dict get $o corner]
    if {[dict get $o out] eq ""} { error "usage: dynamic_hold.tcl -out FILE ?-cell CELL? ?-netlist FILE? ?-corner CORNER? ?-span NS? ?-run DIR?" }
    set span [dict get $o span]
    if {![string is double -strict $span] || $span <= 0} { error "-span '$span' is not a positive number of ns" }
    set netlist [dict get $o netlist]
    if {$netlist eq ""} { set netlist [file join [build] pex $cell ${cell}_pex.spice] }
    if {![file isfile $netlist]} { error "no netlist $netlist" }
    set pins [swelk::spice::subckt_pins $netlist $cell]
    if {[lsort $pins] ne [lsort {CLK A B Q VDD VSS}]} { error "$netlist: $cell has pins {$pins}; the bench drives CLK A B Q VDD VSS" }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [build] dynamic_hold run] }
    set vdd [swelk::table::corner $corner vdd]
    set rows {}
    foreach {name what after start qb rail node} $cases {
        set c [list $name $what $after $start $qb $rail $node]
        lassign [deck $corner $cell $netlist $pins $c $span 0] d names tmid thr tend
        set m [swelk::spice::run [file join $run $name] hold $d $names]
        set v0 [dict get $m v_start]
        if {abs($v0 - $rail * $vdd) > 0.05 * $vdd} {
            error "$name: the output at the start is [format %.4f $v0] V, not within 5 % of VDD of [expr {$rail ? "VDD" : "VSS"}]: the case is not set up"
        }
        set ext [dict get $m v_ext]
        set lost [expr {$rail ? $ext < $thr : $ext > $thr}]
        if {$lost} {
            lassign [deck $corner $cell $netlist $pins $c $span 1] d names
            set m [swelk::spice::run [file join $run $name] hold_when $d $names]
            set t [expr {[dict get $m t_loss] * 1e9 - $tmid}]
        } else {
            set t ""
        }
        lappend rows [dict create name $name what $what node $node rail $rail v0 $v0 t $t ext $ext \
                          x_start [dict get $m v_x_start] x_end [dict get $m v_x_end]]
        puts "dynamic_hold: $name: [expr {$t eq "" ? "held for the span" : "Q leaves its rail after [fmt_time $t]"}]"
    }
    # The figures: the least time of the cases that lost their level.
    set bind ""
    foreach r $rows {
        if {[dict get $r t] eq ""} continue
        if {$bind eq "" || [dict get $r t] < [dict get $bind t]} { set bind $r }
    }
    set cmd "tclsh scripts/bench/dynamic_hold.tcl"
    set L {}
    lappend L "# Dynamic hold of $cell" ""
    lappend L "Swelk specification, §5: a dynamic latch states the longest hold time of its dynamic nodes at"
    lappend L "the slow corner. Made by $cmd (make dynamic-hold; the run line below gives its options) at"
    lappend L "commit [commit]. Regenerate, never edit: make dynamic-hold-update. Every case and figure is"
    lappend L "checked by the independent bench scripts/bench/dynamic_hold_check.tcl (the leakage current of"
    lappend L "the node against its capacitance, from DC sweeps and a slow ramp)." ""
    lappend L "## Conditions" ""
    lappend L "- corner: $corner ([swelk::table::corner $corner mos], [swelk::table::corner $corner vdd] V, [swelk::table::corner $corner temp] C)"
    lappend L "- netlist: [shown $netlist] ([netlist_note $netlist $cell])"
    lappend L "- output load: $load pF (Swelk specification, §7, output load)"
    lappend L "- input edges: linear ramps of $ramp ns (0-100 %); CLK rises at 1 ns with A = B = Q's level before the case; a case started by CLK rising has CLK fall at 3 ns and A, B move to its levels at 4 ns; every start edge at 6 ns"
    lappend L "- criterion: Q leaves its rail by [expr {int($frac * 100)}] % of VDD ([format %.4g [expr {$frac * $vdd}]] V), timed from the start edge's 50 % crossing; watched from $settle ns after the start edge"
    lappend L "- span: [fmt_time $span] watched in each case; a case whose output stays on its rail that long is \"held\""
    lappend L "- run: $cmd -netlist [shown $netlist] -corner $corner -span $span"
    lappend L ""
    lappend L "## Cases" ""
    lappend L "| case | what | node | Q | time to leave the rail (ns) | x 5 ns after the start edge (V) | x at the end (V) |"
    lappend L "|---|---|---|---|---|---|---|"
    foreach r $rows {
        lappend L "| [dict get $r name] | [dict get $r what] | [dict get $r node] | [dict get $r rail] | [expr {[dict get $r t] eq "" ? "held" : [format %.6g [dict get $r t]]}] | [format %.4f [dict get $r x_start]] | [format %.4f [dict get $r x_end]] |"
    }
    lappend L ""
    lappend L "## Figures" ""
    lappend L "| figure | value | case |" "|---|---|---|"
    if {$bind ne ""} {
        set t [dict get $bind t]
        lappend L "| dynamic hold time (ns), the least of the cases | [format %.6g $t] | [dict get $bind name] |"
        lappend L "| lowest clock rate that follows, 50 % duty (Hz) | [format %.6g [expr {1e9 / (2.0 * $t)}]] | [dict get $bind name] |"
    } else {
        lappend L "| dynamic hold time (ns), the least of the cases | > [format %.6g $span] | none: every case held |"
        lappend L "| lowest clock rate that follows, 50 % duty (Hz) | < [format %.6g [expr {1e9 / (2.0 * $span)}]] | none: every case held |"
    }
    lappend L ""
    lappend L "## Reading"
    lappend L ""
    if {$bind ne ""} {
        set t [dict get $bind t]
        lappend L "The binding case is [dict get $bind name]: [dict get $bind what]. The output leaves its rail [fmt_time $t]"
        lappend L "after the start edge, so the clock may stay high for less than that, and at 50 % duty the latch"
        lappend L "follows clock rates down to [fmt_rate [expr {1e9 / (2.0 * $t)}]]."
    }
    set held [lmap r $rows {expr {[dict get $r t] eq "" ? [dict get $r name] : [continue]}}]
    if {[llength $held]} {
        lappend L "Held for the whole span of [fmt_time $span]: [join $held {, }]."
    }
    lappend L "A case \"x floats low\" arises only when A & B falls while CLK = 1, which the circuit does not follow"
    lappend L "(the precharged unit: Q stays 1, as the Verilog model states). With A & B falling only while"
    set others [lmap r $rows {expr {[string match x_low* [dict get $r name]] ? [continue] : [dict get $r t]}}]
    if {[llength [lsearch -all -exact $others ""]] == [llength $others]} {
        lappend L "CLK = 0 those cases do not arise, and every other case held for the whole span: the latch then"
        lappend L "follows clock rates down to 1 / (2 x span) = [fmt_rate [expr {1e9 / (2.0 * $span)}]] at least (a longer span was not simulated)."
    } else {
        lappend L "CLK = 0 those cases do not arise; the other cases that lost their level are listed above."
    }
    lappend L ""
    writefile [dict get $o out] [join $L "\n"]
}

if {[catch {dh::main $argv} err]} {
    puts stderr "dynamic_hold: ERROR: $err"
    exit 1
}
