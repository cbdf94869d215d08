# The extracted netlist against the Verilog model (Swelk specification, §6.4; limits of §10: delay
# within 5 % or 2 ps, whichever is larger; logic levels within 5 % of VDD of the rail).
# Gate: scripts/pex/against_model.tcl on $BUILD/pex/<cell>/<cell>_pex.spice ("make pex") and the committed
# model cells/<cell>/<cell>.v, at the reference point read from the committed Liberty files.
# Damaged copies (models, netlists) are written in each case's run folder (bench/pex). The cases
# just past and inside the limit need the nominal run's delays (its case keeps them).
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval pextest {
    variable cell swinv_1
    variable model [file join [swelk::test::root] cells swinv_1 swinv_1.v]
    variable netlist [file join [swelk::test::build] pex swinv_1 swinv_1_pex.spice]
    variable nominal {}
    variable nominal_case "bench_pex over both corners passes on the committed model"
    variable work [benchtest::dir pex]
}

# A copy of the model in which one corner's delay of one output edge (rise or fall) is VALUE (ns).
proc pextest::model_with {name corner edge value} {
    variable model; variable work
    set lines [split [benchtest::readfile $model] "\n"]
    set k [lsearch -regexp $lines "^\\s*// $corner: "]
    if {$k < 0} { error "the model has no specify block for $corner" }
    incr k
    set l [lindex $lines $k]
    if {![regexp {^(\s*\(A => Y\) = \()([0-9.]+), ([0-9.]+)(\);)$} $l -> a r f z]} { error "unexpected specify line '$l'" }
    if {$edge eq "rise"} { set r [format %.6f $value] } else { set f [format %.6f $value] }
    lset lines $k "$a$r, $f$z"
    return [benchtest::writefile [file join $work $name.v] [join $lines "\n"]]
}

# A copy of the netlist whose output pin is shifted from the cell's own output by a voltage source:
# SHIFT (a fraction of VDD, signed) while the cell's output is WHEN (high or low), 0 otherwise.
proc pextest::netlist_shifted {name shift when} {
    variable netlist; variable work; variable cell
    set t [benchtest::readfile $netlist]
    set t [regsub -nocase -line "^(\\s*\\.subckt\\s+)${cell}(\\s)" $t "\\1${cell}_core\\2"]
    set wrap [benchtest::readfile [file join [swelk::test::root] tests cases bench level_shift.spice]]
    set sgn [expr {$when eq "high" ? "" : "-"}]
    set wrap [string map [list @CELL@ $cell @SHIFT@ $shift @SIGN@ $sgn] $wrap]
    return [benchtest::writefile [file join $work $name.spice] "$t\n$wrap"]
}

case "extracted swinv_1 against its Verilog model at typ: function, levels and both delays" -items {cell.swinv_1.pex_typ} {
    set out [benchtest::passes pex/against_model.tcl -cell swinv_1 -corners typ -run [file join $pextest::work typ]]
    puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|FAIL|bench_pex: typ)}] "\n"]
}

case "extracted swinv_1 against its Verilog model at slow: function, levels and both delays" -items {cell.swinv_1.pex_slow} {
    set out [benchtest::passes pex/against_model.tcl -cell swinv_1 -corners slow -run [file join $pextest::work slow]]
    puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|FAIL|bench_pex: slow)}] "\n"]
}

# The nominal run over both corners: the netlist's delays, from which the cases below set the
# model's delays just past and just inside the limit.
case $pextest::nominal_case {
    set pextest::nominal [benchtest::passes pex/against_model.tcl -cell swinv_1 -run [file join $pextest::work both]]
    keep pextest::nominal
}

foreach corner {typ slow} {
    foreach edge {rise fall} {
        foreach side {above below} {
            case "bench_pex: the model's $corner $edge delay 5 % or 2 ps + 0.1 ps $side the netlist's fails, only that check" -needs [list $pextest::nominal_case] [string map [list @C@ $corner @E@ $edge @S@ $side] {
                if {$pextest::nominal eq ""} { error "no nominal run" }
                set s [benchtest::reported $pextest::nominal "PASS @C@ @E@ delay:*" netlist]
                set m [pextest::model_with past_@C@_@E@_@S@ @C@ @E@ [benchtest::past $s @S@]]
                benchtest::fails [list "FAIL @C@ @E@ delay:*"] pex/against_model.tcl -cell swinv_1 -model $m -run [file join $pextest::work past_@C@_@E@_@S@]
            }]
            case "bench_pex: the model's $corner $edge delay just inside the limit $side the netlist's passes" -needs [list $pextest::nominal_case] [string map [list @C@ $corner @E@ $edge @S@ $side] {
                if {$pextest::nominal eq ""} { error "no nominal run" }
                set s [benchtest::reported $pextest::nominal "PASS @C@ @E@ delay:*" netlist]
                set m [pextest::model_with inside_@C@_@E@_@S@ @C@ @E@ [benchtest::inside $s @S@]]
                benchtest::passes pex/against_model.tcl -cell swinv_1 -corners @C@ -model $m -run [file join $pextest::work inside_@C@_@E@_@S@]
            }]
        }
    }
}

