# Liberty checker: what OpenSTA reads in silence (the notes on the kit's tools: a missing ';' or an
# unknown attribute passes without a message). Checks one Swelk Liberty file:
# - it parses strictly (one statement a line; a missing ';', an unreadable line, an unbalanced
#   brace or quote, a file cut short are failures);
# - every group and attribute is a known one (the list below);
# - units, thresholds and delay model are the kit's (Swelk specification, §2), nominal voltage and
#   temperature and the operating conditions are the corner's (tech/corners.tsv);
# - every table's size matches its indices (its own, or its template's); every delay and power
#   table is at least 5 x 5 with indices rising; its template's variables are slew then load; the
#   slew index covers 0.0186 to 1.263 ns; the load index starts at 0.001 pF or below and reaches the
#   pin's max_capacitance, which every output pin with a timing arc states. An input pin's power
#   table (a clock edge that changes no output) has one dimension, the slew, with at least 5 values
#   covering the same slews;
# - sequential cells (specification §2, §5): every constraint table (rise_constraint,
#   fall_constraint) lies in a setup or hold timing group of an input pin, related to a clock pin
#   (clock : true), is at least 3 x 3 with indices rising and its template's variables are
#   constrained_pin_transition then related_pin_transition; an input pin's timing group is a setup
#   or hold arc and holds a constraint table; a rising_edge or falling_edge arc is related to a
#   clock pin; a cell with a clock pin, a setup or hold arc or an output function that names no pin
#   has a latch group, whose two names are given, whose enable names clock pins and whose data_in
#   names input pins that are not clocks; each pin of data_in has a setup and a hold arc against a
#   clock pin; every clock pin states min_pulse_width_high and min_pulse_width_low, each a positive
#   time (and no other pin does); a related_pin names a pin of the cell.
#   tclsh scripts/liberty/check.tcl ?-corner CORNER? FILE
# The corner defaults to the one whose Liberty file name (tech/corners.tsv) is FILE's name.
# Prints each finding; exits 1 on any.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::table
package require swelk::liberty

# Known groups and attributes (Liberty's, as Swelk writes them).
set known_groups {library operating_conditions lu_table_template power_lut_template cell pg_pin pin
    timing internal_power leakage_power cell_rise cell_fall rise_transition fall_transition
    rise_power fall_power latch rise_constraint fall_constraint}
set known_attrs {comment delay_model capacitive_load_unit time_unit voltage_unit current_unit
    leakage_power_unit pulling_resistance_unit input_threshold_pct_rise input_threshold_pct_fall
    output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise
    slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library default_fanout_load default_max_transition nom_process nom_temperature nom_voltage voltage_map
    default_operating_conditions process temperature voltage variable_1 variable_2 index_1 index_2
    values area cell_leakage_power value when pg_type voltage_name direction related_power_pin
    related_ground_pin capacitance rise_capacitance fall_capacitance function max_capacitance
    related_pin timing_sense timing_type clock enable data_in min_pulse_width_high min_pulse_width_low}
# Specification §2: the smallest and greatest slew every table covers; the smallest load.
set slew_lo 0.0186
set slew_hi 1.263
set load_lo 0.001
set min_size 5
# Specification §2: constraint tables at least 3 x 3.
set constraint_min 3

set findings {}
proc finding {msg} { lappend ::findings $msg }
proc fail_now {msg} { puts "lib_check: FAIL $msg"; exit 1 }

