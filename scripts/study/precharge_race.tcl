# The precharge-race study of swtspcn_1 (Swelk specification, §8.1): the clock edge is swept slower
# and slower until a TSPC latch without its keeper loses its level, and swtspcn_1, with its keeper,
# must hold at that slope and at every faster one ("TSPC BiCMOS dynamic latch logic", section III,
# Fig. 4: a CMOS TSPC circuit under a 45-ns clock slope cannot hold its output level).
#
#   tclsh scripts/study/precharge_race.tcl ?-out FILE? ?-run DIR? ?-netlist FILE? ?-unkept_from FILE?
#                                          ?-corners {typ slow}? ?-slopes LIST? ?-draw 0|1?
#
# -netlist: the latch judged (default $BUILD/pex/swtspcn_1/swtspcn_1_pex.spice, the extracted RC
# netlist). -unkept_from: the netlist from which the unkept variant is written (default the same
# extracted netlist; a test that judges a damaged copy gives the damaged copy as -netlist and keeps
# the good extraction here). The unkept variant is a bench file written in the run folder
# (unkept.spice): the extracted netlist with the keeper's feedback inverter removed, MP3/MN7 of
# cells/swtspcn_1/swtspcn_1.cdl, found by their connections (the one PMOS and the one NMOS whose
# gate is on net qb and whose drain or source is on net qi, the other on VDD or VSS; the nets are
# the extracted nodes joined through the netlist's resistors). Everything else stays: MP2/MN6, which
# drive qb for the output inverter, and MP6, the half keeper of x (its gate on qi).
#
# Each run is one ngspice transient (one thread, bench/lib.tcl's runner and .spiceinit) at a corner
# (tech/corners.tsv) and a clock slope, holding both latches in each case of the list below, each
# pair driven by its own sources, each output loaded by 0.005 pF (Swelk specification, §7). The
# slope is the clock ramp's 20-80 % time (the Liberty slew convention of §2); its 0-100 % time is
# slope / 0.6 (linear ramp). The setting edges are ramps of 0.05 ns (20-80 %). The cases:
#   fall_q1_ab11  CLK falls with Q = 1, A = B = 1 (the levels that set Q)
#   fall_q1_a0    CLK falls with Q = 1 after A fell to 0 while CLK = 1 (not followed; B = 1)
#   fall_q1_b0    the same with B fallen (A = 1)
#   fall_q0       CLK falls with Q = 0, A = B = 0
#   rise_q1       CLK rises with Q = 1 and A = B = 1 (Q stays 1)
#   rise_q0       CLK rises with Q = 0 and A = B = 0 (Q stays 0)
# Timeline: CLK rises at 0.2 ns with A, B at the levels that set Q; a fall case moves its data at
# 0.8 ns (CLK = 1) and CLK falls at 1.5 ns with the slope under test; a rise case has CLK fall at
# 0.8 ns and rise at 1.5 ns with the slope under test. Watched from the edge's start to 3 ns after its
# end.
# Before the edge, Q must lie within 5 % of VDD of the case's rail, or the case is not set up (an
# error). The excursion of a latch in a case is the greatest distance of Q from its rail over the
# watch, either way (below its rail or past it), as a fraction of VDD; a latch fails a case when that
# is more than 10 % of VDD (Swelk specification, §8.1, "its output leaves its rail by more than 10 %
# of VDD"). A latch's excursion at a slope is the greatest over the cases (its worst case).
#
# Slopes: 0.05 0.1 0.2 0.5 1 2 5 10 20 45 ns (§8.1's list), then 100 200 500 1000 ns, each run only
# while the unkept latch has not yet failed at that corner ("slower until it fails or 1 us").
# -slopes replaces the whole list. The largest time step is a 300th of the ramp's 0-100 % time
# (-steps, default 300), but not less than 2 ps (so 2 ps up to a slope of 0.36 ns, 0.25 ns at 45 ns,
# 5.6 ns at 1 us): the race takes place along the ramp. Trial runs (not kept): with 20 steps a ramp
# swtspcn_1 came out losing its level at 45 ns at typ, where 50, 100, 300 and 1000 steps all give an
# excursion under 0.01 % of VDD; at typ and 2 ns, where the unkept variant only just fails, its
# excursion came out 28.4 % of VDD with 100 steps, 45.3 % with 300 and 48.2 % with 1000 (the first
# failing slope the same in each): a figure near the edge of failing moves with the step by a few %
# of VDD, the verdict does not.
#
# Verdict at each corner: the unkept latch fails at some slope (the first, fastest such slope is the
# study's slope), and swtspcn_1 holds at that slope and at every faster one. Prints a PASS or FAIL
# line for each, and exit 1 when a verdict fails or on any error (a missing netlist, no keeper to
# remove, a case not set up, a failed ngspice run or an unparsed measurement). Writes the report
# (-out, default $BUILD/study/precharge_race/precharge_race.md) and, with -draw 1 (the default), the
# two output waveforms of the case that failed first at the study's slope, one SVG a corner, into
# the run folder (never committed).
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]

