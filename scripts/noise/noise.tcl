# The supply-noise bench (Swelk specification, §8.4; §4 "sized beside": supply noise of the Swelk
# cell beside the kit cell, at the same corner, slew and load). For each row of cells/noise.tsv it
# measures the Swelk cell and the kit cell it is sized beside, both extracted the same way
# (scripts/pex/extract.tcl and the cap_check gate), and writes the report (default
# $BUILD/noise/noise.md; `make noise-update` copies it to reports/noise.md, the committed report).
#
#   tclsh scripts/noise/noise.tcl ?-out FILE? ?-run DIR? ?-table FILE? ?-pexdir DIR? ?-kitdir DIR?
#                                 ?-netlist CELL=FILE?
#
# Netlists: $BUILD/pex/<cell>/<cell>_pex.spice (or DIR/<cell>/... with -pexdir) and
# $BUILD/pex_kit/<kit>/<kit>_pex.spice (or -kitdir). Run folders: $BUILD/noise/run/<cell> (-run).
# -netlist CELL=FILE measures the Swelk cell CELL on FILE in place of its extracted netlist (a
# stand-in, e.g. a schematic netlist before the layout exists); the report then says so in a
# "- stand-in:" line, and the independent check fails it unless it is given the same stand-in.
#
# The table's rows are of two kinds (cells/cells.tsv):
#  - logic: one input (in) and one output (out), the kit cell's pins (kit_in, kit_out); figures per
#    input edge;
#  - latch: in lists the clock pin first, then the data pins; kit_in the kit cell's pins that take
#    the same signals, in the same order (for swtspcn_1 beside sg13g2_dlhq_1: CLK A B and GATE D D:
#    the kit's GATE takes CLK, its D takes A and B, which are driven together); figures per clock
#    edge, each for four clock cycles (below).
#
# Conditions (§8.4: "0.05 ns clock edge, 0.005 pF load, typ"): the corner typ of tech/corners.tsv
# (models, VDD, temperature); the output loaded by a grounded 0.005 pF capacitor; every edge (a logic
# cell's input, a latch's clock and data) one whose 20-80 % time is 0.05 ns. The 20-80 % reading is
# the Swelk specification's own slew convention (§2: slew thresholds 20 % and 80 %,
# slew_derate_from_library 1), the one in which the block's 0.05 ns clock transition (§7) reaches a
# cell through the timing tool, so the bench's edge is the edge the Liberty calls 0.05 ns. Its shape
# is a raised cosine, VDD (1 - cos(pi t / L)) / 2 over L = 0.122 ns (0-100 %), not the
# characterizer's linear ramp: at a ramp's two corners the current through the input's capacitance
# to VDD starts and stops at once, so the supply current jumps there, and on an inverter's rising
# input the greatest current drawn from VDD was that jump, whose sampled height depended on the time
# steps (swinv_4: 41.1 to 43.7 uA between runs of 0.05 to 1 ps steps, 6 % apart; README). The raised
# cosine has no corner; its peaks agree to 0.1 % between step sizes and benches. Integration: Gear
# (ngspice's trapezoidal rule rang, step to step, in the supply current).
#
# Logic cells: the input rises at 0.5 ns and falls 2 ns later; each input edge's window runs from
# the start of its edge to the start of the next edge, or the end: 2 ns each.
#
# Latches: CLK is the clock pin (the kit's GATE); both cells are transparent (the kit's latch) or
# evaluate (swtspcn_1) while the clock is high and hold while it is low, so in both Q can change
# only on the clock's rising edge; the falling edge closes the cycle and changes Q in neither. A
# cycle is a rising clock edge and the falling edge 2 ns after it; the clock then stays low 4 ns.
# Every data edge (all data pins together, the same waveform) lies in a low phase, 2 ns after a
# falling edge and 2 ns before the next rising one, outside every measured window, so that the data
# is settled before the opening edge (what swtspcn_1 needs: a falling A & B is not followed once
# its logic unit has evaluated; README). The run, clock rising at 0.5 + 6 k ns (k = 0 to 4):
#  - cycle 0 (0.5 ns), data 0: sets Q to 0 whatever the operating point held; not measured;
#  - data rises at 4.5 ns; cycle 1 (6.5 ns): "switches 0 to 1", Q goes from 0 to 1 at its rising edge;
#  - cycle 2 (12.5 ns), data still 1: "steady at 1";
#  - data falls at 16.5 ns; cycle 3 (18.5 ns): "switches 1 to 0";
#  - cycle 4 (24.5 ns), data still 0: "steady at 0"; the run ends at 28.5 ns.
# Each clock edge's window runs 2 ns from the start of its edge (a rising edge's to the falling
# edge; a falling edge's to the next data slot). Both data values are measured for both Q
# switching and Q steady because the figures depend on them: swtspcn_1's logic unit discharges
# and is precharged again in every cycle with A & B = 1, and in none with A & B = 0.
#
# Figures, for each window:
#  - peak current drawn from VDD: the greatest current out of the VDD source into the cell
#    (.measure MIN of the source's current, which ngspice counts into its positive terminal), uA;
#  - charge drawn from VDD: the integral of that current over the window (.measure INTEG), fC. It
#    may be negative: a clock edge can couple charge back into the supply (swtspcn_1's precharged
#    node rises above VDD while CLK is high).
#    Leakage is not taken out: the charge is all that VDD delivers in the window. The bench reads
#    the settled current at each window's end and writes, in the report, how much it would add
#    over a whole window.
# Checks that make a run an error: an edge's measured 20-80 % time (the input's, or the clock's and
# the data's) differs from 0.05 ns by more than 1 %; the output is not within 1 % of VDD of the
# expected rail (logic: before the first edge and at each window's end, changing with each edge;
# latch: 0 before cycle 1, then at each window's end the level the cycle sets); the VDD current
# 20 ps before a window's end is above 0.1 % of the greatest peak (logic: of that window's peak;
# latch: of the cell's greatest peak over its windows, as a steady cycle's own peak may be a few uA).
# The ratios Swelk / kit of each figure are written beside. §8.4's targets (peak at most 0.75,
# charge at most 1.0; §10) are items of the latches and clock gates (noise.<cell>.peak, .charge):
# for a latch the report's Targets section judges the greatest of its eight ratios of each kind
# against the limit and prints the cells that miss (§8.4); the inverters and buffers are reported,
# not judged, and the report says so.
# The independent check of every figure is scripts/noise/check.tcl (its own decks and measurement).
# Exit 1 with a message on any error.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::table
package require swelk::spice

