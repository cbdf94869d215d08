# The independent re-simulation bench (Swelk specification, §6.6; limits of §10). Its decks are
# bench/*.sp and its measurement code bench/lib.tcl: nothing of the characterizer's packages is used.
#
#   tclsh scripts/bench/resim.tcl -cell CELL ?-corners {typ slow}? ?-checks {arc entries pincap}?
#                                 ?-netlist FILE? ?-libdir DIR? ?-run DIR? ?-in PIN -out PIN?
#                                 ?-points all|ref?
# A latch (kind latch in cells/cells.tsv) is checked by bench/latch_entries.tcl (bench::lent::check,
# whose header says how each entry is measured): -checks also takes its finer names (function clock
# data quiet leakage maxcap), and -points ref limits its delay, transition and power checks to the
# reference point. Its setup, hold and pulse widths are scripts/bench/latch_search.tcl's.
# The arc's pins default to the Liberty cell's one input and one output pin. Its timing sense is the
# bench's own, from a DC run at each input level (output high with the input low: negative_unate),
# and the Liberty's timing_sense is held to it.
#
# Reads the Liberty file of each corner (liberty/<file of the corner table>, or DIR/<same name>)
# and simulates the extracted netlist (default $BUILD/pex/CELL/CELL_pex.spice) at that corner. The
# reference point is the Liberty tables' point named by bench/reference.tsv (bench::refpoint).
#  arc:     one arc, IN->OUT, at the reference point: the bench's delay of each output edge lies
#           within 5 % or 2 ps, whichever is larger, of the Liberty's cell_rise and cell_fall (§10).
#  entries: every Liberty entry type of the cell against the bench's own simulation (below).
#  pincap:  the input pin's capacitance entries alone (the pin capacitance row below).
#
# How the bench measures each Liberty entry type, and what it holds the Liberty to:
#  delay (cell_rise, cell_fall): bench/tran_arc.sp: the extracted netlist driven by an ideal linear
#    ramp whose 20-80 % time is the table's input slew, its output loaded by a grounded capacitor of
#    the table's load; 50 % of the input to 50 % of the output. Five table points: the reference
#    point and the table's first and last slew with its first and last load. Within 5 % or 2 ps,
#    whichever is larger (§10).
#  transition (rise_transition, fall_transition): the same runs; the output's 20-80 % time. The same
#    five points and limit.
#  pin capacitance (capacitance, rise_capacitance, fall_capacitance): the delay-equivalent
#    capacitance of §6.6, bench/pin_cap.sp. A fixed driver, an inverter of the kit's sg13_lv_nmos
#    and sg13_lv_pmos with the sizes of the kit's sg13g2_inv_1 (0.74/0.13 um and 1.12/0.13 um),
#    written in the deck, drives the pin; its input is a linear ramp of the reference slew (20-80 %)
#    and the cell's output drives the reference load. Copies of the same driver, on the same input,
#    drive the grounded capacitors of pin_cap_sweep (bench/reference.tsv: 1 to 20 fF, 0.5 fF apart)
#    in the same run. The driver's 50 % delay (its input to the pin) is set against its delays into
#    the capacitors, and the capacitor with the pin's delay is interpolated linearly between the two
#    neighbours; a delay outside the sweep is an error. Pin rising (driver input falling) gives the
#    rise equivalent, pin falling the fall equivalent. rise_capacitance is held to the rise
#    equivalent, fall_capacitance to the fall equivalent and capacitance to their mean, each within
#    20 % of the bench's value (§10). Each line also prints, not judged, the whole-window input
#    charge over VDD at the reference point (the charge the ideal source of bench/tran_arc.sp
#    delivers or takes back from the start of an edge to the start of the next): §6.6 says that
#    charge, Miller charge included, is not the pin's capacitance.
#  internal power (rise_power, fall_power): the delay runs; the internal energy of the output edge,
#    VDD (q_vdd + q_vss) / 2 - C VDD^2 / 2, with the charges that VDD delivers and VSS sinks over the
#    edge's window (the switching energy C VDD^2 / 2 of the load is the timing tool's to add), pJ.
#    At the five points' two smallest loads (the reference point and the table's first load).
#    Within 5 %.
#  leakage (leakage_power of each state, cell_leakage_power): bench/dc_levels.sp: DC at each input
#    level; the power VDD delivers plus the power the input source delivers (the input held at VDD
#    or VSS). cell_leakage_power is held to the mean of the states. Within 5 %.
#  max_capacitance: bench/tran_arc.sp driven by the table's smallest slew and loaded by the
#    Liberty's max_capacitance: the slower (greater) of the output's two transitions lies within
#    5 % of max_cap_slew (bench/reference.tsv).
#  edge order (internal energy and pin capacitance): swinv_1's rise and fall values of these two
#    entry types lie closer together (2 to 5 %) than their tolerances, so a rise and fall written
#    the wrong way round could pass the value checks. At each point where the bench's rise and fall
#    differ by more than 1 % of their mean, the Liberty's rise minus fall must have the same sign
#    (a NOTE line where they do not differ so much: a swap then moves no figure by more than 1 %).
# Why these tolerances: 5 % and 20 % are the §10 limits (the delay, transition, power and leakage
# tolerances are the arc's 5 %). A halved, doubled or swapped figure, or a minimum written where the
# mean or the maximum belongs, moves a figure by far more than each tolerance (the tests plant each
# of those). Internal energy is a small difference of two large charges, so it is compared only at
# the smaller loads, where the load's share C VDD^2 / 2 does not swamp it.
#  tie cells (no arc; every -checks): each output's function against the bench's DC level with
#    the outputs open (bench/tie_levels.sp, within 5 % of VDD of its rail) and cell_leakage_power
#    against the power VDD delivers then, within 5 %.
# Prints one line a check; exit 1 when any check fails or cannot be made, 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]

