# A case of stimulus files run on a latch's extracted netlist and judged against the case's expected
# verdicts and against the Liberty's promises: its opening-edge constraints and its minimum pulse
# widths (Swelk specification, §6.6 and §10: "Liberty arc vs independent re-simulation: within 5 %
# or 2 ps, whichever is larger").
#
#   tclsh scripts/bench/stimulus_case.tcl -case DIR ?-cell swtspcn_1? ?-netlist FILE? ?-libdir DIR?
#       ?-run DIR? ?-results FILE? ?-write FILE? ?-verdicts-only 1?
#
# DIR is a case folder in the form of the shared cases c-hold-history, c-setup-lowtime and
# c-lowpulse-b: stimulus files (*.sp, SPICE sources only) and a README.md with a table whose header
# row starts "| file |" and ends "| verdict |", a row a file, the verdict's first word "passes",
# "fails" or (a reference run of the setup form) "-". Each stimulus file says in its comments, and this script
# reads from them (a file that lacks one of them is an error, never a pass):
#   its corner, "(NAME corner: MOS, VDD V, T C)" or "corner NAME (MOS, VDD V, T C)", which must be
#   that row of tech/corners.tsv;
#   the load, "P pF from q to ground";
#   what is judged, one of three forms:
#    hold:  "judge: the least v(q) from T1 ns to T2 ns": passes when that least v(q) is at least VDD
#           less 10 % of VDD (Q held 1). README column "... least v(q)": the level, within 10 % of VDD.
#    setup: "judge: the time from T0 ns (the opening edge at 50 %) to v(q) first falling through
#           V V (10 % of VDD), and v(q) at the end (T2 ns)": the arrival; passes when Q is within
#           10 % of VDD of 0 at T2 and its arrival is no more than 10 % later than that of the
#           file's reference run (the file of the same name with its last "_word" made "_ref", whose
#           row's verdict is "-"; the project's definition of setup_rising). README columns
#           "arrival (ns)" (within 5 % or 0.02 ns), "Q at the end" (within 10 % of VDD) and
#           "against 1.1 x ref" (the ratio to the reference's arrival, "R x" or "R1 to R2 x",
#           within 0.03).
#    pulse: "judge: v(q) at T1 ns (before the low pulse) and at T2 ns (...)": passes when Q is
#           within 10 % of VDD of VDD at T1 and of 0 at T2. README columns "v(q) before" and "v(q)
#           at the end", each within 10 % of VDD.
# Its sources (V<name> <net> 0 PWL(...) or a constant) drive the cell's pins by their lower-case
# names; they are included in the deck as they are. The deck is this script's own (bench/lib.tcl's
# runner, Liberty reader and measurement parser; nothing of the characterizer's): the corner's MOS
# models and temperature, the netlist (default $BUILD/pex/CELL/CELL_pex.spice), VDD and VSS, the
# cell on those nets in its .subckt's pin order, the load, Gear integration, a largest time step
# of a twenty-fifth of the fastest ramp and at most 2 ps (the independent latch bench's, whose header
# says what finer steps moved). Each run must give the README's verdict and figures.
#
# The Liberty (default liberty/, or -libdir DIR; the file of the stimulus's corner) promises only for
# a clock it allows: every complete phase of the clock (50 % crossing to 50 % crossing of its linear
# ramps) before the judged edge at least the clock pin's min_pulse_width_high (high phases) or
# min_pulse_width_low (low phases) plus that width's §10 tolerance (5 % or 2 ps, whichever is
# larger: a width within it of the Liberty's is one the Liberty may still be right to refuse). For a
# clock it does not allow, nothing is held and the line says why. For one it allows:
#  - hold and setup forms: the opening edge is the clock's rising ramp that starts at the window's
#    start (hold) or crosses 50 % at T0 (setup); one data pin falls (a linear ramp crossing 50 %
#    before the window's end), after Q was set to 1 (any other form is an error). With D the time
#    from the clock's 50 % crossing to the pin's (their slews are 60 % of the ramps):
#     - Q left 1 (hold: the least v(q) below the band; setup: Q fell through 10 % of VDD) with
#       D >= 0: the circuit needs the pin longer than D, so the Liberty's hold_rising fall_constraint
#       of the pin at (pin slew, clock slew), H, must not promise D: D < H + tolerance of H;
#     - the 0 not captured in time (hold form: Q stayed 1 with D < 0; setup form: the run fails its
#       definition, at any D): the Liberty's setup_rising S must not promise a capture:
#       -D < S + tolerance of S;
#     - otherwise the run agrees with any Liberty and is reported only.
#  - pulse form: the judged pulse is the clock's last low pulse before T2, W its width; a run that
#    fails shows that a pulse of W is not enough: W < min_pulse_width_low + its tolerance.
# -verdicts-only 1: for a case made from the Liberty (tests/4_cells/48_lowtime_pulse.tcl), whose
# README's table has the columns file and verdict alone (no figures to hold the runs to); without
# it every column of the form is required.
# -results FILE reads the measurements of each file from a results file this script wrote with
# -write on an earlier run (no ngspice run; the Liberty and the README judged again); every file of
# the case must have its row: the file name, then names and values (numbers, or "none" for an
# arrival that did not happen).
# Prints a line a check: PASS or FAIL; exit 1 when any fails or cannot be made (an error prints
# "stimulus_case: ERROR ..."), 0 when all pass.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. bench lib.tcl]
source [file join $here .. .. bench latch.tcl]

