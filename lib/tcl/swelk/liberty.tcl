# swelk::liberty -- Swelk's Liberty: the characterizer's settings and picking rules, the writer, and
# a strict parser that the Liberty gates share.
#
# Conventions (Swelk specification, §2, equal to the kit's sg13g2_stdcell Liberty): delay_model
# table_lookup; units 1ns, 1pF, 1V, 1uA, 1pW leakage, 1kohm; delay thresholds 50 % in and out, slew
# thresholds 20 % and 80 % with slew_derate_from_library 1; internal power in pJ (V x pF).
package provide swelk::liberty 1.0
package require swelk::table

namespace eval swelk::liberty {
    # Input slews of every delay and power table: the kit's seven (its TIMING_DELAY_7x7ds1), which
    # cover the 0.0186 to 1.263 ns that the Swelk specification, §2, asks for.
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    # Loads: the smallest is the kit's 0.001 pF; the others are these fractions of the pin's
    # max_capacitance (the kit's own spacing: 0.0234, 0.039, ... 0.3 pF for a 0.3 pF pin).
    variable min_load 0.001
    variable load_fractions {0.078 0.13 0.216 0.36 0.6 1.0}
    # max_capacitance rule: the load at which the slower output transition (the greater of rise and
    # fall, 20-80 %), driven by the smallest index slew, reaches max_cap_slew: the greatest slew that
    # the Swelk specification, §2, asks every table to cover. A pin loaded to its max_capacitance so
    # drives a slew that every Swelk table covers without extrapolation.
    variable max_cap_slew 1.263
    # The conventions every Swelk file must carry (specification §2). simple: attribute -> value;
    # capacitive_load_unit is a complex attribute.
    variable conventions {
        delay_model table_lookup
        time_unit 1ns
        voltage_unit 1V
        current_unit 1uA
        leakage_power_unit 1pW
        pulling_resistance_unit 1kohm
        input_threshold_pct_rise 50
        input_threshold_pct_fall 50
        output_threshold_pct_rise 50
        output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20
        slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80
        slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
    }
    variable load_unit {1 pf}
    # Tables of time (ns) and of other figures, by group type.
    variable time_tables {cell_rise cell_fall rise_transition fall_transition}
    variable power_tables {rise_power fall_power}
    # Constraint tables (ns) of the sequential cells' setup and hold arcs, and the timing types that
    # hold them.
    variable constraint_tables {rise_constraint fall_constraint}
    variable constraint_types {setup_rising setup_falling hold_rising hold_falling}
    # Simple attributes that hold a time (ns).
    variable time_attrs {max_transition default_max_transition min_pulse_width_high min_pulse_width_low}
    # Constraint tables' index (Swelk specification, §2: at least 3 x 3): the constrained (data)
    # pin's slew and the related (clock) pin's slew, the first, middle and last slews of §2's range
    # (0.0186 to 1.263 ns), each a value of the delay tables' slew index.
    variable constraint_slews {0.0186 0.3294 1.263}
    # The searches of the constraints and pulse widths (swelk::liberty::boundary): resolution (ns).
    variable search_resolution 0.001
    # The clock slews at which the minimum pulse widths are searched: the two smallest of the slew
    # index (0.0966 ns is the reference point's, bench/reference.tsv; the block's clock source
    # transition, 0.05 ns, lies between them). A pulse is measured 50 % to 50 %; with slower edges
    # the clock stays above the devices' threshold for longer at the same 50 % width, so the
    # widths needed there are smaller (README, "Liberty entry types").
    variable pulse_slews {0.0186 0.0966}
}

# ---------------------------------------------------------------------------------------------
# Picking rules. Each one that chooses a worst, least, greatest or mean value is a procedure of its
# own, so that the tests can give it unequal inputs in both orders.

# The slower of two output transitions (the worst one for max_capacitance).
proc swelk::liberty::worst_transition {rise fall} {
    return [expr {$rise > $fall ? $rise : $fall}]
}

# Mean of a list (cell_leakage_power over input states; capacitance of rise and fall; a pin's
# rise or fall capacitance over the table's points).
proc swelk::liberty::mean {xs} {
    if {[llength $xs] == 0} { error "swelk::liberty::mean: no values" }
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    return [expr {$s / [llength $xs]}]
}

