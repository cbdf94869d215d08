# The unmet list (Swelk specification, §13). Reads the specification's items.tsv, this run's
# test results and figures, and the findings file; prints every item without passing evidence in
# this run, every figure not met, every failing case and every finding. Exit 0 when it could be
# made (whatever it holds), 1 when an input is missing or unreadable.
#   tclsh tests/lib/unmet.tcl RESULTS.tsv
set root [file normalize [file join [file dirname [info script]] .. ..]]
set items_path [file normalize [file join $root .. shared spec items.tsv]]
if {[info exists env(SWELK_ITEMS)]} { set items_path $env(SWELK_ITEMS) }
set results_path [lindex $argv 0]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]

proc lines {path} {
    if {![file readable $path]} { error "unmet: cannot read $path" }
    set f [open $path r]; set d [read $f]; close $f
    return [split [string trimright $d "\n"] "\n"]
}

# Evidence: an item is met when at least one case names it and every case that names it passed.
set pass_items [dict create]
set fail_items [dict create]
set failing {}
foreach l [lines $results_path] {
    set f [split $l "\t"]
    if {[llength $f] < 5} { error "unmet: unparsed result line: $l" }
    lassign $f name verdict items reason file
    foreach id $items {
        if {$verdict eq "pass"} { dict lappend pass_items $id $name } else { dict lappend fail_items $id $name }
    }
    if {$verdict ne "pass"} { lappend failing "$name: $reason" }
}

set rows {}
set n 0
foreach l [lrange [lines $items_path] 1 end] {
    if {[string trim $l] eq ""} continue
    set f [split $l "\t"]
    if {[llength $f] != 3} { error "unmet: unparsed items.tsv line: $l" }
    lassign $f id section what
    incr n
    if {[dict exists $fail_items $id]} {
        lappend rows "$id\t$section\t$what\tfailing: [join [dict get $fail_items $id] {; }]"
    } elseif {![dict exists $pass_items $id]} {
        lappend rows "$id\t$section\t$what\tno evidence in this run"
    }
}
if {$n == 0} { error "unmet: items.tsv holds no rows" }

# Figures: build/figures.tsv (id, value, limit, met 0/1, note), written by studies and reports.
set figs {}
set fpath [file join $build figures.tsv]
if {[file exists $fpath]} {
    foreach l [lines $fpath] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set f [split $l "\t"]
        if {[llength $f] != 5} { error "unmet: unparsed figures line: $l" }
        lassign $f id value limit met note
        if {$met ne "1"} { lappend figs "$id\t$value\tlimit $limit\t$note" }
    }
}

# Findings that a check could not act on itself (tests/findings.tsv, committed).
set finds {}
set npath [file join $root tests findings.tsv]
foreach l [lines $npath] {
    if {$l eq "" || [string index $l 0] eq "#"} continue
    lappend finds $l
}

puts "== Unmet list (Swelk specification, §13): [llength $rows] of $n items, [llength $figs] figures, [llength $failing] failing cases, [llength $finds] findings"
foreach r $rows { puts "item\t$r" }
foreach r $figs { puts "figure\t$r" }
foreach r $failing { puts "case\t$r" }
foreach r $finds { puts "finding\t$r" }
puts "== end of the unmet list"
