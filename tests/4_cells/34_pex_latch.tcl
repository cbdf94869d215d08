# A latch's extracted netlist against its Verilog model (Swelk specification, §6.4; limits of §10:
# delay within 5 % or 2 ps, whichever is larger; logic levels within 5 % of VDD of the rail).
# Gate: scripts/pex/latch_against_model.tcl: the sequence of bench/latch.tcl on the netlist (ngspice)
# and on the model (iverilog) at the reference point of the corner's Liberty: the level after every
# step, and the CLK->Q (rise, fall), A->Q and B->Q (rise) delays.
# The items' cases run on swtspcn_1's extracted netlist ($BUILD/pex/swtspcn_1/swtspcn_1_pex.spice,
# make pex), its committed model and the committed Liberty. The gate's own cases run on test inputs
# of tests/cases/swtspcn_1/, so that they do not wait for the layout and the characterizer: the
# stand-in netlist (the schematic's devices, no parasitics) and a hand-written Liberty whose delays at
# the reference point are the stand-in's; the model is regenerated from that Liberty into the case's
# run folder (scripts/verilog/specify.tcl -libdir). Damaged copies go to each case's run folder. The
# cases just past and inside the limit need the nominal run's delays (its case keeps them).
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval pltest {
    variable R [swelk::test::root]
    variable cell swtspcn_1
    variable standin [file join [swelk::test::root] tests cases swtspcn_1 stand_in.spice]
    variable hlib [file join [swelk::test::root] tests cases swtspcn_1 liberty]
    variable nominal {}
    variable nominal_case "latch bench_pex over both corners passes on the stand-in netlist and the hand-written Liberty's model"
    variable work [benchtest::dir pex_latch]
}

# The model regenerated from the hand-written Liberty, in the run folder.
proc pltest::hmodel {name} {
    variable work; variable hlib; variable cell
    set out [file join $work $name.v]
    benchtest::passes verilog/specify.tcl -cell $cell -out $out -libdir $hlib
    return $out
}

