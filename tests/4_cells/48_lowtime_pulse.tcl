# swtspcn_1's promises for the short clock phases that its own minimum pulse widths allow (the
# issues of the shared cases c-setup-lowtime and c-lowpulse-b; Swelk specification, §6.6; limit of
# §10: "Liberty arc vs independent re-simulation: within 5 % or 2 ps, whichever is larger"). Gate:
# scripts/bench/stimulus_case.tcl on the extracted netlist ($BUILD/pex/swtspcn_1/swtspcn_1_pex.spice)
# and the committed Liberty: for each stimulus whose clock the Liberty allows (every phase at least
# its min_pulse_width plus the tolerance), a failing run must not be promised by setup_rising,
# hold_rising or min_pulse_width_low.
# - The shared cases (../shared/cases/c-setup-lowtime and c-lowpulse-b, beside the project as CI has
#   it; their absence fails the case): every file must give its verdict and figures, and the Liberty
#   must not promise a failing one.
# - Stimuli of the same forms made here from the committed Liberty, at each corner:
#   setup: the pin (A and B) falls the Liberty's setup_rising plus its tolerance before the opening
#     edge after a clock-low time of min_pulse_width_low plus its tolerance (the narrowest low the
#     Liberty allows), of the midpoint between that and 0.5 ns, and of 0.5 ns, at the tables' first
#     point (every edge a ramp of 0.0186 ns 20-80 %); and on A at (data 0.0186, clock 0.3294) and
#     (data 0.3294, clock 0.0186), every clock edge a ramp of the clock slew (the low time at least
#     the ramp). Q must capture 0 no more than 10 % later than with the pin 0.5 ns plus half the
#     ramps early in the same clock.
#   pulse: a low pulse of min_pulse_width_low plus its tolerance after A, after B and after both fell
#     with the clock high, at the clock slews 0.0186 and 0.0966 ns (the characterizer's pulse slews):
#     Q must fall.
# - The gate's own cases judge damaged Liberty copies against the nominal runs' results (-results: no
#   ngspice run): the Liberty of before these issues fails both cases; the setup_rising and the
#   min_pulse_width_low that decide the verdicts just past and just inside their limits; a verdict
#   turned, a row missing, an unreadable judge line, a Liberty without min_pulse_width_low and a
#   garbled results file.
source [file join [swelk::test::root] tests cases bench helpers.tcl]
source [file join [swelk::test::root] bench lib.tcl]

namespace eval lptest {
    variable cell swtspcn_1
    variable shared [file normalize [file join [swelk::test::root] .. shared cases]]
    variable work [benchtest::dir lowtime_pulse]
    variable setup_case "c-setup-lowtime: the shared case's six stimulus files give its verdicts and figures, and the Liberty promises none that fails"
    variable pulse_case "c-lowpulse-b: the shared case's six stimulus files give its verdicts and levels, and the Liberty promises none that fails"
    variable setup_results ""
    variable pulse_results ""
    # The Liberty of before these issues (commit a8d4dbb): slow min_pulse_width_low, typ
    # min_pulse_width_low, slow setup_rising of A at the first point.
    variable old {slow_mpwl 0.208618 typ_mpwl 0.157598 slow_sr_A -0.0528926}
}

# The committed Liberty's cell group and clock pin group at CORNER.
proc lptest::lc {corner} {
    variable cell
    return [bench::lib::cell [bench::lib::read [bench::liberty_path $corner]] $cell]
}
proc lptest::mpw {corner sense} {
    return [bench::lib::attr [bench::lib::pin [lc $corner] CLK] min_pulse_width_$sense]
}

# PWL text of points {t v ...} (ns, V).
proc lptest::pwl {pts} {
    set out {}
    foreach {t v} $pts { lappend out "[format %.6f $t]n" [format %.6g $v] }
    return "PWL([join $out { }])"
}

