# Helpers of the DRC tests (tests/2_drc/10_drc.tcl, tests/5_block/30_gates.tcl): the categories a
# report may list, planted copies of a report (lyrdb) and the front-end fault's damaged swinv_1.
# Every copy is written where the caller says, in its case's run folder; nothing in the tree changes.
source [file join [swelk::test::root] scripts drc deck.tcl]
namespace eval drccase { variable R [swelk::test::root] }

proc drccase::slurp {p} { set f [open $p r]; set t [read $f]; close $f; return $t }
proc drccase::spit {p t} { set f [open $p w]; puts -nonewline $f $t; close $f; return $p }

# The data-dependent categories (tests/cases/drc/data_dependent_categories.tsv): a dict
# category -> {rule file, reason}.
proc drccase::data_dependent {} {
    variable R
    set out [dict create]
    foreach line [split [slurp [file join $R tests cases drc data_dependent_categories.tsv]] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line "\t"]
        if {[llength $f] != 3 || [lindex $f 2] eq ""} { error "data_dependent_categories.tsv: not 'category<TAB>rule file<TAB>reason': $line" }
        dict set out [lindex $f 0] [lrange $f 1 2]
    }
    if {![dict size $out]} { error "data_dependent_categories.tsv lists nothing" }
    return $out
}

# Raises an error unless REPORT lists exactly the committed categories, besides data-dependent
# ones: a kit whose deck changed, or a run that left rules out, shows here.
proc drccase::exact_categories {report} {
    set listed [lmap row [swelk::drc::categories] { lindex $row 0 }]
    set got [dict get [swelk::drc::report $report] categories]
    set dd [data_dependent]
    set extra {}
    foreach c [lsort -unique $got] { if {$c ni $listed && ![dict exists $dd $c]} { lappend extra $c } }
    set missing {}
    foreach c $listed { if {$c ni $got} { lappend missing $c } }
    if {[llength $extra] || [llength $missing]} {
        error "$report: [llength $extra] categories not in the committed list ([join [lrange $extra 0 19] {, }]),\
            [llength $missing] listed ones missing ([join [lrange $missing 0 19] {, }])"
    }
    if {[llength $got] != [llength [lsort -unique $got]]} { error "$report lists a category twice" }
    return [llength $got]
}

# A copy of report SRC at DEST without the categories NAMES (each must be in SRC).
proc drccase::without_categories {src dest names} {
    set t [slurp $src]
    foreach n $names {
        set at [string first "<name>$n</name>" $t]
        if {$at < 0} { error "$src has no category $n" }
        set a [string last "<category>" $t $at]
        set b [string first "</category>" $t $at]
        set t [string replace $t $a [expr {$b + [string length "</category>"] - 1}]]
    }
    return [spit $dest $t]
}

# A copy of report SRC at DEST with its violations taken out.
proc drccase::without_items {src dest} {
    set t [slurp $src]
    set a [string first "<items>" $t]
    set b [string first "</items>" $t]
    if {$a < 0 || $b < $a} { error "$src has no items section" }
    return [spit $dest [string replace $t $a [expr {$b + [string length "</items>"] - 1}] "<items>\n </items>"]]
}

# The front-end fault (tests/patches/drc_feol_gat_d_cut.patch) drawn into DIR: returns the damaged
# swinv_1's GDS.
proc drccase::feol_fault_gds {dir} {
    set tree [swelk::test::copy_tree [file join $dir tree]]
    swelk::test::apply_patch $tree drc_feol_gat_d_cut.patch
    return [swelk::test::build_layout $tree swinv_1 [file join $dir layout]]
}