set timing_tables {cell_rise d_rise cell_fall d_fall rise_transition s_rise fall_transition s_fall}
set power_tol 0.05
set cap_tol 0.20
set leak_tol 0.05
set maxcap_tol 0.05
set order_margin 0.01

proc report {ok what msg} {
    global fails
    if {!$ok} { incr fails }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $what: $msg"
}

proc rel_ok {x ref tol} { return [expr {abs($x - $ref) <= $tol * abs($ref)}] }

# Edge order of a rise/fall pair whose two values lie closer together than the pair's tolerance
# (internal energy and pin capacitance; see the header): where the bench's rise and fall values
# differ by more than order_margin of their mean, the Liberty's must differ the same way round.
# Where they do not, the line is a NOTE (a swap then moves no figure by more than order_margin).
proc edge_order {what lr lf br bf unit} {
    global order_margin
    set diff "bench rise - fall [bench::g [expr {$br - $bf}]] $unit, liberty rise - fall [bench::g [expr {$lr - $lf}]] $unit"
    if {abs($br - $bf) <= $order_margin * abs($br + $bf) / 2.0} {
        puts "NOTE $what: not judged: the bench's rise and fall lie within [expr {100 * $order_margin}] % of each other ($diff)"
        return
    }
    report [expr {($br > $bf) == ($lr > $lf)}] $what "$diff (a rise and fall written the wrong way round turn the sign)"
}

# The input pin's capacitance entries against its delay-equivalent capacitance (bench::pin_cap) at
# the reference point (SLEW ns, LOAD pF). REF is the bench::tran run at that point: its whole-window
# input charge over VDD is printed beside, not judged.
proc pin_capacitance {corner vdd lc cell netlist in out slew load ref dir} {
    global cap_tol
    set pin [bench::lib::pin $lc $in]
    set pc [bench::pin_cap $dir $corner $cell $netlist $in $out $slew $load [bench::cap_sweep]]
    set cr [dict get $pc c_rise]; set cf [dict get $pc c_fall]
    set qr [expr {-[dict get $ref q_in_rise] / $vdd * 1e12}]
    set qf [expr {[dict get $ref q_in_fall] / $vdd * 1e12}]
    foreach {attr bv qv how} [list \
        capacitance [expr {($cr + $cf) / 2.0}] [expr {($qr + $qf) / 2.0}] "mean of the pin's rise and fall" \
        rise_capacitance $cr $qr "pin rising, driver [bench::ps [dict get $pc d_pin_rise]] ps" \
        fall_capacitance $cf $qf "pin falling, driver [bench::ps [dict get $pc d_pin_fall]] ps"] {
        set lv [bench::lib::attr $pin $attr]
        report [rel_ok $lv $bv $cap_tol] "$corner pin $in $attr" \
            "liberty [bench::g $lv] pF, bench [bench::g $bv] pF (delay-equivalent, $how; at $slew ns, $load pF), limit +-[expr {100 * $cap_tol}] % of the bench; not judged: whole-window input charge over VDD [bench::g $qv] pF"
    }
    edge_order "$corner edge order pin $in rise_capacitance/fall_capacitance" \
        [bench::lib::attr $pin rise_capacitance] [bench::lib::attr $pin fall_capacitance] $cr $cf pF
}

