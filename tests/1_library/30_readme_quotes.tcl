# The README's figures that quote a committed file or a run, held to tests/cases/readme/quotes.tsv by
# scripts/docs/quotes.tcl (its header says what it checks). Cases:
#  - the README and the committed files pass: every quote rounds to its file's value at the printed
#    precision, every run figure's sentence names its commit, every number of a sentence that
#    attributes figures to a committed file is in the list;
#  - each listed figure one printed digit off in a README copy fails, naming that row alone (and, for
#    a quote, as stale against its file);
#  - copies of the committed files with a quoted entry moved: the Liberty (just past the printed
#    precision each way fails, just inside passes; a sign turned), the LEF, a schematic, each kind
#    of report, the DRC category list; each fails naming its row;
#  - a README copy with a new Liberty-like quote that the list does not hold, in each form the scan
#    reads, fails; a sentence with numbers and no committed file passes; a run figure whose sentence
#    loses its commit fails;
#  - a missing or garbled README, list, Liberty, LEF or report fails (a check that cannot run fails);
#  - -print gives each quote's value now, and -refresh writes a README and a list that pass against
#    the files they were refreshed from;
#  - the check reads the Liberty with bench/lib.tcl's reader alone: it runs with the characterizer's
#    packages (swelk::liberty, swelk::spice) absent.
# Copies go to each case's run folder; nothing in the tree is changed.
package require swelk::table
# The checker's procedures (quotes::*); sourced, the script runs nothing.
source [file join [swelk::test::root] scripts docs quotes.tcl]

namespace eval rq {
    variable R [swelk::test::root]
    variable chk [file join $R scripts docs quotes.tcl]
    variable readme [file join $R README.md]
    variable list [file join $R tests cases readme quotes.tsv]

