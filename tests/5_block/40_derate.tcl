# The SDC's derates reach the sign-off STA of the routed block, each with its sense: the late
# derate on setup and the early derate on hold, at every corner. The block is timed three times:
# with the SDC's derates, with none, and with each derate's distance from 1 doubled; the slack
# change of the doubled run must be twice the first (within 2 %).
package require swelk::table
namespace eval derate_tests {
    variable R [swelk::test::root]
    variable B [swelk::test::build]
    variable T [swelk::test::work derate]
    file mkdir $T
    proc slurp {p} { if {![file exists $p]} { error "no $p (run make block first)" }; set f [open $p r]; set t [read $f]; close $f; return $t }
    # Times the routed block under SDC text; returns a dict "corner side" -> worst slack.
    proc timed {name sdc} {
        variable R; variable B; variable T
        set res [file join $B block orfs results swelk rowcells base]
        set p [file join $T $name.sdc]
        set f [open $p w]; puts -nonewline $f $sdc; close $f
        set rpt [file join $T $name.rpt]
        file delete $rpt
        exec env BLOCK_NETLIST=[file join $res 6_final.v] BLOCK_SPEF=[file join $res 6_final.spef] BLOCK_TOP=rowcells \
            BLOCK_SDC=$p BLOCK_LIBDIR=[file join $R liberty] BLOCK_REPORT=$rpt \
            sta -no_init -no_splash -exit [file join $R scripts block sta.tcl] > [file join $T $name.log] 2>@1
        set w [dict create]
        foreach l [split [slurp $rpt] "\n"] {
            set r [split $l "\t"]
            if {[lindex $r 0] ne "path"} continue
            # A path into a latch's data pin that borrows time is reported with a slack of exactly 0
            # (OpenSTA's time borrowing), whatever the derates: it cannot show them, so it is left
            # out here (the STA gate judges it).
            if {[lindex $r 5] == 0} continue
            set k "[lindex $r 1] [lindex $r 2]"
            if {![dict exists $w $k] || [lindex $r 5] < [dict get $w $k]} { dict set w $k [lindex $r 5] }
        }
        return $w
    }
}

case "Block STA: the derates are applied, late on setup and early on hold, at every corner" {
    set sdc [derate_tests::slurp [file join $derate_tests::R blocks rowcells rowcells.sdc]]
    set none [regsub -all -line {^\s*set_timing_derate\s.*$} $sdc ""]
    set doubled {}
    foreach l [split $sdc "\n"] {
        if {[regexp {^(\s*set_timing_derate\s+-(?:early|late)\s+)([0-9.]+)(\s.*)$} $l - a v b]} {
            set l "$a[expr {2.0 * $v - 1.0}]$b"
        }
        lappend doubled $l
    }
    set s1 [derate_tests::timed as_is $sdc]
    set s0 [derate_tests::timed none $none]
    set s2 [derate_tests::timed doubled [join $doubled "\n"]]
    foreach c [swelk::table::corners] {
        foreach side {setup hold} {
            set k "$c $side"
            foreach s [list $s0 $s1 $s2] { if {![dict exists $s $k]} { error "no $side slack at $c" } }
            set d1 [expr {[dict get $s0 $k] - [dict get $s1 $k]}]
            set d2 [expr {[dict get $s0 $k] - [dict get $s2 $k]}]
            if {$d1 <= 0} { error "$k: the derates do not reduce the slack ($d1 ns)" }
            if {abs($d2 / $d1 - 2.0) > 0.04} { error "$k: doubling the derate changes the slack by [format %.4f $d2] ns, not twice [format %.4f $d1] ns" }
            puts [format "      %-5s %-5s slack %.4f ns with the derates, %.4f ns without" $c $side [dict get $s1 $k] [dict get $s0 $k]]
        }
    }
}