# A tie cell's Liberty entries (it has no arc): each output pin's function against the bench's DC
# level of that pin (within 5 % of VDD of the rail the function names, §10), and
# cell_leakage_power against the power VDD delivers with the outputs open (a load of 1 fA, bench
# tie_levels.sp), within leak_tol.
proc tie_entries {corner vdd lc lpath cell netlist dir} {
    global leak_tol
    set pins {}
    foreach p [bench::lib::groups $lc pin] {
        lappend pins [lindex [bench::lib::args $p] 0] [bench::lib::attr $p function]
    }
    if {[llength $pins] != 4 || [llength [lsearch -all -exact [dict values $pins] 1]] != 1 || [llength [lsearch -all -exact [dict values $pins] 0]] != 1} {
        error "$lpath: $cell's pins and functions are {$pins}: one output at \"1\" and one at \"0\" expected"
    }
    dict for {p f} $pins { if {$f eq "1"} { set hp $p } else { set lp $p } }
    set r [bench::tie_levels $dir $corner $cell $netlist $hp $lp 1e-9]
    foreach {p key rail} [list $hp v_hi $vdd $lp v_lo 0.0] {
        set v [dict get $r $key]
        report [expr {abs($v - $rail) <= 0.05 * $vdd}] "$corner pin $p function" \
            "liberty \"[dict get $pins $p]\", bench level [bench::g $v] V (outputs open), rail [bench::g $rail] V, limit 5 % of VDD"
    }
    set lv [bench::lib::attr $lc cell_leakage_power]
    set bv [expr {1e12 * $vdd * [dict get $r i_vdd]}]
    report [rel_ok $bv $lv $leak_tol] "$corner cell_leakage_power" \
        "liberty [bench::g $lv] pW, bench [bench::g $bv] pW (outputs open), limit +-[expr {100 * $leak_tol}] %"
}