# The greatest of a list: the minimum pulse width written to Liberty is the greatest of the
# shortest passing pulses over the output edges and clock slews searched (a pulse of that width
# comes out right in every one of them).
proc swelk::liberty::greatest {xs} {
    if {[llength $xs] == 0} { error "swelk::liberty::greatest: no values" }
    set m [lindex $xs 0]
    foreach x [lrange $xs 1 end] { if {$x > $m} { set m $x } }
    return $m
}

# The search of a constraint or a pulse width: the value closest to the boundary between failing
# and passing, on the passing side. TEST is a command prefix: {*}$TEST X returns 1 when the
# circuit comes out right at X, else 0. PASS is a value expected to pass, FAIL one expected to fail
# (on either side of PASS): each is tried first, and a bracket end that does not come out as
# expected is moved away from the other by twice the bracket's width (so the bracket triples),
# at most MAX_MOVES times, or the search is an error (no boundary is ever assumed). Then bisection until the bracket is no wider
# than RESOLUTION; the passing end is returned. Passing is taken to be monotonic in X (one boundary
# in the bracket). For a setup or hold time X is the data edge's distance before or after the clock
# edge (larger passes); for a pulse width X is the width (wider passes).
proc swelk::liberty::boundary {test pass fail resolution {max_moves 6}} {
    if {$resolution <= 0} { error "swelk::liberty::boundary: resolution $resolution is not positive" }
    if {$pass == $fail} { error "swelk::liberty::boundary: the bracket's ends are equal ($pass)" }
    set moves 0
    while {![{*}$test $pass]} {
        if {[incr moves] > $max_moves} { error "swelk::liberty::boundary: no passing value found (last tried $pass)" }
        set w [expr {2.0 * ($pass - $fail)}]
        lassign [list [expr {$pass + $w}] $pass] pass fail
    }
    set moves 0
    while {[{*}$test $fail]} {
        if {[incr moves] > $max_moves} { error "swelk::liberty::boundary: no failing value found (last tried $fail)" }
        set w [expr {2.0 * ($fail - $pass)}]
        lassign [list $fail [expr {$fail + $w}]] pass fail
    }
    while {abs($pass - $fail) > $resolution} {
        set mid [expr {($pass + $fail) / 2.0}]
        if {[{*}$test $mid]} { set pass $mid } else { set fail $mid }
    }
    return $pass
}

# One secant step towards the load at which the worst transition reaches the target: from two
# (load, worst transition) points, the next load. Loads are kept positive.
proc swelk::liberty::secant_load {c0 t0 c1 t1 target} {
    if {$t1 == $t0} { error "swelk::liberty: max_capacitance search: equal transitions at $c0 and $c1 pF" }
    set c [expr {$c1 + ($target - $t1) * ($c1 - $c0) / ($t1 - $t0)}]
    if {$c <= 0} { error "swelk::liberty: max_capacitance search left the positive loads ($c pF)" }
    return $c
}

# max_capacitance by the rule above. SIM is a command prefix: {*}$SIM LOAD returns the output
# transitions {rise fall} (ns) at that load (pF) and the smallest index slew. Secant steps from
# min_load and 0.1 pF, at most MAX_STEPS more runs, until the worst transition lies within 0.01 %
# of max_cap_slew; no convergence is an error.
proc swelk::liberty::find_maxcap {sim {max_steps 8}} {
    variable max_cap_slew
    variable min_load
    set target $max_cap_slew
    set c0 $min_load
    set c1 0.1
    set w0 [worst_transition {*}[{*}$sim $c0]]
    set w1 [worst_transition {*}[{*}$sim $c1]]
    for {set i 0} {$i < $max_steps} {incr i} {
        set c2 [secant_load $c0 $w0 $c1 $w1 $target]
        set w2 [worst_transition {*}[{*}$sim $c2]]
        if {abs($w2 - $target) <= 1e-4 * $target} { return $c2 }
        lassign [list $c1 $w1 $c2 $w2] c0 w0 c1 w1
    }
    error "swelk::liberty: max_capacitance search did not reach $target ns within $max_steps steps"
}

# The load index of a pin of max_capacitance MAXCAP (pF).
proc swelk::liberty::load_index {maxcap} {
    variable min_load
    variable load_fractions
    set out [list [num $min_load]]
    foreach fr $load_fractions {
        set c [num [expr {$fr * $maxcap}]]
        if {$c <= [lindex $out end]} { error "swelk::liberty: max_capacitance $maxcap pF is too small for a load index" }
        lappend out $c
    }
    return $out
}

