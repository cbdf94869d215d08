# A case of stimulus files run on a latch's extracted netlist and judged against the case's expected
# verdicts and against the Liberty's opening-edge constraints (Swelk specification, §6.6 and §10:
# "Liberty arc vs independent re-simulation: within 5 % or 2 ps, whichever is larger").
#
#   tclsh scripts/bench/stimulus_case.tcl -case DIR ?-cell swtspcn_1? ?-netlist FILE? ?-libdir DIR?
#       ?-run DIR? ?-results FILE? ?-write FILE?
#
# DIR is a case folder in the form of the shared case c-hold-history: stimulus files (*.sp, SPICE
# sources only) and a README.md whose table has a row a file: "| FILE | expected least v(q) |
# verdict |", the verdict "passes" or "fails". Each stimulus file says in its comments, and this
# script reads from them (a file that lacks one of them is an error, never a pass):
#   its corner, "(NAME corner: MOS, VDD V, T C)", which must be that row of tech/corners.tsv;
#   the load, "P pF from q to ground";
#   the judged window, "judge: the least v(q) from T1 ns to T2 ns".
# Its sources (V<name> <net> 0 PWL(...) or a constant) drive the cell's pins by their lower-case
# names; they are included in the deck as they are. The deck is this script's own (bench/lib.tcl's
# runner, Liberty reader and measurement parser; nothing of the characterizer's): the corner's MOS
# models and temperature, the netlist (default $BUILD/pex/CELL/CELL_pex.spice), VDD and VSS, the
# cell on those nets in its .subckt's pin order, the load, Gear integration, a largest time step
# of a twenty-fifth of the fastest ramp and at most 2 ps (the independent latch bench's, whose header
# says what finer steps moved). A run passes when the least v(q) in the window
# is at least VDD less 10 % of VDD (Q held at 1, the definition of the Liberty's hold checks); it
# must give the README's verdict, and its least v(q) must lie within 10 % of VDD of the README's
# figure.
#
# The Liberty (default liberty/, or -libdir DIR; the file of the stimulus's corner): each stimulus
# has one rising ramp of the clock (the latch group's enable) starting at the window's start, the
# opening edge, and one data pin whose falling ramp crosses 50 % inside the window or before it,
# after Q was set to 1 (any other form is an error). With D the time from the clock's 50 % crossing
# to the pin's (both linear ramps; their slews are 60 % of the ramps):
#  - D >= 0, the run fails (Q left 1): the circuit needs the pin longer than D, so the Liberty's
#    hold_rising fall_constraint of the pin at (pin slew, clock slew), H, must not promise D:
#    D < H + tolerance (the §10 tolerance of H: 5 % or 2 ps, whichever is larger);
#  - D < 0 (the pin fell -D before the clock), the run passes (Q stayed 1, the 0 not captured): the
#    Liberty's setup_rising, S, must not promise a capture: -D < S + tolerance;
#  - otherwise the run agrees with any Liberty and is reported only.
# -results FILE reads the least v(q) of each file from a results file this script wrote with
# -write on an earlier run (no ngspice run; the Liberty and the README judged again); every file of
# the case must have its row.
# Prints a line a check: PASS or FAIL; exit 1 when any fails or cannot be made (an error prints
# "stimulus_case: ERROR ..."), 0 when all pass.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. bench lib.tcl]
source [file join $here .. .. bench latch.tcl]

namespace eval sc {
    variable fails 0
    # Q passes when its least level is within this fraction of VDD of VDD.
    variable margin 0.1
}
proc sc::report {ok msg} {
    variable fails
    if {!$ok} { incr fails }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $msg"
    flush stdout
}

# The stimulus file's facts: a dict corner load from to sources (net -> {t v ...} points in ns and
# V, a constant as one point at 0).
proc sc::stimulus {path} {
    set text [bench::readfile $path]
    if {![regexp {\((\w+) corner: ([\w]+), ([0-9.]+) V, (-?[0-9.]+) C\)} $text -> corner mos vdd temp]} {
        error "$path: no '(NAME corner: MOS, VDD V, T C)' in its comments"
    }
    if {$corner ni [swelk::table::corners]} { error "$path: corner '$corner' is not a row of tech/corners.tsv" }
    foreach {k v} [list mos $mos vdd $vdd temp $temp] {
        if {[swelk::table::corner $corner $k] != $v} {
            error "$path: corner $corner has $k [swelk::table::corner $corner $k] in tech/corners.tsv, the file says $v"
        }
    }
    if {![regexp {([0-9.]+(?:[eE][-+]?[0-9]+)?) pF from q to ground} $text -> load]} { error "$path: no 'P pF from q to ground' in its comments" }
    if {![regexp {judge: the least v\(q\) from ([0-9.]+) ns to ([0-9.]+) ns} $text -> from to] || $to <= $from} {
        error "$path: no 'judge: the least v(q) from T1 ns to T2 ns' in its comments"
    }
    set sources [dict create]
    foreach l [split $text "\n"] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[regexp -nocase {^V\S+\s+(\S+)\s+0\s+PWL\s*\((.*)\)\s*$} $l -> net body]} {
            set pts {}
            foreach tok [regexp -all -inline {\S+} $body] {
                if {[regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)n$} $tok -> x]} { lappend pts $x
                } elseif {[string is double -strict $tok]} { lappend pts [expr {[llength $pts] % 2 ? $tok : $tok * 1e9}]
                } else { error "$path: cannot read '$tok' in the PWL of $net" }
            }
            if {[llength $pts] % 2 || [llength $pts] < 2} { error "$path: the PWL of $net has an odd number of values" }
            dict set sources [string tolower $net] $pts
        } elseif {[regexp -nocase {^V\S+\s+(\S+)\s+0\s+(?:DC\s+)?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $l -> net v]} {
            dict set sources [string tolower $net] [list 0 $v]
        } else {
            error "$path: a line that is neither a comment nor a source: $l"
        }
    }
    return [dict create corner $corner load $load from $from to $to sources $sources]
}

