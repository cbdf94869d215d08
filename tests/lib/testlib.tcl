# swelk test library: cases, expected failures, evidence for the unmet list.
#
# A test file (tests/<level>/*.tcl) calls
#   case NAME ?-items {ID ...}? BODY
# BODY passes when it returns and fails when it raises an error (its message is the reason).
# The items named are rows of the specification's items.tsv: a passing case is this run's
# evidence for them, a failing one is their reason on the unmet list.
#   must_fail SCRIPT    runs SCRIPT (a gate on a damaged or garbled input) and raises an error
#                       unless the gate reported a failure.
#   gate ARGS           runs a gate command (exec), returns its output, raises on non-zero exit.
namespace eval swelk::test {
    variable results {}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : [file join $root build]}]
    variable current_file ""
}

proc swelk::test::case {name args} {
    variable results
    variable current_file
    set body [lindex $args end]
    set opts [lrange $args 0 end-1]
    set items {}
    if {[dict exists $opts -items]} { set items [dict get $opts -items] }
    set t0 [clock milliseconds]
    if {[catch {uplevel #0 $body} err]} {
        set ok 0
        set reason [string map {"\n" " | "} $err]
    } else {
        set ok 1
        set reason ""
    }
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend results [list $name $ok $reason $items $current_file]
    if {$ok} {
        puts [format "PASS  %-70s %6.1fs" $name $dt]
    } else {
        puts [format "FAIL  %-70s %6.1fs" $name $dt]
        puts "      $reason"
    }
    flush stdout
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

namespace eval swelk::test { namespace export case gate must_fail root build }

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
