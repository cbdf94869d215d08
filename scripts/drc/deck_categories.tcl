# Makes the list of the kit deck's rule categories (deck_categories.tsv, beside this file) that
# the DRC gate requires of every report, each with its description: runs the kit's DRC on a built
# cell as the Swelk specification, §6.1 runs it (scripts/drc/kit_drc.tcl: run_drc.py --no_density
# --mp=1), reads the categories of its report (KLayout's reader) and writes each with the kit's
# rule file that writes it and the description the run gave it (which holds the rule's value),
# escaped as lyrdb.py prints it, in UTF-8. Remake it when the kit changes: `make drc-categories`,
# then review and commit.
#   tclsh scripts/drc/deck_categories.tcl GDS TOPCELL RUNDIR OUT
# Exits 1 when the run writes no report, a category has no description, or a category matches no
# output of the kit's rule files or those of several.
set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
if {[llength $argv] != 4} { puts stderr "usage: deck_categories.tcl GDS TOPCELL RUNDIR OUT"; exit 1 }
lassign $argv gds top rundir out
if {[catch {
    exec tclsh [file join $here kit_drc.tcl] $gds $top $rundir 2>@1
    set r [swelk::drc::report [file join $rundir "[file rootname [file tail $gds]]_${top}_full.lyrdb"]]
    if {[dict get $r top] ne $top} { error "the report is for [dict get $r top], not $top" }
    set outputs [swelk::drc::kit_outputs]
    set rows {}
    foreach c [lsort -unique [dict get $r categories]] {
        set p [swelk::drc::part_of $c $outputs]
        if {$p eq ""} { error "category $c matches no output of the kit's rule files" }
        set d [dict get $r descriptions $c]
        if {$d eq ""} { error "category $c has no description" }
        lappend rows "$c\t$p\t[swelk::drc::escape $d]"
    }
    set digest [swelk::drc::digest]
    # run_drc.py runs the deck in the klayout on PATH (klayout -b).
    set klayout [exec klayout -v]
} err]} {
    puts stderr "deck_categories: $err"
    exit 1
}
# The layout's path as given from the project's folder.
set root [file dirname [file dirname $here]]
set shown [file normalize $gds]
if {[string first $root/ $shown] == 0} { set shown [string range $shown [string length $root/] end] }
set f [open $out w]
fconfigure $f -encoding utf-8
puts $f "# The rule categories of the kit's DRC deck as the Swelk specification, §6.1 runs it, one a line:
# the category, the kit's rule file (under libs.tech/klayout/tech/drc/rule_decks/) that writes it
# and the description the run gave it. KLayout lists a category in the report whenever its rule
# runs, violated or not, so a report that lacks one comes from a run that left rules out
# (--no_feol, --no_beol, --disable_extra_rules, a table that failed); the kit's rule files write
# the rule's value into its description, so a report that describes one otherwise comes from a
# run with other rule values or another deck: scripts/drc/gate.tcl fails both. The descriptions
# are in UTF-8, escaped as scripts/drc/lyrdb.py prints them (\\\\ a backslash, \\t a tab, \\n a
# newline, \\r a carriage return, \\xHH another control character).
# Made by scripts/drc/deck_categories.tcl (make drc-categories) from the report of
#   tclsh scripts/drc/kit_drc.tcl $shown $top RUNDIR
#   = \$PYTHON_EXE \$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$shown --topcell=$top
#     --run_dir=RUNDIR --no_density --mp=1
# kit: \$PDK_ROOT/ihp-sg13g2; $klayout
# deck-sha256: $digest
# (run_drc.py, ihp-sg13g2.drc and the .drc and .json files under rule_decks/; a test compares it
# with the kit on the machine.) Not listed: the categories that a rule writes only for some
# layouts (tests/cases/drc/data_dependent_categories.tsv). Values of the kit's rules JSON that no
# listed description holds: tests/cases/drc/unrecorded_rule_values.tsv.
# [llength $rows] categories."
puts $f [join $rows "\n"]
close $f
puts "deck_categories: [llength $rows] categories of $top's report written to $out"