namespace eval noise {
    variable root
    variable corner typ
    # ns: the edge's 20-80 % time; pF: the load (§8.4).
    variable edge 0.05
    variable load 0.005
    # ns: start of the first ramp, each edge's window, largest time step.
    variable t1 0.5
    variable window 2.0
    variable tmax 0.001
    # ns: the settled current is read this long before each window's end (the next edge starts there).
    variable settle 0.02
    # Latches: the clock's period (ns; high for one window, low for two) and the cycles measured:
    # case key, label, data level in the cycle, Q before it (cycle 0 sets Q to 0 and is not measured).
    variable period 6.0
    variable cycles {
        sw01 "switches 0 to 1" 1 0
        st1  "steady at 1"     1 1
        sw10 "switches 1 to 0" 0 1
        st0  "steady at 0"     0 0
    }
    # §10: supply-noise ratio (Swelk / kit), peak current and charge per edge, at most.
    variable limits {peak 0.75 charge 1.0}
}
set noise::root $root

proc noise::readfile {p} { set f [open $p r]; set t [read $f]; close $f; return $t }

# The rows of the table: a list of dicts cell kit in out kit_in kit_out kind. Each cell must be a
# logic or latch cell of cells/cells.tsv that names the kit cell; a cell may appear once; a kit
# cell named by two rows must have the same pins in both.
proc noise::table {path} {
    set head {cell kit in out kit_in kit_out}
    set rows [swelk::table::rows $path]
    if {[lindex $rows 0] ne $head} { error "$path: header '[join [lindex $rows 0] { }]', expected '[join $head { }]'" }
    set out {}
    set seen {}
    set kitpins [dict create]
    foreach r [swelk::table::records $path] {
        set c [dict get $r cell]
        foreach k {cell kit} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $r $k]]} { error "$path: row of $c: '$k' is '[dict get $r $k]'" }
        }
        foreach k {in out kit_in kit_out} {
            set v [dict get $r $k]
            if {![llength $v] || [llength [lsearch -all -inline -not -regexp $v {^[A-Za-z_][A-Za-z0-9_]*$}]]} {
                error "$path: row of $c: '$k' is '$v', not a list of pin names"
            }
        }
        if {$c in $seen} { error "$path: $c has two rows" }
        lappend seen $c
        set kind [swelk::table::cell $c kind]
        switch -- $kind {
            logic {
                foreach k {in out kit_in kit_out} {
                    if {[llength [dict get $r $k]] != 1} { error "$path: $c is a logic cell: '$k' must be one pin, not '[dict get $r $k]'" }
                }
            }
            latch {
                if {[llength [dict get $r in]] < 2} { error "$path: $c is a latch: 'in' must be its clock pin and its data pins, not '[dict get $r in]'" }
                if {[llength [dict get $r kit_in]] != [llength [dict get $r in]]} {
                    error "$path: $c: 'kit_in' ([dict get $r kit_in]) must name the kit cell's pin for each pin of 'in' ([dict get $r in])"
                }
                if {[lindex [dict get $r kit_in] 0] in [lrange [dict get $r kit_in] 1 end]} {
                    error "$path: $c: the kit's clock pin [lindex [dict get $r kit_in] 0] is also one of its data pins"
                }
                foreach k {out kit_out} {
                    if {[llength [dict get $r $k]] != 1} { error "$path: $c: '$k' must be one pin, not '[dict get $r $k]'" }
                }
                if {[llength [lsort -unique [dict get $r in]]] != [llength [dict get $r in]]} { error "$path: $c: 'in' names a pin twice" }
            }
            default { error "$path: $c is a $kind cell of cells/cells.tsv, neither logic nor latch" }
        }
        if {[dict get $r kit] ni [swelk::table::cell $c kit]} {
            error "$path: $c is sized beside [swelk::table::cell $c kit] (cells/cells.tsv), not [dict get $r kit]"
        }
        set kp [list $kind [dict get $r kit_in] [dict get $r kit_out]]
        if {[dict exists $kitpins [dict get $r kit]] && [dict get $kitpins [dict get $r kit]] ne $kp} {
            error "$path: [dict get $r kit] is measured with other pins in another row"
        }
        dict set kitpins [dict get $r kit] $kp
        dict set r kind $kind
        lappend out $r
    }
    if {![llength $out]} { error "$path holds no cell" }
    return $out
}

