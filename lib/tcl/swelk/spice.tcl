# swelk::spice -- ngspice decks and runs for Swelk's benches and characterizer.
#   models CORNER              the .lib lines of a corner (model sections from tech/corners.tsv)
#   deck CORNER TITLE BODY     a whole deck: title, models, temperature, options, BODY, .end
#   run DIR NAME DECK NAMES ?OP_FALLBACK?
#                              writes DIR/NAME.sp beside a copy of the kit's .spiceinit (one thread),
#                              runs ngspice in batch and returns a dict NAME -> value of the .measure
#                              results listed in NAMES; a missing or failed measurement is an error
#   parse_measures LOG NAMES ?OP_FALLBACK?
#                              the strict parser of run, on a log's text. With OP_FALLBACK 1 (for
#                              netlists of capacitors only, whose floating nodes make the DC matrix
#                              singular) the failures of ngspice's gmin and source stepping are
#                              accepted when its transient operating point then finishes; any other
#                              failure still is an error
#   subckt_pins FILE CELL      the pins of the .subckt CELL line of a SPICE or CDL file
# Needs PDK_ROOT (the folder that holds ihp-sg13g2); sets PDK=ihp-sg13g2 for ngspice.
package provide swelk::spice 1.0
package require swelk::table

namespace eval swelk::spice {
    variable kit ihp-sg13g2
    # The kit's ngspice corner libraries and the corner-table column that names each one's section
    # (Swelk specification, §2).
    variable libs {mos cornerMOSlv.lib hbt cornerHBT.lib res cornerRES.lib cap cornerCAP.lib}
}

proc swelk::spice::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "swelk::spice: PDK_ROOT is not set"
    }
    set kitdir [file join $::env(PDK_ROOT) $swelk::spice::kit]
    if {![file isdirectory $kitdir]} { error "swelk::spice: no kit folder $kitdir" }
    return $::env(PDK_ROOT)
}

proc swelk::spice::models {corner} {
    variable libs
    set out {}
    foreach {col file} $libs {
        lappend out ".lib $file [swelk::table::corner $corner $col]"
    }
    return [join $out "\n"]
}

# A deck at a corner: the corner's model sections and temperature. The supply is the body's
# business: swelk::table::corner CORNER vdd gives its value.
proc swelk::spice::deck {corner title body} {
    set t [swelk::table::corner $corner temp]
    return [join [list \
        "* $title" \
        "* corner $corner: [swelk::table::corner $corner mos], [swelk::table::corner $corner vdd] V, $t C" \
        [models $corner] \
        ".temp $t" \
        ".option reltol=1e-4" \
        $body \
        ".end" ""] "\n"]
}

# The kit's .spiceinit with one simulation thread, in DIR.
proc swelk::spice::spiceinit {dir} {
    variable kit
    set src [file join [pdk_root] $kit libs.tech ngspice .spiceinit]
    if {![file exists $src]} { error "swelk::spice: no kit .spiceinit at $src" }
    set f [open $src r]; set text [read $f]; close $f
    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f $text
    puts $f "\n* Swelk: one thread a ngspice run.\nset num_threads=1"
    close $f
}

# Runs one deck; returns the dict of the measurements NAMES (lower case, as ngspice prints them).
proc swelk::spice::run {dir name deck names {op_fallback 0}} {
    variable kit
    pdk_root
    file mkdir $dir
    if {![file exists [file join $dir .spiceinit]]} { spiceinit $dir }
    set sp [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set f [open $sp w]; puts -nonewline $f $deck; close $f
    set ::env(PDK) $kit
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $name.sp >& $name.log} err]
    cd $here
    if {![file exists $log]} { error "swelk::spice: ngspice wrote no log for $sp: $err" }
    set f [open $log r]; set text [read $f]; close $f
    if {$rc} { error "swelk::spice: ngspice failed on $sp: $err (log $log)" }
    if {[catch {parse_measures $text $names $op_fallback} res]} { error "swelk::spice: $sp: $res (log $log)" }
    return $res
}

# Strict: every name must appear once as "name = number"; an ngspice error line, a failed
# measurement or a name printed twice is an error.
proc swelk::spice::parse_measures {text names {op_fallback 0}} {
    set found [dict create]
    set op_ok [regexp -line {^Note: Transient op finished successfully\s*$} $text]
    foreach line [split $text "\n"] {
        set l [string trim $line]
        if {$op_fallback && $op_ok && [regexp {^Warning: (Dynamic gmin stepping|True gmin stepping|source stepping) failed$} $l]} {
            continue
        }
        if {[regexp -nocase {^error\M} $l] || [regexp -nocase {\mfailed!?$} $l]} {
            error "ngspice: $l"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)} $l -> k v]} {
            set k [string tolower $k]
            if {[lsearch -exact $names $k] < 0} continue
            if {[dict exists $found $k]} { error "measurement $k printed twice" }
            if {![string is double -strict $v]} { error "measurement $k is not a number: '$v'" }
            dict set found $k [expr {double($v)}]
        }
    }
    set out [dict create]
    foreach k $names {
        if {![dict exists $found $k]} { error "measurement $k missing from the log" }
        dict set out $k [dict get $found $k]
    }
    return $out
}

# The pins of the .subckt line of CELL (continuation lines joined, parameters left out).
proc swelk::spice::subckt_pins {file cell} {
    if {![file exists $file]} { error "no file $file" }
    set f [open $file r]; set text [read $f]; close $f
    set lines {}
    foreach l [split $text "\n"] {
        if {[regexp {^\+(.*)$} $l -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $l
        }
    }
    set hits {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            set pins {}
            foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend pins $p } }
            lappend hits $pins
        }
    }
    if {[llength $hits] != 1} { error "$file has [llength $hits] .subckt lines for $cell" }
    return [lindex $hits 0]
}
