# bench/latch.tcl -- the procedures of Swelk's latch benches: the Verilog specify writer's and the
# model checks' reading of a latch's Liberty group, and the one stimulus sequence that the model
# checks (scripts/verilog/check.tcl) and the extracted-netlist check (scripts/pex/latch_against_model.tcl)
# run, on the model in iverilog and on a netlist in ngspice.
#
#   source bench/latch.tcl      (sources bench/lib.tcl)
#
# The latches benched are clock-high-evaluate ones whose data input is an AND of pins (swtspcn_1:
# enable CLK, data_in (A&B)); a latch group of another form is an error here, never a guess.
if {[info commands bench::root] eq ""} { source [file join [file dirname [file normalize [info script]]] lib.tcl] }

namespace eval bench::latch {}

# The pins of a latch's Liberty cell group: a dict with clk (the latch group's enable), data (the
# pins of its data_in, an AND of pins: "(A&B)" -> {A B}), out (the output pin whose function is the
# latch's first variable) and expr (data_in as written, without its outer parentheses).
proc bench::latch::pins {lc} {
    set name [lindex [bench::lib::args $lc] 0]
    set lg [bench::lib::groups $lc latch]
    if {[llength $lg] != 1} { error "Liberty: $name has [llength $lg] latch groups, one expected" }
    set lg [lindex $lg 0]
    lassign [bench::lib::args $lg] iq
    set clk [string trim [bench::lib::attr $lg enable] "\" "]
    set din [string trim [bench::lib::attr $lg data_in] "\" "]
    set expr [string trim $din]
    while {[string index $expr 0] eq "(" && [string index $expr end] eq ")"} { set expr [string trim [string range $expr 1 end-1]] }
    set data {}
    foreach p [split [string map {" " ""} $expr] &] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $p]} { error "Liberty: $name data_in '$din' is not an AND of pins" }
        lappend data $p
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $clk]} { error "Liberty: $name enable '$clk' is not a pin (an inverted or combined enable is not benched)" }
    if {[llength $data] != 2} { error "Liberty: $name data_in '$din': the latch benches drive an AND of two pins" }
    set outs {}
    foreach p [bench::lib::groups $lc pin] {
        if {[bench::lib::attr $p direction] eq "output"} {
            if {[string trim [bench::lib::attr $p function] "\" "] ne $iq} { error "Liberty: $name output [lindex [bench::lib::args $p] 0] has function [bench::lib::attr $p function], not the latch's $iq" }
            lappend outs [lindex [bench::lib::args $p] 0]
        }
    }
    if {[llength $outs] != 1} { error "Liberty: $name has [llength $outs] output pins, one expected" }
    foreach p [list $clk {*}$data] {
        set pg [bench::lib::pin $lc $p]
        if {[bench::lib::attr $pg direction] ne "input"} { error "Liberty: $name pin $p is not an input" }
    }
    return [dict create clk $clk data $data out [lindex $outs 0] expr [join $data " & "]]
}

# The delay arcs of a latch's output, each {from edge table}: the clock's rising_edge arc (cell_rise
# and cell_fall: Q rising and falling at the opening edge) and each data pin's combinational arc
# (positive_unate). A missing or differently typed arc is an error.
proc bench::latch::delay_arcs {lc} {
    set p [pins $lc]
    set out [dict get $p out]
    set clk [dict get $p clk]
    set t [bench::lib::timing $lc $out $clk]
    if {[bench::lib::attr $t timing_type] ne "rising_edge"} { error "Liberty: $clk->$out timing_type [bench::lib::attr $t timing_type], rising_edge expected (a clock-high-evaluate latch)" }
    foreach d [dict get $p data] {
        set t [bench::lib::timing $lc $out $d]
        set tt [expr {[bench::lib::has_attr $t timing_type] ? [bench::lib::attr $t timing_type] : "combinational"}]
        if {$tt ne "combinational" || [bench::lib::attr $t timing_sense] ne "positive_unate"} {
            error "Liberty: $d->$out is $tt [bench::lib::attr $t timing_sense], combinational positive_unate expected"
        }
    }
    return [concat [list $clk] [dict get $p data]]
}

# A delay of an arc at the reference point: TABLE (cell_rise, cell_fall, ...) of FROM->OUT at (slew, load).
proc bench::latch::delay {lc from table slew load} {
    set out [dict get [pins $lc] out]
    return [bench::lib::lookup [bench::lib::table [bench::lib::group [bench::lib::timing $lc $out $from] $table]] $slew $load]
}

