# bench/lib.tcl -- the procedures shared by Swelk's own benches and view writers: the Verilog
# specify writer, the extracted-netlist check, the independent re-simulation bench, the DC test of
# the tap and fill cells, the delay-equivalent capacitance of an input pin and the datasheet writer
# and checker.
#
# It holds its own Liberty reader, ngspice runner and measurement parser. It uses nothing of the
# characterizer's packages (swelk::spice, swelk::liberty), so that the re-simulation bench is
# independent of the characterizer (Swelk specification, §6.6). It reads the corner table and the
# cell list through swelk::table only.
#
#   source bench/lib.tcl
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require swelk::table

namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
}

proc bench::root {} { variable root; return $root }
proc bench::build {} {
    if {[info exists ::env(BUILD)] && $::env(BUILD) ne ""} { return $::env(BUILD) }
    return [file join [root] build]
}

proc bench::readfile {path} {
    if {![file isfile $path]} { error "no file $path" }
    set f [open $path r]; set d [read $f]; close $f
    return $d
}
proc bench::writefile {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# Command-line options: "-name value" pairs into a dict; unknown names are an error.
proc bench::opts {argv defaults} {
    set d $defaults
    if {[llength $argv] % 2} { error "options come in pairs: $argv" }
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $defaults $k]} { error "unknown option -$k (known: [dict keys $defaults])" }
        dict set d $k $v
    }
    return $d
}

# ---------------------------------------------------------------------------------------------
# The reference point (bench/reference.tsv): slew (ns) and load (pF).
proc bench::reference {key} {
    foreach r [swelk::table::records [file join [root] bench reference.tsv]] {
        if {[dict get $r key] eq $key} { return [dict get $r value] }
    }
    error "bench/reference.tsv has no '$key'"
}

# The capacitors (fF) of the delay-equivalent sweep (bench/reference.tsv, pin_cap_sweep): at least
# two positive numbers, each greater than the one before.
proc bench::cap_sweep {} {
    set l [reference pin_cap_sweep]
    if {[llength $l] < 2} { error "bench/reference.tsv: pin_cap_sweep holds fewer than two capacitors" }
    set prev 0.0
    foreach c $l {
        if {![string is double -strict $c] || $c <= $prev} {
            error "bench/reference.tsv: pin_cap_sweep '$l' is not a rising list of positive numbers"
        }
        set prev $c
    }
    return $l
}

# The committed Liberty of a corner (liberty/<file of the corner table>) and the kit's, for the same
# corner (same VDD and temperature in its name).
proc bench::liberty_path {corner} {
    return [file join [root] liberty [swelk::table::corner $corner liberty]]
}
proc bench::kit_liberty_path {corner} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set name [swelk::table::corner $corner liberty]
    if {![regexp {^swelk_(.*)$} $name -> rest]} { error "corner $corner: Liberty name '$name' is not swelk_*" }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$rest]
}

# ---------------------------------------------------------------------------------------------
# Liberty reader. A group is a list {type args attrs children}: attrs a list of {name value}
# (simple attributes "name : value ;" and complex ones "name (a, b) ;" whose value is the list of
# arguments). Anything it cannot read is an error: a missing ';', an unclosed group, stray text.
namespace eval bench::lib {}

proc bench::lib::read {path} {
    return [read_text [bench::readfile $path] $path]
}
proc bench::lib::read_text {text path} {
    # Comments and line continuations.
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\r?\n} $text { } text
    set pos 0
    set groups [parse_items $text pos $path 0]
    if {[llength $groups] != 1 || [lindex $groups 0 0] ne "group"} {
        error "$path: a Liberty file holds one top group"
    }
    return [lindex $groups 0 1]
}

