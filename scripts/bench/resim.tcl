# The independent re-simulation bench (Swelk specification, §6.6; limit of §10). Its decks are
# bench/*.sp and its measurement code bench/lib.tcl: nothing of the characterizer's packages is used.
#
#   tclsh scripts/bench/resim.tcl -cell CELL ?-corners {typ slow}? ?-checks {arc entries}?
#                                 ?-netlist FILE? ?-libdir DIR? ?-run DIR?
#
# Reads the Liberty file of each corner (liberty/<file of the corner table>, or DIR/<same name>)
# and simulates the extracted netlist (default $BUILD/pex/CELL/CELL_pex.spice) at that corner.
#  arc:     one arc, IN->OUT, at the reference point of bench/reference.tsv: the bench's delay of
#           each output edge lies within 5 % or 2 ps, whichever is larger, of the Liberty's
#           cell_rise and cell_fall (Swelk specification, §10).
#  entries: each Liberty entry type against the bench's own simulation:
#           cell_rise, cell_fall, rise_transition, fall_transition at five table points (the table's
#             first and last slew with its first and last load, and the reference point): 5 % or
#             2 ps, whichever is larger;
#           rise_power, fall_power (internal energy of the output edge, pJ) at the points of the two
#             smallest loads: 5 %;
#           the input pin's capacitance, rise_capacitance and fall_capacitance: 15 % of the mean of
#             the bench's values at the five points;
#           each leakage_power state and cell_leakage_power (the mean of the states): 5 %;
#           max_capacitance: driven by the table's smallest slew, the slower of the output's two
#             transitions at that load lies within 5 % of max_cap_slew (bench/reference.tsv).
# Conventions the bench measures to, as Liberty defines them and the Swelk files state them: delays
# 50 % to 50 %, transitions 20-80 %, input slew 20-80 %; the internal energy of an output edge is
# VDD (q_vdd + q_vss) / 2 - C VDD^2 / 2 with the charges that VDD delivers and VSS sinks over the
# edge's window (the switching energy C VDD^2 / 2 an edge is the timing tool's to add); an input
# edge's capacitance is the charge its source delivers or takes back over the window over VDD;
# leakage is the power that VDD and the input source deliver in DC.
# Why these tolerances: 5 % is the §10 limit. A halved, doubled or swapped figure, or a minimum
# written where the mean or the maximum belongs, moves a figure by far more than each tolerance
# (the tests plant each of those). Internal energy is a small difference of two large charges, so
# it is compared only at the smaller loads, where the load's share C VDD^2 / 2 does not swamp it.
# The Liberty's pin capacitance is a mean over all 49 table points and the bench's over five, so it
# gets 15 %, which still catches a factor of 2.
# Prints one line a check; exit 1 when any check fails or cannot be made, 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]

set timing_tables {cell_rise d_rise cell_fall d_fall rise_transition s_rise fall_transition s_fall}
set power_tol 0.05
set cap_tol 0.15
set leak_tol 0.05
set maxcap_tol 0.05

proc report {ok what msg} {
    global fails
    if {!$ok} { incr fails }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $what: $msg"
}

proc mean {l} {
    set s 0.0
    foreach x $l { set s [expr {$s + $x}] }
    return [expr {$s / [llength $l]}]
}

proc rel_ok {x ref tol} { return [expr {abs($x - $ref) <= $tol * abs($ref)}] }