# The constraint groups of a data pin related to the clock: a dict type -> {rise value fall value}
# (ns, the constraint tables looked up at (slew, slew): constrained and related pin transitions both
# the reference slew). Types: setup_falling, hold_falling, setup_rising, hold_rising; a table that is
# absent is absent from the dict. A constraint of another type, or related to another pin, is an error.
proc bench::latch::constraints {lc pin slew} {
    set clk [dict get [pins $lc] clk]
    set d [dict create]
    foreach t [bench::lib::groups [bench::lib::pin $lc $pin] timing] {
        set rel [bench::lib::attr $t related_pin]
        set tt [bench::lib::attr $t timing_type]
        if {$rel ne $clk} { error "Liberty: $pin has a timing group related to $rel, not to the clock $clk" }
        if {$tt ni {setup_falling hold_falling setup_rising hold_rising}} { error "Liberty: $pin timing_type $tt is not a constraint this bench reads" }
        if {[dict exists $d $tt]} { error "Liberty: $pin has two $tt groups" }
        set v {}
        foreach {tb e} {rise_constraint rise fall_constraint fall} {
            set g [bench::lib::groups $t $tb]
            if {[llength $g] > 1} { error "Liberty: $pin $tt has [llength $g] $tb tables" }
            if {[llength $g]} { lappend v $e [bench::lib::lookup [bench::lib::table [lindex $g 0]] $slew $slew] }
        }
        if {![llength $v]} { error "Liberty: $pin $tt has no constraint table" }
        dict set d $tt $v
    }
    foreach need {setup_falling hold_falling} {
        if {![dict exists $d $need]} { error "Liberty: $pin has no $need group (Swelk specification, §5: setup and hold arcs)" }
    }
    return $d
}

