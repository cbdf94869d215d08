# The routed block's figures (Swelk specification, §7, §10), read from one build's outputs, as the
# rows of the README's table in its section "The routed block: BLOCK":
#   tclsh scripts/block/figures.tcl BLOCKDIR BLOCK                  prints the table (Markdown)
#   tclsh scripts/block/figures.tcl -check README BLOCKDIR BLOCK    holds README's table to it
# BLOCKDIR is the block's run folder ($BUILD/block, written by make block). The sources, each read
# strictly (a missing file, line, key or section, or a line that does not parse, is an error):
#   orfs/results/swelk/BLOCK/base/6_final.def   routed instances of every cell of cells/cells.tsv
#                                               (an instance of any other cell is an error)
#   orfs/logs/swelk/BLOCK/base/4_1_cts.log      CTS: clock nets found (CTS-0008, once), each clock
#                                               net's sinks (CTS-0010, one line a net) and the clock
#                                               buffers created (CTS-0018, one line a net, summed)
#   orfs/logs/swelk/BLOCK/base/3_3_place_gp.log port buffers (RSZ-0027, RSZ-0028, once each), the
#                                               resizer's fanout violations and buffers in
#                                               timing-driven placement (RSZ-0035, RSZ-0038, summed)
#   orfs/logs/swelk/BLOCK/base/3_4_place_resized.log the resize step's repair_design: cells resized
#                                               and buffers inserted (its table's final row, once)
#   orfs/logs/swelk/BLOCK/base/2_1_floorplan.log tie cells of repair_tie_fanout (RSZ-0042, summed)
#   orfs/logs/swelk/BLOCK/base/6_report.json    the flow's final report: utilisation, instance area
#                                               (tap cells in, fill cells out), core area; the
#                                               utilisation must be the area over the core area
#   sta.rpt                                     scripts/block/sta.tcl's report: the worst (least)
#                                               setup and hold slack of each core corner, the limit
#                                               counts, the drivers without parasitics
#   drc/6_final_BLOCK_full.lyrdb                the DRC verdict of scripts/drc/gate.tcl (the cells' gate)
#   lvs/6_final.log                             the LVS verdict of scripts/block/lvs_gate.tcl
# The table's form is fixed: a header "| figure | value | from |", its rule, then one row a figure in
# the order printed here. -check passes only when README's section holds one such table whose rows
# equal these to the character (the same figures, values, sources and order); otherwise it lists
# each stale, unknown, missing or repeated row and exits 1. Exit 1 also when a source cannot be read.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::table
package require json

namespace eval figures {
    variable here [file dirname [file normalize [info script]]]
    variable header "| figure | value | from |"
    variable rule "|---|---|---|"
}

