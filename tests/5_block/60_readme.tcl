# The README's table of the routed block's figures (section "The routed block: rowcells") against
# this build's outputs, through scripts/block/figures.tcl: every row equal to what the build gives,
# to the character. Copies of the README with the section, the table or a row damaged, and copies of
# the block's run folder with a source missing or garbled, must fail; a figure follows its source.
package require swelk::table
source [file join [swelk::test::root] tests lib blocklib.tcl]
namespace eval readme_tests {
    namespace import ::swelk::blocktest::*
    variable block rowcells
    variable D [block_dir]
    variable fig [file join [swelk::test::root] scripts block figures.tcl]
    variable readme [file join [swelk::test::root] README.md]
    variable T [swelk::test::work readme]
    file mkdir $T
    # The sources figures.tcl reads, under the block's run folder.
    variable sources [list \
        orfs/results/swelk/rowcells/base/6_final.def \
        orfs/logs/swelk/rowcells/base/4_1_cts.log \
        orfs/logs/swelk/rowcells/base/3_3_place_gp.log \
        orfs/logs/swelk/rowcells/base/3_4_place_resized.log \
        orfs/logs/swelk/rowcells/base/2_1_floorplan.log \
        orfs/logs/swelk/rowcells/base/6_report.json \
        sta.rpt \
        drc/6_final_rowcells_full.lyrdb \
        lvs/6_final.log]
    # A copy of the block's run folder: every source linked to the build's, but those in CHANGES
    # (relative path -> new text, or "-" for a missing file).
    proc block_copy {name {changes {}}} {
        variable T; variable D; variable sources
        set d [file join $T $name]
        file delete -force $d
        foreach s $sources {
            set p [file join $d $s]
            file mkdir [file dirname $p]
            if {[dict exists $changes $s]} {
                if {[dict get $changes $s] ne "-"} { write_file $p [dict get $changes $s] }
            } else {
                file link -symbolic $p [file join $D $s]
            }
        }
        return $d
    }
    # SOURCE's text with every match of the regexp RE replaced by TO; RE must match.
    proc source_with {s re to} {
        variable D
        set t [slurp [file join $D $s]]
        if {![regsub -all -- $re $t $to t]} { error "'$re' matches nothing in $s" }
        return $t
    }
    # A copy of the README with FROM replaced by TO (FROM must be there once).
    proc readme_with {name from to} {
        variable readme; variable T
        set t [slurp $readme]
        set i [string first $from $t]
        if {$i < 0 || [string first $from $t [expr {$i + 1}]] >= 0} { error "'$from' is not once in the README" }
        return [write_file [file join $T $name] [string replace $t $i [expr {$i + [string length $from] - 1}] $to]]
    }
    proc check {readme dir} { variable fig; variable block; return [list tclsh $fig -check $readme $dir $block] }
    proc printed {dir} { variable fig; variable block; return [exec tclsh $fig $dir $block] }
    # The printed table's rows: figure -> value.
    proc values {table} {
        set v [dict create]
        foreach {- a b} [regexp -all -inline -line {^\| ([^|]+) \| ([^|]+) \| [^|]+ \|$} $table] { dict set v $a $b }
        dict unset v figure
        return $v
    }
    # The README's table line of FIGURE.
    proc row_line {figure} {
        variable readme
        if {![regexp -line "^\\| [string map {( \\( ) \\) . \\. + \\+} $figure] \\| .*\\|$" [slurp $readme] line]} { error "the README has no row '$figure'" }
        return $line
    }
}