# The segments of points PTS {t v ...}: {t0 v0 t1 v1} for each two points in a row.
proc sc::pairs {pts} {
    set out {}
    for {set i 0} {$i + 3 < [llength $pts]} {incr i 2} { lappend out [lrange $pts $i [expr {$i + 3}]] }
    return $out
}
# The ramps of points PTS: {start end v0 v1} of each segment whose level changes.
proc sc::ramps {pts} {
    set out {}
    foreach seg [pairs $pts] {
        lassign $seg t0 v0 t1 v1
        if {$v1 != $v0} { lappend out [list $t0 $t1 $v0 $v1] }
    }
    return $out
}

# Runs one stimulus file: the least v(q) in its window (V).
proc sc::run {dir name path st cell netlist} {
    set corner [dict get $st corner]
    set vdd [swelk::table::corner $corner vdd]
    set pins [bench::subckt_pins $netlist $cell]
    set nets {}
    foreach p $pins {
        set n [string tolower $p]
        if {$n ni {vdd vss q} && ![dict exists $st sources $n]} { error "$path: no source on the cell's pin $p (net $n)" }
        lappend nets $n
    }
    # The largest step: a twenty-fifth of the fastest ramp, at most 2 ps.
    set step 0.002
    dict for {n pts} [dict get $st sources] {
        foreach seg [pairs $pts] {
            lassign $seg t0 v0 t1 v1
            if {$v1 != $v0 && $t1 > $t0} { set step [expr {min($step, ($t1 - $t0) / 25.0)}] }
        }
    }
    set to [dict get $st to]
    file mkdir $dir
    file copy -force $path [file join $dir $name.stim]
    foreach k {0 0.33 0.66} {
        set tstop [expr {[bench::stop_time $to $step] + $k * $step}]
        set deck [join [list "* stimulus case: $path on $cell, corner $corner" \
            [string trimright [bench::corner_lines $corner]] ".option reltol=1e-4" \
            ".include [file normalize $netlist]" "Vdd vdd 0 $vdd" "Vss vss 0 0" \
            "Xdut [join $nets { }] $cell" "Cq q 0 [dict get $st load]p" ".include $name.stim" \
            ".option method=gear" ".tran [bench::g $step]n [format %.10g $tstop]n 0 [bench::g $step]n" \
            ".meas tran qleast min v(q) from=[dict get $st from]n to=${to}n" ".end" ""] "\n"]
        bench::writefile [file join $dir $name.sp] $deck
        if {![catch {bench::ngspice $dir $name} log]} {
            return [lindex [bench::need [bench::measures $log] qleast "$dir/$name"] 0]
        }
        if {![regexp {Timestep too small; time = ([-0-9.eE+]+)} $log -> tt] || abs($tt * 1e9 - $tstop) > 1e-6} { error $log }
    }
    error $log
}

# The README's rows: file -> {level verdict}.
proc sc::expected {dir} {
    set rows [dict create]
    foreach l [split [bench::readfile [file join $dir README.md]] "\n"] {
        set c [lmap x [split [string trim $l |] |] { string trim $x }]
        if {[llength $c] == 3 && [string match *.sp [lindex $c 0]]} {
            lassign $c f lv verdict
            if {$verdict ni {passes fails}} { error "README.md: the verdict of $f is '$verdict', not passes or fails" }
            if {![regexp {([-+]?[0-9.]+) V} $lv -> level]} { error "README.md: no level in volts for $f ('$lv')" }
            dict set rows $f [list $level $verdict]
        }
    }
    return $rows
}

