# Characterizer: writes the Liberty file of one corner (Swelk specification, §2, §5) from ngspice runs
# of the extracted netlists $BUILD/pex/<cell>/<cell>_pex.spice (specification §6.4).
#   tclsh scripts/liberty/characterize.tcl ?-cell CELL? ?-netlist FILE? ?-point SLEW LOAD? CORNER ?OUTFILE?
# OUTFILE defaults to $BUILD/liberty/<the corner's Liberty file, tech/corners.tsv>. Run folder:
# $BUILD/char/<corner>/<cell>/ (decks, logs, the kit's .spiceinit with one thread).
#   -cell CELL       characterize CELL alone: OUTFILE (then required) holds a library of that cell.
#   -part            with -cell: OUTFILE holds CELL's cell group alone, no library header (one job
#                    a cell and corner; scripts/liberty/merge.tcl joins the parts into the corner's
#                    file, equal to the one a run over every cell writes).
#   -netlist FILE    CELL's netlist is FILE instead of $BUILD/pex/<cell>/<cell>_pex.spice (needs
#                    -cell); its .subckt CELL pins are taken in its own order, as with the extraction.
#   -section NAME    with -cell of a latch and -part: run one section of its characterization
#                    (latch::sections in scripts/liberty/latch.tcl) and write its figures, a Tcl dict,
#                    to OUTFILE; one job a section, so that a latch's runs share the cores.
#   -sections DIR    with -cell of a latch and -part: write its cell group from the sections'
#                    figures DIR/<section>.dat (no run); equal to the group a whole-cell run writes.
#   -list-sections   with -cell of a latch: print its sections, one a line, and run nothing (takes
#                    no CORNER).
#   -point SLEW LOAD run the timing and power bench of CELL's arc at this one input slew (ns) and
#                    load (pF) alone (deck point.sp in the run folder) and print its figures, one
#                    "NAME VALUE" line each, in Liberty units; no Liberty file is written (needs
#                    -cell, takes no OUTFILE). For a latch, the clock arc's and each data pin's
#                    runs (decks point_<pin>.sp), each figure named <pin>_<figure>.
# Any ngspice run that fails, or any measurement missing from its log, fails the whole run (exit
# 1, no file written): a table point is never left out or filled in.
#
# Benches (all at the corner's models, supply and temperature):
# - Timing and power, one deck a (slew, load) point: the input is a linear ramp whose 20-80 % time
#   is the index slew (0-100 % in slew / 0.6), first rising, then falling once the output has
#   settled; the load is a capacitor from the output to ground. Delays at 50 % of VDD, transitions
#   20-80 %. Each edge's window runs from the start of its input ramp to the start of the next one
#   (or the end of the measurements). One step after that end the input has one more corner (a
#   breakpoint), and the stop time after it and ngspice's minbreak come from swelk::spice::tran,
#   which says why: without them a deck could stop with "Timestep too small". The output must have
#   settled to within 0.5 % of VDD of its rail at the end of each window, or the run is an error.
#   Each window's charges are taken less the static (leakage)
#   current: the settled current of the old state up to the output's 50 % crossing, of the new
#   state after it. Internal energy: swelk::liberty::internal_energy on the charges drawn from VDD
#   and sunk into VSS over the window. Input capacitance of an edge (Swelk specification, §6.6):
#   swelk::liberty::input_capacitance, 2 Q / VDD, on the charge Q that the input source delivers
#   (rise) or takes back (fall) from the start of its ramp to the input's 50 % crossing; the pin's
#   rise_capacitance and fall_capacitance are the means over all table points, its capacitance the
#   mean of the two (the kit's convention).
# - Leakage: a DC sweep of the input over its two states; the power that VDD and the input source
#   deliver. cell_leakage_power is the mean over the states (the kit's convention).
# - max_capacitance: swelk::liberty's rule (see max_cap_slew there), found by its find_maxcap:
#   secant steps on the load at the smallest index slew, at most max_steps runs, to within 0.01 %.
# - Latches (kind latch: swtspcn_1): the latch group, the clock arc, the data pins' arcs while
#   transparent, setup and hold tables, minimum pulse widths, the clock's power without an output
#   edge and leakage of every state, by the benches of scripts/liberty/latch.tcl (its header). Its
#   max_capacitance is found as for the logic cells, on the clock arc's output edges.
# - Tie cells (swtie): area, power pins, leakage (a DC point with VDD on, the outputs open) and
#   each output pin with its constant function ("1", "0"); no arc. Their DC levels are checked by
#   scripts/pex/tie_levels.tcl, not here.
# - Tap and fill cells: area, power pins and leakage (a DC point with VDD on) only. Their extracted
#   netlists hold capacitors only, some on a well that floats in the cell alone, so ngspice's DC
#   matrix is singular: its transient operating point (after failed gmin and source stepping) is
#   accepted for these decks alone (swelk::spice::run's OP_FALLBACK).
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::table
package require swelk::spice
package require swelk::liberty

