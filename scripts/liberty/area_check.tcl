# Area gate: each cell's Liberty area and datasheet area against its footprint in the LEF (Swelk
# specification, §5: the datasheet shows the area; §4 "sized beside": the Swelk cell's area stands
# beside the kit cell's). The characterizer writes area = swelk::liberty::cell_width (the width of
# the layout's FIXED_BBOX in the .mag, in whole sites) x the row height; this gate shares no step
# with it. It reads the LEF with its own reader here (SIZE w BY h of each MACRO; the LEF gate holds
# SIZE to the GDS prBoundary), the cell list, each Liberty file and each cell's datasheet.
#   tclsh scripts/liberty/area_check.tcl ?-lef FILE? ?-libdir DIR? ?-celllist TSV? ?-datasheets DIR?
# -lef         the LEF (default lef/swelk.lef, the committed copy)
# -libdir      the Liberty files (default liberty/): the file of each core corner of
#              tech/corners.tsv must be there, and every *.lib there is checked
# -celllist    the cell list (default cells/cells.tsv)
# -datasheets  the folder of <cell>/datasheet.md (default cells/)
# Fails (a "FAIL area:" line each, naming the cell and both values) unless:
#   the LEF reads (a MACRO ... END pair for each MACRO, END LIBRARY at the end) and every cell of
#   the list has one MACRO with exactly one SIZE line "SIZE w BY h ;" of two positive numbers;
#   every Liberty file parses (swelk::liberty's strict parser) and holds, for every cell of the
#   list, exactly one cell group with exactly one area, a number equal to w x h to the Liberty's
#   six significant digits (within half a unit of the sixth significant digit of w x h); every cell
#   group of a Liberty file is a cell of the list and has a MACRO in the LEF;
#   every cell's datasheet has, in each core corner's section ("## Corner <corner>:"), exactly one
#   area row ("| area | um^2 | <Swelk's> | ..."), whose Swelk figure equals w x h to the
#   datasheet's five significant digits (within half a unit of the fifth), and no area row
#   outside those sections.
# A missing or garbled input is a failure, never a skip. Exit 0 when every check passes, 1
# otherwise, 2 on bad arguments.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::table
package require swelk::liberty

set opt [dict create -lef [file join $root lef swelk.lef] -libdir [file join $root liberty] \
             -celllist [file join $root cells cells.tsv] -datasheets [file join $root cells]]
if {[llength $argv] % 2} { puts stderr "area_check: options come in pairs"; exit 2 }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "area_check: unknown option $k"; exit 2 }
    dict set opt $k $v
}

set fails 0
proc fail {msg} {
    global fails
    incr fails
    puts "FAIL area: $msg"
}

# The tolerance of a figure V printed to N significant digits: half a unit of its Nth digit, with
# a 1e-9 relative margin for the floating-point product w x h.
proc tolerance {v n} {
    set v [expr {abs($v)}]
    if {$v == 0} { return 0.0 }
    set e [expr {int(floor(log10($v)))}]
    return [expr {0.5 * pow(10, $e - $n + 1) + 1e-9 * $v}]
}

