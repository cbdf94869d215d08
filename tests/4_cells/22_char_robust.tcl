# The characterizer runs through (Swelk specification, §6.6): a bench whose deck stopped with
# "Timestep too small" now measures, and an ngspice run that fails still fails the whole step.
# Inputs: the small RC netlist written by hand, tests/cases/liberty/swinv_1_rc.spice (no extraction
# output); the characterizer runs with BUILD set to folders of this test, so that everything it
# writes lies in the case's run folder (bench/). Its whole-cell runs read the cell's area from the
# build's layout ($BUILD/cells/swinv_1/layout/swinv_1.mag, make layout), copied into their folders.
#
# The stop, as it was: ngspice crosses a settled stretch in equal 5 ps steps, and the time, a sum of
# thousands of them, can drift some 1e-21 s below the nominal grid; a breakpoint or stop time on that
# grid is then reached through a step of some 1e-21 s, in which Newton's iteration does not
# converge (swelk::spice::tran says more). At slew 1.263 ns and load 0.112208 pF the deck's stop
# time lay on that grid.
package require swelk::spice
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval cr {
    variable script [file join [swelk::test::root] scripts liberty characterize.tcl]
    variable rcnet [file join [swelk::test::root] tests cases liberty swinv_1_rc.spice]
    variable slew 1.263
    variable load 0.112208
}

proc cr::expect {cond msg} { if {![uplevel 1 [list expr $cond]]} { error $msg } }


# The characterizer with BUILD=DIR (a folder of this test): its output (gate) or, for must_fail,
# the output of the run that had to fail.
proc cr::characterize {dir args} {
    variable script
    return [swelk::test::gate env BUILD=$dir tclsh $script {*}$args]
}
proc cr::characterize_fails {dir args} {
    variable script
    return [swelk::test::must_fail env BUILD=$dir tclsh $script {*}$args]
}

# A run folder for a whole-cell run: it holds the layout that the characterizer reads the cell's
# area from (the build's own, from make layout), so that such a run could reach the writing of
# its Liberty file.
proc cr::cell_run {name} {
    set d [benchtest::dir $name]
    set mag [file join [swelk::test::build] cells swinv_1 layout swinv_1.mag]
    if {![file exists $mag]} { error "no layout $mag (run make layout)" }
    file mkdir [file join $d cells swinv_1 layout]
    file copy $mag [file join $d cells swinv_1 layout]
    return $d
}

# The "NAME VALUE" lines of a -point run.
proc cr::figures {out} {
    set r [dict create]
    foreach l [split $out "\n"] {
        if {[regexp {^(\w+) (\S+)$} $l -> k v] && [string is double -strict $v]} { dict set r $k $v }
    }
    foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power cap_rise cap_fall} {
        if {![dict exists $r $k]} { error "the -point run printed no $k: $out" }
    }
    return $r
}

# Every "NAME VALUE" line of a -point run.
proc cr::figures_of {out} {
    set r [dict create]
    foreach l [split $out "\n"] {
        if {[regexp {^(\w+) (\S+)$} $l -> k v] && [string is double -strict $v]} { dict set r $k $v }
    }
    return $r
}

# The deck DECK, that the characterizer wrote, as the characterizer wrote it before the fix of its
# end time and breakpoints: no minbreak option, no corner of the input after the last measured
# time, and ".tran 1p <last measured time + 0.1 ns + EXTRA ns> 0 5p". Each edit must apply once.
proc cr::before_fix {deck extra} {
    set n [regsub -all -line {^\.option minbreak=\S+\n} $deck {} deck]
    if {$n != 1} { error "the deck holds $n minbreak lines" }
    set n [regsub -all -line {^(VA \S+ 0 PWL\(.*) \S+n 0\)$} $deck {\1)} deck]
    if {$n != 1} { error "the deck holds $n input PWL lines" }
    if {![regexp -line {^\.measure tran v2 FIND v\(\S+\) AT=(\S+)n$} $deck -> tlast]} { error "the deck has no v2 measurement" }
    set n [regsub -all -line {^\.tran .*$} $deck ".tran 1p [format %.6g [expr {$tlast + 0.1 + $extra}]]n 0 5p" deck]
    if {$n != 1} { error "the deck holds $n .tran lines" }
    return $deck
}

