# The LEF gate (Swelk specification, §6.5; limit "committed LEF vs regenerated: equal", §10).
#   tclsh scripts/lef/gate.tcl ?-lef FILE? ?-ref FILE? ?-gds DIR? ?-cells LIST? ?-celllist TSV?
#                              ?-run DIR? ?-techlef FILE?
# -lef       the LEF under test (default lef/swelk.lef, the committed copy)
# -ref       the regenerated LEF (default $BUILD/lef/swelk.lef, from "make lef")
# -gds       folder of <cell>.gds (default $BUILD/gds)
# -cells     the cells whose MACROs are checked (default every cell of the cell list)
# -celllist  the cell list (default cells/cells.tsv): names, kinds and their order in the LEF
# -run       run folder for OpenROAD's script and log (default $BUILD/lef/gate)
# -techlef   the tech LEF that OpenROAD reads first (default the kit's sg13g2_tech.lef)
# Checks, each printed with its reason when it fails:
#   the LEF parses (a missing, cut-short or garbled file fails); its header and SITE equal the
#   regenerated file's, and the SITE is the template's; its MACROs are the cell list's, in order;
#   each checked MACRO's text equals the regenerated one; CLASS follows the cell's kind; SIZE
#   equals the GDS prBoundary (189/4), a whole number of sites by the row height; every pin
#   RECT lies on the GDS Metal1 (8/0) or Metal2 (10/0) of that pin's net (the Metal1 polygon
#   under the pin's text, 8/25, and what it reaches through Via1, 19/0) and every OBS RECT on the
#   cell's Metal1 or Metal2; the LEF covers all of the cell's Metal1 and Metal2; the LEF pins are
#   the hand-written schematic's ports, each with its GDS text (other texts name inner nets); VDD and VSS are USE POWER and GROUND with
#   SHAPE ABUTMENT and hold the rail RECT (rail_width wide, centred on the top and bottom edges,
#   the full cell width); each signal pin holds a Via1 landing (Via1 width V1.a, Metal1
#   enclosure V1.c on two opposite sides and the end-cap enclosure V1.c1 on the other two, from
#   the kit's DRC rule table) centred on a crossing of a vertical Metal2 track and a horizontal
#   Metal1 track that the rails leave free (template table); OpenROAD reads the kit's tech LEF and
#   this LEF with no warning or error.
# Exit 0 when every check passes, 1 otherwise (2 on bad arguments).
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::lef
package require json
namespace import swelk::table::t swelk::lef::nm swelk::lef::um

set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]
set opt [dict create -lef [file join $root lef swelk.lef] -ref [file join $build lef swelk.lef] \
             -gds [file join $build gds] -cells "" -celllist [file join $root cells cells.tsv] \
             -run [file join $build lef gate] \
             -techlef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]]
if {[llength $argv] % 2} { puts stderr "lef_gate: options come in pairs"; exit 2 }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "lef_gate: unknown option $k"; exit 2 }
    dict set opt $k $v
}

set fails 0
proc fail {msg} {
    global fails
    incr fails
    puts "FAIL lef: $msg"
}

# --- inputs --------------------------------------------------------------------------------
set kinds [dict create]
set order {}
if {[catch {
    foreach r [swelk::table::records [dict get $opt -celllist]] {
        dict set kinds [dict get $r cell] [dict get $r kind]
        lappend order [dict get $r cell]
    }
} err]} { fail "cell list: $err" }
set cells [dict get $opt -cells]
if {$cells eq ""} { set cells $order }
foreach c $cells {
    if {![dict exists $kinds $c]} { fail "cell $c is not in [dict get $opt -celllist]" }
}

foreach which {-lef -ref} {
    set path [dict get $opt $which]
    set lef($which) ""
    if {[catch {swelk::lef::read_file $path} d]} {
        fail "cannot read [expr {$which eq "-lef" ? "the LEF" : "the regenerated LEF"}]: $d"
        continue
    }
    set lef($which) $d
    set f [open $path r]; set text($which) [read $f]; close $f
}

