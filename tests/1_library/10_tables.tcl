# The two tables against the Swelk specification (§2 corners, §3 template), read at run time.
namespace eval table_tests {
    variable R [swelk::test::root]
    variable B [swelk::test::build]
    variable spec [file normalize [file join $R .. shared spec swelk-specification.md]]
    variable chk [file join $R scripts tables check.tcl]
    # A copy of FILE with the line whose first field is KEY changed by `string map MAP`, in the
    # case's run folder.
    proc damaged {file key map name} {
        set d [swelk::test::work tables]; file mkdir $d
        set f [open $file r]; set t [read $f]; close $f
        set out {}
        foreach l [split $t "\n"] {
            if {[lindex [split $l "\t"] 0] eq $key} { set l [string map $map $l] }
            lappend out $l
        }
        set p [file join $d $name]
        set f [open $p w]; puts -nonewline $f [join $out "\n"]; close $f
        return $p
    }
}

case "Tables: the corner table equals §2 and the template table §3" -items {template.table} {
    gate tclsh $table_tests::chk $table_tests::spec [file join $table_tests::R tech template.tsv] \
        [file join $table_tests::R tech corners.tsv]
}

foreach {what key map} {
    "slow VDD 1.09 (0.01 above §2)"      slow {1.08 1.09}
    "slow VDD 1.07 (0.01 below §2)"      slow {1.08 1.07}
    "typ temperature 26 C"               typ  {"\t25\t" "\t26\t"}
    "typ models mos_ss"                  typ  {mos_tt mos_ss}
    "slow RC not the kit's typical"      slow {kit_typical kit_worst}
} {
    case "Tables: a corner table with $what fails" [list apply {{key map} {
        must_fail tclsh $table_tests::chk $table_tests::spec [file join $table_tests::R tech template.tsv] \
            [table_tests::damaged [file join $table_tests::R tech corners.tsv] $key $map corners.tsv]
    }} $key $map]
}

foreach {what key map} {
    "rail width 0.49"          rail_width    {0.48 0.49}
    "track offset 0.20"        htrack_offset {0.21 0.20}
    "site width 0.47"          site_width    {0.48 0.47}
} {
    case "Tables: a template table with $what fails" [list apply {{key map} {
        must_fail tclsh $table_tests::chk $table_tests::spec \
            [table_tests::damaged [file join $table_tests::R tech template.tsv] $key $map template.tsv] \
            [file join $table_tests::R tech corners.tsv]
    }} $key $map]
}

case "Tables: a missing corner table fails" {
    must_fail tclsh $table_tests::chk $table_tests::spec [file join $table_tests::R tech template.tsv] \
        [swelk::test::work tables no_such.tsv]
}

case "Tables: a corner row with a field missing (unparsed) fails" {
    must_fail tclsh $table_tests::chk $table_tests::spec [file join $table_tests::R tech template.tsv] \
        [table_tests::damaged [file join $table_tests::R tech corners.tsv] typ {"\tkit_typical" ""} short.tsv]
}