    proc slurp {p} { set f [open $p r]; fconfigure $f -encoding utf-8; set t [read $f]; close $f; return $t }
    proc write {path text} {
        file mkdir [file dirname $path]
        set f [open $path w]; fconfigure $f -encoding utf-8; puts -nonewline $f $text; close $f
        return $path
    }
    proc work {name} { return [swelk::test::work rq $name] }
    # Runs the check with ARGS: {exit-status output}.
    proc run {args} {
        variable chk
        set rc [catch {exec tclsh $chk {*}$args 2>@1} out opts]
        if {!$rc} { return [list 0 $out] }
        if {[lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { error "the check did not run: $out" }
        regsub {\n?child process exited abnormally$} $out "" out
        return [list [lindex [dict get $opts -errorcode] 2] $out]
    }
    proc passes {args} {
        lassign [run {*}$args] rc out
        if {$rc || ![regexp {(?n)^QUOTES PASS: } $out]} { error "the check failed: $out" }
        return $out
    }
    # The check must fail (exit 1, a QUOTES FAIL line) and its output match every regexp of PATTERNS.
    proc fails {patterns args} {
        lassign [run {*}$args] rc out
        if {$rc != 1 || ![regexp {(?n)^QUOTES FAIL: } $out]} { error "the check did not fail (exit $rc): [string range $out 0 600]" }
        foreach p $patterns { if {![regexp -- $p $out]} { error "no '$p' in: [string range $out 0 1200]" } }
        return $out
    }
    # The problem lines of an output.
    proc problems {out} { return [lsearch -all -inline -not -regexp [split $out "\n"] {^QUOTES }] }
    # TEXT with FROM (once in it) replaced by TO.
    proc once {text from to what} {
        set i [string first $from $text]
        if {$i < 0 || [string first $from $text [expr {$i + 1}]] >= 0} { error "'$from' is not once in $what" }
        return [string replace $text $i [expr {$i + [string length $from] - 1}] $to]
    }
    proc readme_with {name from to} {
        variable readme
        return [write [work $name.md] [once [slurp $readme] $from $to README]]
    }
    proc readme_plus {name text} {
        variable readme
        return [write [work $name.md] "[slurp $readme]\n$text\n"]
    }
    # The committed files that the list's quotes read (paths inside the tree).
    proc files {} {
        variable list
        set out {}
        foreach row [quotes::read_list $list] {
            if {[dict get $row kind] eq "quote"} { lappend out {*}[source_files [dict get $row source]] }
        }
        return [lsort -unique $out]
    }
    proc source_files {src} {
        set args [lassign $src reader]
        switch -- $reader {
            lib { return [list [file join liberty [swelk::table::corner [lindex $args 0] liberty]]] }
            kitlib { return {} }
            ratio { return [concat [source_files [lindex $args 0]] [source_files [lindex $args 1]]] }
            lef { return [list lef/swelk.lef] }
            cdl { return [list cells/[lindex $args 0]/[lindex $args 0].cdl] }
            md - text - rows { return [list [lindex $args 0]] }
        }
        error "unknown reader $reader"
    }
    # A copy of those files (links to the tree's) in the case's folder, but those in CHANGES
    # (path -> new text, or "-": missing).
    proc root_copy {name {changes {}}} {
        variable R
        set d [work $name]
        file delete -force $d
        foreach rel [files] {
            set p [file join $d $rel]
            file mkdir [file dirname $p]
            if {[dict exists $changes $rel]} {
                if {[dict get $changes $rel] ne "-"} { write $p [dict get $changes $rel] }
            } else {
                file link -symbolic $p [file join $R $rel]
            }
        }
        dict for {rel t} $changes { if {$rel ni [files]} { error "$rel is not a file the list reads" } }
        return $d
    }
    # A tree file's text with FROM (once in it) replaced by TO.
    proc file_with {rel from to} {
        variable R
        return [once [slurp [file join $R $rel]] $from $to $rel]
    }
    # The list's row (by line number) and where its figure stands in the README.
    proc rows {} { variable list; return [quotes::read_list $list] }
    proc row_at {line} {
        foreach r [rows] { if {[dict get $r line] == $line} { return $r } }
        error "no list row at line $line"
    }
    # The list row whose source (a quote) is SRC, or whose snippet is SNIPPET: its line.
    proc line_of {what value} {
        set l {}
        foreach r [rows] { if {[dict get $r $what] eq $value} { lappend l [dict get $r line] } }
        if {![llength $l]} { error "no list row with $what '$value'" }
        return $l
    }
    # A figure one printed digit off: the last digit (or hex digit) turned.
    proc off {fig} {
        if {![regexp {^(.*)([0-9a-f])$} $fig - a d]} { error "no digit at the end of '$fig'" }
        set digits 0123456789abcdef
        set base [expr {[regexp {^[-+]?[0-9.]+$} $fig] ? 10 : 16}]
        set k [string first $d $digits]
        return "$a[string index $digits [expr {($k + 1) % $base}]]"
    }
}

# ---------------------------------------------------------------------------------------------
case "README quotes: the README's figures equal the committed files, each run figure's sentence names its commit, every number of an attributing sentence is listed" {
    set out [rq::passes]
    puts "      $out"
}

# The digits off are checked in this process by the checker's own procedure (quotes::check, what the
# command line runs), one README text a row; the first one also through the command line.
case "README quotes: every listed figure one printed digit off in a README copy fails, naming that row alone (a quote also as stale against its file)" {
    set text [rq::slurp $rq::readme]
    set rows [rq::rows]
    set n 0
    # Where each row's snippet stands: a row whose snippet holds the changed figure is named too.
    set spans {}
    foreach row $rows { lappend spans [list [dict get $row line] {*}[lrange [quotes::locate $text $row] 3 4]] }
    foreach row $rows {
        lassign [quotes::locate $text $row] a b shown
        set off [rq::off $shown]
        set line [dict get $row line]
        set named [lmap s $spans { expr {[lindex $s 1] <= $a && $a <= [lindex $s 2] ? [lindex $s 0] : [continue]} }]
        set copy [string replace $text $a $b $off]
        set pat [list "differs from the list: row $line: [dict get $row kind] '[regsub -all {[]\[.*+?(){}^$|\\]} [dict get $row figure] {\\&}]': the README prints '[regsub -all {[.+]} $off {\\&}]'"]
        if {[dict get $row kind] eq "quote"} { lappend pat "stale: row $line: quote \[^\n\]*README '[regsub -all {[.+]} $off {\\&}]'" }
        if {!$n} {
            set out [rq::fails $pat -readme [rq::write [rq::work off.md] $copy]]
            set problems [rq::problems $out]
        } else {
            set problems [lindex [quotes::check $copy $rows] 0]
            if {![llength $problems]} { error "row $line one digit off ($shown -> $off) passed" }
            foreach p $pat { if {![regexp -- $p [join $problems "\n"]]} { error "row $line one digit off ($shown -> $off): no '$p' in: [join $problems { | }]" } }
        }
        # A row whose snippet held the changed figure is lost, and its own figure then unlisted.
        set figs {}
        foreach r $rows { if {[dict get $r line] in $named} { lappend figs [dict get $r figure] } }
        foreach l $problems {
            if {[regexp {^unlisted: README line \d+: '([^']*)'} $l - tok] && $tok in $figs} continue
            if {![regexp {row (\d+): } $l - k] || $k ni $named} { error "row $line one digit off ($shown -> $off): another problem: $l" }
        }
        incr n
    }
    puts "      $n rows, each one digit off alone, fail"
}

# --- The committed files with a quoted entry moved ----------------------------------------------------
namespace eval rq {
    variable typ [file join liberty [swelk::table::corner typ liberty]]
    # The typ Liberty with swtspcn_1's A hold_rising fall_constraint at (0.0186, 0.0186), 0.0672825,
    # printed 0.0673, set to V.
    proc hold_at {v} { variable typ; return [file_with $typ "0.0672825, 0.135986" "$v, 0.135986"] }
    # The same of its setup_rising fall_constraint, -0.0331875, printed -0.0332 (the Liberty of
    # commit 874cd17; after a regenerated Liberty moves these entries, the cases below move with them).
    proc setup_at {v} { variable typ; return [file_with $typ "-0.0331875, -0.0802344" "$v, -0.0802344"] }
}
foreach {v want what} {
    0.067249  fail "just below 0.06725 (prints 0.0672)"
    0.067251  pass "just above 0.06725 (prints 0.0673)"
    0.067349  pass "just below 0.06735 (prints 0.0673)"
    0.067351  fail "just above 0.06735 (prints 0.0674)"
} {
    case "README quotes: swtspcn_1's hold_rising of A at typ in a Liberty copy $what: [expr {$want eq "pass" ? "passes" : "fails naming the swapped-inputs quote"}]" [list apply {{v want} {
        set d [rq::root_copy hold [list $rq::typ [rq::hold_at $v]]]
        set line [rq::line_of source {lib typ swtspcn_1 constraint A CLK hold_rising fall_constraint 0.0186 0.0186}]
        if {$want eq "pass"} {
            rq::passes -root $d
        } else {
            set out [rq::fails [list "stale: row $line: quote '0.0673': README '0.0673', lib gives '0.067\[24\]'"] -root $d]
            if {[llength [rq::problems $out]] != 1} { error "more than that row failed: $out" }
        }
    }} $v $want]
}
foreach {v want what} {
    -0.033251 fail "just past -0.03325 (prints -0.0333)"
    -0.033249 pass "just inside -0.03325 (prints -0.0332)"
    -0.033151 pass "just inside -0.03315 (prints -0.0332)"
    -0.033149 fail "just past -0.03315 (prints -0.0331)"
    0.0331875 fail "with its sign turned (prints 0.0332)"
} {
    case "README quotes: swtspcn_1's setup_rising of A at typ in a Liberty copy $what: [expr {$want eq "pass" ? "passes" : "fails"}]" [list apply {{v want} {
        set d [rq::root_copy setup [list $rq::typ [rq::setup_at $v]]]
        set line [rq::line_of source {lib typ swtspcn_1 constraint A CLK setup_rising fall_constraint 0.0186 0.0186}]
        if {$want eq "pass"} {
            rq::passes -root $d
        } else {
            set out [rq::fails [list "stale: row $line: quote '-0.0332'"] -root $d]
            if {[llength [rq::problems $out]] != 1} { error "more than that row failed: $out" }
        }
    }} $v $want]
}
# Each reader on a copy of its file with the quoted entry moved: the rows that read it fail, named.
foreach {what rel from to source} {
    "the leakage of a state in the slow Liberty"     liberty/swelk_slow_1p08V_125C.lib "value : 1209.29;" "value : 1209.41;" {lib slow swtspcn_1 leakage CLK&A&!B&!Q}
    "A->Q's cell_rise at the reference point (the model's delay)" liberty/swelk_typ_1p20V_25C.lib "" "" {lib typ swtspcn_1 arc Q A cell_rise 0.0966 0.0242459}
    "swtspcn_1's width in the LEF (21 sites)"       lef/swelk.lef "SIZE 9.600 BY 5.040" "SIZE 10.080 BY 5.040" {lef swtspcn_1 sites}
    "a width in swinv_4's schematic"                cells/swinv_4/swinv_4.cdl "w=4.48u" "w=4.40u" {cdl swinv_4 w MP0}
    "a ratio of the supply-noise report"            reports/noise.md "| rising | steady at 1 | 0.9156 |" "| rising | steady at 1 | 0.9166 |" {md reports/noise.md {Latches beside kit} {peak ratio (Swelk / kit)} {swtspcn_1 sg13g2_dlhq_1 rising {steady at 1}}}
    "the commit of the supply-noise report"         reports/noise.md "at commit 307ab2cbd3ea" "at commit 407ab2cbd3ea" {text reports/noise.md {at commit ([0-9a-f]{7})}}
    "the precharge-race report's first failing slope at slow" reports/precharge_race.md "| slow | 5 | rise_q1 |" "| slow | 10 | rise_q1 |" {md reports/precharge_race.md Verdict {unkept first fails at (ns)} slow}
    "the dynamic-hold report's hold time"           reports/dynamic_hold.md "| dynamic hold time (ns), the least of the cases | 50687.1 |" "| dynamic hold time (ns), the least of the cases | 50787.1 |" {md reports/dynamic_hold.md Figures value {{dynamic hold time (ns), the least of the cases}}}
    "the benchmark report's projected build work"   tests/benchmark.md "| 22 | 67.2 min |" "| 22 | 68.2 min |" {md tests/benchmark.md Projection {build work} {{§4 with the second ring}}}
    "the DRC category list with a front-end row removed" scripts/drc/deck_categories.tsv "" "" {rows scripts/drc/deck_categories.tsv 2 feol/*}
} {
    case "README quotes: $what moved in a copy fails, naming its row" [list apply {{rel from to source} {
        if {$source eq {lib typ swtspcn_1 arc Q A cell_rise 0.0966 0.0242459}} {
            # The table's value at the point, whatever it is, raised by 0.5 %.
            set v [quotes::value $source]
            set t [rq::slurp [file join $rq::R $rel]]
            set s [format %g $v]
            if {[regexp -all -- "\\m[string map {. \\.} $s]\\M" $t] != 1} { error "$s is not once in $rel" }
            set t [rq::once $t $s [format %g [expr {$v * 1.005}]] $rel]
        } elseif {$rel eq "scripts/drc/deck_categories.tsv"} {
            set t [rq::slurp [file join $rq::R $rel]]
            if {![regsub -line {^[^#\n][^\n]*\tfeol/[^\n]*\n} $t "" t]} { error "no feol row in $rel" }
        } else {
            set t [rq::file_with $rel $from $to]
        }
        set d [rq::root_copy moved [list $rel $t]]
        set lines [rq::line_of source $source]
        set out [rq::fails [lmap l $lines { string cat "stale: row $l: " }] -root $d]
        puts "      [join [rq::problems $out] "\n      "]"
    }} $rel $from $to $source]
}

# --- Quotes the list does not hold ------------------------------------------------------------------
foreach {what text tok} {
    "against the Liberty's"               "B's own hold_rising stands as against the Liberty's own 0.0571." 0.0571
    "the Liberty's <attribute>"           "The Liberty's min_pulse_width_low 0.1576 ns holds at typ." 0.1576
    "the Liberty states"                  "The Liberty states 0.1576 ns for the low pulse." 0.1576
    "the Liberty of <commit> said"        "The Liberty of that build said 0.1576 ns for the low pulse." 0.1576
    "<number> in the Liberty"             "The low pulse is 0.1576 ns in the Liberty." 0.1576
    "(the Liberty) <number>"              "The low pulse (the Liberty) 0.1576 ns is the least." 0.1576
    "the Liberty: <number>"               "The low pulse, from the Liberty: 0.1576 ns." 0.1576
    "the LEF's"                           "The LEF's 9.600 um is swtspcn_1's width." 9.600
    "a committed report by its path"      "The binding case holds for 50.69 us (reports/dynamic_hold.md)." 50.69
    "the committed report"                "The committed report gives 9.864 kHz." 9.864
    "a committed table by its path"       "The slow corner runs at 1.08 V (tech/corners.tsv)." 1.08
} {
    case "README quotes: a README copy with a quote the list does not hold ($what) fails" [list apply {{text tok} {
        set p [rq::readme_plus unlisted $text]
        set out [rq::fails [list "unlisted: README line \\d+: '[string map {. \\.} $tok]' in a sentence that attributes figures"] -readme $p]
        if {[llength [rq::problems $out]] != 1} { error "more than the new figure failed: $out" }
    }} $text $tok]
}
case "README quotes: a new 'against the Liberty's <number>' fails twice: as unlisted, and as a second place for the swapped inputs' snippet" {
    set p [rq::readme_plus collide "B's hold_rising is 0.0570 ns against the Liberty's 0.0571."]
    set line [rq::line_of source {lib typ swtspcn_1 constraint A CLK setup_falling rise_constraint 0.0186 0.0186}]
    rq::fails [list {unlisted: README line \d+: '0.0571'} "row $line: quote '0.2178': snippet 2 times in the README"] -readme $p
}
case "README quotes: a figure added to an attributing sentence (the swapped inputs') fails; a new sentence with numbers and no committed file passes" {
    set p [rq::readme_with added "hold_rising 0.0568 against 0.0673;" "hold_rising 0.0568 against 0.0673, B's hold_rising 0.0570;"]
    rq::fails [list {unlisted: README line \d+: '0.0570'}] -readme $p
    rq::passes -readme [rq::readme_plus plain "The clock of the block runs at 100 MHz with 0.05 ns edges."]
}
case "README quotes: a run figure whose sentence no longer names its commit fails" {
    set p [rq::readme_with nocommit "-points {{A 0.0186 0.0186}}` on the copy at commit\n  cb4a1c9;" "-points {{A 0.0186 0.0186}}` on the copy;"]
    set out [rq::fails [list {commit not named: row \d+: run '0.2339'} {commit not named: row \d+: run '0.0568'}] -readme $p]
    foreach l [rq::problems $out] { if {![string match "commit not named: *" $l]} { error "another problem: $l" } }
}

# --- Missing or garbled inputs ----------------------------------------------------------------------
case "README quotes: a missing README or list fails" {
    rq::fails {{QUOTES FAIL: cannot read the README: no file}} -readme [rq::work none.md]
    rq::fails {{QUOTES FAIL: cannot read the list: no file}} -list [rq::work none.tsv]
}
foreach {what from to pattern} {
    "a row of four fields"         "\t1\n" "\n"              {fields, 5 expected}
    "an unknown kind"              "\nquote\t" "\nquoted\t"  {kind 'quoted' is none of}
    "an unknown reader"            "\tcdl swinv_4 w MN0\t" "\tschematic swinv_4 w MN0\t" {names no reader}
    "a quote of no number with a scale" "\t2.96\tcdl" "\t2.96um\tcdl" {figure '2.96um' is not a number}
    "a run whose source is no commit" "\ta8d4dbb\t" "\tlater\t" {must be its commit}
    "another header"               "kind\tsnippet\tfigure\tsource\tscale" "kind\tsnippet\tfigure\tsource" {the header is}
} {
    case "README quotes: a list with $what fails" [list apply {{from to pattern} {
        set t [rq::slurp $rq::list]
        set i [string first $from $t]
        if {$i < 0} { error "'$from' is not in the list" }
        set p [rq::write [rq::work garbled.tsv] [string replace $t $i [expr {$i + [string length $from] - 1}] $to]]
        rq::fails [list "QUOTES FAIL: cannot read the list: .*$pattern"] -list $p
    }} $from $to $pattern]
}
case "README quotes: a row whose snippet is not in the README, twice in it, or does not hold its figure fails" {
    set t [rq::slurp $rq::list]
    foreach {from to pattern} {
        "\tagainst 0.0673;\t" "\tagainst the 0.0673;\t" {snippet not in the README}
        "\tagainst 0.0673;\t" "\t0.0673\t" {snippet \d+ times in the README}
        "\tsetup_falling 0.2339 ns against\t0.2339\t" "\tsetup_falling 0.2339 ns against\t0.2338\t" {figure '0.2338' is 0 times a number of its own in the snippet}
    } {
        set p [rq::write [rq::work snippet.tsv] [rq::once $t $from $to list]]
        rq::fails [list $pattern] -list $p
    }
    # The README's figure 0.0673 stands twice once the snippet is the figure alone: also a README
    # copy that repeats a snippet fails.
    set p [rq::readme_plus twice "The Liberty's hold_rising stands against 0.0673; here too."]
    rq::fails [list {row \d+: quote '0.0673': snippet 2 times in the README}] -readme $p
}
case "README quotes: a README with code or a quotation left open fails" {
    set p [rq::readme_with open "`make precharge-race`; the committed report" "`make precharge-race; the committed report"]
    rq::fails {{QUOTES FAIL: cannot scan the README: an odd number of `}} -readme $p
    set p [rq::readme_plus quote "The kit's rule file says \"Min. Activ width : 0.15 um."]
    rq::fails {{QUOTES FAIL: cannot scan the README: an odd number of "}} -readme $p
}
foreach {what rel how pattern} {
    "the typ Liberty missing"          liberty/swelk_typ_1p20V_25C.lib - {unreadable: row \d+: quote '0.2178'.*no file}
    "the typ Liberty cut short"        liberty/swelk_typ_1p20V_25C.lib cut {unreadable: row \d+: quote '0.2178'.*swelk_typ_1p20V_25C.lib:\d+: }
    "the typ Liberty with a garbled entry" liberty/swelk_typ_1p20V_25C.lib garble {unreadable: row \d+: quote '0.0673'.*is not a number}
    "the LEF missing"                  lef/swelk.lef - {unreadable: row \d+: quote '20'.*no file}
    "the LEF with swtspcn_1 off the site grid" lef/swelk.lef offgrid {unreadable: row \d+: quote '20'.*not a whole number of}
    "the supply-noise report missing"  reports/noise.md - {unreadable: row \d+: quote '0.7378'.*no file}
    "the supply-noise report without its latch ratios" reports/noise.md nosection {unreadable: row \d+: quote '0.7378'.*no section 'Latches beside kit'}
    "the precharge-race report without its slow verdict" reports/precharge_race.md norow {unreadable: row \d+: quote '5'.*0 rows 'slow'}
    "the DRC category list missing"    scripts/drc/deck_categories.tsv - {unreadable: row \d+: quote '862'.*no file}
} {
    case "README quotes: $what fails" [list apply {{rel how pattern} {
        set t [rq::slurp [file join $rq::R $rel]]
        switch -- $how {
            - { set t - }
            cut { set t [string range $t 0 [expr {[string length $t] / 2}]] }
            garble { set t [rq::once $t "0.0672825, 0.135986" "0.06728x5, 0.135986" $rel] }
            offgrid { set t [rq::once $t "SIZE 9.600 BY 5.040" "SIZE 9.700 BY 5.040" $rel] }
            nosection { set t [rq::once $t "## Latches beside kit" "## Latches and kit" $rel] }
            norow { if {![regsub -line {^\| slow \| 5 \| rise_q1 \|[^\n]*\| (PASS|FAIL) \|\n} $t "" t]} { error "no slow verdict row" } }
        }
        set d [rq::root_copy gone [list $rel $t]]
        rq::fails [list $pattern] -root $d
    }} $rel $how $pattern]
}

# --- -print and -refresh ---------------------------------------------------------------------------
case "README quotes: -print gives every quote's value now, all the same on the committed files" {
    lassign [rq::run -print] rc out
    if {$rc} { error "-print failed: $out" }
    set nq [llength [lmap r [rq::rows] { expr {[dict get $r kind] eq "quote" ? 1 : [continue]} }]]
    set same [regexp -all -line {^row \d+: README '[^']*', now '[^']*' \([^)]*\) same: } $out]
    if {$same != $nq || ![regexp -line {^0 figure\(s\) changed$} $out]} { error "$same of $nq quotes printed the same: $out" }
    puts "      $nq quotes, each printed with its value now"
}
case "README quotes: after a Liberty entry changes, -print names the changed quote and -refresh writes a README and a list that pass against that Liberty" {
    set d [rq::root_copy refresh [list $rq::typ [rq::hold_at 0.0701234]]]
    set r [rq::work refreshed]
    file delete -force $r
    lassign [rq::run -print -root $d -refresh $r] rc out
    if {$rc} { error "-print -refresh failed: $out" }
    set line [rq::line_of source {lib typ swtspcn_1 constraint A CLK hold_rising fall_constraint 0.0186 0.0186}]
    if {![regexp -line "^row $line: README '0.0673', now '0.0701' \\(0.0701234\\) CHANGED: " $out] || ![regexp -line {^1 figure\(s\) changed$} $out]} { error "the change is not printed: $out" }
    rq::fails [list "stale: row $line: "] -root $d
    rq::passes -root $d -readme [file join $r README.md] -list [file join $r quotes.tsv]
    # The copies differ from the committed ones in that figure alone.
    set want [rq::once [rq::slurp $rq::readme] "hold_rising 0.0568 against 0.0673;" "hold_rising 0.0568 against 0.0701;" README]
    if {[rq::slurp [file join $r README.md]] ne $want} { error "the refreshed README differs elsewhere" }
    set want [rq::once [rq::slurp $rq::list] "\tagainst 0.0673;\t0.0673\t" "\tagainst 0.0701;\t0.0701\t" list]
    if {[rq::slurp [file join $r quotes.tsv]] ne $want} { error "the refreshed list differs elsewhere" }
}

# --- Independence ------------------------------------------------------------------------------------
case "README quotes: the check reads the Liberty with bench/lib.tcl alone: it runs with swelk::liberty and swelk::spice absent" {
    set t [rq::work alone]
    file delete -force $t
    file mkdir [file join $t scripts docs] [file join $t lib tcl swelk] [file join $t cells]
    file copy [file join $rq::R bench] [file join $t bench]
    file copy [file join $rq::R tech] [file join $t tech]
    file copy $rq::chk [file join $t scripts docs]
    file copy [file join $rq::R cells cells.tsv] [file join $t cells]
    foreach f {table.tcl pkgIndex.tcl} { file copy [file join $rq::R lib tcl swelk $f] [file join $t lib tcl swelk] }
    set out [exec tclsh [file join $t scripts docs quotes.tcl] -readme $rq::readme -list $rq::list -root $rq::R 2>@1]
    if {![regexp {(?n)^QUOTES PASS: } $out]} { error $out }
    foreach f [list $rq::chk [file join $rq::R bench lib.tcl]] {
        if {[regexp {package require swelk::(spice|liberty)|(source|exec)[^\n]*(spice|liberty|characterize)\.tcl} [rq::slurp $f] m]} {
            error "[file tail $f] uses the characterizer: $m"
        }
    }
}