# Text of the lines before the first MACRO, and of each MACRO block, without comments and
# trailing blanks.
proc blocks {text} {
    set b [dict create head {}]
    set cur head
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {[string trimleft $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        if {[regexp {^MACRO\s+(\S+)$} $line -> m]} { set cur macro,$m }
        if {$line eq "END LIBRARY"} { set cur tail }
        dict lappend b $cur $line
        if {[regexp {^END\s+(\S+)$} $line -> m] && $cur eq "macro,$m"} { set cur between }
    }
    return $b
}

# Template figures (specification §3) and the kit's Via1 rules.
if {[catch {
    set H [nm [t row_height]]
    set S [nm [t site_width]]
    set RW [nm [t rail_width]]
    set site [t site_name]
    set hoff [nm [t htrack_offset]]; set hpitch [nm [t htrack_pitch]]; set hcount [t htrack_count]
    set voff [nm [t vtrack_offset]]; set vpitch [nm [t vtrack_pitch]]
} err]} { fail "template table: $err"; set H "" }
set rules [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
if {[catch {
    set f [open $rules r]; set j [json::json2dict [read $f]]; close $f
    set v1a [nm [dict get $j drc_rules V1_a]]
    set v1c [nm [dict get $j drc_rules V1_c]]
    set v1c1 [nm [dict get $j drc_rules V1_c1]]
    # The Metal1 a Via1 needs: end caps (V1.c1) on two opposite sides, V1.c on the other two.
    set land_long [expr {$v1a + 2 * $v1c1}]
    set land_short [expr {$v1a + 2 * $v1c}]
} err]} { fail "the kit's Via1 rules ($rules): $err"; set land_long "" }

# --- file-level checks -----------------------------------------------------------------------
if {$lef(-lef) ne "" && $lef(-ref) ne ""} {
    set B(-lef) [blocks $text(-lef)]
    set B(-ref) [blocks $text(-ref)]
    foreach part {head between tail} {
        set a [expr {[dict exists $B(-lef) $part] ? [dict get $B(-lef) $part] : {}}]
        set b [expr {[dict exists $B(-ref) $part] ? [dict get $B(-ref) $part] : {}}]
        if {$a ne $b} { fail "the LEF's header or SITE differs from the regenerated one" ; break }
    }
    if {[dict get $lef(-lef) macros] ne [dict get $lef(-ref) macros]} {
        fail "MACROs [dict get $lef(-lef) macros] differ from the regenerated [dict get $lef(-ref) macros]"
    }
}
if {$lef(-lef) ne ""} {
    set L $lef(-lef)
    if {[dict get $L macros] ne $order} {
        fail "MACROs are '[dict get $L macros]', the cell list has '$order'"
    }
    if {[dict get $L units] ne "1000"} { fail "UNITS DATABASE MICRONS is '[dict get $L units]', not 1000" }
    if {$H ne ""} {
        if {![dict exists $L sites $site]} {
            fail "no SITE $site"
        } else {
            set s [dict get $L sites $site]
            if {[dict get $s class] ne "CORE"} { fail "SITE $site has CLASS '[dict get $s class]'" }
            if {[dict get $s symmetry] ne "Y"} { fail "SITE $site has SYMMETRY '[dict get $s symmetry]'" }
            if {[dict get $s size] ne [list $S $H]} {
                fail "SITE $site has SIZE [join [lmap v [dict get $s size] {um $v}] { BY }], the template's is [t site_width] BY [t row_height]"
            }
        }
    }
}

# --- per cell --------------------------------------------------------------------------------
# Reads the GDS facts (scripts/lef/gds.py): dict boundary, net,LABEL,LAYER (rects of the net on
# Metal1 or Metal2), labels, m1 and m2 (rects).
proc gds_facts {cell path} {
    global env root
    if {![file exists $path]} { error "no GDS $path" }
    set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $py [file join $root scripts lef gds.py] $cell $path 2>@1} out]} {
        error "reading $path failed: $out"
    }
    set g [dict create boundary "" net {} m1 {} m2 {}]
    set ended 0
    foreach line [split $out "\n"] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            boundary { dict set g boundary [lrange $w 1 4] }
            net {
                if {[lindex $w 2] ni {Metal1 Metal2} || [llength $w] != 7} { error "unparsed line from lef_gds.py: '$line'" }
                dict lappend g net,[lindex $w 1],[lindex $w 2] [lrange $w 3 6]; dict set g labels [lindex $w 1] 1
            }
            m1 { dict lappend g m1 [lrange $w 1 4] }
            m2 { dict lappend g m2 [lrange $w 1 4] }
            end { set ended 1 }
            default { error "unparsed line from lef_gds.py: '$line'" }
        }
    }
    if {!$ended} { error "lef_gds.py's output is cut short" }
    return $g
}

# The ports of the .subckt CELL line of cells/CELL/CELL.cdl (continuation lines joined).
proc schematic_pins {cell} {
    global root
    set path [file join $root cells $cell $cell.cdl]
    if {![file readable $path]} { error "no schematic $path" }
    set f [open $path r]; set t [read $f]; close $f
    regsub -all {\n\+} $t " " t
    foreach line [split $t "\n"] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            return [lmap p [lrange $w 2 end] {if {[string first = $p] >= 0} continue; set p}]
        }
    }
    error "$path has no .subckt $cell line"
}

proc rtext {r} { return "[join [lmap v $r {um $v}] { }]" }