case "Block figures: the README's table equals this build's outputs (scripts/block/figures.tcl -check)" {
    set out [gate {*}[readme_tests::check $readme_tests::readme $readme_tests::D]]
    puts "      $out"
}
case "Block figures: the printed table covers every cell, CTS, repair, ties, utilisation, slacks, limits, DRC and LVS, and passes pasted into a README" {
    set table [readme_tests::printed $readme_tests::D]
    set v [readme_tests::values $table]
    set want {}
    foreach c [swelk::table::cellnames] { lappend want "routed instances of $c" }
    lappend want "clock nets found by CTS" "clock buffers created by CTS" "input port buffers" "output port buffers" \
        "fanout violations found by the resizer in placement" "tie cells inserted by repair_tie_fanout" \
        "cells resized by the resize step's repair_design" "buffers inserted by the resize step's repair_design" \
        "core utilisation" "instance area (tap cells in, fill cells out)" "drivers without parasitics" \
        "DRC violations (run_drc.py --no_density)" "LVS (run_lvs.py, deep)"
    foreach c [swelk::table::corners] {
        foreach w {"worst setup slack" "worst hold slack" "max transition violations" "max capacitance violations"
                   "max fanout violations (OpenSTA)" "nets over the max fanout (load pins counted)"} { lappend want "$w, $c" }
    }
    foreach w $want { if {![dict exists $v $w]} { error "the printed table has no row '$w'" } }
    if {![regexp {sinks of clock net } $table]} { error "no row of a clock net's sinks" }
    set p [readme_tests::write_file [file join $readme_tests::T pasted.md] "# x\n\n## The routed block: rowcells\ntext\n\n$table\n\nmore text\n## Next\n"]
    gate {*}[readme_tests::check $p $readme_tests::D]
}

# --- The README damaged -----------------------------------------------------------------------
case "Block figures: a README without the section fails" {
    set p [readme_tests::readme_with nosection.md "## The routed block: rowcells\n" "## The routed block, rowcells\n"]
    readme_tests::fails_with {FIGURES FAIL: .* has no section '## The routed block: rowcells'} {*}[readme_tests::check $p $readme_tests::D]
}
case "Block figures: a README whose section has no table fails" {
    set p [readme_tests::readme_with notable.md "| figure | value | from |\n" "| figures | value | from |\n"]
    readme_tests::fails_with {FIGURES FAIL: .* holds 0 tables} {*}[readme_tests::check $p $readme_tests::D]
}
case "Block figures: a README whose section holds the table twice fails" {
    set line [readme_tests::row_line "core area"]
    set p [readme_tests::readme_with twotables.md "$line\n" "$line\n\n| figure | value | from |\n|---|---|---|\n$line\n"]
    readme_tests::fails_with {FIGURES FAIL: .* holds 2 tables} {*}[readme_tests::check $p $readme_tests::D]
}
case "Block figures: a garbled row (two cells) fails" {
    set line [readme_tests::row_line "core area"]
    set p [readme_tests::readme_with garbled.md $line [regsub {\| [^|]+ \|$} $line "|"]]
    readme_tests::fails_with {FIGURES FAIL: .*unparsed row} {*}[readme_tests::check $p $readme_tests::D]
}
# Every row with its last printed digit one off (a word value turned): each fails, naming that row.
case "Block figures: each row with its value one printed digit off fails, naming that row alone" {
    set v [readme_tests::values [readme_tests::printed $readme_tests::D]]
    set n 0
    dict for {figure value} $v {
        if {[regexp {^(.*)(\d)([^0-9]*)$} $value - a d b]} {
            set off "$a[expr {($d + 1) % 10}]$b"
        } elseif {$value eq "match"} {
            set off "no match"
        } else { error "no digit to change in '$figure' = '$value'" }
        set line [readme_tests::row_line $figure]
        set p [readme_tests::readme_with off_$n.md $line [string map [list "| $value |" "| $off |"] $line]]
        set out [readme_tests::fails_with {FIGURES FAIL: 1 difference} {*}[readme_tests::check $p $readme_tests::D]]
        if {![regexp -line "^stale: [string map {( \\( ) \\) . \\. + \\+} $figure]: README '[string map {. \\. + \\+} $off]'" $out]} { error "not named as stale: $figure: $out" }
        incr n
    }
    puts "      $n rows, each one digit off alone, fail"
}
case "Block figures: a row naming an unknown figure fails" {
    set line [readme_tests::row_line "core area"]
    set p [readme_tests::readme_with unknown.md "$line\n" "$line\n| routed instances of swnand2_1 | 0 | 6_final.def |\n"]
    readme_tests::fails_with {(?n)^unknown figure: 'routed instances of swnand2_1'} {*}[readme_tests::check $p $readme_tests::D]
}
case "Block figures: a row left out fails" {
    set line [readme_tests::row_line "routed instances of swtspcn_1"]
    set p [readme_tests::readme_with missing.md "$line\n" ""]
    readme_tests::fails_with {(?n)^missing row: routed instances of swtspcn_1 \(build '\d+'\)} {*}[readme_tests::check $p $readme_tests::D]
}
case "Block figures: a row repeated fails" {
    set line [readme_tests::row_line "core area"]
    set p [readme_tests::readme_with repeated.md "$line\n" "$line\n$line\n"]
    readme_tests::fails_with {(?n)^repeated row: core area} {*}[readme_tests::check $p $readme_tests::D]
}
case "Block figures: a row with another source fails" {
    set line [readme_tests::row_line "core area"]
    set p [readme_tests::readme_with source.md $line [string map {"6_report.json" "6_report.log"} $line]]
    readme_tests::fails_with {(?n)^source: core area} {*}[readme_tests::check $p $readme_tests::D]
}
case "Block figures: two rows swapped fail (the printed order)" {
    set a [readme_tests::row_line "core utilisation"]
    set b [readme_tests::row_line "core area"]
    set t [readme_tests::slurp $readme_tests::readme]
    set t [string map [list $a @A@ $b @B@] $t]
    set p [readme_tests::write_file [file join $readme_tests::T swapped.md] [string map [list @A@ $b @B@ $a] $t]]
    readme_tests::fails_with {(?n)^the rows are not in the printed order} {*}[readme_tests::check $p $readme_tests::D]
}

