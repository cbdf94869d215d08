# DRC gate (Swelk specification §6.1; limit §10: zero errors from run_drc.py --no_density).
# The runs themselves are `make drc`'s (mk/20_drc.mk); these cases judge their reports and run
# the kit's DRC again on damaged copies. The gate requires every rule category of the deck as §6.1
# runs it (scripts/drc/deck_categories.tsv): a report of a run that left rules out fails.
source [file join [swelk::test::root] tests cases drc helpers.tcl]
namespace eval drc_tests {
    variable B [swelk::test::build]
    variable R [swelk::test::root]
    variable gate [file join $R scripts drc gate.tcl]
    variable kit_drc [file join $R scripts drc kit_drc.tcl]
    variable damage [file join $R tests cases drc gds_damage.py]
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
        set d [drccase::slurp [report swinv_1 swinv_1]]
        set item [drccase::slurp [file join $R tests cases drc one_item.xml]]
        set n [string first "</items>" $d]
        if {$n < 0} { error "the real report has no </items>" }
        return [drccase::spit $dest "[string range $d 0 $n-1]$item[string range $d $n end]"]
    }
    # The violations of a report by rule, as a sorted list {rule count ...}.
    proc hits {lyrdb} {
        set by [dict create]
        foreach it [dict get [swelk::drc::report $lyrdb] items] { dict incr by [lindex $it 0] }
        return [lsort -stride 2 [dict get $by]]
    }
    # Case c-drc-feol (tests/cases/drc/c-drc-feol.tsv): its boxes as gds_damage.py's arguments, and
    # the expected violations of RUN (full or no_feol) as hits' list.
    proc feol_case {} {
        variable R
        set boxes {}
        set expect [dict create]
        foreach line [split [drccase::slurp [file join $R tests cases drc c-drc-feol.tsv]] "\n"] {
            if {$line eq "" || [string index $line 0] eq "#"} continue
            set f [split $line "\t"]
            switch -- [lindex $f 0]/[llength $f] {
                box/7 { lappend boxes {*}[lrange $f 2 end] }
                expect/4 { dict set expect [lindex $f 1] [lindex $f 2] [lindex $f 3] }
                default { error "c-drc-feol.tsv: unparsed line: $line" }
            }
        }
        foreach run {full no_feol} {
            if {![dict exists $expect $run]} { error "c-drc-feol.tsv expects nothing of run $run" }
            dict set expect $run [lsort -stride 2 [dict get $expect $run]]
        }
        return [list $boxes $expect]
    }
    # The planted copy of case c-drc-feol in DIR: the built swinv_1 with the case's boxes.
    proc feol_case_gds {dir} {
        variable B; variable damage
        file mkdir $dir
        set gds [file join $dir swinv_1_feol.gds]
        exec $::env(PYTHON_EXE) $damage add [file join $B gds swinv_1.gds] $gds {*}[lindex [feol_case] 0] 2>@1
        return $gds
    }
    # A damaged swinv_1 (GDS) run through the kit's DRC alone and among intact cells in the
    # abutment array: the gate fails both, and each report's violations are of RULES only. Returns
    # the alone run's hits.
    proc caught_alone_and_in_array {d gds rules} {
        variable R; variable B; variable cells; variable gate; variable kit_drc
        exec tclsh $kit_drc $gds swinv_1 [file join $d drc] 2>@1
        set lyrdb [file join $d drc "[file rootname [file tail $gds]]_swinv_1_full.lyrdb"]
        set out [must_fail tclsh $gate $lyrdb swinv_1]
        foreach r $rules { if {![string match "*violations*$r*" $out]} { error "DRC failed, but not on $r: $out" } }
        if {[string match "*did not run whole*" $out]} { error "the run left rules out: $out" }
        set alone [hits $lyrdb]
        if {[lsort [dict keys $alone]] ne [lsort $rules]} { error "swinv_1 alone: violations $alone, not of $rules only" }
        # The damaged swinv_1 among intact cells: one cell fails while the rest pass.
        set gd [file join $d gds]; file mkdir $gd
        foreach c $cells { file copy -force [file join $B gds $c.gds] $gd }
        file copy -force $gds [file join $gd swinv_1.gds]
        exec $::env(PYTHON_EXE) [file join $R scripts drc compose.py] --gds-dir $gd \
            --out [file join $d array.gds] --top swelk_array --pairs $cells 2>@1
        exec tclsh $kit_drc [file join $d array.gds] swelk_array [file join $d array] 2>@1
        set lyrdb [file join $d array array_swelk_array_full.lyrdb]
        set out [must_fail tclsh $gate $lyrdb swelk_array]
        foreach r $rules { if {![string match "*violations*$r*" $out]} { error "array DRC failed, but not on $r: $out" } }
        set arr [hits $lyrdb]
        if {[lsort [dict keys $arr]] ne [lsort $rules]} { error "array: violations $arr, not of $rules only" }
        puts "      alone: $alone; in the array: $arr"
        return $alone
    }
    # A copy of the gate (gate.tcl, deck.tcl, lyrdb.py) in DIR whose list of the deck's categories
    # is TEXT (none when TEXT is "-"); returns the copy's gate.tcl.
    proc gate_with_list {dir text} {
        variable R
        file mkdir $dir
        foreach f {gate.tcl deck.tcl lyrdb.py} { file copy -force [file join $R scripts drc $f] $dir }
        if {$text ne "-"} { drccase::spit [file join $dir deck_categories.tsv] $text }
        return [file join $dir gate.tcl]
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

# --- The deck's rule categories ----------------------------------------------------------------
case "DRC: every built report (each cell, the array) lists exactly the deck's committed rule categories, data-dependent ones aside" {
    set n 0
    foreach c $drc_tests::cells {
        set t [drc_tests::cell_top $c]
        drccase::exact_categories [drc_tests::report $c $t]
        incr n
    }
    set k [drccase::exact_categories [drc_tests::report array swelk_array]]
    puts "      $n cell reports and the array's: $k categories each"
}

case "DRC deck list: every category that the kit's rule files of the §6.1 run write is listed, the data-dependent ones aside" {
    set outputs [swelk::drc::kit_outputs]
    set listed [dict create]
    foreach row [swelk::drc::categories] { dict set listed {*}$row }
    set dd [drccase::data_dependent]
    set errs {}
    set literal {}
    foreach o $outputs {
        lassign $o part name
        if {[string first "#\{" $name] < 0} {
            lappend literal $name
            if {[dict exists $dd $name]} {
                if {[lindex [dict get $dd $name] 0] ne $part} { lappend errs "data-dependent $name is written by $part, not [lindex [dict get $dd $name] 0]" }
            } elseif {![dict exists $listed $name]} {
                lappend errs "$name ($part) is not listed"
            } elseif {[dict get $listed $name] ne $part} {
                lappend errs "$name is listed under [dict get $listed $name], written by $part"
            }
        } else {
            # A name the deck builds (one a layer or level): at least one listed category of it.
            set p [swelk::drc::pattern $name]
            set hit [dict filter $listed script {c q} { expr {$q eq $part && [string match $p $c]} }]
            if {![dict size $hit]} { lappend errs "no listed category of $part's \"$name\"" }
        }
    }
    # Each data-dependent exception is a rule of the kit that the list leaves out.
    dict for {name v} $dd {
        if {$name ni $literal} { lappend errs "data-dependent $name is no output of the kit's rule files" }
        if {[dict exists $listed $name]} { lappend errs "data-dependent $name is in the list" }
    }
    # Every listed category comes from the rule file it names.
    dict for {name part} $listed {
        if {[swelk::drc::part_of $name $outputs] ne $part} { lappend errs "$name: listed under $part, written by '[swelk::drc::part_of $name $outputs]'" }
    }
    set by [dict create]
    dict for {name part} $listed { dict incr by [swelk::drc::folder $part] }
    foreach p $swelk::drc::parts { if {![dict exists $by $p]} { lappend errs "no listed category of $p" } }
    if {[llength $errs]} { error "[llength $errs] faults: [join [lrange $errs 0 19] {; }]" }
    puts "      [dict size $listed] listed: [join [lmap {f n} $by { format "%s %d" $f $n }] {, }]; data-dependent: [join [dict keys $dd] {, }]"
}

case "DRC deck list: made from the kit's deck on this machine (its deck-sha256)" {
    set t [drccase::slurp [swelk::drc::list_file]]
    if {![regexp -line {^# deck-sha256: ([0-9a-f]{64})$} $t - want]} { error "the list's header has no deck-sha256 line" }
    set got [swelk::drc::digest]
    if {$got ne $want} { error "the kit's deck has changed since the list was made (sha256 $got, the list's $want): remake it (make drc-categories)" }
}

# --- The gate on damaged reports -----------------------------------------------------------------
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
    set t [drccase::slurp [drc_tests::report swinv_1 swinv_1]]
    must_fail tclsh $drc_tests::gate [drccase::spit [file join $d cut.lyrdb] [string range $t 0 [expr {[string length $t] / 2}]]] swinv_1
}

case "DRC gate: a garbled report fails" {
    set d [swelk::test::work drc]; file mkdir $d
    must_fail tclsh $drc_tests::gate [drccase::spit [file join $d garbled.lyrdb] "<report-database><items><item>\n"] swinv_1
}

case "DRC gate: a clean report of another cell does not pass for swinv_1" {
    must_fail tclsh $drc_tests::gate [drc_tests::report swtap swtap] swinv_1
}

# One category missing, the rest present: once for each part of the deck (a front-end and a
# back-end rule by name, else the part's first listed category).
foreach part $swelk::drc::parts {
    case "DRC gate: swinv_1's clean report without one rule category of $part fails, naming it" [list apply {{part} {
        set pick [dict create feol Gat.a beol M1.b]
        if {[dict exists $pick $part]} {
            set name [dict get $pick $part]
        } else {
            set name [lindex [lsearch -inline -index 1 -glob [swelk::drc::categories] $part*] 0]
        }
        set d [swelk::test::work drc]; file mkdir $d
        set r [drccase::without_categories [drc_tests::report swinv_1 swinv_1] [file join $d without.lyrdb] [list $name]]
        set out [must_fail tclsh $drc_tests::gate $r swinv_1]
        set n [llength [swelk::drc::categories]]
        if {[string first "did not run whole: 1 of its $n rule categories missing ($part 1): $name\n" "$out\n"] < 0} {
            error "failed, but not on the one missing category $name: $out"
        }
        puts "      [lindex [split $out \n] 0]"
    }} $part]
}

case "DRC gate: a report that lists only its first rule category fails" {
    set d [swelk::test::work drc]; file mkdir $d
    set all [dict get [swelk::drc::report [drc_tests::report swinv_1 swinv_1]] categories]
    set r [drccase::without_categories [drc_tests::report swinv_1 swinv_1] [file join $d few.lyrdb] [lrange $all 1 end]]
    set out [must_fail tclsh $drc_tests::gate $r swinv_1]
    if {![string match "*did not run whole: [expr {[llength $all] - 1}] of its*(* in all)*" $out]} { error "failed for another reason: $out" }
}

# The gate's other input, the list of the deck's categories: missing, garbled, empty.
case "DRC gate: without its list of the deck's rule categories the gate fails" {
    set g [drc_tests::gate_with_list [swelk::test::work gate] -]
    set out [must_fail tclsh $g [drc_tests::report swinv_1 swinv_1] swinv_1]
    if {![string match "*no list of the deck's rule categories*" $out]} { error "failed for another reason: $out" }
}
case "DRC gate: a list of the deck's rule categories with a garbled line fails" {
    set t [drccase::slurp [swelk::drc::list_file]]
    set t [string map [list "\nGat.a\tfeol/5_8_gatpoly.drc\n" "\nGat.a feol/5_8_gatpoly.drc\n"] $t]
    set g [drc_tests::gate_with_list [swelk::test::work gate] $t]
    set out [must_fail tclsh $g [drc_tests::report swinv_1 swinv_1] swinv_1]
    if {![string match "*not 'category<TAB>rule file': Gat.a feol*" $out]} { error "failed for another reason: $out" }
}
case "DRC gate: a list of the deck's rule categories that lists none fails" {
    set t [join [lsearch -all -inline [split [drccase::slurp [swelk::drc::list_file]] "\n"] "#*"] "\n"]
    set g [drc_tests::gate_with_list [swelk::test::work gate] $t]
    set out [must_fail tclsh $g [drc_tests::report swinv_1 swinv_1] swinv_1]
    if {![string match "*lists no rule category*" $out]} { error "failed for another reason: $out" }
}

# --- Faults ------------------------------------------------------------------------------------
case "DRC fault: a Metal1 spacing cut below rule M1.b in swinv_1 is caught alone and in the array" -items {fault.drc.spacing_cut} {
    set d [swelk::test::work drc spacing_cut]
    set tree [copy_tree [file join $d tree]]
    apply_patch $tree drc_m1_spacing_cut.patch
    drc_tests::caught_alone_and_in_array $d [build_layout $tree swinv_1 [file join $d layout]] M1.b
}

case "DRC fault: a front-end spacing cut (GatPoly and gate Cont to Activ, rules Gat.d and Cnt.e) in swinv_1 is caught alone and in the array" {
    set d [swelk::test::work drc feol_cut]
    set alone [drc_tests::caught_alone_and_in_array $d [drccase::feol_fault_gds $d] {Gat.d Cnt.e}]
    if {$alone ne {Cnt.e 1 Gat.d 1}} { error "swinv_1 alone: $alone, not Cnt.e x1 and Gat.d x1 (the patch's two cuts)" }
}

# Case c-drc-feol: a front-end fault, and a run of the deck without its front-end rules.
case "DRC case c-drc-feol: the kit's DRC as §6.1 runs it fails the copy on Act.a and Gat.a, with exactly the case's violations" {
    set d [swelk::test::work c-drc-feol]
    set gds [drc_tests::feol_case_gds $d]
    exec tclsh $drc_tests::kit_drc $gds swinv_1 [file join $d drc] 2>@1
    set lyrdb [file join $d drc swinv_1_feol_swinv_1_full.lyrdb]
    set out [must_fail tclsh $drc_tests::gate $lyrdb swinv_1]
    foreach r {Act.a Gat.a} { if {![regexp "violations: .*\\m[string map {. \\.} $r] x" $out]} { error "the gate does not name $r: $out" } }
    if {[string match "*did not run whole*" $out]} { error "the run left rules out: $out" }
    set want [dict get [lindex [drc_tests::feol_case] 1] full]
    if {[drc_tests::hits $lyrdb] ne $want} { error "violations [drc_tests::hits $lyrdb], not the case's $want" }
    puts "      [lindex [split $out \n] 0]"
}

case "DRC case c-drc-feol: the same copy through run_drc.py with --no_feol added fails for its missing front-end categories, with or without its violations" {
    set d [swelk::test::work c-drc-feol]
    set gds [drc_tests::feol_case_gds $d]
    # The kit's runner itself, as scripts/drc/kit_drc.tcl calls it, with --no_feol added.
    set run [file join $d drc_no_feol]; file mkdir [file join $run klayout_home]
    set ::env(KLAYOUT_HOME) [file join $run klayout_home]
    catch {exec $::env(PYTHON_EXE) [file join [swelk::drc::kitdir] run_drc.py] --path=$gds --topcell=swinv_1 \
               --run_dir=$run --no_density --mp=1 --no_feol > [file join $run run_drc.out] 2>@1}
    set lyrdb [file join $run swinv_1_feol_swinv_1_full.lyrdb]
    set want [dict get [lindex [drc_tests::feol_case] 1] no_feol]
    if {[drc_tests::hits $lyrdb] ne $want} { error "violations [drc_tests::hits $lyrdb], not the case's $want" }
    # The categories it lacks are exactly the front-end rule files' ones.
    set got [dict get [swelk::drc::report $lyrdb] categories]
    set feol [lmap row [lsearch -all -inline -index 1 -glob [swelk::drc::categories] feol/*] { lindex $row 0 }]
    set missing [lmap row [swelk::drc::categories] { set c [lindex $row 0]; if {$c in $got} continue; set c }]
    if {[lsort $missing] ne [lsort $feol]} { error "the run without FEOL lacks [llength $missing] categories, not the [llength $feol] front-end ones" }
    foreach {name r} [list as_run $lyrdb no_items [drccase::without_items $lyrdb [file join $d no_items.lyrdb]]] {
        set out [must_fail tclsh $drc_tests::gate $r swinv_1]
        if {![regexp "did not run whole: [llength $feol] of its \[0-9\]+ rule categories missing \\(feol [llength $feol]\\): .*\\mAct\\.a\\M.*\\mGat\\.a\\M" $out]} {
            error "$name: the gate does not fail on the missing front-end categories Act.a and Gat.a: $out"
        }
        if {$name eq "as_run" && ![string match "*swinv_1: 1 violations: Act.d x1*" $out]} { error "the gate does not name the run's one violation, Act.d: $out" }
        if {$name eq "no_items" && [string match "*violations*" $out]} { error "the copy without items still holds violations: $out" }
        puts "      $name: [string range $out 0 160]..."
    }
}
