# LEF gate (Swelk specification, §6.5; §9 "a LEF pin moved off its shape"): scripts/lef/gate.tcl
# on the committed LEF against the regenerated one ("make lef" writes $BUILD/lef/swelk.lef) and
# the built GDS, then on damaged copies made in the case's run folder: LEF text edited here, GDS
# edited by tests/cases/lef/edit_gds.py. A geometry case passes its own damaged LEF as the
# regenerated one, so that only the check under test can fail; its reason is then checked.
package require swelk::table
namespace eval leftest {
    variable root [swelk::test::root]
    variable build [swelk::test::build]
    variable py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable run [swelk::test::work lef]
    variable committed [file join $root lef swelk.lef]
    variable regen [file join $build lef swelk.lef]
    variable n 0
}
file delete -force $leftest::run
file mkdir $leftest::run

# Runs the gate with ARGS; returns {exit-status output}.
proc leftest::gate {args} {
    variable root; variable run; variable n
    set rc [catch {exec tclsh [file join $root scripts lef gate.tcl] -run [file join $run gate_[incr n]] {*}$args 2>@1} out opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { error "the gate did not run: $out" }
    return [list $rc $out]
}

# The gate must fail, and every FAIL line must match one of PATTERNS (glob); at least one must.
proc leftest::fails_with {patterns args} {
    lassign [gate {*}$args] rc out
    if {!$rc} { error "the gate passed where it must fail: [string range $out 0 300]" }
    set lines [lsearch -all -inline [split $out "\n"] "FAIL lef:*"]
    if {![llength $lines]} { error "the gate failed with no reason: $out" }
    foreach l $lines {
        set ok 0
        foreach p $patterns { if {[string match $p $l]} { set ok 1 } }
        if {!$ok} { error "unexpected reason: $l" }
    }
    return $out
}

proc leftest::passes {args} {
    lassign [gate {*}$args] rc out
    if {$rc} { error "the gate failed: $out" }
    return $out
}

proc leftest::text {path} { set f [open $path r]; set t [read $f]; close $f; return $t }

# Writes a copy of the committed LEF with each OLD NEW replacement made exactly once: where OLD is
# once in the whole file, or else once in MACRO swinv_1 (the cell these cases damage; other cells
# may hold the same RECT).
proc leftest::copy {name args} {
    variable run; variable committed
    set t [text $committed]
    foreach {old new} $args {
        set i [string first $old $t]
        if {$i >= 0 && [string first $old $t [expr {$i + 1}]] >= 0} {
            if {![regexp -indices "(?w)^MACRO swinv_1\n.*?^END swinv_1\n" $t span]} { error "no MACRO swinv_1" }
            lassign $span s e
            set i [string first $old $t $s]
            if {$i < 0 || $i > $e || [set j [string first $old $t [expr {$i + 1}]]] >= 0 && $j <= $e} {
                error "'$old' is not once in the LEF, nor once in MACRO swinv_1"
            }
        }
        if {$i < 0} { error "'$old' is not in the LEF" }
        set t [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
    }
    set p [file join $run $name.lef]
    set f [open $p w]; puts -nonewline $f $t; close $f
    return $p
}

# Text of MACRO CELL in the committed LEF.
proc leftest::macro {cell} {
    variable committed
    if {![regexp "(?w)^MACRO $cell\n.*?^END $cell\n" [text $committed] m]} { error "no MACRO $cell" }
    return $m
}

# A copy of the committed LEF whose MACRO CELL has every RECT of pin PIN moved by DX DY (um).
proc leftest::move_pin {name cell pin dx dy} {
    set m [macro $cell]
    if {![regexp "(?w)^  PIN $pin\n.*?^  END $pin\n" $m p]} { error "no pin $pin in $cell" }
    set q ""
    foreach line [split $p "\n"] {
        if {[regexp {^(\s+RECT) (\S+) (\S+) (\S+) (\S+) ;$} $line -> h x0 y0 x1 y1]} {
            set line [format "%s %.3f %.3f %.3f %.3f ;" $h [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
        lappend q $line
    }
    set q [join $q "\n"]
    return [copy $name $m [string map [list $p $q] $m]]
}

# A damaged GDS of CELL in its own folder: $run/NAME/CELL.gds. OPS as edit_gds.py takes them.
proc leftest::gds {name cell args} {
    variable py; variable root; variable run; variable build
    set d [file join $run gds_$name]
    file mkdir $d
    exec $py [file join $root tests cases lef edit_gds.py] [file join $build gds $cell.gds] $cell [file join $d $cell.gds] {*}$args 2>@1
    return $d
}

# --- the real LEF ----------------------------------------------------------------------------
foreach leftest::cell [swelk::table::cellnames] {
    case "lef: $leftest::cell: committed equals regenerated, pins on shapes and tracks, SIZE" \
        -items [list cell.$leftest::cell.lef] {
        set out [leftest::passes -cells $leftest::cell]
        if {![string match "*ok   lef: $leftest::cell*" $out]} { error "no verdict for the cell: $out" }
    }
}

case "lef: the whole committed LEF passes" {
    leftest::passes
}

# --- §9: a pin moved off its shape ----------------------------------------------------------
case "lef: fault: swinv_1 pin A's pad RECT moved off its shape is caught" -items {fault.lef.pin_moved} {
    set p [leftest::copy pin_moved "RECT 0.560 1.730 1.000 2.050 ;" "RECT 0.560 2.730 1.000 3.050 ;"]
    set out [must_fail tclsh [file join $leftest::root scripts lef gate.tcl] -lef $p -run [file join $leftest::run gate_fault]]
    if {![string match "*swinv_1: pin A RECT 0.560 2.730 1.000 3.050 is not on the GDS Metal1 of net A*" $out]} {
        error "not caught as off its shape: $out"
    }
    # the same copy against itself: the geometry checks alone catch it (the pad is also gone
    # from the track crossing, and the metal it left is in no pin)
    set out [leftest::fails_with {"*swinv_1: pin A RECT 0.560 2.730 1.000 3.050 is not on the GDS Metal1 of net A*"
        "*swinv_1: pin A holds no Via1 landing*" "*swinv_1: GDS Metal1 * is in no LEF pin or OBS*"} -lef $p -ref $p -cells swinv_1]
    if {![string match "*pin A RECT 0.560 2.730 1.000 3.050 is not on the GDS Metal1 of net A*" $out]} { error "not caught as off its shape: $out" }
}

case "lef: pin Y moved as a whole while A, VDD and VSS stay fails, for Y alone" {
    set p [leftest::move_pin y_moved swinv_1 Y 0.000 0.420]
    leftest::fails_with {"*swinv_1: pin Y RECT * is not on the GDS Metal1 of net Y*" "*GDS Metal1 * is in no LEF pin or OBS*"} \
        -lef $p -ref $p -cells swinv_1
}

# --- one RECT just past its metal, each side ---------------------------------------------------
# The committed RECT 0.995 2.670 1.440 3.650 lies exactly on the edges of Y's metal: it is the
# passing case at the limit (above); 5 nm further out on any side fails.
foreach {leftest::side leftest::out} {
    left   "0.990 2.670 1.440 3.650"
    right  "0.995 2.670 1.445 3.650"
    bottom "0.995 2.665 1.440 3.650"
    top    "0.995 2.670 1.440 3.655"
} {
    case "lef: pin Y RECT 5 nm past its metal on the $leftest::side fails" {
        set p [leftest::copy y_out_$leftest::side "RECT 0.995 2.670 1.440 3.650 ;" "RECT $leftest::out ;"]
        leftest::fails_with [list "*swinv_1: pin Y RECT $leftest::out is not on the GDS Metal1 of net Y*"] -lef $p -ref $p -cells swinv_1
    }
}

case "lef: a GDS Metal1 shape left out of the LEF fails" {
    set p [leftest::copy no_vss_strap "        RECT 0.485 0.240 0.745 1.150 ;\n" ""]
    leftest::fails_with {"*swinv_1: GDS Metal1 0.485 0.240 * is in no LEF pin or OBS*"} -lef $p -ref $p -cells swinv_1
}

# --- committed vs regenerated ----------------------------------------------------------------
case "lef: one figure changed in the committed copy differs from the regenerated one" {
    set p [leftest::copy antenna "ANTENNAGATEAREA 0.2418" "ANTENNAGATEAREA 0.2419"]
    leftest::fails_with {"*swinv_1: MACRO differs from the regenerated one*ANTENNAGATEAREA 0.2419*"} -lef $p
}

case "lef: a changed header or SITE differs from the regenerated one" {
    set p [leftest::copy head "BUSBITCHARS \"\[\]\" ;" "BUSBITCHARS \"<>\" ;"]
    leftest::fails_with {"*header or SITE differs*"} -lef $p
}

# --- missing, cut short, garbled --------------------------------------------------------------
case "lef: a missing LEF fails" {
    leftest::fails_with {"*cannot read the LEF: no LEF file*"} -lef [file join $leftest::run none.lef]
}

case "lef: a missing regenerated LEF fails" {
    leftest::fails_with {"*cannot read the regenerated LEF: no LEF file*"} -ref [file join $leftest::run none.lef]
}

case "lef: a LEF cut short fails (inside a MACRO, and before END LIBRARY)" {
    set t [leftest::text $leftest::committed]
    foreach {name cut} [list half [expr {[string length $t] / 2}] noend [string first "END LIBRARY" $t]] {
        set p [file join $leftest::run cut_$name.lef]
        set f [open $p w]; puts -nonewline $f [string range $t 0 [expr {$cut - 1}]]; close $f
        leftest::fails_with {"*cannot read the LEF:*"} -lef $p
    }
}

case "lef: a garbled LEF fails (unknown keyword, a RECT short of a number, a lost ';')" {
    foreach {name old new} {
        keyword "    USE SIGNAL ;\n    ANTENNAGATEAREA" "    USE SIGNAL ;\n    ANTENNAGATEAERA"
        rect    "RECT 0.995 2.670 1.440 3.650 ;"     "RECT 0.995 2.670 1.440 ;"
        semi    "RECT 0.995 2.670 1.440 3.650 ;"     "RECT 0.995 2.670 1.440 3.650"
    } {
        set p [leftest::copy garbled_$name $old $new]
        leftest::fails_with {"*cannot read the LEF:*"} -lef $p
    }
}

case "lef: a missing GDS fails" {
    set d [file join $leftest::run nogds]
    file mkdir $d
    leftest::fails_with {"*swinv_1: no GDS*"} -gds $d -cells swinv_1
}

# --- SIZE -------------------------------------------------------------------------------------
foreach {leftest::what leftest::size leftest::pat} {
    "one site wider"    "2.400 BY 5.040" "*differs from the prBoundary*"
    "one site narrower" "1.440 BY 5.040" "*differs from the prBoundary*"
    "5 nm wider"        "1.925 BY 5.040" "*SIZE*"
    "5 nm narrower"     "1.915 BY 5.040" "*SIZE*"
    "5 nm taller"       "1.920 BY 5.045" "*SIZE*"
    "5 nm shorter"      "1.920 BY 5.035" "*SIZE*"
} {
    case "lef: swinv_1 SIZE $leftest::what than its prBoundary fails" {
        set m [leftest::macro swinv_1]
        set p [leftest::copy size_[string map {" " _} $leftest::what] $m [string map [list "SIZE 1.920 BY 5.040" "SIZE $leftest::size"] $m]]
        set out [leftest::fails_with [list $leftest::pat] -lef $p -ref $p -cells swinv_1]
        if {![string match "*differs from the prBoundary*" $out]} { error "not judged against the prBoundary: $out" }
    }
}

case "lef: SITE one site wide, but a wrong SITE size or class fails" {
    set p [leftest::copy site_size "SIZE 0.480 BY 5.040 ;\nEND swelk_site" "SIZE 0.960 BY 5.040 ;\nEND swelk_site"]
    leftest::fails_with {"*SITE swelk_site has SIZE*"} -lef $p -ref $p -cells swinv_1
    set p [leftest::copy site_class "  CLASS CORE ;\n  SYMMETRY Y ;" "  CLASS PAD ;\n  SYMMETRY Y ;"]
    leftest::fails_with {"*SITE swelk_site has CLASS*" "*OpenROAD*"} -lef $p -ref $p -cells swinv_1
}

case "lef: a wrong CLASS for the cell's kind fails" {
    set p [leftest::copy class_tap "CLASS CORE WELLTAP ;" "CLASS CORE ;"]
    leftest::fails_with {"*swtap: CLASS 'CORE', its kind tap needs 'CORE WELLTAP'*"} -lef $p -ref $p -cells swtap
}

case "lef: a latch (swtspcn_1) written with a tap's CLASS fails" {
    set p [leftest::copy class_latch "MACRO swtspcn_1\n  CLASS CORE ;" "MACRO swtspcn_1\n  CLASS CORE WELLTAP ;"]
    leftest::fails_with {"*swtspcn_1: CLASS 'CORE WELLTAP', its kind latch needs 'CORE'*"} -lef $p -ref $p -cells swtspcn_1
}

case "lef: a cell of a kind that has no LEF class fails" {
    set f [open [file join $leftest::root cells cells.tsv] r]; set t [read $f]; close $f
    set n [regsub -line {^(swtspcn_1\t)latch\t} $t "\\1nokind\t" t]
    if {$n != 1} { error "no line of swtspcn_1 of kind latch in the cell list" }
    set list [file join $leftest::run nokind_cells.tsv]
    set f [open $list w]; puts -nonewline $f $t; close $f
    leftest::fails_with {"*swtspcn_1: no LEF class for cell kind 'nokind'*"} -celllist $list -cells swtspcn_1
}

case "lef: MACROs out of the cell list's order fail" {
    set a [leftest::macro swfill_2]; set b [leftest::macro swfill_4]
    set p [leftest::copy order "$a\n$b" "$b\n$a"]
    leftest::fails_with {"*MACROs are*the cell list has*"} -lef $p -ref $p -cells swinv_1
}

# --- rails: width, centre, full width, each side, on a damaged GDS and LEF pair (swfill_2) --------
foreach {leftest::what leftest::ops leftest::vdd} {
    "VDD 5 nm wider"      {add 0 5.28 0.96 5.285}                          "0.000 4.800 0.960 5.285"
    "VDD 5 nm narrower"   {cut 0 5.275 0.96 5.28}                          "0.000 4.800 0.960 5.275"
    "VDD 5 nm up"         {add 0 5.28 0.96 5.285 cut 0 4.8 0.96 4.805}     "0.000 4.805 0.960 5.285"
    "VDD 5 nm down"       {add 0 4.795 0.96 4.8 cut 0 5.275 0.96 5.28}     "0.000 4.795 0.960 5.275"
    "VDD 5 nm short left"  {cut 0 4.8 0.005 5.28}                          "0.005 4.800 0.960 5.280"
    "VDD 5 nm short right" {cut 0.955 4.8 0.96 5.28}                       "0.000 4.800 0.955 5.280"
} {
    case "lef: swfill_2 rail $leftest::what fails" {
        set d [leftest::gds [string map {" " _} $leftest::what] swfill_2 {*}$leftest::ops]
        set m [leftest::macro swfill_2]
        set p [leftest::copy rail_[string map {" " _} $leftest::what] $m [string map [list "RECT 0.000 4.800 0.960 5.280" "RECT $leftest::vdd"] $m]]
        leftest::fails_with {"*swfill_2: pin VDD holds no rail RECT 0.000 4.800 0.960 5.280*"} -lef $p -ref $p -gds $d -cells swfill_2
    }
}

foreach {leftest::what leftest::ops leftest::vss} {
    "VSS 5 nm up"   {add 0 0.24 0.96 0.245 cut 0 -0.24 0.96 -0.235}   "0.000 -0.235 0.960 0.245"
    "VSS 5 nm down" {add 0 -0.245 0.96 -0.24 cut 0 0.235 0.96 0.24}   "0.000 -0.245 0.960 0.235"
} {
    case "lef: swfill_2 rail $leftest::what fails" {
        set d [leftest::gds [string map {" " _} $leftest::what] swfill_2 {*}$leftest::ops]
        set m [leftest::macro swfill_2]
        set p [leftest::copy rail_[string map {" " _} $leftest::what] $m [string map [list "RECT 0.000 -0.240 0.960 0.240" "RECT $leftest::vss"] $m]]
        leftest::fails_with {"*swfill_2: pin VSS holds no rail RECT 0.000 -0.240 0.960 0.240*"} -lef $p -ref $p -gds $d -cells swfill_2
    }
}

case "lef: a USE or SHAPE of a rail pin changed fails" {
    set m [leftest::macro swfill_2]
    set p [leftest::copy use_vss $m [string map {"USE GROUND ;" "USE POWER ;"} $m]]
    leftest::fails_with {"*swfill_2: pin VSS has USE 'POWER', not GROUND*"} -lef $p -ref $p -cells swfill_2
    set p [leftest::copy shape_vdd $m [string map {"USE POWER ;\n    SHAPE ABUTMENT ;\n" "USE POWER ;\n"} $m]]
    leftest::fails_with {"*swfill_2: pin VDD has SHAPE '', not ABUTMENT*"} -lef $p -ref $p -cells swfill_2
}

# --- a signal pin on its metal but off the tracks: the whole net of A moved in GDS and LEF -------
# A's pad, 0.56..1.00 x 1.73..2.05 with its gate column at 0.74..1.00, holds a Via1 landing
# (0.29 x 0.21 with the kit's V1.a, V1.c, V1.c1) at the crossing (0.72, 1.89) only. The landing
# leaves 0.055 um to the pad's left edge, 0.105 um to the column's right edge, and 0.055 um above
# and below in its upright orientation. Moved diagonally by 0.02 up or down and 0.02 right, the
# pad holds neither orientation of the landing but still a 0.21 square: this catches a landing
# that leaves out the end-cap enclosure V1.c1.
foreach {leftest::dx leftest::dy leftest::pass} {
     0.055 0      1    0.060 0      0
    -0.175 0      1   -0.180 0      0
     0     0.055  1    0     0.060  0
     0    -0.055  1    0    -0.060  0
     0.015 0.015  1    0.020 0.020  0
     0.015 -0.015 1    0.020 -0.020 0
} {
    case "lef: swinv_1 net A moved by ($leftest::dx, $leftest::dy) um, still on its metal: [expr {$leftest::pass ? "passes" : "fails, off the tracks"}]" {
        set name A_${leftest::dx}_$leftest::dy
        set d [leftest::gds $name swinv_1 movenet A $leftest::dx $leftest::dy]
        set p [leftest::move_pin $name swinv_1 A $leftest::dx $leftest::dy]
        if {$leftest::pass} {
            leftest::passes -lef $p -ref $p -gds $d -cells swinv_1
        } else {
            leftest::fails_with {"*swinv_1: pin A holds no Via1 landing (0.290 x 0.210) centred on a Metal2/Metal1 track crossing*"} \
                -lef $p -ref $p -gds $d -cells swinv_1
        }
    }
}

# --- OpenROAD reads the kit's tech LEF and ours -----------------------------------------------
case "lef: OpenROAD without the tech LEF, or with a tech LEF that lacks Metal1, fails" {
    leftest::fails_with {"*OpenROAD*"} -techlef [file join $leftest::run notech.lef] -cells swinv_1
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set t [leftest::text $kit]
    if {![regexp {(?w)^LAYER Metal1\n.*?^END Metal1\n} $t m]} { error "the kit's tech LEF has no Metal1 block" }
    set p [file join $leftest::run tech_no_metal1.lef]
    set f [open $p w]; puts -nonewline $f [string map [list $m ""] $t]; close $f
    leftest::fails_with {"*OpenROAD*"} -techlef $p -cells swinv_1
}