foreach corner {typ slow} {
    case "characterizer $corner: the bench that stopped with 'Timestep too small' (slew 1.263 ns, load 0.112208 pF, hand-written RC netlist) runs through and measures" -items [list cell.swinv_1.lib_$corner] [list apply {{corner} {
        set dir [benchtest::dir point_$corner]
        set fig [cr::figures [cr::characterize $dir -cell swinv_1 -netlist $cr::rcnet -point $cr::slew $cr::load $corner]]
        set deck [benchtest::readfile [file join $dir char $corner swinv_1 point.sp]]
        # The case still shows the stop: the same deck with the fix taken out stops at its stop time.
        set before [cr::before_fix $deck 0]
        regexp -line {^\.tran 1p (\S+)n } $before -> stop
        set bdir [benchtest::dir before_$corner]
        cr::expect {[catch {swelk::spice::run $bdir before $before {d1 s1 d2 s2}} err]} \
            "the deck before the fix ran through: the case no longer shows the stop"
        set log [benchtest::readfile [file join $bdir before.log]]
        cr::expect {[regexp {Timestep too small; time = (\S+),} $log -> t]} "the deck before the fix failed otherwise: $err"
        cr::expect {abs($t - $stop * 1e-9) < 1e-12} "the deck before the fix stopped at $t s, not at its stop time $stop ns"
        # The same deck before the fix, its stop time 0.3 ps later (off the steps' grid), runs
        # through; its delays and transitions equal the characterizer's (swinv_1 is negative
        # unate: window 1 holds the output's fall, window 2 its rise).
        set r [swelk::spice::run [benchtest::dir nudged_$corner] nudged [cr::before_fix $deck 0.0003] {d1 s1 d2 s2}]
        foreach {k m} {cell_fall d1 fall_transition s1 cell_rise d2 rise_transition s2} {
            set want [expr {[dict get $r $m] * 1e9}]
            set got [dict get $fig $k]
            cr::expect {$want > 0 && abs($got - $want) <= 1e-4 * $want} "$k: the characterizer gave $got ns, the deck before the fix $want ns"
        }
        puts "      [join [lmap k {cell_fall cell_rise fall_transition rise_transition} {format "%s %s" $k [dict get $fig $k]}] {, }] ns"
    }} $corner]
}

case "characterizer: a netlist that ngspice rejects (cut before .ends) fails a -point run and the whole cell: exit 1, no figures, no Liberty file" -items {cell.swinv_1.lib_typ} {
    set dir [benchtest::dir garbled]
    set lines [split [string trimright [benchtest::readfile $cr::rcnet] "\n"] "\n"]
    cr::expect {[string match -nocase .ends* [lindex $lines end]]} "the hand-written netlist does not end with .ends"
    set cut [benchtest::writefile [file join $dir cut.spice] [join [lrange $lines 0 end-3] "\n"]\n]
    set out [cr::characterize_fails [file join $dir point] -cell swinv_1 -netlist $cut -point $cr::slew $cr::load typ]
    cr::expect {[string match "*ngspice failed*" $out]} "the -point run failed for another reason: $out"
    cr::expect {![regexp -line {^cell_\w+ } $out]} "the failed -point run printed figures: $out"
    set lib [file join $dir cell.lib]
    set out [cr::characterize_fails [cr::cell_run garbled/cell] -cell swinv_1 -netlist $cut typ $lib]
    cr::expect {[string match "*ngspice failed*" $out]} "the cell run failed for another reason: $out"
    cr::expect {![file exists $lib] && ![file exists $lib.tmp]} "the failed run left a Liberty file"
}

# One table point whose ngspice run fails: the hand-written netlist with one more element that
# ngspice cannot evaluate after 60 ns (ln of -1), which only the deck of the longest table point
# reaches (its stop lies past 60 ns; every max_capacitance deck and every other table deck stops
# before). The characterization must fail on that deck, write no Liberty file, and leave no point out.
case "characterizer: one table point whose ngspice run fails fails the step (exit 1, no Liberty file), never a table point left out" -items {cell.swinv_1.lib_typ} {
    set dir [benchtest::dir late_fault]
    set text [benchtest::readfile $cr::rcnet]
    set n [regsub -line {^\.ends} $text "Bfault fault 0 V = time > 60n ? ln(-1) : 0\nRfault fault 0 1k\n.ends" text]
    cr::expect {$n == 1} "the hand-written netlist has $n .ends lines"
    set net [benchtest::writefile [file join $dir late_fault.spice] $text]
    set lib [file join $dir cell.lib]
    set out [cr::characterize_fails [cr::cell_run late_fault/run] -cell swinv_1 -netlist $net typ $lib]
    cr::expect {![file exists $lib] && ![file exists $lib.tmp]} "the failed run left a Liberty file"
    cr::expect {[regexp {ngspice failed on (\S+)/(p\d+_\d+)\.sp:} $out -> d tag]} "the run did not fail on a table point's deck: $out"
    cr::expect {[string match "*out of range for ln*" [benchtest::readfile [file join $d $tag.log]]]} "$tag failed for another reason"
    # Every other deck that ran stops before 60 ns and measured; the failing one stops after.
    set late {}
    foreach sp [glob -directory $d *.sp] {
        regexp -line {^\.tran \S+ (\S+)n } [benchtest::readfile $sp] -> stop
        set t [file rootname [file tail $sp]]
        if {$stop > 60} { lappend late $t; continue }
        set log [file rootname $sp].log
        cr::expect {[file exists $log] && [regexp -line {^d2\s+=} [benchtest::readfile $log]]} "$t did not run through"
    }
    cr::expect {$late eq [list $tag]} "decks past 60 ns: {$late}, failing deck $tag"
}

