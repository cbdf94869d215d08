# The supply-noise bench (Swelk specification, §8.4; §4 "sized beside": supply noise of the Swelk
# cell beside the kit cell, at the same corner, slew and load). For each row of cells/noise.tsv it
# measures the Swelk cell and the kit cell it is sized beside, both extracted the same way
# (scripts/pex/extract.tcl and the cap_check gate), and writes the report (default
# $BUILD/noise/noise.md; `make noise-update` copies it to reports/noise.md, the committed report).
#
#   tclsh scripts/noise/noise.tcl ?-out FILE? ?-run DIR? ?-table FILE? ?-pexdir DIR? ?-kitdir DIR?
#
# Netlists: $BUILD/pex/<cell>/<cell>_pex.spice (or DIR/<cell>/... with -pexdir) and
# $BUILD/pex_kit/<kit>/<kit>_pex.spice (or -kitdir). Run folders: $BUILD/noise/run/<cell> (-run).
#
# Conditions (§8.4: "0.05 ns clock edge, 0.005 pF load, typ"), for one-input cells read as the input
# edge: the corner typ of tech/corners.tsv (models, VDD, temperature); the output loaded by a grounded
# 0.005 pF capacitor; the input driven by an edge whose 20-80 % time is 0.05 ns, rising at 0.5 ns and
# falling 2 ns later. The 20-80 % reading is the Swelk specification's own slew convention (§2: slew
# thresholds 20 % and 80 %, slew_derate_from_library 1), the one in which the block's 0.05 ns clock
# transition (§7) reaches a cell through the timing tool, so the bench's edge is the edge the
# Liberty calls 0.05 ns. Its shape is a raised cosine, VDD (1 - cos(pi t / L)) / 2 over L = 0.122 ns
# (0-100 %), not the characterizer's linear ramp: at a ramp's two corners the current through the
# input's capacitance to VDD starts and stops at once, so the supply current jumps there, and on an
# inverter's rising input the greatest current drawn from VDD was that jump, whose sampled height
# depended on the time steps (swinv_4: 41.1 to 43.7 uA between runs of 0.05 to 1 ps steps, 6 %
# apart; README). The raised cosine has no corner; its peaks agree to 0.1 % between step sizes and
# benches. Integration: Gear (ngspice's trapezoidal rule rang, step to step, in the supply current).
# Figures, for each input edge (rising, falling), over the edge's window (from the start of its
# edge to the start of the next edge, or the end: 2 ns each):
#  - peak current drawn from VDD: the greatest current out of the VDD source into the cell
#    (.measure MIN of the source's current, which ngspice counts into its positive terminal), uA;
#  - charge drawn from VDD: the integral of that current over the window (.measure INTEG), fC.
#    Leakage is not taken out: the charge is all that VDD delivers in the window. The bench reads
#    the settled current at each window's end and writes, in the report, the greatest share that
#    it would take of a window's charge if it flowed for the whole window.
# Checks that make a run an error: the input's measured 20-80 % times differ from 0.05 ns by more
# than 1 %; the output is not within 1 % of VDD of a rail before the first edge and at each
# window's end, or does not change rail with each edge; the VDD current 20 ps before a window's end
# (the next edge starts at its end) is above 0.1 % of the window's peak (not settled).
# The ratios Swelk / kit of each figure are written beside. §8.4's targets (peak at most 0.75,
# charge at most 1.0) are items of the latches and clock gates (noise.<cell>.peak, .charge); the
# inverters and buffers here are reported, not judged, and the report says so.
# The independent check of every figure is scripts/noise/check.tcl (its own decks and measurement).
# Exit 1 with a message on any error.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::table
package require swelk::spice

namespace eval noise {
    variable root
    variable corner typ
    # ns: the input edge's 20-80 % time; pF: the load (§8.4).
    variable edge 0.05
    variable load 0.005
    # ns: start of the first ramp, each edge's window, largest time step.
    variable t1 0.5
    variable window 2.0
    variable tmax 0.001
    # ns: the settled current is read this long before each window's end (the next edge starts there).
    variable settle 0.02
}
set noise::root $root

proc noise::readfile {p} { set f [open $p r]; set t [read $f]; close $f; return $t }