# One cell of a large Liberty file (the kit's): its group's text cut out by brace matching and read
# alone, with the library's unit attributes checked against the kit conventions on the way.
proc bench::lib::read_cell {path cell} {
    set text [bench::readfile $path]
    foreach {re what} {
        {time_unit\s*:\s*"1ns"} time_unit
        {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} capacitive_load_unit
        {leakage_power_unit\s*:\s*"1pW"} leakage_power_unit
        {voltage_unit\s*:\s*"1V"} voltage_unit
    } {
        if {![regexp $re $text]} { error "$path: $what is not the kit's convention" }
    }
    set re [string map [list CELL $cell] {\n\s*cell\s*\(\s*"?CELL"?\s*\)\s*\{}]
    if {![regexp -indices $re $text m]} {
        error "$path: no cell $cell"
    }
    set start [expr {[lindex $m 0] + 1}]
    set depth 0
    set n [string length $text]
    for {set k [lindex $m 1]} {$k < $n} {incr k} {
        set c [string index $text $k]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    if {$depth != 0} { error "$path: cell $cell is not closed" }
    set sub [string range $text $start $k]
    return [read_text $sub "$path (cell $cell)"]
}

proc bench::lib::line_of {text pos} {
    return [expr {[regexp -all {\n} [string range $text 0 $pos]] + 1}]
}

# Items up to the closing brace (depth > 0) or the end of the text (depth 0).
proc bench::lib::parse_items {text posvar path depth} {
    upvar 1 $posvar pos
    set items {}
    set n [string length $text]
    while 1 {
        while {$pos < $n && [string is space [string index $text $pos]]} { incr pos }
        if {$pos >= $n} {
            if {$depth > 0} { error "$path: end of file inside a group" }
            return $items
        }
        if {[string index $text $pos] eq "\}"} {
            if {$depth == 0} { error "$path:[line_of $text $pos]: '\}' without a group" }
            incr pos
            return $items
        }
        if {![regexp -start $pos -indices {\A[A-Za-z_][A-Za-z0-9_.]*} $text m]} {
            error "$path:[line_of $text $pos]: unreadable text '[string range $text $pos [expr {$pos + 30}]]'"
        }
        set name [string range $text {*}$m]
        set pos [expr {[lindex $m 1] + 1}]
        while {$pos < $n && [string index $text $pos] in {" " "\t"}} { incr pos }
        set c [string index $text $pos]
        if {$c eq ":"} {
            # Simple attribute: the value ends at ';' on the same line.
            set e [string first ";" $text $pos]
            set nl [string first "\n" $text $pos]
            if {$e < 0 || ($nl >= 0 && $nl < $e)} {
                error "$path:[line_of $text $pos]: attribute '$name' has no ';' on its line"
            }
            set v [string trim [string range $text [expr {$pos + 1}] [expr {$e - 1}]]]
            if {[string index $v 0] eq "\""} { set v [string trim $v "\""] }
            lappend items [list attr [list $name $v]]
            set pos [expr {$e + 1}]
        } elseif {$c eq "("} {
            set e [string first ")" $text $pos]
            if {$e < 0} { error "$path:[line_of $text $pos]: '(' of '$name' not closed" }
            set args [split_args [string range $text [expr {$pos + 1}] [expr {$e - 1}]]]
            set pos [expr {$e + 1}]
            while {$pos < $n && [string is space [string index $text $pos]]} { incr pos }
            set c [string index $text $pos]
            if {$c eq "\{"} {
                incr pos
                set children [parse_items $text pos $path [expr {$depth + 1}]]
                set attrs {}; set groups {}
                foreach it $children {
                    if {[lindex $it 0] eq "attr"} { lappend attrs [lindex $it 1] } else { lappend groups [lindex $it 1] }
                }
                lappend items [list group [list $name $args $attrs $groups]]
            } elseif {$c eq ";"} {
                incr pos
                lappend items [list attr [list $name $args]]
            } else {
                error "$path:[line_of $text $pos]: '$name (...)' is followed by neither '\{' nor ';'"
            }
        } else {
            error "$path:[line_of $text $pos]: '$name' is followed by neither ':' nor '('"
        }
    }
}

proc bench::lib::split_args {s} {
    set out {}
    foreach a [split $s ","] {
        set a [string trim $a]
        set a [string trim $a "\""]
        lappend out [string trim $a]
    }
    if {$out eq {{}}} { return {} }
    return $out
}

# Accessors.
proc bench::lib::type {g} { return [lindex $g 0] }
proc bench::lib::args {g} { return [lindex $g 1] }
proc bench::lib::groups {g type {arg *}} {
    set out {}
    foreach c [lindex $g 3] {
        if {[lindex $c 0] eq $type && [string match $arg [lindex $c 1 0]]} { lappend out $c }
    }
    return $out
}
proc bench::lib::group {g type {arg *}} {
    set l [groups $g $type $arg]
    if {[llength $l] != 1} { error "Liberty: [llength $l] groups '$type ($arg)' in '[lindex $g 0] ([lindex $g 1])', one expected" }
    return [lindex $l 0]
}
proc bench::lib::attr {g name} {
    set out {}
    foreach a [lindex $g 2] { if {[lindex $a 0] eq $name} { lappend out [lindex $a 1] } }
    if {[llength $out] != 1} { error "Liberty: [llength $out] attributes '$name' in '[lindex $g 0] ([lindex $g 1])', one expected" }
    return [lindex $out 0]
}
proc bench::lib::has_attr {g name} {
    foreach a [lindex $g 2] { if {[lindex $a 0] eq $name} { return 1 } }
    return 0
}
proc bench::lib::cell {top name} { return [group $top cell $name] }
proc bench::lib::pin {cell name} { return [group $cell pin $name] }

# The one group of KIND (timing, internal_power) of an output pin related to an input.
proc bench::lib::related {kind cell out in} {
    set l {}
    foreach t [groups [pin $cell $out] $kind] {
        if {[attr $t related_pin] eq $in} { lappend l $t }
    }
    if {[llength $l] != 1} { error "Liberty: [llength $l] $kind groups $in->$out, one expected" }
    return [lindex $l 0]
}
# The arc pins {IN OUT} of a one-input, one-output cell group: IN and OUT where given (non-empty),
# else its one pin of direction input and its one of direction output.
proc bench::lib::io_pins {cell in out} {
    set ins {}; set outs {}
    foreach p [groups $cell pin] {
        set d [attr $p direction]
        if {$d eq "input"} { lappend ins [lindex [args $p] 0] } elseif {$d eq "output"} { lappend outs [lindex [args $p] 0] }
    }
    if {$in eq ""} {
        if {[llength $ins] != 1} { error "cell [lindex [args $cell] 0]: [llength $ins] input pins, one expected (give -in)" }
        set in [lindex $ins 0]
    }
    if {$out eq ""} {
        if {[llength $outs] != 1} { error "cell [lindex [args $cell] 0]: [llength $outs] output pins, one expected (give -out)" }
        set out [lindex $outs 0]
    }
    return [list $in $out]
}
proc bench::lib::timing {cell out in} { return [related timing $cell $out $in] }
proc bench::lib::internal_power {cell out in} { return [related internal_power $cell $out $in] }

# A table group: {index_1 index_2 values} with values a list of rows (index_1 by index_2).
proc bench::lib::table {g} {
    set i1 [numbers [attr $g index_1]]
    set i2 [numbers [attr $g index_2]]
    set rows {}
    foreach r [attr $g values] { lappend rows [numbers $r] }
    # values ("a, b", "c, d") was split on commas: regroup into rows of len(index_2).
    set flat [concat {*}$rows]
    if {[llength $flat] != [llength $i1] * [llength $i2]} {
        error "Liberty: table [lindex $g 0] has [llength $flat] values for [llength $i1] x [llength $i2]"
    }
    set rows {}
    for {set k 0} {$k < [llength $i1]} {incr k} {
        lappend rows [lrange $flat [expr {$k * [llength $i2]}] [expr {($k + 1) * [llength $i2] - 1}]]
    }
    return [list $i1 $i2 $rows]
}
proc bench::lib::numbers {s} {
    set out {}
    foreach x [split [string map {"\"" " "} $s] ", "] {
        if {$x eq ""} continue
        if {![string is double -strict $x]} { error "Liberty: '$x' is not a number" }
        lappend out $x
    }
    return $out
}

# Bilinear look-up, as a static timing tool does; a point outside the table is an error.
proc bench::lib::lookup {tbl x1 x2} {
    lassign $tbl i1 i2 rows
    lassign [bracket $i1 $x1] a b fa
    lassign [bracket $i2 $x2] c d fc
    set v00 [lindex $rows $a $c]; set v01 [lindex $rows $a $d]
    set v10 [lindex $rows $b $c]; set v11 [lindex $rows $b $d]
    set v0 [expr {$v00 + ($v01 - $v00) * $fc}]
    set v1 [expr {$v10 + ($v11 - $v10) * $fc}]
    return [expr {$v0 + ($v1 - $v0) * $fa}]
}
proc bench::lib::bracket {idx x} {
    set n [llength $idx]
    for {set k 0} {$k < $n} {incr k} {
        if {abs([lindex $idx $k] - $x) <= 1e-9 * max(1.0, abs($x))} { return [list $k $k 0.0] }
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set lo [lindex $idx $k]; set hi [lindex $idx [expr {$k + 1}]]
        if {$x > $lo && $x < $hi} { return [list $k [expr {$k + 1}] [expr {($x - $lo) / ($hi - $lo)}]] }
    }
    error "Liberty: $x lies outside the index [join $idx {, }]"
}

# The value (ns) of a constraint entry of cell group LC: PIN's one timing group of timing_type TYPE
# related to CLK, its one TABLE (rise_constraint or fall_constraint), looked up at (DSLEW, CSLEW).
# No such group or table, or several, is an error.
proc bench::lib::constraint {lc pin clk type table dslew cslew} {
    set g {}
    foreach t [groups [pin $lc $pin] timing] {
        if {[has_attr $t timing_type] && [attr $t timing_type] eq $type
            && [string trim [attr $t related_pin] "\" "] eq $clk} { lappend g $t }
    }
    if {[llength $g] != 1} { error "[llength $g] $type groups of $pin related to $clk, one expected" }
    set tb [groups [lindex $g 0] $table]
    if {[llength $tb] != 1} { error "$pin $type has [llength $tb] $table tables, one expected" }
    return [lookup [table [lindex $tb 0]] $dslew $cslew]
}

# Is x a point of the index (so that a look-up needs no interpolation)?
proc bench::lib::on_index {idx x} {
    foreach v $idx { if {abs($v - $x) <= 1e-9 * max(1.0, abs($x))} { return 1 } }
    return 0
}

# ---------------------------------------------------------------------------------------------
# ngspice. One run folder a deck; the kit's .spiceinit beside it with one thread.
proc bench::spiceinit {dir} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set src [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set t [readfile $src]
    writefile [file join $dir .spiceinit] "$t\nset num_threads=1\n"
}

# Runs ngspice in batch on DIR/NAME.sp; returns the output. A non-zero exit, an error line or a
# failed measurement is an error.
proc bench::ngspice {dir name} {
    spiceinit $dir
    set ::env(PDK) ihp-sg13g2
    set cwd [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $name.sp -o $name.log 2>@1} out]
    cd $cwd
    set log ""
    if {[file exists [file join $dir $name.log]]} { set log [readfile [file join $dir $name.log]] }
    if {$rc} { error "ngspice failed on $dir/$name.sp: $out [string range $log end-800 end]" }
    foreach l [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $l] || [regexp -nocase {measure.*failed|failed.*measure} $l]
            || [regexp {could not find|not found|singular matrix|Timestep too small} $l]} {
            error "ngspice on $dir/$name.sp: $l"
        }
    }
    return $log
}

