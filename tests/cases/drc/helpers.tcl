# Helpers of the DRC tests (tests/2_drc/10_drc.tcl, tests/5_block/30_gates.tcl): the categories a
# report may list, planted copies of a report (lyrdb) and the front-end fault's damaged swinv_1.
# Every copy is written where the caller says, in its case's run folder; nothing in the tree changes.
source [file join [swelk::test::root] scripts drc deck.tcl]
namespace eval drccase { variable R [swelk::test::root] }

# Files read and written as UTF-8 (reports and the list hold text such as µ).
proc drccase::slurp {p} { set f [open $p r]; fconfigure $f -encoding utf-8; set t [read $f]; close $f; return $t }
proc drccase::spit {p t} { set f [open $p w]; fconfigure $f -encoding utf-8; puts -nonewline $f $t; close $f; return $p }

# A table of tests/cases/drc/ whose lines are "NAME<TAB>rule file<TAB>reason" ("#" starts a
# comment line): a dict NAME -> {rule file, reason}. An empty table or another line is an error.
proc drccase::reasons {file} {
    variable R
    set out [dict create]
    foreach line [split [slurp [file join $R tests cases drc $file]] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line "\t"]
        if {[llength $f] != 3 || [lindex $f 2] eq ""} { error "$file: not 'name<TAB>rule file<TAB>reason': $line" }
        dict set out [lindex $f 0] [lrange $f 1 2]
    }
    if {![dict size $out]} { error "$file lists nothing" }
    return $out
}

# The data-dependent categories (tests/cases/drc/data_dependent_categories.tsv): a dict
# category -> {rule file, reason}.
proc drccase::data_dependent {} { return [reasons data_dependent_categories.tsv] }

# Raises an error unless REPORT lists exactly the committed categories, besides data-dependent
# ones, each described exactly as the list describes it: a kit whose deck changed, a run that
# left rules out, or a description that depends on the layout, shows here. Returns the number of
# categories.
proc drccase::exact_categories {report} {
    set n [exact_categories_only $report]
    set r [swelk::drc::report $report]
    set differ {}
    foreach row [swelk::drc::categories] {
        lassign $row name - want
        if {[dict get $r descriptions $name] ne $want} {
            lappend differ "$name \"[swelk::drc::escape [dict get $r descriptions $name]]\" (listed \"[swelk::drc::escape $want]\")"
        }
    }
    if {[llength $differ]} { error "$report: [llength $differ] categories described otherwise than the list: [join [lrange $differ 0 4] {; }]" }
    return $n
}

# The same, for the categories only (their descriptions aside).
proc drccase::exact_categories_only {report} {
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

# The output calls of a rule file's text (comment lines out): a list of {name call}, name the
# category as written (literal or with #{...}), call the text between the call's parentheses.
# Quotes are followed so that a parenthesis inside a description does not end the call.
proc drccase::output_calls {text} {
    set out {}
    foreach at [regexp -all -indices -inline {\.output\(} $text] {
        set i [expr {[lindex $at 1] + 1}]
        set depth 1; set q ""
        set n [string length $text]
        while {$depth && $i < $n} {
            set c [string index $text $i]
            if {$q ne ""} {
                if {$c eq "\\"} { incr i } elseif {$c eq $q} { set q "" }
            } elseif {$c eq "\"" || $c eq "'"} { set q $c
            } elseif {$c eq "("} { incr depth
            } elseif {$c eq ")"} { incr depth -1 }
            incr i
        }
        if {$depth} { error "an output call that does not close: [string range $text [lindex $at 0] [lindex $at 0]+80]" }
        set call [string range $text [lindex $at 1]+1 $i-2]
        if {![regexp {^\s*(["'])([^"']*)\1} $call - - name]} { error "an output call without a name: [string range $call 0 80]" }
        lappend out [list $name $call]
    }
    return $out
}

# The rules-JSON values that the kit's rule files of the §6.1 run read (drc_rules['KEY'], each
# into a variable), and the listed categories whose description holds each: a dict
# "part key" -> {variable {listed category ...}}. A read of drc_rules in another form is an error.
proc drccase::rule_values {} {
    set listed [lmap row [swelk::drc::categories] { lindex $row 0 }]
    set rd [file join [swelk::drc::kitdir] rule_decks]
    set out [dict create]
    foreach p $swelk::drc::parts {
        set files [expr {[string match *.drc $p] ? [list [file join $rd $p]] : [lsort [glob -nocomplain -directory [file join $rd $p] *.drc]]}]
        foreach file $files {
            set text [slurp $file]
            regsub -all -line {^[ \t]*#.*$} $text "" text
            set part [string range $file [string length $rd/] end]
            set reads [regexp -all -inline {(\w+)\s*=\s*drc_rules\['([^']+)'\]} $text]
            if {[regexp -all {drc_rules\[} $text] != [llength $reads] / 3} { error "$part reads drc_rules otherwise than into a variable" }
            set calls [output_calls $text]
            foreach {- var key} $reads {
                set in {}
                foreach c $calls {
                    lassign $c name call
                    if {![regexp [string cat {#\{[^\}]*\m} $var {\M}] $call]} continue
                    set pat [swelk::drc::pattern $name]
                    foreach l $listed { if {[string match $pat $l]} { lappend in $l } }
                }
                dict set out [list $part $key] [list $var [lsort -unique $in]]
            }
        }
    }
    if {![dict size $out]} { error "no rules-JSON value is read by the kit's rule files under $rd" }
    return $out
}

# The values named in tests/cases/drc/unrecorded_rule_values.tsv: a dict key -> {rule file, reason}.
proc drccase::unrecorded_values {} { return [reasons unrecorded_rule_values.tsv] }

# TEXT with FROM replaced by TO; FROM must stand in it exactly once.
proc drccase::replace_once {text from to} {
    set n [regexp -all -- "***=$from" $text]
    if {$n != 1} { error "'$from' stands [expr {$n ? "$n times" : "nowhere"}] in the text, not once" }
    return [string map [list $from $to] $text]
}
