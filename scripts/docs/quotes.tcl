# The README's figures that quote a committed file or a run, held to a list
# (tests/cases/readme/quotes.tsv; Swelk's rule for its documents: a figure names the run that made
# it, and a figure of a committed file equals that file).
#
#   tclsh scripts/docs/quotes.tcl ?-readme FILE? ?-list FILE? ?-root DIR?
#       checks; prints one line a problem and "QUOTES PASS: ..." or "QUOTES FAIL: ..."; exit 1 on
#       any problem or when a file cannot be read
#   tclsh scripts/docs/quotes.tcl -print ?-readme FILE? ?-list FILE? ?-root DIR? ?-refresh DIR?
#       prints each listed quote with the value its file gives now, at the printed precision
#       ("same" or "CHANGED"); with -refresh, writes DIR/README.md and DIR/quotes.tsv, copies of the
#       README and the list with every changed figure set to the file's (never in place: compare
#       them, reread each sentence whose figure moved, then copy them over)
# Defaults: README.md and tests/cases/readme/quotes.tsv of this tree; -root (default this tree)
# is where the committed files named by the list are read from (liberty/, lef/, reports/ ...).
#
# The list: a TSV file, '#' lines are comments, a header "kind snippet figure source scale", then
# one row a figure:
#   snippet  README text around the figure: a space stands for any white space (the README's lines
#            are wrapped), the figure for any number (for any word, when the figure is no number),
#            the rest is literal; it must stand exactly once in the README. The figure must stand
#            once in the snippet as a number (a word) of its own, not part of a longer one.
#   figure   the figure as the README prints it (with its sign if printed; or a word: a commit); the
#            README must print it so at the snippet's place
#   kind     quote  a figure of a committed file: `source` reads it (below); the file's value times
#                   `scale`, rounded to as many decimals as the README prints, must give the
#                   README's figure (a sign printed as '+' is kept); with scale "-" the value is
#                   compared as text
#            run    a figure of a run or of an earlier version of a file: `source` is the commit it
#                   was measured at, which the README sentence that holds the figure must name
#            other  a number in a sentence that the scan below reads which is no figure of a file
#                   or a run (a limit, a setting, an index point, a logic level): `source` says
#                   which; nothing more is checked
# Readers (source of a quote), each reading the file under -root strictly (a missing file, group,
# row or attribute, or more than one where one is meant, is an error):
#   lib CORNER CELL cell ATTR                   a cell's simple attribute (area, cell_leakage_power)
#   lib CORNER CELL pin PIN ATTR                a pin's simple attribute (capacitance, min_pulse_width_high)
#   lib CORNER CELL leakage WHEN                the leakage_power group of that state: its value
#   lib CORNER CELL constraint PIN CLK TYPE TABLE DSLEW CSLEW
#                                               a constraint table (timing_type TYPE of PIN related
#                                               to CLK, rise_ or fall_constraint) looked up at the point
#   lib CORNER CELL arc OUT IN TABLE SLEW LOAD  a timing table of OUT related to IN looked up at the point
#        (liberty/<the corner table's Liberty file>, read by bench/lib.tcl's reader, bench::lib, which
#        shares nothing with the characterizer; look-ups bilinear, bench::lib::lookup)
#   kitlib CORNER CELL cell ATTR                the same of the kit's Liberty of the corner ($PDK_ROOT)
#   ratio SOURCE SOURCE                         the first value over the second
#   lef MACRO sites|width|height                lef/swelk.lef: the macro's SIZE, or its width in sites
#                                               of the LEF's own SITE (a whole number, or an error)
#   cdl CELL w|ng DEVICE                        cells/CELL/CELL.cdl: a device's w (um) or ng
#   md FILE SECTION COLUMN KEYS                 a Markdown table of FILE under the heading SECTION
#                                               ("## SECTION"): the cell in column COLUMN (header
#                                               text) of the one row whose first cells are KEYS
#   text FILE REGEXP                            the first group of REGEXP, which must match once in FILE
#   rows FILE ?COLUMN GLOB?                     the number of rows of a TSV file ('#' lines and blank
#                                               lines out), or of those whose COLUMN (from 1) matches
#                                               GLOB (a leading '!' for those that do not)
#
# The scan: the README's sentences (a table cell, a list item or a heading ends one too; code in
# backquotes and text in double quotes are not read) that attribute figures to a committed file or
# name one: those that name a committed file by its path (liberty/, lef/, reports/, tech/ and
# cells/ files, tests/benchmark.md, scripts/drc/deck_categories.tsv) or say "committed report",
# "committed Liberty", "committed list" ...; and those that put a number after the Liberty, the LEF,
# the model, a report or a datasheet in one of these forms: "the Liberty's 0.2178", "the Liberty's
# hold_rising 0.0673" (a possessive and at most three words), "the Liberty (of ...) said / states /
# gives / writes / holds / has / lists / shows ... 0.0803" (a verb of stating within eight words,
# the number within six more), "0.0605 ns in / of / from the (committed) Liberty", "(the Liberty)
# 0.0673 ns", "the Liberty: 0.0673" (or a comma, after at most three words). Every number of
# such a sentence must be a figure of the list (quote, run or other), but for section signs (§10),
# numbers after "item", "issue", "edition", "section", "Fig." or "#", logic levels ("= 1"), parts
# of names, paths and commits, and numbers inside code or quotes.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]