# Measurement results "name = value" of a batch run's output (all names lower case).
proc bench::measures {log} {
    set d [dict create]
    foreach l [split $log "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $l -> k v]} {
            dict set d [string tolower $k] $v
        }
    }
    return $d
}
proc bench::need {d keys where} {
    set out {}
    foreach k $keys {
        if {![dict exists $d $k]} { error "$where: no measurement '$k' in the ngspice output" }
        lappend out [dict get $d $k]
    }
    return $out
}

# The MOS corner lines of a deck.
proc bench::corner_lines {corner} {
    set mos [swelk::table::corner $corner mos]
    set temp [swelk::table::corner $corner temp]
    return ".lib cornerMOSlv.lib $mos\n.temp $temp\n"
}

# The pin order of a netlist's .subckt line.
proc bench::subckt_pins {netlist cell} {
    foreach l [split [readfile $netlist] "\n"] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $l -> pins]} { return [string trim $pins] }
    }
    error "$netlist: no .subckt $cell"
}

# ---------------------------------------------------------------------------------------------
# The §10 tolerance: within 5 % or 2 ps (0.002 ns), whichever is larger, of the reference value.
proc bench::tol_ns {ref} { return [expr {max(0.05 * abs($ref), 0.002)}] }
proc bench::within_ns {x ref} { return [expr {abs($x - $ref) <= [tol_ns $ref]}] }

