# swelk::drc -- the kit's DRC deck as the Swelk specification, §6.1 runs it (run_drc.py
# --no_density): its report read through lyrdb.py, the committed list of its rule categories with
# the description of each, in which the kit writes the rule's value (deck_categories.tsv, beside
# this file), and the categories that the kit's rule files write.
# Sourced by the DRC gate (gate.tcl), by the list's maker (deck_categories.tcl) and by the tests.
# Every procedure raises an error when its input is missing or cannot be read.
namespace eval swelk::drc {
    variable here [file dirname [file normalize [info script]]]
    # What the run covers: run_drc.py --no_density --mp=1 runs the deck's table "main" (the rule
    # files of these folders under rule_decks/) and then rule_decks/sg13g2_maximal.drc. The
    # density and antenna decks do not run (--no_density, no --antenna).
    variable parts {feol beol geometry forbidden pin sg13g2_maximal.drc}
}

# The kit's DRC folder (libs.tech/klayout/tech/drc).
proc swelk::drc::kitdir {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set d [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc]
    if {![file exists [file join $d run_drc.py]]} { error "no kit DRC runner in $d" }
    return $d
}

# The committed list of the deck's rule categories.
proc swelk::drc::list_file {} { variable here; return [file join $here deck_categories.tsv] }

# A file's text, read as UTF-8 (the list and the reports hold text such as µ).
proc swelk::drc::read_utf8 {path} {
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set t [read $f]
    close $f
    return $t
}

# A description as lyrdb.py prints it and the list holds it: a backslash as \\, a tab as \t, a
# newline as \n, a carriage return as \r, any other control character as \xHH; the rest as it is.
proc swelk::drc::escape {text} {
    set out ""
    foreach ch [split $text ""] {
        scan $ch %c code
        switch -- $ch {
            "\\" { append out "\\\\" }
            "\t" { append out "\\t" }
            "\n" { append out "\\n" }
            "\r" { append out "\\r" }
            default {
                if {$code < 0x20 || $code == 0x7f} { append out [format "\\x%02x" $code] } else { append out $ch }
            }
        }
    }
    return $out
}

# The text of an escaped description; an error on any other backslash sequence, a lone backslash,
# a raw tab or newline, or an \xHH that escape would not have written.
proc swelk::drc::unescape {text} {
    set out ""
    foreach tok [regexp -all -inline {\\\\|\\[tnr]|\\x[0-9a-f]{2}|[^\\]+|\\.?} $text] {
        switch -glob -- $tok {
            "\\\\\\\\" { append out "\\" }
            "\\\\t" { append out "\t" }
            "\\\\n" { append out "\n" }
            "\\\\r" { append out "\r" }
            "\\\\x??" {
                set code [scan [string range $tok 2 end] %x]
                if {!($code < 0x20 && $code ni {9 10 13} || $code == 0x7f)} { error "escape $tok stands for a character written as it is" }
                append out [format %c $code]
            }
            "\\\\*" { error "unknown escape '$tok'" }
            default {
                if {[regexp {[\x00-\x1f\x7f]} $tok]} { error "a control character written as it is" }
                append out $tok
            }
        }
    }
    return $out
}

# Reads a report (lyrdb) with KLayout's reader (lyrdb.py). Returns a dict: top (the top cell),
# categories (the rule categories it lists, in its order), descriptions (category -> the text the
# deck gave it, in which the kit writes the rule's value), items (a list of {category value}, one
# a violation).
proc swelk::drc::report {path} {
    variable here
    if {![file exists $path]} { error "no report $path" }
    if {![info exists ::env(PYTHON_EXE)]} { error "PYTHON_EXE is not set" }
    # lyrdb.py writes UTF-8 whatever the locale; read it so.
    if {[catch {
        set p [open |[list $::env(PYTHON_EXE) [file join $here lyrdb.py] $path 2>@1] r]
        fconfigure $p -encoding utf-8
        set out [read $p]
        close $p
    } err]} {
        error "report unreadable: [expr {[info exists out] ? $out : ""}]$err"
    }
    if {[string index $out end] ne "\n"} { error "the report reader's output ends inside a line" }
    set r [dict create categories {} descriptions {} items {}]
    set n ""
    foreach line [split [string range $out 0 end-1] "\n"] {
        set f [split $line "\t"]
        switch -- [lindex $f 0]/[llength $f] {
            top/2 { dict set r top [lindex $f 1] }
            category/3 {
                lassign $f - name desc
                if {[catch {unescape $desc} text]} { error "the report reader's description of $name: $text: $line" }
                if {[dict exists $r descriptions $name]} { error "the report lists category $name twice" }
                dict lappend r categories $name
                dict set r descriptions $name $text
            }
            items/2 { set n [lindex $f 1] }
            item/3 { dict lappend r items [lrange $f 1 2] }
            default { error "unparsed line from the report reader: $line" }
        }
    }
    if {![dict exists $r top]} { error "the report reader gave no top cell" }
    if {![string is integer -strict $n]} { error "the report reader gave no violation count ('$n')" }
    if {$n != [llength [dict get $r items]]} {
        error "report says $n violations but lists [llength [dict get $r items]]"
    }
    return $r
}

