# Every built cell on the template (Swelk specification §3): boundary, rails, NWell and pSD
# edges at the table's heights, the ptap1 ring's bottom strip and the ntap1 strip.
namespace eval template_tests {
    variable R [swelk::test::root]
    variable B [swelk::test::build]
    variable chk [file join $R scripts template_check.py]
    proc table_with {key value} {
        variable R; variable B
        set d [file join $B tests template]; file mkdir $d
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
    case "Template: cells checked against a table with $key $value fail" [list must_fail $::env(PYTHON_EXE) \
        $template_tests::chk [template_tests::table_with $key $value] \
        [file join $template_tests::R cells cells.tsv] [file join $template_tests::B gds]]
}

case "Template: a missing GDS fails" {
    must_fail $::env(PYTHON_EXE) $template_tests::chk [file join $template_tests::R tech template.tsv] \
        [file join $template_tests::R cells cells.tsv] [file join $template_tests::B tests template no_gds]
}