# A copy of the hand-written Liberty's model whose CORNER delay of ARC (the specify path's input pin:
# CLK, A or B) for the output edge EDGE (rise or fall) is VALUE (ns).
proc pltest::model_with {name corner arc edge value} {
    variable work
    set lines [split [benchtest::readfile [hmodel ${name}_base]] "\n"]
    set k [lsearch -regexp $lines "^\\s*// $corner: .*cell_rise and cell_fall"]
    if {$k < 0} { error "the model has no path delays for $corner" }
    set done 0
    for {incr k} {$k < [llength $lines]} {incr k} {
        set l [lindex $lines $k]
        if {[regexp {^\s*(`|//)} $l]} break
        if {[regexp {^(\s*\((?:posedge )?(\w+) => .*\) = \()([0-9.]+), ([0-9.]+)(\);)$} $l -> a pin r f z] && $pin eq $arc} {
            if {$edge eq "rise"} { set r [format %.6f $value] } else { set f [format %.6f $value] }
            lset lines $k "$a$r, $f$z"
            set done 1
            break
        }
    }
    if {!$done} { error "no path delay of $arc at $corner" }
    return [benchtest::writefile [file join $work $name.v] [join $lines "\n"]]
}

# A copy of the stand-in whose output pin is shifted by SHIFT (a fraction of VDD, signed) while the
# cell's output is WHEN (high or low).
proc pltest::shifted {name shift when} {
    variable standin; variable work; variable cell
    set t [regsub -nocase -line "^(\\s*\\.subckt\\s+)${cell}(\\s)" [benchtest::readfile $standin] "\\1${cell}_core\\2"]
    set wrap [benchtest::readfile [file join [swelk::test::root] tests cases swtspcn_1 level_shift.spice]]
    set wrap [string map [list @CELL@ $cell @SHIFT@ $shift @SIGN@ [expr {$when eq "high" ? "" : "-"}]] $wrap]
    return [benchtest::writefile [file join $work $name.spice] "$t\n$wrap"]
}

# The gate on the stand-in with the hand-written Liberty; ARGS are more options.
proc pltest::gate {name args} {
    variable standin; variable hlib; variable work
    set a [list pex/latch_against_model.tcl -cell swtspcn_1 -netlist $standin -libdir $hlib -run [file join $work $name]]
    foreach {k v} $args {
        set i [lsearch -exact $a $k]
        if {$i >= 0} { lset a [expr {$i + 1}] $v } else { lappend a $k $v }
    }
    return $a
}

foreach corner {typ slow} {
    case "extracted swtspcn_1 against its Verilog model at $corner: levels of every step, CLK->Q, A->Q and B->Q delays" -items [list cell.swtspcn_1.pex_$corner] [string map [list @K@ $corner] {
        set out [benchtest::passes pex/latch_against_model.tcl -cell swtspcn_1 -corners @K@ -run [file join $pltest::work @K@]]
        puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|FAIL|NOTE|latch_against_model: @K@)}] "\n"]
    }]
}

case $pltest::nominal_case {
    set m [pltest::hmodel nominal]
    set pltest::nominal [benchtest::passes {*}[pltest::gate nominal -model $m]]
    puts [join [lsearch -all -inline -regexp [split $pltest::nominal "\n"] {^(PASS .* delay|NOTE)}] "\n"]
    keep pltest::nominal
}

# One delay at a time, the others intact: CLK->Q rise at typ and A->Q rise at slow, each just past
# the limit (5 % or 2 ps, + 0.1 ps) above and below the netlist's, and just inside it.
foreach {corner arc edge} {typ CLK rise slow A rise} {
    foreach side {above below} {
        case "latch bench_pex: the model's $corner $arc->Q $edge delay 5 % or 2 ps + 0.1 ps $side the netlist's fails, only that check" -needs [list $pltest::nominal_case] [string map [list @C@ $corner @A@ $arc @E@ $edge @S@ $side] {
            set s [benchtest::reported $pltest::nominal "PASS @C@ @A@->Q @E@ delay*" netlist]
            set m [pltest::model_with past_@C@_@A@_@S@ @C@ @A@ @E@ [benchtest::past $s @S@]]
            benchtest::fails [list "FAIL @C@ @A@->Q @E@ delay*"] {*}[pltest::gate past_@C@_@A@_@S@ -model $m]
        }]
        case "latch bench_pex: the model's $corner $arc->Q $edge delay just inside the limit $side the netlist's passes" -needs [list $pltest::nominal_case] [string map [list @C@ $corner @A@ $arc @E@ $edge @S@ $side] {
            set s [benchtest::reported $pltest::nominal "PASS @C@ @A@->Q @E@ delay*" netlist]
            set m [pltest::model_with inside_@C@_@A@_@S@ @C@ @A@ @E@ [benchtest::inside $s @S@]]
            benchtest::passes {*}[pltest::gate inside_@C@_@A@_@S@ -model $m -corners @C@]
        }]
    }
}

case "latch bench_pex: the model's CLK->Q rise and fall delays swapped fail both at both corners" {
    set t [regsub -all -line {^(\s*\(posedge CLK => .*\) = \()([0-9.]+), ([0-9.]+)(\);)$} [benchtest::readfile [pltest::hmodel swapped_base]] {\1\3, \2\4}]
    set m [benchtest::writefile [file join $pltest::work swapped.v] $t]
    benchtest::fails {"FAIL typ CLK->Q rise delay*" "FAIL typ CLK->Q fall delay*" "FAIL slow CLK->Q rise delay*" "FAIL slow CLK->Q fall delay*"} {*}[pltest::gate swapped -model $m]
}

# Levels: the output pin shifted by 5.1 % of VDD (just past the limit) while it is high or low, each
# way; 4.9 % passes the level checks.
foreach {when shift side} {high -0.051 "below VDD" high 0.051 "above VDD" low 0.051 "above VSS" low -0.051 "below VSS"} {
    case "latch bench_pex: the $when level 5.1 % of VDD $side fails at both corners" [string map [list @W@ $when @SH@ $shift] {
        set n [pltest::shifted level_@W@_@SH@ @SH@ @W@]
        set m [pltest::hmodel level_@W@_@SH@]
        set out [benchtest::fails {"FAIL typ level after step*" "FAIL slow level after step*" "?FAIL * delay*"} {*}[pltest::gate level_@W@_@SH@ -netlist $n -model $m]]
        # Every step whose model level is the shifted one fails, and only those.
        set want [expr {"@W@" eq "high" ? 1 : 0}]
        foreach l [lsearch -all -inline -glob [split $out "\n"] "* level after step*"] {
            set fail [string match FAIL* $l]
            regexp {model (\d)} $l -> lv
            if {$fail != ($lv == $want)} { error "level line out of place: $l" }
        }
    }]
}
case "latch bench_pex: the high level 4.9 % of VDD below VDD (inside the limit) passes the level checks" {
    set n [pltest::shifted level_inside -0.049 high]
    set m [pltest::hmodel level_inside]
    lassign [benchtest::run {*}[pltest::gate level_inside -netlist $n -model $m]] rc out
    if {[llength [lsearch -all -inline -glob [split $out "\n"] "FAIL * level*"]]} { error "a level check failed: [benchtest::fails_of $out]" }
    if {[llength [lsearch -all -inline -glob [split $out "\n"] "PASS * level after step*"]] != 34} { error "not 34 passing level lines: $out" }
}

# The precharged unit: a falling A & B while CLK = 1 is not followed. A textbook latch model (Q = A & B
# while CLK = 1, both ways) disagrees with the netlist there (step 9) and in the hold that follows
# (step 10), nowhere else.
case "latch bench_pex: a textbook latch model (follows a falling A & B while CLK = 1) fails step 9 and the hold after it at both corners, only there" {
    set t [benchtest::readfile [pltest::hmodel textbook_base]]
    set d [string map [list "x = !CLK ? 1'b1 : (A & B) ? 1'b0 : x;" "x = !CLK ? 1'b1 : !(A & B);"] $t]
    if {$d eq $t} { error "the edit changed nothing" }
    set m [benchtest::writefile [file join $pltest::work textbook.v] $d]
    benchtest::fails {"FAIL typ level after step 9 *" "FAIL slow level after step 9 *" "FAIL typ level after step 10 *" "FAIL slow level after step 10 *"} {*}[pltest::gate textbook -model $m]
}
# A model that is not transparent (x discharges only at the opening edge): the steps where A & B rises
# while CLK = 1 fail, their delays fail, and so do the holds after them (the model stays at 0).
case "latch bench_pex: a model that holds while CLK = 1 (no transparency) fails the transparent steps and their delays" {
    set t [benchtest::readfile [pltest::hmodel opaque_base]]
    # x discharges only at the opening edge (clk_was, the clock before this change, is 0).
    set d [string map [list "    reg qi;\n" "    reg qi;\n    reg clk_was;\n" \
                           "x = !CLK ? 1'b1 : (A & B) ? 1'b0 : x;" "x = !CLK ? 1'b1 : (A & B & !clk_was) ? 1'b0 : x;\n        clk_was = CLK;"] $t]
    if {$d eq $t} { error "the edit changed nothing" }
    set m [benchtest::writefile [file join $pltest::work opaque.v] $d]
    set out [benchtest::fails {"FAIL typ level after step 8 *" "FAIL typ level after step 14 *" "FAIL typ A->Q rise delay*" "FAIL typ B->Q rise delay*"
        "FAIL slow level after step 8 *" "FAIL slow level after step 14 *" "FAIL slow A->Q rise delay*" "FAIL slow B->Q rise delay*"
        "?FAIL * level after step *"} {*}[pltest::gate opaque -model $m]]
    foreach l [lsearch -all -inline -glob [split $out "\n"] "FAIL * level after step *"] {
        if {![regexp {step (\d+) } $l -> k] || $k ni {8 9 10 14 15 16 17}} { error "a level failed outside the transparent steps and their holds: $l" }
    }
}

case "latch bench_pex: a missing netlist, a netlist cut short, a netlist without the cell fail" {
    benchtest::fails ERROR {*}[pltest::gate none -netlist [file join $pltest::work none.spice]]
    set t [benchtest::readfile $pltest::standin]
    set n [benchtest::writefile [file join $pltest::work cut.spice] [string range $t 0 [expr {[string first ".ENDS" $t] - 1}]]]
    benchtest::fails ERROR {*}[pltest::gate cut -netlist $n]
    set n [benchtest::writefile [file join $pltest::work other.spice] [string map {".SUBCKT swtspcn_1 " ".SUBCKT swtspcn_2 "} $t]]
    benchtest::fails ERROR {*}[pltest::gate other -netlist $n]
}
case "latch bench_pex: a missing or garbled model fails" {
    benchtest::fails ERROR {*}[pltest::gate nomodel -model [file join $pltest::work none.v]]
    set t [benchtest::readfile [pltest::hmodel garbled_base]]
    set m [benchtest::writefile [file join $pltest::work garbled.v] [string range $t 0 [expr {[string length $t] / 2}]]]
    benchtest::fails ERROR {*}[pltest::gate garbled -model $m]
}
case "latch bench_pex: a missing Liberty file, or one without the cell, fails" {
    set d [file join $pltest::work nolib]
    file mkdir $d
    file copy [file join $pltest::hlib [swelk::table::corner typ liberty]] $d
    benchtest::fails ERROR {*}[pltest::gate nolib -libdir $d]
    set d [file join $pltest::work nocell]
    file mkdir $d
    foreach c [swelk::table::corners] {
        set f [swelk::table::corner $c liberty]
        benchtest::writefile [file join $d $f] [string map {"cell (swtspcn_1)" "cell (swtspcn_9)"} [benchtest::readfile [file join $pltest::hlib $f]]]
    }
    benchtest::fails ERROR {*}[pltest::gate nocell -libdir $d]
}