# Internal energy of one output edge (pJ), from the charges (pC) drawn from VDD and sunk into VSS
# over the edge's window, the load (pF) and the supply (V). The load's charge C V passes through one
# supply on each edge; switching power (0.5 C V^2 an edge) is the tool's to add, so the internal
# energy is V (q_vdd + q_vss) / 2 - C V^2 / 2. Over a rise and a fall the internal and switching
# energies add up to the energy that VDD delivered.
proc swelk::liberty::internal_energy {q_vdd q_vss load vdd} {
    return [expr {$vdd * ($q_vdd + $q_vss) / 2.0 - $load * $vdd * $vdd / 2.0}]
}

# Input capacitance of one input edge (pF) as a driver sees it (Swelk specification, §6.6): from
# the charge Q (pC) that the input source delivers from the start of the input's ramp to its 50 %
# crossing, the capacitor that needs the same charge to reach VDD / 2: 2 Q / VDD. A driver's 50 %
# delay into the pin is set by the charge that brings the pin to VDD / 2, so this is the pin's
# delay-equivalent capacitance to first order; the charge over the whole output swing (the Miller
# charge that arrives after the input has crossed 50 %) is left out.
proc swelk::liberty::input_capacitance {q vdd} {
    return [expr {2.0 * $q / $vdd}]
}

# Cell width (um) from the layout's FIXED_BBOX, scaled by the row height (specification §3): the
# boundary's height is one row; the width must be a whole number of sites.
proc swelk::liberty::cell_width {magfile} {
    if {![file exists $magfile]} { error "swelk::liberty: no layout $magfile" }
    set f [open $magfile r]; set text [read $f]; close $f
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$} $text -> x0 y0 x1 y1]} {
        error "swelk::liberty: $magfile has no FIXED_BBOX"
    }
    set h [swelk::table::t row_height]
    set site [swelk::table::t site_width]
    set w [expr {$h * ($x1 - $x0) / double($y1 - $y0)}]
    set n [expr {round($w / $site)}]
    if {$n < 1 || abs($w - $n * $site) > 1e-6} { error "swelk::liberty: $magfile: width $w um is not a whole number of sites" }
    return [expr {$n * $site}]
}

# ---------------------------------------------------------------------------------------------
# Writer.

# A number as written: six significant digits, no trailing zeros.
proc swelk::liberty::num {x} {
    set s [format %.6g $x]
    if {$s eq "-0"} { set s 0 }
    return $s
}

proc swelk::liberty::qlist {xs} {
    set out {}
    foreach x $xs { lappend out [num $x] }
    return "\"[join $out {, }]\""
}

proc swelk::liberty::libname {corner} {
    return [file rootname [swelk::table::corner $corner liberty]]
}

