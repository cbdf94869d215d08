# Re-reads a precharge-race report (Swelk specification, §8.1; written by
# scripts/study/precharge_race.tcl) and holds it together: it simulates nothing.
#
#   tclsh scripts/study/precharge_race_check.tcl ?-report FILE?
#
# Default report: reports/precharge_race.md (the committed one). Checked, each a PASS or FAIL line:
#  - the report names the command and the commit that made it, and has each section (Conditions,
#    Cases, Sweep, Cases at each corner, Verdict) and the Overall line;
#  - every row of the Sweep and Verdict tables reads (numbers where numbers belong, cases of the
#    Cases table), each corner's slopes rise, and each corner holds §8.1's listed slopes (0.05 to
#    45 ns), or the ones its run line gives with -slopes;
#  - at each corner, the Verdict row equals what the Sweep rows give: the fastest slope whose unkept
#    excursion is more than 10 % of VDD and its worst case, the greatest excursion of the latch
#    judged at that slope and every faster one and its slope, and the verdict (PASS when the unkept
#    variant fails somewhere and the latch judged stays within 10 % at those slopes); when the unkept
#    variant never fails, the sweep went on to 1000 ns;
#  - the Overall line is PASS exactly when every corner's verdict is.
# Exit 1 when a check fails or the report is missing or cannot be read, 0 when all pass.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]

namespace eval rc {
    variable fails 0
    variable limit 10.0
    variable listed {0.05 0.1 0.2 0.5 1 2 5 10 20 45}
}

proc rc::say {ok what msg} {
    variable fails
    if {!$ok} { incr fails }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $what: $msg"
}

# The rows of the table that follows the heading "## SECTION": lists of trimmed cells, header and
# rule left out. An error when the section or its table is missing.
proc rc::table {text section} {
    set lines [split $text "\n"]
    set k [lsearch -exact $lines "## $section"]
    if {$k < 0} { error "no section '## $section'" }
    set rows {}
    set seen 0
    for {set i [expr {$k + 1}]} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[string match "## *" $l]} break
        if {[string match "|*" $l]} {
            incr seen
            if {$seen <= 2} continue
            if {![string match "*|" [string trimright $l]]} { error "section $section: a row not closed: $l" }
            lappend rows [lmap c [lrange [split [string trim $l] "|"] 1 end-1] {string trim $c}]
        } elseif {$seen} break
    }
    if {$seen < 3} { error "section $section has no table rows" }
    return $rows
}

proc rc::num {x what} {
    if {![string is double -strict $x]} { error "$what: '$x' is not a number" }
    return $x
}