proc main {argv} {
    global fails timing_tables power_tol cap_tol leak_tol maxcap_tol
    set o [bench::opts $argv [dict create cell "" corners [swelk::table::corners] checks {arc entries} \
                                  netlist "" libdir "" run "" in A out Y]]
    set cell [dict get $o cell]
    if {$cell eq ""} { error "usage: bench_resim.tcl -cell CELL ?-corners LIST? ?-checks {arc entries}? ?-netlist FILE? ?-libdir DIR? ?-run DIR?" }
    set netlist [dict get $o netlist]
    if {$netlist eq ""} { set netlist [file join [bench::build] pex $cell ${cell}_pex.spice] }
    if {![file isfile $netlist]} { error "no netlist $netlist" }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] bench resim $cell] }
    set in [dict get $o in]; set out [dict get $o out]
    set checks [dict get $o checks]
    foreach c $checks { if {$c ni {arc entries}} { error "unknown check '$c'" } }
    if {![llength $checks] || ![llength [dict get $o corners]]} { error "no check or no corner asked for" }
    set fails 0
    foreach corner [dict get $o corners] {
        set vdd [swelk::table::corner $corner vdd]
        set lpath [bench::liberty_path $corner]
        if {[dict get $o libdir] ne ""} { set lpath [file join [dict get $o libdir] [file tail $lpath]] }
        set lib [bench::lib::read $lpath]
        set lc [bench::lib::cell $lib $cell]
        set tm [bench::lib::timing $lc $out $in]
        set ip [bench::lib::internal_power $lc $out $in]
        set tables [dict create]
        foreach t {cell_rise cell_fall rise_transition fall_transition} { dict set tables $t [bench::lib::table [bench::lib::group $tm $t]] }
        foreach t {rise_power fall_power} { dict set tables $t [bench::lib::table [bench::lib::group $ip $t]] }
        lassign [dict get $tables cell_rise] i1 i2
        lassign [bench::refpoint $lc] rslew rload
        puts "bench_resim: $cell $in->$out, $corner, $lpath, netlist $netlist"
        set sims [dict create]
        set k 0
        # The points: reference first (the arc), then the four corners of the table.
        set points [list [list $rslew $rload]]
        if {"entries" in $checks} {
            foreach s [list [lindex $i1 0] [lindex $i1 end]] {
                foreach c [list [lindex $i2 0] [lindex $i2 end]] { lappend points [list $s $c] }
            }
        }
        foreach p $points {
            lassign $p s c
            dict set sims $p [bench::tran [file join $run $corner p[incr k]] $corner $cell $netlist $in $out $s $c]
        }
        if {"arc" in $checks} {
            set r [dict get $sims [list $rslew $rload]]
            foreach {t key} {cell_rise d_rise cell_fall d_fall} {
                set lv [bench::lib::lookup [dict get $tables $t] $rslew $rload]
                set bv [dict get $r $key]
                report [bench::within_ns $bv $lv] "$corner arc $in->$out $t at ($rslew ns, $rload pF)" \
                    "liberty [bench::ps $lv] ps, bench [bench::ps $bv] ps, limit +-[bench::ps [bench::tol_ns $lv]] ps"
            }
        }
        if {"entries" ni $checks} continue
        # Timing tables at every point.
        foreach p $points {
            lassign $p s c
            set r [dict get $sims $p]
            foreach {t key} $timing_tables {
                set lv [bench::lib::lookup [dict get $tables $t] $s $c]
                set bv [dict get $r $key]
                report [bench::within_ns $bv $lv] "$corner $t at ($s ns, $c pF)" \
                    "liberty [bench::ps $lv] ps, bench [bench::ps $bv] ps, limit +-[bench::ps [bench::tol_ns $lv]] ps"
            }
        }
        # Internal energy at the points of the two smallest loads (the reference point and the
        # table's first load).
        set caps_r {}; set caps_f {}
        foreach p $points {
            lassign $p s c
            set r [dict get $sims $p]
            # The output rises on the input's fall (inverting arc): window of the input fall.
            set qdd_r [expr {-[dict get $r q_vdd_infall]}]; set qss_r [dict get $r q_vss_infall]
            set qdd_f [expr {-[dict get $r q_vdd_inrise]}]; set qss_f [dict get $r q_vss_inrise]
            set cf [expr {$c * 1e-12}]
            set e(rise_power) [expr {1e12 * ($vdd * ($qdd_r + $qss_r) / 2.0 - $cf * $vdd * $vdd / 2.0)}]
            set e(fall_power) [expr {1e12 * ($vdd * ($qdd_f + $qss_f) / 2.0 - $cf * $vdd * $vdd / 2.0)}]
            lappend caps_r [expr {-[dict get $r q_in_rise] / $vdd * 1e12}]
            lappend caps_f [expr {[dict get $r q_in_fall] / $vdd * 1e12}]
            if {$c > [lindex $i2 1] * (1 + 1e-9)} continue
            foreach t {rise_power fall_power} {
                set lv [bench::lib::lookup [dict get $tables $t] $s $c]
                report [rel_ok $e($t) $lv $power_tol] "$corner $t at ($s ns, $c pF)" \
                    "liberty [bench::g $lv] pJ, bench [bench::g $e($t)] pJ, limit +-[expr {100 * $power_tol}] %"
            }
        }
        # Input capacitance.
        set pin [bench::lib::pin $lc $in]
        set cr [mean $caps_r]
        set cfl [mean $caps_f]
        foreach {attr bv} [list capacitance [expr {($cr + $cfl) / 2.0}] rise_capacitance $cr fall_capacitance $cfl] {
            set lv [bench::lib::attr $pin $attr]
            report [rel_ok $bv $lv $cap_tol] "$corner pin $in $attr" \
                "liberty [bench::g $lv] pF, bench [bench::g $bv] pF (mean of [llength $points] points), limit +-[expr {100 * $cap_tol}] %"
        }
        # Leakage: each state and the mean.
        set dc [bench::dc_levels [file join $run $corner dc] $corner $cell $netlist $in $out]
        set pw(lo) [expr {1e12 * $vdd * [dict get $dc i_vdd_inlo]}]
        set pw(hi) [expr {1e12 * $vdd * ([dict get $dc i_vdd_inhi] + [dict get $dc i_in_inhi])}]
        set states [bench::lib::groups $lc leakage_power]
        if {[llength $states] != 2} { error "$lpath: $cell has [llength $states] leakage_power groups, 2 expected" }
        foreach g $states {
            set when [string map {" " ""} [bench::lib::attr $g when]]
            set lv [bench::lib::attr $g value]
            if {[regexp "^!${in}(&|\$)" $when]} { set bv $pw(lo) } elseif {[regexp "^${in}(&|\$)" $when]} { set bv $pw(hi) } else {
                error "$lpath: leakage_power when \"$when\" names no state of $in"
            }
            report [rel_ok $bv $lv $leak_tol] "$corner leakage_power when $when" \
                "liberty [bench::g $lv] pW, bench [bench::g $bv] pW, limit +-[expr {100 * $leak_tol}] %"
        }
        set lv [bench::lib::attr $lc cell_leakage_power]
        set bv [expr {($pw(lo) + $pw(hi)) / 2.0}]
        report [rel_ok $bv $lv $leak_tol] "$corner cell_leakage_power (mean of the states)" \
            "liberty [bench::g $lv] pW, bench [bench::g $bv] pW, limit +-[expr {100 * $leak_tol}] %"
        # max_capacitance.
        set mc [bench::lib::attr [bench::lib::pin $lc $out] max_capacitance]
        set target [bench::reference max_cap_slew]
        set r [bench::tran [file join $run $corner maxcap] $corner $cell $netlist $in $out [lindex $i1 0] $mc]
        set slow [bench::slower [dict get $r s_rise] [dict get $r s_fall]]
        report [rel_ok $slow $target $maxcap_tol] "$corner max_capacitance of $out" \
            "liberty $mc pF; at it the bench's slower output transition is [bench::g $slow] ns (rise [bench::g [dict get $r s_rise]], fall [bench::g [dict get $r s_fall]]) for $target ns, limit +-[expr {100 * $maxcap_tol}] %"
    }
    if {$fails} { puts "bench_resim: $fails check(s) failed"; exit 1 }
    puts "bench_resim: all checks passed"
}

if {[catch {main $argv} err]} {
    puts "bench_resim: ERROR: $err"
    exit 1
}