proc main {argv} {
    global fails timing_tables power_tol cap_tol leak_tol maxcap_tol order_margin
    set o [bench::opts $argv [dict create cell "" corners [swelk::table::corners] checks {arc entries} \
                                  netlist "" libdir "" run "" in "" out "" points all]]
    set cell [dict get $o cell]
    if {$cell eq ""} { error "usage: bench_resim.tcl -cell CELL ?-corners LIST? ?-checks {arc entries pincap}? ?-netlist FILE? ?-libdir DIR? ?-run DIR?" }
    set netlist [dict get $o netlist]
    if {$netlist eq ""} { set netlist [file join [bench::build] pex $cell ${cell}_pex.spice] }
    if {![file isfile $netlist]} { error "no netlist $netlist" }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] bench resim $cell] }
    set in [dict get $o in]; set out [dict get $o out]
    set checks [dict get $o checks]
    set is_latch [expr {[swelk::table::cell $cell kind] eq "latch"}]
    set known [expr {$is_latch ? {arc entries pincap function clock data quiet leakage maxcap} : {arc entries pincap}}]
    foreach c $checks { if {$c ni $known} { error "unknown check '$c' (known for $cell: $known)" } }
    if {[dict get $o points] ni {all ref}} { error "-points '[dict get $o points]': all or ref" }
    if {$is_latch} { source [file join [bench::root] bench latch_entries.tcl] }
    if {![llength $checks] || ![llength [dict get $o corners]]} { error "no check or no corner asked for" }
    set fails 0
    foreach corner [dict get $o corners] {
        set vdd [swelk::table::corner $corner vdd]
        set lpath [bench::liberty_path $corner]
        if {[dict get $o libdir] ne ""} { set lpath [file join [dict get $o libdir] [file tail $lpath]] }
        set lib [bench::lib::read $lpath]
        set lc [bench::lib::cell $lib $cell]
        if {$is_latch} {
            puts "bench_resim: $cell (latch), $corner, $lpath, netlist $netlist"
            bench::lent::check $corner $lib $lc $cell $netlist [file join $run $corner] $checks \
                [dict create power $power_tol cap $cap_tol leak $leak_tol maxcap $maxcap_tol] [dict get $o points]
            continue
        }
        if {[swelk::table::cell $cell kind] eq "tie"} {
            puts "bench_resim: $cell (tie cell, no arc), $corner, $lpath, netlist $netlist"
            tie_entries $corner $vdd $lc $lpath $cell $netlist [file join $run $corner tie]
            continue
        }
        lassign [bench::lib::io_pins $lc $in $out] in out
        # The arc's sense, the bench's own: the output's DC level at each input level.
        set dc [bench::dc_levels [file join $run $corner dc] $corner $cell $netlist $in $out]
        set sense [bench::dc_sense $dc $vdd]
        set tm [bench::lib::timing $lc $out $in]
        set ls [bench::lib::attr $tm timing_sense]
        report [expr {$ls eq $sense}] "$corner timing_sense $in->$out" "liberty $ls, bench $sense (the output's DC level at each input level)"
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
            dict set sims $p [bench::tran [file join $run $corner p[incr k]] $corner $cell $netlist $in $out $s $c $sense]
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
        set pincap [list pin_capacitance $corner $vdd $lc $cell $netlist $in $out $rslew $rload \
                        [dict get $sims [list $rslew $rload]] [file join $run $corner pincap]]
        if {"entries" ni $checks} {
            if {"pincap" in $checks} { {*}$pincap }
            continue
        }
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
        foreach p $points {
            lassign $p s c
            set r [dict get $sims $p]
            # Each output edge's window: that of the input edge that causes it (bench::tran).
            set qdd_r [expr {-[dict get $r q_vdd_out_rise]}]; set qss_r [dict get $r q_vss_out_rise]
            set qdd_f [expr {-[dict get $r q_vdd_out_fall]}]; set qss_f [dict get $r q_vss_out_fall]
            set cf [expr {$c * 1e-12}]
            set e(rise_power) [expr {1e12 * ($vdd * ($qdd_r + $qss_r) / 2.0 - $cf * $vdd * $vdd / 2.0)}]
            set e(fall_power) [expr {1e12 * ($vdd * ($qdd_f + $qss_f) / 2.0 - $cf * $vdd * $vdd / 2.0)}]
            if {$c > [lindex $i2 1] * (1 + 1e-9)} continue
            foreach t {rise_power fall_power} {
                set lp($t) [bench::lib::lookup [dict get $tables $t] $s $c]
                report [rel_ok $e($t) $lp($t) $power_tol] "$corner $t at ($s ns, $c pF)" \
                    "liberty [bench::g $lp($t)] pJ, bench [bench::g $e($t)] pJ, limit +-[expr {100 * $power_tol}] %"
            }
            edge_order "$corner edge order rise_power/fall_power at ($s ns, $c pF)" \
                $lp(rise_power) $lp(fall_power) $e(rise_power) $e(fall_power) pJ
        }
        # Input capacitance.
        {*}$pincap
        # Leakage: each state and the mean (the DC run above).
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
        # The library's slew limit is the transition the bench holds max_capacitance to.
        set dmt [bench::lib::attr $lib default_max_transition]
        report [expr {[string is double -strict $dmt] && abs($dmt - $target) <= 1e-9}] "$corner default_max_transition" \
            "liberty '$dmt' ns, the bench's max_cap_slew $target ns (bench/reference.tsv)"
        set r [bench::tran [file join $run $corner maxcap] $corner $cell $netlist $in $out [lindex $i1 0] $mc $sense]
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