proc sc::main {argv} {
    variable margin
    set o [bench::opts $argv [dict create case "" cell swtspcn_1 netlist "" libdir "" run "" results "" write ""]]
    set case [dict get $o case]
    if {$case eq "" || ![file isdirectory $case]} { error "usage: stimulus_case.tcl -case DIR ...: no case folder '$case'" }
    set cell [dict get $o cell]
    set netlist [dict get $o netlist]
    if {$netlist eq ""} { set netlist [file join [bench::build] pex $cell ${cell}_pex.spice] }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] bench stimulus_case [file tail $case]] }
    set files [lsort [glob -nocomplain -tails -directory $case *.sp]]
    if {![llength $files]} { error "$case: no stimulus files (*.sp)" }
    set exp [expected $case]
    foreach f $files { if {![dict exists $exp $f]} { error "$case/README.md: no row for $f" } }
    dict for {f -} $exp { if {$f ni $files} { error "$case/README.md: a row for $f, which the case does not hold" } }
    set got [dict create]
    if {[dict get $o results] ne ""} {
        foreach l [split [string trim [bench::readfile [dict get $o results]]] "\n"] {
            if {[llength $l] != 2 || ![string is double -strict [lindex $l 1]]} { error "[dict get $o results]: cannot read the line '$l'" }
            dict set got {*}$l
        }
        foreach f $files { if {![dict exists $got $f]} { error "[dict get $o results]: no result for $f" } }
    }
    set out {}
    foreach f $files {
        set path [file join $case $f]
        set st [stimulus $path]
        set corner [dict get $st corner]
        set vdd [swelk::table::corner $corner vdd]
        if {![dict exists $got $f]} {
            dict set got $f [run $run [file rootname $f] $path $st $cell $netlist]
        }
        set q [dict get $got $f]
        lappend out "$f $q"
        lassign [dict get $exp $f] level verdict
        set passes [expr {$q >= (1.0 - $margin) * $vdd}]
        report [expr {($passes ? "passes" : "fails") eq $verdict}] \
            "$f: least v(q) [format %.4f $q] V ([expr {$passes ? "passes" : "fails"}], Q within 10 % of VDD of VDD [expr {$passes ? "throughout" : "not throughout"}]); the case expects: $verdict"
        report [expr {abs($q - $level) <= $margin * $vdd}] "$f: least v(q) [format %.4f $q] V against the case's figure $level V (within 10 % of VDD)"
        # The Liberty's promise at this stimulus's opening edge.
        set lib [bench::lib::read [file join [expr {[dict get $o libdir] ne "" ? [dict get $o libdir] : [file join [bench::root] liberty]}] [swelk::table::corner $corner liberty]]]
        set lc [bench::lib::cell $lib $cell]
        set p [bench::latch::pins $lc]
        set clk [dict get $p clk]
        set n [string tolower $clk]
        if {![dict exists $st sources $n]} { error "$path: no source on the clock $clk" }
        set opening {}
        foreach r [ramps [dict get $st sources $n]] {
            lassign $r t0 t1 v0 v1
            if {$v1 > $v0 && abs($t0 - [dict get $st from]) < 1e-6} { lappend opening $r }
        }
        if {[llength $opening] != 1} { error "$path: [llength $opening] rising clock ramps start at the window's start [dict get $st from] ns, one expected" }
        lassign [lindex $opening 0] c0 c1
        set tc [expr {($c0 + $c1) / 2.0}]
        set cslew [expr {0.6 * ($c1 - $c0)}]
        set falls {}
        foreach d [dict get $p data] {
            set n [string tolower $d]
            if {![dict exists $st sources $n]} { error "$path: no source on the data pin $d" }
            foreach r [ramps [dict get $st sources $n]] {
                lassign $r t0 t1 v0 v1
                if {$v1 < $v0 && ($t0 + $t1) / 2.0 < [dict get $st to]} { lappend falls [list $d $r] }
            }
        }
        if {[llength $falls] != 1} { error "$path: [llength $falls] falling data ramps up to the window's end, one expected" }
        lassign [lindex $falls 0] pin r
        lassign $r t0 t1
        set D [expr {($t0 + $t1) / 2.0 - $tc}]
        set dslew [expr {0.6 * ($t1 - $t0)}]
        set what "$f: $pin falls [format %.4f $D] ns after CLK's opening edge (slews $pin [format %.4f $dslew], $clk [format %.4f $cslew] ns), $corner"
        if {$D >= 0 && !$passes} {
            set H [bench::lib::constraint $lc $pin $clk hold_rising fall_constraint $dslew $cslew]
            set tol [bench::tol_ns $H]
            report [expr {$D < $H + $tol}] "$what: Q left 1, so the hold is longer; the Liberty's hold_rising [format %.6f $H] ns (plus its tolerance [format %.4f $tol] ns) must exceed it"
        } elseif {$D < 0 && $passes} {
            set S [bench::lib::constraint $lc $pin $clk setup_rising fall_constraint $dslew $cslew]
            set tol [bench::tol_ns $S]
            report [expr {-$D < $S + $tol}] "$what: the 0 was not captured, so the setup is longer; the Liberty's setup_rising [format %.6f $S] ns (plus its tolerance [format %.4f $tol] ns) must exceed [format %.4f [expr {-$D}]] ns"
        } else {
            puts "INFO $what: [expr {$passes ? "Q held 1" : "Q captured 0"}]; no Liberty entry contradicted either way"
        }
    }
    if {[dict get $o write] ne ""} { bench::writefile [dict get $o write] "[join $out "\n"]\n" }
}

if {[catch {sc::main $argv} err]} {
    puts "stimulus_case: ERROR $err"
    exit 1
}
puts "stimulus_case: [expr {$sc::fails ? "$sc::fails check(s) failed" : "every check passed"}]"
exit [expr {$sc::fails ? 1 : 0}]
