# Compares the project's two tables with the Swelk specification they come from: the corner table
# with §2's table (every column of every corner), the template table with §3's figures (row
# height, track count and pitch, site name and width, rail width, track offsets and pitches).
# The specification is read at run time, so no value is typed twice.
#   tclsh scripts/tables/check.tcl SPEC.md TEMPLATE.tsv CORNERS.tsv
lassign $argv spec tpl crn
set bad {}
proc fail {msg} { puts "TABLES FAIL: $msg"; exit 1 }
proc miss {msg} { upvar #0 bad bad; lappend bad $msg }
proc text {p} { if {![file readable $p]} { fail "cannot read $p" }; set f [open $p r]; set t [read $f]; close $f; return $t }
proc tsv {p} {
    set out {}
    foreach l [split [text $p] "\n"] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        lappend out [split $l "\t"]
    }
    return $out
}
set s [text $spec]
# §2: the corner rows of the first table after the heading.
set i [string first "## §2" $s]; set j [string first "## §3" $s]
if {$i < 0 || $j < 0} { fail "the specification has no §2 or §3 heading" }
set spec_corners [dict create]
foreach l [split [string range $s $i $j] "\n"] {
    set c [lmap x [split [string trim $l |] |] {string trim $x}]
    if {[llength $c] != 8 || [lindex $c 0] in {corner ---} || [string match -* [lindex $c 0]]} continue
    lassign $c name mos hbt rc_dev vdd t rc lib
    set name [lindex $name 0]
    if {![regexp {^([\d.]+) V$} $vdd -> vdd] || ![regexp {^(-?\d+) C$} $t -> t]} { fail "unparsed §2 row: $l" }
    lassign [lmap x [split $rc_dev ,] {string trim $x}] res cap
    dict set spec_corners $name [dict create mos $mos hbt $hbt res $res cap $cap vdd $vdd temp $t \
                                     rc [string map {" " _} $rc] liberty $lib]
}
if {[dict size $spec_corners] < 2} { fail "found [dict size $spec_corners] corners in §2" }
set rows [tsv $crn]
set head [lindex $rows 0]
if {[lindex $head 0] ne "corner"} { fail "the corner table has no header" }
set seen {}
foreach r [lrange $rows 1 end] {
    if {[llength $r] != [llength $head]} { fail "unparsed corner row: [join $r { }]" }
    set d [dict create]; foreach k $head v $r { dict set d $k $v }
    set n [dict get $d corner]; lappend seen $n
    if {![dict exists $spec_corners $n]} { miss "corner $n is not in §2"; continue }
    dict for {k v} [dict get $spec_corners $n] {
        if {![dict exists $d $k]} { miss "corner table has no column $k"; continue }
        set mine [dict get $d $k]
        if {$k in {vdd temp}} {
            if {![string is double -strict $mine] || $mine != $v} { miss "$n $k: table $mine, §2 $v" }
        } elseif {$mine ne $v} { miss "$n $k: table '$mine', §2 '$v'" }
    }
}
dict for {n v} $spec_corners { if {$n ni $seen} { miss "§2 corner $n is not in the table" } }
# §3: figures of the template.
set t3 [string range $s $j [string first "## §4" $s]]
set want [dict create]
if {![regexp {Row height ([\d.]+) um: (\d+) horizontal tracks of ([\d.]+) um} $t3 -> rh nt tp]} { fail "§3: no row height" }
if {![regexp {Site `(\w+)`, ([\d.]+) um x ([\d.]+) um} $t3 -> sn sw sh]} { fail "§3: no site" }
if {![regexp {on Metal1, ([\d.]+) um wide} $t3 -> rw]} { fail "§3: no rail width" }
if {![regexp {y = ([\d.]+) \+ k x ([\d.]+) um} $t3 -> hy hp]} { fail "§3: no horizontal track grid" }
if {![regexp {x = ([\d.]+) \+ k x ([\d.]+) um} $t3 -> vx vp]} { fail "§3: no vertical track grid" }
set tab [dict create]
foreach r [tsv $tpl] { dict set tab [lindex $r 0] [lindex $r 1] }
foreach {k v} [list row_height $rh htrack_count $nt htrack_pitch $tp site_name $sn site_width $sw \
                   rail_width $rw htrack_offset $hy vtrack_offset $vx vtrack_pitch $vp] {
    if {![dict exists $tab $k]} { miss "template table has no $k"; continue }
    set mine [dict get $tab $k]
    if {[string is double -strict $v]} {
        if {![string is double -strict $mine] || abs($mine - $v) > 1e-9} { miss "template $k: table $mine, §3 $v" }
    } elseif {$mine ne $v} { miss "template $k: table '$mine', §3 '$v'" }
}
if {$sh != $rh} { miss "§3 site height $sh differs from its row height $rh" }
if {[llength $bad]} { fail [join $bad "; "] }
puts "TABLES PASS: [join $seen {, }] as §2; template as §3"