proc fail {msg} { puts stderr "characterize: $msg"; exit 1 }

set usage "usage: tclsh scripts/liberty/characterize.tcl ?-cell CELL? ?-netlist FILE? ?-point SLEW LOAD? ?-part? ?-section NAME | -sections DIR? CORNER ?OUTFILE?"
set only ""
set given_netlist ""
set one_point {}
set part 0
set section ""
set sections_dir ""
set list_sections 0
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv opt]
    switch -- $opt {
        -cell { set argv [lassign $argv only] }
        -netlist { set argv [lassign $argv given_netlist] }
        -point { set argv [lassign $argv s l]; set one_point [list $s $l] }
        -part { set part 1 }
        -section { set argv [lassign $argv section] }
        -sections { set argv [lassign $argv sections_dir] }
        -list-sections { set list_sections 1 }
        default { fail "unknown option $opt; $usage" }
    }
}
if {$list_sections} {
    if {$only eq "" || [llength $argv]} { fail "-list-sections needs -cell and takes no CORNER" }
    source [file join $root scripts liberty latch.tcl]
    if {![dict exists $latch::cells $only]} { fail "-list-sections: $only is no latch of scripts/liberty/latch.tcl" }
    puts [join [latch::sections $only] "\n"]
    exit 0
}
if {[llength $argv] < 1 || [llength $argv] > 2} { fail $usage }
if {($section ne "" || $sections_dir ne "") && (!$part || ($section ne "" && $sections_dir ne ""))} {
    fail "-section and -sections each need -cell and -part, and not each other"
}
if {$given_netlist ne "" && $only eq ""} { fail "-netlist needs -cell" }
if {$part && ($only eq "" || [llength $one_point])} { fail "-part needs -cell and no -point" }
if {[llength $one_point] && ($only eq "" || [llength $argv] > 1)} { fail "-point needs -cell and takes no OUTFILE" }
foreach x $one_point {
    if {![string is double -strict $x] || $x <= 0} { fail "-point: '$x' is not a positive number" }
}
if {$only ne "" && ![llength $one_point] && [llength $argv] < 2} { fail "-cell needs an OUTFILE" }
if {$given_netlist ne "" && ![file isfile $given_netlist]} { fail "no netlist $given_netlist" }
set corner [lindex $argv 0]
if {[lsearch -exact [swelk::table::corners] $corner] < 0} { fail "no core corner '$corner' in tech/corners.tsv" }
if {![info exists ::env(BUILD)] || $::env(BUILD) eq ""} { fail "BUILD is not set" }
set build $::env(BUILD)
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $build liberty [swelk::table::corner $corner liberty]]}]

