# swtspcn_1's opening-edge constraints after the clock was low for a short and for a long time
# (issue of the shared case c-hold-history; Swelk specification, §6.6; limit of §10: "Liberty arc
# vs independent re-simulation: within 5 % or 2 ps, whichever is larger"). Gate:
# scripts/bench/stimulus_case.tcl on the extracted netlist ($BUILD/pex/swtspcn_1/swtspcn_1_pex.spice)
# and the committed Liberty.
# - The shared case c-hold-history (../shared/cases/c-hold-history, beside the project as CI has
#   it; its absence fails the case): its four stimulus files must give its verdicts, and the slow
#   Liberty's hold_rising of A must cover the one that fails (Q captures 0 when A falls 85 ps
#   after the opening edge that follows 20 ns of clock low).
# - Stimuli of the same form made here from the committed Liberty, at each corner, for A and B: the
#   pin falls the Liberty's hold_rising plus its §10 tolerance after the opening edge, after 0.5, 20
#   and 200 ns of clock low (Q must hold 1), and the pin falls the Liberty's setup_rising plus its
#   tolerance before it after 0.5 ns low (Q must capture 0). The Liberty promises both whatever
#   the clock did before, as long as its phases are no shorter than the minimum pulse widths
#   (tests/4_cells/48_lowtime_pulse.tcl makes the setup stimuli after the shortest low times). (At the Liberty's value itself, a boundary found to 1 ps, the
#   verdict can turn with the time step: stimulus_case.tcl's largest step is a twenty-fifth of the
#   ramp, the characterizer's a twentieth; at the short history and the Liberty's value from before this
#   issue, Q fell here at both corners.)
# - The gate's own cases judge damaged copies of the case and of the Liberty against the nominal
#   run's results (-results: no ngspice run): the slow hold_rising of A just past the limit (fails)
#   and just inside it (passes), the short history's value 0.0803436 ns of the Liberty before this
#   issue (fails), a verdict of the README turned, a README row missing, a stimulus without its
#   judged window, a missing case folder, a missing netlist and a garbled results file.
source [file join [swelk::test::root] tests cases bench helpers.tcl]
source [file join [swelk::test::root] bench lib.tcl]

namespace eval hhtest {
    variable cell swtspcn_1
    variable shared [file normalize [file join [swelk::test::root] .. shared cases c-hold-history]]
    variable work [benchtest::dir hold_history]
    variable nominal_case "c-hold-history: the shared case's four stimulus files give its verdicts and the slow Liberty covers the failing one"
    variable results ""
}

# The committed Liberty's TYPE fall_constraint of PIN against CLK at the case's point (data and
# clock slew 0.0186 ns, the tables' first).
proc hhtest::entry {corner pin type} {
    variable cell
    set lc [bench::lib::cell [bench::lib::read [bench::liberty_path $corner]] $cell]
    return [bench::lib::constraint $lc $pin CLK $type fall_constraint 0.0186 0.0186]
}

# A stimulus file in the case's form (swtspcn_1, its first constraint point: every edge a linear
# ramp of 0.031 ns, 0.0186 ns 20-80 %): Q set to 1 by a 0.5 ns clock pulse with A = B = 1, the clock
# low LOW ns, the opening edge, and PIN falling D ns after the opening edge's 50 % crossing (D < 0:
# before it). The judged window: the opening edge's start to 3 ns after its end.
proc hhtest::stimulus {path corner pin low d} {
    set vdd [swelk::table::corner $corner vdd]
    set r 0.031
    set te [expr {1.562 + $low}]
    set t50 [expr {$te + $r / 2.0}]
    set tp [expr {$t50 + $d - $r / 2.0}]
    set other [expr {$pin eq "A" ? "B" : "A"}]
    set f %.6f
    set text [join [list \
        "* Stimulus made by tests/4_cells/46_hold_history.tcl in the form of case c-hold-history ($corner corner: [swelk::table::corner $corner mos], $vdd V, [swelk::table::corner $corner temp] C)," \
        "* clock-low time $low ns, $pin falls $d ns after the opening edge's 50 % crossing." \
        "* Xdut clk a b q vdd vss swtspcn_1, with 0.001 pF from q to ground." \
        "Vclk clk 0 PWL(0 0 1n 0 1.031000n $vdd 1.531000n $vdd 1.562000n 0 [format $f $te]n 0 [format $f [expr {$te + $r}]]n $vdd)" \
        "V[string tolower $pin] [string tolower $pin] 0 PWL(0 $vdd [format $f $tp]n $vdd [format $f [expr {$tp + $r}]]n 0)" \
        "V[string tolower $other] [string tolower $other] 0 $vdd" \
        "* judge: the least v(q) from [format $f $te] ns to [format $f [expr {$te + $r + 3.0}]] ns"] "\n"]
    benchtest::writefile $path "$text\n"
}