# A stimulus of the setup form (the shared case c-setup-lowtime's): Q set to 1 by a 2 ns clock
# pulse with A = B = 1, the clock low 2 ns, high H ns, low LOW ns (50 % to 50 %), the opening edge;
# PIN falls D ns after the opening edge's 50 % crossing (D < 0: before). Every clock edge a ramp RC,
# the pin's RD (0-100 %). H: 0.5 ns, or more where the ramps ask for it: at least the ramp and
# 0.1 ns, and long enough that the pin falling 0.5 ns plus half the ramps before the opening edge
# (the reference) falls 0.2 ns after H's rise has ended (Q is set again in H; a pin falling before
# it would let Q fall at H's rise). Judged from the opening edge's 50 % crossing to 3.5 ns after it.
proc lptest::setup_stimulus {path corner pin rd rc low d} {
    set vdd [swelk::table::corner $corner vdd]
    set H [expr {max(0.5, $rc + 0.1, 0.7 + $rd + $rc - $low)}]
    set t 1.0
    set pts [list 0 0 $t 0]
    foreach {w lvl} [list 2.0 $vdd 2.0 0 $H $vdd $low 0] {
        # A ramp to LVL whose 50 % crossing is at T + RC / 2, then the level for W less the ramp.
        lappend pts [expr {$t + $rc}] $lvl
        set t [expr {$t + $w}]
        lappend pts $t $lvl
    }
    lappend pts [expr {$t + $rc}] $vdd
    set t50 [expr {$t + $rc / 2.0}]
    set tp [expr {$t50 + $d - $rd / 2.0}]
    if {$tp < 5.0 + $rc + 0.2 - 1e-9} { error "setup_stimulus: the pin falls less than 0.2 ns after the high phase's rise" }
    set other [expr {$pin eq "A" ? "B" : "A"}]
    set te [expr {$t50 + 3.5}]
    set text [join [list \
        "* Stimulus made by tests/4_cells/48_lowtime_pulse.tcl in the form of case c-setup-lowtime: swtspcn_1 pin $pin, clock ramps $rc ns, data ramp $rd ns (0-100 %)," \
        "* the clock high $H ns, then low $low ns (50 %-50 %) before the opening edge, whose 50 % crossing is at [format %.6f $t50] ns; $pin falls $d ns after it." \
        "* Xdut clk a b q vdd vss swtspcn_1, with 0.001 pF from q to ground; corner $corner ([swelk::table::corner $corner mos], $vdd V, [swelk::table::corner $corner temp] C)." \
        "Vclk clk 0 [pwl [concat $pts [list [expr {$te + 1.0}] $vdd]]]" \
        "V[string tolower $pin] [string tolower $pin] 0 [pwl [list 0 $vdd $tp $vdd [expr {$tp + $rd}] 0]]" \
        "V[string tolower $other] [string tolower $other] 0 $vdd" \
        "* judge: the time from [format %.6f $t50] ns (the opening edge at 50 %) to v(q) first falling through [format %.6g [expr {0.1 * $vdd}]] V (10 % of VDD), and v(q) at the end ([format %.6f $te] ns)"] "\n"]
    benchtest::writefile $path "$text\n"
}