proc noise::fmt {x} { return [format %.5g $x] }

# The greatest value of a list of {key value} pairs: {key value} (the first of equal ones).
proc noise::greatest {pairs} {
    if {![llength $pairs]} { error "noise::greatest: no values" }
    lassign [lindex $pairs 0] bk bv
    foreach p [lrange $pairs 1 end] {
        lassign $p k v
        if {$v > $bv} { set bk $k; set bv $v }
    }
    return [list $bk $bv]
}

# The verdict on a target: PAIRS {key ratio} ..., LIMIT the greatest ratio allowed (§10). Returns
# {key ratio verdict}: the greatest ratio, where it lies, and met (at most LIMIT) or missed.
proc noise::judge {pairs limit} {
    lassign [greatest $pairs] at x
    return [list $at $x [expr {$x <= $limit ? "met" : "missed"}]]
}

# The edge: a raised cosine, VDD (1 - cos(pi (t - t0) / L)) / 2 over its length L (0-100 %),
# whose 20-80 % time is L (acos(-0.6) - acos(0.6)) / pi; L (ns) for the 20-80 % time EDGE.
proc noise::edge_length {} {
    variable edge
    set pi [expr {acos(-1)}]
    return [expr {$edge * $pi / (acos(-0.6) - acos(0.6))}]
}

# The B-source expression (time in s) of a waveform that starts at 0 and has an edge at each time
# of TIMES (ns, rising first, then alternately), each a raised cosine of length LEN (ns).
proc noise::wave {vdd times len} {
    set pi [format %.17g [expr {acos(-1)}]]
    set s {apply {x {format %.10g [expr {$x * 1e-9}]}}}
    set l [{*}$s $len]
    set lv 0
    set e {}
    foreach t $times {
        set a [{*}$s $t]; set b [{*}$s [expr {$t + $len}]]
        append e "time < $a ? [expr {$lv ? $vdd : 0}] : "
        if {$lv} {
            append e "time < $b ? $vdd * (1 + cos($pi * (time - $a) / $l)) / 2 : "
        } else {
            append e "time < $b ? $vdd * (1 - cos($pi * (time - $a) / $l)) / 2 : "
        }
        set lv [expr {!$lv}]
    }
    append e [expr {$lv ? $vdd : 0}]
    return $e
}

# The B-source expression (time in s) of the input: 0, rising from T1 (ns), VDD, falling from T2, 0.
proc noise::edges {vdd t1 t2 len} { return [wave $vdd [list $t1 $t2] $len] }

# The instance line's nodes for NETLIST's .subckt NAME, each pin mapped by MAP (pin -> node).
proc noise::connect {name netlist map} {
    if {![file isfile $netlist]} { error "$name: no netlist $netlist" }
    set pins [swelk::spice::subckt_pins $netlist $name]
    set conn {}
    foreach p $pins {
        if {![dict exists $map $p]} { error "$name: pin $p of $netlist is none of [join [dict keys $map] {, }]" }
        lappend conn [dict get $map $p]
    }
    foreach p [dict keys $map] {
        if {$p ni $pins} { error "$name: $netlist has pins {$pins}, without $p" }
    }
    return $conn
}