case "characterizer options: -netlist with no file, -netlist without -cell, -point without -cell or with a bad number, an unknown option: each fails" {
    set dir [benchtest::dir options]
    set none [file join $dir none.spice]
    set lib [file join $dir x.lib]
    foreach {args msg} [list \
            [list -cell swinv_1 -netlist $none -point 1 0.1 typ] "no netlist" \
            [list -netlist $cr::rcnet typ $lib] "-netlist needs -cell" \
            [list -point 1 0.1 typ] "-point needs -cell" \
            [list -cell swinv_1 -netlist $cr::rcnet -point 1 0.1 typ $lib] "takes no OUTFILE" \
            [list -cell swinv_1 -netlist $cr::rcnet -point 1 x typ] "not a positive number" \
            [list -cell swinv_1 -netlist $cr::rcnet -point 1 -0.1 typ] "not a positive number" \
            [list -cell swinv_1 -netlist $cr::rcnet typ] "-cell needs an OUTFILE" \
            [list -cell swnone -point 1 0.1 typ] "no cell swnone" \
            [list -cell swinv_1 -pint 1 0.1 typ] "unknown option -pint"] {
        set out [cr::characterize_fails $dir {*}$args]
        cr::expect {[string first $msg $out] >= 0} "[join $args { }]: failed for another reason: $out"
    }
    cr::expect {![file exists $lib]} "a failed run wrote a Liberty file"
}

# The latch benches (scripts/liberty/latch.tcl) on the stand-in netlist of swtspcn_1's schematic
# (tests/cases/liberty/swtspcn_1_stand_in.sp): one -point run of every arc measures; the same
# netlist with a PMOS that pulls node x up while A is low (tests/patches/latch_x_pullup.patch), so
# that Q follows a falling A with the clock high, stops the characterizer: the Liberty's data arcs
# hold no fall because the circuit has none, and the bench holds the circuit to that.
namespace eval cr { variable latchnet [file join [swelk::test::root] tests cases liberty swtspcn_1_stand_in.sp] }
case "characterizer, latch: a -point run on the stand-in of swtspcn_1 measures every arc; with Q following a falling A (planted) it fails" {
    set dir [benchtest::dir latch_point]
    set fig [cr::figures_of [cr::characterize $dir -cell swtspcn_1 -netlist $cr::latchnet -point 0.0966 0.005 typ]]
    foreach k {CLK_cell_rise CLK_cell_fall CLK_rise_transition CLK_fall_transition CLK_rise_power CLK_fall_power
               CLK_cap_rise CLK_cap_fall A_cell_rise A_rise_transition A_rise_power A_cap_rise A_cap_fall
               B_cell_rise B_rise_transition B_rise_power B_cap_rise B_cap_fall} {
        cr::expect {[dict exists $fig $k] && [dict get $fig $k] > 0} "no positive $k: $fig"
    }
    foreach k {A_cell_fall B_cell_fall A_fall_transition B_fall_transition} {
        cr::expect {![dict exists $fig $k]} "the -point run printed $k, an edge the circuit does not make"
    }
    set tree [file join $dir planted]
    file mkdir [file join $tree tests cases liberty]
    file copy $cr::latchnet [file join $tree tests cases liberty]
    swelk::test::apply_patch $tree latch_x_pullup.patch
    set out [cr::characterize_fails [file join $dir planted_run] -cell swtspcn_1 \
        -netlist [file join $tree tests cases liberty swtspcn_1_stand_in.sp] -point 0.0966 0.005 typ]
    cr::expect {[string match "*Q fell to * after A fell with the clock high*" $out]} "the planted run failed for another reason: $out"
}

