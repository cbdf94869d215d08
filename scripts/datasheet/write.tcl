# Writes a cell's datasheet (Swelk specification, §4 "sized beside", §5): function, pins, area, and
# at each corner the input capacitance, delays, transitions, internal energy and leakage of the
# Swelk cell beside those of the kit cell it is sized beside, at the same corner, slew and load.
#
#   tclsh scripts/datasheet/write.tcl -cell CELL -out FILE ?-libdir DIR? ?-noise FILE?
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

proc main {argv} {
    set o [bench::opts $argv [dict create cell "" out "" libdir "" noise ""]]
    set cell [dict get $o cell]
    if {$cell eq "" || [dict get $o out] eq ""} { error "usage: datasheet.tcl -cell CELL -out FILE ?-libdir DIR? ?-noise FILE?" }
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
        lappend L "Sized beside: [join [lmap k $kits {string cat "the kit's " $k}] { and }], at the same corner[expr {$kind eq "logic" ? ", input slew and load" : ""}]."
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
        lappend runs "\[$rs\] Swelk, $corner: $shown, made by make liberty (tclsh scripts/liberty/characterize.tcl $corner); its last commit: [lib_commit $lpath]."
        if {$kind eq "logic"} {
            lassign [bench::refpoint $lc] slew load
        } else {
            set slew ""; set load ""
        }
        set sf [figures $lc $kind $slew $load]
        set kfs {}
        if {[llength $kits]} {
            set kpath [bench::kit_liberty_path $corner]
            foreach kit $kits {
                set kc [bench::lib::read_cell $kpath $kit]
                lappend kfs [figures $kc $kind $slew $load]
            }
            set rk [incr n]
            lappend runs "\[$rk\] Kit, $corner: \$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[file tail $kpath], [expr {[llength $kits] > 1 ? "cells" : "cell"}] [join $kits { and }], read by $cmd at commit $head[expr {$kind eq "logic" ? "; tables looked up bilinearly at the Swelk reference point" : ""}]."
        }
        lappend L "## Corner $corner: [swelk::table::corner $corner mos], [swelk::table::corner $corner vdd] V, [swelk::table::corner $corner temp] C" ""
        if {$kind eq "logic"} {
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
                    lappend kv [fmt [lindex $k 3]]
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
    lappend L "## Supply noise" ""
    set npath [expr {[dict get $o noise] ne "" ? [dict get $o noise] : [file join [bench::root] reports noise.md]}]
    set nshown [expr {[dict get $o noise] ne "" ? $npath : "reports/noise.md"}]
    set nf [noise_figures $cell $npath]
    if {$nf eq ""} {
        lappend L "Not measured: cells/noise.tsv, the table of the supply-noise bench (Swelk specification, §8.4:"
        lappend L "peak current and charge drawn from VDD per input edge, beside the kit cell; reports/noise.md),"
        lappend L "has no row for $cell[expr {$kind eq "logic" ? "" : ", which has no input"}]. This datasheet holds no supply-noise figure."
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
