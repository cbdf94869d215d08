# A latch's Verilog model (Swelk specification, §5: setup and hold arcs, the minimum clock pulse width;
# the model's delays and checks taken from the Liberty file), in iverilog.
# Gates: scripts/verilog/latch_checks.tcl (the timing checks: a setup, hold or pulse-width violation
# makes Q unknown, just outside each limit the function holds, a clean run of the sequence gives the
# function) and scripts/verilog/check.tcl's latch part (the function and delays of the sequence of
# bench/latch.tcl against the Liberty). The item's case runs on the committed model and Liberty; the
# gates' own cases run on a model regenerated (scripts/verilog/specify.tcl -libdir) from the
# hand-written Liberty of tests/cases/swtspcn_1/liberty/ into the case's run folder, so that they do
# not wait for the characterizer. Damaged copies go to each case's run folder.
# The other model gates of every cell, swtspcn_1's among them: 50_verilog.tcl, 52_verilator.tcl.
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval lmtest {
    variable hlib [file join [swelk::test::root] tests cases swtspcn_1 liberty]
    variable work [benchtest::dir latch_model]
}

# The model regenerated from the Liberty files in LIBDIR (default: the hand-written ones).
proc lmtest::model {name {libdir ""}} {
    variable work; variable hlib
    if {$libdir eq ""} { set libdir $hlib }
    set out [file join $work $name.v]
    benchtest::passes verilog/specify.tcl -cell swtspcn_1 -out $out -libdir $libdir
    return $out
}
# A copy of MODEL with MAP (string map pairs) applied, which must change it.
proc lmtest::damaged {name model map} {
    variable work
    set t [benchtest::readfile $model]
    set d [string map $map $t]
    if {$d eq $t} { error "the damage to $name changed nothing" }
    return [benchtest::writefile [file join $work $name.v] $d]
}
# A copy of MODEL in which specparam NAME at CORNER is VALUE.
proc lmtest::param {name model corner param value} {
    variable work
    set lines [split [benchtest::readfile $model] "\n"]
    set k [lsearch -regexp $lines "^\\s*// $corner: .*constraints"]
    if {$k < 0} { error "no constraints of $corner in $model" }
    set j [lsearch -start $k -regexp $lines "^\\s*specparam $param = "]
    if {$j < 0} { error "no specparam $param after the $corner line" }
    lset lines $j "    specparam $param = [format %.6f $value];"
    return [benchtest::writefile [file join $work $name.v] [join $lines "\n"]]
}
proc lmtest::checks {name model args} {
    variable work; variable hlib
    return [list verilog/latch_checks.tcl -cell swtspcn_1 -model $model -libdir $hlib -run [file join $work run_$name] {*}$args]
}
proc lmtest::specparam_of {model corner param} {
    set lines [split [benchtest::readfile $model] "\n"]
    set k [lsearch -regexp $lines "^\\s*// $corner: .*constraints"]
    set j [lsearch -start $k -regexp $lines "^\\s*specparam $param = "]
    if {$k < 0 || $j < 0 || ![regexp {= ([-0-9.]+);} [lindex $lines $j] -> v]} { error "no specparam $param at $corner" }
    return $v
}

case "timing checks of swtspcn_1's committed model against the committed Liberty: setup, hold and pulse-width violations make Q unknown, the function holds just outside them" -items {cell.swtspcn_1.verilog} {
    set out [benchtest::passes verilog/latch_checks.tcl -cell swtspcn_1 -run [file join $lmtest::work committed]]
    puts [join [lsearch -all -inline -glob [split $out "\n"] "PASS*"] "\n"]
}

case "latch timing checks on the hand-written Liberty's model: each violation gives X, each point just outside the function, a clean run the function" {
    set out [benchtest::passes {*}[lmtest::checks nominal [lmtest::model nominal]]]
    foreach what {"setup violation" "hold violation" "pulse-width violation" "clean"} {
        foreach c [swelk::table::corners] {
            if {![llength [lsearch -all -inline -glob [split $out "\n"] "PASS $c *: $what:*"]]} { error "no passing $what scenario at $c" }
        }
    }
    puts [join [lsearch -all -inline -glob [split $out "\n"] "PASS*"] "\n"]
}

case "latch model check (function and delays against the Liberty) on the hand-written Liberty's model" {
    set out [benchtest::passes verilog/check.tcl -cell swtspcn_1 -model [lmtest::model check] -libdir $lmtest::hlib -run [file join $lmtest::work check]]
    puts [join [lsearch -all -inline -glob [split $out "\n"] "PASS*"] "\n"]
}

