# Writes a cell's datasheet (Swelk specification, §4 "sized beside", §5): function, pins, area, and
# at each corner the input capacitance, delays, transitions, internal energy and leakage of the
# Swelk cell beside those of the kit cell it is sized beside, at the same corner, slew and load.
#
#   tclsh scripts/datasheet/write.tcl -cell CELL -out FILE ?-libdir DIR? ?-noise FILE? ?-dynhold FILE?
#
# Swelk figures: the committed Liberty files (liberty/<file of the corner table>, or DIR/<same name>
# with -libdir). Kit figures: the kit's Liberty of the same corner name under $PDK_ROOT, looked up
# bilinearly at the Swelk reference point (bench/reference.tsv), as a timing tool would. Each figure
# names its run: the command that made it and the commit. Supply noise (§8.4, §4): the figures of
# the committed supply-noise report (reports/noise.md, or FILE with -noise) for a cell that has a
# row in cells/noise.tsv, beside its kit cell's (a latch's per clock edge and cycle, with the
# report's verdicts on its two targets); for any other cell the datasheet says that it is
# not measured, and why. scripts/datasheet/check.tcl checks a datasheet against the Liberty files
# and the report.
# A latch (kind latch) is set beside a kit latch, pin by pin through the two latch groups: the
# enable beside the kit's enable (CLK beside GATE), each data pin beside the kit's data pin (A and B
# beside D); its rows: area, each input's capacitance, the clock's arc (delays and transitions,
# rising and falling), each data pin's rising arc (a falling A & B while CLK = 1 makes no output
# edge in swtspcn_1, so no falling data arc is shown), each setup and hold constraint at the
# reference slew on both pins, the clock's minimum pulse widths, leakage. A kit figure that the
# kit's Liberty does not hold is written "none". Dynamic hold (§5): the figures of the committed
# dynamic-hold report (reports/dynamic_hold.md, or FILE with -dynhold) for the cell it measures.
# Exit 1 with a message on any error.
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]

proc fmt {x} { return [format %.5g $x] }