# The clock's minimum pulse widths (ns): {high low}, from min_pulse_width_high and _low of the clock pin.
proc bench::latch::pulse_widths {lc} {
    set clk [dict get [pins $lc] clk]
    set pg [bench::lib::pin $lc $clk]
    set out {}
    foreach a {min_pulse_width_high min_pulse_width_low} {
        set v [bench::lib::attr $pg $a]
        if {![string is double -strict $v] || $v <= 0} { error "Liberty: $clk $a '$v' is not a positive number" }
        lappend out $v
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# The sequence. Every step changes one pin (C the clock, D1 and D2 the two data pins) and names what
# the output then does: its level at the end of the step (q: 0 or 1) and, for a step whose edge the
# output follows, the arc whose delay it measures (from: the pin; edge: the output's). The pins
# start at C = 0, D1 = 0, D2 = 1. What the circuit does (the precharged logic unit): at the opening
# edge Q takes A & B; while C = 1 a rising A & B is followed, a falling one is not; while C = 0, Q holds.
proc bench::latch::steps {} {
    return {
        {C 1 0 {} {} "the opening edge with A & B = 0: Q = 0"}
        {C 0 0 {} {} "the closing edge: Q holds 0"}
        {D1 1 0 {} {} "A & B rises while CLK = 0: Q holds 0"}
        {C 1 1 C rise "the opening edge with A & B = 1: Q rises"}
        {C 0 1 {} {} "the closing edge: Q holds 1"}
        {D1 0 1 {} {} "A & B falls while CLK = 0: Q holds 1"}
        {C 1 0 C fall "the opening edge with A & B = 0: Q falls"}
        {D1 1 1 D1 rise "A & B rises while CLK = 1 (transparent): Q rises"}
        {D1 0 1 {} {} "A & B falls while CLK = 1: Q stays 1 (the precharged unit does not follow a falling A & B)"}
        {C 0 1 {} {} "the closing edge: Q holds 1"}
        {C 1 0 {} {} "the opening edge with A & B = 0: Q falls"}
        {D2 0 0 {} {} "the second data pin falls while CLK = 1: Q stays 0"}
        {D1 1 0 {} {} "the first data pin rises alone while CLK = 1: Q stays 0"}
        {D2 1 1 D2 rise "A & B rises with the second data pin while CLK = 1: Q rises"}
        {C 0 1 {} {} "the closing edge: Q holds 1"}
        {D2 0 1 {} {} "A & B falls while CLK = 0: Q holds 1"}
        {D1 0 1 {} {} "both data pins low while CLK = 0: Q holds 1"}
    }
}

# The sequence's times (ns) at input slew SLEW (20-80 %) and load LOAD (pF): each step's edge is a
# linear ramp of RAMP (0-100 %) starting at start(k); the output then settles for GAP. Returns a
# dict: ramp gap start (list) mid (list: the ramps' 50 % times) end (the last step's end) step.
proc bench::latch::times {slew load} {
    set ramp [expr {$slew / 0.6}]
    set gap [expr {2.0 + 4.0 * $ramp + 40.0 * $load}]
    set t 0.5
    set start {}; set mid {}
    foreach s [steps] {
        lappend start $t
        lappend mid [expr {$t + 0.5 * $ramp}]
        set t [expr {$t + $ramp + $gap}]
    }
    set step [expr {min($ramp / 50.0, 0.001)}]
    return [dict create ramp $ramp gap $gap start $start mid $mid end $t step $step]
}

# The pin names of the steps' C, D1, D2 for the Liberty group LC: {C clk D1 A D2 B}.
proc bench::latch::rolemap {lc} {
    set p [pins $lc]
    lassign [dict get $p data] d1 d2
    return [dict create C [dict get $p clk] D1 $d1 D2 $d2]
}

# The level of each role before step K (counted from 0).
proc bench::latch::levels_before {k} {
    set lv [dict create C 0 D1 0 D2 1]
    foreach s [lrange [steps] 0 [expr {$k - 1}]] { dict set lv [lindex $s 0] [lindex $s 1] }
    return $lv
}

# ---------------------------------------------------------------------------------------------
# The model in iverilog: the sequence applied at the ramps' 50 % times, the output printed at the end
# of each step and at each of its changes. DEFINES: macros (without -D). Returns a dict: level (list,
# the output at each step's end: 0, 1, x or z), changes (list of {time value} after the first edge).
proc bench::latch::vrun {dir model cell lc slew load defines} {
    file mkdir $dir
    if {![file isfile $model]} { error "no model $model" }
    set roles [rolemap $lc]
    set out [dict get [pins $lc] out]
    set tm [times $slew $load]
    set tb "`timescale 1ns/1fs\nmodule swelk_latch_tb;\n"
    foreach r {C D1 D2} { append tb "    reg r_$r;\n" }
    append tb "    wire q;\n"
    set conns {}
    foreach r {C D1 D2} { lappend conns ".[dict get $roles $r](r_$r)" }
    lappend conns ".$out\(q)"
    append tb "    $cell dut ([join $conns {, }]);\n"
    append tb "    always @(q) \$display(\"CHANGE %b %0.6f\", q, \$realtime);\n"
    append tb "    initial begin\n        r_C = 1'b0; r_D1 = 1'b0; r_D2 = 1'b1;\n"
    set now 0.0
    set k 0
    set n [llength [steps]]
    foreach s [steps] m [dict get $tm mid] {
        lassign $s role lvl
        append tb "        #[format %.6f [expr {$m - $now}]] r_$role = 1'b$lvl;\n"
        set now $m
        # The end of the step: just before the next step's 50 % time (or the sequence's end).
        set e [expr {$k + 1 < $n ? [lindex [dict get $tm mid] [expr {$k + 1}]] - 0.01 : [dict get $tm end]}]
        append tb "        #[format %.6f [expr {$e - $now}]] \$display(\"LEVEL $k %b\", q);\n"
        set now $e
        incr k
    }
    append tb "        \$finish;\n    end\nendmodule\n"
    bench::writefile [file join $dir tb.v] $tb
    set args {}
    foreach d $defines { lappend args -D$d }
    set vvp [file join $dir tb.vvp]
    file delete $vvp
    if {[catch {exec iverilog -gspecify {*}$args -o $vvp [file join $dir tb.v] [file normalize $model] 2>@1} msg]} {
        error "iverilog could not compile $model: $msg"
    }
    if {[catch {exec vvp -n $vvp 2>@1} log]} { error "vvp failed on $model: $log" }
    bench::writefile [file join $dir vvp.log] $log
    set levels {}; set changes {}
    foreach l [split $log "\n"] {
        if {[regexp {^LEVEL (\d+) ([01xz])$} $l -> k v]} { lappend levels $v }
        if {[regexp {^CHANGE ([01xz]) ([0-9.]+)$} $l -> v t]} { lappend changes [list $t $v] }
    }
    if {[llength $levels] != $n} { error "the iverilog run of $model gave [llength $levels] levels for $n steps: $log" }
    return [dict create level $levels changes $changes times $tm]
}

# The delay (ns) of the model's output edge that step K's edge causes: the first change of the output
# after the step's 50 % time and before the next step's, which must be to VALUE (0 or 1); an output
# that does not change, or changes to anything else first, is an error.
proc bench::latch::vdelay {run k value} {
    set tm [dict get $run times]
    set t0 [lindex [dict get $tm mid] $k]
    set t1 [expr {$k + 1 < [llength [steps]] ? [lindex [dict get $tm mid] [expr {$k + 1}]] : [dict get $tm end]}]
    foreach c [dict get $run changes] {
        lassign $c t v
        if {$t < $t0 - 1e-9 || $t >= $t1} continue
        if {$v ne $value} { error "step [expr {$k + 1}]: the model's output changes to $v at $t ns, not to $value" }
        return [expr {$t - $t0}]
    }
    error "step [expr {$k + 1}]: the model's output does not change to $value"
}

# ---------------------------------------------------------------------------------------------
# The netlist in ngspice (deck bench/latch_seq.sp): the sequence with linear ramps of 20-80 % time
# SLEW, the output loaded by LOAD (pF). Returns a dict: level (list of the output's voltage at each
# step's end), settle (list: the output's voltage a fifth of the gap earlier), delay (dict: step
# index -> 50 %-to-50 % delay in ns, for each step that measures one), s_in (the clock's first
# rising 20-80 % time, ns), vdd.
proc bench::latch::sim {dir corner cell netlist lc slew load} {
    file mkdir $dir
    set roles [rolemap $lc]
    set out [dict get [pins $lc] out]
    set vdd [swelk::table::corner $corner vdd]
    set f [bench::common_fields $corner $cell $netlist [dict create [dict get $roles C] c [dict get $roles D1] d1 [dict get $roles D2] d2 $out out VDD vdd VSS vss]]
    set tm [times $slew $load]
    set ramp [dict get $tm ramp]
    # Each pin's PWL: its level before the first step, then a ramp at each of its steps.
    set lv [dict create C 0 D1 0 D2 1]
    foreach r {C D1 D2} { set pwl($r) [list 0 [expr {[dict get $lv $r] * $vdd}]] }
    foreach s [steps] t [dict get $tm start] {
        lassign $s role lvl
        set from [expr {[dict get $lv $role] * $vdd}]
        lappend pwl($role) [format %.6gn $t] $from [format %.6gn [expr {$t + $ramp}]] [expr {$lvl * $vdd}]
        dict set lv $role $lvl
    }
    foreach r {C D1 D2} { dict set f PWL_$r [join $pwl($r) " "] }
    set vmid [expr {0.5 * $vdd}]
    set meas {}
    set n [llength [steps]]
    set k 0
    foreach s [steps] t [dict get $tm start] {
        lassign $s role lvl q from edge
        set e [expr {$k + 1 < $n ? [lindex [dict get $tm start] [expr {$k + 1}]] - 0.01 : [dict get $tm end]}]
        lappend meas ".meas tran v_end_$k find v(out) at=[format %.6g $e]n" \
            ".meas tran v_set_$k find v(out) at=[format %.6g [expr {$e - 0.2 * [dict get $tm gap]}]]n"
        if {$from ne ""} {
            set pin [string tolower $role]
            set td [format %.6g [expr {$t - 0.001}]]n
            lappend meas ".meas tran d_$k trig v($pin) val=$vmid [expr {$lvl ? "rise" : "fall"}]=1 td=$td targ v(out) val=$vmid $edge=1 td=$td"
        }
        incr k
    }
    lappend meas ".meas tran s_in trig v(c) val=[expr {0.2 * $vdd}] rise=1 targ v(c) val=[expr {0.8 * $vdd}] rise=1"
    dict set f MEAS [join $meas "\n"]
    dict set f LOAD $load
    dict set f STEP [format %.6g [dict get $tm step]]
    dict set f TSTOP [bench::stop_time [dict get $tm end] [dict get $tm step]]
    bench::writefile [file join $dir seq.sp] [bench::fill latch_seq.sp $f]
    set m [bench::measures [bench::ngspice $dir seq]]
    set r [dict create level {} settle {} delay {} vdd $vdd]
    for {set k 0} {$k < $n} {incr k} {
        dict lappend r level [lindex [bench::need $m v_end_$k $dir] 0]
        dict lappend r settle [lindex [bench::need $m v_set_$k $dir] 0]
        if {[lindex [steps] $k 3] ne ""} { dict set r delay $k [expr {[lindex [bench::need $m d_$k $dir] 0] * 1e9}] }
    }
    dict set r s_in [expr {[lindex [bench::need $m s_in $dir] 0] * 1e9}]
    if {abs([dict get $r s_in] - $slew) > 0.01 * $slew} { error "$dir: input slew [dict get $r s_in] ns, asked for $slew ns" }
    return $r
}

# The name of an arc of step K as the checks print it: "CLK->Q rise delay".
proc bench::latch::arc_name {lc k} {
    lassign [lindex [steps] $k] - - - from edge
    return "[dict get [rolemap $lc] $from]->[dict get [pins $lc] out] $edge delay"
}