namespace eval race {
    variable cell swtspcn_1
    variable limit 0.10
    variable setup_tol 0.05
    variable load 0.005
    variable set_slew 0.05
    variable hold 3.0
    variable steps 300
    variable step_floor 0.002
    variable listed {0.05 0.1 0.2 0.5 1 2 5 10 20 45}
    variable slower {100 200 500 1000}
    # name, the edge under test, Q's rail, A B that set Q, A B at the edge, what
    variable cases {
        fall_q1_ab11 fall 1 {1 1} {1 1} "CLK falls, Q = 1, A = B = 1"
        fall_q1_a0   fall 1 {1 1} {0 1} "CLK falls, Q = 1, A fell to 0 while CLK = 1 (B = 1)"
        fall_q1_b0   fall 1 {1 1} {1 0} "CLK falls, Q = 1, B fell to 0 while CLK = 1 (A = 1)"
        fall_q0      fall 0 {0 0} {0 0} "CLK falls, Q = 0, A = B = 0"
        rise_q1      rise 1 {1 1} {1 1} "CLK rises, Q = 1, A = B = 1 (Q stays 1)"
        rise_q0      rise 0 {0 0} {0 0} "CLK rises, Q = 0, A = B = 0 (Q stays 0)"
    }
}

# ---------------------------------------------------------------------------------------------
# Judging (the tests call these on planted values).

# The excursion of Q from its rail (RAIL 1: VDD, 0: VSS) over a watch whose least and greatest
# levels are VMIN and VMAX, as a fraction of VDD: the greater of the two distances.
proc race::excursion {vmin vmax rail vdd} {
    foreach v [list $vmin $vmax $vdd] { if {![string is double -strict $v]} { error "excursion: '$v' is not a number" } }
    if {$vdd <= 0} { error "excursion: VDD $vdd" }
    if {$rail ni {0 1}} { error "excursion: rail '$rail' is neither 0 nor 1" }
    set r [expr {$rail * $vdd}]
    return [expr {max($r - $vmin, $vmax - $r) / $vdd}]
}

# Does an excursion (fraction of VDD) fail §8.1's criterion (more than 10 % of VDD)?
proc race::fails {exc} {
    variable limit
    if {![string is double -strict $exc]} { error "fails: '$exc' is not a number" }
    return [expr {$exc > $limit}]
}

# The worst of a list of {name excursion} pairs: the pair with the greatest excursion (the first
# of equal ones).
proc race::worst {pairs} {
    if {![llength $pairs]} { error "worst: no case" }
    set best ""
    foreach p $pairs {
        lassign $p n e
        if {![string is double -strict $e]} { error "worst: case $n has excursion '$e'" }
        if {$best eq "" || $e > [lindex $best 1]} { set best [list $n $e] }
    }
    return $best
}

# The verdict of one corner from its sweep: ROWS a list of {slope unkept_exc kept_exc} (any order).
# Returns a dict: first (the fastest slope at which the unkept latch fails, "" if none), held (1 when
# the latch judged holds at that slope and every faster one), worst_kept {slope exc} (its greatest
# excursion over those slopes), pass (1 or 0).
proc race::verdict {rows} {
    if {![llength $rows]} { error "verdict: no slope" }
    set rows [lsort -real -index 0 $rows]
    set first ""
    foreach r $rows {
        lassign $r s u k
        if {[fails $u]} { set first $s; break }
    }
    set worst ""
    set held 0
    if {$first ne ""} {
        set held 1
        foreach r $rows {
            lassign $r s u k
            if {$s > $first} break
            if {$worst eq "" || $k > [lindex $worst 1]} { set worst [list $s $k] }
            if {[fails $k]} { set held 0 }
        }
    }
    return [dict create first $first held $held worst_kept $worst pass [expr {$first ne "" && $held}]]
}