# The slower of two transitions (the greater): what max_capacitance is held to.
proc bench::slower {a b} { return [expr {$a >= $b ? $a : $b}] }

# Short forms for reports.
proc bench::ps {ns} { return [format %.2f [expr {$ns * 1000.0}]] }
proc bench::g {x} { return [format %.6g $x] }
proc bench::commit {} {
    if {[catch {exec git -C [root] rev-parse --short=12 HEAD} c]} { return "unknown (no git)" }
    if {![catch {exec git -C [root] status --porcelain --untracked-files=no} s] && $s ne ""} {
        append c " (with uncommitted changes)"
    }
    return $c
}

# The stop time of a transient whose measurements end at TEND (ns), in steps of at most STEP (ns):
# 20.5 steps later. ngspice crosses a settled stretch in equal steps, and their sum drifts in double
# precision; a stop time on that walk's grid can then be reached through a last step of some
# 1e-21 s, in which the run stops with "Timestep too small". Half a step off the grid, the last
# step is about STEP / 2. The measurements are not moved.
proc bench::stop_time {tend step} {
    return [format %.10g [expr {$tend + 20.5 * $step}]]
}

# ---------------------------------------------------------------------------------------------
# Decks. A deck is a template in bench/ whose @NAME@ fields are replaced; a field left over is an
# error. PINS maps the cell's pins to the bench's nets: {A in Y out VDD vdd VSS vss}.
proc bench::fill {template fields} {
    set t [readfile [file join [root] bench $template]]
    set m {}
    dict for {k v} $fields { lappend m @$k@ $v }
    set t [string map $m $t]
    if {[regexp {@[A-Z0-9_]+@} $t left]} { error "bench/$template: field $left not filled" }
    return $t
}

proc bench::pins_line {netlist cell pinmap} {
    set out {}
    foreach p [subckt_pins $netlist $cell] {
        if {![dict exists $pinmap $p]} { error "$netlist: pin '$p' of $cell has no bench net" }
        lappend out [dict get $pinmap $p]
    }
    if {[llength $out] != [dict size $pinmap]} {
        error "$netlist: $cell has pins [subckt_pins $netlist $cell], the bench drives [dict keys $pinmap]"
    }
    return [join $out " "]
}

proc bench::common_fields {corner cell netlist pinmap} {
    if {![file isfile $netlist]} { error "no netlist $netlist" }
    return [dict create CELL $cell CORNER $corner NETLIST [file normalize $netlist] \
                CORNER_LINES [corner_lines $corner] VDD [swelk::table::corner $corner vdd] \
                PINS [pins_line $netlist $cell $pinmap]]
}