# A latch is characterized one section a job (characterize.tcl -section; the build's figures in
# $BUILD/char/parts/<corner>/swtspcn_1/<section>.dat) and joined with -sections. These cases join
# copies of the build's typ figures, in a folder of the case, without a run: intact, the group
# equals the build's part file byte for byte; a section missing, a garbled one, or sections that
# found different max_capacitance stop the join and write nothing; an unknown section, -section
# without -part, and -section with -sections are refused.
proc cr::latch_sections {name} {
    set src [file join [swelk::test::build] char parts typ swtspcn_1]
    set sections [split [string trim [exec tclsh $cr::script -cell swtspcn_1 -list-sections]] "\n"]
    set d [benchtest::dir $name]
    file mkdir [file join $d secs] [file join $d cells swtspcn_1 layout]
    foreach s $sections {
        if {![file isfile [file join $src $s.dat]]} { error "no figures of section $s in $src (run make liberty)" }
        file copy [file join $src $s.dat] [file join $d secs]
    }
    file copy [file join [swelk::test::build] cells swtspcn_1 layout swtspcn_1.mag] [file join $d cells swtspcn_1 layout]
    return [list $d $sections]
}
case "characterizer, latch sections: the sections listed; joined from copies of the build's figures, the group equals the build's part file" {
    lassign [cr::latch_sections sections_join] d sections
    set want {clock data_A data_B quiet pulses}
    foreach pin {A B} { foreach k {0 1 2} { foreach j {0 1 2} { lappend want cons_${pin}_${k}_$j } } }
    cr::expect {$sections eq $want} "sections: $sections"
    cr::characterize $d -cell swtspcn_1 -part -sections [file join $d secs] typ [file join $d out.lib]
    set want [benchtest::readfile [file join [swelk::test::build] char parts typ swtspcn_1.lib]]
    cr::expect {[benchtest::readfile [file join $d out.lib]] eq $want} "the joined group differs from the build's part file"
}
case "characterizer, latch sections: a missing section, a garbled one, or two max_capacitance values stop the join and write nothing" {
    lassign [cr::latch_sections sections_bad] d sections
    set secs [file join $d secs]
    file rename [file join $secs pulses.dat] [file join $d pulses.dat]
    set out [cr::characterize_fails $d -cell swtspcn_1 -part -sections $secs typ [file join $d out.lib]]
    cr::expect {[string match "*no figures of section pulses*" $out] && ![file exists [file join $d out.lib]]} "missing section: $out"
    file rename [file join $d pulses.dat] [file join $secs pulses.dat]
    set keep [benchtest::readfile [file join $secs quiet.dat]]
    benchtest::writefile [file join $secs quiet.dat] "clock_power \{rise"
    set out [cr::characterize_fails $d -cell swtspcn_1 -part -sections $secs typ [file join $d out.lib]]
    cr::expect {[string match "*quiet.dat is not a section's figures*" $out] && ![file exists [file join $d out.lib]]} "garbled section: $out"
    benchtest::writefile [file join $secs quiet.dat] $keep
    set a [benchtest::readfile [file join $secs data_A.dat]]
    dict set a maxcap [expr {[dict get $a maxcap] * 1.01}]
    benchtest::writefile [file join $secs data_A.dat] $a
    set out [cr::characterize_fails $d -cell swtspcn_1 -part -sections $secs typ [file join $d out.lib]]
    cr::expect {[string match "*section data_A found max_capacitance*" $out] && ![file exists [file join $d out.lib]]} "two max_capacitance values: $out"
}
# A constraint section's narrow clock history reads the pulses section's widths beside its output
# (latch::widths): without them, or with them garbled, the section fails before any run and writes
# nothing.
case "characterizer, latch sections: a constraint section without the pulses section's widths, or with them garbled, fails and writes nothing" {
    set d [benchtest::dir sections_widths]
    set out [cr::characterize_fails $d -cell swtspcn_1 -part -section cons_A_0_0 typ [file join $d cons_A_0_0.dat]]
    cr::expect {[string match "*needs the pulses section's figures*" $out] && ![file exists [file join $d cons_A_0_0.dat]]} "no pulses.dat: $out"
    foreach garbled [list "high 0.24" "high 0.24 low x" "high -0.24 low 0.17" "" "low \{0.17"] {
        benchtest::writefile [file join $d pulses.dat] $garbled
        set out [cr::characterize_fails $d -cell swtspcn_1 -part -section cons_A_0_0 typ [file join $d cons_A_0_0.dat]]
        cr::expect {[string match "*holds no minimum pulse widths*" $out] && ![file exists [file join $d cons_A_0_0.dat]]} "garbled pulses.dat '$garbled': $out"
    }
}
case "characterizer, latch sections: an unknown section, -section without -part, and -section with -sections are refused" {
    set d [benchtest::dir sections_refused]
    set out [cr::characterize_fails $d -cell swtspcn_1 -part -section cons_C_0_0 typ [file join $d x.dat]]
    cr::expect {[string match "*no section 'cons_C_0_0'*" $out]} "unknown section: $out"
    cr::characterize_fails $d -cell swtspcn_1 -section clock typ [file join $d x.dat]
    cr::characterize_fails $d -cell swtspcn_1 -part -section clock -sections $d typ [file join $d x.dat]
    cr::expect {![file exists [file join $d x.dat]]} "a refused run wrote its file"
}