namespace eval sc {
    variable fails 0
    # Q passes when it is within this fraction of VDD of its rail; the setup's arrival may be this
    # fraction later than the reference's.
    variable margin 0.1
    variable pushout 0.1
}
proc sc::report {ok msg} {
    variable fails
    if {!$ok} { incr fails }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $msg"
    flush stdout
}

# The stimulus file's facts: a dict corner load kind (hold, setup or pulse) and its times (hold:
# from to; setup: t0 to, the level vq; pulse: before to), to (the last judged time), sources (net ->
# {t v ...} points in ns and V, a constant as one point at 0).
proc sc::stimulus {path} {
    set text [bench::readfile $path]
    if {![regexp {\((\w+) corner: ([\w]+), ([0-9.]+) V, (-?[0-9.]+) C\)} $text -> corner mos vdd temp]
        && ![regexp {corner (\w+) \(([\w]+), ([0-9.]+) V, (-?[0-9.]+) C\)} $text -> corner mos vdd temp]} {
        error "$path: no '(NAME corner: MOS, VDD V, T C)' or 'corner NAME (MOS, VDD V, T C)' in its comments"
    }
    if {$corner ni [swelk::table::corners]} { error "$path: corner '$corner' is not a row of tech/corners.tsv" }
    foreach {k v} [list mos $mos vdd $vdd temp $temp] {
        if {[swelk::table::corner $corner $k] != $v} {
            error "$path: corner $corner has $k [swelk::table::corner $corner $k] in tech/corners.tsv, the file says $v"
        }
    }
    if {![regexp {([0-9.]+(?:[eE][-+]?[0-9]+)?) pF from q to ground} $text -> load]} { error "$path: no 'P pF from q to ground' in its comments" }
    set st [dict create corner $corner load $load]
    set n [regexp -all {judge:} $text]
    if {$n != 1} { error "$path: $n 'judge:' lines in its comments, one expected" }
    if {[regexp {judge: the least v\(q\) from ([0-9.]+) ns to ([0-9.]+) ns} $text -> from to] && $to > $from} {
        dict set st kind hold; dict set st from $from; dict set st to $to
    } elseif {[regexp {judge: the time from ([0-9.]+) ns \(the opening edge at 50 %\) to v\(q\) first falling through ([0-9.]+) V \(10 % of VDD\), and v\(q\) at the end \(([0-9.]+) ns\)} $text -> t0 vq to] && $to > $t0} {
        if {abs($vq - 0.1 * $vdd) > 1e-6} { error "$path: the judged level $vq V is not 10 % of VDD ($vdd V)" }
        dict set st kind setup; dict set st t0 $t0; dict set st vq $vq; dict set st to $to
    } elseif {[regexp {judge: v\(q\) at ([0-9.]+) ns \(before the low pulse\) and at ([0-9.]+) ns} $text -> before to] && $to > $before} {
        dict set st kind pulse; dict set st before $before; dict set st to $to
    } else {
        error "$path: its 'judge:' line is none of the three forms (the least v(q) from T1 ns to T2 ns; the time from T0 ns (the opening edge at 50 %) to v(q) first falling through V V (10 % of VDD), and v(q) at the end (T2 ns); v(q) at T1 ns (before the low pulse) and at T2 ns)"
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
    dict set st sources $sources
    return $st
}

# The segments of points PTS: {t0 v0 t1 v1} for each two points in a row.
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
# The 50 % crossings of a clock's points PTS at supply VDD: {t rise|fall ...}, in time order. A
# ramp that starts or ends at the middle level, or a level held between the rails, is an error
# (the phases would be ill defined).
proc sc::crossings {pts vdd what} {
    set h [expr {$vdd / 2.0}]
    set out {}
    foreach r [ramps $pts] {
        lassign $r t0 t1 v0 v1
        if {$v0 == $h || $v1 == $h} { error "$what: a ramp of the clock starts or ends at VDD / 2" }
        if {($v0 - $h) * ($v1 - $h) < 0} {
            lappend out [expr {$t0 + ($t1 - $t0) * ($h - $v0) / ($v1 - $v0)}] [expr {$v1 > $v0 ? "rise" : "fall"}]
        }
    }
    return $out
}

# One ngspice run of DIR/NAME.sp (bench/lib.tcl's set-up): {measurements failed}, FAILED the
# measurements of MAYFAIL that ngspice reports as failed (Q never crossed); any other error, a
# failed measurement not in MAYFAIL or a line that names a failure is an error.
proc sc::ngspice {dir name mayfail} {
    bench::spiceinit $dir
    set ::env(PDK) ihp-sg13g2
    set cwd [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $name.sp -o $name.log 2>@1} out]
    cd $cwd
    set log ""
    if {[file exists [file join $dir $name.log]]} { set log [bench::readfile [file join $dir $name.log]] }
    if {$rc} { error "ngspice failed on $dir/$name.sp: $out [string range $log end-800 end]" }
    set failed {}
    foreach l [split $log "\n"] {
        if {[regexp {^\s*Error: measure\s+(\S+)\s} $l -> m]} {
            if {$m ni $mayfail} { error "ngspice on $dir/$name.sp: $l" }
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

# Runs one stimulus file: a dict of its measurements (hold: qleast; setup: arr (ns from T0, or
# "none"), qend; pulse: qpre, qend).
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
    switch -- [dict get $st kind] {
        hold {
            set meas [list ".meas tran qleast min v(q) from=[dict get $st from]n to=${to}n"]
            set names {qleast}; set optional {}
        }
        setup {
            set meas [list ".meas tran tarr when v(q)=[dict get $st vq] fall=1 td=[dict get $st t0]n" ".meas tran qend find v(q) at=${to}n"]
            set names {qend}; set optional {tarr}
        }
        pulse {
            set meas [list ".meas tran qpre find v(q) at=[dict get $st before]n" ".meas tran qend find v(q) at=${to}n"]
            set names {qpre qend}; set optional {}
        }
    }
    file mkdir $dir
    file copy -force $path [file join $dir $name.stim]
    foreach k {0 0.33 0.66} {
        set tstop [expr {[bench::stop_time $to $step] + $k * $step}]
        set deck [join [list "* stimulus case: $path on $cell, corner $corner" \
            [string trimright [bench::corner_lines $corner]] ".option reltol=1e-4" \
            ".include [file normalize $netlist]" "Vdd vdd 0 $vdd" "Vss vss 0 0" \
            "Xdut [join $nets { }] $cell" "Cq q 0 [dict get $st load]p" ".include $name.stim" \
            ".option method=gear" ".tran [bench::g $step]n [format %.10g $tstop]n 0 [bench::g $step]n" \
            {*}$meas ".end" ""] "\n"]
        bench::writefile [file join $dir $name.sp] $deck
        if {![catch {ngspice $dir $name $optional} res]} {
            lassign $res m failed
            set out [dict create]
            foreach k $names { dict set out $k [lindex [bench::need $m $k "$dir/$name"] 0] }
            if {"tarr" in $optional} {
                if {[dict exists $m tarr] && "tarr" ni $failed} {
                    dict set out arr [expr {[lindex [dict get $m tarr] 0] * 1e9 - [dict get $st t0]}]
                } elseif {"tarr" in $failed} {
                    dict set out arr none
                } else { error "$dir/$name: no measurement tarr" }
            }
            return $out
        }
        set log $res
        if {![regexp {Timestep too small; time = ([-0-9.eE+]+)} $log -> tt] || abs($tt * 1e9 - $tstop) > 1e-6} { error $log }
    }
    error $log
}

# The README's table: file -> dict of its columns by header name (lower case), verdict among them.
proc sc::expected {dir} {
    set rows [dict create]
    set head {}
    foreach l [split [bench::readfile [file join $dir README.md]] "\n"] {
        if {![string match |* [string trim $l]]} continue
        set c [lmap x [split [string trim [string trim $l] |] |] { string trim $x }]
        if {[string tolower [lindex $c 0]] eq "file"} {
            if {[llength $head]} { error "README.md: two tables of files" }
            set head [lmap x $c { string tolower $x }]
            if {[lindex $head end] ne "verdict"} { error "README.md: the table's last column is '[lindex $head end]', not verdict" }
            continue
        }
        if {![string match *.sp [lindex $c 0]]} continue
        if {![llength $head]} { error "README.md: a row of [lindex $c 0] before the table's header row" }
        if {[llength $c] != [llength $head]} { error "README.md: the row of [lindex $c 0] has [llength $c] cells, the header [llength $head]" }
        set f [lindex $c 0]
        if {[dict exists $rows $f]} { error "README.md: two rows for $f" }
        set row [dict create]
        foreach h $head x $c { dict set row $h $x }
        # The verdict: the cell's first word ("fails (Q kept its old 1)").
        set v [lindex [split [dict get $row verdict] " "] 0]
        if {$v ni {passes fails -}} { error "README.md: the verdict of $f is '[dict get $row verdict]', not passes, fails or -" }
        dict set row verdict $v
        dict set rows $f $row
    }
    if {![llength $head]} { error "README.md: no table whose header starts '| file |'" }
    return $rows
}
# The cell of ROW under the header that matches PATTERN (glob, lower case): exactly one.
proc sc::column {row pattern f} {
    set ks [lsearch -all -inline -glob [dict keys $row] $pattern]
    if {[llength $ks] != 1} { error "README.md: [llength $ks] columns match '$pattern' for $f, one expected" }
    return [dict get $row [lindex $ks 0]]
}
# A level in volts in TEXT ("about 1.07 V", "0 V ...").
proc sc::volts {text f} {
    if {![regexp {([-+]?[0-9.]+) V} $text -> v] || ![string is double -strict $v]} { error "README.md: no level in volts for $f ('$text')" }
    return $v
}

# The reference file of setup file F: its name with the last "_word" made "_ref".
proc sc::reference_of {f} {
    if {![regexp {^(.*)_[^_]+\.sp$} $f -> stem]} { error "$f: no '_word' before .sp to name its reference run" }
    return ${stem}_ref.sp
}

# Whether the Liberty LC allows the clock of stimulus ST up to time UPTO (the judged edge: phases
# that end at or before it): {ok text}. PG the clock pin's group.
proc sc::allowed {st clknet pg upto vdd what} {
    set xs [crossings [dict get $st sources $clknet] $vdd $what]
    set widths {}
    foreach sense {high low} {
        set attr min_pulse_width_$sense
        if {![bench::lib::has_attr $pg $attr]} { error "$what: the Liberty's clock pin has no $attr" }
        set v [bench::lib::attr $pg $attr]
        if {![string is double -strict $v] || $v <= 0} { error "$what: the Liberty's $attr is '$v', not a positive number" }
        dict set widths $sense $v
    }
    set bad {}
    set all {}
    foreach {t0 e0} [lrange $xs 0 end-2] {t1 e1} [lrange $xs 2 end] {
        if {$t1 eq "" || $t1 > $upto + 1e-9} break
        if {$e0 eq $e1} { error "$what: two clock crossings of one sense in a row" }
        set sense [expr {$e0 eq "rise" ? "high" : "low"}]
        set w [expr {$t1 - $t0}]
        set mw [dict get $widths $sense]
        set lim [expr {$mw + [bench::tol_ns $mw]}]
        lappend all "$sense [format %.4f $w]"
        if {$w < $lim} { lappend bad "a $sense phase of [format %.4f $w] ns, under min_pulse_width_$sense [bench::g $mw] ns plus its tolerance ([format %.4f $lim] ns)" }
    }
    if {[llength $bad]} { return [list 0 "the Liberty does not allow this clock: [join $bad {; }]"] }
    return [list 1 "the Liberty allows this clock (phases [join $all {, }] ns; min_pulse_width_high [bench::g [dict get $widths high]], _low [bench::g [dict get $widths low]] ns)"]
}

proc sc::main {argv} {
    variable margin; variable pushout
    set o [bench::opts $argv [dict create case "" cell swtspcn_1 netlist "" libdir "" run "" results "" write "" verdicts-only 0]]
    set vonly [dict get $o verdicts-only]
    if {$vonly ni {0 1}} { error "-verdicts-only: '$vonly' is neither 0 nor 1" }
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
            if {[catch {llength $l} n] || $n < 3 || $n % 2 == 0} { error "[dict get $o results]: cannot read the line '$l'" }
            set d [lrange $l 1 end]
            dict for {k v} $d {
                if {![string is double -strict $v] && !($k eq "arr" && $v eq "none")} { error "[dict get $o results]: cannot read the line '$l'" }
            }
            dict set got [lindex $l 0] $d
        }
        foreach f $files { if {![dict exists $got $f]} { error "[dict get $o results]: no result for $f" } }
    }
    # Every file's stimulus and measurements first (the setup form judges against its reference).
    set sts [dict create]
    foreach f $files {
        set st [stimulus [file join $case $f]]
        dict set sts $f $st
        if {![dict exists $got $f]} { dict set got $f [run $run [file rootname $f] [file join $case $f] $st $cell $netlist] }
        set need [dict get {hold {qleast} setup {arr qend} pulse {qpre qend}} [dict get $st kind]]
        foreach k $need { if {![dict exists $got $f $k]} { error "the results of $f have no $k" } }
    }
    set out {}
    foreach f $files {
        set path [file join $case $f]
        set st [dict get $sts $f]
        set m [dict get $got $f]
        lappend out [concat [list $f] $m]
        set row [dict get $exp $f]
        set verdict [dict get $row verdict]
        set corner [dict get $st corner]
        set vdd [swelk::table::corner $corner vdd]
        set kind [dict get $st kind]
        switch -- $kind {
            hold {
                set q [dict get $m qleast]
                set passes [expr {$q >= (1.0 - $margin) * $vdd}]
                set moved [expr {!$passes}]
                set txt "least v(q) [format %.4f $q] V ([expr {$passes ? "passes" : "fails"}], Q within 10 % of VDD of VDD [expr {$passes ? "throughout" : "not throughout"}])"
                if {!$vonly} {
                    set level [volts [column $row *least* $f] $f]
                    report [expr {abs($q - $level) <= $margin * $vdd}] "$f: least v(q) [format %.4f $q] V against the case's figure $level V (within 10 % of VDD)"
                }
            }
            setup {
                set arr [dict get $m arr]
                set qend [dict get $m qend]
                set moved [expr {$arr ne "none"}]
                set ref [reference_of $f]
                set isref [expr {$ref eq $f}]
                if {$isref} {
                    if {$verdict ne "-"} { error "README.md: the reference run $f has the verdict '$verdict', not -" }
                    set passes [expr {$moved && abs($qend) <= $margin * $vdd}]
                    if {!$passes} { error "$f: the reference run did not capture 0 (arrival $arr, Q at the end [format %.4f $qend] V)" }
                    set txt "the reference run: arrival [format %.4f $arr] ns, Q at the end [format %.4f $qend] V"
                } else {
                    if {![dict exists $got $ref] || ![dict exists $sts $ref]} { error "$f: no reference run $ref in the case" }
                    if {[dict get $sts $ref kind] ne "setup" || abs([dict get $sts $ref t0] - [dict get $st t0]) > 1e-6} { error "$f: its reference $ref is not a setup run of the same opening edge" }
                    set rarr [dict get $got $ref arr]
                    if {$rarr eq "none"} { error "$f: its reference run $ref did not capture 0" }
                    set ratio [expr {$moved ? $arr / $rarr : "none"}]
                    set passes [expr {$moved && abs($qend) <= $margin * $vdd && $arr <= (1.0 + $pushout) * $rarr}]
                    set txt "arrival [expr {$moved ? [format %.4f $arr] : "none"}] ns, [expr {$moved ? [format %.3f $ratio] : "no"}] x the reference's [format %.4f $rarr] ns, Q at the end [format %.4f $qend] V ([expr {$passes ? "passes" : "fails"}]: within 10 % of VDD of 0 and no more than 1.1 x the reference)"
                    if {!$vonly} {
                        set rt [column $row *ref* $f]
                        if {![regexp {^([0-9.]+)(?: to ([0-9.]+))? x} $rt -> r1 r2]} { error "README.md: no ratio 'R x' or 'R1 to R2 x' for $f ('$rt')" }
                        if {$r2 eq ""} { set r2 $r1 }
                        report [expr {$moved && $ratio >= $r1 - 0.03 && $ratio <= $r2 + 0.03}] "$f: the arrival is [expr {$moved ? [format %.3f $ratio] : "no"}] x the reference's against the case's $rt (within 0.03)"
                    }
                }
                if {!$vonly} {
                    set at [column $row arrival* $f]
                    if {![regexp {([0-9.]+)} $at -> ea] || ![string is double -strict $ea]} { error "README.md: no arrival for $f ('$at')" }
                    report [expr {$moved && abs($arr - $ea) <= max(0.02, 0.05 * $ea)}] "$f: arrival [expr {$moved ? [format %.4f $arr] : "none"}] ns against the case's $ea ns (within 5 % or 0.02 ns)"
                    set el [volts [column $row "q at the end*" $f] $f]
                    report [expr {abs($qend - $el) <= $margin * $vdd}] "$f: v(q) at the end [format %.4f $qend] V against the case's $el V (within 10 % of VDD)"
                }
                if {$isref} { puts "INFO $f: $txt"; continue }
            }
            pulse {
                set qpre [dict get $m qpre]; set qend [dict get $m qend]
                if {$qpre < (1.0 - $margin) * $vdd} { error "$f: Q at [format %.4f $qpre] V before the low pulse, not set to 1" }
                set passes [expr {abs($qend) <= $margin * $vdd}]
                set txt "v(q) [format %.4f $qpre] V before the low pulse, [format %.4f $qend] V at the end ([expr {$passes ? "passes" : "fails"}]: Q within 10 % of VDD of 0)"
                foreach {pat k} [expr {$vonly ? {} : {"v(q) before*" qpre "v(q) at the end*" qend}}] {
                    set el [volts [column $row $pat $f] $f]
                    report [expr {abs([dict get $m $k] - $el) <= $margin * $vdd}] "$f: v(q) [expr {$k eq "qpre" ? "before the pulse" : "at the end"}] [format %.4f [dict get $m $k]] V against the case's $el V (within 10 % of VDD)"
                }
            }
        }
        report [expr {($passes ? "passes" : "fails") eq $verdict}] "$f: $txt; the case expects: $verdict"
        # The Liberty's promise for this stimulus.
        set lib [bench::lib::read [file join [expr {[dict get $o libdir] ne "" ? [dict get $o libdir] : [file join [bench::root] liberty]}] [swelk::table::corner $corner liberty]]]
        set lc [bench::lib::cell $lib $cell]
        set p [bench::latch::pins $lc]
        set clk [dict get $p clk]
        set n [string tolower $clk]
        if {![dict exists $st sources $n]} { error "$path: no source on the clock $clk" }
        set pg [bench::lib::pin $lc $clk]
        set xs [crossings [dict get $st sources $n] $vdd $path]
        if {$kind eq "pulse"} {
            set last {}
            foreach {t e} $xs { if {$t < [dict get $st to]} { lappend last $t $e } }
            if {[llength $last] < 4 || [lindex $last end] ne "rise" || [lindex $last end-2] ne "fall"} { error "$path: no low pulse of the clock before [dict get $st to] ns" }
            set W [expr {[lindex $last end-1] - [lindex $last end-3]}]
            lassign [allowed $st $n $pg [lindex $last end-3] $vdd $path] ok why
            set what "$f: a low pulse of [format %.4f $W] ns, $corner"
            if {!$ok} { puts "INFO $what: $why; nothing held"; continue }
            if {!$passes} {
                set L [bench::lib::attr $pg min_pulse_width_low]
                set tol [bench::tol_ns $L]
                report [expr {$W < $L + $tol}] "$what: Q kept its old 1, so the pulse is not enough; the Liberty's min_pulse_width_low [bench::g $L] ns (plus its tolerance [format %.4f $tol] ns) must exceed it ($why)"
            } else {
                puts "INFO $what: Q fell; no Liberty entry contradicted either way ($why)"
            }
            continue
        }
        # The opening edge.
        set opening {}
        foreach r [ramps [dict get $st sources $n]] {
            lassign $r t0 t1 v0 v1
            if {$v1 <= $v0} continue
            set c50 [expr {$t0 + ($t1 - $t0) * ($vdd / 2.0 - $v0) / ($v1 - $v0)}]
            if {$kind eq "hold" ? abs($t0 - [dict get $st from]) < 1e-6 : abs($c50 - [dict get $st t0]) < 1e-6} { lappend opening $r }
        }
        if {[llength $opening] != 1} { error "$path: [llength $opening] rising clock ramps [expr {$kind eq "hold" ? "start at the window's start" : "cross 50 % at the judged time"}], one expected" }
        lassign [lindex $opening 0] c0 c1
        set tc [expr {($c0 + $c1) / 2.0}]
        set cslew [expr {0.6 * ($c1 - $c0)}]
        set falls {}
        foreach d [dict get $p data] {
            set dn [string tolower $d]
            if {![dict exists $st sources $dn]} { error "$path: no source on the data pin $d" }
            foreach r [ramps [dict get $st sources $dn]] {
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
        lassign [allowed $st $n $pg $tc $vdd $path] ok why
        if {!$ok} { puts "INFO $what: $why; nothing held"; continue }
        # Not captured in time: the hold form's Q held 1 with the pin before the edge; the setup
        # form's failing run.
        set late [expr {$kind eq "hold" ? ($D < 0 && $passes) : !$passes}]
        set held 0
        if {$moved && $D >= 0} {
            set H [bench::lib::constraint $lc $pin $clk hold_rising fall_constraint $dslew $cslew]
            set tol [bench::tol_ns $H]
            report [expr {$D < $H + $tol}] "$what: Q left 1, so the hold is longer; the Liberty's hold_rising [format %.6f $H] ns (plus its tolerance [format %.4f $tol] ns) must exceed it ($why)"
            set held 1
        }
        if {$late} {
            set S [bench::lib::constraint $lc $pin $clk setup_rising fall_constraint $dslew $cslew]
            set tol [bench::tol_ns $S]
            report [expr {-$D < $S + $tol}] "$what: the 0 was not captured in time, so the setup is longer; the Liberty's setup_rising [format %.6f $S] ns (plus its tolerance [format %.4f $tol] ns) must exceed [format %.4f [expr {-$D}]] ns ($why)"
            set held 1
        }
        if {!$held} { puts "INFO $what: [expr {$moved ? "Q captured 0" : "Q held 1"}]; no Liberty entry contradicted either way ($why)" }
    }
    if {[dict get $o write] ne ""} { bench::writefile [dict get $o write] "[join $out "\n"]\n" }
}

if {[catch {sc::main $argv} err]} {
    puts "stimulus_case: ERROR $err"
    exit 1
}
puts "stimulus_case: [expr {$sc::fails ? "$sc::fails check(s) failed" : "every check passed"}]"
exit [expr {$sc::fails ? 1 : 0}]