# The whole study's verdict: a dict corner -> verdict dict; passes when every corner passes.
proc race::overall {verdicts} {
    if {![dict size $verdicts]} { error "overall: no corner" }
    dict for {c v} $verdicts { if {![dict get $v pass]} { return 0 } }
    return 1
}

# ---------------------------------------------------------------------------------------------
# The unkept variant.

# The nets of a .subckt body: a dict node -> net name, the nodes joined through the resistors (R
# lines) and each group named by the one name its nodes share before Magic's ".tN" / ".nN" suffix.
proc race::nets {body} {
    set parent [dict create]
    set find {{p x} {
        while {[dict exists $p $x] && [dict get $p $x] ne $x} { set x [dict get $p $x] }
        return $x
    }}
    set nodes {}
    foreach l $body {
        if {[regexp -nocase {^\s*R\S*\s+(\S+)\s+(\S+)\s} $l -> a b]} {
            foreach n [list $a $b] { if {![dict exists $parent $n]} { dict set parent $n $n } }
            set ra [apply $find $parent $a]; set rb [apply $find $parent $b]
            if {$ra ne $rb} { dict set parent $ra $rb }
        }
    }
    foreach l $body {
        if {[regexp -nocase {^\s*X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+} $l -> d g s b]} {
            foreach n [list $d $g $s $b] { if {![dict exists $parent $n]} { dict set parent $n $n } }
        }
    }
    set names [dict create]
    dict for {n -} $parent {
        set root [apply $find $parent $n]
        set base [expr {[regexp {^(.+)\.[tn][0-9]+$} $n -> b] ? $b : $n}]
        dict lappend names $root $base
    }
    set out [dict create]
    dict for {root bases} $names {
        set bases [lsort -unique $bases]
        if {[llength $bases] != 1} { error "the nodes joined by resistors at $root carry several names: $bases" }
        dict set out $root [lindex $bases 0]
    }
    set map [dict create]
    dict for {n -} $parent { dict set map $n [dict get $out [apply $find $parent $n]] }
    return $map
}