# The supply-noise report's figures of CELL and of the kit cell that cells/noise.tsv sizes it beside:
# a dict with kit, commit (the commit that made the report), conditions (its corner, input edge and
# load lines), rows (a list of {label unit swelk kit ratio}, the figures as the report prints them);
# "" when the table has no row for CELL. A cell of the table missing from the report is an error.
proc noise_figures {cell path} {
    set row ""
    foreach r [swelk::table::records [file join [bench::root] cells noise.tsv]] {
        if {[dict get $r cell] eq $cell} { set row $r }
    }
    if {$row eq ""} { return "" }
    set kit [dict get $row kit]
    set sec ""; set head ""; set conds {}; set fig [dict create]; set rat [dict create]
    foreach l [split [bench::readfile $path] "\n"] {
        if {[regexp {^## (.*)$} $l -> sec]} continue
        if {$sec eq ""} { append head "$l "; continue }
        if {$sec eq "Conditions" && [regexp {^- (corner|input edge|load): } $l]} { lappend conds $l; continue }
        if {![regexp {^\|(.*)\|\s*$} $l -> cols]} continue
        set c [lmap x [split $cols |] {string trim $x}]
        if {$sec eq "Figures" && [llength $c] == 4} { dict set fig [lindex $c 0] [lindex $c 1] [lrange $c 2 3] }
        if {$sec eq "Swelk beside kit" && [llength $c] == 5} { dict set rat [lindex $c 0]/[lindex $c 1] [lindex $c 2] [lrange $c 3 4] }
    }
    if {![regexp {at commit ([0-9a-f]{7,40})} $head -> commit]} { error "$path names no commit" }
    if {[llength $conds] != 3} { error "$path: [llength $conds] of its corner, input edge and load lines" }
    if {[swelk::table::cell $cell kind] eq "latch"} { return [noise_latch $cell $kit $path $commit $conds] }
    set rows {}
    foreach e {rising falling} {
        foreach n [list $cell $kit] {
            if {![dict exists $fig $n $e]} { error "$path has no figures of $n, input $e (make noise-update)" }
        }
        if {![dict exists $rat $cell/$kit $e]} { error "$path has no ratio of $cell to $kit, input $e (make noise-update)" }
        foreach k {0 1} label [list "peak current drawn from VDD, input $e" "charge drawn from VDD, input $e"] unit {uA fC} {
            lappend rows [list $label $unit [lindex [dict get $fig $cell $e] $k] [lindex [dict get $fig $kit $e] $k] [lindex [dict get $rat $cell/$kit $e] $k]]
        }
    }
    return [dict create kit $kit commit $commit conditions $conds rows $rows]
}

# A latch's supply-noise figures (per clock edge and cycle, and its two targets) from the report
# PATH: the dict of noise_figures, with latch 1, the latch's conditions lines added to conditions,
# and targets (a list of {item greatest at limit verdict}).
proc noise_latch {cell kit path commit conds} {
    set cycles {"switches 0 to 1" "steady at 1" "switches 1 to 0" "steady at 0"}
    set sec ""; set fig [dict create]; set rat [dict create]; set tgt [dict create]
    foreach l [split [bench::readfile $path] "\n"] {
        if {[regexp {^## (.*)$} $l -> sec]} continue
        if {$sec eq "Conditions" && [regexp {^- (clock edge|latch pins|latch cycles|latch windows): } $l]} { lappend conds $l; continue }
        if {![regexp {^\|(.*)\|\s*$} $l -> cols]} continue
        set c [lmap x [split $cols |] {string trim $x}]
        if {$sec eq "Latch figures" && [llength $c] == 5} { dict set fig [lindex $c 0] [lindex $c 1],[lindex $c 2] [lrange $c 3 4] }
        if {$sec eq "Latches beside kit" && [llength $c] == 6} { dict set rat [lindex $c 0]/[lindex $c 1] [lindex $c 2],[lindex $c 3] [lrange $c 4 5] }
        if {$sec eq "Targets" && [llength $c] == 7} { dict set tgt [lindex $c 0] [list [lindex $c 3] [lindex $c 4] [lindex $c 5] [lindex $c 6]] }
    }
    if {[llength $conds] != 7} { error "$path: [expr {[llength $conds] - 3}] of its clock edge, latch pins, latch cycles and latch windows lines" }
    set rows {}
    foreach e {rising falling} {
        foreach q $cycles {
            foreach n [list $cell $kit] {
                if {![dict exists $fig $n $e,$q]} { error "$path has no figures of $n, clock $e, $q (make noise-update)" }
            }
            if {![dict exists $rat $cell/$kit $e,$q]} { error "$path has no ratio of $cell to $kit, clock $e, $q (make noise-update)" }
            foreach k {0 1} label [list "peak current drawn from VDD, clock $e, $q" "charge drawn from VDD, clock $e, $q"] unit {uA fC} {
                lappend rows [list $label $unit [lindex [dict get $fig $cell $e,$q] $k] [lindex [dict get $fig $kit $e,$q] $k] [lindex [dict get $rat $cell/$kit $e,$q] $k]]
            }
        }
    }
    set targets {}
    foreach w {peak charge} {
        set item noise.$cell.$w
        if {![dict exists $tgt $item]} { error "$path has no Targets row of $item (make noise-update)" }
        lappend targets [list $item {*}[dict get $tgt $item]]
    }
    return [dict create kit $kit commit $commit conditions $conds rows $rows latch 1 targets $targets]
}

# Git facts for the run notes.
proc lib_commit {path} {
    set rel [string range [file normalize $path] [string length [bench::root]/] end]
    if {[string first [bench::root] [file normalize $path]] != 0} { return "not in the repository" }
    if {[catch {exec git -C [bench::root] log -1 --format=%h -- $rel} c] || $c eq ""} { return "none yet (not committed)" }
    if {![catch {exec git -C [bench::root] status --porcelain -- $rel} s] && $s ne ""} { append c ", with uncommitted changes" }
    return $c
}

# The figures of one Liberty cell at (slew, load): a list of {key label unit value}. The keys are
# what scripts/datasheet/check.tcl reads back.
proc figures {lc kind slew load} {
    set out {}
    if {$kind eq "logic"} {
        foreach pin [bench::lib::groups $lc pin] {
            set p [lindex [bench::lib::args $pin] 0]
            if {[bench::lib::attr $pin direction] eq "input"} {
                lappend out [list cap:$p "$p input capacitance" pF [bench::lib::attr $pin capacitance]]
            }
        }
        foreach pin [bench::lib::groups $lc pin] {
            set y [lindex [bench::lib::args $pin] 0]
            foreach t [bench::lib::groups $pin timing] {
                set a [bench::lib::attr $t related_pin]
                foreach {tb label} {cell_rise "delay, output rising" cell_fall "delay, output falling"
                                    rise_transition "output transition, rising" fall_transition "output transition, falling"} {
                    lappend out [list $tb:$a:$y "$a->$y $label ($tb)" ns [bench::lib::lookup [bench::lib::table [bench::lib::group $t $tb]] $slew $load]]
                }
                # How far apart the two delays are (what a clock tree's duty cycle sees).
                set dr [bench::lib::lookup [bench::lib::table [bench::lib::group $t cell_rise]] $slew $load]
                set df [bench::lib::lookup [bench::lib::table [bench::lib::group $t cell_fall]] $slew $load]
                lappend out [list skew:$a:$y "$a->$y delay, rising minus falling (cell_rise - cell_fall)" ns [expr {$dr - $df}]]
            }
            foreach t [bench::lib::groups $pin internal_power] {
                set a [bench::lib::attr $t related_pin]
                foreach {tb label} {rise_power "internal energy, output rising" fall_power "internal energy, output falling"} {
                    lappend out [list $tb:$a:$y "$a->$y $label ($tb)" pJ [bench::lib::lookup [bench::lib::table [bench::lib::group $t $tb]] $slew $load]]
                }
            }
        }
    }
    set label [expr {$kind eq "logic" ? "leakage, mean of the input states (cell_leakage_power)" : "leakage (cell_leakage_power)"}]
    lappend out [list leakage $label pW [bench::lib::attr $lc cell_leakage_power]]
    return $out
}

# A latch's pins: {enable data-pins output} of its latch group (data_in an AND of pins or one pin).
proc latch_pins {lc} {
    set lg [bench::lib::group $lc latch]
    set en [string trim [bench::lib::attr $lg enable] "\" "]
    set din [string trim [bench::lib::attr $lg data_in] "\" ()"]
    set data [lmap p [split [string map {" " "" "(" "" ")" ""} $din] &] {set p}]
    set iq [lindex [bench::lib::args $lg] 0]
    set out ""
    foreach p [bench::lib::groups $lc pin] {
        if {[bench::lib::attr $p direction] eq "output" && [string trim [bench::lib::attr $p function] "\" "] eq $iq} { set out [lindex [bench::lib::args $p] 0] }
    }
    if {$out eq ""} { error "Liberty: [bench::lib::args $lc] has no output of its latch's $iq" }
    return [list $en $data $out]
}

# The pin map of a Swelk latch SLC onto a kit latch KC: Swelk pin -> kit pin.
proc latch_map {slc kc} {
    lassign [latch_pins $slc] en data out
    lassign [latch_pins $kc] ken kdata kout
    if {[llength $kdata] != 1} { error "the kit latch has data_in of [llength $kdata] pins, one expected" }
    set m [dict create $en $ken $out $kout]
    foreach d $data { dict set m $d [lindex $kdata 0] }
    return $m
}

# The rows of a latch's datasheet, from the Swelk cell SLC: a list of {key label unit}.
proc latch_rows {slc} {
    lassign [latch_pins $slc] en data out
    set rows {}
    foreach p [list $en {*}$data] { lappend rows [list cap:$p "$p input capacitance" pF] }
    foreach {tb label} {cell_rise "delay, output rising" cell_fall "delay, output falling"
                        rise_transition "output transition, rising" fall_transition "output transition, falling"} {
        lappend rows [list $tb:$en:$out "$en->$out $label ($tb)" ns]
    }
    foreach d $data {
        foreach {tb label} {cell_rise "delay, output rising" rise_transition "output transition, rising"} {
            lappend rows [list $tb:$d:$out "$d->$out $label, $en = 1 ($tb)" ns]
        }
    }
    foreach d $data {
        foreach t [bench::lib::groups [bench::lib::pin $slc $d] timing] {
            set tt [bench::lib::attr $t timing_type]
            if {![regexp {^(setup|hold)_(rising|falling)$} $tt -> kind edge]} continue
            foreach tb {rise_constraint fall_constraint} e {rising falling} {
                if {![llength [bench::lib::groups $t $tb]]} continue
                set word [expr {$kind eq "setup" ? "setup to" : "hold after"}]
                lappend rows [list con:$tt:$tb:$d "$d $word $en $edge, $d $e ($tt $tb)" ns]
            }
        }
    }
    lappend rows [list mpw:high "$en minimum pulse width, high (min_pulse_width_high)" ns]
    lappend rows [list mpw:low "$en minimum pulse width, low (min_pulse_width_low)" ns]
    lappend rows [list leakage "leakage, mean of the input states (cell_leakage_power)" pW]
    return $rows
}

# One-dimensional look-up (a table with index_1 only), linear; outside the index is an error.
proc lookup1 {g x} {
    set i1 [bench::lib::numbers [bench::lib::attr $g index_1]]
    set v {}
    foreach r [bench::lib::attr $g values] { lappend v {*}[bench::lib::numbers $r] }
    if {[llength $v] != [llength $i1]} { error "Liberty: a one-dimensional table with [llength $v] values for [llength $i1] indices" }
    for {set k 0} {$k < [llength $i1] - 1} {incr k} {
        set a [lindex $i1 $k]; set b [lindex $i1 [expr {$k + 1}]]
        if {$x >= $a && $x <= $b} { return [expr {[lindex $v $k] + ([lindex $v [expr {$k + 1}]] - [lindex $v $k]) * ($x - $a) / ($b - $a)}] }
    }
    error "Liberty: $x lies outside the index [join $i1 {, }]"
}

# The value of row KEY of a latch cell LC (Swelk or kit, with MAP from Swelk pins to LC's; empty for
# the Swelk cell) at (SLEW, LOAD): a number, or "none" when LC's Liberty has no such figure.
proc latch_value {lc key slew load map} {
    set pin [list apply {{map p} { expr {[dict size $map] ? [dict get $map $p] : $p} }} $map]
    set f [split $key :]
    switch -glob -- $key {
        area { return [bench::lib::attr $lc area] }
        leakage { return [bench::lib::attr $lc cell_leakage_power] }
        cap:* { return [bench::lib::attr [bench::lib::pin $lc [{*}$pin [lindex $f 1]]] capacitance] }
        con:* {
            lassign $f - tt tb d
            set ts {}
            foreach t [bench::lib::groups [bench::lib::pin $lc [{*}$pin $d]] timing] {
                if {[bench::lib::has_attr $t timing_type] && [bench::lib::attr $t timing_type] eq $tt} { lappend ts $t }
            }
            if {![llength $ts]} { return none }
            if {[llength $ts] > 1} { error "Liberty: [llength $ts] $tt groups on [{*}$pin $d]" }
            set g [bench::lib::groups [lindex $ts 0] $tb]
            if {![llength $g]} { return none }
            return [bench::lib::lookup [bench::lib::table [lindex $g 0]] $slew $slew]
        }
        mpw:* {
            lassign [latch_pins $lc] en
            set pg [bench::lib::pin $lc $en]
            set a min_pulse_width_[lindex $f 1]
            if {[bench::lib::has_attr $pg $a]} { return [bench::lib::attr $pg $a] }
            # The kit's form: a timing group of type min_pulse_width; rise_constraint the high pulse.
            foreach t [bench::lib::groups $pg timing] {
                if {[bench::lib::has_attr $t timing_type] && [bench::lib::attr $t timing_type] eq "min_pulse_width"} {
                    set g [bench::lib::groups $t [expr {[lindex $f 1] eq "high" ? "rise_constraint" : "fall_constraint"}]]
                    if {[llength $g]} { return [lookup1 [lindex $g 0] $slew] }
                }
            }
            return none
        }
        default {
            lassign $f tb a y
            set t [bench::lib::timing $lc [{*}$pin $y] [{*}$pin $a]]
            return [bench::lib::lookup [bench::lib::table [bench::lib::group $t $tb]] $slew $load]
        }
    }
}

# The dynamic-hold report's figures of CELL: a dict with commit, netlist (its netlist line), rows (a
# list of {label unit value case}); "" when the report measures another cell.
proc dynhold_figures {cell path} {
    set text [bench::readfile $path]
    if {![regexp -line {^# Dynamic hold of (\S+)$} $text -> rc]} { error "$path has no title naming its cell" }
    if {$rc ne $cell} { return "" }
    if {![regexp {Made by tclsh scripts/bench/dynamic_hold\.tcl \([^)]*\) at\s+commit ([0-9a-f]{7,40})} $text -> commit]} { error "$path names no command and commit" }
    if {![regexp -line {^- netlist: (.*)$} $text -> net]} { error "$path names no netlist" }
    if {![regexp -line {^- corner: (.*)$} $text -> corner]} { error "$path names no corner" }
    set rows {}
    foreach {re label unit} {
        {^\| dynamic hold time \(ns\), the least of the cases \| (.+) \| (.+) \|$} "dynamic hold time, the least of the report's cases" ns
        {^\| lowest clock rate that follows, 50 % duty \(Hz\) \| (.+) \| (.+) \|$} "lowest clock rate that follows, 50 % duty" Hz
    } {
        if {![regexp -line $re $text -> v c]} { error "$path has no figure '$label'" }
        lappend rows [list $label $unit $v $c]
    }
    return [dict create commit $commit netlist $net corner $corner rows $rows]
}

proc main {argv} {
    set o [bench::opts $argv [dict create cell "" out "" libdir "" noise "" dynhold ""]]
    set cell [dict get $o cell]
    if {$cell eq "" || [dict get $o out] eq ""} { error "usage: datasheet.tcl -cell CELL -out FILE ?-libdir DIR? ?-noise FILE? ?-dynhold FILE?" }
    set kind [swelk::table::cell $cell kind]
    # The kit cells it is sized beside: one, two (swtie: sg13g2_tiehi and sg13g2_tielo) or none.
    set kits [swelk::table::cell $cell kit]
    if {$kits eq "none"} { set kits {} }
    set corners [swelk::table::corners]
    set head [bench::commit]
    set cmd "make datasheet (tclsh scripts/datasheet/write.tcl -cell $cell)"
    set L {}
    lappend L "# $cell" ""
    lappend L "Swelk datasheet of $cell (Swelk specification, §4 and §5). Written by $cmd at commit $head;"
    lappend L "every figure below is read from a Liberty file named in the Runs section, and"
    lappend L "scripts/datasheet/check.tcl checks each one against that file. Regenerate, never edit: make datasheet-update."
    lappend L ""
    # Function and pins, from the first corner's Liberty and the hand schematic.
    set first [lindex $corners 0]
    set lpath [file join [expr {[dict get $o libdir] ne "" ? [dict get $o libdir] : [file join [bench::root] liberty]}] [swelk::table::corner $first liberty]]
    set lc [bench::lib::cell [bench::lib::read $lpath] $cell]
    lappend L "## Function" ""
    switch -- $kind {
        latch {
            foreach pin [bench::lib::groups $lc pin] {
                if {[bench::lib::has_attr $pin function]} {
                    lappend L "[lindex [bench::lib::args $pin] 0] = [bench::lib::attr $pin function] (Liberty function)"
                }
            }
            set lg [bench::lib::group $lc latch]
            lappend L "" "[join [bench::lib::args $lg] {, }]: a latch, enable [bench::lib::attr $lg enable], data [bench::lib::attr $lg data_in] (Liberty latch group): transparent while [bench::lib::attr $lg enable] = 1."
            if {$cell eq "swtspcn_1"} {
                lappend L "" "What the circuit does (and the Verilog model states): at the opening (rising) edge of CLK, Q takes"
                lappend L "A & B; while CLK = 1 a rising A & B is followed, a falling one is not (the logic unit is"
                lappend L "precharged while CLK = 0 and can only discharge while CLK = 1: Q stays 1 until the next opening"
                lappend L "edge); while CLK = 0, Q holds. A falling A & B must therefore be settled before the opening edge,"
                lappend L "a rising one before the closing (falling) edge less the setup time."
            }
        }
        logic - tie {
            foreach pin [bench::lib::groups $lc pin] {
                if {[bench::lib::has_attr $pin function]} {
                    lappend L "[lindex [bench::lib::args $pin] 0] = [bench::lib::attr $pin function] (Liberty function)"
                }
            }
        }
        tap { lappend L "No logic: well and substrate taps only (an ntap1 strip on VDD, a ptap1 ring on VSS)." }
        fill { lappend L "No logic: a fill (spacer) cell that carries the rails across a gap in a row." }
    }
    lappend L "" "## Pins" "" "| pin | direction |" "|---|---|"
    foreach pin [bench::lib::groups $lc pin] {
        lappend L "| [lindex [bench::lib::args $pin] 0] | [bench::lib::attr $pin direction] |"
    }
    foreach p [bench::subckt_pins [file join [bench::root] cells $cell $cell.cdl] $cell] {
        if {$p in {VDD VSS}} { lappend L "| $p | supply ([expr {$p eq "VDD" ? "power" : "ground"}]) |" }
    }
    lappend L ""
    if {![llength $kits]} {
        lappend L "Sized beside: no kit cell. The kit has no cell of this kind (Swelk specification, §4), so this"
        lappend L "datasheet gives Swelk's figures alone."
    } else {
        lappend L "Sized beside: [join [lmap k $kits {string cat "the kit's " $k}] { and }], at the same corner[expr {$kind in {logic latch} ? ", input slew and load" : ""}]."
        if {$kind eq "latch"} {
            set kc0 [bench::lib::read_cell [bench::kit_liberty_path [lindex $corners 0]] [lindex $kits 0]]
            set m [latch_map $lc $kc0]
            set pairs [lmap k [dict keys $m] {string cat "$k beside [dict get $m $k]"}]
            lappend L "" "The kit's pins are named otherwise; the two latch groups pair them: [join $pairs {, }]. Each row"
            lappend L "names Swelk's pins; the kit's column gives the paired pin's figure (A and B share the kit's one"
            lappend L "data pin D: the kit latch has one data input where $cell has the AND of two)."
            lappend L "" "The two columns come from two characterizations: Swelk's from its own (README, Liberty entry"
            lappend L "types), while the kit's Liberty does not say how its figures were measured; the kit's column is"
            lappend L "a reference, not a measurement under Swelk's bench. Constraints are read at the reference"
            lappend L "slew on both the constrained and the related pin; a kit figure its Liberty lacks is \"none\"."
            lappend L "No row gives a data pin's falling arc: in $cell a falling A & B while CLK = 1 makes no output edge."
        }
        if {$kind eq "tie"} {
            lappend L "The kit has one tie cell for each level; $cell holds both, so it stands beside the two."
        }
        if {$kind eq "logic"} {
            lappend L ""
            lappend L "The two columns come from two characterizations. Swelk's input capacitance is the load the"
            lappend L "pin puts on its driver: 2 Q / VDD with Q the charge drawn from the input up to its 50 %"
            lappend L "crossing, averaged over the table's points (README, Liberty entry types), and its internal"
            lappend L "energy is the supply charge less the load's; the kit's Liberty does not say how its figures"
            lappend L "were measured. The kit's column is therefore a reference, not a measurement under Swelk's bench."
        }
    }
    lappend L ""
    set runs {}
    set n 0
    foreach corner $corners {
        set name [swelk::table::corner $corner liberty]
        set lpath [file join [expr {[dict get $o libdir] ne "" ? [dict get $o libdir] : [file join [bench::root] liberty]}] $name]
        set lc [bench::lib::cell [bench::lib::read $lpath] $cell]
        set shown [expr {[dict get $o libdir] ne "" ? $lpath : "liberty/$name"}]
        set rs [incr n]
        if {[dict get $o libdir] ne ""} {
            lappend runs "\[$rs\] Swelk, $corner: $shown, given by -libdir (not the committed Liberty) to $cmd at commit $head; its last commit: [lib_commit $lpath]."
        } else {
            lappend runs "\[$rs\] Swelk, $corner: $shown, made by make liberty (tclsh scripts/liberty/characterize.tcl $corner); its last commit: [lib_commit $lpath]."
        }
        if {$kind in {logic latch}} {
            lassign [bench::refpoint $lc] slew load
        } else {
            set slew ""; set load ""
        }
        set kfs {}
        if {$kind eq "latch"} {
            set sf {}
            foreach r [latch_rows $lc] {
                lassign $r key label unit
                if {$key eq "area"} continue
                lappend sf [list $key $label $unit [latch_value $lc $key $slew $load {}]]
            }
        } else {
            set sf [figures $lc $kind $slew $load]
        }
        if {[llength $kits]} {
            set kpath [bench::kit_liberty_path $corner]
            foreach kit $kits {
                set kc [bench::lib::read_cell $kpath $kit]
                if {$kind eq "latch"} {
                    set map [latch_map $lc $kc]
                    lappend kfs [lmap r $sf {list [lindex $r 0] {} {} [latch_value $kc [lindex $r 0] $slew $load $map]}]
                } else {
                    lappend kfs [figures $kc $kind $slew $load]
                }
            }
            set rk [incr n]
            lappend runs "\[$rk\] Kit, $corner: \$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[file tail $kpath], [expr {[llength $kits] > 1 ? "cells" : "cell"}] [join $kits { and }], read by $cmd at commit $head[expr {$kind in {logic latch} ? "; tables looked up bilinearly at the Swelk reference point" : ""}]."
        }
        lappend L "## Corner $corner: [swelk::table::corner $corner mos], [swelk::table::corner $corner vdd] V, [swelk::table::corner $corner temp] C" ""
        if {$kind in {logic latch}} {
            lappend L "Input slew $slew ns (20-80 %), load $load pF: the reference point of bench/reference.tsv, a point of the Swelk tables." ""
        } else {
            lappend L "No input pin: no capacitance, delay, transition or internal energy figures." ""
        }
        set area_s [bench::lib::attr $lc area]
        if {[llength $kits]} {
            lappend L "| figure | unit | $cell | [join $kits { | }] | run |" "|---|---|---|[string repeat ---| [llength $kits]]---|"
            set areas [lmap kit $kits {fmt [bench::lib::attr [bench::lib::read_cell $kpath $kit] area]}]
            lappend L "| area | um^2 | [fmt $area_s] | [join $areas { | }] | \[$rs\] \[$rk\] |"
            foreach f $sf {
                lassign $f key label unit v
                set kv {}
                foreach kit $kits kf $kfs {
                    set k [lsearch -index 0 -inline $kf $key]
                    if {$k eq ""} { error "$kit has no figure $key" }
                    lappend kv [expr {[lindex $k 3] eq "none" ? "none" : [fmt [lindex $k 3]]}]
                }
                lappend L "| $label | $unit | [fmt $v] | [join $kv { | }] | \[$rs\] \[$rk\] |"
            }
        } else {
            lappend L "| figure | unit | $cell | run |" "|---|---|---|---|"
            lappend L "| area | um^2 | [fmt $area_s] | \[$rs\] |"
            foreach f $sf {
                lassign $f key label unit v
                lappend L "| $label | $unit | [fmt $v] | \[$rs\] |"
            }
        }
        lappend L ""
    }
    if {$kind eq "latch"} {
        lappend L "## Dynamic hold" ""
        set dpath [expr {[dict get $o dynhold] ne "" ? [dict get $o dynhold] : [file join [bench::root] reports dynamic_hold.md]}]
        set dshown [expr {[dict get $o dynhold] ne "" ? $dpath : "reports/dynamic_hold.md"}]
        set df [dynhold_figures $cell $dpath]
        if {$df eq ""} {
            lappend L "Not measured: the dynamic-hold report ($dshown, Swelk specification, §5) measures another cell, not $cell."
        } else {
            set rd [incr n]
            lappend runs "\[$rd\] Dynamic hold, [lindex [dict get $df corner] 0]: $dshown, made by tclsh scripts/bench/dynamic_hold.tcl at commit [dict get $df commit]; its last commit: [lib_commit $dpath]."
            lappend L "How long the nodes that $cell leaves floating, or holds with its keeper, keep Q on its rail"
            lappend L "(Swelk specification, §5), from the dynamic-hold report \[$rd\] (not from a Liberty file), whose"
            lappend L "independent bench (scripts/bench/dynamic_hold_check.tcl) checks every case and figure. The report"
            lappend L "states its cases and the binding one. Its conditions:" ""
            lappend L "- corner: [dict get $df corner]" "- netlist: [dict get $df netlist]" ""
            set kh [expr {[llength $kits] ? " | [join [lmap k $kits {set k}] { | }]" : ""}]
            lappend L "| figure | unit | $cell$kh | case | run |" "|---|---|---|[string repeat ---| [llength $kits]]---|---|"
            foreach r [dict get $df rows] {
                lassign $r label unit v c
                set kv [expr {[llength $kits] ? " | [join [lmap k $kits {string cat none}] { | }]" : ""}]
                lappend L "| $label | $unit | $v$kv | $c | \[$rd\] |"
            }
            lappend L "" "The kit's column is none: [join $kits { and }] is a static latch, with no node left floating."
        }
        lappend L ""
    }
    lappend L "## Supply noise" ""
    set npath [expr {[dict get $o noise] ne "" ? [dict get $o noise] : [file join [bench::root] reports noise.md]}]
    set nshown [expr {[dict get $o noise] ne "" ? $npath : "reports/noise.md"}]
    set nf [noise_figures $cell $npath]
    if {$nf eq ""} {
        lappend L "Not measured: cells/noise.tsv, the table of the supply-noise bench (Swelk specification, §8.4:"
        lappend L "peak current and charge drawn from VDD per input edge, beside the kit cell; reports/noise.md),"
        lappend L "has no row for $cell[expr {$kind in {logic latch} ? "" : ", which has no input"}]. This datasheet holds no supply-noise figure."
    } else {
        set rn [incr n]
        set nkit [dict get $nf kit]
        lappend runs "\[$rn\] Supply noise, typ: $nshown, made by make noise (tclsh scripts/noise/noise.tcl) at commit [dict get $nf commit]; its last commit: [lib_commit $npath]."
        set latch [dict exists $nf latch]
        lappend L "Peak current and charge drawn from VDD on each [expr {$latch ? "clock edge, in four clock cycles" : "input edge"}] (Swelk specification, §8.4; §4), $cell"
        lappend L "beside the kit's $nkit, both from their extracted netlists, from the supply-noise report \[$rn\]"
        lappend L "(not from a Liberty file), whose independent bench (scripts/noise/check.tcl) checks every figure."
        lappend L "The report states the window of each edge and that leakage is not taken out. Its conditions:" ""
        foreach c [dict get $nf conditions] { lappend L $c }
        lappend L ""
        lappend L "| figure | unit | $cell | $nkit | Swelk / kit | run |" "|---|---|---|---|---|---|"
        foreach r [dict get $nf rows] {
            lassign $r label unit sv kv ratio
            lappend L "| $label | $unit | $sv | $kv | $ratio | \[$rn\] |"
        }
        lappend L ""
        if {$latch} {
            lappend L "Judged (§8.4, §10: Swelk / kit at most 0.75 for the peak current, 1.0 for the charge), on the"
            lappend L "greatest of the eight ratios of each kind, as the report \[$rn\] judges them:" ""
            foreach t [dict get $nf targets] {
                lassign $t item g at lim v
                lappend L "- Target $item: greatest ratio $g at clock $at, limit $lim: $v."
            }
        } else {
            lappend L "Not judged: §8.4's targets (peak ratio at most 0.75, charge ratio at most 1.0) are the latches'"
            lappend L "and clock gates' items; an inverter's or buffer's ratios are reported without a verdict."
        }
    }
    lappend L "" "## Runs" ""
    foreach r $runs { lappend L $r }
    lappend L ""
    bench::writefile [dict get $o out] [join $L "\n"]
}

if {[catch {main $argv} err]} {
    puts stderr "datasheet: $err"
    exit 1
}