# The arcs of the logic cells: input, output, function, timing sense. A logic cell of cells/cells.tsv
# that is not here is an error, never a cell left out.
set arcs {
    swinv_1 {A Y "!A" negative_unate}
    swinv_4 {A Y "!A" negative_unate}
    swbuf_4 {A X "A" positive_unate}
}
# The constant outputs of the tie cells: pin, Liberty function.
set ties {
    swtie {HI "1" LO "0"}
}
set max_steps 8

set V [swelk::table::corner $corner vdd]

proc netlist {cell} {
    if {$cell eq $::only && $::given_netlist ne ""} { return [file normalize $::given_netlist] }
    set p [file join $::build pex $cell ${cell}_pex.spice]
    if {![file exists $p]} { fail "no extracted netlist $p (run make pex)" }
    return $p
}

# The instance line: the extracted .subckt's pins, in its order, on lower-case nets.
proc instance {cell} {
    set pins [swelk::spice::subckt_pins [netlist $cell] $cell]
    set nets {}
    foreach p $pins { lappend nets [string tolower $p] }
    return "X1 [join $nets { }] $cell"
}

proc num {x} { return [format %.6g $x] }

# The latches' benches (kind latch).
source [file join $root scripts liberty latch.tcl]
if {$section ne "" || $sections_dir ne ""} {
    if {![dict exists $latch::cells $only]} { fail "-section and -sections are for a latch of scripts/liberty/latch.tcl, not $only" }
    if {$section ne "" && $section ni [latch::sections $only]} { fail "latch $only has no section '$section' (its sections: [latch::sections $only])" }
}

