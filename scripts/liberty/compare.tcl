# Liberty compare gate (Swelk specification, §6.6; limit §10): every figure of the committed file lies
# within 1 % of the regenerated one, a time within 1 % or 0.0005 ns (0.5 ps); the structure (groups and
# their names, attributes and their order, index values, table sizes) and every word are identical.
# Times: the delay, transition and constraint (setup, hold) tables and the time attributes of
# swelk::liberty (max_transition, default_max_transition, min_pulse_width_high and _low).
#   tclsh scripts/liberty/compare.tcl COMMITTED REGENERATED
#   tclsh scripts/liberty/compare.tcl -dirs COMMITTED_DIR REGENERATED_DIR
#                                 (each core corner's file of tech/corners.tsv, in both folders)
# Prints each difference and exits 1 on any, or when a file is missing or does not parse.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::table
package require swelk::liberty

# Limits of the Swelk specification, §10.
set rel_limit 0.01
set time_limit 0.0005

proc within {c r is_time} {
    set d [expr {abs($c - $r)}]
    # A little room for the decimal-to-binary rounding of the written numbers only.
    set lim [expr {$::rel_limit * abs($r) * (1 + 1e-9)}]
    if {$is_time && $::time_limit * (1 + 1e-9) > $lim} { set lim [expr {$::time_limit * (1 + 1e-9)}] }
    return [expr {$d <= $lim}]
}

proc num_ok {x} { return [string is double -strict $x] }

# Compares two files; returns the list of differences (empty when they agree).
proc compare {cfile rfile} {
    set diffs {}
    foreach {f v} [list $cfile ctree $rfile rtree] {
        if {[catch {swelk::liberty::parse_file $f} t]} { return [list "cannot read: $t"] }
        set $v $t
    }
    set ce [swelk::liberty::flatten $ctree]
    set re [swelk::liberty::flatten $rtree]
    if {[llength $ce] != [llength $re]} {
        lappend diffs "structure: [llength $ce] entries committed, [llength $re] regenerated"
    }
    set n [expr {min([llength $ce], [llength $re])}]
    set figures 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $ce $i] cp ck cn cv cl
        lassign [lindex $re $i] rp rk rn rv rl
        set where "committed line $cl, regenerated line $rl"
        if {$cp ne $rp || $ck ne $rk || $cn ne $rn} {
            lappend diffs "structure: $cp $cn ($where) against $rp $rn"
            # Past a structural difference the entries no longer pair up.
            break
        }
        set gtype [lindex [split [lindex [split $cp /] end] (] 0]
        set is_time_table [expr {[lsearch -exact [concat $swelk::liberty::time_tables $swelk::liberty::constraint_tables] $gtype] >= 0}]
        switch -- $ck {
            g {
                if {$cv ne $rv} { lappend diffs "group $cn: name '$cv' against '$rv' ($where)" }
            }
            s {
                if {[num_ok $cv] && [num_ok $rv]} {
                    incr figures
                    set t [expr {[lsearch -exact $swelk::liberty::time_attrs $cn] >= 0}]
                    if {![within $cv $rv $t]} { lappend diffs "$cp $cn: $cv against $rv ($where)" }
                } elseif {$cv ne $rv} {
                    lappend diffs "$cp $cn: '$cv' against '$rv' ($where)"
                }
            }
            c {
                if {[llength $cv] != [llength $rv]} {
                    lappend diffs "$cp $cn: [llength $cv] arguments against [llength $rv] ($where)"
                    continue
                }
                if {[regexp {^index_\d$} $cn] || $cn eq "values"} {
                    if {[catch {swelk::liberty::numbers $cv} cm] || [catch {swelk::liberty::numbers $rv} rm]} {
                        lappend diffs "$cp $cn: unreadable numbers ($where)"
                        continue
                    }
                    set r 0
                    foreach crow $cm rrow $rm {
                        if {[llength $crow] != [llength $rrow]} {
                            lappend diffs "$cp $cn: row [expr {$r + 1}] has [llength $crow] values against [llength $rrow] ($where)"
                            incr r; continue
                        }
                        set k 0
                        foreach x $crow y $rrow {
                            if {$cn ne "values"} {
                                if {$x != $y} { lappend diffs "$cp $cn: index value [expr {$k + 1}] $x against $y ($where)" }
                            } else {
                                incr figures
                                if {![within $x $y $is_time_table]} {
                                    lappend diffs "$cp values\[[expr {$r + 1}],[expr {$k + 1}]\]: $x against $y ($where)"
                                }
                            }
                            incr k
                        }
                        incr r
                    }
                } else {
                    foreach x $cv y $rv {
                        if {[num_ok $x] && [num_ok $y]} {
                            incr figures
                            if {![within $x $y 0]} { lappend diffs "$cp $cn: $x against $y ($where)" }
                        } elseif {$x ne $y} {
                            lappend diffs "$cp $cn: '$x' against '$y' ($where)"
                        }
                    }
                }
            }
        }
    }
    if {$figures == 0 && ![llength $diffs]} { lappend diffs "no figure to compare" }
    set ::figures $figures
    return $diffs
}

set pairs {}
if {[lindex $argv 0] eq "-dirs" && [llength $argv] == 3} {
    foreach c [swelk::table::corners] {
        set name [swelk::table::corner $c liberty]
        lappend pairs [file join [lindex $argv 1] $name] [file join [lindex $argv 2] $name]
    }
} elseif {[llength $argv] == 2} {
    set pairs $argv
} else {
    puts stderr "usage: tclsh scripts/liberty/compare.tcl COMMITTED REGENERATED | -dirs CDIR RDIR"
    exit 2
}

set bad 0
foreach {c r} $pairs {
    set d [compare $c $r]
    if {[llength $d]} {
        incr bad
        puts "lib_compare: FAIL $c against $r: [llength $d] difference(s)"
        foreach l [lrange $d 0 49] { puts "  $l" }
        if {[llength $d] > 50} { puts "  ... and [expr {[llength $d] - 50}] more" }
    } else {
        puts "lib_compare: ok $c against $r ($::figures figures within 1 % or 0.5 ps)"
    }
}
exit [expr {$bad > 0}]