# One logic cell: the NETLIST of NAME driven on pin IN, loaded on OUT. Returns a dict:
# peak_rise peak_fall (uA), q_rise q_fall (fC), by input edge; leak_share (the greatest share of a
# window's charge that the settled current would take over the window).
proc noise::measure {dir name netlist in out} {
    variable corner; variable edge; variable load; variable t1; variable window; variable tmax; variable settle
    set conn [connect $name $netlist [dict create $in in $out out VDD vdd VSS vss]]
    set vdd [swelk::table::corner $corner vdd]
    set len [edge_length]
    set t2 [expr {$t1 + $window}]
    set tend [expr {$t2 + $window}]
    # The stop 20.5 largest steps past the last measured time (swelk::spice::tran says why).
    set stop [expr {$tend + 20.5 * $tmax}]
    set g {apply {x {format %.10g $x}}}
    set v20 [expr {0.2 * $vdd}]; set v80 [expr {0.8 * $vdd}]
    set body [list \
        ".include [file normalize $netlist]" \
        "Vdd vdd 0 $vdd" \
        "Vss vss 0 0" \
        "Bin in 0 V = [edges $vdd $t1 $t2 $len]" \
        "Xdut [join $conn { }] $name" \
        "Cl out 0 ${load}p" \
        ".option method=gear minbreak=1e-16" \
        ".tran [{*}$g $tmax]n [{*}$g $stop]n 0 [{*}$g $tmax]n" \
        ".meas tran pk_rise MIN i(Vdd) from=[{*}$g $t1]n to=[{*}$g $t2]n" \
        ".meas tran pk_fall MIN i(Vdd) from=[{*}$g $t2]n to=[{*}$g $tend]n" \
        ".meas tran q_rise INTEG i(Vdd) from=[{*}$g $t1]n to=[{*}$g $t2]n" \
        ".meas tran q_fall INTEG i(Vdd) from=[{*}$g $t2]n to=[{*}$g $tend]n" \
        ".meas tran e_rise TRIG v(in) VAL=$v20 RISE=1 TARG v(in) VAL=$v80 RISE=1" \
        ".meas tran e_fall TRIG v(in) VAL=$v80 FALL=1 TARG v(in) VAL=$v20 FALL=1" \
        ".meas tran v_0 FIND v(out) AT=[{*}$g $t1]n" \
        ".meas tran v_1 FIND v(out) AT=[{*}$g $t2]n" \
        ".meas tran v_2 FIND v(out) AT=[{*}$g $tend]n" \
        ".meas tran i_1 FIND i(Vdd) AT=[{*}$g [expr {$t2 - $settle}]]n" \
        ".meas tran i_2 FIND i(Vdd) AT=[{*}$g [expr {$tend - $settle}]]n"]
    set names {pk_rise pk_fall q_rise q_fall e_rise e_fall v_0 v_1 v_2 i_1 i_2}
    set deck [swelk::spice::deck $corner "Swelk supply-noise bench (scripts/noise/noise.tcl): $name" [join $body "\n"]]
    set m [swelk::spice::run $dir noise $deck $names]
    foreach k {e_rise e_fall} {
        set e [expr {[dict get $m $k] * 1e9}]
        if {abs($e - $edge) > 0.01 * $edge} { error "$name: the input's $k 20-80 % time is $e ns, not $edge ns" }
    }
    set lv {}
    foreach k {v_0 v_1 v_2} {
        set v [dict get $m $k]
        if {abs($v) <= 0.01 * $vdd} { lappend lv 0 } elseif {abs($v - $vdd) <= 0.01 * $vdd} { lappend lv 1 } else {
            error "$name: the output at $v V ($k: before the first edge, or at a window's end) is at no rail"
        }
    }
    if {[lindex $lv 0] == [lindex $lv 1] || [lindex $lv 1] == [lindex $lv 2]} {
        error "$name: the output does not change rail with each input edge (levels [join $lv /])"
    }
    set r [dict create]
    set share 0.0
    foreach e {rise fall} k {i_1 i_2} {
        set pk [expr {-[dict get $m pk_$e]}]
        set q [expr {-[dict get $m q_$e]}]
        set iend [expr {abs([dict get $m $k])}]
        if {$iend > 1e-3 * abs($pk)} { error "$name: the VDD current at the end of the input-$e window, $iend A, is above 0.1 % of its peak $pk A: not settled" }
        dict set r peak_$e [expr {$pk * 1e6}]
        dict set r q_$e [expr {$q * 1e15}]
        set share [expr {max($share, $iend * $window * 1e-9 / abs($q))}]
    }
    dict set r leak_share $share
    return $r
}