set corner ""
if {[lindex $argv 0] eq "-corner"} {
    set corner [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 1} { puts stderr "usage: tclsh scripts/liberty/check.tcl ?-corner CORNER? FILE"; exit 2 }
set path [lindex $argv 0]
if {$corner eq ""} {
    foreach c [swelk::table::corners] {
        if {[swelk::table::corner $c liberty] eq [file tail $path]} { set corner $c }
    }
    if {$corner eq ""} { fail_now "$path: no core corner of tech/corners.tsv has this file name (give -corner)" }
}
if {[catch {swelk::table::corner $corner vdd} vdd]} { fail_now "$vdd" }
set temp [swelk::table::corner $corner temp]
if {[catch {swelk::liberty::parse_file $path} lib]} { fail_now "$lib" }

# Known names, everywhere.
proc walk {node} {
    foreach ch [lindex $node 3] {
        lassign $ch kind name
        if {$kind eq "g"} {
            if {[lsearch -exact $::known_groups $name] < 0} { finding "line [lindex $ch 4]: unknown group '$name'" }
            walk $ch
        } elseif {[lsearch -exact $::known_attrs $name] < 0} {
            finding "line [lindex $ch 3]: unknown attribute '$name'"
        }
    }
}
walk $lib

# Conventions.
foreach {k v} $swelk::liberty::conventions {
    set got [swelk::liberty::attr $lib $k]
    if {$got eq ""} { finding "library: no $k" } elseif {$got ne $v && !([string is double -strict $got] && [string is double -strict $v] && $got == $v)} {
        finding "library: $k is '$got', the kit's is '$v'"
    }
}
set lu [swelk::liberty::children $lib c capacitive_load_unit]
if {[llength $lu] != 1} { finding "library: capacitive_load_unit missing or repeated" } else {
    set a [lindex $lu 0 2]
    if {[llength $a] != 2 || [lindex $a 0] != 1 || [string tolower [lindex $a 1]] ne "pf"} {
        finding "library: capacitive_load_unit ([join $a ,]), the kit's is (1,pf)"
    }
}
foreach {k v} [list nom_voltage $vdd nom_temperature $temp] {
    set got [swelk::liberty::attr $lib $k]
    if {![string is double -strict $got] || $got != $v} { finding "library: $k is '$got', corner $corner's is $v" }
}
set oc [swelk::liberty::children $lib g operating_conditions]
if {[llength $oc] != 1} { finding "library: [llength $oc] operating_conditions groups, one expected" } else {
    set o [lindex $oc 0]
    foreach {k v} [list voltage $vdd temperature $temp] {
        set got [swelk::liberty::attr $o $k]
        if {![string is double -strict $got] || $got != $v} { finding "operating_conditions: $k is '$got', corner $corner's is $v" }
    }
    # The slew limit: the greatest slew that every table covers (§2), the max_capacitance rule's.
    set dmt [swelk::liberty::attr $lib default_max_transition]
    if {$dmt eq ""} {
        finding "library: no default_max_transition"
    } elseif {![string is double -strict $dmt] || abs($dmt - $slew_hi) > 1e-9} {
        finding "library: default_max_transition '$dmt', not the $slew_hi ns that every table covers (§2)"
    }
    if {[swelk::liberty::attr $lib default_operating_conditions] ne [lindex $o 2]} {
        finding "library: default_operating_conditions does not name the operating_conditions group"
    }
}

# Templates.
set templates [dict create]
foreach t [concat [swelk::liberty::children $lib g lu_table_template] [swelk::liberty::children $lib g power_lut_template]] {
    dict set templates [lindex $t 2] $t
}

proc index_of {table template which} {
    foreach n [list $table $template] {
        if {$n eq ""} continue
        set c [swelk::liberty::children $n c $which]
        if {[llength $c]} { return [lindex [swelk::liberty::numbers [lindex $c 0 2]] 0] }
    }
    return ""
}

proc rising {xs} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} { return 0 }
    }
    return 1
}

set tables 0
set table_types [concat $swelk::liberty::time_tables $swelk::liberty::power_tables]

# A table's indices and values: {i1 i2 m} (i2 empty for a one-dimensional table), or an error.
proc table_data {tab tpl} {
    set i1 [index_of $tab $tpl index_1]
    set i2 [index_of $tab $tpl index_2]
    set vals [swelk::liberty::children $tab c values]
    if {[llength $vals] != 1} { error "[llength $vals] values attributes" }
    set m [swelk::liberty::numbers [lindex $vals 0 2]]
    return [list $i1 $i2 $m]
}

# The size of a two-dimensional table against its indices.
proc check_size {w i1 i2 m} {
    if {[llength $m] != [llength $i1]} { finding "$w: [llength $m] rows, index_1 has [llength $i1] values" }
    set r 0
    foreach row $m {
        incr r
        if {[llength $row] != [llength $i2]} { finding "$w: row $r has [llength $row] values, index_2 has [llength $i2]" }
    }
    if {![rising $i1] || ![rising $i2]} { finding "$w: an index does not rise" }
}

# The names of a boolean expression (Liberty's function, enable, data_in, when).
proc expr_names {e} { return [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e] }