namespace eval quotes {
    variable here [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
    variable root $here
    variable header {kind snippet figure source scale}
    variable cache [dict create]
    # Number tokens: an optional sign, digits, an optional decimal part.
    variable numre {[-+]?[0-9]+(?:\.[0-9]+)?}
    # Committed files named by path.
    variable pathre {(?:^|[\s(`'])((?:liberty|lef|reports|tech|cells)/[A-Za-z0-9_.<>/-]*\.(?:lib|lef|md|tsv|cdl)|tests/benchmark\.md|scripts/drc/deck_categories\.tsv)\M}
    variable wordre {\mcommitted (?:reports?|Liberty|LEF|list|files?|views?)\M}
    # Sources a sentence may attribute a number to, and the verbs of stating.
    variable srcre {(?:Liberty|LEF|model|report|datasheet)}
    variable verbre {(?:says|said|states|stated|gives|gave|writes|wrote|holds|held|has|had|lists|listed|shows|showed|reads|puts)}
    variable stopre {(?:to|within|by|of|at|in|than|and|or|for|on|from|with|under|over|is|are|was|were|a|an|the)}
}

proc quotes::slurp {path} {
    if {![file isfile $path]} { error "no file $path" }
    set f [open $path r]; fconfigure $f -encoding utf-8; set t [read $f]; close $f
    return $t
}
# A committed file's text, read once a run.
proc quotes::committed {path} {
    variable cache
    if {![dict exists $cache [list text $path]]} { dict set cache [list text $path] [slurp $path] }
    return [dict get $cache [list text $path]]
}

# ---------------------------------------------------------------------------------------------
# The list.
proc quotes::read_list {path} {
    variable header
    set rows {}
    set n 0
    set seen_header 0
    foreach line [split [slurp $path] "\n"] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line "\t"]
        if {!$seen_header} {
            if {$f ne $header} { error "$path:$n: the header is '[join $f { }]', not '$header'" }
            set seen_header 1
            continue
        }
        if {[llength $f] != 5} { error "$path:$n: [llength $f] fields, 5 expected (tab-separated: $header)" }
        lassign $f kind snippet figure source scale
        if {$kind ni {quote run other}} { error "$path:$n: kind '$kind' is none of quote, run, other" }
        if {[string trim $snippet] eq "" || [string trim $figure] eq "" || [string trim $source] eq ""} { error "$path:$n: an empty field" }
        switch -- $kind {
            quote {
                if {[catch {llength $source}] || [lindex $source 0] ni {lib kitlib ratio lef cdl md text rows}} {
                    error "$path:$n: source '$source' names no reader (lib kitlib ratio lef cdl md text rows)"
                }
                if {$scale ne "-" && ![string is double -strict $scale]} { error "$path:$n: scale '$scale' is not a number or '-'" }
                if {$scale ne "-" && ![regexp "^$quotes::numre\$" $figure]} { error "$path:$n: figure '$figure' is not a number (scale '-' compares text)" }
            }
            run {
                if {![regexp {^[0-9a-f]{7,40}$} $source]} { error "$path:$n: a run's source must be its commit, not '$source'" }
                if {$scale ne "-"} { error "$path:$n: a run's scale is '-'" }
            }
            other {
                if {$scale ne "-"} { error "$path:$n: scale of an 'other' row is '-'" }
            }
        }
        lappend rows [dict create line $n kind $kind snippet $snippet figure $figure source $source scale $scale]
    }
    if {!$seen_header} { error "$path: no header line" }
    if {![llength $rows]} { error "$path: no rows" }
    return $rows
}

# Where a snippet stands in the README. A space of the snippet stands for any white space (the
# README's lines are wrapped), the figure for any number (any word, for a figure that is no number:
# a commit), and the rest is literal.
proc quotes::literal_re {s} {
    set re ""
    set first 1
    foreach part [split [regsub -all {\s+} $s " "] " "] {
        if {!$first} { append re {\s+} }
        set first 0
        append re [regsub -all {[][\\.*+?(){}^$|]} $part {\\&}]
    }
    return $re
}
# The figure's place in the snippet: {start end}; an error unless it is there once, as a number of
# its own (a word of its own).
proc quotes::figure_in {snippet fig} {
    variable numre
    if {[regexp "^$numre\$" $fig]} {
        set hits [lmap tok [tokens $snippet 0] { expr {[lindex $tok 2] eq $fig ? [lrange $tok 0 1] : [continue]} }]
    } else {
        set hits [lmap {- h} [regexp -all -indices -inline "(?:^|\[^A-Za-z0-9_\])([literal_re $fig])(?!\[A-Za-z0-9_\])" $snippet] { set h }]
    }
    if {[llength $hits] != 1} { error "figure '$fig' is [llength $hits] times a [expr {[regexp "^$numre\$" $fig] ? "number" : "word"}] of its own in the snippet, once expected" }
    return [lindex $hits 0]
}
proc quotes::snippet_re {snippet fig} {
    variable numre
    lassign [figure_in $snippet $fig] a b
    set any [expr {[regexp "^$numre\$" $fig] ? $numre : {[A-Za-z0-9_]+}}]
    return "[literal_re [string range $snippet 0 [expr {$a - 1}]]]($any)(?!\[0-9\])[literal_re [string range $snippet [expr {$b + 1}] end]]"
}

# A row's place in the README: {start end printed snippet-start snippet-end}: the figure's place,
# what the README prints there and the snippet's place. An error when the snippet (with any figure)
# is not once in the README.
proc quotes::locate {text row} {
    set re [snippet_re [dict get $row snippet] [dict get $row figure]]
    set m [regexp -all -indices -inline -- $re $text]
    set n [expr {[llength $m] / 2}]
    if {!$n} { return -code error "snippet not in the README" }
    if {$n > 1} { return -code error "snippet $n times in the README" }
    lassign [lindex $m 0] s0 s1
    lassign [lindex $m 1] a b
    return [list $a $b [string range $text $a $b] $s0 $s1]
}

# ---------------------------------------------------------------------------------------------
# Number tokens of TEXT: {start end token}, positions in TEXT. A number that is part of a name, a
# path, a version, a commit or a range's second end keeps no sign; with FILTER the numbers that
# are no figure (section signs, items, logic levels) are left out.
proc quotes::tokens {text filter {offset 0}} {
    variable numre
    set out {}
    foreach m [regexp -all -indices -inline $numre $text] {
        lassign $m a b
        set tok [string range $text $a $b]
        # A sign belongs to the number only after a space, a bracket or the start.
        if {[string index $tok 0] in {- +}} {
            set p [string index $text [expr {$a - 1}]]
            if {$a > 0 && ![string is space $p] && $p ni {( [ /}} {
                incr a; set tok [string range $tok 1 end]
            }
        }
        set before [string index $text [expr {$a - 1}]]
        set after [string index $text [expr {$b + 1}]]
        set after2 [string index $text [expr {$b + 2}]]
        if {$a > 0 && [regexp {[A-Za-z0-9_./\\#§-]} $before]} continue
        if {[regexp {[A-Za-z0-9_]} $after]} continue
        if {$after eq "." && [string is digit -strict $after2]} continue
        if {$after eq "'" && [regexp {[a-z]} $after2]} continue
        if {$after eq "/" && [regexp {[A-Za-z0-9]} $after2]} continue
        if {$filter} {
            set head [string range $text [expr {max(0, $a - 12)}] [expr {$a - 1}]]
            if {[regexp {(?:\mitems?|\missues?|\medition|\msections?|Fig\.|§+|#)\s*$} $head]} continue
            if {$tok in {0 1} && [regexp {=\s*$} $head]} continue
            if {[regexp {^[0-9]{7,}$} $tok]} continue
        }
        lappend out [list [expr {$a + $offset}] [expr {$b + $offset}] $tok]
    }
    return $out
}

# The README's text with code in backquotes and text in double quotes blanked (positions kept); an
# error when a paragraph leaves one open.
proc quotes::blank {text} {
    # Paragraph by paragraph (code and quotations do not run past a blank line).
    set out ""
    set line 1
    foreach para [regexp -all -inline {(?:[^\n]|\n(?![ \t]*\n))+|\n[ \t]*(?=\n)|\n} $text] {
        foreach {q re} {` {`[^`]*`} {"} {"[^"]*"}} {
            if {[regexp -all -- $q $para] % 2} { error "an odd number of $q in the paragraph of line $line: code or a quotation left open" }
            foreach m [regexp -all -indices -inline -- $re $para] {
                lassign $m a b
                set para [string replace $para $a $b [regsub -all {[^\n]} [string range $para $a $b] " "]]
            }
        }
        incr line [regexp -all {\n} $para]
        append out $para
    }
    if {[string length $out] != [string length $text]} { error "blanking changed the text's length" }
    return $out
}
# The sentences of a blanked text: {start end} of each. A blank line, a list item, a heading, a
# table row and a table cell end one too.
proc quotes::sentences {text} {
    set cuts [list -1]
    # Blank lines, list items, headings, table rows and cells.
    foreach m [regexp -all -indices -inline {\n[ \t]*(?=\n)|\n(?=[ \t]*(?:- |#|\|))|\|} $text] { lappend cuts [lindex $m 0] }
    # Sentence ends: a full stop (or ! ?) before white space, but after an abbreviation.
    foreach m [regexp -all -indices -inline {[.!?](?=\s)} $text] {
        set a [lindex $m 0]
        set head [string range $text [expr {max(0, $a - 6)}] $a]
        if {[regexp {(?:\mFig|\me\.g|\mi\.e|\metc|\mvs|\mcf|\mNo)\.$} $head]} continue
        lappend cuts $a
    }
    lappend cuts [string length $text]
    set cuts [lsort -integer -unique $cuts]
    set out {}
    foreach a [lrange $cuts 0 end-1] b [lrange $cuts 1 end] {
        if {$b - $a > 1} { lappend out [list [expr {$a + 1}] [expr {$b - 1}]] }
    }
    return $out
}

# Does sentence S (blanked text, line breaks as spaces) attribute figures to a committed file? The
# reason, or "".
proc quotes::attributes {s} {
    variable pathre; variable wordre; variable srcre; variable verbre; variable stopre; variable numre
    if {[regexp $pathre $s - p]} { return "names $p" }
    if {[regexp $wordre $s w]} { return "says '$w'" }
    set word {[A-Za-z_][A-Za-z0-9_]*}
    # A number after white space or an opening bracket.
    set n "\[(\\\[\]?${numre}(?!\[A-Za-z0-9_\])"
    if {[regexp "\\m($srcre)'s\\s+(?:(?!$stopre\\M)$word\\s+){0,3}$n" $s m]} { return "'[string trim $m]'" }
    set of {(?:\s+\([^)]*\)|\s+(?:of|before|after|at|for|in)\s+[^\s,;:]+(?:\s+[^\s,;:(]+)?(?:\s+\([^)]*\))?)?}
    if {[regexp "\\m(?:\[Tt\]he|\[Ii\]ts|\[Aa\]|\[Ee\]ach)\\s+(?:committed\\s+)?($srcre)(?:\\s+files?)?$of\\s+$verbre\\M(?:\\s+\\S+){0,6}?\\s+$n" $s m]} { return "'[string trim $m]'" }
    if {[regexp "(?:^|\\s)$n\\s*(?:\[A-Za-z%\]+\\s+)?(?:in|of|from)\\s+the\\s+(?:committed\\s+)?${srcre}\\M" $s m]} { return "'[string trim $m]'" }
    # "(the Liberty) 0.0673 ns", "(Liberty, typ) 0.0673": a source in brackets, the number after it.
    if {[regexp "\\(\\s*(?:the\\s+)?(?:committed\\s+)?${srcre}\\M\[^)\]*\\)\\s*$n" $s m]} { return "'[string trim $m]'" }
    # "the Liberty: 0.0673", "the Liberty's hold_rising: 0.0673", "in the Liberty, 0.0673".
    if {[regexp "\\m${srcre}(?:'s)?(?:\\s+$word){0,3}\\s*\[:,\]\\s*$n" $s m]} { return "'[string trim $m]'" }
    return ""
}

# Every number of an attributing sentence of TEXT, B its blanked form: {start end token reason
# sentence-start sentence-end}.
proc quotes::scan {b} {
    set out {}
    foreach se [sentences $b] {
        lassign $se a e
        set s [string map {"\n" " "} [string range $b $a $e]]
        set why [attributes $s]
        if {$why eq ""} continue
        foreach t [tokens [string range $b $a $e] 1 $a] { lappend out [concat $t [list $why $a $e]] }
    }
    return $out
}

# The sentence of TEXT (B its blanked form) that holds position P: its text, line breaks as spaces.
proc quotes::sentence_at {text b p} {
    variable cache
    if {![dict exists $cache [list sentences $b]]} { dict set cache [list sentences $b] [sentences $b] }
    foreach se [dict get $cache [list sentences $b]] {
        lassign $se a e
        if {$p >= $a && $p <= $e} { return [string map {"\n" " "} [string range $text $a $e]] }
    }
    return ""
}

# ---------------------------------------------------------------------------------------------
# Readers.
proc quotes::file_of {rel} {
    variable root
    if {[file pathtype $rel] ne "relative" || [string match *..* $rel]} { error "'$rel' is not a path inside the tree" }
    return [file join $root $rel]
}
proc quotes::liberty {corner kit} {
    variable cache
    set key [list lib $corner $kit]
    if {![dict exists $cache $key]} {
        if {$kit} {
            dict set cache $key [list kit [bench::kit_liberty_path $corner]]
        } else {
            dict set cache $key [bench::lib::read [file_of [file join liberty [swelk::table::corner $corner liberty]]]]
        }
    }
    return [dict get $cache $key]
}
proc quotes::number {v what} {
    if {![string is double -strict $v]} { error "$what is '$v', not a number" }
    return $v
}
proc quotes::value {source} {
    set args [lassign $source reader]
    switch -- $reader {
        lib - kitlib {
            set rest [lassign $args corner cell what]
            if {$reader eq "kitlib"} {
                if {$what ne "cell"} { error "kitlib reads cell attributes only" }
                set key [list kitcell $corner $cell]
                if {![dict exists $quotes::cache $key]} { dict set quotes::cache $key [bench::lib::read_cell [lindex [liberty $corner 1] 1] $cell] }
                set lc [dict get $quotes::cache $key]
            } else {
                set lc [bench::lib::cell [liberty $corner 0] $cell]
            }
            switch -- $what {
                cell {
                    if {[llength $rest] != 1} { error "lib ... cell ATTR" }
                    return [number [bench::lib::attr $lc [lindex $rest 0]] "$cell [lindex $rest 0]"]
                }
                pin {
                    if {[llength $rest] != 2} { error "lib ... pin PIN ATTR" }
                    lassign $rest pin attr
                    return [number [bench::lib::attr [bench::lib::pin $lc $pin] $attr] "$cell $pin $attr"]
                }
                leakage {
                    if {[llength $rest] != 1} { error "lib ... leakage WHEN" }
                    set l {}
                    foreach g [bench::lib::groups $lc leakage_power] {
                        if {[bench::lib::has_attr $g when] && [bench::lib::attr $g when] eq [lindex $rest 0]} { lappend l $g }
                    }
                    if {[llength $l] != 1} { error "$cell: [llength $l] leakage_power groups when '[lindex $rest 0]', one expected" }
                    return [number [bench::lib::attr [lindex $l 0] value] "$cell leakage [lindex $rest 0]"]
                }
                constraint {
                    if {[llength $rest] != 6} { error "lib ... constraint PIN CLK TYPE TABLE DSLEW CSLEW" }
                    return [bench::lib::constraint $lc {*}$rest]
                }
                arc {
                    if {[llength $rest] != 5} { error "lib ... arc OUT IN TABLE SLEW LOAD" }
                    lassign $rest out in table slew load
                    set t [bench::lib::timing $lc $out $in]
                    set tb [bench::lib::groups $t $table]
                    if {[llength $tb] != 1} { error "$cell $in->$out: [llength $tb] $table tables, one expected" }
                    return [bench::lib::lookup [bench::lib::table [lindex $tb 0]] $slew $load]
                }
                default { error "lib: unknown entry kind '$what' (cell pin leakage constraint arc)" }
            }
        }
        ratio {
            if {[llength $args] != 2} { error "ratio SOURCE SOURCE" }
            set d [value [lindex $args 1]]
            if {$d == 0} { error "ratio: the second value is 0" }
            return [expr {[value [lindex $args 0]] / double($d)}]
        }
        lef {
            if {[llength $args] != 2} { error "lef MACRO sites|width|height" }
            lassign $args macro what
            set t [committed [file_of lef/swelk.lef]]
            set body [lef_block $t MACRO $macro]
            if {[regexp -all {\n\s*SIZE\s} $body] != 1 || ![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body - w h]} { error "lef/swelk.lef: MACRO $macro has no SIZE w BY h, or more than one" }
            switch -- $what {
                width { return $w }
                height { return $h }
                sites {
                    if {![regexp {\n\s*SITE\s+(\S+)\s*;} $body - site]} { error "lef/swelk.lef: MACRO $macro names no SITE" }
                    set sb [lef_block $t SITE $site]
                    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $sb - sw]} { error "lef/swelk.lef: SITE $site has no SIZE" }
                    set n [expr {$w / $sw}]
                    if {abs($n - round($n)) > 1e-6} { error "lef/swelk.lef: MACRO $macro is $w um wide, not a whole number of $sw um sites" }
                    return [expr {round($n)}]
                }
                default { error "lef: '$what' is none of sites, width, height" }
            }
        }
        cdl {
            if {[llength $args] != 3} { error "cdl CELL w|ng DEVICE" }
            lassign $args cell what dev
            set t [committed [file_of [file join cells $cell $cell.cdl]]]
            set l [regexp -all -inline -line "^$dev \[^\\n\]*\$" $t]
            if {[llength $l] != 1} { error "cells/$cell/$cell.cdl: [llength $l] lines of device $dev, one expected" }
            switch -- $what {
                w { if {![regexp -nocase {\mw=([0-9.]+)u\M} [lindex $l 0] - v]} { error "$dev: no w=...u" }; return $v }
                ng { if {![regexp -nocase {\mng=([0-9]+)\M} [lindex $l 0] - v]} { error "$dev: no ng=" }; return $v }
                default { error "cdl: '$what' is neither w nor ng" }
            }
        }
        md {
            if {[llength $args] != 4} { error "md FILE SECTION COLUMN KEYS" }
            lassign $args rel section column keys
            return [md_cell [committed [file_of $rel]] $rel $section $column $keys]
        }
        text {
            if {[llength $args] != 2} { error "text FILE REGEXP" }
            lassign $args rel re
            set t [committed [file_of $rel]]
            set n [regexp -all -- $re $t]
            if {$n != 1} { error "$rel: '$re' matches $n times, once expected" }
            regexp -- $re $t - v
            return $v
        }
        rows {
            if {[llength $args] ni {1 3}} { error "rows FILE ?COLUMN GLOB?" }
            lassign $args rel col glob
            set n 0
            foreach line [split [committed [file_of $rel]] "\n"] {
                if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
                if {$col ne ""} {
                    set f [split $line "\t"]
                    if {$col < 1 || $col > [llength $f]} { error "$rel: a row without column $col" }
                    set v [lindex $f [expr {$col - 1}]]
                    set m [expr {[string index $glob 0] eq "!" ? ![string match [string range $glob 1 end] $v] : [string match $glob $v]}]
                    if {!$m} continue
                }
                incr n
            }
            if {!$n} { error "$rel: no row counted" }
            return $n
        }
    }
    error "unknown reader '$reader'"
}

# The text of a LEF block (MACRO or SITE NAME ... END NAME), which must stand once in TEXT.
proc quotes::lef_block {text kind name} {
    set starts [regexp -all -indices -inline -line "^$kind $name\\s*\$" $text]
    if {[llength $starts] != 1} { error "lef/swelk.lef: [llength $starts] blocks $kind $name, one expected" }
    set a [lindex $starts 0 1]
    if {![regexp -indices -line -start $a "^END $name\\s*\$" $text e]} { error "lef/swelk.lef: $kind $name has no END" }
    return [string range $text $a [lindex $e 0]]
}

# A Markdown table's cell: the section "## SECTION" of TEXT (to the next heading of that level or
# above), its tables; the one row whose first cells equal KEYS, in a table whose header has COLUMN.
proc quotes::md_cell {text rel section column keys} {
    set lines [split $text "\n"]
    set in 0; set found 0; set body {}
    foreach l $lines {
        if {[regexp {^(#+)\s+(.*?)\s*$} $l - hashes title]} {
            if {$in && [string length $hashes] <= $level} { set in 0 }
            if {$title eq $section} {
                if {$found} { error "$rel: two sections '$section'" }
                set in 1; set found 1; set level [string length $hashes]
                continue
            }
        }
        if {$in} { lappend body $l }
    }
    if {!$found} { error "$rel: no section '$section'" }
    set hits {}
    set head {}
    foreach l $body {
        if {![string match "|*|" [string trim $l]]} { set head {}; continue }
        set cells [lmap c [lrange [split [string trim $l] "|"] 1 end-1] { string trim $c }]
        if {![llength $head]} { set head $cells; continue }
        if {[regexp {^[-: ]+$} [join $cells ""]]} continue
        set k [lsearch -exact $head $column]
        if {$k < 0} continue
        if {[llength $cells] != [llength $head]} { error "$rel: a row of [llength $cells] cells under a header of [llength $head]: $l" }
        if {[lrange $cells 0 [expr {[llength $keys] - 1}]] eq $keys} { lappend hits [lindex $cells $k] }
    }
    if {[llength $hits] != 1} { error "$rel, section '$section': [llength $hits] rows '[join $keys { | }]' under a column '$column', one expected" }
    # A number with its unit ("67.2 min") gives the number.
    set v [lindex $hits 0]
    if {[regexp {^([-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)\s+[A-Za-z%]+$} $v - x]} { return $x }
    return $v
}

# The file's figure at the precision of FIG, the figure as printed (as many decimals; its sign
# if printed), or as text with scale "-": {printed value}.
proc quotes::printed {row fig} {
    set v [value [dict get $row source]]
    set scale [dict get $row scale]
    if {$scale eq "-"} { return [list $v $v] }
    set v [number $v "the value"]
    set dec [expr {[regexp {\.([0-9]+)$} $fig - d] ? [string length $d] : 0}]
    set x [expr {$v * $scale}]
    set p [format "%.${dec}f" $x]
    if {[regexp {^-0(\.0*)?$} $p]} { set p [string range $p 1 end] }
    if {[string index $fig 0] eq "+" && $x >= 0} { set p "+$p" }
    return [list $p $x]
}
proc quotes::g {x} {
    if {[string is double -strict $x]} { return [format %.6g $x] }
    return $x
}

# The check of README text TEXT against the list's ROWS: {problems quotes runs others scanned}, the
# problems one line each; an error when the README cannot be scanned.
proc quotes::check {text rows} {
    if {[catch {blank $text} blanked]} { error "cannot scan the README: $blanked" }

    set problems {}
    set at [dict create]
    set nq 0; set nr 0; set no 0
    foreach row $rows {
        set tag "[dict get $row line]: [dict get $row kind] '[dict get $row figure]'"
        if {[catch {locate $text $row} pos]} { lappend problems "row $tag: $pos: [dict get $row snippet]"; continue }
        lassign $pos a - shown
        dict set at $a $row
        if {$shown ne [dict get $row figure]} {
            lappend problems "differs from the list: row $tag: the README prints '$shown': [dict get $row snippet]"
        }
        switch -- [dict get $row kind] {
            quote {
                incr nq
                if {[catch {printed $row $shown} got]} { lappend problems "unreadable: row $tag: [dict get $row source]: $got"; continue }
                lassign $got p x
                if {$p ne $shown} {
                    lappend problems "stale: row $tag: README '$shown', [lindex [dict get $row source] 0] gives '$p' ([dict get $row source]: [g $x]): [dict get $row snippet]"
                }
            }
            run {
                incr nr
                set s [sentence_at $text $blanked $a]
                if {![regexp "\\m[dict get $row source]" $s]} {
                    lappend problems "commit not named: row $tag: its sentence does not name commit [dict get $row source]: [string range $s 0 300]"
                }
            }
            other { incr no }
        }
    }
    set nscan 0
    set scanned [scan $blanked]
    foreach t $scanned {
        lassign $t a b tok why
        incr nscan
        if {![dict exists $at $a]} {
            set line [expr {[regexp -all {\n} [string range $text 0 $a]] + 1}]
            set ctx [string map {"\n" " "} [string range $text [expr {max(0, $a - 60)}] [expr {min([string length $text] - 1, $b + 30)}]]]
            lappend problems "unlisted: README line $line: '$tok' in a sentence that attributes figures to a committed file ($why): ...$ctx..."
        }
    }
    return [list $problems $nq $nr $no $nscan]
}

# ---------------------------------------------------------------------------------------------
proc quotes::main {argv} {
    variable root; variable here
    set readme ""; set list ""; set print 0; set refresh ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -readme  { set readme [lindex $argv [incr i]] }
            -list    { set list [lindex $argv [incr i]] }
            -root    { set root [file normalize [lindex $argv [incr i]]] }
            -print   { set print 1 }
            -refresh { set refresh [lindex $argv [incr i]] }
            default  { puts stderr "usage: quotes.tcl ?-print ?-refresh DIR?? ?-readme FILE? ?-list FILE? ?-root DIR?"; exit 2 }
        }
    }
    if {$readme eq ""} { set readme [file join $here README.md] }
    if {$list eq ""} { set list [file join $here tests cases readme quotes.tsv] }
    if {[catch {slurp $readme} text]} { puts "QUOTES FAIL: cannot read the README: $text"; exit 1 }
    if {[catch {read_list $list} rows]} { puts "QUOTES FAIL: cannot read the list: $rows"; exit 1 }
    if {$print} { exit [print $text $rows $list $refresh] }
    if {[catch {check $text $rows} got]} { puts "QUOTES FAIL: $got"; exit 1 }
    lassign $got problems nq nr no nscan
    foreach p $problems { puts $p }
    if {[llength $problems]} {
        puts "QUOTES FAIL: [llength $problems] problem(s) in $readme against $list (tclsh scripts/docs/quotes.tcl -print gives each quote's value now)"
        exit 1
    }
    puts "QUOTES PASS: $readme: $nq quotes equal their files at the printed precision, $nr run figures name their commit, $no other numbers listed; $nscan numbers in attributing sentences, each listed"
    exit 0
}

# -print (and -refresh DIR): each quote's value now; with DIR, copies of the README and the list
# with every changed figure set to the file's, each snippet following its text.
proc quotes::print {text rows list refresh} {
    set bad 0
    set edits [dict create]
    set spans [dict create]
    foreach row $rows {
        if {[catch {locate $text $row} pos]} {
            puts "row [dict get $row line]: [dict get $row kind] '[dict get $row figure]': $pos: [dict get $row snippet]"
            incr bad; continue
        }
        lassign $pos a b shown s0 s1
        dict set spans [dict get $row line] [list $s0 $s1 $a]
        if {[dict get $row kind] ne "quote"} continue
        if {[catch {printed $row $shown} got]} {
            puts "row [dict get $row line]: README '$shown': cannot read: $got"
            incr bad; continue
        }
        lassign $got p x
        puts [format "row %d: README '%s', now '%s' (%s) %s: %s" [dict get $row line] $shown $p [g $x] [expr {$p eq $shown ? "same" : "CHANGED"}] [dict get $row source]]
        if {$p ne $shown} { dict set edits $a [list $b $p] }
    }
    puts "[dict size $edits] figure(s) changed"
    if {$refresh eq ""} { return [expr {$bad ? 1 : 0}] }
    # The README: replaced from the end, so that earlier positions hold.
    set new $text
    foreach a [lsort -integer -decreasing [dict keys $edits]] {
        lassign [dict get $edits $a] b p
        set new [string replace $new $a $b $p]
    }
    # A position of the old text in the new one.
    set shift [list apply {{edits x} {
        set d 0
        dict for {a e} $edits {
            lassign $e b p
            if {$a < $x} { incr d [expr {[string length $p] - ($b - $a + 1)}] }
        }
        return [expr {$x + $d}]
    }} $edits]
    set byline [dict create]
    foreach row $rows {
        if {![dict exists $spans [dict get $row line]]} continue
        lassign [dict get $spans [dict get $row line]] s0 s1 a
        set snippet [regsub -all {\s+} [string range $new [{*}$shift $s0] [expr {[{*}$shift [expr {$s1 + 1}]] - 1}]] " "]
        set fig [dict get $row figure]
        if {[dict exists $edits $a]} { set fig [lindex [dict get $edits $a] 1] }
        dict set byline [dict get $row line] [join [list [dict get $row kind] $snippet $fig [dict get $row source] [dict get $row scale]] "\t"]
    }
    set out {}
    set n 0
    foreach line [split [slurp $list] "\n"] {
        incr n
        if {[dict exists $byline $n]} { set line [dict get $byline $n] }
        lappend out $line
    }
    file mkdir $refresh
    foreach {name t} [list README.md $new quotes.tsv [join $out "\n"]] {
        set f [open [file join $refresh $name] w]; fconfigure $f -encoding utf-8; puts -nonewline $f $t; close $f
    }
    puts "written: [file join $refresh README.md] and [file join $refresh quotes.tsv]"
    return [expr {$bad ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { quotes::main $argv }