# The library header of a corner: conventions, operating conditions, templates.
proc swelk::liberty::header {corner} {
    variable conventions
    variable slews
    variable min_load
    variable load_fractions
    set name [libname $corner]
    set v [num [swelk::table::corner $corner vdd]]
    set t [num [swelk::table::corner $corner temp]]
    set kit_loads [list $min_load]
    foreach fr $load_fractions { lappend kit_loads [expr {$fr * 0.3}] }
    set L {}
    lappend L "library ($name) \{"
    lappend L "  comment : \"Swelk, corner $corner: [swelk::table::corner $corner mos], $v V, $t C, interconnect [swelk::table::corner $corner rc]. Written by scripts/liberty/characterize.tcl from ngspice runs of the extracted netlists.\";"
    lappend L "  delay_model : table_lookup;"
    lappend L "  capacitive_load_unit (1,pf);"
    foreach k {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        lappend L "  $k : \"[dict get $conventions $k]\";"
    }
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
               output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        lappend L "  $k : [dict get $conventions $k];"
    }
    # The kit's convention: each input pin counts as one fanout load (for max_fanout checks).
    lappend L "  default_fanout_load : 1;"
    # The slew limit of every pin: max_cap_slew, the output transition at which max_capacitance is
    # set, the greatest slew that §2 asks every table to cover (OpenROAD's CTS reads it to
    # characterize its buffer, and stops without one: CTS-0107).
    variable max_cap_slew
    lappend L "  default_max_transition : [num $max_cap_slew];"
    lappend L "  nom_process : 1;"
    lappend L "  nom_temperature : $t;"
    lappend L "  nom_voltage : $v;"
    lappend L "  voltage_map (VDD, $v);"
    lappend L "  voltage_map (VSS, 0);"
    lappend L "  operating_conditions ($name) \{"
    lappend L "    process : 1;"
    lappend L "    temperature : $t;"
    lappend L "    voltage : $v;"
    lappend L "  \}"
    lappend L "  default_operating_conditions : $name;"
    lappend L "  lu_table_template (swelk_delay_7x7) \{"
    lappend L "    variable_1 : input_net_transition;"
    lappend L "    variable_2 : total_output_net_capacitance;"
    lappend L "    index_1 ([qlist $slews]);"
    lappend L "    index_2 ([qlist $kit_loads]);"
    lappend L "  \}"
    lappend L "  power_lut_template (swelk_power_7x7) \{"
    lappend L "    variable_1 : input_transition_time;"
    lappend L "    variable_2 : total_output_net_capacitance;"
    lappend L "    index_1 ([qlist $slews]);"
    lappend L "    index_2 ([qlist $kit_loads]);"
    lappend L "  \}"
    # The sequential cells' setup and hold tables, and the power of a clock edge that changes no
    # output (by the clock's slew alone).
    variable constraint_slews
    lappend L "  lu_table_template (swelk_constraint_3x3) \{"
    lappend L "    variable_1 : constrained_pin_transition;"
    lappend L "    variable_2 : related_pin_transition;"
    lappend L "    index_1 ([qlist $constraint_slews]);"
    lappend L "    index_2 ([qlist $constraint_slews]);"
    lappend L "  \}"
    lappend L "  power_lut_template (swelk_passive_power_7) \{"
    lappend L "    variable_1 : input_transition_time;"
    lappend L "    index_1 ([qlist $slews]);"
    lappend L "  \}"
    return [join $L "\n"]
}

# One table group: TYPE (cell_rise, ...), TEMPLATE, the indices and a matrix (list of rows).
proc swelk::liberty::table {indent type template idx1 idx2 matrix} {
    set p [string repeat " " $indent]
    set L {}
    lappend L "$p$type ($template) \{"
    lappend L "$p  index_1 ([qlist $idx1]);"
    lappend L "$p  index_2 ([qlist $idx2]);"
    lappend L "$p  values ( \\"
    set rows {}
    foreach r $matrix { lappend rows "$p    [qlist $r]" }
    lappend L "[join $rows ", \\\n"] \\"
    lappend L "$p  );"
    lappend L "$p\}"
    return [join $L "\n"]
}

proc swelk::liberty::pg_pins {indent} {
    set p [string repeat " " $indent]
    return [join [list \
        "${p}pg_pin (VDD) \{" "$p  pg_type : primary_power;" "$p  voltage_name : VDD;" "$p\}" \
        "${p}pg_pin (VSS) \{" "$p  pg_type : primary_ground;" "$p  voltage_name : VSS;" "$p\}"] "\n"]
}

# A cell with no logic (tap, fill): area, power pins and leakage only.
proc swelk::liberty::plain_cell {name area leakage} {
    return [join [list \
        "  cell ($name) \{" \
        "    area : [num $area];" \
        "    cell_leakage_power : [num $leakage];" \
        [pg_pins 4] \
        "  \}"] "\n"]
}

# A tie cell: constant outputs, no input and no arc. PINS: {pin function ...} ("1" or "0").
proc swelk::liberty::tie_cell {name area leakage pins} {
    set L [list "  cell ($name) \{" "    area : [num $area];" "    cell_leakage_power : [num $leakage];" [pg_pins 4]]
    foreach {pin fn} $pins {
        if {$fn ni {1 0}} { error "tie cell $name: pin $pin has function '$fn', not 1 or 0" }
        lappend L "    pin ($pin) \{" "      direction : output;" "      related_power_pin : VDD;" \
            "      related_ground_pin : VSS;" "      function : \"$fn\";" "    \}"
    }
    lappend L "  \}"
    return [join $L "\n"]
}