# The rows of the table: a list of dicts cell kit in out. Each cell must be a logic cell of
# cells/cells.tsv that names the kit cell; a cell may appear once.
proc noise::table {path} {
    set rows [swelk::table::rows $path]
    if {[lindex $rows 0] ne {cell kit in out}} { error "$path: header '[join [lindex $rows 0] { }]', expected 'cell kit in out'" }
    set out {}
    set seen {}
    foreach r [swelk::table::records $path] {
        set c [dict get $r cell]
        foreach k {cell kit in out} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $r $k]]} { error "$path: row of $c: '$k' is '[dict get $r $k]'" }
        }
        if {$c in $seen} { error "$path: $c has two rows" }
        lappend seen $c
        if {[swelk::table::cell $c kind] ne "logic"} { error "$path: $c is not a logic cell of cells/cells.tsv" }
        if {[dict get $r kit] ni [swelk::table::cell $c kit]} {
            error "$path: $c is sized beside [swelk::table::cell $c kit] (cells/cells.tsv), not [dict get $r kit]"
        }
        lappend out $r
    }
    if {![llength $out]} { error "$path holds no cell" }
    return $out
}

proc noise::fmt {x} { return [format %.5g $x] }

# The input edge: a raised cosine, VDD (1 - cos(pi (t - t0) / L)) / 2 over its length L (0-100 %),
# whose 20-80 % time is L (acos(-0.6) - acos(0.6)) / pi; L (ns) for the 20-80 % time EDGE.
proc noise::edge_length {} {
    variable edge
    set pi [expr {acos(-1)}]
    return [expr {$edge * $pi / (acos(-0.6) - acos(0.6))}]
}

# The B-source expression (time in s) of the input: 0, rising from T1 (ns), VDD, falling from T2, 0.
proc noise::edges {vdd t1 t2 len} {
    set pi [format %.17g [expr {acos(-1)}]]
    set s {apply {x {format %.10g [expr {$x * 1e-9}]}}}
    set a [{*}$s $t1]; set b [{*}$s [expr {$t1 + $len}]]; set c [{*}$s $t2]; set d [{*}$s [expr {$t2 + $len}]]
    set l [{*}$s $len]
    return "time < $a ? 0 : time < $b ? $vdd * (1 - cos($pi * (time - $a) / $l)) / 2 : time < $c ? $vdd : time < $d ? $vdd * (1 + cos($pi * (time - $c) / $l)) / 2 : 0"
}

# One cell: the extracted NETLIST of NAME driven on pin IN, loaded on OUT. Returns a dict:
# peak_rise peak_fall (uA), q_rise q_fall (fC), by input edge; leak_share (the greatest share of a
# window's charge that the settled current would take over the window).
proc noise::measure {dir name netlist in out} {
    variable corner; variable edge; variable load; variable t1; variable window; variable tmax; variable settle
    if {![file isfile $netlist]} { error "$name: no netlist $netlist" }
    set pins [swelk::spice::subckt_pins $netlist $name]
    set map [dict create $in in $out out VDD vdd VSS vss]
    set conn {}
    foreach p $pins {
        if {![dict exists $map $p]} { error "$name: pin $p of $netlist is none of $in, $out, VDD, VSS" }
        lappend conn [dict get $map $p]
    }
    if {[llength $conn] != 4} { error "$name: $netlist has pins {$pins}, the bench drives $in, $out, VDD and VSS" }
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

proc noise::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} c]} { return "unknown (no git)" }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} s] && $s ne ""} { append c " (with uncommitted changes)" }
    return $c
}

