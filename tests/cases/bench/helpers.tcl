# Helpers of the bench tests (tests/4_cells/30_pex_sim.tcl ... 70_datasheet.tcl): they run a gate and
# judge its lines, and they make damaged copies of Liberty files, models, netlists and datasheets.
# Every copy is written in the case's run folder (bench/); nothing in the tree is changed.
package require swelk::table

namespace eval benchtest {
    variable root [swelk::test::root]
    variable build [swelk::test::build]
    variable work [swelk::test::work bench]
    variable n 0
}

proc benchtest::readfile {p} { set f [open $p r]; set d [read $f]; close $f; return $d }
proc benchtest::writefile {p d} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $d; close $f; return $p }

# A fresh folder under the work folder.
proc benchtest::dir {name} {
    variable work
    set d [file join $work $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Runs scripts/SCRIPT with ARGS; returns {exit-status output}. A gate that could not be started is
# an error.
proc benchtest::run {script args} {
    variable root
    set rc [catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} out opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { error "$script did not run: $out" }
    return [list $rc $out]
}

# The gate must pass; returns its output.
proc benchtest::passes {script args} {
    lassign [run $script {*}$args] rc out
    if {$rc} { error "$script failed: [fails_of $out]" }
    return $out
}

# The gate must fail. Every FAIL line must match one of PATTERNS (glob) and each pattern must match
# at least one FAIL line, but for a pattern written with a leading "?", which FAIL lines may match
# and need not; with PATTERNS "ERROR" the gate must stop with an ERROR line instead.
proc benchtest::fails {patterns script args} {
    lassign [run $script {*}$args] rc out
    if {!$rc} { error "$script passed where it must fail: [string range $out 0 400]" }
    set lines [lsearch -all -inline -regexp [split $out "\n"] {^(FAIL|\S+: ERROR)}]
    if {$patterns eq "ERROR"} {
        if {![llength [lsearch -all -inline -glob $lines "*: ERROR*"]]} { error "$script failed without an ERROR line: $out" }
        return $out
    }
    foreach l $lines {
        set ok 0
        foreach p $patterns { if {[string match [string trimleft $p ?] $l]} { set ok 1 } }
        if {!$ok} { error "unexpected failure: $l" }
    }
    foreach p $patterns {
        if {[string index $p 0] eq "?"} continue
        if {![llength [lsearch -all -inline -glob $lines $p]]} { error "no failure matches '$p': [join $lines { | }]" }
    }
    return $out
}

proc benchtest::fails_of {out} {
    return [join [lsearch -all -inline -regexp [split $out "\n"] {^(FAIL|\S+: ERROR)}] " | "]
}

# ----------------------------------------------------------------------------------------------
# Liberty text edits, within one cell's group (from "cell (CELL)" to the next cell or the end).
proc benchtest::cell_span {text cell} {
    if {![regexp -indices "\n\\s*cell \\(\"?$cell\"?\\)" $text m]} { error "no cell $cell in the Liberty text" }
    set s [lindex $m 0]
    if {[regexp -start [expr {[lindex $m 1] + 1}] -indices "\n\\s*cell \\(" $text m2]} { set e [lindex $m2 0] } else { set e [string length $text] }
    return [list $s $e]
}

# Applies CMD (a command prefix taking and returning text) to the span of CELL in TEXT.
proc benchtest::in_cell {cell cmd text} {
    lassign [cell_span $text $cell] s e
    set sub [string range $text $s [expr {$e - 1}]]
    set new [{*}$cmd $sub]
    if {$new eq $sub} { error "the edit changed nothing" }
    return "[string range $text 0 [expr {$s - 1}]]$new[string range $text $e end]"
}

# Sets entry (SI, LI) (counted from 1) of the first table TYPE of the span to VALUE.
proc benchtest::set_entry {type si li value sub} {
    if {![regexp -indices "\\m$type \\(" $sub m]} { error "no table $type" }
    set v [string first "values (" $sub [lindex $m 1]]
    set e [string first ");" $sub $v]
    set body [string range $sub $v $e]
    set rows [regexp -all -inline {"[^"]*"} $body]
    set row [string trim [lindex $rows [expr {$si - 1}]] "\""]
    set nums [split [string map {" " ""} $row] ","]
    lset nums [expr {$li - 1}] $value
    set newrow "\"[join $nums {, }]\""
    set k 0; set out ""; set pos 0
    foreach r $rows {
        set i [string first $r $body $pos]
        append out [string range $body $pos [expr {$i - 1}]]
        append out [expr {[incr k] == $si ? $newrow : $r}]
        set pos [expr {$i + [string length $r]}]
    }
    append out [string range $body $pos end]
    return "[string range $sub 0 [expr {$v - 1}]]$out[string range $sub [expr {$e + 1}] end]"
}

# Multiplies every entry of the first table TYPE of the span by F.
proc benchtest::scale_table {type f sub} {
    if {![regexp -indices "\\m$type \\(" $sub m]} { error "no table $type" }
    set v [string first "values (" $sub [lindex $m 1]]
    set e [string first ");" $sub $v]
    set body [string range $sub $v $e]
    set new [regsub -all {[0-9][0-9.eE+-]*} [string range $body 8 end] {[format %.6g [expr {\0 * $f}]]}]
    set new "values ([subst -nobackslashes -novariables $new]"
    return "[string range $sub 0 [expr {$v - 1}]]$new[string range $sub [expr {$e + 1}] end]"
}

# Swaps the names of two group types (for example cell_rise and cell_fall) in the span.
proc benchtest::swap_groups {a b sub} {
    set sub [regsub -all "\\m$a \\(" $sub "@SWAP@ ("]
    set sub [regsub -all "\\m$b \\(" $sub "$a ("]
    return [string map [list "@SWAP@ (" "$b ("] $sub]
}

# Sets the first simple attribute NAME of the span (after the text AFTER, if given) to VALUE.
proc benchtest::set_attr {name value after sub} {
    set start 0
    if {$after ne ""} {
        set start [string first $after $sub]
        if {$start < 0} { error "no '$after'" }
    }
    if {![regexp -start $start -indices "(?n)^(\\s*$name\\s*:\\s*)(\[^;\]*);" $sub m - v]} { error "no attribute $name" }
    return "[string range $sub 0 [expr {[lindex $v 0] - 1}]]$value[string range $sub [expr {[lindex $v 1] + 1}] end]"
}

# The first simple attribute NAME of the span (after AFTER).
proc benchtest::get_attr {name after sub} {
    set start 0
    if {$after ne ""} { set start [string first $after $sub] }
    if {![regexp -start $start "(?n)^\\s*$name\\s*:\\s*(\[^;\]*);" $sub -> v]} { error "no attribute $name" }
    return [string trim $v "\" "]
}

# A copy of the committed Liberty files in a fresh folder; EDITS is a list of {corner cmd}: cmd is
# applied to the whole text of that corner's file.
proc benchtest::libcopy {name edits} {
    variable root
    set d [dir $name]
    foreach corner [swelk::table::corners] {
        set f [swelk::table::corner $corner liberty]
        set t [readfile [file join $root liberty $f]]
        foreach e $edits {
            lassign $e c cmd
            if {$c eq $corner} { set t [{*}$cmd $t] }
        }
        writefile [file join $d $f] $t
    }
    return $d
}

# ----------------------------------------------------------------------------------------------
# Just past the §10 limit (5 % or 2 ps, whichever is larger, of the reference R): the value V that
# a tested figure must take so that |X - R| just exceeds the limit, where X is the simulated value
# and R the reference that the gate judges against (the Liberty's or the model's), on SIDE above
# or below X. MARGIN (ns) is "a little".
proc benchtest::past {x side {margin 0.0001}} {
    if {$side eq "above"} { return [expr {max($x / 0.95, $x + 0.002) + $margin}] }
    return [expr {min($x / 1.05, $x - 0.002) - $margin}]
}
# Just inside the limit: 90 % of the way from X to the limit.
proc benchtest::inside {x side} {
    set p [past $x $side 0.0]
    return [expr {$x + 0.9 * ($p - $x)}]
}

# The value that a gate's line "... LABEL ...: ... WHAT X ps" reports (ps -> ns).
proc benchtest::reported {out pattern what} {
    foreach l [split $out "\n"] {
        if {[string match $pattern $l] && [regexp "$what (\[-0-9.eE+\]+) ps" $l -> v]} { return [expr {$v / 1000.0}] }
    }
    error "no line '$pattern' with '$what' in the gate's output"
}

# ----------------------------------------------------------------------------------------------
# Sets simple attributes of pin PIN of CELL in a Liberty text (VALUES: a list name value ...).
# Unlike in_cell, a value equal to the one already written is no error: a base copy made with it
# may equal the committed file.
proc benchtest::set_pin_attrs {cell pin values text} {
    lassign [cell_span $text $cell] s e
    set sub [string range $text $s [expr {$e - 1}]]
    foreach {name value} $values { set sub [set_attr $name $value "pin ($pin)" $sub] }
    return "[string range $text 0 [expr {$s - 1}]]$sub[string range $text $e end]"
}

# Removes the line of the first simple attribute NAME of the span after the text AFTER.
proc benchtest::drop_attr {name after sub} {
    set start [string first $after $sub]
    if {$start < 0} { error "no '$after'" }
    if {![regexp -start $start -indices "(?n)^\\s*$name\\s*:\[^;\]*;\[^\\n\]*\\n" $sub m]} { error "no attribute $name" }
    return "[string range $sub 0 [expr {[lindex $m 0] - 1}]][string range $sub [expr {[lindex $m 1] + 1}] end]"
}