# A single-input, single-output cell with one combinational arc. d is a dict:
#   name area input output function sense leakage {when value ...} cap_rise cap_fall maxcap
#   slews loads cell_rise cell_fall rise_transition fall_transition rise_power fall_power (matrices)
proc swelk::liberty::arc_cell {d} {
    set in [dict get $d input]
    set out [dict get $d output]
    set leak_values {}
    foreach {when val} [dict get $d leakage] { lappend leak_values $val }
    set L {}
    lappend L "  cell ([dict get $d name]) \{"
    lappend L "    area : [num [dict get $d area]];"
    lappend L "    cell_leakage_power : [num [mean $leak_values]];"
    foreach {when val} [dict get $d leakage] {
        lappend L "    leakage_power () \{"
        lappend L "      value : [num $val];"
        lappend L "      when : \"$when\";"
        lappend L "    \}"
    }
    lappend L [pg_pins 4]
    set cr [dict get $d cap_rise]
    set cf [dict get $d cap_fall]
    lappend L "    pin ($in) \{"
    lappend L "      direction : input;"
    lappend L "      related_power_pin : VDD;"
    lappend L "      related_ground_pin : VSS;"
    lappend L "      capacitance : [num [mean [list $cr $cf]]];"
    lappend L "      rise_capacitance : [num $cr];"
    lappend L "      fall_capacitance : [num $cf];"
    lappend L "    \}"
    lappend L "    pin ($out) \{"
    lappend L "      direction : output;"
    lappend L "      related_power_pin : VDD;"
    lappend L "      related_ground_pin : VSS;"
    lappend L "      function : \"[dict get $d function]\";"
    lappend L "      max_capacitance : [num [dict get $d maxcap]];"
    lappend L "      timing () \{"
    lappend L "        related_pin : \"$in\";"
    lappend L "        timing_sense : [dict get $d sense];"
    lappend L "        timing_type : combinational;"
    set s [dict get $d slews]
    set c [dict get $d loads]
    foreach t {cell_rise rise_transition cell_fall fall_transition} {
        lappend L [table 8 $t swelk_delay_7x7 $s $c [dict get $d $t]]
    }
    lappend L "      \}"
    lappend L "      internal_power () \{"
    lappend L "        related_pin : \"$in\";"
    foreach t {rise_power fall_power} {
        lappend L [table 8 $t swelk_power_7x7 $s $c [dict get $d $t]]
    }
    lappend L "      \}"
    lappend L "    \}"
    lappend L "  \}"
    return [join $L "\n"]
}

# A one-dimensional table group (a clock pin's power by its slew): TYPE, TEMPLATE, index, values.
proc swelk::liberty::table1 {indent type template idx1 row} {
    set p [string repeat " " $indent]
    return [join [list "$p$type ($template) \{" "$p  index_1 ([qlist $idx1]);" "$p  values ([qlist $row]);" "$p\}"] "\n"]
}

# An input pin's head: direction, power pins, capacitances {rise fall}.
proc swelk::liberty::input_pin_head {pin caps} {
    lassign $caps cr cf
    return [list "    pin ($pin) \{" "      direction : input;" "      related_power_pin : VDD;" \
        "      related_ground_pin : VSS;" "      capacitance : [num [mean [list $cr $cf]]];" \
        "      rise_capacitance : [num $cr];" "      fall_capacitance : [num $cf];"]
}

