# Area (Swelk specification, §5: the datasheet shows the area; §4 "sized beside"): the area gate,
# scripts/liberty/area_check.tcl, holds every Liberty area and every datasheet area to the cell's
# footprint, the SIZE of its MACRO in the committed LEF (which the LEF gate holds to the layout's
# prBoundary, tests/4_cells/10_lef.tcl). It reads the LEF with its own reader and shares no step
# with the Liberty writer's swelk::liberty::cell_width. Then the gate on damaged copies made in the
# case's run folder: areas one site off (every cell, one cell, each side), just past its tolerance
# (each side, and just inside it), wrong datasheet areas, missing and garbled inputs; and on the
# areas that a copy of the library's Tcl with swelk::liberty::cell_width counting one site more
# (tests/patches/liberty_width_one_site.patch) computes from the built layouts
# ($BUILD/cells/<cell>/layout/<cell>.mag), and that the unpatched procedure computes.
package require swelk::table

namespace eval at {
    variable root [swelk::test::root]
    variable build [swelk::test::build]
    variable work [swelk::test::work area]
    variable lef [file join $root lef swelk.lef]
    variable site 0.48
    variable n 0
}
file delete -force $at::work
file mkdir $at::work

proc at::slurp {p} { set f [open $p r]; set t [read $f]; close $f; return $t }
proc at::write {p t} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $t; close $f; return $p }

# Runs the gate with ARGS; returns {exit-status output}. A gate that could not be started is an error.
proc at::gate {args} {
    variable root
    set rc [catch {exec tclsh [file join $root scripts liberty area_check.tcl] {*}$args 2>@1} out opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { error "the gate did not run: $out" }
    return [list $rc $out]
}

proc at::passes {args} {
    lassign [gate {*}$args] rc out
    if {$rc} { error "the gate failed: [join [lsearch -all -inline [split $out \n] {FAIL*}] { | }]" }
    if {![string match "*area_check: ok*" $out]} { error "the gate passed with no verdict: $out" }
    return $out
}

# The gate must fail. Every "FAIL area:" line must match one of PATTERNS (glob) and each pattern
# must match at least one of them. Returns the FAIL lines.
proc at::fails {patterns args} {
    lassign [gate {*}$args] rc out
    if {!$rc} { error "the gate passed where it must fail: [string range $out 0 300]" }
    set lines [lsearch -all -inline [split $out "\n"] "FAIL area: *"]
    if {![llength $lines]} { error "the gate failed with no reason: $out" }
    foreach l $lines {
        set ok 0
        foreach p $patterns { if {[string match $p $l]} { set ok 1 } }
        if {!$ok} { error "unexpected reason: $l" }
    }
    foreach p $patterns {
        if {![llength [lsearch -all -inline -glob $lines $p]]} { error "no FAIL line matches '$p': [join $lines { | }]" }
    }
    return $lines
}

# The footprint of CELL (um2) from the committed LEF: its MACRO's SIZE, read here on its own.
proc at::footprint {cell} {
    variable lef
    if {![regexp "(?w)^MACRO $cell\n.*?^  SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;\n" [slurp $lef] -> w h]} { error "no SIZE of $cell in $lef" }
    return [expr {$w * $h}]
}
proc at::lef_h {cell} {
    variable lef
    regexp "(?w)^MACRO $cell\n.*?^  SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;\n" [slurp $lef] -> w h
    return $h
}

# The gate's tolerance on a figure V printed to N significant digits: half a unit of the Nth digit.
proc at::tol {v n} { return [expr {0.5 * pow(10, int(floor(log10($v))) - $n + 1)}] }

proc at::corners {} { return [swelk::table::corners] }
proc at::libname {corner} { return [swelk::table::corner $corner liberty] }

# A copy of the committed Liberty files in $work/NAME/liberty, each file's text passed through
# the command prefix CMD (called with the corner and the text; returns the text). Returns the folder.
proc at::libcopy {name {cmd ""}} {
    variable root; variable work
    set d [file join $work $name liberty]
    file delete -force $d
    file mkdir $d
    foreach k [corners] {
        set t [slurp [file join $root liberty [libname $k]]]
        if {$cmd ne ""} { set t [{*}$cmd $k $t] }
        write [file join $d [libname $k]] $t
    }
    return $d
}

# TEXT with CELL's area (the first "area : ...;" of its cell group) replaced by VALUE.
proc at::set_area {text cell value} {
    if {![regexp -indices "\n  cell \\($cell\\) \{\n    area : (\[^;\n\]*);" $text -> span]} { error "no area of cell $cell" }
    return [string replace $text {*}$span $value]
}

# The area line of CELL's group replaced by LINES (a list of whole lines, empty: removed).
proc at::set_area_line {text cell lines} {
    if {![regexp -indices "\n  cell \\($cell\\) \{\n(    area : \[^\n\]*\n)" $text -> span]} { error "no area line of cell $cell" }
    set repl [join [lmap l $lines {string cat $l "\n"}] ""]
    return [string replace $text {*}$span $repl]
}

# A copy of every cell's committed datasheet in $work/NAME/cells/<cell>/datasheet.md; CELL's text
# passed through CMD (called with the text). Returns the folder.
proc at::dscopy {name {cell ""} {cmd ""}} {
    variable root; variable work
    set d [file join $work $name cells]
    file delete -force $d
    foreach c [swelk::table::cellnames] {
        set t [slurp [file join $root cells $c datasheet.md]]
        if {$c eq $cell} { set t [{*}$cmd $t] }
        write [file join $d $c datasheet.md] $t
    }
    return $d
}

# TEXT of a datasheet with the Swelk area of CORNER's section set to VALUE (a string).
proc at::ds_area {corner value text} {
    set lines [split $text "\n"]
    set in 0; set done 0
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set l [lindex $lines $k]
        if {[string match "## *" $l]} { set in [string match "## Corner $corner:*" $l] }
        if {$in && [string match "| area | um^2 | *" $l]} {
            set f [split $l |]
            lset f 3 " $value "
            lset lines $k [join $f |]
            set done 1
        }
    }
    if {!$done} { error "no area row at $corner" }
    return [join $lines "\n"]
}

