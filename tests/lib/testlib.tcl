# swelk test library: cases, expected failures, evidence for the unmet list.
#
# A test file (tests/<level>/*.tcl) calls
#   case NAME ?-items {ID ...}? ?-needs {NAME ...}? BODY
# BODY passes when it returns and fails when it raises an error (its message is the reason).
# The items named are rows of the specification's items.tsv: a passing case is this run's
# evidence for them, a failing one is their reason on the unmet list. -needs names cases of the
# same file whose state this one reads: it runs after them, with the variables they kept, and
# fails without running when one of them failed.
#   keep VAR ...        (in a BODY) stores the variables' values in the case's run folder; a case
#                       that needs this one gets them back before its body runs.
#   work ?NAME ...?     the case's own run folder (or a path inside it); nothing else is written.
#   must_fail SCRIPT    runs SCRIPT (a gate on a damaged or garbled input) and raises an error
#                       unless the gate reported a failure.
#   gate ARGS           runs a gate command (exec), returns its output, raises on non-zero exit.
#   figure ID VALUE LIMIT MET NOTE
#                       (in a BODY) records a figure of this run (the unmet list's "figure not
#                       yet met", specification §13): a row of the case's run folder's figures.tsv,
#                       which the runner gathers into $BUILD/figures.tsv after the run. MET is 1 when
#                       the figure meets its limit, 0 when not; the unmet list prints the rows with 0.
#                       A figure whose target is missed is recorded, and the case that records it
#                       passes: the miss is on the unmet list without failing the run. Evidence for
#                       the item (a passing case that names it) stays for a case that checks the met
#                       target.
#
# tests/run.tcl sources each test file once with mode "list", in which `case` only records the
# case; then a worker (tests/lib/worker.tcl, one tclsh a case) sources the file again with mode
# "one", in which only case number `only` runs, in its run folder `dir`, and the worker ends.
namespace eval swelk::test {
    variable results {}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable build [file normalize [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : [file join $root build]}]]
    variable current_file ""
    variable mode list
    variable cases {}
    variable count 0
    variable only 0
    variable want ""
    variable dir ""
    variable needed {}
    variable kept {}
}

proc swelk::test::case {name args} {
    variable mode; variable count; variable cases; variable current_file; variable only
    if {![llength $args]} { error "case '$name' has no body" }
    set body [lindex $args end]
    set opts [lrange $args 0 end-1]
    if {[llength $opts] % 2} { error "case '$name': an option without its value: $opts" }
    set items {}
    set needs {}
    foreach {k v} $opts {
        switch -- $k {
            -items { set items $v }
            -needs { set needs $v }
            default { error "case '$name': unknown option '$k' (-items, -needs)" }
        }
    }
    incr count
    if {$mode eq "list"} {
        lappend cases [dict create file $current_file index $count name $name items $items needs $needs]
    } elseif {$mode eq "one" && $count == $only} {
        run_one $name $items $body
    }
}

# The worker's case: restores what the needed cases kept, runs BODY, writes the result and ends
# the process (the rest of the file is not sourced).
proc swelk::test::run_one {name items body} {
    variable want; variable dir; variable needed; variable only
    set t0 [clock milliseconds]
    set ok 0
    if {$name ne $want} {
        set reason "case $only of the file is '$name' in the worker, '$want' in the runner's list"
    } elseif {[catch {foreach d $needed { restore $d }} err]} {
        set reason "the state of a needed case could not be read: $err"
    } elseif {[catch {uplevel #0 $body} err]} {
        set reason [string map {"\n" " | "} $err]
    } else {
        set ok 1
        set reason ""
    }
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    write_atomic [file join $dir result.tcl] [list name $name ok $ok reason $reason items $items time $dt]
    flush stdout
    exit 0
}

proc swelk::test::write_atomic {path text} {
    set f [open $path.tmp w]; puts $f $text; close $f
    file rename -force $path.tmp $path
}

proc swelk::test::keep {args} {
    variable mode; variable dir; variable kept
    if {$mode ne "one"} { error "keep: only a case's body keeps variables" }
    foreach v $args {
        upvar #0 $v x
        if {![info exists x] || [array exists x]} { error "keep: $v is not a variable with a value" }
        dict set kept [regsub {^::} $v ""] $x
    }
    write_atomic [file join $dir keep.tcl] $kept
}

# Sets the variables that the case run in folder D kept.
proc swelk::test::restore {d} {
    set p [file join $d keep.tcl]
    if {![file exists $p]} return
    set f [open $p r]; set kept [read $f]; close $f
    if {[catch {dict size $kept}]} { error "$p is not a list of names and values" }
    dict for {v x} $kept { set ::$v $x }
}

proc swelk::test::work {args} {
    variable dir
    if {$dir eq ""} { error "work: no run folder (cases run under tests/run.tcl)" }
    return [file join $dir {*}$args]
}

proc swelk::test::figure {id value limit met note} {
    variable mode
    if {$mode ne "one"} { error "figure: only a case's body records figures" }
    if {![regexp {^[A-Za-z0-9_.]+$} $id]} { error "figure: id '$id' is not an item-like name" }
    foreach {k v} [list value $value limit $limit note $note] {
        if {[string trim $v] eq "" || [regexp {[\t\n\r]} $v]} { error "figure $id: $k '$v' is empty or holds a tab or a line break" }
    }
    if {$met ni {0 1}} { error "figure $id: met is '$met', not 0 or 1" }
    set f [open [work figures.tsv] a]
    puts $f [join [list $id $value $limit $met $note] "\t"]
    close $f
}

proc swelk::test::gate {args} {
    return [exec {*}$args 2>@1]
}

# Runs a gate that must report a failure. Returns the gate's output.
proc swelk::test::must_fail {args} {
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return $out }
        error "gate did not run: $out"
    }
    error "gate passed where it must fail: [string range $out 0 400]"
}

proc swelk::test::root {} { variable root; return $root }
proc swelk::test::build {} { variable build; return $build }

namespace eval swelk::test { namespace export case keep work gate must_fail root build figure }

# --- Damaged copies -----------------------------------------------------------------------------
# A planted bug is a patch (tests/patches/) applied to a copy of the sources, never to the tree.

# Copies the sources a cell build needs (cells, lib, scripts, tech) into DEST (made afresh).
proc swelk::test::copy_tree {dest} {
    file delete -force $dest
    file mkdir $dest
    foreach d {cells lib scripts tech} { file copy [file join [root] $d] [file join $dest $d] }
    return $dest
}

# Applies tests/patches/NAME to the copy in DEST; the patch must say it is a deliberate test bug.
proc swelk::test::apply_patch {dest name} {
    set p [file join [root] tests patches $name]
    set f [open $p r]; set head [read $f 400]; close $f
    if {![string match -nocase "*deliberate test bug*" $head]} { error "$name does not say it is a deliberate test bug" }
    exec patch -s -p1 -d $dest -i $p 2>@1
}

# Draws CELL from the sources in TREE with Magic into OUTDIR; returns OUTDIR/CELL.gds.
proc swelk::test::build_layout {tree cell outdir} {
    file delete -force $outdir
    file mkdir $outdir
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $outdir
    set ::env(SWELK_CELL) $cell
    set ::env(SWELK_OUT) .
    set err [catch {exec magic -dnull -noconsole -rcfile $rc [file join $tree scripts layout layout.tcl] > layout.log 2>@1} msg]
    cd $here
    set gds [file join $outdir $cell.gds]
    if {$err || ![file exists $gds]} { error "layout of $cell in $tree failed: $msg" }
    return $gds
}

namespace eval swelk::test { namespace export copy_tree apply_patch build_layout }
