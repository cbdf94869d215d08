# Capacitance gate of the extraction (Swelk specification, §6.4; limit §10: each net's total
# capacitance within 1 % of a plain C-only extraction of the same layout).
#   tclsh scripts/pex/cap_check.tcl RC.spice PLAIN.spice CELL
# RC.spice is the RC netlist ($BUILD/pex/<cell>/<cell>_pex.spice), PLAIN.spice the plain C-only
# extraction ($BUILD/pex/<cell>/plain/<cell>_c.spice); both are read from the .subckt CELL to its
# .ends. A net's total is the sum of every capacitor with one terminal on the net and the other on
# another net (to substrate, which is a net of the cell, plus coupling). In the RC netlist the
# subnodes of a net (Magic's NET.t0, NET.n1 ...) are joined into their net through its resistors;
# each net so joined must hold exactly one net name of the plain netlist, and every net of the plain
# netlist must have its RC net (the substrate of a tapless cell is matched by the rule below). A
# capacitor between two subnodes of one net adds to no total.
# Prints a PASS or FAIL line a net and exits 1 when any net fails or when an input is missing, cut
# short or holds a line or value it cannot read. Shares no code with scripts/pex/extract.tcl.
set limit 0.01

proc fail {msg} { puts "cap_check: ERROR: $msg"; exit 1 }

# A SPICE value with an optional scale suffix (Magic writes 0.19533f, 15.2201).
proc value {s where} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt])?$} $s -> x sfx]} {
        fail "$where: unreadable value '$s'"
    }
    set m [dict create "" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {$x * [dict get $m [string tolower $sfx]]}]
}

# Reads the .subckt CELL of PATH: a dict with pins, caps {a b farad ...}, res {a b ...}, nodes.
proc read_netlist {path cell} {
    if {![file isfile $path]} { fail "no netlist $path" }
    set f [open $path r]; set text [read $f]; close $f
    set lines {}
    set n 0
    foreach l [split $text "\n"] {
        incr n
        if {[regexp {^\+(.*)$} $l -> rest] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] $rest"
        } else {
            lappend lines [list $n $l]
        }
    }
    set in 0; set done 0
    set pins {}; set caps {}; set res {}; set nodes [dict create]
    foreach nl $lines {
        lassign $nl n l
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "*"} continue
        set k [string tolower [lindex $w 0]]
        set where "[file tail $path]:$n"
        if {!$in} {
            if {$k eq ".subckt" && [lindex $w 1] eq $cell} {
                if {$done} { fail "$where: a second .subckt $cell" }
                set in 1
                foreach p [lrange $w 2 end] {
                    if {[string first = $p] >= 0} continue
                    lappend pins $p
                    dict set nodes $p 1
                }
            }
            continue
        }
        switch -glob -- $k {
            .ends { set in 0; set done 1 }
            x* {
                # Device: its terminals are nodes; the model name and parameters are not.
                set t {}
                foreach a [lrange $w 1 end] { if {[string first = $a] >= 0} break; lappend t $a }
                if {[llength $t] < 2} { fail "$where: device with no terminals: '$l'" }
                foreach a [lrange $t 0 end-1] { dict set nodes $a 1 }
            }
            r* - c* {
                if {[llength $w] != 4} { fail "$where: unreadable element '$l'" }
                lassign $w - a b v
                set x [value $v $where]
                dict set nodes $a 1; dict set nodes $b 1
                if {[string index $k 0] eq "c"} { lappend caps $a $b $x } else { lappend res $a $b }
            }
            default { fail "$where: unreadable line '$l'" }
        }
    }
    if {$in} { fail "[file tail $path]: .subckt $cell has no .ends (cut short?)" }
    if {!$done} { fail "[file tail $path]: no .subckt $cell" }
    return [dict create pins $pins caps $caps res $res nodes [dict keys $nodes]]
}

# Union-find over the resistors: node -> its group's root.
proc find {arr n} {
    upvar 1 $arr up
    while {$up($n) ne $n} { set n $up($n) }
    return $n
}
proc groups {nodes res} {
    foreach n $nodes { set up($n) $n }
    foreach {a b} $res {
        set ra [find up $a]; set rb [find up $b]
        if {$ra ne $rb} { set up($ra) $rb }
    }
    set out [dict create]
    foreach n $nodes { dict set out $n [find up $n] }
    return $out
}

