# A latch's datasheet (Swelk specification, §4 "sized beside", §5: figures per corner naming their
# runs; a dynamic latch's minimum pulse width and dynamic hold). Gate: scripts/datasheet/check.tcl on
# swtspcn_1's datasheet written by scripts/datasheet/write.tcl into the case's run folder from the
# hand-written Liberty of tests/cases/swtspcn_1/liberty/ (-libdir) and the committed dynamic-hold
# report, so that these cases do not wait for the characterizer (the committed datasheet's case:
# 70_datasheet.tcl). Planted faults in copies: a Swelk or kit figure just off (setup, hold, pulse
# width, delay), a kit "none" given a number, a constraint row removed, a label whose words disagree
# with its table, the pin pairing unstated, the dynamic-hold figures doubled and halved, its case,
# its run's commit, its section removed, a report of another cell.
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval dltest {
    variable hlib [file join [swelk::test::root] tests cases swtspcn_1 liberty]
    variable report [file join [swelk::test::root] reports dynamic_hold.md]
    variable work [benchtest::dir datasheet_latch]
}

# The datasheet written from the hand-written Liberty, in the run folder.
proc dltest::sheet {name} {
    variable work; variable hlib
    set out [file join $work $name.md]
    benchtest::passes datasheet/write.tcl -cell swtspcn_1 -libdir $hlib -out $out
    return $out
}
proc dltest::gate {file args} {
    variable hlib
    return [list datasheet/check.tcl -cell swtspcn_1 -libdir $hlib -file $file {*}$args]
}
# A copy of TEXT in which the value in column COL (2 Swelk, 3 kit) of the row starting with LABEL in
# SECTION (a "## " heading's start) is VALUE (or the old value times VALUE when TIMES is 1).
proc dltest::edit {text section label col value {times 1}} {
    set lines [split $text "\n"]
    set in 0; set done 0
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set l [lindex $lines $k]
        if {[string match "## *" $l]} { set in [string match "## $section*" $l] }
        if {$in && [string match "| $label*" $l]} {
            set f [split $l "|"]
            set v [string trim [lindex $f [expr {$col + 1}]]]
            lset f [expr {$col + 1}] " [expr {$times ? [format %.5g [expr {$v * $value}]] : $value}] "
            lset lines $k [join $f "|"]
            set done 1; break
        }
    }
    if {!$done} { error "no row '$label' in section '$section'" }
    return [join $lines "\n"]
}
proc dltest::copy {name text} { variable work; return [benchtest::writefile [file join $work $name.md] $text] }

case "latch datasheet from the hand-written Liberty: every figure equals its Liberty file, the kit's and the dynamic-hold report's" {
    set out [benchtest::passes {*}[dltest::gate [dltest::sheet nominal]]]
    puts [string trim $out]
}

# One figure at one corner just off (3e-4, several units of the fifth printed digit), the rest intact.
foreach {corner label col f} {
    typ  "A setup to CLK falling, A rising"  2 1.0003
    slow "B hold after CLK falling, B falling" 2 0.9997
    typ  "CLK minimum pulse width, high"      3 1.0003
    slow "CLK minimum pulse width, low"       2 0.9997
    typ  "CLK->Q delay, output falling"       3 0.9997
    slow "A->Q delay, output rising"          2 1.0003
} {
    set what [expr {$col == 2 ? "Swelk" : "kit"}]
    case "latch datasheet gate: the $what '$label' at $corner times $f fails, only that figure" [list apply {{corner label col f} {
        set file [dltest::copy x_${corner}_${col}_$f [dltest::edit [benchtest::readfile [dltest::sheet base]] "Corner $corner" $label $col $f]]
        benchtest::fails [list "FAIL $corner: [expr {$col == 3 ? "kit sg13g2_dlhq_1 " : ""}]$label*"] {*}[dltest::gate $file]
    }} $corner $label $col $f]
}