# The committed list: a list of {category part description}, in the file's order. A line is
# "category<TAB>part<TAB>description" (part: the kit's rule file that writes the category, under
# rule_decks/; description: the text the full run gave the category, escaped as lyrdb.py prints
# it, returned as text); "#" starts a comment line. The file is UTF-8. A missing or empty list, a
# line of another form, an unknown part, an empty or badly escaped description or a category
# listed twice is an error.
proc swelk::drc::categories {{path ""}} {
    variable parts
    if {$path eq ""} { set path [list_file] }
    if {![file exists $path]} { error "no list of the deck's rule categories $path" }
    set text [read_utf8 $path]
    set out {}
    set seen [dict create]
    set k 0
    foreach line [split $text "\n"] {
        incr k
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line "\t"]
        lassign $f name part desc
        if {[llength $f] != 3 || ![regexp {^[^\s/]+$} $name]
            || [lindex [file split $part] 0] ni $parts || [file extension $part] ne ".drc" || $desc eq ""} {
            error "$path, line $k: not 'category<TAB>rule file<TAB>description': $line"
        }
        if {[catch {unescape $desc} d]} { error "$path, line $k: the description of $name: $d: $line" }
        if {[dict exists $seen $name]} { error "$path, line $k: $name is listed twice" }
        dict set seen $name 1
        lappend out [list $name $part $d]
    }
    if {![llength $out]} { error "$path lists no rule category" }
    return $out
}

# The deck part of a rule file: its folder (feol, beol, ...) or the extra deck's file name.
proc swelk::drc::folder {part} { return [lindex [file split $part] 0] }

# The categories that the kit's rule files of the run write: a list of {part name}, one an
# output('NAME', ...) call, NAME as written: literal, or with Ruby's #{...} where the deck
# builds the name (one category a layer or metal level).
proc swelk::drc::kit_outputs {} {
    variable parts
    set rd [file join [kitdir] rule_decks]
    set out {}
    foreach p $parts {
        set files [expr {[string match *.drc $p] ? [list [file join $rd $p]] : [lsort [glob -nocomplain -directory [file join $rd $p] *.drc]]}]
        if {![llength $files]} { error "the kit has no rule file under [file join $rd $p]" }
        foreach file $files {
            set f [open $file r]; set text [read $f]; close $f
            # Comment lines out (a rule's description above it names the rule as well).
            regsub -all -line {^[ \t]*#.*$} $text "" text
            set part [string range $file [string length $rd/] end]
            foreach q {{"} {'}} {
                foreach {- name} [regexp -all -inline "\\.output\\(\\s*${q}(\[^${q}\]*)${q}" $text] {
                    lappend out [list $part $name]
                }
            }
        }
    }
    if {![llength $out]} { error "no output call in the kit's rule files under $rd" }
    return $out
}

# A glob pattern for an output's name: #{...} stands for any text.
proc swelk::drc::pattern {name} {
    set esc [string map {* \\* ? \\? [ \\[ ] \\] \\ \\\\} $name]
    regsub -all {#\{[^\}]*\}} $esc {*} esc
    return $esc
}

# The rule file among OUTPUTS (kit_outputs) that writes category NAME: the one whose literal
# name it is, else the one whose built name matches it; "" when none does. Several files that
# match are an error.
proc swelk::drc::part_of {name outputs} {
    set lit {}; set pat {}
    foreach o $outputs {
        lassign $o part n
        if {$n eq $name} { lappend lit $part } elseif {[string match [pattern $n] $name]} { lappend pat $part }
    }
    foreach c [list $lit $pat] {
        set c [lsort -unique $c]
        if {[llength $c] > 1} { error "category $name is written by several rule files: [join $c {, }]" }
        if {[llength $c] == 1} { return [lindex $c 0] }
    }
    return ""
}

# SHA-256 of the deck as it runs: run_drc.py, ihp-sg13g2.drc and every .drc and .json file under
# rule_decks/, each as its path (from the DRC folder), a NUL, its bytes and a NUL, in path order.
proc swelk::drc::digest {} {
    package require sha256
    set d [kitdir]
    set files [list run_drc.py ihp-sg13g2.drc]
    set todo [list rule_decks]
    while {[llength $todo]} {
        set todo [lassign $todo dir]
        foreach p [lsort [glob -nocomplain -directory [file join $d $dir] *]] {
            set rel [file join $dir [file tail $p]]
            if {[file isdirectory $p]} { lappend todo $rel } elseif {[string match *.drc $p] || [string match *.json $p]} { lappend files $rel }
        }
    }
    set tok [sha2::SHA256Init]
    foreach rel [lsort $files] {
        set f [open [file join $d $rel] rb]; set b [read $f]; close $f
        sha2::SHA256Update $tok "$rel\0$b\0"
    }
    return [sha2::Hex [sha2::SHA256Final $tok]]
}