# The .subckt CELL of a netlist: {header body-lines} (error when it is missing or has no .ends).
proc race::subckt {netlist cell} {
    if {![file isfile $netlist]} { error "no netlist $netlist" }
    set lines [split [bench::readfile $netlist] "\n"]
    set k [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+${cell}(\\s|\$)"]
    if {$k < 0} { error "$netlist: no .subckt $cell" }
    set e [lsearch -regexp -nocase -start $k $lines {^\s*\.ends}]
    if {$e < 0} { error "$netlist: .subckt $cell has no .ends" }
    return [list [lindex $lines $k] [lrange $lines [expr {$k + 1}] [expr {$e - 1}]]]
}

# The keeper's feedback devices of a netlist's CELL: a list of {line type d g s} for the PMOS and the
# NMOS whose gate is on net qb and whose drain or source is on net qi, the other on VDD (PMOS) or
# VSS (NMOS). Exactly one of each, or an error.
proc race::feedback_devices {body} {
    set net [nets $body]
    set found {}
    foreach l $body {
        if {![regexp -nocase {^\s*(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> name d g s b model]} continue
        set t [expr {[string match -nocase *pmos* $model] ? "pmos" : ([string match -nocase *nmos* $model] ? "nmos" : "")}]
        if {$t eq ""} continue
        set nd [dict get $net $d]; set ng [dict get $net $g]; set ns [dict get $net $s]
        set rail [expr {$t eq "pmos" ? "VDD" : "VSS"}]
        if {$ng eq "qb" && [lsort [list $nd $ns]] eq [lsort [list qi $rail]]} {
            lappend found [list $l $t $name]
        }
    }
    foreach t {pmos nmos} {
        set n [llength [lsearch -all -index 1 $found $t]]
        if {$n != 1} { error "the netlist has $n [string toupper $t] with its gate on qb between qi and [expr {$t eq "pmos" ? "VDD" : "VSS"}], one expected (the keeper's feedback inverter)" }
    }
    return $found
}

# Writes the unkept variant of NETLIST's CELL as FILE (subckt CELL_unkept); returns the removed
# devices, {line type name} each.
proc race::write_unkept {netlist cell file} {
    lassign [subckt $netlist $cell] head body
    set fb [feedback_devices $body]
    set drop [lmap f $fb {lindex $f 0}]
    set keep [lmap l $body {expr {$l in $drop ? [continue] : $l}}]
    set pins [lrange [regexp -inline -all {\S+} $head] 2 end]
    set H {}
    lappend H "* Bench file of the precharge-race study (scripts/study/precharge_race.tcl, Swelk specification,"
    lappend H "* §8.1): the unkept variant of $cell, written from [shown $netlist] by removing the keeper's"
    lappend H "* feedback inverter (MP3/MN7 of cells/$cell/$cell.cdl), found by its connections: the PMOS and the"
    lappend H "* NMOS whose gate is on net qb and whose drain or source is on net qi (qb -> qi). Without them"
    lappend H "* nothing holds qi while CLK = 0 but its own charge: the unkept TSPC latch whose level the study"
    lappend H "* shows lost under a slow clock edge. MP2/MN6 (qi -> qb, which drive the output inverter) and"
    lappend H "* MP6 (the half keeper of x) stay. Not a view of the library; never an option of the product."
    lappend H "* Removed:"
    foreach f $fb { lappend H "*   [lindex $f 0]" }
    lappend H ".subckt ${cell}_unkept [join $pins { }]"
    bench::writefile $file "[join [concat $H $keep [list ".ends ${cell}_unkept" ""]] "\n"]"
    return $fb
}

# ---------------------------------------------------------------------------------------------
# Decks and runs.

proc race::build_dir {} { return [bench::build] }

# A path as the report shows it: $BUILD/... for the build folder, relative for the repository, else
# its name alone (no machine path in a committed file).
proc race::shown {path} {
    set p [file normalize $path]
    foreach {base show} [list [file normalize [bench::build]] {$BUILD} [bench::root] ""] {
        if {[string first $base/ $p] == 0} {
            set rel [string range $p [string length $base/] end]
            return [expr {$show eq "" ? $rel : "$show/$rel"}]
        }
    }
    return [file tail $p]
}

proc race::num {x} { return [format %.6g $x] }

# The times of a case at slope SLOPE (ns, 20-80 %): a dict of the PWL lists of CLK, A, B (in units
# of VDD), the edge's start ts and end te, the watch's end tw.
proc race::timeline {c slope} {
    variable set_slew; variable hold
    lassign $c name edge rail abset abedge what
    set r0 [expr {$set_slew / 0.6}]
    set r [expr {$slope / 0.6}]
    set ts 1.5
    if {$edge eq "fall"} {
        set clk [list 0 0 0.2 0 [expr {0.2 + $r0}] 1 $ts 1 [expr {$ts + $r}] 0]
    } else {
        set clk [list 0 0 0.2 0 [expr {0.2 + $r0}] 1 0.8 1 [expr {0.8 + $r0}] 0 $ts 0 [expr {$ts + $r}] 1]
    }
    set data {}
    foreach s $abset e $abedge {
        lappend data [list 0 $s 0.8 $s [expr {0.8 + $r0}] $e]
    }
    set te [expr {$ts + $r}]
    return [dict create CLK $clk A [lindex $data 0] B [lindex $data 1] ts $ts te $te tw [expr {$te + $hold}]]
}

proc race::pwl {pts vdd} {
    set out {}
    foreach {t v} $pts { lappend out "[num $t]n" [num [expr {$v * $vdd}]] }
    return "PWL([join $out { }])"
}

# The deck of one corner and slope: every case of CASES, each with the latch judged (xk_<case>,
# output qk_<case>) and the unkept variant (xu_<case>, qu_<case>). WAVE: a wrdata file name, for a
# drawing run (no measurements then).
proc race::deck {corner slope netlist unkept cases {wave ""}} {
    variable cell; variable load
    set vdd [swelk::table::corner $corner vdd]
    set pins [bench::subckt_pins $netlist $cell]
    if {[lsort $pins] ne [lsort {CLK A B Q VDD VSS}]} { error "$netlist: $cell has pins {$pins}; the study drives CLK A B Q VDD VSS" }
    set upins [bench::subckt_pins $unkept ${cell}_unkept]
    set r [expr {$slope / 0.6}]
    variable steps; variable step_floor
    set step [expr {max($r / double($steps), $step_floor)}]
    set L {}
    lappend L "* Swelk precharge-race study (scripts/study/precharge_race.tcl): $cell and its unkept variant, corner $corner, clock slope $slope ns (20-80 %)"
    lappend L [string trimright [bench::corner_lines $corner]]
    lappend L ".include [file normalize $netlist]" ".include [file normalize $unkept]"
    lappend L "Vdd vdd 0 $vdd" "Vss vss 0 0"
    set meas {}
    set tend 0
    set vecs {}
    foreach {name edge rail abset abedge what} $cases {
        set tl [timeline [list $name $edge $rail $abset $abedge $what] $slope]
        foreach p {CLK A B} { lappend L "V[string tolower $p]_$name [string tolower $p]_$name 0 [pwl [dict get $tl $p] $vdd]" }
        foreach {inst sub q pl} [list xk_$name $cell qk_$name $pins xu_$name ${cell}_unkept qu_$name $upins] {
            set map [dict create CLK clk_$name A a_$name B b_$name Q $q VDD vdd VSS vss]
            lappend L "$inst [join [lmap p $pl {dict get $map $p}] { }] $sub" "C$inst $q 0 ${load}p"
            set ts [num [dict get $tl ts]]; set tw [num [dict get $tl tw]]
            lappend meas ".meas tran ${q}_pre find v($q) at=${ts}n" \
                ".meas tran ${q}_min min v($q) from=${ts}n to=${tw}n" \
                ".meas tran ${q}_max max v($q) from=${ts}n to=${tw}n"
            lappend vecs "v($q)"
        }
        lappend vecs "v(clk_$name)"
        set tend [expr {max($tend, [dict get $tl tw])}]
    }
    # reltol as the characterizer's decks have it (swelk::spice::deck); with ngspice's default (1e-3) the run
    # at typ and 45 ns stopped once with "Timestep too small" at a kept latch's node qb, mid-ramp.
    lappend L ".option method=gear" ".option reltol=1e-4"
    # The stop 20.5 steps after the last measured time (bench::stop_time says why).
    lappend L ".tran [num $step]n [bench::stop_time $tend $step]n 0 [num $step]n"
    if {$wave eq ""} {
        lappend L {*}$meas
    } else {
        lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run" "wrdata $wave [join $vecs { }]" ".endc"
    }
    lappend L ".end" ""
    return [join $L "\n"]
}

# One run: a dict case -> {kept {pre min max exc} unkept {pre min max exc}}; an error when a case is
# not set up (Q before the edge off its rail by more than 5 % of VDD) or a measurement is missing.
proc race::run {dir corner slope netlist unkept} {
    variable cases; variable setup_tol
    file mkdir $dir
    set vdd [swelk::table::corner $corner vdd]
    bench::writefile [file join $dir race.sp] [deck $corner $slope $netlist $unkept $cases]
    set m [bench::measures [bench::ngspice $dir race]]
    set out [dict create]
    foreach {name edge rail abset abedge what} $cases {
        foreach {who q} [list kept qk_$name unkept qu_$name] {
            lassign [bench::need $m [list ${q}_pre ${q}_min ${q}_max] "$dir (case $name)"] pre vmin vmax
            if {abs($pre - $rail * $vdd) > $setup_tol * $vdd} {
                error "$dir: case $name, the $who latch's Q before the edge is [format %.4f $pre] V, not within 5 % of VDD of [expr {$rail ? "VDD" : "VSS"}]: the case is not set up"
            }
            dict set out $name $who [list $pre $vmin $vmax [excursion $vmin $vmax $rail $vdd]]
        }
    }
    return $out
}

# The two output waveforms of CASE at a corner and slope as an SVG (FILE), from a drawing run.
proc race::draw {dir corner slope netlist unkept case file} {
    variable cases
    set k [lsearch -exact $cases $case]
    if {$k < 0 || $k % 6} { error "draw: no case $case" }
    set c [lrange $cases $k [expr {$k + 5}]]
    file mkdir $dir
    bench::writefile [file join $dir wave.sp] [deck $corner $slope $netlist $unkept $c wave.txt]
    bench::ngspice $dir wave
    set lines [split [string trim [bench::readfile [file join $dir wave.txt]]] "\n"]
    set head [regexp -inline -all {\S+} [lindex $lines 0]]
    set cols [dict create]
    foreach want [list v(qk_$case) v(qu_$case) v(clk_$case)] {
        set i [lsearch -exact $head $want]
        if {$i < 0} { error "draw: wrdata gave no column $want ($head)" }
        dict set cols $want $i
    }
    set pts {}
    foreach l [lrange $lines 1 end] {
        set f [regexp -inline -all {\S+} $l]
        lappend pts [list [lindex $f 0] [lindex $f [dict get $cols v(qk_$case)]] [lindex $f [dict get $cols v(qu_$case)]] [lindex $f [dict get $cols v(clk_$case)]]]
    }
    if {[llength $pts] < 2} { error "draw: wrdata gave no samples" }
    set vdd [swelk::table::corner $corner vdd]
    set t0 [lindex $pts 0 0]; set t1 [lindex $pts end 0]
    set W 720; set H 360; set x0 60; set y0 20; set pw 620; set ph 280
    set X {{t} { upvar 1 t0 t0 t1 t1 x0 x0 pw pw; format %.2f [expr {$x0 + ($t - $t0) / ($t1 - $t0) * $pw}] }}
    set Y {{v} { upvar 1 vdd vdd y0 y0 ph ph; format %.2f [expr {$y0 + $ph - ($v + 0.1 * $vdd) / (1.2 * $vdd) * $ph}] }}
    set svg {}
    lappend svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" font-family=\"sans-serif\" font-size=\"11\">"
    lappend svg "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>"
    lappend svg "<rect x=\"$x0\" y=\"$y0\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>"
    foreach v [list 0 [expr {0.9 * $vdd}] $vdd [expr {0.1 * $vdd}]] {
        set y [apply $Y $v]
        lappend svg "<line x1=\"$x0\" y1=\"$y\" x2=\"[expr {$x0 + $pw}]\" y2=\"$y\" stroke=\"#ccc\" stroke-dasharray=\"3,3\"/>"
        lappend svg "<text x=\"[expr {$x0 - 4}]\" y=\"$y\" text-anchor=\"end\">[format %.3f $v] V</text>"
    }
    foreach {col color label} {3 "#999" CLK 2 "#c00" "unkept variant" 1 "#00c" "swtspcn_1"} {
        set d {}
        foreach p $pts { lappend d "[apply $X [lindex $p 0]],[apply $Y [lindex $p $col]]" }
        lappend svg "<polyline fill=\"none\" stroke=\"$color\" stroke-width=\"1.5\" points=\"[join $d { }]\"/>"
    }
    set ly [expr {$y0 + $ph + 30}]
    lappend svg "<text x=\"$x0\" y=\"$ly\">time [format %.4g [expr {$t0 * 1e9}]] to [format %.4g [expr {$t1 * 1e9}]] ns; $corner, slope $slope ns (20-80 %), case $case: CLK (grey), Q of the unkept variant (red), Q of swtspcn_1 (blue)</text>"
    lappend svg "</svg>" ""
    bench::writefile $file [join $svg "\n"]
}

# ---------------------------------------------------------------------------------------------

proc race::pct {f} { return [format %.2f [expr {100.0 * $f}]] }

proc race::main {argv} {
    variable cell; variable cases; variable listed; variable slower; variable limit; variable load; variable hold; variable set_slew
    set o [bench::opts $argv [dict create out "" run "" netlist "" unkept_from "" corners {typ slow} slopes "" draw 1 steps 300]]
    variable steps [dict get $o steps]
    if {![string is integer -strict $steps] || $steps < 1} { error "-steps '$steps' is not a positive whole number" }
    set netlist [dict get $o netlist]
    if {$netlist eq ""} { set netlist [file join [bench::build] pex $cell ${cell}_pex.spice] }
    set from [dict get $o unkept_from]
    if {$from eq ""} { set from [file join [bench::build] pex $cell ${cell}_pex.spice] }
    foreach f [list $netlist $from] { if {![file isfile $f]} { error "no netlist $f" } }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] study precharge_race run] }
    set out [dict get $o out]
    if {$out eq ""} { set out [file join [bench::build] study precharge_race precharge_race.md] }
    set corners [dict get $o corners]
    if {![llength $corners]} { error "no corner asked for" }
    foreach c $corners { swelk::table::corner $c vdd }
    set slopes [dict get $o slopes]
    set extend [expr {$slopes eq ""}]
    if {$slopes eq ""} { set slopes $listed }
    foreach s [concat $slopes [expr {$extend ? $slower : {}}]] {
        if {![string is double -strict $s] || $s <= 0} { error "slope '$s' is not a positive number of ns" }
    }
    # (A file of the run folder named as the unkept bench file.)
    file mkdir $run
    set unkept [file join $run unkept.spice]
    set removed [write_unkept $from $cell $unkept]
    puts "precharge_race: unkept variant $unkept: removed [join [lmap f $removed {string cat [lindex $f 2] " ([lindex $f 1])"}] {, }]"
    set results [dict create]
    set verdicts [dict create]
    set times [dict create]
    foreach corner $corners {
        set rows {}
        set todo $slopes
        if {$extend} { lappend todo {*}$slower }
        set nlisted [llength $slopes]
        set k 0
        foreach s $todo {
            incr k
            # Past the listed slopes: slower only while the unkept latch has not failed.
            if {$k > $nlisted && [dict get [verdict $rows] first] ne ""} break
            set t0 [clock milliseconds]
            set r [run [file join $run $corner s$s] $corner $s $netlist $unkept]
            set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
            dict set times $corner $s $dt
            dict set results $corner $s $r
            set wk [worst [lmap n [dict keys $r] {list $n [lindex [dict get $r $n kept] 3]}]]
            set wu [worst [lmap n [dict keys $r] {list $n [lindex [dict get $r $n unkept] 3]}]]
            dict set results $corner $s worst [list $wu $wk]
            lappend rows [list $s [lindex $wu 1] [lindex $wk 1]]
            puts [format "precharge_race: %s slope %s ns: unkept %s %% of VDD (%s), %s %s %% (%s); %.1f s" $corner $s \
                      [pct [lindex $wu 1]] [lindex $wu 0] $cell [pct [lindex $wk 1]] [lindex $wk 0] $dt]
        }
        dict set verdicts $corner [verdict $rows]
    }
    # Lines of the verdict.
    set fails 0
    foreach corner $corners {
        set v [dict get $verdicts $corner]
        set first [dict get $v first]
        if {$first eq ""} {
            incr fails
            puts "FAIL $corner unkept fails: the unkept variant held at every slope run, up to [lindex [lsort -real [dict keys [dict get $results $corner]]] end] ns"
            continue
        }
        set wu [lindex [dict get $results $corner $first worst] 0]
        puts "PASS $corner unkept fails: the unkept variant first fails at $first ns ([pct [lindex $wu 1]] % of VDD, case [lindex $wu 0]; limit [pct $limit] %)"
        lassign [dict get $v worst_kept] ws we
        set wc [lindex [dict get $results $corner $ws worst] 1 0]
        if {[dict get $v held]} {
            puts "PASS $corner $cell holds: at $first ns and every faster slope, greatest excursion [pct $we] % of VDD (at $ws ns, case $wc; limit [pct $limit] %)"
        } else {
            incr fails
            puts "FAIL $corner $cell holds: at $first ns or a faster slope it leaves its rail, greatest excursion [pct $we] % of VDD (at $ws ns, case $wc; limit [pct $limit] %)"
        }
    }
    write_report $out $o $netlist $from $unkept $removed $corners $results $verdicts
    puts "precharge_race: report $out"
    # The drawings: at each corner's study slope, the case that failed first.
    if {[dict get $o draw]} {
        foreach corner $corners {
            set first [dict get $verdicts $corner first]
            if {$first eq ""} continue
            set case [lindex [dict get $results $corner $first worst] 0 0]
            set svg [file join $run precharge_race_${corner}.svg]
            draw [file join $run $corner wave] $corner $first $netlist $unkept $case $svg
            puts "precharge_race: waveforms $svg"
        }
    }
    set tot 0.0
    dict for {c ts} $times { dict for {s t} $ts { set tot [expr {$tot + $t}] } }
    set nrun 0
    dict for {c ts} $times { incr nrun [dict size $ts] }
    puts "precharge_race: $nrun runs, [format %.1f $tot] s in all"
    if {$fails} { puts "precharge_race: $fails check(s) failed"; exit 1 }
    puts "precharge_race: all checks passed"
}