# --- The build's sources missing or garbled ---------------------------------------------------
foreach s $readme_tests::sources {
    case "Block figures: the build without [file tail $s] fails" [list apply {{s} {
        set d [readme_tests::block_copy no_[file tail $s] [list $s -]]
        readme_tests::fails_with {FIGURES FAIL: cannot read the build} {*}[readme_tests::check $readme_tests::readme $d]
    }} $s]
}
foreach {what s re to pattern} {
    "a DEF with a kit cell"                 orfs/results/swelk/rowcells/base/6_final.def { swtie \+ }  " sg13g2_tiehi + " {is a sg13g2_tiehi, not a cell}
    "a DEF whose COMPONENTS count is off"   orfs/results/swelk/rowcells/base/6_final.def {\nCOMPONENTS (\d+) ;} "\nCOMPONENTS 1\\1 ;" {COMPONENTS 1\d+, \d+ read}
    "a CTS log without CTS-0018"            orfs/logs/swelk/rowcells/base/4_1_cts.log {\[INFO CTS-0018\]} {[INFO CTS-0019]} {CTS-0018 lines for}
    "a CTS log with CTS-0008 twice"         orfs/logs/swelk/rowcells/base/4_1_cts.log {\[INFO CTS-0008\][^\n]*\n} "&&" {CTS-0008: 2 lines}
    "a CTS log without a clock net's sinks" orfs/logs/swelk/rowcells/base/4_1_cts.log {\[INFO CTS-0010\]} {[INFO CTS-0011]} {CTS-0010 lines for}
    "a placement log without RSZ-0028"      orfs/logs/swelk/rowcells/base/3_3_place_gp.log {\[INFO RSZ-0028\]} {[INFO RSZ-0029]} {RSZ-0028: 0 lines}
    "a placement log without RSZ-0035"      orfs/logs/swelk/rowcells/base/3_3_place_gp.log {\[INFO RSZ-0035\]} {[INFO RSZ-0036]} {RSZ-0035: no line}
    "a resize log without repair_design's final row" orfs/logs/swelk/rowcells/base/3_4_place_resized.log {\n\s*final \|} "\n    fin |" {0 final rows}
    "a floorplan log without RSZ-0042"      orfs/logs/swelk/rowcells/base/2_1_floorplan.log {\[INFO RSZ-0042\]} {[INFO RSZ-0043]} {RSZ-0042: no line}
    "a final report without the core area"  orfs/logs/swelk/rowcells/base/6_report.json {"finish__design__core__area"} {"finish__design__core__area_gone"} {has no finish__design__core__area}
    "a final report with a garbled figure"  orfs/logs/swelk/rowcells/base/6_report.json {"finish__design__instance__area": [^,\n]+} {"finish__design__instance__area": "1185.4x"} {instance__area is '1185.4x', not a number}
    "a final report whose utilisation is not the area over the core area" orfs/logs/swelk/rowcells/base/6_report.json {"finish__design__instance__utilization": [0-9.e+-]+} {"finish__design__instance__utilization": 0.5} {utilisation 0.5 is not the instance area}
    "a final report cut short"              orfs/logs/swelk/rowcells/base/6_report.json {\}\s*$} "" {does not parse}
    "an STA report cut short"               sta.rpt {\nend\s*$} "\n" {cut short}
    "an STA report with a garbled slack"    sta.rpt {(\npath\t[^\n]*\t-?[0-9.]+)\n} "\\1x\n" {unparsed line}
    "an STA report without the slow hold paths" sta.rpt {(\npath\tslow\thold\t[^\n]*)+} "" {no hold path at slow}
    "an STA report without a limit line"    sta.rpt {\nlimit\tslow\tmax_capacitance\t\d+} "" {no max_capacitance line at slow}
    "an STA report without the annotation"  sta.rpt {\nannotation\t[^\n]*} "" {no annotation line}
    "an STA report without the slow corner" sta.rpt {\ncorner\tslow\t[^\n]*} "" {no corner slow}
    "a DRC report cut short"                drc/6_final_rowcells_full.lyrdb {</report-database>\s*$} "" {gate.tcl on}
    "an LVS log cut short"                  lvs/6_final.log {LVS Total Run time} {LVS run} {lvs_gate.tcl on}
} {
    case "Block figures: $what fails" [list apply {{s re to pattern} {
        set d [readme_tests::block_copy garbled [list $s [readme_tests::source_with $s $re $to]]]
        readme_tests::fails_with "FIGURES FAIL: cannot read the build: .*$pattern" {*}[readme_tests::check $readme_tests::readme $d]
    }} $s $re $to $pattern]
}