proc noise::main {argv} {
    variable root; variable corner; variable edge; variable load; variable t1; variable window
    set build [expr {[info exists ::env(BUILD)] && $::env(BUILD) ne "" ? $::env(BUILD) : [file join $root build]}]
    set o [dict create out [file join $build noise noise.md] run [file join $build noise run] \
               table [file join $root cells noise.tsv] pexdir [file join $build pex] kitdir [file join $build pex_kit]]
    if {[llength $argv] % 2} { error "options come in pairs: $argv" }
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { error "unknown option -$k (known: [dict keys $o])" }
        dict set o $k $v
    }
    set rows [table [dict get $o table]]
    set fig [dict create]
    set share 0.0
    foreach r $rows {
        dict with r {}
        foreach {name net} [list $cell [file join [dict get $o pexdir] $cell ${cell}_pex.spice] \
                                 $kit [file join [dict get $o kitdir] $kit ${kit}_pex.spice]] {
            if {[dict exists $fig $name]} continue
            set m [measure [file join [dict get $o run] $name] $name $net $in $out]
            dict set fig $name $m
            set share [expr {max($share, [dict get $m leak_share])}]
            puts "noise: $name: input rising: peak [fmt [dict get $m peak_rise]] uA, charge [fmt [dict get $m q_rise]] fC; input falling: peak [fmt [dict get $m peak_fall]] uA, charge [fmt [dict get $m q_fall]] fC"
        }
    }
    set vdd [swelk::table::corner $corner vdd]
    set L {}
    lappend L "# Supply noise per input edge" ""
    lappend L "Swelk specification, §8.4 (supply noise) and §4 (\"sized beside\"): the peak current and the charge"
    lappend L "drawn from VDD on each input edge, for each cell of cells/noise.tsv and the kit cell it is sized"
    lappend L "beside. Made by make noise (tclsh scripts/noise/noise.tcl) at commit [commit]. Regenerate, never"
    lappend L "edit: make noise-update. Each figure is checked by the independent bench scripts/noise/check.tcl."
    lappend L "" "## Conditions" ""
    lappend L "- corner: $corner ([swelk::table::corner $corner mos], [swelk::table::corner $corner vdd] V, [swelk::table::corner $corner temp] C)"
    lappend L "- input edge: $edge ns (20-80 %): the Swelk specification's slew convention (§2), in which the block's 0.05 ns clock transition (§7) reaches a cell; a raised cosine, VDD (1 - cos(pi t / L)) / 2 over L = [fmt [edge_length]] ns (0-100 %), smooth where a linear ramp's corners would make the supply current jump"
    lappend L "- load: $load pF, a grounded capacitor on the output"
    lappend L "- netlists: the extracted RC netlists (Magic, the doubled coupling taken out, each net within 1 % of a plain C extraction): Swelk cells from make pex, kit cells extracted the same way from the kit's GDS into the build folder (make pex-kit)"
    lappend L "- window: each input edge's charge is taken from the start of its ramp to the start of the next ramp (or the end): $window ns; the input rises at $t1 ns and falls $window ns later"
    lappend L "- leakage: not taken out (the charge is all that VDD delivers in the window); the settled VDD current at a window's end, flowing for the whole window, would be at most [format %.2g [expr {100.0 * $share}]] % of that window's charge"
    lappend L "- peak: the greatest current out of the VDD source into the cell in the window"
    lappend L "" "## Figures" ""
    lappend L "| cell | input edge | peak current drawn from VDD (uA) | charge drawn from VDD (fC) |"
    lappend L "|---|---|---|---|"
    foreach name [dict keys $fig] {
        foreach e {rise fall} w {rising falling} {
            lappend L "| $name | $w | [fmt [dict get $fig $name peak_$e]] | [fmt [dict get $fig $name q_$e]] |"
        }
    }
    lappend L "" "## Swelk beside kit" ""
    lappend L "| cell | kit cell | input edge | peak ratio (Swelk / kit) | charge ratio (Swelk / kit) |"
    lappend L "|---|---|---|---|---|"
    foreach r $rows {
        dict with r {}
        foreach e {rise fall} w {rising falling} {
            # The ratios of the figures as printed, so that a reader's quotient gives the same digits.
            set pr [expr {[fmt [dict get $fig $cell peak_$e]] / [fmt [dict get $fig $kit peak_$e]]}]
            set qr [expr {[fmt [dict get $fig $cell q_$e]] / [fmt [dict get $fig $kit q_$e]]}]
            lappend L "| $cell | $kit | $w | [format %.4g $pr] | [format %.4g $qr] |"
        }
    }
    lappend L ""
    lappend L "Not judged: §8.4's targets (peak ratio at most 0.75, charge ratio at most 1.0, §10) are items of"
    lappend L "the latches and clock gates (noise.<cell>.peak and noise.<cell>.charge of the specification's item"
    lappend L "list). These inverters and buffers are reported beside their kit cells without a verdict."
    lappend L ""
    set out [dict get $o out]
    file mkdir [file dirname $out]
    set f [open $out w]; puts -nonewline $f [join $L "\n"]; close $f
    puts "noise: wrote $out"
}

if {[catch {noise::main $argv} err]} {
    puts stderr "noise: ERROR: $err"
    exit 1
}