# A latch of Liberty's latch group (a clock-high-evaluate dynamic latch: swtspcn_1). d is a dict:
#   name area leakage {when value ...} clock (pin) data (pins) output (pin) data_in (expression)
#   caps {pin {rise fall} ...} mpw_high mpw_low clock_power {rise ROW fall ROW} (by the slew index)
#   constraints {pin {timing_type table_type matrix ...} ...} (by constraint_slews, data x clock)
#   maxcap slews loads
#   clock_arc {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}: Q's edges
#     from the clock's rising edge (matrices)
#   data_arcs {pin {cell_rise M rise_transition M rise_power M} ...}: Q's rise from each data pin
#     while the latch is transparent (matrices); the tables a data arc does not hold are left out
#     (the precharged logic unit: Q cannot fall from a data pin while the clock is high).
proc swelk::liberty::latch_cell {d} {
    variable slews
    variable constraint_slews
    set clk [dict get $d clock]
    set out [dict get $d output]
    set leak_values {}
    foreach {when val} [dict get $d leakage] { lappend leak_values $val }
    set L {}
    lappend L "  cell ([dict get $d name]) \{"
    lappend L "    area : [num [dict get $d area]];"
    lappend L "    cell_leakage_power : [num [mean $leak_values]];"
    foreach {when val} [dict get $d leakage] {
        lappend L "    leakage_power () \{" "      value : [num $val];" "      when : \"$when\";" "    \}"
    }
    lappend L [pg_pins 4]
    lappend L "    latch (IQ,IQN) \{" "      enable : \"$clk\";" "      data_in : \"[dict get $d data_in]\";" "    \}"
    # The clock pin.
    lappend L {*}[input_pin_head $clk [dict get $d caps $clk]]
    lappend L "      clock : true;"
    lappend L "      min_pulse_width_high : [num [dict get $d mpw_high]];"
    lappend L "      min_pulse_width_low : [num [dict get $d mpw_low]];"
    lappend L "      internal_power () \{"
    foreach t {rise_power fall_power} {
        lappend L [table1 8 $t swelk_passive_power_7 $slews [dict get $d clock_power [lindex [split $t _] 0]]]
    }
    lappend L "      \}"
    lappend L "    \}"
    # The data pins and their constraints against the clock.
    foreach pin [dict get $d data] {
        lappend L {*}[input_pin_head $pin [dict get $d caps $pin]]
        foreach {type tab m} [dict get $d constraints $pin] {
            lappend L "      timing () \{" "        related_pin : \"$clk\";" "        timing_type : $type;"
            lappend L [table 8 $tab swelk_constraint_3x3 $constraint_slews $constraint_slews $m]
            lappend L "      \}"
        }
        lappend L "    \}"
    }
    # The output.
    set s [dict get $d slews]
    set c [dict get $d loads]
    lappend L "    pin ($out) \{"
    lappend L "      direction : output;"
    lappend L "      related_power_pin : VDD;"
    lappend L "      related_ground_pin : VSS;"
    lappend L "      function : \"IQ\";"
    lappend L "      max_capacitance : [num [dict get $d maxcap]];"
    lappend L "      timing () \{" "        related_pin : \"$clk\";" "        timing_sense : non_unate;" "        timing_type : rising_edge;"
    foreach t {cell_rise rise_transition cell_fall fall_transition} {
        lappend L [table 8 $t swelk_delay_7x7 $s $c [dict get $d clock_arc $t]]
    }
    lappend L "      \}"
    foreach pin [dict get $d data] {
        lappend L "      timing () \{" "        related_pin : \"$pin\";" "        timing_sense : positive_unate;" "        timing_type : combinational;"
        foreach t {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict exists $d data_arcs $pin $t]} { lappend L [table 8 $t swelk_delay_7x7 $s $c [dict get $d data_arcs $pin $t]] }
        }
        lappend L "      \}"
    }
    lappend L "      internal_power () \{" "        related_pin : \"$clk\";"
    foreach t {rise_power fall_power} { lappend L [table 8 $t swelk_power_7x7 $s $c [dict get $d clock_arc $t]] }
    lappend L "      \}"
    foreach pin [dict get $d data] {
        lappend L "      internal_power () \{" "        related_pin : \"$pin\";"
        foreach t {rise_power fall_power} {
            if {[dict exists $d data_arcs $pin $t]} { lappend L [table 8 $t swelk_power_7x7 $s $c [dict get $d data_arcs $pin $t]] }
        }
        lappend L "      \}"
    }
    lappend L "    \}"
    lappend L "  \}"
    return [join $L "\n"]
}

# ---------------------------------------------------------------------------------------------
# Parser. One statement a line (continuation lines ending in a backslash are joined, /* */
# comments removed): "NAME (ARGS) {", "}", "NAME : VALUE ;" or "NAME (ARGS) ;". Any other line,
# an unbalanced brace or an empty file is an error that names the line.
# A node is {g TYPE NAME CHILDREN LINE}, {s NAME VALUE LINE} or {c NAME ARGS LINE}; ARGS is the list
# of comma-separated arguments with their quotes removed.

proc swelk::liberty::parse_file {path} {
    if {![file exists $path]} { error "no file $path" }
    set f [open $path r]; set text [read $f]; close $f
    return [parse $text $path]
}

proc swelk::liberty::split_args {s} {
    set args {}
    set cur ""
    set inq 0
    foreach ch [split $s ""] {
        if {$ch eq "\""} { set inq [expr {!$inq}]; continue }
        if {$ch eq "," && !$inq} { lappend args [string trim $cur]; set cur ""; continue }
        append cur $ch
    }
    if {$inq} { error "unbalanced quote" }
    if {[string trim $cur] ne "" || [llength $args]} { lappend args [string trim $cur] }
    return $args
}