# One (slew, load) point of a single-input arc. Returns a dict of the figures in Liberty units.
proc point {cell in out sense slew load tag} {
    global V corner
    set a [string tolower $in]
    set y [string tolower $out]
    set T [expr {$slew / 0.6}]
    # The largest time step: a twentieth of the input ramp, or swelk::spice's tmax where that is
    # less. With tmax alone (5 ps) a fast edge's supply current was under-sampled: swinv_4's
    # fall_power at 0.0186 ns and 0.001 pF came out 7 % low against the independent bench, and
    # within 0.1 % of a 0.5 ps run with T / 20.
    set step [expr {min($swelk::spice::tmax, $T / 20.0)}]
    set t1 0.2
    set W [expr {2.0 + 2.0 * $T + 60.0 * $load}]
    set t2 [expr {$t1 + $T + $W}]
    set tend [expr {$t2 + $T + $W}]
    set h [expr {$V / 2.0}]
    set lo [expr {0.2 * $V}]
    set hi [expr {0.8 * $V}]
    # Output edges: with a negative arc the output falls on the input's rise.
    if {$sense eq "negative_unate"} { set o1 FALL; set o2 RISE } else { set o1 RISE; set o2 FALL }
    set body {}
    lappend body ".include [netlist $cell]"
    lappend body "VDD vdd 0 $V" "VSS vss 0 0"
    lappend body "VA $a 0 PWL(0 0 [num $t1]n 0 [num [expr {$t1 + $T}]]n $V [num $t2]n $V [num [expr {$t2 + $T}]]n 0 [swelk::spice::tran_corner [num $tend] $step]n 0)"
    lappend body [instance $cell]
    lappend body "CL $y 0 [num $load]p"
    lappend body {*}[swelk::spice::tran [num $tend] $step]
    foreach {m e oe} [list 1 RISE $o1 2 FALL $o2] {
        lappend body ".measure tran d$m TRIG v($a) VAL=$h $e=1 TARG v($y) VAL=$h $oe=1"
        if {$oe eq "RISE"} {
            lappend body ".measure tran s$m TRIG v($y) VAL=$lo RISE=1 TARG v($y) VAL=$hi RISE=1"
        } else {
            lappend body ".measure tran s$m TRIG v($y) VAL=$hi FALL=1 TARG v($y) VAL=$lo FALL=1"
        }
    }
    foreach {m from to} [list 1 $t1 $t2 2 $t2 $tend] {
        foreach src {VDD VSS} {
            lappend body ".measure tran q[string tolower $src]$m INTEG i($src) FROM=[num $from]n TO=[num $to]n"
        }
        lappend body ".measure tran v$m FIND v($y) AT=[num $to]n"
    }
    # Static currents at the start of each window and at the end, and the output's 50 % crossing.
    foreach {m at} [list 0 $t1 1 $t2 2 $tend] {
        foreach src {VDD VSS} {
            lappend body ".measure tran i[string tolower $src]$m FIND i($src) AT=[num $at]n"
        }
    }
    lappend body ".measure tran x1 WHEN v($y)=$h $o1=1" ".measure tran x2 WHEN v($y)=$h $o2=1"
    # The charge the input source delivers from the start of its ramp to the input's 50 % crossing
    # (the middle of the ramp), on each edge.
    foreach {m from} [list 1 $t1 2 $t2] {
        lappend body ".measure tran qh$m INTEG i(VA) FROM=[num $from]n TO=[num [expr {$from + $T / 2.0}]]n"
    }
    set names {d1 s1 d2 s2 qvdd1 qvss1 v1 qvdd2 qvss2 v2 x1 x2 qh1 qh2
               ivdd0 ivss0 ivdd1 ivss1 ivdd2 ivss2}
    set r [swelk::spice::run [file join $::build char $corner $cell] $tag \
        [swelk::spice::deck $corner "$cell $in->$out slew $slew ns load $load pF" [join $body "\n"]] $names]
    # Settled: the output at the end of each window lies within 0.5 % of VDD of its rail.
    foreach {m oe} [list 1 $o1 2 $o2] {
        set rail [expr {$oe eq "RISE" ? $V : 0.0}]
        if {abs([dict get $r v$m] - $rail) > 0.005 * $V} {
            error "$tag: output not settled at the end of window $m ([dict get $r v$m] V)"
        }
    }
    # Each window's charges less the static (leakage) current: the settled current of the state
    # before the output's 50 % crossing and of the state after it.
    foreach {m from to} [list 1 $t1 $t2 2 $t2 $tend] {
        set x [expr {[dict get $r x$m] * 1e9}]
        if {$x <= $from || $x >= $to} { error "$tag: output crossing of window $m lies outside it" }
        foreach src {vdd vss} {
            set before [dict get $r i$src[expr {$m - 1}]]
            set after [dict get $r i$src$m]
            dict set r q$src$m [expr {[dict get $r q$src$m] - ($before * ($x - $from) + $after * ($to - $x)) * 1e-9}]
        }
    }
    set res [dict create]
    foreach {m oe} [list 1 $o1 2 $o2] {
        set edge [expr {$oe eq "RISE" ? "rise" : "fall"}]
        set d [expr {[dict get $r d$m] * 1e9}]
        set s [expr {[dict get $r s$m] * 1e9}]
        if {$d <= 0 || $s <= 0} { error "$tag: non-positive delay or transition ($d, $s ns)" }
        dict set res cell_$edge $d
        dict set res ${edge}_transition $s
        set qdd [expr {-[dict get $r qvdd$m] * 1e12}]
        set qss [expr {[dict get $r qvss$m] * 1e12}]
        dict set res ${edge}_power [swelk::liberty::internal_energy $qdd $qss $load $V]
    }
    # Input capacitance of each edge: from the charge delivered up to the input's 50 % crossing on
    # its rise (window 1), taken back up to it on its fall (window 2).
    dict set res cap_rise [swelk::liberty::input_capacitance [expr {-[dict get $r qh1] * 1e12}] $V]
    dict set res cap_fall [swelk::liberty::input_capacitance [expr {[dict get $r qh2] * 1e12}] $V]
    return $res
}