proc race::write_report {out o netlist from unkept removed corners results verdicts} {
    variable cell; variable cases; variable limit; variable load; variable hold; variable set_slew; variable listed; variable slower
    set cmd "tclsh scripts/study/precharge_race.tcl"
    set L {}
    lappend L "# Precharge race of $cell" ""
    lappend L "Swelk specification, §8.1: the clock edge is swept slower and slower until a TSPC latch without its"
    lappend L "keeper (a bench variant of $cell) loses its level, its output leaving its rail by more than 10 % of"
    lappend L "VDD; $cell must hold at that slope and at every faster one (\"TSPC BiCMOS dynamic latch logic\","
    lappend L "section III, Fig. 4). Made by $cmd (make precharge-race; the run line below gives its options) at"
    lappend L "commit [bench::commit]. Regenerate, never edit: make precharge-race-update." ""
    lappend L "## Conditions" ""
    foreach c $corners {
        lappend L "- corner $c: [swelk::table::corner $c mos], [swelk::table::corner $c vdd] V, [swelk::table::corner $c temp] C"
    }
    lappend L "- latch judged: [shown $netlist] ([expr {[file normalize $netlist] eq [file normalize [file join [bench::build] pex $cell ${cell}_pex.spice]] ? "make pex: the extracted RC netlist" : "given by -netlist; not the extracted netlist of make pex"}])"
    lappend L "- unkept variant: written by the study from [shown $from] with the keeper's feedback inverter (MP3/MN7 of the schematic, qb -> qi) removed, found by its connections: [join [lmap f $removed {string cat [lindex $f 2] " ([lindex $f 1])"}] {, }]; MP2/MN6 and the half keeper MP6 stay"
    lappend L "- output load: $load pF on each Q (Swelk specification, §7)"
    lappend L "- clock edge: a linear ramp; the slope is its 20-80 % time (0-100 % = slope / 0.6); setting edges $set_slew ns; largest time step a 300th of the ramp's 0-100 % time, at least 2 ps"
    lappend L "- slopes: [join $listed {, }] ns, then [join $slower {, }] ns only while the unkept variant has not failed"
    lappend L "- criterion: the excursion is the greatest distance of Q from its rail, either way, from the edge's start to $hold ns after its end, in % of VDD; a latch fails a case above [pct $limit] %; a latch's figure at a slope is its worst case"
    lappend L "- run: $cmd -netlist [shown $netlist] -unkept_from [shown $from] -corners {$corners}[expr {[dict get $o slopes] eq "" ? "" : " -slopes {[dict get $o slopes]}"}][expr {[dict get $o steps] == 300 ? "" : " -steps [dict get $o steps]"}]"
    lappend L "" "## Cases" "" "| case | edge | Q | what |" "|---|---|---|---|"
    foreach {name edge rail abset abedge what} $cases { lappend L "| $name | $edge | $rail | $what |" }
    lappend L "" "## Sweep" ""
    lappend L "| corner | slope (ns) | unkept: excursion (% of VDD) | unkept: worst case | $cell: excursion (% of VDD) | $cell: worst case |"
    lappend L "|---|---|---|---|---|---|"
    foreach c $corners {
        foreach s [lsort -real [dict keys [dict get $results $c]]] {
            lassign [dict get $results $c $s worst] wu wk
            lappend L "| $c | $s | [pct [lindex $wu 1]] | [lindex $wu 0] | [pct [lindex $wk 1]] | [lindex $wk 0] |"
        }
    }
    lappend L "" "## Cases at each corner" ""
    lappend L "The fastest slope at which the unkept variant fails each case, and $cell's greatest excursion in that case over the slopes run."
    lappend L "" "| corner | case | unkept first fails at (ns) | unkept excursion there (% of VDD) | $cell: greatest excursion (% of VDD) | at (ns) |" "|---|---|---|---|---|---|"
    foreach c $corners {
        foreach {name edge rail abset abedge what} $cases {
            set ff ""; set fe ""; set kw ""; set ks ""
            foreach s [lsort -real [dict keys [dict get $results $c]]] {
                set u [lindex [dict get $results $c $s $name unkept] 3]
                set k [lindex [dict get $results $c $s $name kept] 3]
                if {$ff eq "" && [fails $u]} { set ff $s; set fe $u }
                if {$kw eq "" || $k > $kw} { set kw $k; set ks $s }
            }
            if {$ff eq ""} { set ff held; set fe - } else { set fe [pct $fe] }
            lappend L "| $c | $name | $ff | $fe | [pct $kw] | $ks |"
        }
    }
    lappend L "" "## Verdict" ""
    lappend L "| corner | unkept first fails at (ns) | case | $cell: greatest excursion at that slope and faster (% of VDD) | at (ns) | verdict |"
    lappend L "|---|---|---|---|---|---|"
    foreach c $corners {
        set v [dict get $verdicts $c]
        set first [dict get $v first]
        if {$first eq ""} {
            lappend L "| $c | held | - | - | - | FAIL |"
        } else {
            lassign [dict get $v worst_kept] ws we
            lappend L "| $c | $first | [lindex [dict get $results $c $first worst] 0 0] | [pct $we] | $ws | [expr {[dict get $v pass] ? "PASS" : "FAIL"}] |"
        }
    }
    lappend L "" "Overall: [expr {[overall $verdicts] ? "PASS" : "FAIL"}]" ""
    bench::writefile $out [join $L "\n"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {race::main $argv} err]} {
        puts "precharge_race: ERROR: $err"
        exit 1
    }
}