# The latch run's times (ns): a dict with clock (the clock's edge times), data (the data's), end,
# and for each measured cycle key: its rising and falling edge.
proc noise::latch_times {} {
    variable t1; variable window; variable period; variable cycles
    set clock {}
    for {set k 0} {$k <= [llength $cycles] / 4} {incr k} {
        lappend clock [expr {$t1 + $k * $period}] [expr {$t1 + $k * $period + $window}]
    }
    set d [dict create clock $clock end [expr {[lindex $clock end] + $window}]]
    set data {}
    set lv 0
    set k 1
    foreach {key label din qbefore} $cycles {
        set rise [expr {$t1 + $k * $period}]
        if {$din != $lv} { lappend data [expr {$rise - $window}]; set lv $din }
        dict set d $key [list $rise [expr {$rise + $window}]]
        incr k
    }
    dict set d data $data
    return $d
}

# One latch: the NETLIST of NAME, clock pin CLOCK, data pins DATA (driven together), output OUT.
# Returns a dict: <case>,<rise|fall> -> {peak_uA charge_fC}; leak_fc (the greatest charge that the
# settled current at a window's end would add over a whole window, fC).
proc noise::measure_latch {dir name netlist clock data out} {
    variable corner; variable edge; variable load; variable window; variable tmax; variable settle; variable cycles
    set map [dict create $clock clk $out out VDD vdd VSS vss]
    foreach p $data { dict set map $p d }
    set conn [connect $name $netlist $map]
    set vdd [swelk::table::corner $corner vdd]
    set len [edge_length]
    set T [latch_times]
    set tend [dict get $T end]
    set stop [expr {$tend + 20.5 * $tmax}]
    set g {apply {x {format %.10g $x}}}
    set v20 [expr {0.2 * $vdd}]; set v80 [expr {0.8 * $vdd}]
    set body [list \
        ".include [file normalize $netlist]" \
        "Vdd vdd 0 $vdd" \
        "Vss vss 0 0" \
        "Bclk clk 0 V = [wave $vdd [dict get $T clock] $len]" \
        "Bd d 0 V = [wave $vdd [dict get $T data] $len]" \
        "Xdut [join $conn { }] $name" \
        "Cl out 0 ${load}p" \
        ".option method=gear minbreak=1e-16" \
        ".tran [{*}$g $tmax]n [{*}$g $stop]n 0 [{*}$g $tmax]n" \
        ".meas tran e_crise TRIG v(clk) VAL=$v20 RISE=2 TARG v(clk) VAL=$v80 RISE=2" \
        ".meas tran e_cfall TRIG v(clk) VAL=$v80 FALL=2 TARG v(clk) VAL=$v20 FALL=2" \
        ".meas tran e_drise TRIG v(d) VAL=$v20 RISE=1 TARG v(d) VAL=$v80 RISE=1" \
        ".meas tran e_dfall TRIG v(d) VAL=$v80 FALL=1 TARG v(d) VAL=$v20 FALL=1" \
        ".meas tran v_0 FIND v(out) AT=[{*}$g [lindex [dict get $T sw01] 0]]n"]
    set names {e_crise e_cfall e_drise e_dfall v_0}
    foreach {key label din qbefore} $cycles {
        foreach e {rise fall} a [dict get $T $key] {
            set b [expr {$a + $window}]
            set n ${key}_$e
            lappend body ".meas tran pk_$n MIN i(Vdd) from=[{*}$g $a]n to=[{*}$g $b]n" \
                ".meas tran q_$n INTEG i(Vdd) from=[{*}$g $a]n to=[{*}$g $b]n" \
                ".meas tran v_$n FIND v(out) AT=[{*}$g $b]n" \
                ".meas tran i_$n FIND i(Vdd) AT=[{*}$g [expr {$b - $settle}]]n"
            lappend names pk_$n q_$n v_$n i_$n
        }
    }
    set deck [swelk::spice::deck $corner "Swelk supply-noise bench, latch (scripts/noise/noise.tcl): $name" [join $body "\n"]]
    set m [swelk::spice::run $dir noise $deck $names]
    foreach {k what} {e_crise "clock's rising" e_cfall "clock's falling" e_drise "data's rising" e_dfall "data's falling"} {
        set e [expr {[dict get $m $k] * 1e9}]
        if {abs($e - $edge) > 0.01 * $edge} { error "$name: the $what edge's 20-80 % time is $e ns, not $edge ns" }
    }
    set level {apply {{v vdd} {expr {abs($v) <= 0.01 * $vdd ? 0 : abs($v - $vdd) <= 0.01 * $vdd ? 1 : "none"}}}}
    if {[{*}$level [dict get $m v_0] $vdd] ne "0"} { error "$name: Q is at [dict get $m v_0] V before cycle 1, not 0 (cycle 0, with the data at 0, sets it)" }
    set r [dict create]
    set pks {}
    set iend {}
    foreach {key label din qbefore} $cycles {
        foreach e {rise fall} {
            set n ${key}_$e
            set lv [{*}$level [dict get $m v_$n] $vdd]
            if {$lv ne $din} { error "$name: Q is at [dict get $m v_$n] V at the end of the clock-$e window of the cycle '$label', not at [expr {$din ? "VDD" : "0"}]" }
            set pk [expr {-[dict get $m pk_$n]}]
            dict set r $key,$e [list [expr {$pk * 1e6}] [expr {-[dict get $m q_$n] * 1e15}]]
            lappend pks $pk
            lappend iend $n [expr {abs([dict get $m i_$n])}]
        }
    }
    set top [tcl::mathfunc::max {*}$pks]
    set leak 0.0
    foreach {n i} $iend {
        if {$i > 1e-3 * $top} { error "$name: the VDD current at the end of the window $n, $i A, is above 0.1 % of the cell's greatest peak $top A: not settled" }
        set leak [expr {max($leak, $i * $window * 1e15 * 1e-9)}]
    }
    dict set r leak_fc $leak
    return $r
}