foreach cell $cells {
    if {$lef(-lef) eq "" || ![dict exists $kinds $cell]} break
    set L $lef(-lef)
    if {![dict exists $L macro,$cell]} { fail "$cell: no MACRO"; continue }
    set m [dict get $L macro,$cell]
    set nfail $fails
    # Equal to the regenerated text.
    if {$lef(-ref) ne ""} {
        set a [expr {[dict exists $B(-lef) macro,$cell] ? [dict get $B(-lef) macro,$cell] : {}}]
        set b [expr {[dict exists $B(-ref) macro,$cell] ? [dict get $B(-ref) macro,$cell] : {}}]
        if {$a ne $b} {
            set k 0
            while {[lindex $a $k] eq [lindex $b $k]} { incr k }
            fail "$cell: MACRO differs from the regenerated one at its line [expr {$k + 1}]: '[string trim [lindex $a $k]]' vs '[string trim [lindex $b $k]]'"
        }
    }
    # Header figures.
    if {[catch {swelk::lef::class_of [dict get $kinds $cell]} cls]} {
        fail "$cell: $cls"
    } elseif {[dict get $m class] ne $cls} {
        fail "$cell: CLASS '[dict get $m class]', its kind [dict get $kinds $cell] needs '$cls'"
    }
    if {[dict get $m foreign] ne [list $cell 0 0]} { fail "$cell: FOREIGN '[dict get $m foreign]'" }
    if {[dict get $m origin] ne {0 0}} { fail "$cell: ORIGIN '[dict get $m origin]', not 0 0" }
    if {[dict get $m symmetry] ne {X Y}} { fail "$cell: SYMMETRY '[dict get $m symmetry]', not X Y" }
    if {$H ne "" && [dict get $m site] ne $site} { fail "$cell: SITE '[dict get $m site]', not $site" }
    set size [dict get $m size]
    if {[llength $size] != 2} { fail "$cell: no SIZE"; continue }
    lassign $size W h
    if {$H ne ""} {
        if {$h != $H} { fail "$cell: SIZE height [um $h] is not the row height [t row_height]" }
        if {$W % $S} { fail "$cell: SIZE width [um $W] is not a whole number of sites ([t site_width])" }
    }
    # The GDS.
    if {[catch {gds_facts $cell [file join [dict get $opt -gds] $cell.gds]} g]} {
        fail "$cell: $g"
        continue
    }
    lassign [dict get $g boundary] bx0 by0 bx1 by1
    set bw [expr {$bx1 - $bx0}]; set bh [expr {$by1 - $by0}]
    if {$W != $bw || $h != $bh} {
        fail "$cell: SIZE [um $W] BY [um $h] differs from the prBoundary [um $bw] x [um $bh]"
    }
    set m1 [dict get $g m1]
    set labels [expr {[dict exists $g labels] ? [lsort [dict keys [dict get $g labels]]] : {}}]
    set pins [dict get $m pins]
    # The LEF pins are the ports of the hand-written schematic, each with its GDS text; the GDS's
    # other texts name inner nets (swelk::layout::netlabel), which are no pins.
    if {[catch {schematic_pins $cell} ports]} {
        fail "$cell: $ports"
    } elseif {[lsort $pins] ne [lsort $ports]} {
        fail "$cell: LEF pins '[lsort $pins]' differ from the schematic's ports '[lsort $ports]'"
    }
    foreach pin $pins {
        if {$pin ni $labels} { fail "$cell: LEF pin $pin has no GDS Metal1 text (the texts are '$labels')" }
    }
    set all {}
    set all2 {}
    foreach pin $pins {
        set p [dict get $m pin,$pin]
        set rects {}
        set rects2 {}
        foreach s [dict get $p ports] {
            lassign $s layer r
            switch -- $layer {
                Metal1 { lappend rects $r }
                Metal2 { lappend rects2 $r }
                default { fail "$cell: pin $pin has a PORT on $layer, not Metal1 or Metal2" }
            }
        }
        if {![llength $rects]} { fail "$cell: pin $pin has no Metal1 RECT"; continue }
        lappend all {*}$rects
        lappend all2 {*}$rects2
        # Each RECT on the GDS shapes of the pin's net, layer by layer (Metal2 reached through Via1).
        foreach {layer lrects} [list Metal1 $rects Metal2 $rects2] {
            set net [expr {[dict exists $g net,$pin,$layer] ? [dict get $g net,$pin,$layer] : {}}]
            foreach r $lrects {
                if {![llength $net]} { fail "$cell: pin $pin: the GDS has no $layer on the net of its text $pin"; break }
                set off [swelk::lef::uncovered $net $r]
                if {[llength $off]} {
                    fail "$cell: pin $pin RECT [rtext $r] is not on the GDS $layer of net $pin (off it: [rtext [lindex $off 0]] ...)"
                }
            }
        }
        set use [dict get $p use]
        set dir [dict get $p direction]
        set want [dict create VDD POWER VSS GROUND]
        if {[dict exists $want $pin]} {
            if {$use ne [dict get $want $pin]} { fail "$cell: pin $pin has USE '$use', not [dict get $want $pin]" }
            if {[dict get $p shape] ne "ABUTMENT"} { fail "$cell: pin $pin has SHAPE '[dict get $p shape]', not ABUTMENT" }
            if {$dir ne "INOUT"} { fail "$cell: pin $pin has DIRECTION '$dir', not INOUT" }
            if {$H eq ""} continue
            # The rail: rail_width wide, centred on its edge, the full width.
            set yc [expr {$pin eq "VDD" ? $H : 0}]
            set rail [list 0 [expr {$yc - $RW / 2}] $bw [expr {$yc + $RW / 2}]]
            if {$rail ni $rects} {
                fail "$cell: pin $pin holds no rail RECT [rtext $rail] (rail_width [t rail_width] centred on the [expr {$pin eq "VDD" ? "top" : "bottom"}] edge, full width)"
            }
        } else {
            if {$use ne "SIGNAL"} { fail "$cell: pin $pin has USE '$use', not SIGNAL" }
            if {$dir ni {INPUT OUTPUT}} { fail "$cell: pin $pin has DIRECTION '$dir'" }
            if {$H eq "" || $land_long eq ""} continue
            # A Via1 landing centred on a free track crossing, in either orientation.
            set found ""
            for {set k 0} {$k < $hcount && $found eq ""} {incr k} {
                set y [expr {$hoff + $k * $hpitch}]
                # A track whose centre line runs under a rail is not free.
                if {$y <= $RW / 2 || $y >= $H - $RW / 2} continue
                for {set x $voff} {$x < $W && $found eq ""} {incr x $vpitch} {
                    foreach {dx dy} [list $land_long $land_short $land_short $land_long] {
                        set land [list [expr {$x - $dx / 2}] [expr {$y - $dy / 2}] [expr {$x + $dx / 2}] [expr {$y + $dy / 2}]]
                        if {[swelk::lef::covers $rects $land]} { set found "[um $x] [um $y]"; break }
                    }
                }
            }
            if {$found eq ""} {
                fail "$cell: pin $pin holds no Via1 landing ([um $land_long] x [um $land_short]) centred on a Metal2/Metal1 track crossing"
            }
        }
    }
    set m2 [dict get $g m2]
    foreach s [dict get $m obs] {
        lassign $s layer r
        switch -- $layer {
            Metal1 {
                lappend all $r
                if {![swelk::lef::covers $m1 $r]} { fail "$cell: OBS RECT [rtext $r] is not on the GDS Metal1" }
            }
            Metal2 {
                lappend all2 $r
                if {![swelk::lef::covers $m2 $r]} { fail "$cell: OBS RECT [rtext $r] is not on the GDS Metal2" }
            }
            default { fail "$cell: OBS on $layer, not Metal1 or Metal2" }
        }
    }
    foreach {layer gshapes lshapes} [list Metal1 $m1 $all Metal2 $m2 $all2] {
        foreach r $gshapes {
            set off [swelk::lef::uncovered $lshapes $r]
            if {[llength $off]} { fail "$cell: GDS $layer [rtext [lindex $off 0]] is in no LEF pin or OBS" }
        }
    }
    if {$fails == $nfail} { puts "ok   lef: $cell" }
}