# The times of a two-edge transient (ns) at input slew SLEW (20-80 %) and load LOAD (pF), as deck
# fields: the input rises from T1 to T1R and falls from T2 to T2R, each edge followed by a hold long
# enough for the output to settle at the slowest table point (the benches check it); the
# measurements end at TEND (TLAST just before), the run at TSTOP; STEP is the largest time step.
proc bench::edge_times {slew load} {
    set ramp [expr {$slew / 0.6}]
    set hold [expr {2.0 + 4.0 * $ramp + 40.0 * $load}]
    set t1 0.5
    set t2 [expr {$t1 + $ramp + $hold}]
    set tend [expr {$t2 + $ramp + $hold}]
    set step [expr {min($ramp / 50.0, 0.001)}]
    return [dict create T1 $t1 T1R [expr {$t1 + $ramp}] T2 $t2 T2R [expr {$t2 + $ramp}] TEND $tend \
                TSTOP [stop_time $tend $step] TLAST [expr {$tend - 0.01}] STEP [format %.6g $step] HOLD $hold]
}

# One transient of a one-input cell at input slew SLEW (ns, 20-80 %) and load LOAD (pF).
# SENSE: the arc's timing sense (negative_unate: the output falls on the input's rise).
# Returns a dict: d_rise d_fall s_rise s_fall (ns, of the output edge), q_* (C, integrals of the
# current into each source's positive terminal: VDD's and the input's are negative when they
# deliver charge; q_<source>_inrise/_infall by input edge, q_<source>_out_rise/_out_fall by the
# output edge that input edge causes), v_* (V).
proc bench::tran {dir corner cell netlist in out slew load {sense negative_unate}} {
    file mkdir $dir
    set vdd [swelk::table::corner $corner vdd]
    set f [common_fields $corner $cell $netlist [dict create $in in $out out VDD vdd VSS vss]]
    switch -- $sense {
        negative_unate { dict set f IN_FOR_RISE fall; dict set f IN_FOR_FALL rise }
        positive_unate { dict set f IN_FOR_RISE rise; dict set f IN_FOR_FALL fall }
        default { error "bench::tran: timing sense '$sense' is neither negative_unate nor positive_unate" }
    }
    # The hold after each edge is checked below: the output has settled.
    set f [dict merge $f [edge_times $slew $load]]
    set hold [dict get $f HOLD]
    dict set f TSET1 [expr {[dict get $f T2] - 0.2 * $hold}]
    dict set f TSET2 [expr {[dict get $f TLAST] - 0.2 * $hold}]
    dict set f LOAD $load
    dict set f VMID [expr {0.5 * $vdd}]
    dict set f V20 [expr {0.2 * $vdd}]
    dict set f V80 [expr {0.8 * $vdd}]
    writefile [file join $dir tran.sp] [fill tran_arc.sp $f]
    set log [ngspice $dir tran]
    set m [measures $log]
    set r [dict create]
    foreach k {d_rise d_fall s_rise s_fall s_in_rise} {
        dict set r $k [expr {[lindex [need $m $k $dir] 0] * 1e9}]
    }
    foreach k {q_vdd_inrise q_vdd_infall q_vss_inrise q_vss_infall q_in_rise q_in_fall v_end_lo v_end_hi v_end_last v_set_hi v_set_last} {
        dict set r $k [lindex [need $m $k $dir] 0]
    }
    # Each output edge's charges: the window of the input edge that causes it.
    set wr [expr {$sense eq "negative_unate" ? "infall" : "inrise"}]
    set wf [expr {$sense eq "negative_unate" ? "inrise" : "infall"}]
    foreach s {vdd vss} {
        dict set r q_${s}_out_rise [dict get $r q_${s}_$wr]
        dict set r q_${s}_out_fall [dict get $r q_${s}_$wf]
    }
    # The output has settled before each window ends: it moves by less than 0.1 % of VDD over the
    # last fifth of the hold.
    foreach {a b} {v_set_hi v_end_hi v_set_last v_end_last} {
        if {abs([dict get $r $a] - [dict get $r $b]) > 0.001 * $vdd} {
            error "$dir: the output has not settled at the end of a window ($a [dict get $r $a] V, $b [dict get $r $b] V)"
        }
    }
    # The bench's own input must have the slew asked for.
    if {abs([dict get $r s_in_rise] - $slew) > 0.01 * $slew} {
        error "$dir: input slew [dict get $r s_in_rise] ns, asked for $slew ns"
    }
    return $r
}

