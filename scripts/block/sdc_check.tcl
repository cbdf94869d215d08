# Compares a block's constraints with the Swelk specification's §7 table, read from the
# specification itself at run time, so that no value is retyped here:
#   tclsh scripts/block/sdc_check.tcl SPEC SDC ?STA_REPORT?
# SPEC is the specification (Markdown); SDC the block's SDC (with its derates); STA_REPORT, if
# given, the report of scripts/block/sta.tcl, whose corner lines must pair each §7 corner with its
# §7 RC. The corner table (tech/corners.tsv) must pair them the same way. The SDC is read by a
# safe interpreter that knows only the SDC commands below: any other command, a missing item or
# a value other than the specification's fails (exit 1) with the reasons.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::table

proc fail {msg} { puts "SDC FAIL: $msg"; exit 1 }
if {[llength $argv] < 2 || [llength $argv] > 3} { puts stderr "usage: block_sdc_check.tcl SPEC SDC ?STA_REPORT?"; exit 2 }
lassign $argv specpath sdcpath stapath
foreach p [list $specpath $sdcpath] { if {![file readable $p]} { fail "no file $p" } }

# --- The specification's §7 table -----------------------------------------------------------
set f [open $specpath r]; set spec [read $f]; close $f
if {![regexp {(?s)\n## §7 [^\n]*\n(.*?)\n## §} $spec - sec7]} { fail "the specification has no §7" }
set table [dict create]
foreach line [split $sec7 "\n"] {
    if {[regexp {^\|\s*([^|]+?)\s*\|\s*([^|]+?)\s*\|\s*$} $line - k v] && $k ne "item" && ![regexp {^-+$} $k]} {
        dict set table $k $v
    }
}
proc spec_item {label} {
    global table
    if {![dict exists $table $label]} { fail "the specification's §7 table has no item '$label'" }
    return [dict get $table $label]
}
# The first number of an item's value, with the unit that must follow it.
proc spec_number {label unit} {
    set v [spec_item $label]
    set re [format {^(-?[0-9]+(?:\.[0-9]+)?)%s(\s|$)} [expr {$unit eq "" ? "" : "\\s*$unit"}]]
    if {![regexp $re $v - n]} { fail "cannot read '$label' = '$v' (a number in '$unit')" }
    return $n
}
set want [dict create]
dict set want period          [spec_number "clock `clk` period" ns]
dict set want uncertainty     [spec_number "clock uncertainty (setup and hold)" ns]
dict set want clock_transition [spec_number "clock source transition" ns]
dict set want input_delay     [spec_number "input delay (all inputs but clocks)" ns]
dict set want output_delay    [spec_number "output delay" ns]
dict set want load            [spec_number "output load" pF]
dict set want max_transition  [spec_number "max transition (design)" ns]
dict set want max_fanout      [spec_number "max fanout" ""]
set d [spec_item "timing derates, cells and nets"]
if {![regexp {^early ([0-9.]+), late ([0-9.]+)$} $d - e l]} { fail "cannot read the derates '$d'" }
dict set want derate_early $e
dict set want derate_late $l
if {![regexp {clock `([^`]+)`} [join [dict keys $table]] - clkname]} { fail "the §7 table names no clock" }
set pairs {}
foreach part [split [spec_item "corners and RC"] ";"] {
    if {![regexp {^\s*(\S+) with (.+) RC\s*$} $part - c rc]} { fail "cannot read the corner-RC pair '$part'" }
    lappend pairs $c $rc
}

# --- The SDC, read by a safe interpreter ----------------------------------------------------
set f [open $sdcpath r]; set sdc [read $f]; close $f
set got [dict create]
set problems {}
interp create -safe sdc
foreach c [sdc eval {info commands}] { if {$c ni {set expr list lindex llength string foreach if}} { sdc hide $c } }
proc rec {key value} { global got; dict lappend got $key $value; return "" }
proc opts {argl flags valued} {
    # Splits SDC arguments into flags, -name value options and positional values.
    set o [dict create]; set pos {}
    for {set i 0} {$i < [llength $argl]} {incr i} {
        set a [lindex $argl $i]
        if {$a in $flags} { dict set o $a 1 } elseif {$a in $valued} { dict set o $a [lindex $argl [incr i]] } \
        elseif {[string index $a 0] eq "-" && ![string is double -strict $a]} { error "unknown option $a" } \
        else { lappend pos $a }
    }
    return [list $o $pos]
}
proc num {v} { if {![string is double -strict $v]} { error "'$v' is not a number" }; return $v }
sdc alias get_clocks   apply {{args} { return "clock:[lindex $args end]" }}
sdc alias all_inputs   apply {{args} {
    if {$args eq "-no_clocks"} { return "all_inputs_no_clocks" }
    if {[llength $args]} { error "all_inputs $args: only -no_clocks is read here" }
    return "all_inputs"
}}
sdc alias get_ports    apply {{args} { if {[llength $args] != 1} { error "get_ports takes one name here" }; return "port:[lindex $args 0]" }}
sdc alias all_outputs  apply {{args} { return "all_outputs" }}
sdc alias current_design apply {{args} { return "design" }}
sdc alias create_clock apply {{args} {
    lassign [opts $args {} {-name -period -waveform}] o pos
    if {[llength $pos] > 1 || ([llength $pos] && ![string match port:* [lindex $pos 0]])} {
        error "create_clock on '$pos': the clock is virtual or on one port"
    }
    rec clock [list [dict get $o -name] [num [dict get $o -period]] [lindex $pos 0]]
}}
sdc alias set_clock_uncertainty apply {{args} {
    lassign [opts $args {-setup -hold} {}] o pos
    lassign $pos v target
    set sides {}
    if {[dict exists $o -setup]} { lappend sides setup }
    if {[dict exists $o -hold]} { lappend sides hold }
    if {![llength $sides]} { set sides {setup hold} }
    foreach s $sides { rec uncertainty_$s [list $target [num $v]] }
}}
sdc alias set_clock_transition apply {{args} { lassign [opts $args {-rise -fall -min -max} {}] o pos; rec clock_transition [list [lindex $pos 1] [num [lindex $pos 0]]] }}
sdc alias set_input_transition apply {{args} { lassign [opts $args {-rise -fall -min -max} {}] o pos; rec input_transition [list [lindex $pos 1] [num [lindex $pos 0]]] }}
sdc alias set_input_delay  apply {{args} { lassign [opts $args {} {-clock}] o pos; rec input_delay  [list [dict get $o -clock] [lindex $pos 1] [num [lindex $pos 0]]] }}
sdc alias set_output_delay apply {{args} { lassign [opts $args {} {-clock}] o pos; rec output_delay [list [dict get $o -clock] [lindex $pos 1] [num [lindex $pos 0]]] }}
sdc alias set_load           apply {{args} { lassign [opts $args {} {}] o pos; rec load [list [lindex $pos 1] [num [lindex $pos 0]]] }}
sdc alias set_max_transition apply {{args} { lassign [opts $args {} {}] o pos; rec max_transition [list [lindex $pos 1] [num [lindex $pos 0]]] }}
sdc alias set_max_fanout     apply {{args} { lassign [opts $args {} {}] o pos; rec max_fanout [list [lindex $pos 1] [num [lindex $pos 0]]] }}
sdc alias set_timing_derate apply {{args} {
    lassign [opts $args {-early -late -cell_delay -net_delay} {}] o pos
    if {[llength $pos] != 1} { error "set_timing_derate takes one value and no object here" }
    foreach e {early late} { foreach k {cell_delay net_delay} {
        if {[dict exists $o -$e] && [dict exists $o -$k]} { rec derate_${e}_$k [num [lindex $pos 0]] }
    } }
}}
if {[catch {sdc eval $sdc} err]} { fail "$sdcpath does not read as the block's SDC: $err" }
interp delete sdc

proc one {key} {
    global got problems
    if {![dict exists $got $key]} { lappend problems "no $key in the SDC"; return "" }
    set v [dict get $got $key]
    if {[llength $v] != 1} { lappend problems "$key set [llength $v] times"; return "" }
    return [lindex $v 0]
}
proc same {what have want} {
    global problems
    if {$have eq "" || ![string is double -strict $have] || $have != $want} {
        lappend problems "$what is '$have', the specification's §7 says $want"
    }
}
lassign [one clock] name period source
if {$name ne $clkname} { lappend problems "clock is '$name', the specification's §7 names '$clkname'" }
# A clock on a port is the port of its name (the block's clock input); a virtual one has no source.
if {$source ne "" && $source ne "port:$clkname"} { lappend problems "clock $clkname is on $source, not on the port $clkname" }
same "clock period" $period [dict get $want period]
foreach s {setup hold} {
    lassign [one uncertainty_$s] t v
    if {$t ne "clock:$clkname"} { lappend problems "$s uncertainty is not on clock $clkname" }
    same "$s uncertainty" $v [dict get $want uncertainty]
}
lassign [one clock_transition] t v
if {$t ne "clock:$clkname"} { lappend problems "clock transition is not on clock $clkname" }
same "clock source transition" $v [dict get $want clock_transition]
# A clock on a port: its tree is built and timed propagated, where the source transition is the
# port's input transition; it must be §7's too.
if {$source ne ""} {
    lassign [one input_transition] t v
    if {$t ne $source} { lappend problems "the clock source transition is not set on $source (set_input_transition)" }
    same "clock port input transition" $v [dict get $want clock_transition]
} elseif {[dict exists $got input_transition]} {
    lappend problems "an input transition is set, but the clock is virtual"
}
lassign [one input_delay] c t v
# §7: "input delay (all inputs but clocks)": with the clock on a port, all_inputs -no_clocks; with a
# virtual clock every input is a data input.
set want_in [expr {$source ne "" ? "all_inputs_no_clocks" : "all_inputs"}]
if {$c ne $clkname || ($t ne $want_in && $t ne "all_inputs_no_clocks")} {
    lappend problems "input delay is not on all inputs but clocks against $clkname ($t)"
}
same "input delay" $v [dict get $want input_delay]
lassign [one output_delay] c t v
if {$c ne $clkname || $t ne "all_outputs"} { lappend problems "output delay is not on all outputs against $clkname" }
same "output delay" $v [dict get $want output_delay]
lassign [one load] t v
if {$t ne "all_outputs"} { lappend problems "output load is not on all outputs" }
same "output load" $v [dict get $want load]
lassign [one max_transition] t v
if {$t ne "design"} { lappend problems "max transition is not on the design" }
same "max transition" $v [dict get $want max_transition]
lassign [one max_fanout] t v
if {$t ne "design"} { lappend problems "max fanout is not on the design" }
same "max fanout" $v [dict get $want max_fanout]
foreach e {early late} { foreach k {cell_delay net_delay} {
    same "$e $k derate" [one derate_${e}_$k] [dict get $want derate_$e]
} }

# Corner-RC pairs: the specification's, the corner table's and (if given) the STA run's.
set core [swelk::table::corners]
set speccorners {}
foreach {c rc} $pairs {
    lappend speccorners $c
    set table_rc [string map {_ " "} [swelk::table::corner $c rc]]
    if {$table_rc ne $rc} { lappend problems "corner $c: corner table RC '$table_rc', the specification's §7 says '$rc'" }
}
if {[lsort $speccorners] ne [lsort $core]} { lappend problems "corners [lsort $core] in the corner table, §7 lists [lsort $speccorners]" }
if {$stapath ne ""} {
    if {![file readable $stapath]} { fail "no STA report $stapath" }
    set f [open $stapath r]; set rpt [read $f]; close $f
    foreach {c rc} $pairs {
        if {![regexp -line "^corner\t$c\tliberty\t\[^\t\]+\trc\t(\[^\t\]+)\t" $rpt - sta_rc]} {
            lappend problems "the STA report has no corner $c"
        } elseif {[string map {_ " "} $sta_rc] ne $rc} {
            lappend problems "the STA timed corner $c with RC '$sta_rc', the specification's §7 says '$rc'"
        }
    }
}
if {[llength $problems]} { fail [join $problems "; "] }
puts "SDC PASS: $sdcpath equals the specification's §7 (period [dict get $want period] ns, derates early [dict get $want derate_early] late [dict get $want derate_late], corners [join $pairs { }])"