case "latch datasheet gate: a kit figure the kit's Liberty lacks ('none') given a number fails" {
    set file [dltest::copy none_num [dltest::edit [benchtest::readfile [dltest::sheet base]] "Corner typ" "CLK minimum pulse width, low" 3 0.2 0]]
    benchtest::fails {"FAIL typ: kit sg13g2_dlhq_1 CLK minimum pulse width, low*"} {*}[dltest::gate $file]
}
case "latch datasheet gate: a constraint row removed fails (the figure is missing)" {
    set lines [split [benchtest::readfile [dltest::sheet base]] "\n"]
    set k [lsearch -glob $lines "| B setup to CLK rising, B falling*"]
    if {$k < 0} { error "no setup_rising row of B" }
    benchtest::fails {"FAIL typ: figure con:setup_rising:fall_constraint:B is missing"} {*}[dltest::gate [dltest::copy norow [join [lreplace $lines $k $k] "\n"]]]
}
case "latch datasheet gate: a constraint label whose clock edge disagrees with its table fails" {
    set t [benchtest::readfile [dltest::sheet base]]
    set d [regsub {\| A setup to CLK falling, A rising \(setup_falling rise_constraint\)} $t "| A setup to CLK rising, A rising (setup_falling rise_constraint)"]
    if {$d eq $t} { error "the edit changed nothing" }
    benchtest::fails {"FAIL typ: A setup to CLK rising, A rising*does not agree*"} {*}[dltest::gate [dltest::copy edgeword $d]]
}
case "latch datasheet gate: the pairing of CLK with the kit's GATE unstated fails" {
    set t [benchtest::readfile [dltest::sheet base]]
    set d [string map {"CLK beside GATE" "CLK next to GATE"} $t]
    if {$d eq $t} { error "the edit changed nothing" }
    benchtest::fails {"FAIL the datasheet does not say that CLK stands beside the kit's GATE*"} {*}[dltest::gate [dltest::copy pairing $d]]
}

foreach {f what} {2 doubled 0.5 halved} {
    case "latch datasheet gate: the dynamic hold time $what fails" [string map [list @F@ $f] {
        set file [dltest::copy dh_@F@ [dltest::edit [benchtest::readfile [dltest::sheet base]] "Dynamic hold" "dynamic hold time" 2 @F@]]
        benchtest::fails {"FAIL dynamic hold: dynamic hold time, the least of the report's cases: datasheet*"} {*}[dltest::gate $file]
    }]
}
case "latch datasheet gate: the lowest clock rate doubled fails" {
    set file [dltest::copy rate2 [dltest::edit [benchtest::readfile [dltest::sheet base]] "Dynamic hold" "lowest clock rate" 2 2]]
    benchtest::fails {"FAIL dynamic hold: lowest clock rate that follows, 50 % duty: datasheet*"} {*}[dltest::gate $file]
}
case "latch datasheet gate: the dynamic hold's case, its run's commit, its section: each changed or removed fails" {
    set t [benchtest::readfile [dltest::sheet base]]
    if {![regexp -line {^\| dynamic hold time, the least of the report's cases \| ns \| \S+ \| none \| (\S+) \|} $t -> c]} { error "no dynamic hold row" }
    set d [regsub -line "^(\\| dynamic hold time, the least of the report's cases \\| ns \\| \\S+ \\| none \\| )${c}( \\|.*)\$" $t {\1x_high_00\2}]
    if {$d eq $t} { error "the edit changed nothing" }
    benchtest::fails {"FAIL dynamic hold: dynamic hold time, the least of the report's cases: case*"} {*}[dltest::gate [dltest::copy dhcase $d]]
    set d [regsub -line {^(\[\d+\] Dynamic hold, .* at commit )[0-9a-f]+} $t {\1abcdef0}]
    benchtest::fails {"FAIL dynamic hold: run * does not name the report*"} {*}[dltest::gate [dltest::copy dhcommit $d]]
    set a [string first "## Dynamic hold" $t]; set b [string first "## Supply noise" $t]
    if {$a < 0 || $b < $a} { error "no dynamic hold section" }
    benchtest::fails {"FAIL no dynamic-hold section"} {*}[dltest::gate [dltest::copy dhnone "[string range $t 0 [expr {$a - 1}]][string range $t $b end]"]]
}
case "latch datasheet gate: a dynamic-hold report of another cell makes the section's table fail, and its statement pass" {
    set r [string map {"# Dynamic hold of swtspcn_1" "# Dynamic hold of swtspcp_1"} [benchtest::readfile $dltest::report]]
    set rp [dltest::copy other_report $r]
    benchtest::fails {"FAIL dynamic hold: the report measures swtspcp_1*"} {*}[dltest::gate [dltest::sheet base] -dynhold $rp]
    set out [file join $dltest::work other.md]
    benchtest::passes datasheet/write.tcl -cell swtspcn_1 -libdir $dltest::hlib -dynhold $rp -out $out
    benchtest::passes {*}[dltest::gate $out -dynhold $rp]
}
