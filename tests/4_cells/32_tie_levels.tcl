# The extracted tie cell against its Verilog model, in DC (Swelk specification, §6.4: swtie's
# levels are checked in DC; limit §10: logic levels within 5 % of VDD of the rail), under the load
# current of scripts/pex/tie_levels.tcl (README, swtie). Damaged copies (netlists, models) are
# written in each case's run folder. The cases just past and just inside the limit need the
# nominal run's levels (its case keeps them).
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval tietest {
    variable cell swtie
    variable model [file join [swelk::test::root] cells swtie swtie.v]
    variable netlist [file join [swelk::test::build] pex swtie swtie_pex.spice]
    variable nominal {}
    variable nominal_case "tie_levels over both corners passes on the committed model"
    variable work [benchtest::dir tie]
}

# A copy of the netlist whose pin PIN (HI or LO) sits SHIFT volts from the cell's own output at
# CORNER and on it at the other corner (the move is linear in VDD).
proc tietest::netlist_shifted {name pin shift corner} {
    variable netlist; variable work; variable cell
    set t [benchtest::readfile $netlist]
    set t [regsub -nocase -line "^(\\s*\\.subckt\\s+)${cell}(\\s)" $t "\\1${cell}_core\\2"]
    set wrap [benchtest::readfile [file join [swelk::test::root] tests cases bench tie_shift.spice]]
    set hix [expr {$pin eq "HI" ? "HIi" : "HI"}]
    set lox [expr {$pin eq "LO" ? "LOi" : "LO"}]
    set other [lindex [lsearch -all -inline -not -exact [swelk::table::corners] $corner] 0]
    set v0 [swelk::table::corner $other vdd]
    set slope [format %.9g [expr {$shift / ([swelk::table::corner $corner vdd] - $v0)}]]
    set wrap [string map [list @CELL@ $cell @PIN@ $pin @SLOPE@ $slope @VZERO@ $v0 @HIX@ $hix @LOX@ $lox] $wrap]
    return [benchtest::writefile [file join $work $name.spice] "$t\n$wrap"]
}

# The level (V) that the nominal run printed for PIN at CORNER.
proc tietest::level {corner pin} {
    variable nominal
    foreach l [split $nominal "\n"] {
        if {[regexp "^PASS $corner level $pin: netlist (\[-0-9.\]+) V" $l -> v]} { return $v }
    }
    error "the nominal run printed no $corner level of $pin"
}

foreach corner {typ slow} {
    case "extracted swtie against its Verilog model at $corner: HI and LO within 5 % of VDD of their rails under load" -items [list cell.swtie.pex_$corner] [string map [list @C@ $corner] {
        set out [benchtest::passes pex/tie_levels.tcl -cell swtie -corners @C@ -run [file join $tietest::work @C@]]
        puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|FAIL|tie_levels:)}] "\n"]
    }]
}

case $tietest::nominal_case {
    set tietest::nominal [benchtest::passes pex/tie_levels.tcl -cell swtie -run [file join $tietest::work both]]
    keep tietest::nominal
}

# One pin at one corner moved just past the limit (0.5 mV beyond 5 % of VDD from its rail) and
# just inside it (0.5 mV short), the other pin and the other corner untouched; HI moves down, LO up.
foreach corner {typ slow} {
    foreach pin {HI LO} {
        foreach {side d} {past 0.0005 inside -0.0005} {
            set verdict [expr {$side eq "past" ? "fails, only that check" : "passes"}]
            case "tie_levels: $pin at $corner moved to just $side 5 % of VDD from its rail $verdict" -needs [list $tietest::nominal_case] [string map [list @C@ $corner @P@ $pin @S@ $side @D@ $d] {
                set v [tietest::level @C@ @P@]
                set vdd [swelk::table::corner @C@ vdd]
                set rail [expr {"@P@" eq "HI" ? $vdd : 0.0}]
                # The move that puts the pin 5 % of VDD + D from its rail.
                set gap [expr {0.05 * $vdd + @D@ - abs($v - $rail)}]
                set shift [format %.6f [expr {"@P@" eq "HI" ? -$gap : $gap}]]
                set n [tietest::netlist_shifted @S@_@C@_@P@ @P@ $shift @C@]
                set run [file join $tietest::work @S@_@C@_@P@]
                if {"@S@" eq "past"} {
                    benchtest::fails [list "FAIL @C@ level @P@:*"] pex/tie_levels.tcl -cell swtie -corners {typ slow} -netlist $n -run $run
                } else {
                    benchtest::passes pex/tie_levels.tcl -cell swtie -corners {typ slow} -netlist $n -run $run
                }
            }]
        }
    }
}

case "tie_levels: HI and LO swapped in the model fail every level at both corners" {
    set t [string map {"assign HI = 1'b1;" "assign HI = 1'b0;" "assign LO = 1'b0;" "assign LO = 1'b1;"} [benchtest::readfile $tietest::model]]
    set m [benchtest::writefile [file join $tietest::work swapped.v] $t]
    benchtest::fails {"FAIL typ level HI:*" "FAIL typ level LO:*" "FAIL slow level HI:*" "FAIL slow level LO:*"} \
        pex/tie_levels.tcl -cell swtie -model $m -run [file join $tietest::work swapped]
}
case "tie_levels: a model with both outputs at 1 fails" {
    set t [string map {"assign LO = 1'b0;" "assign LO = 1'b1;"} [benchtest::readfile $tietest::model]]
    set m [benchtest::writefile [file join $tietest::work both1.v] $t]
    benchtest::fails ERROR pex/tie_levels.tcl -cell swtie -model $m -run [file join $tietest::work both1]
}
case "tie_levels: a missing netlist fails" {
    benchtest::fails ERROR pex/tie_levels.tcl -cell swtie -netlist [file join $tietest::work none.spice] -run [file join $tietest::work none]
}
case "tie_levels: a netlist cut short (no .ends) fails" {
    set t [benchtest::readfile $tietest::netlist]
    set n [benchtest::writefile [file join $tietest::work cut.spice] [string range $t 0 [expr {[string first ".ends" $t] - 1}]]]
    benchtest::fails ERROR pex/tie_levels.tcl -cell swtie -netlist $n -run [file join $tietest::work cut]
}
case "tie_levels: a missing or garbled model fails" {
    benchtest::fails ERROR pex/tie_levels.tcl -cell swtie -model [file join $tietest::work none.v] -run [file join $tietest::work nomodel]
    set t [benchtest::readfile $tietest::model]
    set m [benchtest::writefile [file join $tietest::work garbled.v] [string range $t 0 [expr {[string length $t] / 2}]]]
    benchtest::fails ERROR pex/tie_levels.tcl -cell swtie -model $m -run [file join $tietest::work garbled]
}
case "tie_levels: a load current of 0 or less is refused" {
    benchtest::fails ERROR pex/tie_levels.tcl -cell swtie -load_ua 0 -run [file join $tietest::work zero]
}