# Totals (farad) by net name, given node -> net.
proc totals {caps net_of} {
    set tot [dict create]
    foreach {a b c} $caps {
        set na [dict get $net_of $a]; set nb [dict get $net_of $b]
        if {$na eq $nb} continue
        foreach n [list $na $nb] {
            dict set tot $n [expr {([dict exists $tot $n] ? [dict get $tot $n] : 0.0) + $c}]
        }
    }
    return $tot
}

if {[llength $argv] != 3} { fail "usage: tclsh scripts/pex/cap_check.tcl RC.spice PLAIN.spice CELL" }
lassign $argv rcpath plainpath cell
set rc [read_netlist $rcpath $cell]
set plain [read_netlist $plainpath $cell]
if {![llength [dict get $plain caps]]} { fail "[file tail $plainpath]: the plain extraction holds no capacitor" }
if {[llength [dict get $plain res]]} { fail "[file tail $plainpath]: the plain extraction holds resistors" }

# The plain netlist's nets are its nodes.
set pnet [dict create]
foreach n [dict get $plain nodes] { dict set pnet $n $n }
set ptot [totals [dict get $plain caps] $pnet]

# The RC netlist's nets: resistor groups, each named by the one plain net it holds.
set root_of [groups [dict get $rc nodes] [dict get $rc res]]
set members [dict create]
dict for {n r} $root_of { dict lappend members $r $n }
# The one exception is the substrate of a cell that no tap connects (a tapless cell): the plain
# extraction calls it "sub" (Magic's global substrate, written "sub!" in its .ext), while an RC
# recipe with "extract do resistance" extracted it as a region named after its position (w_..#, the
# .ext's substrate line; scripts/pex/extract.tcl no longer sets it, and its netlists name "sub").
# The one RC net that holds no plain name then stands for "sub", provided the plain netlist has a
# node "sub" and the RC netlist has none.
set rnet [dict create]
set named [dict create]
set unnamed {}
dict for {r ms} $members {
    set names {}
    foreach m $ms {
        if {[dict exists $pnet $m]} {
            lappend names $m
        } elseif {[regexp {^(.*?)(?:\.[nt]\d+)?$} $m -> base] && [string match a_* $base] && [dict exists $pnet "$base#"]} {
            # An unlabelled net: Magic names it after a position, "a_X_Y#" in the plain netlist
            # and a_X_Y (with .nK/.tK subnodes) in the RC netlist.
            lappend names "$base#"
        }
    }
    set names [lsort -unique $names]
    if {[llength $names] == 0} { lappend unnamed $ms; continue }
    if {[llength $names] != 1} {
        fail "[file tail $rcpath]: the RC net of nodes {[lsort $ms]} holds [llength $names] net names of the plain extraction ([lsort $names]), one expected"
    }
    set name [lindex $names 0]
    dict set named $name 1
    foreach m $ms { dict set rnet $m $name }
}
if {[llength $unnamed]} {
    if {[llength $unnamed] != 1 || ![dict exists $pnet sub] || [dict exists $named sub]} {
        fail "[file tail $rcpath]: [llength $unnamed] RC net(s) hold no net name of the plain extraction: [join [lmap u $unnamed {lsort $u}] {; }]"
    }
    dict set named sub 1
    foreach m [lindex $unnamed 0] { dict set rnet $m sub }
    puts "cap_check: the RC net {[lsort [lindex $unnamed 0]]} stands for the plain extraction's substrate 'sub'"
}
set rtot [totals [dict get $rc caps] $rnet]

set bad 0
foreach name [lsort [dict keys $pnet]] {
    if {![dict exists $named $name]} {
        puts "FAIL $cell net $name: missing from the RC netlist"
        incr bad
        continue
    }
    set p [expr {[dict exists $ptot $name] ? [dict get $ptot $name] : 0.0}]
    set r [expr {[dict exists $rtot $name] ? [dict get $rtot $name] : 0.0}]
    set ok [expr {abs($r - $p) <= $limit * abs($p) * (1 + 1e-9)}]
    if {$p != 0} {
        set dev [format "%+.2f %%" [expr {100.0 * ($r - $p) / $p}]]
    } else {
        set dev [expr {$r == 0 ? "no capacitance in either" : "no plain capacitance"}]
    }
    puts [format "%s %s net %s: RC %.5g fF, plain %.5g fF (%s, limit 1 %%)" \
              [expr {$ok ? "PASS" : "FAIL"}] $cell $name [expr {$r * 1e15}] [expr {$p * 1e15}] $dev]
    if {!$ok} { incr bad }
}
if {$bad} { puts "cap_check: $cell: $bad net(s) outside the limit"; exit 1 }
puts "cap_check: $cell: every net within 1 % of the plain extraction ([dict size $pnet] nets)"