# The delay-equivalent capacitance of a one-input cell's input pin (Swelk specification, §6.6), in
# one run of bench/pin_cap.sp: the fixed driver's 50 % delay into the pin (the cell's output
# loaded by LOAD, pF) against its delay into each grounded capacitor of CAPS (fF), with the drivers'
# input a linear ramp of 20-80 % time SLEW (ns). Returns a dict: d_pin_rise d_pin_fall (ns, the pin
# rising and falling), caps (fF), d_sweep_rise d_sweep_fall (ns, one a capacitor), c_rise c_fall
# (pF, each edge's capacitor with the pin's delay, see bench::equiv_cap). The pin and the output
# must sit at a rail (within 1 % of VDD) before each edge and at the end, the output switching at
# each edge, or it is an error.
proc bench::pin_cap {dir corner cell netlist in out slew load caps} {
    file mkdir $dir
    if {[llength $caps] < 2} { error "pin_cap: at least two capacitors to sweep, got '$caps'" }
    foreach c $caps { if {![string is double -strict $c] || $c <= 0} { error "pin_cap: capacitor '$c' is not a positive number (fF)" } }
    set vdd [swelk::table::corner $corner vdd]
    set f [common_fields $corner $cell $netlist [dict create $in pin $out out VDD vdd VSS vss]]
    # The step of bench::edge_times is fine: the drivers' delays are tens of picoseconds and two
    # capacitors of the sweep differ by a few of them.
    set lines {}; set meas {}
    set k 0
    foreach c $caps {
        incr k
        lappend lines "xs$k din s$k vdd vss swelk_bench_driver" "cs$k s$k 0 ${c}f"
        lappend meas ".meas tran dsr_$k trig v(din) val=[expr {0.5 * $vdd}] fall=1 targ v(s$k) val=[expr {0.5 * $vdd}] rise=1" \
            ".meas tran dsf_$k trig v(din) val=[expr {0.5 * $vdd}] rise=1 targ v(s$k) val=[expr {0.5 * $vdd}] fall=1"
    }
    dict set f SWEEP_LINES [join $lines "\n"]
    dict set f SWEEP_MEAS [join $meas "\n"]
    set f [dict merge $f [edge_times $slew $load]]
    dict set f LOAD $load
    dict set f VMID [expr {0.5 * $vdd}]
    writefile [file join $dir pin_cap.sp] [fill pin_cap.sp $f]
    set m [measures [ngspice $dir pin_cap]]
    set r [dict create caps $caps]
    foreach k {d_pin_rise d_pin_fall} { dict set r $k [expr {[lindex [need $m $k $dir] 0] * 1e9}] }
    set dr {}; set df {}
    for {set k 1} {$k <= [llength $caps]} {incr k} {
        lassign [need $m [list dsr_$k dsf_$k] $dir] a b
        lappend dr [expr {$a * 1e9}]; lappend df [expr {$b * 1e9}]
    }
    dict set r d_sweep_rise $dr
    dict set r d_sweep_fall $df
    lassign [need $m {v_pin_lo v_pin_hi v_pin_end v_out_hi v_out_lo v_out_end} $dir] plo phi pend o1 o2 o3
    foreach {what v want} [list "pin before its rise" $plo 0 "pin before its fall" $phi $vdd "pin at the end" $pend 0] {
        if {abs($v - $want) > 0.01 * $vdd} { error "$dir: $what at $v V, not at its rail" }
    }
    foreach {what v} [list "before the pin's rise" $o1 "before the pin's fall" $o2 "at the end" $o3] {
        if {abs($v) > 0.01 * $vdd && abs($v - $vdd) > 0.01 * $vdd} { error "$dir: the output $what at $v V, not at a rail" }
    }
    if {abs($o1 - $o2) < 0.5 * $vdd || abs($o2 - $o3) < 0.5 * $vdd} {
        error "$dir: the output did not switch with the pin ($o1, $o2, $o3 V)"
    }
    dict set r c_rise [expr {[equiv_cap $caps $dr [dict get $r d_pin_rise]] * 1e-3}]
    dict set r c_fall [expr {[equiv_cap $caps $df [dict get $r d_pin_fall]] * 1e-3}]
    return $r
}

# The capacitor (in the unit of CAPS) whose delay is D, by linear interpolation between the two
# neighbouring capacitors of the sweep (CAPS, with their delays DELAYS, in any order). The delays
# must grow with the capacitor. A delay below the smallest capacitor's or above the greatest's lies
# outside the sweep: an error, never an end value.
proc bench::equiv_cap {caps delays d} {
    if {[llength $caps] != [llength $delays] || [llength $caps] < 2} {
        error "equiv_cap: [llength $caps] capacitors and [llength $delays] delays"
    }
    set pts [lsort -real -index 0 [lmap c $caps t $delays {list $c $t}]]
    for {set k 1} {$k < [llength $pts]} {incr k} {
        lassign [lindex $pts [expr {$k - 1}]] c0 t0
        lassign [lindex $pts $k] c1 t1
        if {!($c1 > $c0) || !($t1 > $t0)} {
            error "equiv_cap: the delay does not grow with the capacitor ($c0: $t0, $c1: $t1)"
        }
    }
    lassign [lindex $pts 0] clo tlo
    lassign [lindex $pts end] chi thi
    if {$d < $tlo || $d > $thi} {
        error "equiv_cap: the delay $d lies outside the sweep ($tlo at $clo to $thi at $chi): the equivalent capacitor is outside the swept range"
    }
    for {set k 1} {$k < [llength $pts]} {incr k} {
        lassign [lindex $pts [expr {$k - 1}]] c0 t0
        lassign [lindex $pts $k] c1 t1
        if {$d <= $t1} { return [expr {$c0 + ($c1 - $c0) * ($d - $t0) / ($t1 - $t0)}] }
    }
    error "equiv_cap: no interval for $d"
}

