# swelk::spice -- ngspice decks and runs for Swelk's benches and characterizer.
#   models CORNER              the .lib lines of a corner (model sections from tech/corners.tsv)
#   deck CORNER TITLE BODY     a whole deck: title, models, temperature, options, BODY, .end
#   tran TLAST                 the lines of a transient whose measurements end at TLAST (ns): its
#                              .tran line and the option that keep ngspice from steps too short to
#                              solve; the deck's stimulus must have a corner at [tran_corner TLAST]
#   tran_corner TLAST          that corner's time (ns)
#   run DIR NAME DECK NAMES ?OP_FALLBACK? ?OPTIONAL?
#                              writes DIR/NAME.sp beside a copy of the kit's .spiceinit (one thread),
#                              runs ngspice in batch and returns a dict NAME -> value of the .measure
#                              results listed in NAMES; a missing or failed measurement is an error
#   parse_measures LOG NAMES ?OP_FALLBACK? ?OPTIONAL?
#                              the strict parser of run, on a log's text. With OP_FALLBACK 1 (for
#                              netlists of capacitors only, whose floating nodes make the DC matrix
#                              singular) the failures of ngspice's gmin and source stepping are
#                              accepted when its transient operating point then finishes; any other
#                              failure still is an error. OPTIONAL: measurements that may fail
#                              (a crossing that a failing run of a search never makes: the
#                              characterizer's constraint searches); ngspice's two lines for such
#                              a failure ("Error: measure NAME ...", ".measure ... NAME ...
#                              failed!") are accepted and NAME is left out of the result; any other
#                              failure, and a NAME of NAMES missing, still is an error
#   subckt_pins FILE CELL      the pins of the .subckt CELL line of a SPICE or CDL file
# Needs PDK_ROOT (the folder that holds ihp-sg13g2); sets PDK=ihp-sg13g2 for ngspice.
package provide swelk::spice 1.0
package require swelk::table

namespace eval swelk::spice {
    variable kit ihp-sg13g2
    # The kit's ngspice corner libraries and the corner-table column that names each one's section
    # (Swelk specification, §2).
    variable libs {mos cornerMOSlv.lib hbt cornerHBT.lib res cornerRES.lib cap cornerCAP.lib}
    # Transients (see tran): output step and largest time step (ns; a deck may ask for a smaller
    # one: the characterizer takes a twentieth of its input ramp where that is less), the stop time's distance
    # after the corner that follows the last measured time, in largest steps, and ngspice's
    # minbreak (s).
    variable tstep 0.001
    variable tmax 0.005
    variable tail_steps 20.5
    variable minbreak 1e-16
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

# The lines of a transient whose measurements end at TLAST (ns); the deck's stimulus must have one
# more corner (a breakpoint: a PWL point that repeats the last value) at [tran_corner TLAST], one
# largest step after TLAST, so that the time points up to TLAST, and what the measurements read
# there, stay those of a run without it. Why: ngspice crosses a settled stretch in equal steps of
# tmax and adds each to the time in double precision, so over thousands of steps the time drifts
# from the sum of the steps by hundreds of ulps (2.5e-21 s over 2600 steps to 30 ns). When a
# breakpoint or the stop time lies on that walk's grid (likely with a deck's round figures), the
# walk arrives just short of it and ngspice takes the rest, some 1e-21 s, as a step of its own; in
# so short a step the capacitors' companion conductances (C / step) turn the rounding of the node
# voltages into currents above abstol, Newton's iteration does not converge, the step is cut below
# its minimum and the run stops: "Timestep too small", no measurement. Hence:
# - minbreak: ngspice drops a breakpoint that lies less than this ahead of the time, instead of
#   stepping to it. 1e-16 s: above the largest drift of such a walk (half an ulp a step at most:
#   under 2e-19 s for the 24000 steps of 5 ps to 120 ns), and far below any time a bench resolves.
# - ngspice keeps the stop time whatever minbreak (a deck whose stop lay on the grid still stopped
#   with minbreak set), so the stop lies tail_steps (20.5) largest steps after the corner: from
#   that breakpoint the steps start again and reach the stop in some 25 steps, too few to drift
#   past ngspice's own end test (a time within some 100 ulps of the stop ends the run); and if the
#   corner was dropped (the walk arrived within minbreak of it), the stop lies half a step off the
#   walk's grid and the last step is about tmax / 2.
# A run that still stops is an error of swelk::spice::run, as any failed run is.
# STEP (ns), if given, is the deck's largest step in place of tmax (a smaller one, for fast edges).
proc swelk::spice::tran_corner {tlast {step ""}} {
    variable tmax
    if {$step eq ""} { set step $tmax }
    if {![string is double -strict $tlast] || $tlast <= 0} { error "swelk::spice: bad end time '$tlast'" }
    if {![string is double -strict $step] || $step <= 0 || $step > $tmax} { error "swelk::spice: bad largest step '$step'" }
    return [format %.10g [expr {$tlast + $step}]]
}

proc swelk::spice::tran {tlast {step ""}} {
    variable tstep
    variable tmax
    variable tail_steps
    variable minbreak
    if {$step eq ""} { set step $tmax }
    set stop [format %.10g [expr {[tran_corner $tlast $step] + $tail_steps * $step}]]
    return [list ".option minbreak=$minbreak" ".tran [format %g [expr {min($tstep, $step)}]]n ${stop}n 0 [format %.6g $step]n"]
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
proc swelk::spice::run {dir name deck names {op_fallback 0} {optional {}}} {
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
    if {[catch {parse_measures $text $names $op_fallback $optional} res]} { error "swelk::spice: $sp: $res (log $log)" }
    return $res
}

# Strict: every name must appear once as "name = number"; an ngspice error line, a failed
# measurement or a name printed twice is an error.
proc swelk::spice::parse_measures {text names {op_fallback 0} {optional {}}} {
    set found [dict create]
    set op_ok [regexp -line {^Note: Transient op finished successfully\s*$} $text]
    foreach line [split $text "\n"] {
        set l [string trim $line]
        if {$op_fallback && $op_ok && [regexp {^Warning: (Dynamic gmin stepping|True gmin stepping|source stepping) failed$} $l]} {
            continue
        }
        if {([regexp -nocase {^error: measure\s+(\S+)\s} $l -> k] || [regexp -nocase {^\.measure\s+\S+\s+(\S+)\s.*\sfailed!$} $l -> k])
            && [lsearch -exact $optional [string tolower $k]] >= 0} {
            continue
        }
        if {[regexp -nocase {^error\M} $l] || [regexp -nocase {\mfailed!?$} $l]} {
            error "ngspice: $l"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)} $l -> k v]} {
            set k [string tolower $k]
            if {[lsearch -exact $names $k] < 0 && [lsearch -exact $optional $k] < 0} continue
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
    foreach k $optional {
        if {[dict exists $found $k]} { dict set out $k [dict get $found $k] }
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