proc figures::slurp {path} {
    if {![file exists $path]} { error "no file $path" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

# Every match of RE (one group: a number) in TEXT, as a list of the numbers.
proc figures::numbers {re text} {
    set out {}
    foreach {- n} [regexp -all -inline -line $re $text] { lappend out $n }
    return $out
}
proc figures::once {re text what} {
    set n [numbers $re $text]
    if {[llength $n] != 1} { error "$what: [llength $n] lines, expected one" }
    return [lindex $n 0]
}
proc figures::sum {re text what} {
    set n [numbers $re $text]
    if {![llength $n]} { error "$what: no line" }
    return [tcl::mathop::+ {*}$n]
}

# The routed DEF: instances of each cell of the list.
proc figures::def_rows {path} {
    set t [slurp $path]
    if {![regexp {\nCOMPONENTS (\d+) ;(.*?)\nEND COMPONENTS} $t - n comps]} { error "$path has no COMPONENTS section" }
    set cells [swelk::table::cellnames]
    set count [dict create]
    foreach c $cells { dict set count $c 0 }
    set seen 0
    foreach {- inst master} [regexp -all -inline -line {^\s*- (\S+) (\S+)} $comps] {
        if {![dict exists $count $master]} { error "$path: instance $inst is a $master, not a cell of cells/cells.tsv" }
        dict incr count $master
        incr seen
    }
    if {$seen != $n} { error "$path: COMPONENTS $n, $seen read" }
    set rows {}
    foreach c $cells { lappend rows [list "routed instances of $c" [dict get $count $c] 6_final.def] }
    return $rows
}

proc figures::cts_rows {path} {
    set t [slurp $path]
    set f [file tail $path]
    set nets [once {\[INFO CTS-0008\] TritonCTS found (\d+) clock nets\.$} $t "$f CTS-0008"]
    set sinks [regexp -all -inline -line {\[INFO CTS-0010\]\s+Clock net "([^"]+)" has (\d+) sinks\.$} $t]
    if {[llength $sinks] / 3 != $nets} { error "$f: [expr {[llength $sinks] / 3}] CTS-0010 lines for $nets clock net(s)" }
    set bufs [numbers {\[INFO CTS-0018\]\s+Created (\d+) clock buffers\.$} $t]
    if {[llength $bufs] != $nets} { error "$f: [llength $bufs] CTS-0018 lines for $nets clock net(s)" }
    set rows [list [list "clock nets found by CTS" $nets "$f CTS-0008"]]
    foreach {- net n} $sinks { lappend rows [list "sinks of clock net $net" $n "$f CTS-0010"] }
    lappend rows [list "clock buffers created by CTS" [tcl::mathop::+ 0 {*}$bufs] "$f CTS-0018"]
    return $rows
}

proc figures::place_rows {gp rs fp} {
    set t [slurp $gp]
    set g [file tail $gp]
    set rows {}
    lappend rows [list "input port buffers" [once {\[INFO RSZ-0027\] Inserted (\d+) \S+ input buffers\.$} $t "$g RSZ-0027"] "$g RSZ-0027"]
    lappend rows [list "output port buffers" [once {\[INFO RSZ-0028\] Inserted (\d+) \S+ output buffers\.$} $t "$g RSZ-0028"] "$g RSZ-0028"]
    lappend rows [list "fanout violations found by the resizer in placement" [sum {\[INFO RSZ-0035\] Found (\d+) fanout violations\.$} $t "$g RSZ-0035"] "$g RSZ-0035"]
    lappend rows [list "buffers inserted by the resizer in placement" [sum {\[INFO RSZ-0038\] Inserted (\d+) buffers in \d+ nets\.$} $t "$g RSZ-0038"] "$g RSZ-0038"]
    # The resize step's repair_design: its table's final row (area, resized, buffers, nets, remaining).
    set t [slurp $rs]
    set g [file tail $rs]
    set fin [regexp -all -inline -line {^\s*final \|\s*[-+0-9.]+% \|\s*(\d+) \|\s*(\d+) \|\s*\d+ \|\s*\d+\s*$} $t]
    if {[llength $fin] != 3} { error "$g: [expr {[llength $fin] / 3}] final rows of repair_design's table, expected one" }
    lappend rows [list "cells resized by the resize step's repair_design" [lindex $fin 1] "$g final row"]
    lappend rows [list "buffers inserted by the resize step's repair_design" [lindex $fin 2] "$g final row"]
    set t [slurp $fp]
    set g [file tail $fp]
    lappend rows [list "tie cells inserted by repair_tie_fanout" [sum {\[INFO RSZ-0042\] Inserted (\d+) tie \S+ instances\.$} $t "$g RSZ-0042"] "$g RSZ-0042"]
    return $rows
}

proc figures::report_rows {path} {
    set t [slurp $path]
    if {[catch {json::json2dict $t} d] || [catch {dict size $d}]} { error "$path does not parse as a JSON object" }
    set rows {}
    foreach {key what fmt unit} {
        finish__design__instance__utilization "core utilisation" %.2f %
        finish__design__instance__area "instance area (tap cells in, fill cells out)" %.2f um2
        finish__design__core__area "core area" %.2f um2
    } {
        if {![dict exists $d $key]} { error "$path has no $key" }
        set v [dict get $d $key]
        if {![string is double -strict $v]} { error "$path: $key is '$v', not a number" }
        set m($key) $v
        if {$unit eq "%"} { set v [expr {100.0 * $v}] }
        lappend rows [list $what "[format $fmt $v] $unit" "6_report.json $key"]
    }
    # The report states finish__design__instance__area twice (fill cells in, then out); the JSON
    # reader keeps the last. It must be the one of the utilisation.
    set u $m(finish__design__instance__utilization)
    if {$m(finish__design__core__area) <= 0 || abs($m(finish__design__instance__area) / $m(finish__design__core__area) - $u) > 1e-4 * abs($u)} {
        error "$path: the utilisation $u is not the instance area $m(finish__design__instance__area) over the core area $m(finish__design__core__area)"
    }
    return $rows
}

# sta.rpt: every line one of corner, path, limit, annotation; the last "end".
proc figures::sta_rows {path} {
    set lines {}
    foreach l [split [slurp $path] "\n"] {
        if {[string trim $l] ne "" && [string index $l 0] ne "#"} { lappend lines $l }
    }
    if {[lindex $lines end] ne "end"} { error "$path is cut short (no final 'end' line)" }
    set worst [dict create]
    set limits [dict create]
    set corners {}
    set annotation ""
    foreach l [lrange $lines 0 end-1] {
        set r [split $l "\t"]
        switch -- [lindex $r 0]/[llength $r] {
            corner/8 { lappend corners [lindex $r 1] }
            path/6 {
                lassign $r - c side - - s
                if {$side ni {setup hold} || ![string is double -strict $s]} { error "$path: unparsed line '$l'" }
                if {![dict exists $worst "$c $side"] || $s < [dict get $worst "$c $side"]} { dict set worst "$c $side" $s }
            }
            limit/4 {
                lassign $r - c kind n
                if {![string is integer -strict $n]} { error "$path: unparsed line '$l'" }
                dict set limits "$c $kind" $n
            }
            annotation/3 {
                if {![string is integer -strict [lindex $r 1]] || ![string is integer -strict [lindex $r 2]]} { error "$path: unparsed line '$l'" }
                set annotation "[lindex $r 1] unannotated, [lindex $r 2] partial"
            }
            default { error "$path: unparsed line '$l'" }
        }
    }
    set rows {}
    foreach c [swelk::table::corners] {
        if {$c ni $corners} { error "$path has no corner $c" }
        foreach side {setup hold} {
            if {![dict exists $worst "$c $side"]} { error "$path has no $side path at $c" }
            lappend rows [list "worst $side slack, $c" "[format %.3f [dict get $worst "$c $side"]] ns" sta.rpt]
        }
    }
    foreach {kind what} {max_slew "max transition violations" max_capacitance "max capacitance violations"
                         max_fanout "max fanout violations (OpenSTA)" fanout_pins "nets over the max fanout (load pins counted)"} {
        foreach c [swelk::table::corners] {
            if {![dict exists $limits "$c $kind"]} { error "$path has no $kind line at $c" }
            lappend rows [list "$what, $c" [dict get $limits "$c $kind"] sta.rpt]
        }
    }
    if {$annotation eq ""} { error "$path has no annotation line" }
    lappend rows [list "drivers without parasitics" $annotation sta.rpt]
    return $rows
}

# The verdict of a gate (GATE, a path from scripts/) on its arguments ARGS (the report first): its
# PASS line, or the FAIL line that gives the verdict (PATTERNS: pass regexp, value; fail regexp,
# value with \1). Any other failure (a missing or garbled report, a DRC run that did not run the
# whole deck) is an error: the gate's whole output says which.
proc figures::verdict {gate args_ pass pvalue fail fvalue} {
    variable here
    set rc [catch {exec tclsh [file join $here .. $gate] {*}$args_ 2>@1} out]
    if {!$rc && [regexp -line $pass $out]} { return $pvalue }
    if {$rc && [regexp -line $fail $out - n] && [llength [regexp -all -line -inline {^\S+ FAIL: } $out]] == 1} {
        return [string map [list \\1 $n] $fvalue]
    }
    error "[file tail $gate] on [lindex $args_ 0]: $out"
}
proc figures::signoff_rows {dir block} {
    set drc [verdict drc/gate.tcl [list [file join $dir drc 6_final_${block}_full.lyrdb] $block] \
        "^DRC PASS: $block: 0 violations" 0 "^DRC FAIL: $block: (\\d+) violations: " {\1}]
    set lvs [verdict block/lvs_gate.tcl [list [file join $dir lvs 6_final.log]] \
        {^LVS PASS: netlists match} match {^LVS FAIL: netlists (don't) match} "no match"]
    return [list [list "DRC violations (run_drc.py --no_density)" $drc "drc lyrdb, drc/gate.tcl"] \
                 [list "LVS (run_lvs.py, deep)" $lvs "lvs/6_final.log, lvs_gate.tcl"]]
}

# Every row of the build in DIR (the block's run folder).
proc figures::build_rows {dir block} {
    set res [file join $dir orfs results swelk $block base]
    set logs [file join $dir orfs logs swelk $block base]
    return [concat [def_rows [file join $res 6_final.def]] \
        [cts_rows [file join $logs 4_1_cts.log]] \
        [place_rows [file join $logs 3_3_place_gp.log] [file join $logs 3_4_place_resized.log] [file join $logs 2_1_floorplan.log]] \
        [report_rows [file join $logs 6_report.json]] \
        [sta_rows [file join $dir sta.rpt]] \
        [signoff_rows $dir $block]]
}

proc figures::markdown {rows} {
    variable header; variable rule
    set out [list $header $rule]
    foreach r $rows { lappend out "| [join $r { | }] |" }
    return [join $out "\n"]
}

# The table of README's section "The routed block: BLOCK": its rows, each {figure value from}.
proc figures::readme_rows {path block} {
    variable header; variable rule
    set lines [split [slurp $path] "\n"]
    set head "## The routed block: $block"
    set i [lsearch -exact $lines $head]
    if {$i < 0} { error "$path has no section '$head'" }
    set sec {}
    foreach l [lrange $lines [expr {$i + 1}] end] {
        if {[string match "## *" $l]} break
        lappend sec $l
    }
    set at [lsearch -all -exact $sec $header]
    if {[llength $at] != 1} { error "$path: the section '$head' holds [llength $at] tables headed '$header', expected one" }
    set at [lindex $at 0]
    if {[lindex $sec [expr {$at + 1}]] ne $rule} { error "$path: the figures' table header is not followed by '$rule'" }
    set rows {}
    foreach l [lrange $sec [expr {$at + 2}] end] {
        if {[string index $l 0] ne "|"} break
        if {![regexp {^\|([^|]*)\|([^|]*)\|([^|]*)\|$} $l - a b c]} { error "$path: unparsed row '$l'" }
        lappend rows [list [string trim $a] [string trim $b] [string trim $c]]
    }
    if {![llength $rows]} { error "$path: the figures' table has no row" }
    return $rows
}

# The differences between README's rows and the build's: a list of lines, empty when equal.
proc figures::compare {readme build} {
    set want [dict create]
    foreach r $build { dict set want [lindex $r 0] [lrange $r 1 2] }
    set have [dict create]
    set problems {}
    foreach r $readme {
        lassign $r name value from
        if {[dict exists $have $name]} { lappend problems "repeated row: $name"; continue }
        dict set have $name 1
        if {![dict exists $want $name]} { lappend problems "unknown figure: '$name' (no such figure of the build)"; continue }
        lassign [dict get $want $name] v f
        if {$value ne $v} { lappend problems "stale: $name: README '$value', build '$v'" }
        if {$from ne $f} { lappend problems "source: $name: README '$from', build '$f'" }
    }
    foreach r $build {
        if {![dict exists $have [lindex $r 0]]} { lappend problems "missing row: [lindex $r 0] (build '[lindex $r 1]')" }
    }
    if {![llength $problems]} {
        set a [lmap r $readme { lindex $r 0 }]
        set b [lmap r $build { lindex $r 0 }]
        if {$a ne $b} { lappend problems "the rows are not in the printed order" }
    }
    return $problems
}

proc figures::main {argv} {
    set readme ""
    if {[lindex $argv 0] eq "-check"} { set readme [lindex $argv 1]; set argv [lrange $argv 2 end] }
    if {[llength $argv] != 2} {
        puts stderr "usage: figures.tcl ?-check README? BLOCKDIR BLOCK"; exit 2
    }
    lassign $argv dir block
    if {[catch {build_rows $dir $block} rows]} { puts "FIGURES FAIL: cannot read the build: $rows"; exit 1 }
    if {$readme eq ""} { puts [markdown $rows]; return }
    if {[catch {readme_rows $readme $block} have]} { puts "FIGURES FAIL: $have"; exit 1 }
    set problems [compare $have $rows]
    if {[llength $problems]} {
        foreach p $problems { puts $p }
        puts "FIGURES FAIL: [llength $problems] difference(s) between $readme's table and the build in $dir (make block-figures prints the build's)"
        exit 1
    }
    puts "FIGURES PASS: the [llength $rows] rows of $readme's table of $block equal the build in $dir"
}
figures::main $argv
