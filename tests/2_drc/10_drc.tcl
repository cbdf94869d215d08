# DRC gate (Swelk specification §6.1; limit §10: zero errors from run_drc.py --no_density).
# The runs themselves are `make drc`'s (mk/20_drc.mk); these cases judge their reports and run
# the kit's DRC again on damaged copies.
namespace eval drc_tests {
    variable B [swelk::test::build]
    variable R [swelk::test::root]
    variable gate [file join $R scripts drc gate.tcl]
    variable cells [exec tclsh [file join $R scripts tables cells.tcl]]
    variable tapless [exec tclsh [file join $R scripts tables cells.tcl] all tapless]

    proc report {name top} {
        variable B
        if {$name eq "array"} { return [file join $B drc array swelk_array_swelk_array_full.lyrdb] }
        return [file join $B drc $name "${top}_${top}_full.lyrdb"]
    }
    proc cell_top {c} {
        variable tapless
        expr {$c in $tapless ? "${c}_between_swtap" : $c}
    }
    # The real report of swinv_1 with one violation written into it: the only difference from a
    # passing report is that one item.
    proc one_item_report {dest} {
        variable R
        set f [open [report swinv_1 swinv_1] r]; set d [read $f]; close $f
        set f [open [file join $R tests cases drc one_item.xml] r]; set item [read $f]; close $f
        set n [string first "</items>" $d]
        if {$n < 0} { error "the real report has no </items>" }
        set f [open $dest w]; puts -nonewline $f "[string range $d 0 $n-1]$item[string range $d $n end]"; close $f
        return $dest
    }
}

foreach c $drc_tests::cells {
    case "DRC: $c alone[expr {$c in $drc_tests::tapless ? { (tapless: between two swtap)} : {}}] and in the abutment array" \
        -items [list cell.$c.drc] [string map [list @C@ $c] {
        set t [drc_tests::cell_top @C@]
        gate tclsh $drc_tests::gate [drc_tests::report @C@ $t] $t
        gate tclsh $drc_tests::gate [drc_tests::report array swelk_array] swelk_array
    }]
}

case "DRC: the abutment array holds every ordered pair side by side and flipped rows sharing both rails" {
    set f [open [file join $drc_tests::B drc swelk_array.gds.rows] r]; set rows [split [string trim [read $f]] "\n"]; close $f
    if {[llength $rows] != 3} { error "array has [llength $rows] rows, not 3" }
    lassign [split [lindex $rows 0] "\t"] k0 o0 below
    lassign [split [lindex $rows 1] "\t"] k1 o1 mid
    lassign [split [lindex $rows 2] "\t"] k2 o2 above
    if {"$k0 $o0 $k1 $o1 $k2 $o2" ne "-1 flipped 0 upright 1 flipped"} { error "rows are $k0 $o0, $k1 $o1, $k2 $o2" }
    set pairs {}
    foreach a [lrange $mid 0 end-1] b [lrange $mid 1 end] { lappend pairs "$a $b" }
    foreach a $drc_tests::cells {
        foreach b $drc_tests::cells {
            if {"$a $b" ni $pairs} { error "the pair $a $b does not stand side by side" }
        }
    }
}

case "DRC gate: exactly one violation (just past the limit of zero) fails" {
    set d [swelk::test::work drc]; file mkdir $d
    set out [must_fail tclsh $drc_tests::gate [drc_tests::one_item_report [file join $d one_item.lyrdb]] swinv_1]
    if {![string match "*1 violations*M1.b*" $out]} { error "failed for another reason: $out" }
}

case "DRC gate: a missing report fails" {
    must_fail tclsh $drc_tests::gate [swelk::test::work drc no_such.lyrdb] swinv_1
}

case "DRC gate: a report cut short fails" {
    set d [swelk::test::work drc]; file mkdir $d
    set f [open [drc_tests::report swinv_1 swinv_1] r]; set t [read $f]; close $f
    set f [open [file join $d cut.lyrdb] w]; puts -nonewline $f [string range $t 0 [expr {[string length $t] / 2}]]; close $f
    must_fail tclsh $drc_tests::gate [file join $d cut.lyrdb] swinv_1
}

case "DRC gate: a garbled report fails" {
    set d [swelk::test::work drc]; file mkdir $d
    set f [open [file join $d garbled.lyrdb] w]; puts $f "<report-database><items><item>"; close $f
    must_fail tclsh $drc_tests::gate [file join $d garbled.lyrdb] swinv_1
}

case "DRC gate: a clean report of another cell does not pass for swinv_1" {
    must_fail tclsh $drc_tests::gate [drc_tests::report swtap swtap] swinv_1
}

case "DRC gate: a report with the violations but few rule categories (a deck that did not run whole) fails" {
    set d [swelk::test::work drc]; file mkdir $d
    set f [open [drc_tests::report swinv_1 swinv_1] r]; set t [read $f]; close $f
    # Keep the first rule category only.
    set a [string first "<categories>" $t]; set b [string first "</category>" $t]; set e [string first "\n </categories>" $t]
    set f [open [file join $d few.lyrdb] w]
    puts -nonewline $f "[string range $t 0 [expr {$b + 10}]][string range $t $e end]"; close $f
    set out [must_fail tclsh $drc_tests::gate [file join $d few.lyrdb] swinv_1]
    if {![string match "*rule categories*" $out]} { error "failed for another reason: $out" }
}

case "DRC fault: a Metal1 spacing cut below rule M1.b in swinv_1 is caught alone and in the array" -items {fault.drc.spacing_cut} {
    set d [swelk::test::work drc spacing_cut]
    set tree [copy_tree [file join $d tree]]
    apply_patch $tree drc_m1_spacing_cut.patch
    set gds [build_layout $tree swinv_1 [file join $d layout]]
    exec tclsh [file join $drc_tests::R scripts drc kit_drc.tcl] $gds swinv_1 [file join $d drc] 2>@1
    set out [must_fail tclsh $drc_tests::gate [file join $d drc swinv_1_swinv_1_full.lyrdb] swinv_1]
    if {![string match "*M1.b*" $out]} { error "DRC failed, but not on M1.b: $out" }
    # The damaged swinv_1 among intact cells: one cell fails while the rest pass.
    set gd [file join $d gds]; file mkdir $gd
    foreach c $drc_tests::cells { file copy -force [file join $drc_tests::B gds $c.gds] $gd }
    file copy -force $gds $gd
    exec $::env(PYTHON_EXE) [file join $drc_tests::R scripts drc compose.py] --gds-dir $gd \
        --out [file join $d array.gds] --top swelk_array --pairs $drc_tests::cells 2>@1
    exec tclsh [file join $drc_tests::R scripts drc kit_drc.tcl] [file join $d array.gds] swelk_array [file join $d array] 2>@1
    set out [must_fail tclsh $drc_tests::gate [file join $d array array_swelk_array_full.lyrdb] swelk_array]
    if {![string match "*M1.b*" $out]} { error "array DRC failed, but not on M1.b: $out" }
}