proc swelk::liberty::parse {text {what input}} {
    # Remove comments, keeping line numbers.
    while {[set a [string first "/*" $text]] >= 0} {
        set b [string first "*/" $text [expr {$a + 2}]]
        if {$b < 0} { error "$what: comment not closed" }
        set chunk [string range $text $a [expr {$b + 1}]]
        regsub -all {[^\n]} $chunk " " blank
        set text [string replace $text $a [expr {$b + 1}] $blank]
    }
    set lines [split $text "\n"]
    set stack [list [list g ROOT "" {} 0]]
    set n 0
    set joined ""
    set start 0
    foreach raw $lines {
        incr n
        if {$joined eq ""} { set start $n }
        set l [string trim $raw]
        if {[string index $l end] eq "\\"} {
            append joined [string range $l 0 end-1] " "
            continue
        }
        append joined $l
        set l [string trim $joined]
        set joined ""
        if {$l eq ""} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*\{$} $l -> type name]} {
            lappend stack [list g $type [string trim [string trim $name] "\""] {} $start]
        } elseif {$l eq "\}"} {
            if {[llength $stack] < 2} { error "$what: line $start: '\}' closes no group" }
            set node [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            lset parent 3 [concat [lindex $parent 3] [list $node]]
            lset stack end $parent
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*:\s*("[^"]*"|[^";:{}()\s]+)\s*;$} $l -> name value]} {
            if {[string index $value 0] eq "\""} { set value [string range $value 1 end-1] }
            set parent [lindex $stack end]
            lset parent 3 [concat [lindex $parent 3] [list [list s $name $value $start]]]
            lset stack end $parent
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)\s*;$} $l -> name argtext]} {
            if {[catch {split_args $argtext} args]} { error "$what: line $start: $args" }
            set parent [lindex $stack end]
            lset parent 3 [concat [lindex $parent 3] [list [list c $name $args $start]]]
            lset stack end $parent
        } else {
            error "$what: line $start: cannot parse '[string range $l 0 79]'"
        }
    }
    if {$joined ne ""} { error "$what: line $start: file ends inside a continued line" }
    if {[llength $stack] != 1} {
        error "$what: file ends with [expr {[llength $stack] - 1}] group(s) open (the last from line [lindex $stack end 4])"
    }
    set top [lindex $stack 0 3]
    if {[llength $top] != 1 || [lindex $top 0 0] ne "g" || [lindex $top 0 1] ne "library"} {
        error "$what: the file is not one library group"
    }
    return [lindex $top 0]
}

# Flattens a tree into entries {PATH KIND NAME VALUE LINE}: PATH names the groups from the library
# down (TYPE(NAME), with #N on repeated siblings), KIND is g, s or c.
proc swelk::liberty::flatten {node {path ""}} {
    set out {}
    lassign $node kind type name children line
    set me "$path/$type\($name\)"
    lappend out [list $me g $type $name $line]
    set seen [dict create]
    foreach ch $children {
        if {[lindex $ch 0] eq "g"} {
            set key "[lindex $ch 1]([lindex $ch 2])"
            dict incr seen $key
            set k [dict get $seen $key]
            set sub [flatten $ch $me]
            if {$k > 1} {
                # Mark the repeated sibling in every path below it.
                set fixed {}
                set from "$me/$key"
                foreach e $sub {
                    set p [lindex $e 0]
                    lset e 0 "$from#$k[string range $p [string length $from] end]"
                    lappend fixed $e
                }
                set sub $fixed
            }
            set out [concat $out $sub]
        } else {
            lassign $ch k n v l
            lappend out [list $me $k $n $v $l]
        }
    }
    return $out
}

# Numbers of a complex attribute's arguments (each argument a comma-separated list of numbers).
proc swelk::liberty::numbers {args_list} {
    set out {}
    foreach a $args_list {
        set row {}
        foreach x [split $a ,] {
            set x [string trim $x]
            if {![string is double -strict $x]} { error "not a number: '$x'" }
            lappend row $x
        }
        lappend out $row
    }
    return $out
}

# Child nodes of a group of a given kind and name.
proc swelk::liberty::children {node {kind ""} {name ""}} {
    set out {}
    foreach ch [lindex $node 3] {
        if {$kind ne "" && [lindex $ch 0] ne $kind} continue
        if {$name ne "" && [lindex $ch 1] ne $name} continue
        lappend out $ch
    }
    return $out
}

# The value of a simple attribute of a group, or "" if absent.
proc swelk::liberty::attr {node name} {
    foreach ch [children $node s $name] { return [lindex $ch 2] }
    return ""
}