# DC of a one-input cell at both input levels: v_out_inlo v_out_inhi (V), i_vdd_inlo i_vdd_inhi
# (A, drawn from VDD), i_in_inhi (A, drawn from the input source held at VDD).
proc bench::dc_levels {dir corner cell netlist in out} {
    file mkdir $dir
    set f [common_fields $corner $cell $netlist [dict create $in in $out out VDD vdd VSS vss]]
    writefile [file join $dir dc.sp] [fill dc_levels.sp $f]
    set m [measures [ngspice $dir dc]]
    lassign [need $m {v_out_inlo v_out_inhi i_vdd_inlo i_vdd_inhi i_in_inhi} $dir] a b c d e
    return [dict create v_out_inlo $a v_out_inhi $b i_vdd_inlo [expr {-$c}] i_vdd_inhi [expr {-$d}] i_in_inhi [expr {-$e}]]
}

# The timing sense of a one-input cell from its DC levels (a bench::dc_levels dict) at supply VDD:
# negative_unate when the output is high with the input low and low with it high, positive_unate
# the other way; anything else (an output not within 10 % of VDD of a rail, or the same level at
# both inputs) is an error.
proc bench::dc_sense {dc vdd} {
    set lvl {}
    foreach k {v_out_inlo v_out_inhi} {
        set v [dict get $dc $k]
        if {$v >= 0.9 * $vdd} { lappend lvl 1 } elseif {$v <= 0.1 * $vdd} { lappend lvl 0 } else {
            error "dc_sense: the output at $v V ($k) is at no rail"
        }
    }
    switch -- [join $lvl ""] {
        10 { return negative_unate }
        01 { return positive_unate }
        default { error "dc_sense: the output does not follow the input (levels [join $lvl /])" }
    }
}

# DC levels of a tie cell (outputs HIPIN and LOPIN) with LOAD_UA uA drawn from the high output and
# driven into the low one (bench/tie_levels.sp): v_hi v_lo (V), i_vdd (A, drawn from VDD).
proc bench::tie_levels {dir corner cell netlist hipin lopin load_ua} {
    file mkdir $dir
    set f [common_fields $corner $cell $netlist [dict create $hipin hi $lopin lo VDD vdd VSS vss]]
    dict set f LOAD_UA $load_ua
    dict set f LOAD [format %.6g [expr {$load_ua * 1e-6}]]
    dict set f LOAD2 [format %.6g [expr {2 * $load_ua * 1e-6}]]
    writefile [file join $dir tie.sp] [fill tie_levels.sp $f]
    set m [measures [ngspice $dir tie]]
    lassign [need $m {v_hi v_lo i_vdd} $dir] a b c
    return [dict create v_hi $a v_lo $b i_vdd [expr {-$c}]]
}

# DC current of a cell with only VDD and VSS pins: i_vdd (A, drawn from VDD) and i_vss (A, into VSS).
proc bench::dc_supply {dir corner cell netlist} {
    file mkdir $dir
    set f [common_fields $corner $cell $netlist [dict create VDD vdd VSS vss]]
    writefile [file join $dir supply.sp] [fill dc_supply.sp $f]
    set m [measures [ngspice $dir supply]]
    lassign [need $m {i_vdd i_vss} $dir] a b
    return [dict create i_vdd [expr {-$a}] i_vss $b]
}