# --- OpenROAD reads the kit's tech LEF and this LEF ------------------------------------------
if {$lef(-lef) ne ""} {
    set tech [file normalize [dict get $opt -techlef]]
    set run [dict get $opt -run]
    file mkdir $run
    set f [open [file join $run read_lef.tcl] w]
    puts $f "read_lef {$tech}"
    puts $f "read_lef {[file normalize [dict get $opt -lef]]}"
    puts $f "exit"
    close $f
    set rc [catch {exec openroad -no_init -no_splash -exit [file join $run read_lef.tcl] 2>@1} out]
    set f [open [file join $run read_lef.log] w]; puts $f $out; close $f
    if {$rc} {
        fail "OpenROAD could not read the LEFs: [string range $out 0 600]"
    } else {
        set bad [lsearch -all -inline -regexp [split $out "\n"] {(?i)warning|error}]
        if {[llength $bad]} { fail "OpenROAD: [join $bad { | }]" }
        set n [llength [dict get $lef(-lef) macros]]
        if {![regexp "created $n library cells" $out]} {
            fail "OpenROAD did not report $n library cells: [string range $out 0 600]"
        }
    }
}

if {$fails} {
    puts "lef gate: $fails failure(s)"
    exit 1
}
puts "lef gate: pass ([llength $cells] cells)"
exit 0