foreach cell [swelk::liberty::children $lib g cell] {
    set cname [lindex $cell 2]
    # The cell's pins, their directions and its clock pins (clock : true).
    set dirs [dict create]
    set clocks {}
    foreach pin [swelk::liberty::children $cell g pin] {
        set pn [lindex $pin 2]
        dict set dirs $pn [swelk::liberty::attr $pin direction]
        set ck [swelk::liberty::attr $pin clock]
        if {$ck ne ""} {
            if {$ck ne "true"} { finding "cell $cname pin $pn: clock '$ck', not true" } else { lappend clocks $pn }
        }
    }
    # The latch group (Liberty's latch): its two names, an enable on a clock pin, a data_in on input
    # pins. A cell with a clock pin, a setup or hold arc or an output whose function names a latch
    # variable needs one.
    set latches [swelk::liberty::children $cell g latch]
    set lnames {}
    if {[llength $latches] > 1} { finding "cell $cname: [llength $latches] latch groups" }
    foreach lg $latches {
        set w "cell $cname latch (line [lindex $lg 4])"
        set lnames [lmap n [split [lindex $lg 2] ,] {string trim [string trim $n] "\""}]
        if {[llength $lnames] != 2 || [lindex $lnames 0] eq "" || [lindex $lnames 1] eq ""} { finding "$w: names '[lindex $lg 2]', not two" }
        set en [swelk::liberty::attr $lg enable]
        if {$en eq ""} { finding "$w: no enable" }
        foreach n [expr_names $en] {
            if {$n ni $clocks} { finding "$w: enable '$en' names $n, which is not a clock pin (clock : true) of the cell" }
        }
        set di [swelk::liberty::attr $lg data_in]
        if {$di eq ""} { finding "$w: no data_in" }
        foreach n [expr_names $di] {
            if {![dict exists $dirs $n] || [dict get $dirs $n] ne "input"} { finding "$w: data_in '$di' names $n, which is not an input pin of the cell" }
            if {$n in $clocks} { finding "$w: data_in '$di' names the clock pin $n" }
        }
    }
    set sequential [expr {[llength $clocks] > 0}]
    foreach pin [swelk::liberty::children $cell g pin] {
        foreach arc [swelk::liberty::children $pin g timing] {
            if {[swelk::liberty::attr $arc timing_type] in $swelk::liberty::constraint_types} { set sequential 1 }
        }
        set fn [swelk::liberty::attr $pin function]
        foreach n [expr_names $fn] {
            if {[dict exists $dirs $n]} continue
            if {$n ni $lnames} { finding "cell $cname pin [lindex $pin 2]: function '$fn' names $n, which no pin or latch group of the cell defines" }
            set sequential 1
        }
    }
    if {$sequential && ![llength $latches]} { finding "cell $cname: sequential (a clock pin, a setup or hold arc or a latch variable) but no latch group" }
    # Each data pin of the latch has a setup and a hold arc against the enable's clock pin
    # (Swelk specification, §5).
    foreach lg $latches {
        foreach n [expr_names [swelk::liberty::attr $lg data_in]] {
            set kinds {}
            foreach pin [swelk::liberty::children $cell g pin] {
                if {[lindex $pin 2] ne $n} continue
                foreach arc [swelk::liberty::children $pin g timing] {
                    set tt [swelk::liberty::attr $arc timing_type]
                    if {$tt in $swelk::liberty::constraint_types && [swelk::liberty::attr $arc related_pin] in $clocks} {
                        lappend kinds [lindex [split $tt _] 0]
                    }
                }
            }
            foreach k {setup hold} {
                if {$k ni $kinds} { finding "cell $cname pin $n: no $k arc against a clock pin" }
            }
        }
    }
    foreach pin [swelk::liberty::children $cell g pin] {
        set pn [lindex $pin 2]
        set where "cell $cname pin $pn"
        set dir [dict get $dirs $pn]
        set mc [swelk::liberty::attr $pin max_capacitance]
        set arcs [concat [swelk::liberty::children $pin g timing] [swelk::liberty::children $pin g internal_power]]
        if {$dir eq "output" && [llength $arcs] && ![string is double -strict $mc]} { finding "$where: no max_capacitance" }
        # Minimum pulse widths: on a clock pin, both, each a positive time (specification §5: a
        # dynamic latch states its minimum clock pulse width).
        foreach k {min_pulse_width_high min_pulse_width_low} {
            set v [swelk::liberty::attr $pin $k]
            if {$pn in $clocks} {
                if {$v eq ""} { finding "$where: clock pin without $k" } elseif {![string is double -strict $v] || $v <= 0} {
                    finding "$where: $k '$v' is not a positive time"
                }
            } elseif {$v ne ""} { finding "$where: $k on a pin that is not a clock pin" }
        }
        foreach arc $arcs {
            set atype [lindex $arc 1]
            set tt [swelk::liberty::attr $arc timing_type]
            set rp [swelk::liberty::attr $arc related_pin]
            set aw "$where $atype (line [lindex $arc 4])"
            if {$rp ne "" && ![dict exists $dirs $rp]} { finding "$aw: related_pin '$rp' is no pin of the cell" }
            set is_check [expr {$atype eq "timing" && $tt in $swelk::liberty::constraint_types}]
            if {$atype eq "timing"} {
                if {$dir eq "input" && !$is_check} { finding "$aw: an input pin's timing_type '$tt' is not a setup or hold type" }
                if {$dir eq "output" && $is_check} { finding "$aw: a setup or hold arc on an output pin" }
                if {($is_check || $tt in {rising_edge falling_edge}) && $rp ni $clocks} {
                    finding "$aw: timing_type $tt related to '$rp', which is not a clock pin"
                }
                if {$is_check && ![llength [concat [swelk::liberty::children $arc g rise_constraint] [swelk::liberty::children $arc g fall_constraint]]]} {
                    finding "$aw: $tt holds no constraint table"
                }
            }
            foreach tab [lindex $arc 3] {
                if {[lindex $tab 0] ne "g"} continue
                set type [lindex $tab 1]
                set is_ctab [expr {$type in $swelk::liberty::constraint_tables}]
                if {!$is_ctab && [lsearch -exact $table_types $type] < 0} continue
                set w "$where $type (line [lindex $tab 4])"
                incr tables
                set tname [lindex $tab 2]
                if {![dict exists $templates $tname]} { finding "$w: no template '$tname'"; continue }
                set tpl [dict get $templates $tname]
                if {[catch {table_data $tab $tpl} td]} { finding "$w: $td"; continue }
                lassign $td i1 i2 m
                if {![llength $i1]} { finding "$w: no index"; continue }
                # Constraint tables (Swelk specification, §2: at least 3 x 3): in a setup or hold arc,
                # the constrained pin's slew by the related pin's.
                if {$is_ctab || $is_check} {
                    if {!$is_ctab || !$is_check} { finding "$w: a $type table in a timing group of type '$tt'"; continue }
                    if {[swelk::liberty::attr $tpl variable_1] ne "constrained_pin_transition" || [swelk::liberty::attr $tpl variable_2] ne "related_pin_transition"} {
                        finding "$w: template $tname's variables are not constrained_pin_transition, related_pin_transition"
                    }
                    if {![llength $i2]} { finding "$w: no index_2"; continue }
                    check_size $w $i1 $i2 $m
                    if {[llength $i1] < $constraint_min || [llength $i2] < $constraint_min} {
                        finding "$w: [llength $i1] x [llength $i2], smaller than $constraint_min x $constraint_min"
                    }
                    continue
                }
                set var1 [expr {$type in $swelk::liberty::power_tables ? "input_transition_time" : "input_net_transition"}]
                if {$dir eq "input"} {
                    # An input pin's power by its own slew (a clock edge that changes no output):
                    # one dimension, the slew index of the delay tables.
                    if {$type ni $swelk::liberty::power_tables} { finding "$w: a $type table on an input pin"; continue }
                    if {[swelk::liberty::attr $tpl variable_1] ne $var1 || [swelk::liberty::attr $tpl variable_2] ne ""} {
                        finding "$w: template $tname's variables are not $var1 alone"
                    }
                    if {[llength $i2]} { finding "$w: an input pin's power table with an index_2"; continue }
                    if {[llength $m] != 1 || [llength [lindex $m 0]] != [llength $i1]} {
                        finding "$w: values are not one row of [llength $i1]"
                    }
                    if {![rising $i1]} { finding "$w: an index does not rise" }
                    if {[llength $i1] < $min_size} { finding "$w: [llength $i1] values, fewer than $min_size" }
                    if {[lindex $i1 0] > $slew_lo || [lindex $i1 end] < $slew_hi} {
                        finding "$w: slew index [lindex $i1 0]..[lindex $i1 end] ns does not cover $slew_lo..$slew_hi ns"
                    }
                    continue
                }
                if {[swelk::liberty::attr $tpl variable_1] ne $var1 || [swelk::liberty::attr $tpl variable_2] ne "total_output_net_capacitance"} {
                    finding "$w: template $tname's variables are not $var1, total_output_net_capacitance"
                }
                if {![llength $i2]} { finding "$w: no index"; continue }
                check_size $w $i1 $i2 $m
                if {[llength $i1] < $min_size || [llength $i2] < $min_size} {
                    finding "$w: [llength $i1] x [llength $i2], smaller than $min_size x $min_size"
                }
                if {[lindex $i1 0] > $slew_lo || [lindex $i1 end] < $slew_hi} {
                    finding "$w: slew index [lindex $i1 0]..[lindex $i1 end] ns does not cover $slew_lo..$slew_hi ns"
                }
                if {[lindex $i2 0] > $load_lo} { finding "$w: load index starts at [lindex $i2 0] pF, above $load_lo pF" }
                if {[string is double -strict $mc] && [lindex $i2 end] < $mc} {
                    finding "$w: load index ends at [lindex $i2 end] pF, below max_capacitance $mc pF"
                }
            }
        }
    }
}

if {[llength $findings]} {
    puts "lib_check: FAIL $path: [llength $findings] finding(s)"
    foreach f $findings { puts "  $f" }
    exit 1
}
puts "lib_check: ok $path (corner $corner, $tables tables)"
