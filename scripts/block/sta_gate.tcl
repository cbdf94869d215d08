# STA gate of the block (Swelk specification, §7 and §10: setup and hold slack at least 0 at typ
# and at slow). Reads the report of scripts/block/sta.tcl:
#   tclsh scripts/block/sta_gate.tcl REPORT
# Passes only when the report is complete (last line "end"), every line parses, every core corner
# of tech/corners.tsv is there with its Liberty file and its RC, each corner has at least one setup
# and one hold path, every driver has parasitics, no limit is violated, and the worst (least) slack
# of each corner and side is at least 0. Prints each worst slack; exits 1 with the reasons otherwise.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::table

proc fail {msg} { puts "STA FAIL: $msg"; exit 1 }
# The least of a list of numbers (the worst slack).
proc least {values} {
    set w [lindex $values 0]
    foreach v [lrange $values 1 end] { if {$v < $w} { set w $v } }
    return $w
}

if {[llength $argv] != 1} { puts stderr "usage: block_sta_gate.tcl REPORT"; exit 2 }
set path [lindex $argv 0]
if {![file exists $path]} { fail "no report $path" }
set f [open $path r]; set text [read $f]; close $f

set rows {}
foreach line [split $text "\n"] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    lappend rows [split $line "\t"]
}
if {![llength $rows] || [lindex $rows end] ne "end"} { fail "$path is cut short (no final 'end' line)" }

set corners [swelk::table::corners]
set problems {}
set seen [dict create]
set slacks [dict create]
set where [dict create]
set annotation ""
foreach r [lrange $rows 0 end-1] {
    set kind [lindex $r 0]
    switch -- $kind {
        corner {
            if {[llength $r] != 8} { fail "unparsed line: [join $r { }]" }
            lassign $r - c - lib - rc - spef
            dict set seen $c [list $lib $rc]
        }
        path {
            if {[llength $r] != 6} { fail "unparsed line: [join $r { }]" }
            lassign $r - c side from to slack
            if {$side ni {setup hold}} { fail "unparsed line: [join $r { }]" }
            if {![string is double -strict $slack]} { fail "slack '$slack' is not a number: [join $r { }]" }
            dict lappend slacks "$c $side" $slack
            dict lappend where "$c $side" "$from -> $to"
        }
        limit {
            if {[llength $r] != 4 || ![string is integer -strict [lindex $r 3]]} { fail "unparsed line: [join $r { }]" }
            lassign $r - c what n
            dict set seen "$c limit $what" $n
        }
        annotation {
            if {[llength $r] != 3} { fail "unparsed line: [join $r { }]" }
            set annotation [lrange $r 1 2]
        }
        default { fail "unparsed line: [join $r { }]" }
    }
}

if {$annotation eq ""} { lappend problems "no parasitic annotation line" } elseif {$annotation ne {0 0}} {
    lappend problems "drivers without parasitics (unannotated, partial): $annotation"
}
foreach c $corners {
    if {![dict exists $seen $c]} { lappend problems "corner $c missing"; continue }
    lassign [dict get $seen $c] lib rc
    if {$lib ne [swelk::table::corner $c liberty]} { lappend problems "corner $c read $lib, not [swelk::table::corner $c liberty]" }
    if {$rc ne [swelk::table::corner $c rc]} { lappend problems "corner $c timed with RC $rc, not [swelk::table::corner $c rc]" }
    foreach what {max_slew max_capacitance max_fanout fanout_pins} {
        if {![dict exists $seen "$c limit $what"]} { lappend problems "corner $c: no $what check"; continue }
        set n [dict get $seen "$c limit $what"]
        if {$n != 0} { lappend problems "corner $c: $n $what violation(s)" }
    }
    foreach side {setup hold} {
        if {![dict exists $slacks "$c $side"]} { lappend problems "corner $c: no $side path"; continue }
        set vals [dict get $slacks "$c $side"]
        set w [least $vals]
        set at [lindex [dict get $where "$c $side"] [lsearch -exact $vals $w]]
        puts [format "STA %-5s %-5s worst slack %s ns (%s) over %d path(s)" $c $side $w $at [llength $vals]]
        if {$w < 0} { lappend problems "corner $c: $side slack $w ns < 0 ($at)" }
    }
}
dict for {k v} $seen {
    set c [lindex $k 0]
    if {$c ni $corners} { lappend problems "corner $c is not a core corner of tech/corners.tsv" }
}
if {[llength $problems]} { fail [join $problems "; "] }
set all {}
dict for {k v} $slacks { lappend all {*}$v }
puts "STA PASS: worst slack [least $all] ns over [llength $corners] corners ([join $corners {, }])"