proc slurp {path} {
    if {![file isfile $path]} { error "no file $path" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

# --- the LEF: SIZE of each MACRO (this gate's own reader) ----------------------------------------
# Returns a dict cell -> {w h} of the MACROs whose one SIZE line reads; each problem is a FAIL.
proc lef_sizes {path} {
    set sizes [dict create]
    if {[catch {slurp $path} text]} { fail "cannot read the LEF: $text"; return $sizes }
    set macro ""
    set ended 0
    set n 0
    set seen [dict create]
    foreach line [split $text "\n"] {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {$ended} { fail "the LEF $path: line $n: '$l' after END LIBRARY"; continue }
        if {[regexp {^MACRO\s+(\S+)$} $l -> name]} {
            if {$macro ne ""} { fail "the LEF $path: line $n: MACRO $name begins inside MACRO $macro (no END $macro)" }
            if {[dict exists $seen $name]} { fail "the LEF $path: line $n: MACRO $name a second time" }
            set macro $name
            dict set seen $name {}
            set count($name) 0
            continue
        }
        if {[regexp {^END\s+LIBRARY$} $l]} {
            if {$macro ne ""} { fail "the LEF $path: line $n: END LIBRARY inside MACRO $macro" }
            set macro ""
            set ended 1
            continue
        }
        if {$macro eq ""} continue
        if {$l eq "END $macro"} { set macro ""; continue }
        # Any line of the MACRO that starts with SIZE must be one whole SIZE statement.
        if {[regexp {^SIZE\M} $l]} {
            incr count($macro)
            set num {([0-9]+(?:\.[0-9]+)?)}
            if {![regexp "^SIZE\\s+$num\\s+BY\\s+$num\\s*;\$" $l -> w h]} {
                fail "$macro: the LEF's SIZE line $n is garbled: '$l'"
                set ::lef_bad($macro) 1
            } elseif {$w <= 0 || $h <= 0} {
                fail "$macro: the LEF's SIZE line $n has a zero side: '$l'"
                set ::lef_bad($macro) 1
            } else {
                set size($macro) [list $w $h]
            }
        }
    }
    if {$macro ne ""} { fail "the LEF $path ends inside MACRO $macro" }
    if {!$ended} { fail "the LEF $path has no END LIBRARY (cut short?)" }
    foreach m [dict keys $seen] {
        if {$count($m) > 1} { fail "$m: the LEF's MACRO has $count($m) SIZE lines"; set ::lef_bad($m) 1; continue }
        if {[info exists ::lef_bad($m)]} continue
        if {$count($m) == 0} { fail "$m: the LEF's MACRO has no SIZE line"; set ::lef_bad($m) 1; continue }
        dict set sizes $m $size($m)
    }
    # A MACRO that failed above has no footprint (lef_bad names it); a LEF with no MACRO has none.
    return $sizes
}

# --- inputs -------------------------------------------------------------------------------------
set cells {}
if {[catch {
    foreach r [swelk::table::records [dict get $opt -celllist]] { lappend cells [dict get $r cell] }
} err]} { fail "cannot read the cell list: $err" }
if {![llength $cells] && !$fails} { fail "the cell list [dict get $opt -celllist] names no cell" }
# Without the cell list nothing else can be judged.
if {$fails} { puts "area_check: FAIL: no cell list"; exit 1 }

set lef_path [dict get $opt -lef]
set sizes [lef_sizes $lef_path]
# Footprint (um2) of each cell of the list, and its text for the messages.
set area [dict create]
foreach c $cells {
    if {![dict exists $sizes $c]} {
        if {![info exists lef_bad($c)]} { fail "$c: no footprint: the LEF $lef_path has no readable MACRO $c with its SIZE" }
        continue
    }
    lassign [dict get $sizes $c] w h
    dict set area $c [expr {double($w) * double($h)}]
    set foot($c) "LEF SIZE $w BY $h = [format %.6g [dict get $area $c]] um2"
}

# --- the Liberty files --------------------------------------------------------------------------
set libdir [dict get $opt -libdir]
set corners {}
if {[catch {swelk::table::corners} corners]} { fail "cannot read the corner table: $corners"; set corners {} }
set libs {}
foreach k $corners {
    if {[catch {swelk::table::corner $k liberty} name]} { fail "corner $k: $name"; continue }
    set p [file join $libdir $name]
    if {![file isfile $p]} { fail "corner $k: no Liberty file $p" } else { lappend libs $p }
}
foreach p [lsort [glob -nocomplain -type f -directory $libdir *.lib]] {
    if {$p ni $libs} { lappend libs $p }
}
if {![llength $libs] && ![llength $corners]} { fail "no Liberty file in $libdir" }

set checked 0
foreach p $libs {
    set lname [file tail $p]
    if {[catch {swelk::liberty::parse_file $p} lib]} { fail "$lname: cannot read the Liberty file: $lib"; continue }
    set groups [dict create]
    foreach g [swelk::liberty::children $lib g cell] { dict lappend groups [lindex $g 2] $g }
    dict for {name gs} $groups {
        if {$name ni $cells} { fail "$lname: cell $name is not in the cell list" }
        if {![dict exists $sizes $name] && ![info exists lef_bad($name)]} { fail "$lname: cell $name has no MACRO with a readable SIZE in the LEF" }
    }
    foreach c $cells {
        if {![dict exists $groups $c]} { fail "$c: $lname has no cell group $c"; continue }
        set gs [dict get $groups $c]
        if {[llength $gs] != 1} { fail "$c: $lname has [llength $gs] cell groups $c"; continue }
        set as [swelk::liberty::children [lindex $gs 0] s area]
        set other [swelk::liberty::children [lindex $gs 0] c area]
        if {[llength $as] + [llength $other] != 1} {
            fail "$c: $lname's cell group has [expr {[llength $as] + [llength $other]}] area attributes, one expected"
            continue
        }
        if {![llength $as]} { fail "$c: $lname's area is not a simple attribute (line [lindex $other 0 3])"; continue }
        set v [lindex $as 0 2]
        set ln [lindex $as 0 3]
        if {![string is double -strict $v]} { fail "$c: $lname line $ln: area '$v' is not a number"; continue }
        if {![dict exists $area $c]} continue
        set a [dict get $area $c]
        if {abs($v - $a) > [tolerance $a 6]} {
            fail "$c: $lname line $ln: Liberty area $v um2, footprint $foot($c) (off by [format %.6g [expr {$v - $a}]] um2)"
            continue
        }
        incr checked
    }
}

# --- the datasheets -----------------------------------------------------------------------------
foreach c $cells {
    set p [file join [dict get $opt -datasheets] $c datasheet.md]
    if {[catch {slurp $p} text]} { fail "$c: cannot read the datasheet: $text"; continue }
    set section ""
    set rows [dict create]
    set n 0
    foreach line [split $text "\n"] {
        incr n
        if {[regexp {^## } $line]} {
            set section ""
            regexp {^## Corner ([^:]+):} $line -> section
            continue
        }
        # Any table row whose first field is "area" is an area row; it must be read whole.
        if {![regexp {^\|\s*area\s*\|} $line]} continue
        if {$section eq "" || $section ni $corners} {
            fail "$c: datasheet line $n: an area row outside a core corner's section: '$line'"
            continue
        }
        set f [lmap x [split [string trim $line] |] {string trim $x}]
        # "| area | um^2 | swelk | ... |": fields "" area um^2 swelk ...
        if {[llength $f] < 5 || [lindex $f 2] ne "um^2" || ![string is double -strict [lindex $f 3]]} {
            fail "$c: datasheet line $n: the area row is garbled: '$line'"
            dict lappend rows $section garbled
            continue
        }
        dict lappend rows $section [list $n [lindex $f 3]]
    }
    foreach k $corners {
        if {![dict exists $rows $k]} { fail "$c: the datasheet has no area row in a section '## Corner $k:'"; continue }
        set rs [dict get $rows $k]
        if {[llength $rs] != 1} { fail "$c: the datasheet has [llength $rs] area rows at $k, one expected"; continue }
        lassign [lindex $rs 0] ln v
        if {$ln eq "garbled"} continue
        if {![dict exists $area $c]} continue
        set a [dict get $area $c]
        if {abs($v - $a) > [tolerance $a 5]} {
            fail "$c: datasheet line $ln ($k): area $v um2, footprint $foot($c) (off by [format %.5g [expr {$v - $a}]] um2)"
            continue
        }
        incr checked
    }
}

if {$fails} {
    puts "area_check: FAIL: $fails finding(s)"
    exit 1
}
foreach c $cells { puts "ok   area: $c: $foot($c), in [llength $libs] Liberty files and the datasheet" }
puts "area_check: ok ($checked areas of [llength $cells] cells: [llength $libs] Liberty files, the datasheets)"