proc rc::main {argv} {
    variable limit; variable listed; variable fails
    global root
    set report [file join $root reports precharge_race.md]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-report"} {
        set report [lindex $argv 1]
    } elseif {[llength $argv]} {
        error "usage: precharge_race_check.tcl ?-report FILE?"
    }
    if {![file isfile $report]} { error "no report $report" }
    set f [open $report r]; set text [read $f]; close $f
    say [regexp {tclsh scripts/study/precharge_race\.tcl} $text] report "names the command"
    say [regexp {at\s+commit [0-9a-f]{7,}} $text] report "names the commit that made it"
    if {![regexp -line {^- run: tclsh scripts/study/precharge_race\.tcl (.*)$} $text -> runargs]} { error "no run line" }
    set want $listed
    if {[regexp {\-slopes \{([^\}]*)\}} $runargs -> s]} { set want $s }
    # Cases.
    set cases {}
    foreach r [table $text Cases] {
        if {[llength $r] != 4 || [lindex $r 1] ni {fall rise} || [lindex $r 2] ni {0 1}} { error "Cases: row '[join $r { | }]' does not read" }
        lappend cases [lindex $r 0]
    }
    if {![llength $cases]} { error "Cases: no case" }
    # Sweep.
    set sweep [dict create]
    foreach r [table $text Sweep] {
        if {[llength $r] != 6} { error "Sweep: row '[join $r { | }]' has [llength $r] cells, 6 expected" }
        lassign $r c s ue uc ke kc
        foreach {x what} [list $s slope $ue "unkept excursion" $ke "excursion"] { num $x "Sweep, $c" }
        foreach x [list $uc $kc] { if {$x ni $cases} { error "Sweep, $c $s ns: '$x' is not a case of the Cases table" } }
        if {[dict exists $sweep $c] && $s <= [lindex [dict get $sweep $c] end 0]} { error "Sweep, $c: slope $s ns does not follow a slower one" }
        dict lappend sweep $c [list $s $ue $uc $ke $kc]
    }
    # Verdict rows.
    set verdict [dict create]
    foreach r [table $text Verdict] {
        if {[llength $r] != 6} { error "Verdict: row '[join $r { | }]' has [llength $r] cells, 6 expected" }
        dict set verdict [lindex $r 0] $r
    }
    if {![regexp -line {^Overall: (PASS|FAIL)$} $text -> overall]} { error "no Overall line" }
    set allpass 1
    foreach c [dict keys $sweep] {
        set rows [dict get $sweep $c]
        set slopes [lmap r $rows {lindex $r 0}]
        set missing [lmap s $want {expr {[lsearch -real $slopes $s] < 0 ? $s : [continue]}}]
        say [expr {![llength $missing]}] "$c slopes" [expr {[llength $missing] ? "missing [join $missing {, }] ns" : "[join $slopes {, }] ns"}]
        # The fastest failing slope of the unkept variant, and the latch judged up to it.
        set first ""
        foreach r $rows { if {[lindex $r 1] > $limit} { set first $r; break } }
        set worst ""
        set held 0
        if {$first ne ""} {
            set held 1
            foreach r $rows {
                if {[lindex $r 0] > [lindex $first 0]} break
                if {$worst eq "" || [lindex $r 3] > [lindex $worst 3]} { set worst $r }
                if {[lindex $r 3] > $limit} { set held 0 }
            }
        } else {
            say [expr {[lindex $slopes end] >= 1000}] "$c sweep" "the unkept variant never fails; the sweep ends at [lindex $slopes end] ns ([expr {[lindex $slopes end] >= 1000 ? "1 us reached" : "short of 1 us"}])"
        }
        set pass [expr {$first ne "" && $held}]
        if {!$pass} { set allpass 0 }
        if {![dict exists $verdict $c]} { say 0 "$c verdict" "no row in the Verdict table"; continue }
        lassign [dict get $verdict $c] - vf vc vk vs vv
        if {$first eq ""} {
            say [expr {$vf eq "held" && $vv eq "FAIL"}] "$c verdict" "the sweep has no failing slope: the row must read held and FAIL (it reads $vf, $vv)"
            continue
        }
        set ok [expr {[string is double -strict $vf] && $vf == [lindex $first 0] && $vc eq [lindex $first 2]
                      && [string is double -strict $vk] && $vk == [lindex $worst 3] && [string is double -strict $vs] && $vs == [lindex $worst 0]
                      && $vv eq [expr {$pass ? "PASS" : "FAIL"}]}]
        say $ok "$c verdict" "sweep: unkept first fails at [lindex $first 0] ns ([lindex $first 2]), greatest excursion of the latch judged [lindex $worst 3] % at [lindex $worst 0] ns, [expr {$pass ? "PASS" : "FAIL"}]; Verdict row: $vf ns ($vc), $vk % at $vs ns, $vv"
    }
    foreach c [dict keys $verdict] {
        if {![dict exists $sweep $c]} { say 0 "$c verdict" "a Verdict row without Sweep rows" }
    }
    # The cases table of each corner reads.
    set pc [table $text "Cases at each corner"]
    foreach c [dict keys $sweep] {
        set n [llength [lsearch -all -index 0 $pc $c]]
        say [expr {$n == [llength $cases]}] "$c cases" "$n rows of [llength $cases] cases in 'Cases at each corner'"
    }
    foreach r $pc {
        if {[llength $r] != 6 || [lindex $r 1] ni $cases} { error "Cases at each corner: row '[join $r { | }]' does not read" }
        num [lindex $r 4] "Cases at each corner, [lindex $r 0] [lindex $r 1]"
    }
    say [expr {$overall eq [expr {$allpass ? "PASS" : "FAIL"}]}] overall "the report says $overall; its corners give [expr {$allpass ? "PASS" : "FAIL"}]"
    if {$fails} { puts "precharge_race_check: $fails check(s) failed"; exit 1 }
    puts "precharge_race_check: all checks passed"
}

if {[catch {rc::main $argv} err]} {
    puts "precharge_race_check: ERROR: $err"
    exit 1
}