# A model whose checks no longer reach Q: every violation scenario fails (Q known after it), the
# clean ones pass.
case "latch timing checks: a model that ignores its checks' result fails every violation scenario, only those" {
    set m [lmtest::damaged ignore [lmtest::model ignore_base] [list "if (violated || notifier !== notified) begin" "if (notifier !== notified) begin"]]
    set out [benchtest::fails {"FAIL * violation: Q *"} {*}[lmtest::checks ignore $m]]
    set n [llength [lsearch -all -inline -glob [split $out "\n"] "FAIL *"]]
    set v [llength [lsearch -all -inline -glob [split $out "\n"] "* violation: Q *"]]
    if {$n != $v} { error "$n failures for $v violation scenarios" }
}

# One limit of the model 2 EPS (2 ps) off the Liberty's: the scenario just outside (the limit made
# larger) or just inside (made smaller) on that side fails, and only that one.
foreach {corner param what side} {
    typ  tsu_A_rise   "A rise just before the window*"                       larger
    typ  tsu_A_rise   "A rise inside the window at its setup end*"           smaller
    slow th_B_fall    "B fall just after the window*"                        larger
    slow th_B_fall    "B fall inside the window at its hold end*"            smaller
    typ  tw_CLK_high  "clock high for * + EPS): clean*"                      larger
    typ  tw_CLK_high  "clock high for * - EPS): pulse-width violation*"      smaller
    slow tw_CLK_low   "clock low for * + EPS): clean*"                       larger
    slow tw_CLK_low   "clock low for * - EPS): pulse-width violation*"       smaller
    typ  tsur_B_fall  "B fall just before the window (to *"                  larger
    slow tsur_A_fall  "A fall inside the window at its setup end (to *"      smaller
} {
    case "latch timing checks: the model's $corner $param 2 ps $side than the Liberty's fails '[string trimright $what *]' only" [list apply {{corner param what side} {
        set base [lmtest::model ${param}_${corner}_${side}_base]
        set v [lmtest::specparam_of $base $corner $param]
        set m [lmtest::param ${param}_${corner}_$side $base $corner $param [expr {$v + ($side eq "larger" ? 0.002 : -0.002)}]]
        benchtest::fails [list "FAIL $corner $what"] {*}[lmtest::checks ${param}_${corner}_$side $m]
    }} $corner $param $what $side]
}

case "latch model check: a textbook latch model (follows a falling A & B while CLK = 1) fails the function at every corner and in its functional form" {
    set m [lmtest::damaged textbook [lmtest::model textbook_base] [list "x = !CLK ? 1'b1 : (A & B) ? 1'b0 : x;" "x = !CLK ? 1'b1 : !(A & B);"]]
    benchtest::fails {"FAIL typ function:*" "FAIL slow function:*" "FAIL functional function:*"} verilog/check.tcl -cell swtspcn_1 -model $m -libdir $lmtest::hlib -run [file join $lmtest::work textbook]
}

case "latch model check: the typ CLK->Q rise delay 1 fs off the Liberty fails (the model differs, the delay)" {
    set lines [split [benchtest::readfile [lmtest::model delay_base]] "\n"]
    set k [expr {[lsearch -regexp $lines {^\s*// typ: .*cell_rise and cell_fall}] + 1}]
    if {![regexp {^(\s*\(posedge CLK => .*\) = \()([0-9.]+)(, [0-9.]+\);)$} [lindex $lines $k] -> a r z]} { error "no typ CLK path after the typ delays' line" }
    lset lines $k "$a[format %.6f [expr {$r + 1e-6}]]$z"
    set m [benchtest::writefile [file join $lmtest::work delay.v] [join $lines "\n"]]
    benchtest::fails {"FAIL swtspcn_1: the model differs*" "FAIL typ CLK->Q rise delay*"} verilog/check.tcl -cell swtspcn_1 -model $m -libdir $lmtest::hlib -run [file join $lmtest::work delay]
}

case "latch model gates: a Liberty without min_pulse_width_low, or without a hold_falling group, stops the specify writer; a missing model stops the checks" {
    foreach {name map} {
        nompw {"      min_pulse_width_low :" "      comment_mpw :"}
        nohold {"timing_type : hold_falling;" "timing_type : hold_rising;"}
    } {
        set d [file join $lmtest::work lib_$name]
        file mkdir $d
        foreach c [swelk::table::corners] {
            set f [swelk::table::corner $c liberty]
            set t [benchtest::readfile [file join $lmtest::hlib $f]]
            set t2 [string map $map $t]
            if {$t2 eq $t} { error "the edit $name changed nothing" }
            benchtest::writefile [file join $d $f] $t2
        }
        set out [benchtest::fails ERROR verilog/check.tcl -cell swtspcn_1 -model [lmtest::model ok_$name] -libdir $d -run [file join $lmtest::work lib_$name run]]
        benchtest::fails ERROR verilog/latch_checks.tcl -cell swtspcn_1 -model [lmtest::model ok2_$name] -libdir $d -run [file join $lmtest::work lib_$name run2]
    }
    benchtest::fails ERROR verilog/latch_checks.tcl -cell swtspcn_1 -model [file join $lmtest::work none.v] -libdir $lmtest::hlib -run [file join $lmtest::work none]
}