proc noise::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} c]} { return "unknown (no git)" }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} s] && $s ne ""} { append c " (with uncommitted changes)" }
    return $c
}

# The ratio of two figures as printed, so that a reader's quotient gives the same digits. A judged
# ratio (JUDGED 1: a latch's) needs a kit figure above 0: the ratio of a charge to one drawn back
# into the supply says nothing of a target.
proc noise::ratio {name kit what a b {judged 0}} {
    if {[fmt $b] == 0 || ($judged && [fmt $b] < 0)} { error "$kit's $what is [fmt $b]: no ratio of $name to it" }
    return [format %.4g [expr {[fmt $a] / [fmt $b]}]]
}

proc noise::main {argv} {
    variable root; variable corner; variable edge; variable load; variable t1; variable window; variable period
    variable cycles; variable limits
    set build [expr {[info exists ::env(BUILD)] && $::env(BUILD) ne "" ? $::env(BUILD) : [file join $root build]}]
    set o [dict create out [file join $build noise noise.md] run [file join $build noise run] \
               table [file join $root cells noise.tsv] pexdir [file join $build pex] kitdir [file join $build pex_kit] netlist ""]
    if {[llength $argv] % 2} { error "options come in pairs: $argv" }
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { error "unknown option -$k (known: [dict keys $o])" }
        dict set o $k $v
    }
    set rows [table [dict get $o table]]
    set standin ""
    if {[dict get $o netlist] ne ""} {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} [dict get $o netlist] -> scell sfile]} { error "-netlist wants CELL=FILE, not '[dict get $o netlist]'" }
        if {$scell ni [lmap r $rows {dict get $r cell}]} { error "-netlist: $scell is no Swelk cell of [dict get $o table]" }
        set standin [list $scell $sfile]
    }
    set fig [dict create]
    set share 0.0
    set leakfc 0.0
    foreach r $rows {
        dict with r {}
        set net [file join [dict get $o pexdir] $cell ${cell}_pex.spice]
        if {$standin ne "" && [lindex $standin 0] eq $cell} { set net [lindex $standin 1] }
        foreach {name n pins opins} [list $cell $net $in $out \
                                        $kit [file join [dict get $o kitdir] $kit ${kit}_pex.spice] $kit_in $kit_out] {
            if {[dict exists $fig $name]} continue
            set dir [file join [dict get $o run] $name]
            if {$kind eq "logic"} {
                set m [measure $dir $name $n $pins $opins]
                set share [expr {max($share, [dict get $m leak_share])}]
                puts "noise: $name: input rising: peak [fmt [dict get $m peak_rise]] uA, charge [fmt [dict get $m q_rise]] fC; input falling: peak [fmt [dict get $m peak_fall]] uA, charge [fmt [dict get $m q_fall]] fC"
            } else {
                set m [measure_latch $dir $name $n [lindex $pins 0] [lsort -unique [lrange $pins 1 end]] $opins]
                set leakfc [expr {max($leakfc, [dict get $m leak_fc])}]
                foreach {key label din qb} $cycles {
                    puts "noise: $name: cycle '$label': clock rising: peak [fmt [lindex [dict get $m $key,rise] 0]] uA, charge [fmt [lindex [dict get $m $key,rise] 1]] fC; clock falling: peak [fmt [lindex [dict get $m $key,fall] 0]] uA, charge [fmt [lindex [dict get $m $key,fall] 1]] fC"
                }
            }
            dict set fig $name $m
        }
    }
    set logic [lmap r $rows { expr {[dict get $r kind] eq "logic" ? $r : [continue]} }]
    set latch [lmap r $rows { expr {[dict get $r kind] eq "latch" ? $r : [continue]} }]
    set vdd [swelk::table::corner $corner vdd]
    set L {}
    lappend L "# Supply noise per input edge and per clock edge" ""
    lappend L "Swelk specification, §8.4 (supply noise) and §4 (\"sized beside\"): the peak current and the charge"
    lappend L "drawn from VDD on each input edge of a logic cell and each clock edge of a latch, for each cell of"
    lappend L "cells/noise.tsv and the kit cell it is sized beside."
    lappend L "Made by make noise (tclsh scripts/noise/noise.tcl) at commit [commit]. Regenerate, never edit:"
    lappend L "make noise-update. Each figure is checked by the independent bench scripts/noise/check.tcl."
    lappend L "" "## Conditions" ""
    lappend L "- corner: $corner ([swelk::table::corner $corner mos], [swelk::table::corner $corner vdd] V, [swelk::table::corner $corner temp] C)"
    lappend L "- input edge: $edge ns (20-80 %): the Swelk specification's slew convention (§2), in which the block's 0.05 ns clock transition (§7) reaches a cell; a raised cosine, VDD (1 - cos(pi t / L)) / 2 over L = [fmt [edge_length]] ns (0-100 %), smooth where a linear ramp's corners would make the supply current jump"
    lappend L "- load: $load pF, a grounded capacitor on the output"
    lappend L "- netlists: the extracted RC netlists (Magic, the doubled coupling taken out, each net within 1 % of a plain C extraction): Swelk cells from make pex, kit cells extracted the same way from the kit's GDS into the build folder (make pex-kit)"
    if {$standin ne ""} {
        lappend L "- stand-in: [lindex $standin 0] measured on [file tail [lindex $standin 1]], a netlist given by -netlist in place of its extracted one; its figures are not §8.4's until make noise-update measures the extracted netlist"
    }
    if {[llength $logic]} {
        lappend L "- window: each input edge's charge is taken from the start of its ramp to the start of the next ramp (or the end): $window ns; the input rises at $t1 ns and falls $window ns later"
        lappend L "- leakage: not taken out (the charge is all that VDD delivers in the window); the settled VDD current at a window's end, flowing for the whole window, would be at most [format %.2g [expr {100.0 * $share}]] % of that window's charge"
    }
    lappend L "- peak: the greatest current out of the VDD source into the cell in the window"
    if {[llength $latch]} {
        set T [latch_times]
        lappend L "- clock edge: $edge ns (20-80 %), the same raised cosine as the input edge, on the clock pin; the data pins change together, with the same edge, in the clock's low phase"
        lappend L "- latch pins: [join [lmap r $latch {string cat "[dict get $r cell]'s clock [lindex [dict get $r in] 0], data [join [lrange [dict get $r in] 1 end] { and }], output [dict get $r out]; the kit's [dict get $r kit]: [join [lmap a [dict get $r in] b [dict get $r kit_in] {string cat "$b takes $a"}] {, }], output [dict get $r kit_out]"}] {; }]"
        lappend L "- latch cycles: both cells are transparent or evaluate while the clock is high and hold while it is low, so Q switches only on a rising clock edge in both; a cycle is a rising clock edge and the falling edge $window ns later, which closes it and changes Q in neither; a falling edge's rows are those of the cycle it closes. The clock rises at $t1 ns and every $period ns after; the first cycle, with the data at 0, sets Q to 0 and is not measured. Then: data rises at [lindex [dict get $T data] 0] ns; 'switches 0 to 1' (all data pins 1, Q 0 before the rising edge, 1 after it) at [lindex [dict get $T sw01] 0] ns; 'steady at 1' (data 1 = Q) at [lindex [dict get $T st1] 0] ns; data falls at [lindex [dict get $T data] 1] ns; 'switches 1 to 0' (data 0, Q 1 before, 0 after) at [lindex [dict get $T sw10] 0] ns; 'steady at 0' (data 0 = Q) at [lindex [dict get $T st0] 0] ns. The data is settled [expr {$period - 2 * $window}] ns before each rising edge, as swtspcn_1 needs (a falling A & B is not followed once its logic unit has evaluated)"
        lappend L "- latch windows: each clock edge's charge is taken over $window ns from the start of its ramp (a rising edge's to the falling edge; a falling edge's to the next data slot); no data edge lies in a window"
        lappend L "- latch leakage: not taken out; the settled VDD current at a window's end, flowing for the whole window, would add at most [format %.2g $leakfc] fC to a window's charge (the steady-at-0 cycles of a cell may draw charges of that order)"
    }
    if {[llength $logic]} {
        lappend L "" "## Figures" ""
        lappend L "| cell | input edge | peak current drawn from VDD (uA) | charge drawn from VDD (fC) |"
        lappend L "|---|---|---|---|"
        set done {}
        foreach r $logic {
            foreach name [list [dict get $r cell] [dict get $r kit]] {
                if {$name in $done} continue
                lappend done $name
                foreach e {rise fall} w {rising falling} {
                    lappend L "| $name | $w | [fmt [dict get $fig $name peak_$e]] | [fmt [dict get $fig $name q_$e]] |"
                }
            }
        }
        lappend L "" "## Swelk beside kit" ""
        lappend L "| cell | kit cell | input edge | peak ratio (Swelk / kit) | charge ratio (Swelk / kit) |"
        lappend L "|---|---|---|---|---|"
        foreach r $logic {
            dict with r {}
            foreach e {rise fall} w {rising falling} {
                lappend L "| $cell | $kit | $w | [ratio $cell $kit "input-$w peak" [dict get $fig $cell peak_$e] [dict get $fig $kit peak_$e]] | [ratio $cell $kit "input-$w charge" [dict get $fig $cell q_$e] [dict get $fig $kit q_$e]] |"
            }
        }
    }
    set missed {}
    if {[llength $latch]} {
        lappend L "" "## Latch figures" ""
        lappend L "| cell | clock edge | Q in the cycle | peak current drawn from VDD (uA) | charge drawn from VDD (fC) |"
        lappend L "|---|---|---|---|---|"
        set done {}
        foreach r $latch {
            foreach name [list [dict get $r cell] [dict get $r kit]] {
                if {$name in $done} continue
                lappend done $name
                foreach e {rise fall} w {rising falling} {
                    foreach {key label din qb} $cycles {
                        lassign [dict get $fig $name $key,$e] pk q
                        lappend L "| $name | $w | $label | [fmt $pk] | [fmt $q] |"
                    }
                }
            }
        }
        lappend L "" "## Latches beside kit" ""
        lappend L "| cell | kit cell | clock edge | Q in the cycle | peak ratio (Swelk / kit) | charge ratio (Swelk / kit) |"
        lappend L "|---|---|---|---|---|---|"
        set judged [dict create]
        foreach r $latch {
            dict with r {}
            foreach e {rise fall} w {rising falling} {
                foreach {key label din qb} $cycles {
                    set rs {}
                    foreach k {0 1} what {peak charge} {
                        set x [ratio $cell $kit "$what (clock $w, $label)" [lindex [dict get $fig $cell $key,$e] $k] [lindex [dict get $fig $kit $key,$e] $k] 1]
                        lappend rs $x
                        dict lappend judged $cell,$what [list "$w, $label" $x]
                    }
                    lappend L "| $cell | $kit | $w | $label | [join $rs { | }] |"
                }
            }
        }
        lappend L "" "## Targets" ""
        lappend L "§8.4's targets (§10: supply-noise ratio Swelk / kit, peak current at most [dict get $limits peak], charge per edge at most"
        lappend L "[dict get $limits charge]), judged for each latch on the greatest of its eight ratios of each kind (two clock edges, four"
        lappend L "cycles). Item: the row of the specification's item list; verdict: met or missed."
        lappend L ""
        lappend L "| item | cell | kit cell | greatest ratio | at (clock edge, Q in the cycle) | limit | verdict |"
        lappend L "|---|---|---|---|---|---|---|"
        foreach r $latch {
            dict with r {}
            foreach what {peak charge} {
                set lim [dict get $limits $what]
                lassign [judge [dict get $judged $cell,$what] $lim] at x verdict
                set ok [expr {$verdict eq "met"}]
                lappend L "| noise.$cell.$what | $cell | $kit | $x | $at | $lim | $verdict |"
                if {!$ok} { lappend missed "$cell: $what ratio $x at $at, above $lim (noise.$cell.$what)" }
                puts "noise: target noise.$cell.$what: greatest ratio $x ($at), limit $lim: [expr {$ok ? "met" : "MISSED"}]"
            }
        }
        lappend L ""
        if {[llength $missed]} {
            lappend L "Missed (§8.4: the cells that miss a target are printed):"
            foreach m $missed { lappend L "- $m" }
        } else {
            lappend L "Missed (§8.4: the cells that miss a target are printed): none."
        }
    }
    if {[llength $logic]} {
        lappend L ""
        lappend L "Not judged: §8.4's targets (peak ratio at most 0.75, charge ratio at most 1.0, §10) are items of"
        lappend L "the latches and clock gates (noise.<cell>.peak and noise.<cell>.charge of the specification's item"
        lappend L "list). These inverters and buffers are reported beside their kit cells without a verdict."
    }
    lappend L ""
    set out [dict get $o out]
    file mkdir [file dirname $out]
    set f [open $out w]; puts -nonewline $f [join $L "\n"]; close $f
    puts "noise: wrote $out"
}

# Run as a script (a test may source this file for its procedures).
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $argv} err]} {
        puts stderr "noise: ERROR: $err"
        exit 1
    }
}