# A stimulus of the pulse form (the shared case c-lowpulse-b's): Q set to 1 by a 2 ns clock pulse
# with A = B = 1, the clock low 2 ns, high 2 ns, the pins FALLERS falling 0.5 ns into it (ramp
# 0.02 ns), a low pulse of W ns (50 % to 50 %, W at least the ramp), the rise. Clock ramps RC.
proc lptest::pulse_stimulus {path corner fallers rc w} {
    set vdd [swelk::table::corner $corner vdd]
    if {$w < $rc} { error "pulse_stimulus: a pulse of $w ns under its ramp $rc ns" }
    set t 1.0
    set pts [list 0 0 $t 0]
    foreach {ww lvl} [list 2.0 $vdd 2.0 0 2.0 $vdd $w 0] {
        lappend pts [expr {$t + $rc}] $lvl
        set t [expr {$t + $ww}]
        lappend pts $t $lvl
    }
    lappend pts [expr {$t + $rc}] $vdd
    set tf [expr {5.0 + $rc / 2.0 + 0.5}]
    set tbefore [expr {$t - $w - 0.1}]
    set te [expr {$t + $rc + 2.0}]
    set lines [list \
        "* Stimulus made by tests/4_cells/48_lowtime_pulse.tcl in the form of case c-lowpulse-b: swtspcn_1, [join $fallers { and }] low, a low clock pulse of $w ns (50 %-50 %), clock ramps $rc ns (0-100 %)." \
        "* Xdut clk a b q vdd vss swtspcn_1, with 0.001 pF from q to ground; corner $corner ([swelk::table::corner $corner mos], $vdd V, [swelk::table::corner $corner temp] C)." \
        "Vclk clk 0 [pwl [concat $pts [list [expr {$te + 1.0}] $vdd]]]"]
    foreach p {A B} {
        if {$p in $fallers} {
            lappend lines "V[string tolower $p] [string tolower $p] 0 [pwl [list 0 $vdd $tf $vdd [expr {$tf + 0.02}] 0]]"
        } else {
            lappend lines "V[string tolower $p] [string tolower $p] 0 $vdd"
        }
    }
    lappend lines "* judge: v(q) at [format %.6f $tbefore] ns (before the low pulse) and at [format %.6f $te] ns (2 ns after the last ramp ends): Q must be 0 there"
    benchtest::writefile $path "[join $lines "\n"]\n"
}

# A copy of shared case NAME in DIR, the README's text through CMD and, if given, FILE through FCMD;
# KEEP (if given) the files kept (the others and their rows dropped).
proc lptest::case_copy {name dir cmd {file ""} {fcmd ""} {keep ""}} {
    variable shared
    file mkdir $dir
    foreach f [glob -directory [file join $shared $name] *] {
        if {$keep ne "" && [file extension $f] eq ".sp" && [file tail $f] ni $keep} continue
        file copy -force $f $dir
    }
    set t [{*}$cmd [benchtest::readfile [file join $dir README.md]]]
    if {$keep ne ""} {
        set out {}
        foreach l [split $t "\n"] {
            if {[regexp {^\| (\S+\.sp) \|} $l -> f] && $f ni $keep} continue
            lappend out $l
        }
        set t [join $out "\n"]
    }
    benchtest::writefile [file join $dir README.md] $t
    if {$file ne ""} { benchtest::writefile [file join $dir $file] [{*}$fcmd [benchtest::readfile [file join $dir $file]]] }
    return $dir
}
proc lptest::same {t} { return $t }