# Levels: the output pin shifted by 5.1 % of VDD (just past the 5 % limit) while the output is
# high, or while it is low, each way.
foreach {when shift side} {high -0.051 "below VDD" high 0.051 "above VDD" low 0.051 "above VSS" low -0.051 "below VSS"} {
    set input [expr {$when eq "high" ? "VSS" : "VDD"}]
    case "bench_pex: the $when level 5.1 % of VDD $side fails at both corners" [string map [list @W@ $when @SH@ $shift @I@ $input] {
        set n [pextest::netlist_shifted level_@W@_@SH@ @SH@ @W@]
        set out [benchtest::fails {"FAIL typ level: input at @I@*" "FAIL slow level: input at @I@*" "FAIL * delay:*"} \
                     pex/against_model.tcl -cell swinv_1 -netlist $n -run [file join $pextest::work level_@W@_@SH@]]
    }]
}
case "bench_pex: the high level 4.9 % of VDD below VDD (inside the limit) passes the level check" {
    set n [pextest::netlist_shifted level_inside -0.049 high]
    lassign [benchtest::run pex/against_model.tcl -cell swinv_1 -netlist $n -run [file join $pextest::work level_inside]] rc out
    if {[llength [lsearch -all -inline -glob [split $out "\n"] "FAIL * level:*"]]} { error "a level check failed: [benchtest::fails_of $out]" }
    if {![llength [lsearch -all -inline -glob [split $out "\n"] "PASS typ level: input at VSS*"]]} { error "no level line: $out" }
}

case "bench_pex: swinv_1's netlist against a buffer model fails its levels and delays" {
    set t [string map {"not (Y, A);" "buf (Y, A);"} [benchtest::readfile $pextest::model]]
    set m [benchtest::writefile [file join $pextest::work buffer.v] $t]
    benchtest::fails {"FAIL typ level:*" "FAIL slow level:*" "?FAIL * delay:*"} pex/against_model.tcl -cell swinv_1 -model $m -run [file join $pextest::work buffer]
}
case "bench_pex: a model that is neither an inverter nor a buffer (a constant output) fails" {
    set t [string map {"not (Y, A);" "assign Y = 1'b0;"} [benchtest::readfile $pextest::model]]
    set m [benchtest::writefile [file join $pextest::work const.v] $t]
    benchtest::fails ERROR pex/against_model.tcl -cell swinv_1 -model $m -run [file join $pextest::work const]
}

# The other logic cells: swinv_4 (inverter) and swbuf_4 (buffer: its output edges follow the
# input's, a mapping of its own in the bench).
foreach c {swinv_4 swbuf_4} {
    foreach corner {typ slow} {
        case "extracted $c against its Verilog model at $corner: function, levels and both delays" -items [list cell.$c.pex_$corner] [string map [list @C@ $c @K@ $corner] {
            set out [benchtest::passes pex/against_model.tcl -cell @C@ -corners @K@ -run [file join $pextest::work @C@_@K@]]
            puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|FAIL|bench_pex: @K@)}] "\n"]
        }]
    }
}
case "bench_pex: swbuf_4's model with its rise and fall delays swapped fails both delays at both corners" {
    set t [regsub -all -line {^(\s*\(A => X\) = \()([0-9.]+), ([0-9.]+)(\);)$} [benchtest::readfile [file join [swelk::test::root] cells swbuf_4 swbuf_4.v]] {\1\3, \2\4}]
    set m [benchtest::writefile [file join $pextest::work buf_swapped.v] $t]
    benchtest::fails {"FAIL typ rise delay:*" "FAIL typ fall delay:*" "FAIL slow rise delay:*" "FAIL slow fall delay:*"} \
        pex/against_model.tcl -cell swbuf_4 -model $m -run [file join $pextest::work buf_swapped]
}

case "bench_pex: a missing netlist fails" {
    benchtest::fails ERROR pex/against_model.tcl -cell swinv_1 -netlist [file join $pextest::work none.spice] -run [file join $pextest::work none]
}

case "bench_pex: a netlist cut short (no .ends) fails" {
    set t [benchtest::readfile $pextest::netlist]
    set t [string range $t 0 [expr {[string first ".ends" $t] - 1}]]
    set n [benchtest::writefile [file join $pextest::work cut.spice] $t]
    benchtest::fails ERROR pex/against_model.tcl -cell swinv_1 -netlist $n -run [file join $pextest::work cut]
}

case "bench_pex: a missing or uncompilable model fails" {
    benchtest::fails ERROR pex/against_model.tcl -cell swinv_1 -model [file join $pextest::work none.v] -run [file join $pextest::work nomodel]
    set t [benchtest::readfile $pextest::model]
    set m [benchtest::writefile [file join $pextest::work garbled.v] [string range $t 0 [expr {[string length $t] / 2}]]]
    benchtest::fails ERROR pex/against_model.tcl -cell swinv_1 -model $m -run [file join $pextest::work garbled]
}

# §9: swbuf_4's inner node cut (tests/patches/inner_node_cut.patch) in a copy of its layout source,
# drawn and extracted on its own (scripts/pex/extract.tcl with the copy's build folder): the
# extracted netlist no longer behaves as the model says.
case "simulation fault: swbuf_4's inner node n1 cut, its extracted copy fails against the model" -items {fault.lvs.inner_node_cut} {
    set d [benchtest::dir inner_cut]
    set tree [swelk::test::copy_tree [file join $d tree]]
    swelk::test::apply_patch $tree inner_node_cut.patch
    set b [file join $d build]
    swelk::test::build_layout $tree swbuf_4 [file join $b cells swbuf_4 layout]
    set magic "magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]"
    set rc [catch {exec env BUILD=$b SWELK_MAGIC=$magic tclsh [file join $tree scripts pex extract.tcl] swbuf_4 2>@1} msg]
    if {$rc} { error "the damaged copy did not extract: $msg" }
    set n [file join $b pex swbuf_4 swbuf_4_pex.spice]
    set text [benchtest::fails {"FAIL typ *" "FAIL slow *"} pex/against_model.tcl -cell swbuf_4 -netlist $n -run [file join $d sim]]
    puts [join [lsearch -all -inline -regexp [split $text "\n"] {^FAIL}] "\n"]
}