# --- A figure follows its source --------------------------------------------------------------
case "Block figures: one DRC violation in the report is printed as 1" {
    set s drc/6_final_rowcells_full.lyrdb
    set item "<item>\n   <tags/>\n   <category>'M1.b'</category>\n   <cell>rowcells</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value>\n   </values>\n  </item>\n"
    set t [readme_tests::slurp [file join $readme_tests::D $s]]
    if {[regsub {<items>\s*</items>} $t "<items>\n  $item </items>" t] != 1} { error "the block's lyrdb has items already" }
    set v [readme_tests::values [readme_tests::printed [readme_tests::block_copy drc1 [list $s $t]]]]
    if {[dict get $v "DRC violations (run_drc.py --no_density)"] ne "1"} { error "printed [dict get $v {DRC violations (run_drc.py --no_density)}]" }
}
case "Block figures: an LVS log that says the netlists don't match is printed as no match" {
    set s lvs/6_final.log
    set t [readme_tests::source_with $s {INFO : Congratulations! Netlists match\.} "ERROR : Netlists don't match"]
    set v [readme_tests::values [readme_tests::printed [readme_tests::block_copy lvs_no [list $s $t]]]]
    if {[dict get $v "LVS (run_lvs.py, deep)"] ne "no match"} { error "printed [dict get $v {LVS (run_lvs.py, deep)}]" }
}
# The worst slack is the least over paths: unequal slacks on the first two typ hold paths of the
# build's report (the other typ hold paths set to 0.9 ns), in both orders, and a negative one.
namespace eval readme_tests {
    # sta.rpt with the slacks of its first typ hold paths set to VALUES, in order, the rest to 0.9.
    proc sta_with {values} {
        variable D
        set out {}
        set n 0
        foreach l [split [slurp [file join $D sta.rpt]] "\n"] {
            set r [split $l "\t"]
            if {[lrange $r 0 2] eq {path typ hold}} {
                lset r 5 [expr {$n < [llength $values] ? [lindex $values $n] : "0.900000"}]
                incr n
            }
            lappend out [join $r "\t"]
        }
        if {$n < [llength $values]} { error "the build's sta.rpt has $n typ hold paths, fewer than [llength $values]" }
        return [join $out "\n"]
    }
}
foreach {what a b want} {
    "least first"  0.050000 0.200000 "0.050 ns"
    "least second" 0.200000 0.050000 "0.050 ns"
    "a negative one" -0.010000 0.200000 "-0.010 ns"
} {
    case "Block figures: the worst hold slack at typ is the least of $a and $b ns ($what)" [list apply {{a b want} {
        set t [readme_tests::sta_with [list $a $b]]
        set v [readme_tests::values [readme_tests::printed [readme_tests::block_copy least [list sta.rpt $t]]]]
        if {[dict get $v "worst hold slack, typ"] ne $want} { error "printed [dict get $v {worst hold slack, typ}], not $want" }
        if {[dict get $v "worst hold slack, slow"] eq $want} { error "the slow corner took the typ paths' slack" }
    }} $a $b $want]
}