# A copy of the committed Liberty in a fresh folder NAME with, in CORNER's file, the clock pin's
# attributes ATTRS (name value ...) and, if given, A's setup_rising fall_constraint at the first
# point set to SR.
proc lptest::lib_with {name corner attrs {sr ""}} {
    variable cell
    set cmd [list apply {{cell attrs sr t} {
        set t [benchtest::set_pin_attrs $cell CLK $attrs $t]
        if {$sr ne ""} {
            lassign [benchtest::cell_span $t $cell] cs ce
            set pp [string first "pin (A)" $t $cs]
            set tt [string first "timing_type : setup_rising;" $t $pp]
            set v [string first "values (" $t $tt]
            if {$pp < 0 || $tt < 0 || $v < 0 || $v > $ce} { error "no setup_rising values of A" }
            if {![regexp -start $v -indices {"\s*([-0-9.eE+]+)} $t - m]} { error "no first value of A's setup_rising" }
            set t "[string range $t 0 [expr {[lindex $m 0] - 1}]][format %.7g $sr][string range $t [expr {[lindex $m 1] + 1}] end]"
        }
        return $t
    }} $cell $attrs $sr]
    return [benchtest::libcopy $name [list [list $corner $cmd]]]
}

case $lptest::setup_case {
    set dir [file join $lptest::shared c-setup-lowtime]
    if {![file isdirectory $dir]} { error "no shared case folder $dir (the shared folder must stand beside the project)" }
    set res [file join $lptest::work setup.results]
    set out [benchtest::passes bench/stimulus_case.tcl -case $dir -run [file join $lptest::work setup_nominal] -write $res]
    puts $out
    foreach f {stimulus_slow_A_low0p22_at0ps.sp stimulus_slow_A_low0p22_after50ps.sp} {
        if {![regexp -line "^(PASS|INFO) $f: A falls .*(setup_rising|does not allow this clock)" $out]} { error "$f (fails) was not held against the Liberty's setup_rising or its min_pulse_width_low" }
    }
    set lptest::setup_results $res
    keep lptest::setup_results
}

case $lptest::pulse_case {
    set dir [file join $lptest::shared c-lowpulse-b]
    if {![file isdirectory $dir]} { error "no shared case folder $dir (the shared folder must stand beside the project)" }
    set res [file join $lptest::work pulse.results]
    set out [benchtest::passes bench/stimulus_case.tcl -case $dir -run [file join $lptest::work pulse_nominal] -write $res]
    puts $out
    foreach f {stimulus_slow_B_low0p219.sp stimulus_typ_B_low0p1655.sp} {
        if {![regexp -line "^(PASS $f: a low pulse .*min_pulse_width_low|INFO $f: .*does not allow)" $out]} { error "$f (fails) was not held against the Liberty's min_pulse_width_low" }
    }
    set lptest::pulse_results $res
    keep lptest::pulse_results
}

foreach corner {typ slow} {
    case "stimuli of the setup form at $corner: A and B fall the Liberty's setup_rising (with the §10 tolerance) before the opening edge after the narrowest clock-low time the Liberty allows, a middle one and 0.5 ns; A at two more points (Q captures 0 in time)" [string map [list @C@ $corner] {
        set dir [file join $lptest::work made_setup_@C@]
        set lc [lptest::lc @C@]
        set L [lptest::mpw @C@ low]
        # The narrowest low the Liberty allows, and 0.1 ps (the stimulus's times are written to
        # 1 fs; the allowance is judged from them).
        set Lmin [expr {$L + [bench::tol_ns $L] + 0.0001}]
        set rows {}
        foreach pt {{A 0.0186 0.0186} {B 0.0186 0.0186} {A 0.0186 0.3294} {A 0.3294 0.0186}} {
            lassign $pt pin ds cs
            set rd [expr {$ds / 0.6}]; set rc [expr {$cs / 0.6}]
            set s [bench::lib::constraint $lc $pin CLK setup_rising fall_constraint $ds $cs]
            set s [expr {$s + [bench::tol_ns $s]}]
            set lows [list [expr {max($Lmin, $rc)}]]
            if {$ds == 0.0186 && $cs == 0.0186} { lappend lows [expr {(max($Lmin, $rc) + 0.5) / 2.0}] 0.5 }
            set k 0
            foreach low $lows {
                set stem setup_${pin}_[string map {. p} $ds]_[string map {. p} $cs]_low[incr k]
                lptest::setup_stimulus [file join $dir ${stem}_ref.sp] @C@ $pin $rd $rc $low [expr {-(0.5 + ($rd + $rc) / 2.0)}]
                lptest::setup_stimulus [file join $dir ${stem}_setup.sp] @C@ $pin $rd $rc $low [expr {-$s}]
                lappend rows "| ${stem}_ref.sp | - |" "| ${stem}_setup.sp | passes |"
            }
        }
        benchtest::writefile [file join $dir README.md] "Made by tests/4_cells/48_lowtime_pulse.tcl.\n\n| file | verdict |\n|---|---|\n[join $rows "\n"]\n"
        set out [benchtest::passes bench/stimulus_case.tcl -case $dir -run [file join $dir run] -verdicts-only 1]
        puts $out
        if {[regexp -line {^INFO .*does not allow} $out]} { error "a made stimulus has a clock the Liberty does not allow" }
    }]
    case "stimuli of the pulse form at $corner: a low pulse of the Liberty's min_pulse_width_low (with the §10 tolerance) after A, B, and both fell, at clock slews 0.0186 and 0.0966 ns (Q falls)" [string map [list @C@ $corner] {
        set dir [file join $lptest::work made_pulse_@C@]
        set L [lptest::mpw @C@ low]
        set w [expr {$L + [bench::tol_ns $L]}]
        set rows {}
        foreach slew {0.0186 0.0966} {
            foreach fallers {A B {A B}} {
                set f pulse_[join $fallers {}]_[string map {. p} $slew].sp
                lptest::pulse_stimulus [file join $dir $f] @C@ $fallers [expr {$slew / 0.6}] $w
                lappend rows "| $f | passes |"
            }
        }
        benchtest::writefile [file join $dir README.md] "Made by tests/4_cells/48_lowtime_pulse.tcl.\n\n| file | verdict |\n|---|---|\n[join $rows "\n"]\n"
        set out [benchtest::passes bench/stimulus_case.tcl -case $dir -run [file join $dir run] -verdicts-only 1]
        puts $out
        if {[regexp -line {^INFO .*does not allow} $out]} { error "a made stimulus has a clock the Liberty does not allow" }
    }]
}

case "c-setup-lowtime and c-lowpulse-b gates: the Liberty of before these issues fails both (setup_rising of A after 0.22 ns of clock low; typ min_pulse_width_low with B low)" -needs [list $lptest::setup_case $lptest::pulse_case] {
    dict with lptest::old {}
    set slow [lptest::lib_with old_slow slow [list min_pulse_width_low $slow_mpwl] $slow_sr_A]
    benchtest::fails {"FAIL stimulus_slow_A_low0p22_*: A falls*setup_rising*"} bench/stimulus_case.tcl \
        -case [file join $lptest::shared c-setup-lowtime] -results $lptest::setup_results -libdir $slow
    set typ [lptest::lib_with old_typ typ [list min_pulse_width_low $typ_mpwl]]
    benchtest::fails {"FAIL stimulus_typ_B_low0p1655.sp: a low pulse*min_pulse_width_low*"} bench/stimulus_case.tcl \
        -case [file join $lptest::shared c-lowpulse-b] -results $lptest::pulse_results -libdir $typ
}

case "c-setup-lowtime gate: setup_rising of A just past its limit fails and just inside passes (A falling 50 ps after the edge, the clock allowed)" -needs [list $lptest::setup_case] {
    # A falls D = 0.05 ns after the edge: S + max(0.05 |S|, 0.002) must exceed -0.05: S > -0.05 / 0.95.
    set edge [expr {-0.05 / 0.95}]
    set only [lptest::case_copy c-setup-lowtime [file join $lptest::work after50] lptest::same "" "" {stimulus_slow_A_low0p22_ref.sp stimulus_slow_A_low0p22_after50ps.sp}]
    benchtest::fails {"FAIL stimulus_slow_A_low0p22_after50ps.sp: A falls*setup_rising*"} bench/stimulus_case.tcl -case $only \
        -results $lptest::setup_results -libdir [lptest::lib_with sr_past slow {min_pulse_width_low 0.2} [expr {$edge - 0.0001}]]
    benchtest::passes bench/stimulus_case.tcl -case $only -results $lptest::setup_results \
        -libdir [lptest::lib_with sr_inside slow {min_pulse_width_low 0.2} [expr {$edge + 0.0001}]]
}

case "c-setup-lowtime gate: min_pulse_width_low just past its limit (the 0.22 ns low allowed) fails with the old setup_rising, just inside (not allowed) passes" -needs [list $lptest::setup_case] {
    # The 0.22 ns low is allowed when 0.22 >= L + max(0.05 L, 0.002): L <= 0.22 / 1.05.
    set edge [expr {0.22 / 1.05}]
    set sr [dict get $lptest::old slow_sr_A]
    benchtest::fails {"FAIL stimulus_slow_A_low0p22_*: A falls*setup_rising*"} bench/stimulus_case.tcl -case [file join $lptest::shared c-setup-lowtime] \
        -results $lptest::setup_results -libdir [lptest::lib_with mpwl_past slow [list min_pulse_width_low [expr {$edge - 0.0001}]] $sr]
    set out [benchtest::passes bench/stimulus_case.tcl -case [file join $lptest::shared c-setup-lowtime] -results $lptest::setup_results \
        -libdir [lptest::lib_with mpwl_inside slow [list min_pulse_width_low [expr {$edge + 0.0001}]] $sr]]
    if {![regexp -line {^INFO stimulus_slow_A_low0p22_after50ps.sp: .*does not allow this clock} $out]} { error "the 0.22 ns low was not refused: $out" }
}

case "c-lowpulse-b gate: min_pulse_width_low just past its limit below B's failing pulses fails, just inside passes, at each corner" -needs [list $lptest::pulse_case] {
    foreach {corner W f} {typ 0.1655 stimulus_typ_B_low0p1655.sp slow 0.219 stimulus_slow_B_low0p219.sp} {
        # The failing pulse W contradicts the Liberty when W >= L + max(0.05 L, 0.002): L <= W / 1.05.
        set edge [expr {$W / 1.05}]
        benchtest::fails [list "FAIL $f: a low pulse*min_pulse_width_low*"] bench/stimulus_case.tcl -case [file join $lptest::shared c-lowpulse-b] \
            -results $lptest::pulse_results -libdir [lptest::lib_with lp_past_$corner $corner [list min_pulse_width_low [expr {$edge - 0.0001}]]]
        benchtest::passes bench/stimulus_case.tcl -case [file join $lptest::shared c-lowpulse-b] -results $lptest::pulse_results \
            -libdir [lptest::lib_with lp_inside_$corner $corner [list min_pulse_width_low [expr {$edge + 0.0001}]]]
    }
}

case "c-setup-lowtime and c-lowpulse-b gates: a verdict turned fails; a missing row, an unreadable judge line, a Liberty without min_pulse_width_low and a garbled results file stop them with an ERROR" -needs [list $lptest::setup_case $lptest::pulse_case] {
    set turned [lptest::case_copy c-setup-lowtime [file join $lptest::work turned] {string map {"| 1.98 to 2.00 x | fails |" "| 1.98 to 2.00 x | passes |"}}]
    benchtest::fails {"FAIL stimulus_slow_A_low0p22_after50ps.sp: arrival*the case expects: passes"} bench/stimulus_case.tcl -case $turned -results $lptest::setup_results
    set turned [lptest::case_copy c-lowpulse-b [file join $lptest::work turned_pulse] {apply {{t} { regsub -line {^(\| stimulus_slow_A_low0p219.sp .*\| )passes \|$} $t {\1fails |} }}}]
    benchtest::fails {"FAIL stimulus_slow_A_low0p219.sp: v(q)*the case expects: fails"} bench/stimulus_case.tcl -case $turned -results $lptest::pulse_results
    set norow [lptest::case_copy c-lowpulse-b [file join $lptest::work norow] {apply {{t} { regsub -line {^\| stimulus_typ_B_low0p19.sp .*$} $t {} }}}]
    benchtest::fails ERROR bench/stimulus_case.tcl -case $norow -results $lptest::pulse_results
    set nojudge [lptest::case_copy c-setup-lowtime [file join $lptest::work nojudge] lptest::same stimulus_slow_A_low0p5_ref.sp {apply {{t} { string map {"first falling through" "first crossing"} $t }}}]
    benchtest::fails ERROR bench/stimulus_case.tcl -case $nojudge -results $lptest::setup_results
    set nompw [benchtest::libcopy nompw [list [list slow {apply {{t} { regsub -line {^\s*min_pulse_width_low\s*:.*$} $t {} }}}]]]
    benchtest::fails ERROR bench/stimulus_case.tcl -case [file join $lptest::shared c-lowpulse-b] -results $lptest::pulse_results -libdir $nompw
    set g [benchtest::writefile [file join $lptest::work garbled.results] "[string map {e- x-} [benchtest::readfile $lptest::setup_results]]"]
    benchtest::fails ERROR bench/stimulus_case.tcl -case [file join $lptest::shared c-setup-lowtime] -results $g
    benchtest::fails ERROR bench/stimulus_case.tcl -case [file join $lptest::work no_such_case]
}