# Leakage of each input state (pW): {when value ...}.
proc leakage {cell in out sense} {
    global V corner
    set a [string tolower $in]
    set body [list ".include [netlist $cell]" "VDD vdd 0 $V" "VSS vss 0 0" "VA $a 0 0" [instance $cell] \
        ".dc VA 0 $V $V" \
        ".measure dc idd0 FIND i(VDD) AT=0" ".measure dc ia0 FIND i(VA) AT=0" \
        ".measure dc idd1 FIND i(VDD) AT=$V" ".measure dc ia1 FIND i(VA) AT=$V"]
    set r [swelk::spice::run [file join $::build char $corner $cell] leakage \
        [swelk::spice::deck $corner "$cell leakage" [join $body "\n"]] {idd0 ia0 idd1 ia1}]
    set p0 [expr {-$V * [dict get $r idd0] * 1e12}]
    set p1 [expr {-$V * ([dict get $r idd1] + [dict get $r ia1]) * 1e12}]
    if {$sense eq "negative_unate"} {
        return [list "!$in&$out" $p0 "$in&!$out" $p1]
    }
    return [list "!$in&!$out" $p0 "$in&$out" $p1]
}

proc plain_leakage {cell} {
    global V corner
    set body [list ".include [netlist $cell]" "VDD vdd 0 $V" "VSS vss 0 0" [instance $cell] \
        ".dc VDD 0 $V $V" ".measure dc idd FIND i(VDD) AT=$V"]
    set r [swelk::spice::run [file join $::build char $corner $cell] leakage \
        [swelk::spice::deck $corner "$cell leakage" [join $body "\n"]] {idd} 1]
    return [expr {-$V * [dict get $r idd] * 1e12}]
}

# The output transitions {rise fall} at LOAD and the smallest index slew (max_capacitance search).
proc maxcap_point {cell in out sense load} {
    set r [point $cell $in $out $sense [lindex $swelk::liberty::slews 0] $load "maxcap_[incr ::maxcap_runs]"]
    return [list [dict get $r rise_transition] [dict get $r fall_transition]]
}
set maxcap_runs 0

proc arc_cell {cell} {
    global corner
    lassign [dict get $::arcs $cell] in out function sense
    set mc [swelk::liberty::num [swelk::liberty::find_maxcap [list maxcap_point $cell $in $out $sense] $::max_steps]]
    set slews $swelk::liberty::slews
    set loads [swelk::liberty::load_index $mc]
    set tabs [dict create]
    set caps_r {}; set caps_f {}
    set i 0
    foreach s $slews {
        set rows [dict create]
        set j 0
        foreach c $loads {
            set r [point $cell $in $out $sense $s $c "p${i}_$j"]
            foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                dict lappend rows $t [dict get $r $t]
            }
            lappend caps_r [dict get $r cap_rise]
            lappend caps_f [dict get $r cap_fall]
            incr j
        }
        dict for {t row} $rows { dict lappend tabs $t $row }
        incr i
    }
    set d [dict create name $cell input $in output $out function $function sense $sense \
        area [expr {[swelk::liberty::cell_width [file join $::build cells $cell layout $cell.mag]] * [swelk::table::t row_height]}] \
        leakage [leakage $cell $in $out $sense] \
        cap_rise [swelk::liberty::mean $caps_r] cap_fall [swelk::liberty::mean $caps_f] \
        maxcap $mc slews $slews loads $loads]
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set d $t [dict get $tabs $t]
    }
    return [swelk::liberty::arc_cell $d]
}

set cells {}
foreach c [swelk::table::cells] {
    if {$only eq "" || [dict get $c cell] eq $only} { lappend cells $c }
}
if {$only ne "" && ![llength $cells]} { fail "no cell $only in cells/cells.tsv" }

