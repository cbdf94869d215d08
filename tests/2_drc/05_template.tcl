# Every built cell on the template (Swelk specification §3): boundary, rails, NWell and pSD
# edges at the table's heights, the ptap1 ring's bottom strip and the ntap1 strip.
namespace eval template_tests {
    variable R [swelk::test::root]
    variable B [swelk::test::build]
    variable chk [file join $R scripts layout template_check.py]
    # A copy of the template table with KEY set to VALUE, in the case's run folder.
    proc table_with {key value} {
        variable R
        set d [swelk::test::work template]; file mkdir $d
        set f [open [file join $R tech template.tsv] r]; set t [read $f]; close $f
        set out [lmap l [split $t "\n"] {
            set c [split $l "\t"]
            expr {[lindex $c 0] eq $key ? [join [lreplace $c 1 1 $value] "\t"] : $l}
        }]
        set p [file join $d template_$key.tsv]
        set f [open $p w]; puts -nonewline $f [join $out "\n"]; close $f
        return $p
    }
}

case "Template: every cell's boundary, rails, NWell and pSD edges and tap strips follow the table" -items {template.table} {
    gate $::env(PYTHON_EXE) $template_tests::chk [file join $template_tests::R tech template.tsv] \
        [file join $template_tests::R cells cells.tsv] [file join $template_tests::B gds]
}

foreach {key value} {nwell_edge 2.30 nwell_edge 2.28 psd_edge 1.67 psd_edge 1.71 rail_width 0.50 site_width 0.44} {
    case "Template: cells checked against a table with $key $value fail" [list apply {{key value} {
        must_fail $::env(PYTHON_EXE) $template_tests::chk [template_tests::table_with $key $value] \
            [file join $template_tests::R cells cells.tsv] [file join $template_tests::B gds]
    }} $key $value]
}

case "Template: a missing GDS fails" {
    must_fail $::env(PYTHON_EXE) $template_tests::chk [file join $template_tests::R tech template.tsv] \
        [file join $template_tests::R cells cells.tsv] [swelk::test::work template no_gds]
}

# Each cell drawn by its own Tcl source in Magic on the template (Swelk specification §3, §4).
foreach c [exec tclsh [file join $template_tests::R scripts tables cells.tcl]] {
    case "Layout: $c drawn from cells/$c/layout.tcl by Magic in this run, on the template" -items [list cell.$c.layout] \
        [string map [list @C@ $c] {
        set log [file join $template_tests::B cells @C@ layout layout.log]
        if {![file exists $log]} { error "no Magic log of this run's layout of @C@" }
        set f [open $log r]; set t [read $f]; close $f
        if {![regexp {swelk::layout: @C@: Magic drc\(full\) pre-check: (\d+) error tiles} $t -> n]} {
            error "the layout of @C@ did not reach its end (no pre-check line in $log)"
        }
        if {$n != 0} { error "Magic's own DRC finds $n error tiles in @C@" }
        gate $::env(PYTHON_EXE) $template_tests::chk [file join $template_tests::R tech template.tsv] \
            [file join $template_tests::R cells cells.tsv] [file join $template_tests::B gds] @C@
    }]
}

case "Layout: a cell not in the cell list fails the template check" {
    must_fail $::env(PYTHON_EXE) $template_tests::chk [file join $template_tests::R tech template.tsv] \
        [file join $template_tests::R cells cells.tsv] [file join $template_tests::B gds] nokit_cell
}
