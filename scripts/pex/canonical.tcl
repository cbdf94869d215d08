# scripts/pex/canonical.tcl -- canonical_netlist, sourced by scripts/pex/extract.tcl (and by the
# tests of tests/4_cells/25_pex_cap.tcl).
#
# Magic writes the RC netlist's elements in an order that changes from run to run (two runs of the
# same layout gave the same devices, resistors and capacitors, each with the same nodes and values,
# in other orders and under other names). The simulations' figures then move a little with each
# build: the precharge-race study's excursion of the unkept latch at 45 ns came out 101.70 and
# 102.31 % of VDD from two builds of swtspcn_1. So the netlist is written in one order: the
# devices (X) sorted by their nodes and parameters, then the resistors (R) and the capacitors (C),
# each with its two nodes in sorted order, sorted by nodes and value; each kind numbered afresh
# from 0. Any other line in the subcircuit is an error.
proc canonical_netlist {path cell} {
    set f [open $path r]; set text [read $f]; close $f
    set head {}; set tail {}; set body {}
    set where head
    foreach l [split [string trimright $text "\n"] "\n"] {
        if {$where eq "head"} {
            lappend head $l
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set where body }
        } elseif {$where eq "body"} {
            if {[regexp -nocase {^\.ends} $l]} { lappend tail $l; set where tail } else { lappend body $l }
        } else { lappend tail $l }
    }
    if {$where ne "tail"} { error "$path: no .subckt $cell ... .ends" }
    set x {}; set r {}; set c {}
    foreach l $body {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        switch -- [string index [lindex $w 0] 0] {
            X { lappend x [lrange $w 1 end] }
            R - C {
                if {[llength $w] != 4} { error "$path: '$l' is not a two-node element with a value" }
                lassign $w name a b v
                if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
                lappend [string tolower [string index $name 0]] [list $a $b $v]
            }
            default { error "$path: an element of a kind not written in order here: '$l'" }
        }
    }
    set out $head
    foreach {kind items} [list X $x R $r C $c] {
        set k 0
        foreach it [lsort $items] {
            lappend out "$kind$k [join $it { }]"
            incr k
        }
    }
    lappend out {*}$tail
    set f [open $path.tmp w]; puts $f [join $out "\n"]; close $f
    file rename -force $path.tmp $path
}