# The committed LEF with each OLD NEW replacement made once (OLD must be in it); written to NAME.lef.
proc at::lefcopy {name args} {
    variable lef; variable work
    set t [slurp $lef]
    foreach {old new} $args {
        set i [string first $old $t]
        if {$i < 0} { error "'$old' is not in the LEF" }
        set t [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
    }
    return [write [file join $work $name.lef] $t]
}

proc at::macro {cell} {
    variable lef
    if {![regexp "(?w)^MACRO $cell\n.*?^END $cell\n" [slurp $lef] m]} { error "no MACRO $cell" }
    return $m
}

# --- the committed views ----------------------------------------------------------------------
foreach at::cell [swelk::table::cellnames] {
    case "area: $at::cell: every Liberty file's and the datasheet's area equal its LEF SIZE" \
        -items [list cell.$at::cell.datasheet] [string map [list @C@ $at::cell] {
        set out [at::passes]
        if {![regexp -line {^ok   area: @C@: (.*)$} $out -> what]} { error "no verdict for the cell: $out" }
        puts "      @C@: $what"
    }]
}

case "area: the regenerated Liberty files (\$BUILD/liberty) equal the LEF SIZE too" {
    at::passes -libdir [file join $at::build liberty]
}

# --- one site off -------------------------------------------------------------------------------
case "area: every area one site too large, in both Liberty files, fails on every cell and file" {
    set d [at::libcopy all_plus [list apply {{k t} {
        foreach c [swelk::table::cellnames] {
            set t [at::set_area $t $c [format %.6g [expr {[at::footprint $c] + $at::site * [at::lef_h $c]}]]]
        }
        return $t
    }}]]
    set lines [at::fails {"FAIL area: *: * line *: Liberty area * um2, footprint LEF SIZE * (off by 2.4192 um2)"} -libdir $d]
    foreach c [swelk::table::cellnames] {
        foreach k [at::corners] {
            if {![llength [lsearch -all -glob $lines "FAIL area: $c: [at::libname $k] line *"]]} { error "$c in [at::libname $k] not caught" }
        }
    }
    set want [expr {[llength [swelk::table::cellnames]] * [llength [at::corners]]}]
    if {[llength $lines] != $want} { error "[llength $lines] FAIL lines, $want expected" }
    # The issue's figures: swinv_1 12.096 where its LEF SIZE 1.920 x 5.040 is 9.6768 um2.
    if {![llength [lsearch -glob $lines "FAIL area: swinv_1: * Liberty area 12.096 um2, footprint LEF SIZE 1.920 BY 5.040 = 9.6768 um2*"]]} {
        error "swinv_1 not reported with both values: [join $lines { | }]"
    }
}

case "area: every datasheet area one site too large, at each corner, fails on every cell and corner" {
    set d [file join $at::work ds_all_plus cells]
    file delete -force $d
    foreach c [swelk::table::cellnames] {
        set t [at::slurp [file join $at::root cells $c datasheet.md]]
        foreach k [at::corners] { set t [at::ds_area $k [format %.5g [expr {[at::footprint $c] + $at::site * [at::lef_h $c]}]] $t] }
        at::write [file join $d $c datasheet.md] $t
    }
    set lines [at::fails {"FAIL area: *: datasheet line * (*): area * um2, footprint LEF SIZE *"} -datasheets $d]
    set want [expr {[llength [swelk::table::cellnames]] * [llength [at::corners]]}]
    if {[llength $lines] != $want} { error "[llength $lines] FAIL lines, $want expected" }
}

# One cell one site too large or too small, the other cells right: only that cell fails. swfill_1
# is one site wide (one site less would be no cell); swtspcn_1 is the widest.
foreach {at::cell at::corner at::sites} {swinv_1 typ 1 swtspcn_1 slow -1 swfill_1 typ 1 swbuf_4 slow -1 swfill_4 typ -1} {
    case "area: $at::cell's area alone one site too [expr {$at::sites > 0 ? "large" : "small"}] at $at::corner fails, for it alone" \
        [list apply {{cell corner sites} {
            set v [format %.6g [expr {[at::footprint $cell] + $sites * $at::site * [at::lef_h $cell]}]]
            set d [at::libcopy one_${cell}_$sites [list apply {{cell corner v k t} {
                expr {$k eq $corner ? [at::set_area $t $cell $v] : $t}
            }} $cell $corner $v]]
            set lines [at::fails [list "FAIL area: $cell: [at::libname $corner] line *: Liberty area $v um2, footprint *"] -libdir $d]
            if {[llength $lines] != 1} { error "[llength $lines] FAIL lines, one expected: [join $lines { | }]" }
            # The same in the datasheet.
            set dd [at::dscopy ds_one_${cell}_$sites $cell [list at::ds_area $corner [format %.5g $v]]]
            set lines [at::fails [list "FAIL area: $cell: datasheet line * ($corner): area * um2, footprint *"] -datasheets $dd]
            if {[llength $lines] != 1} { error "[llength $lines] FAIL lines, one expected: [join $lines { | }]" }
        }} $at::cell $at::corner $at::sites]
}

# --- the tolerance: half a unit of the last printed digit (six significant digits in the Liberty,
# five in the datasheet). 1.2 of it off fails, each side; 0.8 of it passes, each side. swinv_1
# (9.6768 um2) and swtspcn_1 (48.384 um2, one decade up: ten times the tolerance).
foreach {at::cell at::f} {swinv_1 1.2 swinv_1 -1.2 swinv_1 0.8 swinv_1 -0.8 swtspcn_1 1.2 swtspcn_1 -1.2 swtspcn_1 0.8 swtspcn_1 -0.8} {
    set at::verdict [expr {abs($at::f) > 1 ? "fails" : "passes"}]
    case "area: $at::cell's Liberty area $at::f times the tolerance off $at::verdict" [list apply {{cell f verdict} {
        set a [at::footprint $cell]
        set v [format %.9g [expr {$a + $f * [at::tol $a 6]}]]
        set d [at::libcopy tol_lib_${cell}_$f [list apply {{cell v k t} {
            expr {$k eq "typ" ? [at::set_area $t $cell $v] : $t}
        }} $cell $v]]
        if {$verdict eq "passes"} {
            at::passes -libdir $d
        } else {
            set lines [at::fails [list "FAIL area: $cell: [at::libname typ] line *: Liberty area $v um2, footprint *"] -libdir $d]
            if {[llength $lines] != 1} { error "[llength $lines] FAIL lines, one expected" }
        }
    }} $at::cell $at::f $at::verdict]
    case "area: $at::cell's datasheet area $at::f times the tolerance off $at::verdict" [list apply {{cell f verdict} {
        set a [at::footprint $cell]
        set v [format %.9g [expr {$a + $f * [at::tol $a 5]}]]
        set d [at::dscopy tol_ds_${cell}_$f $cell [list at::ds_area slow $v]]
        if {$verdict eq "passes"} {
            at::passes -datasheets $d
        } else {
            set lines [at::fails [list "FAIL area: $cell: datasheet line * (slow): area $v um2, footprint *"] -datasheets $d]
            if {[llength $lines] != 1} { error "[llength $lines] FAIL lines, one expected" }
        }
    }} $at::cell $at::f $at::verdict]
}

# --- the datasheet's area row: wrong, missing, repeated, garbled, outside a corner -------------------
case "area: a datasheet whose area row is missing, repeated, garbled or outside a corner fails" {
    # removed at typ
    set d [at::dscopy ds_norow swinv_1 [list apply {{t} {
        regsub -line {^\| area \| um\^2 \| [^\n]*\n} $t "" t
        return $t
    }}]]
    at::fails {"FAIL area: swinv_1: the datasheet has no area row in a section '## Corner typ:'"} -datasheets $d
    # twice at typ
    set d [at::dscopy ds_tworows swinv_1 [list apply {{t} {
        regsub -line {^(\| area \| um\^2 \| [^\n]*\n)} $t {\1\1} t
        return $t
    }}]]
    at::fails {"FAIL area: swinv_1: the datasheet has 2 area rows at typ, one expected"} -datasheets $d
    # garbled figure, garbled unit
    foreach {tag old new} {fig "| area | um^2 | 9.6768 |" "| area | um^2 | 9.6768um |" unit "| area | um^2 | 9.6768 |" "| area | um | 9.6768 |"} {
        set d [at::dscopy ds_garbled_$tag swinv_1 [list apply {{old new t} {
            set i [string first $old $t]
            if {$i < 0} { error "no '$old'" }
            string replace $t $i [expr {$i + [string length $old] - 1}] $new
        }} $old $new]]
        at::fails {"FAIL area: swinv_1: datasheet line *: the area row is garbled: *"} -datasheets $d
    }
    # a right area row in a section that is no corner's (its corner's row moved out of it)
    set d [at::dscopy ds_outside swtap [list apply {{t} {
        set lines [split $t "\n"]
        set k [lsearch -glob $lines "| area | um^2 | *"]
        set row [lindex $lines $k]
        set lines [lreplace $lines $k $k]
        set j [lsearch -glob $lines "## Runs*"]
        set lines [linsert $lines [expr {$j + 1}] $row]
        return [join $lines "\n"]
    }}]]
    at::fails {"FAIL area: swtap: datasheet line *: an area row outside a core corner's section: *"
        "FAIL area: swtap: the datasheet has no area row in a section '## Corner typ:'"} -datasheets $d
}

case "area: a missing datasheet fails" {
    set d [at::dscopy ds_missing]
    file delete [file join $d swtie datasheet.md]
    at::fails {"FAIL area: swtie: cannot read the datasheet: no file *"} -datasheets $d
}

# --- the LEF: missing, cut short, SIZE garbled, missing or repeated, a MACRO missing ------------------
case "area: a missing LEF fails" {
    set lines [at::fails {"FAIL area: cannot read the LEF: no file *" "FAIL area: *: no footprint: *"
        "FAIL area: *.lib: cell * has no MACRO with a readable SIZE in the LEF"} -lef [file join $at::work none.lef]]
}

case "area: a LEF cut short (no END LIBRARY, or inside a MACRO) fails" {
    set t [at::slurp $at::lef]
    set p [at::write [file join $at::work noend.lef] [string range $t 0 [expr {[string first "END LIBRARY" $t] - 1}]]]
    at::fails {"FAIL area: the LEF * has no END LIBRARY (cut short?)"} -lef $p
    set i [string first "MACRO swtap" $t]
    set p [at::write [file join $at::work half.lef] [string range $t 0 [expr {$i + 200}]]]
    at::fails {"FAIL area: the LEF * ends inside MACRO swtap" "FAIL area: the LEF * has no END LIBRARY (cut short?)"
        "FAIL area: sw*: no footprint: *" "FAIL area: *.lib: cell sw* has no MACRO with a readable SIZE in the LEF"} -lef $p
}

foreach {at::what at::new at::pat} {
    "without BY"        "SIZE 1.920 5.040 ;"        "*the LEF's SIZE line * is garbled*"
    "without ';'"       "SIZE 1.920 BY 5.040"       "*the LEF's SIZE line * is garbled*"
    "a side not a number" "SIZE 1.92O BY 5.040 ;"   "*the LEF's SIZE line * is garbled*"
    "a zero side"       "SIZE 0.000 BY 5.040 ;"     "*the LEF's SIZE line * has a zero side*"
} {
    case "area: swinv_1's SIZE line $at::what fails" [list apply {{new pat} {
        set m [at::macro swinv_1]
        set p [at::lefcopy size_[incr at::n] $m [string map [list "SIZE 1.920 BY 5.040 ;" $new] $m]]
        at::fails [list "FAIL area: swinv_1: $pat"] -lef $p
    }} $at::new $at::pat]
}

case "area: swinv_1's SIZE line removed, or written twice, fails" {
    set m [at::macro swinv_1]
    set p [at::lefcopy nosize $m [string map [list "  SIZE 1.920 BY 5.040 ;\n" ""] $m]]
    at::fails {"FAIL area: swinv_1: the LEF's MACRO has no SIZE line"} -lef $p
    set p [at::lefcopy twosize $m [string map [list "  SIZE 1.920 BY 5.040 ;\n" "  SIZE 1.920 BY 5.040 ;\n  SIZE 2.400 BY 5.040 ;\n"] $m]]
    at::fails {"FAIL area: swinv_1: the LEF's MACRO has 2 SIZE lines"} -lef $p
}

case "area: a cell's MACRO missing from the LEF fails" {
    set p [at::lefcopy nomacro [at::macro swbuf_4] ""]
    at::fails {"FAIL area: swbuf_4: no footprint: *" "FAIL area: *.lib: cell swbuf_4 has no MACRO with a readable SIZE in the LEF"} -lef $p
}

# --- the Liberty: area line garbled, missing, repeated; a cell missing, an extra one; a file missing --
foreach {at::what at::lines at::pat} {
    "with a unit"         {"    area : 9.6768 um2;"}                       "FAIL area: *.lib: cannot read the Liberty file: *line 55*"
    "without ';'"         {"    area : 9.6768"}                            "FAIL area: *.lib: cannot read the Liberty file: *"
    "not a number"        {"    area : 9.67.68;"}                          "FAIL area: swinv_1: *.lib line 55: area '9.67.68' is not a number"
    "removed"             {}                                               "FAIL area: swinv_1: *.lib's cell group has 0 area attributes, one expected"
    "written twice"       {"    area : 9.6768;" "    area : 9.6768;"}      "FAIL area: swinv_1: *.lib's cell group has 2 area attributes, one expected"
    "a complex attribute" {"    area (9.6768);"}                           "FAIL area: swinv_1: *.lib's area is not a simple attribute*"
} {
    case "area: swinv_1's Liberty area line $at::what fails" [list apply {{lines pat} {
        set d [at::libcopy area_line_[incr at::n] [list apply {{lines k t} {
            expr {$k eq "typ" ? [at::set_area_line $t swinv_1 $lines] : $t}
        }} $lines]]
        at::fails [list $pat] -libdir $d
    }} $at::lines $at::pat]
}

# Text of the cell group of CELL (from its "  cell (" line to its closing "  }" line).
proc at::group {text cell} {
    if {![regexp -indices "\n  cell \\($cell\\) \{\n.*?\n  \}\n" $text span]} { error "no cell group $cell" }
    return $span
}

case "area: a cell missing from a Liberty file fails" {
    set d [at::libcopy nocell [list apply {{k t} {
        if {$k ne "slow"} { return $t }
        lassign [at::group $t swfill_2] s e
        string replace $t [expr {$s + 1}] $e ""
    }}]]
    at::fails {"FAIL area: swfill_2: swelk_slow_*.lib has no cell group swfill_2"} -libdir $d
}

case "area: a cell group twice in a Liberty file fails" {
    set d [at::libcopy twocells [list apply {{k t} {
        if {$k ne "typ"} { return $t }
        lassign [at::group $t swfill_2] s e
        set g [string range $t [expr {$s + 1}] $e]
        string replace $t [expr {$s + 1}] $e "$g$g"
    }}]]
    at::fails {"FAIL area: swfill_2: swelk_typ_*.lib has 2 cell groups swfill_2"} -libdir $d
}

case "area: a Liberty cell that is in neither the cell list nor the LEF fails" {
    set d [at::libcopy extracell [list apply {{k t} {
        if {$k ne "typ"} { return $t }
        lassign [at::group $t swfill_2] s e
        set g [string map {"cell (swfill_2)" "cell (swfill_8)"} [string range $t [expr {$s + 1}] $e]]
        string replace $t [expr {$s + 1}] $e "[string range $t [expr {$s + 1}] $e]$g"
    }}]]
    at::fails {"FAIL area: swelk_typ_*.lib: cell swfill_8 is not in the cell list"
        "FAIL area: swelk_typ_*.lib: cell swfill_8 has no MACRO with a readable SIZE in the LEF"} -libdir $d
}

case "area: a corner's Liberty file missing, or cut short, fails" {
    set d [at::libcopy nofile]
    file delete [file join $d [at::libname slow]]
    at::fails {"FAIL area: corner slow: no Liberty file *"} -libdir $d
    set d [at::libcopy cut [list apply {{k t} {
        expr {$k eq "typ" ? [string range $t 0 [expr {[string length $t] / 2}]] : $t}
    }}]]
    at::fails {"FAIL area: swelk_typ_*.lib: cannot read the Liberty file: *"} -libdir $d
}

case "area: a missing cell list fails" {
    at::fails {"FAIL area: cannot read the cell list: *"} -celllist [file join $at::work none.tsv]
}

# --- cell_width on the built layouts, unpatched and with one site more ---------------------------
# A copy of the sources (swelk::test::copy_tree), with or without the patch; in a tclsh of its own,
# the copy's swelk::table and swelk::liberty (sourced from the copy, so no other one is loaded)
# compute each cell's area as the characterizer does (cell_width of $BUILD/cells/<cell>/layout/
# <cell>.mag times the row height), and the writer's plain_cell writes its area line. Returns a
# dict cell -> the area as written.
proc at::written_areas {name patch} {
    variable work; variable build
    set tree [swelk::test::copy_tree [file join $work $name tree]]
    if {$patch ne ""} { swelk::test::apply_patch $tree $patch }
    set script [write [file join $work $name areas.tcl] {
        lassign $argv tree build
        source [file join $tree lib tcl swelk table.tcl]
        source [file join $tree lib tcl swelk liberty.tcl]
        if {[swelk::table::root] ne [file normalize $tree]} { error "swelk::table reads [swelk::table::root], not the copy" }
        foreach cell [swelk::table::cellnames] {
            set mag [file join $build cells $cell layout $cell.mag]
            set area [expr {[swelk::liberty::cell_width $mag] * [swelk::table::t row_height]}]
            if {![regexp {\n    area : ([^;\n]*);\n} [swelk::liberty::plain_cell $cell $area 0] -> a]} { error "$cell: no area line written" }
            puts "$cell $a"
        }
    }]
    set out [exec tclsh $script $tree $build 2>@1]
    set d [dict create]
    foreach l [split [string trim $out] "\n"] { dict set d {*}$l }
    if {[lsort [dict keys $d]] ne [lsort [swelk::table::cellnames]]} { error "areas of [dict keys $d], not of the cell list: $out" }
    return $d
}

# Liberty and datasheet copies in $work/NAME with the areas AREAS (cell -> area), every corner.
proc at::with_areas {name areas} {
    set d [libcopy $name [list apply {{areas k t} {
        dict for {c a} $areas { set t [at::set_area $t $c $a] }
        return $t
    }} $areas]]
    set ds [file join $at::work $name cells]
    file delete -force $ds
    dict for {c a} $areas {
        set t [slurp [file join $at::root cells $c datasheet.md]]
        foreach k [corners] { set t [ds_area $k [format %.5g $a] $t] }
        write [file join $ds $c datasheet.md] $t
    }
    return [list $d $ds]
}

case "area: the unpatched cell_width on the built layouts gives each cell's LEF area (the gate passes)" {
    set areas [at::written_areas unpatched ""]
    dict for {c a} $areas {
        if {abs($a - [at::footprint $c]) > 1e-9} { error "$c: cell_width x row height $a um2, LEF [at::footprint $c] um2" }
    }
    lassign [at::with_areas unpatched $areas] d ds
    at::passes -libdir $d -datasheets $ds
    puts "      [join [lmap {c a} $areas {string cat "$c $a"}] {, }]"
}

case "area: fault: cell_width counting one site more (tests/patches/liberty_width_one_site.patch) is caught on every cell" {
    set areas [at::written_areas patched liberty_width_one_site.patch]
    lassign [at::with_areas patched $areas] d ds
    set lines [at::fails {"FAIL area: *: *.lib line *: Liberty area * um2, footprint LEF SIZE * (off by 2.4192 um2)"
        "FAIL area: *: datasheet line * (*): area * um2, footprint LEF SIZE * (off by 2.419* um2)"} -libdir $d -datasheets $ds]
    foreach c [swelk::table::cellnames] {
        foreach k [at::corners] {
            if {![llength [lsearch -glob $lines "FAIL area: $c: [at::libname $k] line *"]]} { error "$c in [at::libname $k] not caught" }
            if {![llength [lsearch -glob $lines "FAIL area: $c: datasheet line * ($k):*"]]} { error "$c's datasheet at $k not caught" }
        }
    }
    set want [expr {2 * [llength [swelk::table::cellnames]] * [llength [at::corners]]}]
    if {[llength $lines] != $want} { error "[llength $lines] FAIL lines, $want expected" }
    puts "      swinv_1 [dict get $areas swinv_1], swfill_1 [dict get $areas swfill_1] um2 (LEF [at::footprint swinv_1], [at::footprint swfill_1])"
}