# Each constraint and high pulse width of a latch is the greatest over the clock histories, and
# the low pulse width the greatest over its cases (scripts/liberty/latch.tcl, latch::constraints_point,
# latch::pulse_widths and latch::low_cases). Here the searches are replaced by stubs that return
# unequal values for the three histories (short, settled, narrow) and the low pulse's cases (A low,
# B low, both low), in each order of a rotation and its reverse, in a tclsh of the case's own (no
# ngspice): the entries must be the greatest ones, whichever history or case gives them, and the
# low pulse must be searched after the short history alone, once for each of its cases.
case "characterizer, latch: each constraint and pulse width is the greatest over the clock histories and the low pulse's cases, unequal inputs in several orders" {
    foreach order {{1 2 3} {2 3 1} {3 1 2} {3 2 1} {2 1 3} {1 3 2}} {
        lassign $order s t u
        set script [string map [list @ROOT@ [swelk::test::root] @S@ $s @T@ $t @U@ $u] {
            lappend auto_path [file join @ROOT@ lib tcl]
            package require swelk::liberty
            source [file join @ROOT@ scripts liberty latch.tcl]
            proc latch::progress {args} {}
            # short gives @S@ x, settled @T@ x, narrow @U@ x, for every kind and entry.
            proc latch::edge_constraints {cell pin kind hist ds cs} {
                set f [dict get {short @S@ settled @T@ narrow @U@} $hist]
                return [list [expr {$f * ($kind eq "close" ? 0.1 : -0.1)}] [expr {$f * ($kind eq "close" ? -0.2 : 0.2)}]]
            }
            set c [latch::constraints_point swtspcn_1 A 0.0186 0.0186]
            set hists {}
            # High pulses: short @S@ x, settled @T@ x (0.1); low pulses: A low @S@ x, B low @T@ x,
            # both low @U@ x (0.05).
            proc swelk::liberty::boundary {test pass fail res args} {
                lappend ::hists "[lindex $test 2] [lindex $test 4]"
                set case [lindex $test 2]
                if {[string match low_fall* $case]} {
                    return [expr {[dict get {low_fall_A @S@ low_fall_B @T@ low_fall_A_B @U@} $case] * 0.05}]
                }
                return [expr {[dict get {short @S@ settled @T@} [lindex $test 4]] * 0.1}]
            }
            set p [latch::pulse_widths swtspcn_1]
            puts [list $c $p [lsort -unique $hists]]
        }]
        set f [swelk::test::work greatest_$s$t$u.tcl]
        set fh [open $f w]; puts $fh $script; close $fh
        lassign [exec tclsh $f] c p hists
        set m [expr {max($s, $t, $u)}]; set n [expr {min($s, $t, $u)}]
        set want [dict create setup_falling [expr {$m * 0.1}] hold_falling [expr {$n * -0.2}] setup_rising [expr {$n * -0.1}] hold_rising [expr {$m * 0.2}]]
        dict for {k v} $want {
            if {abs([dict get $c $k] - $v) > 1e-12} { error "order $order: $k is [dict get $c $k], the greatest over the histories is $v" }
        }
        # The high pulse: the greater of short and settled; the low pulse: the greatest of its cases.
        set hi [expr {max($s, $t) * 0.1}]
        set lo [expr {$m * 0.05}]
        if {abs([lindex $p 0] - $hi) > 1e-12 || abs([lindex $p 1] - $lo) > 1e-12} { error "order $order: pulse widths $p, expected $hi and $lo" }
        foreach h $hists { if {[string match "low_fall* settled" $h] || [string match "* narrow" $h]} { error "order $order: a pulse searched after a history it has not: '$h'" } }
        foreach h {"high_rise short" "high_rise settled" "high_fall short" "high_fall settled" "low_fall_A short" "low_fall_B short" "low_fall_A_B short"} {
            if {$h ni $hists} { error "order $order: no search '$h' (searched: $hists)" }
        }
    }
}