# ---------------------------------------------------------------------------------------------
# The Verilog model, measured by an iverilog run (specify delays on): for a one-input, one-output
# cell, the output level at each input level and the delay of the output edge that each input edge
# causes. Returns a dict: out_inlo out_inhi (0/1), d_inrise d_infall (ns), e_inrise e_infall (the
# output's new value after each input edge). DEFINES: macros for iverilog (without -D).
proc bench::vmeasure {dir model cell in out defines} {
    file mkdir $dir
    if {![file isfile $model]} { error "no model $model" }
    set tb [string map [list @CELL@ $cell @IN@ $in @OUT@ $out] {`timescale 1ns/1fs
module swelk_bench_tb;
    reg a;
    wire y;
    realtime t0;
    @CELL@ dut (.@IN@(a), .@OUT@(y));
    initial begin
        a = 1'b0;
        #5;
        $display("LEVEL inlo %b", y);
        t0 = $realtime;
        a = 1'b1;
        @(y);
        $display("EDGE inrise %b %0.6f", y, $realtime - t0);
        #5;
        $display("LEVEL inhi %b", y);
        t0 = $realtime;
        a = 1'b0;
        @(y);
        $display("EDGE infall %b %0.6f", y, $realtime - t0);
        #5;
        $display("LEVEL inlo2 %b", y);
        $finish;
    end
endmodule
}]
    writefile [file join $dir tb.v] $tb
    set args {}
    foreach d $defines { lappend args -D$d }
    set vvp [file join $dir tb.vvp]
    file delete $vvp
    if {[catch {exec iverilog -gspecify {*}$args -o $vvp [file join $dir tb.v] [file normalize $model] 2>@1} msg]} {
        error "iverilog could not compile $model: $msg"
    }
    if {[catch {exec vvp -n $vvp 2>@1} log]} { error "vvp failed on $model: $log" }
    writefile [file join $dir vvp.log] $log
    set r [dict create]
    foreach l [split $log "\n"] {
        if {[regexp {^LEVEL (\w+) ([01xz])$} $l -> k v]} { dict set r out_$k $v }
        if {[regexp {^EDGE (\w+) ([01xz]) ([0-9.]+)$} $l -> k v t]} { dict set r e_$k $v; dict set r d_$k $t }
    }
    foreach k {out_inlo out_inhi out_inlo2 e_inrise e_infall d_inrise d_infall} {
        if {![dict exists $r $k]} { error "the iverilog run of $model gave no '$k' (an output that did not switch?): $log" }
    }
    foreach k {out_inlo out_inhi out_inlo2} {
        if {[dict get $r $k] ni {0 1}} { error "the model's output is [dict get $r $k] ($k)" }
    }
    return $r
}

# The output ports of module CELL in the Verilog file MODEL, in their order of declaration.
proc bench::model_outputs {model cell} {
    set t [readfile $model]
    if {![regexp "module\\s+$cell\\s*\\((.*?)\\);" $t -> ports]} { error "$model: no module $cell" }
    set out {}
    foreach {- name} [regexp -all -inline -- {\moutput\s+(?:wire\s+)?(\w+)} $ports] { lappend out $name }
    return $out
}

# The Verilog model of a tie cell, read by an iverilog run (macro DEFINE, if any): a dict of its two
# outputs' values (0, 1, x or z) by pin name.
proc bench::tie_model_levels {dir model cell {define ""}} {
    file mkdir $dir
    if {![file isfile $model]} { error "no model $model" }
    set pins [model_outputs $model $cell]
    if {[llength $pins] != 2} { error "$model: $cell has outputs {$pins}, two expected" }
    set conns {}; set shows {}
    foreach p $pins { lappend conns ".$p\(w_$p\)"; lappend shows "        \$display(\"LEVEL $p %b\", w_$p);" }
    set tb "`timescale 1ns/1fs\nmodule swelk_tie_tb;\n"
    foreach p $pins { append tb "    wire w_$p;\n" }
    append tb "    $cell dut ([join $conns {, }]);\n    initial begin\n        #1;\n[join $shows \n]\n        \$finish;\n    end\nendmodule\n"
    writefile [file join $dir tb.v] $tb
    set vvp [file join $dir tb.vvp]
    set defs [expr {$define eq "" ? {} : [list -D$define]}]
    if {[catch {exec iverilog -gspecify {*}$defs -o $vvp [file join $dir tb.v] [file normalize $model] 2>@1} msg]} { error "iverilog could not compile $model: $msg" }
    if {[catch {exec vvp -n $vvp 2>@1} log]} { error "vvp failed on $model: $log" }
    set r [dict create]
    foreach l [split $log "\n"] { if {[regexp {^LEVEL (\w+) ([01xz])$} $l -> p v]} { dict set r $p $v } }
    foreach p $pins {
        if {![dict exists $r $p]} { error "the iverilog run of $model gave no level of $p: $log" }
    }
    return $r
}

# The reference point of a cell in a Liberty file: {slew load} (ns, pF), the slew_point-th index_1
# and load_point-th index_2 value of its first timing arc's cell_rise table. Every delay, transition
# and power table of the cell must share those indices, or it is an error.
proc bench::refpoint {libcell} {
    set si [reference slew_point]; set li [reference load_point]
    set idx {}
    foreach pin [lib::groups $libcell pin] {
        # The output pins' tables: an input pin's internal power (a latch's clock power with no
        # output change) is a one-dimensional table of its own slew.
        if {[lib::attr $pin direction] ne "output"} continue
        foreach t [concat [lib::groups $pin timing] [lib::groups $pin internal_power]] {
            foreach tb {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                foreach g [lib::groups $t $tb] {
                    lassign [lib::table $g] i1 i2
                    if {$idx eq ""} { set idx [list $i1 $i2] } elseif {$idx ne [list $i1 $i2]} {
                        error "Liberty: the tables of [lib::args $libcell] do not share their indices ($tb)"
                    }
                }
            }
        }
    }
    if {$idx eq ""} { error "Liberty: [lib::args $libcell] has no table" }
    lassign $idx i1 i2
    if {$si < 1 || $si > [llength $i1] || $li < 1 || $li > [llength $i2]} { error "reference point ($si, $li) outside the tables" }
    return [list [lindex $i1 [expr {$si - 1}]] [lindex $i2 [expr {$li - 1}]]]
}
