# DRC gate (Swelk specification §6.1; limit §10: zero errors from run_drc.py --no_density).
# The runs themselves are `make drc`'s (mk/20_drc.mk); these cases judge their reports and run
# the kit's DRC again on damaged copies. The gate requires every rule category of the deck as §6.1
# runs it, each with its description, which holds the rule's value (scripts/drc/deck_categories.tsv):
# a report of a run that left rules out, or ran them with other values, fails.
source [file join [swelk::test::root] tests cases drc helpers.tcl]
namespace eval drc_tests {
    variable B [swelk::test::build]
    variable R [swelk::test::root]
    variable gate [file join $R scripts drc gate.tcl]
    variable kit_drc [file join $R scripts drc kit_drc.tcl]
    variable damage [file join $R tests cases drc gds_damage.py]
    variable describe [file join $R tests cases drc lyrdb_describe.py]
    # The rule that the tests loosen in a copy of the kit's rules JSON: key, the kit's value, the
    # loosened one (Act.a, Activ width; its category's description prints the value).
    variable loose {Act_a 0.15 0.10}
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
    # the expected violations of RUN (full, no_feol or loose_act_a) as hits' list.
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
        foreach run {full no_feol loose_act_a} {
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
    # The kit's runner RUNPY (run_drc.py, the kit's or a copy's) on GDS, top cell swinv_1, as
    # scripts/drc/kit_drc.tcl calls it, with the options EXTRA added, in run folder RUN. Returns
    # the report; its exit status is not the verdict, but a run that writes no report fails here.
    proc run_drc {runpy gds run extra} {
        file delete -force $run
        file mkdir [file join $run klayout_home]
        set ::env(KLAYOUT_HOME) [file join $run klayout_home]
        catch {exec $::env(PYTHON_EXE) $runpy --path=$gds --topcell=swinv_1 --run_dir=$run \
                   --no_density --mp=1 {*}$extra > [file join $run run_drc.out] 2>@1}
        set lyrdb [file join $run "[file rootname [file tail $gds]]_swinv_1_full.lyrdb"]
        if {![file exists $lyrdb]} { error "run_drc.py wrote no report [file tail $lyrdb]: [string range [drccase::slurp [file join $run run_drc.out]] end-2000 end]" }
        return $lyrdb
    }
    # A copy at DEST of the kit's rules JSON SRC with the rule of $loose loosened; the kit's value
    # must stand in it exactly once.
    proc loosened_json {src dest} {
        variable loose
        lassign $loose key from to
        return [drccase::spit $dest [drccase::replace_once [drccase::slurp $src] "\"$key\": $from," "\"$key\": $to,"]]
    }
    # The "DRC FAIL:" lines of a gate's output.
    proc fails {out} { return [lsearch -all -inline [split $out \n] "DRC FAIL: *"] }
    # The description that report LYRDB gives category NAME.
    proc described {lyrdb name} { return [dict get [swelk::drc::report $lyrdb] descriptions $name] }
    # The list's description of category NAME.
    proc listed {name} { return [lindex [lsearch -inline -exact -index 0 [swelk::drc::categories] $name] 2] }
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
case "DRC: every built report (each cell, the array) lists exactly the deck's committed rule categories, each described as the list does, data-dependent ones aside" {
    set n 0
    foreach c $drc_tests::cells {
        set t [drc_tests::cell_top $c]
        drccase::exact_categories [drc_tests::report $c $t]
        incr n
    }
    set k [drccase::exact_categories [drc_tests::report array swelk_array]]
    puts "      $n cell reports and the array's: $k categories each, every description the list's"
}

case "DRC deck list: every category that the kit's rule files of the §6.1 run write is listed, the data-dependent ones aside" {
    set outputs [swelk::drc::kit_outputs]
    set listed [dict create]
    foreach row [swelk::drc::categories] { dict set listed [lindex $row 0] [lindex $row 1] }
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

case "DRC deck list: every rules-JSON value that the kit's rule files of the §6.1 run read is written into a listed category's description, but for those named unrecorded" {
    set values [drccase::rule_values]
    set named [drccase::unrecorded_values]
    set errs {}
    set recorded 0
    dict for {k v} $values {
        lassign $k part key
        lassign $v var in
        if {[llength $in]} {
            incr recorded
            if {[dict exists $named $key]} { lappend errs "$key ($part) is named unrecorded, but the descriptions of [join $in {, }] hold it" }
        } elseif {![dict exists $named $key]} {
            lappend errs "$key ($part, read as $var) is in no listed category's description and not named unrecorded"
        } elseif {[lindex [dict get $named $key] 0] ne $part} {
            lappend errs "$key is named unrecorded under [lindex [dict get $named $key] 0], read by $part"
        }
    }
    dict for {key v} $named {
        if {![llength [dict keys $values [list * $key]]]} { lappend errs "$key, named unrecorded, is read by no rule file of the run" }
    }
    if {[llength $errs]} { error "[llength $errs] faults: [join [lrange $errs 0 19] {; }]" }
    puts "      [dict size $values] values read, $recorded written into listed descriptions; unrecorded: [join [dict keys $named] {, }]"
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

# A copy of a real report with one description changed (KLayout's reader and writer,
# tests/cases/drc/lyrdb_describe.py): the least change of a value, and a newline made a space.
foreach {cat what map} {
    Act.a "its value 0.15 µm written 0.1 µm" {"0.15 µm" "0.1 µm"}
    TM2.bR "the newline in it made a space" {"\n" " "}
} {
    case "DRC gate: a copy of swinv_1's clean report with the description of $cat changed ($what) fails, naming it with both texts" [list apply {{cat map} {
        set text [string map $map [drc_tests::listed $cat]]
        if {$text eq [drc_tests::listed $cat]} { error "the change leaves $cat's description as it is" }
        set d [swelk::test::work drc]; file mkdir $d
        set r [file join $d described.lyrdb]
        exec $::env(PYTHON_EXE) $drc_tests::describe [drc_tests::report swinv_1 swinv_1] $r $cat $text 2>@1
        set out [must_fail tclsh $drc_tests::gate $r swinv_1]
        set lines [drc_tests::fails $out]
        if {[llength $lines] != 2 || ![string match "*rule categories described otherwise than the list (*): $cat" [lindex $lines 0]]
            || [lindex $lines 1] ne "DRC FAIL: swinv_1: $cat ran as \"[swelk::drc::escape $text]\", the list has \"[swelk::drc::escape [drc_tests::listed $cat]]\""} {
            error "failed, but not on $cat's description alone: $out"
        }
        puts "      [lindex $lines 1]"
    }} $cat $map]
}

# Descriptions that hold a tab, a newline, backslashes, text like an escape, non-ASCII letters and
# XML's markup characters come back exactly from a report (KLayout writes them), and the list
# holds them as the gate reads them; under the C locale too.
case "DRC gate: a description with a tab, a newline, backslashes, µ and markup round-trips from the report and through the list" {
    set d [swelk::test::work drc]; file mkdir $d
    set text "5.5. Act.a :\tMin. Activ width\\n\n : 0.15 µm² μ \\x41 <&>\"' \x7f end\\"
    set r [file join $d odd.lyrdb]
    exec $::env(PYTHON_EXE) $drc_tests::describe [drc_tests::report swinv_1 swinv_1] $r Act.a $text 2>@1
    set got [drc_tests::described $r Act.a]
    if {$got ne $text} { error "read back as '$got', not '$text'" }
    if {[swelk::drc::unescape [swelk::drc::escape $text]] ne $text} { error "the list's escaping does not round-trip" }
    # The committed list fails it; the list with Act.a's description as the run wrote it passes it.
    set out [must_fail tclsh $drc_tests::gate $r swinv_1]
    if {[string first "Act.a ran as \"[swelk::drc::escape $text]\"" $out] < 0} { error "failed, but not on Act.a: $out" }
    set t [drccase::slurp [swelk::drc::list_file]]
    set line "Act.a\tfeol/5_5_activ.drc\t[swelk::drc::escape [drc_tests::listed Act.a]]\n"
    set g [drc_tests::gate_with_list [file join $d gate] [drccase::replace_once $t $line "Act.a\tfeol/5_5_activ.drc\t[swelk::drc::escape $text]\n"]]
    gate tclsh $g $r swinv_1
    set out [gate env LC_ALL=C LANG=C tclsh $g $r swinv_1]
    must_fail env LC_ALL=C LANG=C tclsh $drc_tests::gate $r swinv_1
    gate env LC_ALL=C LANG=C tclsh $drc_tests::gate [drc_tests::report swinv_1 swinv_1] swinv_1
    puts "      escaped: [swelk::drc::escape $text]"
}

# The gate's other input, the list of the deck's categories: missing, garbled, empty.
case "DRC gate: without its list of the deck's rule categories the gate fails" {
    set g [drc_tests::gate_with_list [swelk::test::work gate] -]
    set out [must_fail tclsh $g [drc_tests::report swinv_1 swinv_1] swinv_1]
    if {![string match "*no list of the deck's rule categories*" $out]} { error "failed for another reason: $out" }
}
# A line of the list garbled: the first two fields run together, the description column cut off,
# emptied or badly escaped (a backslash before a letter that no escape uses, a lone one at the end).
# Each: what, the list's text, its garbled text, what the gate must say (a part of its output).
foreach {what from to expect} {
    "the category and its rule file joined by a space"
        "\nGat.a\tfeol/5_8_gatpoly.drc\t" "\nGat.a feol/5_8_gatpoly.drc\t"
        ": not 'category<TAB>rule file<TAB>description': Gat.a feol/5_8_gatpoly.drc\t5.8. Gat.a"
    "its description column cut off"
        "\nAct.a\tfeol/5_5_activ.drc\t5.5. Act.a : Min. Activ width : 0.15 µm\n" "\nAct.a\tfeol/5_5_activ.drc\n"
        ": not 'category<TAB>rule file<TAB>description': Act.a\tfeol/5_5_activ.drc\n"
    "an empty description"
        "\nAct.a\tfeol/5_5_activ.drc\t5.5. Act.a : Min. Activ width : 0.15 µm\n" "\nAct.a\tfeol/5_5_activ.drc\t\n"
        ": not 'category<TAB>rule file<TAB>description': Act.a\tfeol/5_5_activ.drc\t\n"
    "an unknown escape in a description"
        "2.5 µm\\n                    and the parallel" "2.5 µm\\q                    and the parallel"
        ": the description of TM2.bR: unknown escape '\\q'"
    "a lone backslash ending a description"
        "\tMin. NWell width = 0.62\n" "\tMin. NWell width = 0.62\\\n"
        ": the description of NW.a: unknown escape '\\'"
} {
    case "DRC gate: a list of the deck's rule categories with $what fails" [list apply {{from to expect} {
        set g [drc_tests::gate_with_list [swelk::test::work gate] [drccase::replace_once [drccase::slurp [swelk::drc::list_file]] $from $to]]
        set out [must_fail tclsh $g [drc_tests::report swinv_1 swinv_1] swinv_1]
        if {[string first $expect "$out\n"] < 0} { error "failed for another reason: $out" }
        puts "      [join [drc_tests::fails $out] { | }]"
    }} $from $to $expect]
}
# The list's side of a value: a list with Act.a's description at another value fails the real
# report, which ran at the kit's.
case "DRC gate: a list that describes Act.a at 0.1 µm fails the real report of swinv_1, naming Act.a with both texts" {
    set t [drccase::replace_once [drccase::slurp [swelk::drc::list_file]] "Min. Activ width : 0.15 µm\n" "Min. Activ width : 0.1 µm\n"]
    set out [must_fail tclsh [drc_tests::gate_with_list [swelk::test::work gate] $t] [drc_tests::report swinv_1 swinv_1] swinv_1]
    if {[string first {swinv_1: Act.a ran as "5.5. Act.a : Min. Activ width : 0.15 µm", the list has "5.5. Act.a : Min. Activ width : 0.1 µm"} $out] < 0} {
        error "failed, but not on Act.a's value: $out"
    }
    puts "      [lindex [drc_tests::fails $out] end]"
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

# Case c-drc-feol lies in the shared folder beside the project (../shared/cases/c-drc-feol, as CI
# has it); tests/cases/drc/c-drc-feol.tsv is its transcription, which the cases below plant and
# judge. This case holds the transcription to the shared case's README: the same two boxes (layer,
# layer/datatype, corners in um) and the same expected violations of the full run and of the run
# with --no_feol. A missing shared folder, or a README whose form this reading does not know,
# fails.
case "DRC case c-drc-feol: the transcription the tests plant equals the shared case's boxes and expected violations" {
    set readme [file join $drc_tests::R .. shared cases c-drc-feol README.md]
    if {![file exists $readme]} { error "no shared case $readme (the shared folder must stand beside the project)" }
    set t [drccase::slurp $readme]
    set boxes {}
    foreach {- layer ld x0 y0 x1 y1} [regexp -all -inline {(Activ|GatPoly) \(layer (\d+/\d+)\): the box \(([-0-9.]+), ([-0-9.]+)\) to \(([-0-9.]+), ([-0-9.]+)\)} $t] {
        lappend boxes [list $layer $ld $x0 $y0 $x1 $y1]
    }
    if {[llength $boxes] != 2} { error "the shared README names [llength $boxes] boxes in the form this case reads, two expected" }
    if {![regexp {(\d+) violations: ((?:[A-Za-z.]+ x\d+(?:, )?)+)} $t - n full]} { error "the shared README states no full run's violations in the form this case reads" }
    if {![regexp {with --no_feol added reports (\d+) violation \(([A-Za-z.]+)\)} $t - nf nofeol]} { error "the shared README states no --no_feol run's violation in the form this case reads" }
    set want_full {}
    foreach {- r c} [regexp -all -inline {([A-Za-z.]+) x(\d+)} $full] { lappend want_full $r $c }
    set sum 0; foreach {r c} $want_full { incr sum $c }
    if {$sum != $n} { error "the shared README's full run: $n violations, its list adds up to $sum" }
    lassign [drc_tests::feol_case] lboxes expect
    set mine {}
    foreach line [split [drccase::slurp [file join $drc_tests::R tests cases drc c-drc-feol.tsv]] "\n"] {
        set c [split $line "\t"]
        if {[lindex $c 0] eq "box"} { lappend mine [lmap x [lrange $c 1 end] { expr {[string is double -strict $x] ? [format %.2f $x] : $x} }] }
    }
    set theirs [lmap b $boxes { lmap x $b { expr {[string is double -strict $x] ? [format %.2f $x] : $x} } }]
    if {[lsort $mine] ne [lsort $theirs]} { error "boxes: the transcription has {$mine}, the shared case {$theirs}" }
    if {[dict get $expect full] ne [lsort -stride 2 $want_full]} { error "full run: the transcription expects [dict get $expect full], the shared case $want_full" }
    if {[dict get $expect no_feol] ne [list $nofeol $nf]} { error "--no_feol run: the transcription expects [dict get $expect no_feol], the shared case $nofeol x$nf" }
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
    set lyrdb [drc_tests::run_drc [file join [swelk::drc::kitdir] run_drc.py] $gds [file join $d drc_no_feol] --no_feol]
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

# Case c-drc-feol through runs with rule Act.a loosened (0.15 to 0.10 um in the kit's rules JSON):
# the run's report lists every category, and only Act.a's description tells the value that ran.
case "DRC case c-drc-feol: a copy of the kit's DRC folder with Act.a loosened in its rules JSON lets the copy's 0.10 um Activ pass Act.a, and the gate fails the run on Act.a's description, with or without its violations" {
    set d [swelk::test::work c-drc-feol-loose]
    set gds [drc_tests::feol_case_gds $d]
    # The kit's DRC folder copied whole; run_drc.py there reads the rules JSON beside it (the
    # kit's sg13g2_pycell_lib JSON, which it prefers, is not beside the copy).
    set kit [file join $d kit libs.tech klayout tech]
    file mkdir $kit
    file copy [swelk::drc::kitdir] [file join $kit drc]
    set json [file join $kit drc rule_decks sg13g2_tech_default.json]
    drc_tests::loosened_json $json $json
    set lyrdb [drc_tests::run_drc [file join $kit drc run_drc.py] $gds [file join $d drc] {}]
    set log [drccase::slurp [file join $d drc run_drc.out]]
    if {[string first "Using DRC JSON file: [file normalize $json]" $log] < 0} { error "the run did not read the loosened rules JSON [file normalize $json]" }
    set want [dict get [lindex [drc_tests::feol_case] 1] loose_act_a]
    if {[drc_tests::hits $lyrdb] ne $want} { error "violations [drc_tests::hits $lyrdb], not the case's $want" }
    drccase::exact_categories_only $lyrdb
    set ran "5.5. Act.a : Min. Activ width : 0.1 µm"
    if {[drc_tests::described $lyrdb Act.a] ne $ran} { error "Act.a ran as '[drc_tests::described $lyrdb Act.a]', not '$ran'" }
    foreach {name r} [list as_run $lyrdb no_items [drccase::without_items $lyrdb [file join $d no_items.lyrdb]]] {
        set out [must_fail tclsh $drc_tests::gate $r swinv_1]
        if {[string first "swinv_1: the deck ran with other rule values or another deck: 1 of its [llength [swelk::drc::categories]] rule categories described otherwise than the list (feol 1): Act.a\n" "$out\n"] < 0
            || [string first "swinv_1: Act.a ran as \"$ran\", the list has \"[drc_tests::listed Act.a]\"" $out] < 0} {
            error "$name: the gate does not fail on Act.a's description alone: $out"
        }
        if {[string match "*did not run whole*" $out]} { error "$name: the run left rules out: $out" }
        if {$name eq "no_items" && [string match "*violations*" $out]} { error "the copy without items still holds violations: $out" }
        puts "      $name: [join [drc_tests::fails $out] { | }]"
    }
}

# run_drc.py --drc_json is the kit's option for a rules JSON of other values. The deck reads it
# under the kit's own rules JSON (ihp-sg13g2.drc, get_drc_values: tech_rules.merge(default_rules),
# where the kit's values win), so a value that the kit's JSON holds stays the kit's. Whatever the
# kit does with it, the report tells it and the gate follows: Act.a described and checked at the
# kit's 0.15 um (violations as the full run's, the gate passing the copy without them), or at
# 0.10 um (violations as the loosened run's, the gate failing on Act.a's description).
case "DRC case c-drc-feol: run_drc.py --drc_json with Act.a loosened: the gate follows the value that the report says ran" {
    set d [swelk::test::work c-drc-feol-json]
    set gds [drc_tests::feol_case_gds $d]
    set json [drc_tests::loosened_json [file join [swelk::drc::kitdir] rule_decks sg13g2_tech_default.json] [file join $d loose.json]]
    set lyrdb [drc_tests::run_drc [file join [swelk::drc::kitdir] run_drc.py] $gds [file join $d drc] [list --drc_json=$json]]
    set log [drccase::slurp [file join $d drc run_drc.out]]
    if {[string first "Loaded TECH DRC rules values from [file normalize $json]" $log] < 0} { error "the run did not read --drc_json $json" }
    drccase::exact_categories_only $lyrdb
    set ran [drc_tests::described $lyrdb Act.a]
    set clean [drccase::without_items $lyrdb [file join $d no_items.lyrdb]]
    set cases [lindex [drc_tests::feol_case] 1]
    if {$ran eq [drc_tests::listed Act.a]} {
        if {[drc_tests::hits $lyrdb] ne [dict get $cases full]} { error "Act.a described at the kit's value, but violations [drc_tests::hits $lyrdb], not the full run's [dict get $cases full]" }
        set out [gate tclsh $drc_tests::gate $clean swinv_1]
        puts "      the kit's value held: Act.a ran as \"$ran\", violations [drc_tests::hits $lyrdb] as the full run's; without them: $out"
    } else {
        if {[drc_tests::hits $lyrdb] ne [dict get $cases loose_act_a]} { error "Act.a described as '$ran', but violations [drc_tests::hits $lyrdb], not the loosened run's [dict get $cases loose_act_a]" }
        set out [must_fail tclsh $drc_tests::gate $clean swinv_1]
        if {[string first "Act.a ran as \"$ran\"" $out] < 0} { error "the gate does not fail on Act.a's description: $out" }
        puts "      --drc_json applied: [join [drc_tests::fails $out] { | }]"
    }
}