# One point of one arc: its figures, printed.
if {[llength $one_point]} {
    set c [lindex $cells 0]
    if {[dict get $c kind] eq "latch"} {
        if {![dict exists $latch::cells $only]} { fail "-point: latch $only is not described in scripts/liberty/latch.tcl" }
        lassign $one_point s l
        if {[catch {latch::point $only $s $l} r]} { fail "$corner: $only: $r" }
        puts "characterize: $corner: $only, every arc, slew $s ns load $l pF"
        dict for {k v} $r { puts "$k [num $v]" }
        exit 0
    }
    if {[dict get $c kind] ne "logic" || ![dict exists $arcs $only]} { fail "-point: $only has no arc" }
    lassign [dict get $arcs $only] in out_pin function sense
    lassign $one_point s l
    if {[catch {point $only $in $out_pin $sense $s $l point} r]} { fail "$corner: $only: $r" }
    puts "characterize: $corner: $only $in->$out_pin slew $s ns load $l pF"
    dict for {k v} $r { puts "$k [num $v]" }
    exit 0
}

set t0 [clock milliseconds]
set parts [list [swelk::liberty::header $corner]]
foreach c $cells {
    set cell [dict get $c cell]
    switch -- [dict get $c kind] {
        logic {
            if {![dict exists $arcs $cell]} { fail "logic cell $cell has no arc in scripts/liberty/characterize.tcl" }
            if {[catch {arc_cell $cell} txt]} { fail "$corner: $cell: $txt" }
        }
        latch {
            if {![dict exists $latch::cells $cell]} { fail "latch $cell is not described in scripts/liberty/latch.tcl" }
            if {$section ne ""} {
                # One section: its figures to OUTFILE, and nothing else. A constraint section reads
                # the pulses section's figures beside OUTFILE (latch::widths).
                set latch::partsdir [file dirname [file normalize $out]]
                if {[catch {latch::section $cell $section} fig]} { fail "$corner: $cell: $fig" }
                file mkdir [file dirname $out]
                set f [open $out.tmp w]; puts $f $fig; close $f
                file rename -force $out.tmp $out
                puts "characterize: $corner: $cell section $section done ([expr {([clock milliseconds] - $t0) / 1000}] s); wrote $out"
                exit 0
            }
            if {$sections_dir ne ""} {
                if {[catch {
                    set secs [dict create]
                    foreach n [latch::sections $cell] {
                        set fn [file join $sections_dir $n.dat]
                        if {![file isfile $fn]} { error "no figures of section $n ($fn)" }
                        set f [open $fn r]; set fig [string trim [read $f]]; close $f
                        if {[catch {dict size $fig}] || ![dict size $fig]} { error "$fn is not a section's figures" }
                        dict set secs $n $fig
                    }
                    latch::assemble $cell $secs
                } txt]} { fail "$corner: $cell: $txt" }
            } elseif {[catch {latch::cell $cell} txt]} { fail "$corner: $cell: $txt" }
        }
        tie {
            if {![dict exists $ties $cell]} { fail "tie cell $cell has no outputs in scripts/liberty/characterize.tcl" }
            if {[catch {
                set area [expr {[swelk::liberty::cell_width [file join $build cells $cell layout $cell.mag]] * [swelk::table::t row_height]}]
                swelk::liberty::tie_cell $cell $area [plain_leakage $cell] [dict get $ties $cell]
            } txt]} { fail "$corner: $cell: $txt" }
        }
        tap - fill {
            if {[catch {
                set area [expr {[swelk::liberty::cell_width [file join $build cells $cell layout $cell.mag]] * [swelk::table::t row_height]}]
                swelk::liberty::plain_cell $cell $area [plain_leakage $cell]
            } txt]} { fail "$corner: $cell: $txt" }
        }
        default { fail "cell $cell: unknown kind [dict get $c kind]" }
    }
    lappend parts $txt
    puts "characterize: $corner: $cell done ([expr {([clock milliseconds] - $t0) / 1000}] s)"
}
if {$part} {
    set parts [lrange $parts 1 end]
} else {
    lappend parts "\}" ""
}
file mkdir [file dirname $out]
set tmp $out.tmp
set f [open $tmp w]
puts -nonewline $f [join $parts "\n"]
close $f
file rename -force $tmp $out
puts "characterize: $corner: wrote $out"
