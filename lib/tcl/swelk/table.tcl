# swelk::table -- reads the project's two tables (tech/template.tsv, tech/corners.tsv) and the
# cell list (cells/cells.tsv). Every Tcl step takes its numbers from here; a missing file or key
# is an error, never a default.
package provide swelk::table 1.0

namespace eval swelk::table {
    variable root [file normalize [file join [file dirname [info script]] .. .. ..]]
    variable cache [dict create]
    namespace export t
}

proc swelk::table::root {} { variable root; return $root }

# Rows of a TSV file: a list of lists, comments (#) and blank lines left out.
proc swelk::table::rows {path} {
    if {![file exists $path]} { error "swelk::table: no file $path" }
    set f [open $path r]
    set rows {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        lappend rows [split $line "\t"]
    }
    close $f
    return $rows
}

# Rows with a header line: a list of dicts keyed by the header's names.
proc swelk::table::records {path} {
    set rows [rows $path]
    set head [lindex $rows 0]
    set out {}
    foreach r [lrange $rows 1 end] {
        if {[llength $r] != [llength $head]} {
            error "swelk::table: $path: row '[join $r { }]' has [llength $r] fields, header has [llength $head]"
        }
        set d [dict create]
        foreach k $head v $r { dict set d $k $v }
        lappend out $d
    }
    return $out
}

proc swelk::table::template_dict {} {
    variable cache
    if {![dict exists $cache template]} {
        set d [dict create]
        foreach r [rows [file join [root] tech template.tsv]] {
            if {[llength $r] < 2} { error "swelk::table: template row '[join $r { }]' has no value" }
            dict set d [lindex $r 0] [lindex $r 1]
        }
        dict set cache template $d
    }
    return [dict get $cache template]
}

# One figure of the template (specification §3).
proc swelk::table::t {key} {
    set d [template_dict]
    if {![dict exists $d $key]} { error "swelk::table: template has no '$key'" }
    return [dict get $d $key]
}

# Corner names; with release "core" only the corners built now.
proc swelk::table::corners {{release core}} {
    set out {}
    foreach r [records [file join [root] tech corners.tsv]] {
        if {$release eq "all" || [dict get $r release] eq $release} { lappend out [dict get $r corner] }
    }
    return $out
}

# One field of a corner (specification §2).
proc swelk::table::corner {name key} {
    foreach r [records [file join [root] tech corners.tsv]] {
        if {[dict get $r corner] eq $name} {
            if {![dict exists $r $key]} { error "swelk::table: corner table has no column '$key'" }
            return [dict get $r $key]
        }
    }
    error "swelk::table: no corner '$name'"
}

# The cell list: a list of dicts (cell, kind, kit, group, tapless).
proc swelk::table::cells {} {
    return [records [file join [root] cells cells.tsv]]
}

proc swelk::table::cell {name key} {
    foreach r [cells] {
        if {[dict get $r cell] eq $name} { return [dict get $r $key] }
    }
    error "swelk::table: no cell '$name' in cells/cells.tsv"
}

# Cell names of one kind (logic, tap, fill) or all.
proc swelk::table::cellnames {{kind all}} {
    set out {}
    foreach r [cells] {
        if {$kind eq "all" || [dict get $r kind] eq $kind} { lappend out [dict get $r cell] }
    }
    return $out
}
