# The block's constraints against the Swelk specification's §7 table, read from the specification
# at run time (no value retyped): the SDC, its derates and limits, and the corner-RC pairs of the
# corner table and of this build's STA run. Copies with one value just past the specification's,
# and a missing or garbled SDC, must fail.
namespace eval sdc_tests {
    variable R [swelk::test::root]
    variable B [swelk::test::build]
    variable spec [file normalize [file join $R .. shared spec swelk-specification.md]]
    variable sdc [file join $R blocks rowcells rowcells.sdc]
    variable chk [file join $R scripts block sdc_check.tcl]
    variable T [swelk::test::work sdc]
    file mkdir $T
    # A copy of the block's SDC with the exact text FROM replaced by TO (once; an error otherwise).
    proc copy_with {from to name} {
        variable sdc; variable T
        set f [open $sdc r]; set t [read $f]; close $f
        set i [string first $from $t]
        if {$i < 0 || [string first $from $t [expr {$i + 1}]] >= 0} { error "'$from' is not once in the SDC" }
        set p [file join $T $name]
        set f [open $p w]; puts -nonewline $f [string replace $t $i [expr {$i + [string length $from] - 1}] $to]; close $f
        return $p
    }
    # A gate run that must fail with its own verdict line matching PATTERN.
    proc fails_with {pattern args} {
        set out [must_fail {*}$args]
        if {![regexp -- $pattern $out]} { error "failed, but not as expected ($pattern): $out" }
    }
}

case "Block SDC: period, uncertainty, transition, delays, load, limits, derates and corner-RC equal §7" {
    gate tclsh $sdc_tests::chk $sdc_tests::spec $sdc_tests::sdc [file join $sdc_tests::B block sta.rpt]
}

set i 0
foreach {what from to} {
    "period 2.01"                      "-period 2.0"                      "-period 2.01"
    "period 1.99"                      "-period 2.0"                      "-period 1.99"
    "setup uncertainty 0.051"          "-setup 0.05"                      "-setup 0.051"
    "hold uncertainty 0.049"           "-hold 0.05"                       "-hold 0.049"
    "clock source transition 0.051"    "set_clock_transition 0.05"        "set_clock_transition 0.051"
    "input delay 0.41"                 "set_input_delay 0.4"              "set_input_delay 0.41"
    "output delay 0.39"                "set_output_delay 0.4"             "set_output_delay 0.39"
    "output load 0.0051"               "set_load 0.005"                   "set_load 0.0051"
    "max transition 0.301"             "set_max_transition 0.3"           "set_max_transition 0.301"
    "max fanout 9"                     "set_max_fanout 8"                 "set_max_fanout 9"
    "late cell derate 1.051"           "-late 1.05 -cell_delay"           "-late 1.051 -cell_delay"
    "late net derate 1.049"            "-late 1.05 -net_delay"            "-late 1.049 -net_delay"
    "early cell derate 0.949"          "-early 0.95 -cell_delay"          "-early 0.949 -cell_delay"
    "early net derate 0.951"           "-early 0.95 -net_delay"           "-early 0.951 -net_delay"
    "a net derate left out"            "set_timing_derate -early 0.95 -net_delay" ""
    "hold uncertainty left out"        "set_clock_uncertainty -hold 0.05 \[get_clocks clk\]" ""
    "the clock on another port"        "-period 2.0 \[get_ports clk\]"    "-period 2.0 \[get_ports in\]"
    "input delay on the clock port too" "\[all_inputs -no_clocks\]"      "\[all_inputs\]"
    "clock port input transition 0.051" "set_input_transition 0.05"       "set_input_transition 0.051"
    "clock port input transition left out" "set_input_transition 0.05 \[get_ports clk\]" ""
    "an unknown command"               "set_load 0.005"                   "set_lod 0.005"
    "a line cut short"                 "set_max_fanout 8 \[current_design\]" "set_max_fanout 8 \[current_des"
} {
    incr i
    case "Block SDC: a copy with $what fails" [list apply {{from to i} {
        sdc_tests::fails_with {(?n)^SDC FAIL: } tclsh $sdc_tests::chk $sdc_tests::spec [sdc_tests::copy_with $from $to sdc_$i.sdc]
    }} $from $to $i]
}
case "Block SDC: a missing SDC fails" [list sdc_tests::fails_with {SDC FAIL: no file} tclsh $sdc_tests::chk $sdc_tests::spec \
    [file join $sdc_tests::T no_such.sdc]]
case "Block SDC: an STA report that timed slow with another RC fails" {
    set f [open [file join $sdc_tests::B block sta.rpt] r]; set t [read $f]; close $f
    set n [regsub -line "^(corner\tslow\t\[^\n\]*\trc\t)kit_typical" $t {\1kit_worst} t]
    if {$n != 1} { error "the STA report has no slow corner line" }
    set p [file join $sdc_tests::T sta_rc.rpt]
    set f [open $p w]; puts -nonewline $f $t; close $f
    sdc_tests::fails_with {timed corner slow with RC 'kit_worst'} tclsh $sdc_tests::chk $sdc_tests::spec $sdc_tests::sdc $p
}