# A copy of the shared case in DIR, with the README's text passed through CMD (a command prefix
# taking and returning text) and the stimulus file FILE (if given) through FCMD.
proc hhtest::case_copy {dir cmd {file ""} {fcmd ""}} {
    variable shared
    file mkdir $dir
    foreach f [glob -directory $shared *] { file copy -force $f $dir }
    benchtest::writefile [file join $dir README.md] [{*}$cmd [benchtest::readfile [file join $dir README.md]]]
    if {$file ne ""} { benchtest::writefile [file join $dir $file] [{*}$fcmd [benchtest::readfile [file join $dir $file]]] }
    return $dir
}
proc hhtest::same {t} { return $t }

# A copy of the committed Liberty files in DIR with the slow hold_rising of A at its first point
# set to VALUE (ns).
proc hhtest::lib_with {dir value} {
    variable cell
    file mkdir $dir
    foreach c [swelk::table::corners] { file copy -force [bench::liberty_path $c] $dir }
    set p [file join $dir [swelk::table::corner slow liberty]]
    set t [benchtest::readfile $p]
    lassign [benchtest::cell_span $t $cell] cs ce
    set pp [string first "pin (A)" $t $cs]
    set tt [string first "timing_type : hold_rising;" $t $pp]
    set v [string first "values (" $t $tt]
    if {$pp < 0 || $tt < 0 || $v < 0 || $v > $ce} { error "no hold_rising values of A in $p" }
    if {![regexp -start $v -indices {"\s*([-0-9.eE+]+)} $t - m]} { error "no first value of A's hold_rising in $p" }
    benchtest::writefile $p "[string range $t 0 [expr {[lindex $m 0] - 1}]][format %.6g $value][string range $t [expr {[lindex $m 1] + 1}] end]"
    return $dir
}

case $hhtest::nominal_case {
    if {![file isdirectory $hhtest::shared]} { error "no shared case folder $hhtest::shared (the shared folder must stand beside the project)" }
    set res [file join $hhtest::work nominal.results]
    set out [benchtest::passes bench/stimulus_case.tcl -case $hhtest::shared -run [file join $hhtest::work nominal] -write $res]
    puts $out
    if {[llength [regexp -all -inline -line {^PASS } $out]] != 9} { error "9 PASS lines expected (two a file, one Liberty check)" }
    if {![regexp -line {^PASS stimulus_slow_A_low20_hold85ps.sp: A falls 0.0850 ns .*hold_rising} $out]} { error "the failing stimulus was not held against the Liberty's hold_rising" }
    set hhtest::results $res
    keep hhtest::results
}

foreach corner {typ slow} {
  foreach pin {A B} {
    case "stimuli of the case's form at $corner: $pin falls the Liberty's hold_rising (with the §10 tolerance) after the opening edge after 0.5, 20 and 200 ns of clock low (Q holds 1), and its setup_rising (with the tolerance) before it after 0.5 ns (Q captures 0)" [string map [list @C@ $corner @P@ $pin] {
        set dir [file join $hhtest::work made_@C@_@P@]
        set rows {}
        foreach pin {@P@} {
            set h [hhtest::entry @C@ $pin hold_rising]
            set s [hhtest::entry @C@ $pin setup_rising]
            # The promise with its §10 tolerance (5 % or 2 ps, whichever is larger): the pin held
            # that much longer than the Liberty's hold, or set up that much earlier than its setup.
            set h [expr {$h + [bench::tol_ns $h]}]
            set s [expr {$s + [bench::tol_ns $s]}]
            foreach low {0.5 20 200} {
                set f hold_${pin}_low${low}.sp
                hhtest::stimulus [file join $dir $f] @C@ $pin $low $h
                lappend rows "| $f | about [expr {0.95 * [swelk::table::corner @C@ vdd]}] V | passes |"
            }
            # setup_rising after 0.5 ns of clock low; the shorter low times the Liberty allows are
            # tests/4_cells/48_lowtime_pulse.tcl's.
            foreach low {0.5} {
                set f setup_${pin}_low${low}.sp
                hhtest::stimulus [file join $dir $f] @C@ $pin $low [expr {-$s}]
                lappend rows "| $f | about 0 V | fails |"
            }
        }
        benchtest::writefile [file join $dir README.md] "Made by tests/4_cells/46_hold_history.tcl.\n\n| file | expected least v(q) | verdict |\n|---|---|---|\n[join $rows "\n"]\n"
        puts [benchtest::passes bench/stimulus_case.tcl -case $dir -run [file join $dir run]]
    }]
  }
}

case "c-hold-history gate: the slow hold_rising of A just past the limit below the failing stimulus's 85 ps fails, just inside passes" -needs [list $hhtest::nominal_case] {
    # H + max(0.05 H, 0.002) must exceed 0.085 ns: H > 0.085 / 1.05.
    set edge [expr {0.085 / 1.05}]
    benchtest::fails {"FAIL stimulus_slow_A_low20_hold85ps.sp: A falls*hold_rising*"} bench/stimulus_case.tcl -case $hhtest::shared \
        -results $hhtest::results -libdir [hhtest::lib_with [file join $hhtest::work past] [expr {$edge - 0.0001}]]
    benchtest::passes bench/stimulus_case.tcl -case $hhtest::shared -results $hhtest::results \
        -libdir [hhtest::lib_with [file join $hhtest::work inside] [expr {$edge + 0.0001}]]
}

case "c-hold-history gate: the Liberty's hold_rising of one clock history, 0.0803436 ns (slow, A, before this issue), fails" -needs [list $hhtest::nominal_case] {
    benchtest::fails {"FAIL stimulus_slow_A_low20_hold85ps.sp: A falls*hold_rising*"} bench/stimulus_case.tcl -case $hhtest::shared \
        -results $hhtest::results -libdir [hhtest::lib_with [file join $hhtest::work old] 0.0803436]
}

case "c-hold-history gate: a README verdict turned fails, a missing row and a stimulus without its window stop it with an ERROR" -needs [list $hhtest::nominal_case] {
    set turned [hhtest::case_copy [file join $hhtest::work turned] {string map {"| about 0 V (Q falls to VSS and stays) | fails |" "| about 0 V (Q falls to VSS and stays) | passes |"}}]
    benchtest::fails {"FAIL stimulus_slow_A_low20_hold85ps.sp: least v(q)*the case expects: passes"} bench/stimulus_case.tcl -case $turned -results $hhtest::results
    set norow [hhtest::case_copy [file join $hhtest::work norow] {apply {{t} { regsub -line {^\| stimulus_slow_A_low0p5_hold95ps.sp .*$} $t {} }}}]
    benchtest::fails ERROR bench/stimulus_case.tcl -case $norow -results $hhtest::results
    set nojudge [hhtest::case_copy [file join $hhtest::work nojudge] hhtest::same stimulus_slow_A_low20_hold85ps.sp {apply {{t} { regsub -line {^\* judge:.*$} $t {} }}}]
    benchtest::fails ERROR bench/stimulus_case.tcl -case $nojudge -results $hhtest::results
}

case "c-hold-history gate: a missing case folder, a missing netlist and a garbled results file stop it with an ERROR" -needs [list $hhtest::nominal_case] {
    benchtest::fails ERROR bench/stimulus_case.tcl -case [file join $hhtest::work no_such_case]
    benchtest::fails ERROR bench/stimulus_case.tcl -case $hhtest::shared -netlist [file join $hhtest::work no_such.spice] -run [file join $hhtest::work nonet]
    set g [benchtest::writefile [file join $hhtest::work garbled.results] "[string map {e- x-} [benchtest::readfile $hhtest::results]]"]
    benchtest::fails ERROR bench/stimulus_case.tcl -case $hhtest::shared -results $g
}
