# swelk::lef -- the LEF view of the Swelk cells (Swelk specification, §5 and §6.5).
#
#   parse TEXT         reads LEF text (the subset that Magic's "lef write" and this package
#                      write) into a dict; any statement outside that subset is an error, so a
#                      cut-short or garbled file never reads as a smaller library.
#   write CELLS RAW    the library's LEF text: header, SITE, one MACRO a cell in the order given,
#                      taking each cell's pins and Metal1 geometry from RAW (cell -> parsed
#                      macro, from Magic's "lef write" on the cell's layout) and every other
#                      figure from the template table and the cell list.
#   covers RECTS R     whether the union of RECTS covers rectangle R (integer coordinates).
#
# Coordinates inside the package are integers in nm (LEF DATABASE MICRONS 1000); the text
# carries microns with three decimals.
package require swelk::table
package provide swelk::lef 1.0

namespace eval swelk::lef {
    namespace import ::swelk::table::t
    variable dbu 1000
    namespace export nm um
}

# Microns (text) to integer nm; an error unless the value is a number on the 1 nm grid.
proc swelk::lef::nm {v} {
    if {![string is double -strict $v]} { error "not a number: '$v'" }
    set n [expr {$v * 1000.0}]
    set r [expr {round($n)}]
    if {abs($n - $r) > 1e-6} { error "off the 1 nm grid: $v" }
    return $r
}

# Integer nm to microns with three decimals.
proc swelk::lef::um {n} { return [format %.3f [expr {$n / 1000.0}]] }

# ---------------------------------------------------------------------------------------------
# Reader
#
# The result is a dict:
#   header   list of {KEYWORD ARGS} for the statements before the first SITE or MACRO
#   units    DATABASE MICRONS value, or "" if there is no UNITS block
#   sites    dict name -> {class C symmetry S size {W H}} (W H in nm)
#   macros   list of macro names in file order
#   macro,NAME  dict: class {..} foreign {..} origin {x y} size {w h} symmetry {..} site S
#            pins (list of names in order) pin,NAME (dict: direction use shape antenna
#            ports: list of {layer {x0 y0 x1 y1}})  obs (list of {layer {x0 y0 x1 y1}})
#   endlib   1 if END LIBRARY was read
# ---------------------------------------------------------------------------------------------

# Splits LEF text into statements: each a list of tokens, ended by ";" or by a line that holds
# only a block keyword ("END x", "PORT", "OBS", "UNITS", "MACRO x", "SITE x", "PIN x"). Comments
# ('#' to the end of the line) are left out.
proc swelk::lef::statements {text} {
    set out {}
    set cur {}
    set lineno 0
    foreach line [split $text "\n"] {
        incr lineno
        set hash [string first "#" $line]
        if {$hash >= 0} { set line [string range $line 0 [expr {$hash - 1}]] }
        # Quoted strings (DIVIDERCHAR "/") hold no spaces in this subset.
        if {[catch {set toks [regexp -all -inline {\S+} $line]}]} { error "line $lineno: unreadable" }
        foreach tok $toks {
            if {$tok eq ";"} {
                if {![llength $cur]} { error "line $lineno: empty statement" }
                lappend out [list $lineno $cur]
                set cur {}
                continue
            }
            if {[string index $tok end] eq ";"} {
                lappend cur [string range $tok 0 end-1]
                lappend out [list $lineno $cur]
                set cur {}
                continue
            }
            lappend cur $tok
        }
        # Block keywords stand on their own line without ";".
        if {[llength $cur]} {
            set k [lindex $cur 0]
            if {($k in {END MACRO SITE PIN} && [llength $cur] == 2) ||
                ($k in {PORT OBS UNITS END} && [llength $cur] == 1)} {
                lappend out [list $lineno $cur]
                set cur {}
            }
        }
    }
    if {[llength $cur]} { error "the file ends inside a statement: '[join $cur { }]'" }
    return $out
}

proc swelk::lef::rect_of {lineno args} {
    if {[llength $args] != 4} { error "line $lineno: RECT needs 4 numbers, has [llength $args]" }
    set r {}
    foreach v $args {
        if {[catch {lappend r [nm $v]} err]} { error "line $lineno: RECT $err" }
    }
    lassign $r x0 y0 x1 y1
    if {$x0 >= $x1 || $y0 >= $y1} { error "line $lineno: RECT has no area: [join $args { }]" }
    return $r
}

# Reads the LAYER/RECT statements of a PORT or OBS block up to its END. Returns
# {next-index shapes}.
proc swelk::lef::geometry {sts i what} {
    set shapes {}
    set layer ""
    while {$i < [llength $sts]} {
        lassign [lindex $sts $i] ln st
        set k [lindex $st 0]
        switch -- $k {
            LAYER {
                if {[llength $st] != 2} { error "line $ln: LAYER needs one name" }
                set layer [lindex $st 1]
            }
            RECT {
                if {$layer eq ""} { error "line $ln: RECT before any LAYER in $what" }
                lappend shapes [list $layer [rect_of $ln {*}[lrange $st 1 end]]]
            }
            END {
                if {[llength $st] != 1} { error "line $ln: '[join $st { }]' inside $what" }
                return [list [expr {$i + 1}] $shapes]
            }
            default { error "line $ln: unknown statement in $what: '[join $st { }]'" }
        }
        incr i
    }
    error "the file ends inside $what"
}

proc swelk::lef::parse {text} {
    set sts [statements $text]
    set d [dict create header {} units "" sites {} macros {} endlib 0]
    set i 0
    set n [llength $sts]
    set body 0
    while {$i < $n} {
        lassign [lindex $sts $i] ln st
        set k [lindex $st 0]
        if {[dict get $d endlib]} { error "line $ln: '[join $st { }]' after END LIBRARY" }
        switch -- $k {
            VERSION - NOWIREEXTENSIONATPIN - DIVIDERCHAR - BUSBITCHARS - NAMESCASESENSITIVE -
            MANUFACTURINGGRID {
                if {$body} { error "line $ln: $k after the first SITE or MACRO" }
                if {[llength $st] != 2} { error "line $ln: $k needs one value" }
                dict lappend d header $st
                incr i
            }
            UNITS {
                incr i
                while {1} {
                    if {$i >= $n} { error "the file ends inside UNITS" }
                    lassign [lindex $sts $i] ln2 s2
                    incr i
                    if {$s2 eq "END UNITS"} break
                    if {[lrange $s2 0 1] eq "DATABASE MICRONS" && [llength $s2] == 3 &&
                        [string is integer -strict [lindex $s2 2]]} {
                        dict set d units [lindex $s2 2]
                    } else {
                        error "line $ln2: unknown statement in UNITS: '[join $s2 { }]'"
                    }
                }
            }
            SITE {
                set body 1
                set name [lindex $st 1]
                set s [dict create class "" symmetry "" size ""]
                incr i
                while {1} {
                    if {$i >= $n} { error "the file ends inside SITE $name" }
                    lassign [lindex $sts $i] ln2 s2
                    incr i
                    if {$s2 eq [list END $name]} break
                    switch -- [lindex $s2 0] {
                        CLASS { dict set s class [lrange $s2 1 end] }
                        SYMMETRY { dict set s symmetry [lrange $s2 1 end] }
                        SIZE {
                            if {[llength $s2] != 4 || [lindex $s2 2] ne "BY"} { error "line $ln2: SIZE w BY h" }
                            dict set s size [list [nm [lindex $s2 1]] [nm [lindex $s2 3]]]
                        }
                        default { error "line $ln2: unknown statement in SITE $name: '[join $s2 { }]'" }
                    }
                }
                dict set d sites $name $s
            }
            MACRO {
                set body 1
                set name [lindex $st 1]
                if {$name in [dict get $d macros]} { error "line $ln: MACRO $name twice" }
                lassign [macro $sts [expr {$i + 1}] $name] i m
                dict lappend d macros $name
                dict set d macro,$name $m
            }
            END {
                if {$st ne "END LIBRARY"} { error "line $ln: '[join $st { }]' outside any block" }
                dict set d endlib 1
                incr i
            }
            default { error "line $ln: unknown statement '[join $st { }]'" }
        }
    }
    if {![dict get $d endlib]} { error "no END LIBRARY: the file is cut short" }
    return $d
}

proc swelk::lef::macro {sts i name} {
    set m [dict create class "" foreign "" origin "" size "" symmetry "" site "" pins {} obs {}]
    set n [llength $sts]
    while {1} {
        if {$i >= $n} { error "the file ends inside MACRO $name" }
        lassign [lindex $sts $i] ln st
        incr i
        switch -- [lindex $st 0] {
            END {
                if {$st eq [list END $name]} { return [list $i $m] }
                error "line $ln: '[join $st { }]' inside MACRO $name"
            }
            CLASS { dict set m class [lrange $st 1 end] }
            FOREIGN { dict set m foreign [lrange $st 1 end] }
            ORIGIN {
                if {[llength $st] != 3} { error "line $ln: ORIGIN x y" }
                dict set m origin [list [nm [lindex $st 1]] [nm [lindex $st 2]]]
            }
            SIZE {
                if {[llength $st] != 4 || [lindex $st 2] ne "BY"} { error "line $ln: SIZE w BY h" }
                dict set m size [list [nm [lindex $st 1]] [nm [lindex $st 3]]]
            }
            SYMMETRY { dict set m symmetry [lrange $st 1 end] }
            SITE { dict set m site [lrange $st 1 end] }
            PROPERTY { }
            PIN {
                set pin [lindex $st 1]
                if {$pin in [dict get $m pins]} { error "line $ln: PIN $pin twice in MACRO $name" }
                set p [dict create direction "" use "" shape "" antenna {} ports {}]
                while {1} {
                    if {$i >= $n} { error "the file ends inside PIN $pin" }
                    lassign [lindex $sts $i] ln2 s2
                    incr i
                    set k [lindex $s2 0]
                    if {$s2 eq [list END $pin]} break
                    switch -- $k {
                        DIRECTION { dict set p direction [lrange $s2 1 end] }
                        USE { dict set p use [lrange $s2 1 end] }
                        SHAPE { dict set p shape [lrange $s2 1 end] }
                        ANTENNAGATEAREA - ANTENNADIFFAREA - ANTENNAMODEL { dict lappend p antenna $s2 }
                        PORT {
                            lassign [geometry $sts $i "PIN $pin PORT"] j shapes
                            set i $j
                            dict set p ports [concat [dict get $p ports] $shapes]
                        }
                        default { error "line $ln2: unknown statement in PIN $pin: '[join $s2 { }]'" }
                    }
                }
                dict lappend m pins $pin
                dict set m pin,$pin $p
            }
            OBS {
                lassign [geometry $sts $i "OBS of $name"] j shapes
                set i $j
                dict set m obs [concat [dict get $m obs] $shapes]
            }
            default { error "line $ln: unknown statement in MACRO $name: '[join $st { }]'" }
        }
    }
}

proc swelk::lef::read_file {path} {
    if {![file exists $path]} { error "no LEF file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[catch {parse $text} d]} { error "$path: $d" }
    return $d
}

# ---------------------------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------------------------

# Rectangles sorted bottom to top, then left to right.
proc swelk::lef::sorted {rects} {
    return [lsort -command {apply {{a b} {
        foreach i {1 0 3 2} {
            set c [expr {[lindex $a $i] - [lindex $b $i]}]
            if {$c} { return [expr {$c < 0 ? -1 : 1}] }
        }
        return 0
    }}} $rects]
}

proc swelk::lef::metal1 {shapes} { return [on_layer $shapes Metal1] }

# The rectangles of SHAPES ({layer rect} ...) on LAYER, sorted.
proc swelk::lef::on_layer {shapes layer} {
    set out {}
    foreach s $shapes {
        if {[lindex $s 0] eq $layer} { lappend out [lindex $s 1] }
    }
    return [sorted $out]
}

# Layers the abstract keeps: Metal1 (pins, rails, the cells' wiring) and Metal2 (wiring inside the
# x4 cells, swinv_4 and swbuf_4). Magic's GatPoly and contact layers stay out: the router does not
# route on them, and every cell's Metal1 covers its contacts.
namespace eval swelk::lef { variable layers {Metal1 Metal2} }

# LAYER / RECT lines of SHAPES, one LAYER line a layer that has rectangles, INDENT spaces deep.
proc swelk::lef::layer_lines {shapes indent} {
    variable layers
    set L {}
    set pad [string repeat " " $indent]
    foreach layer $layers {
        set rs [on_layer $shapes $layer]
        if {![llength $rs]} continue
        lappend L "${pad}LAYER $layer ;"
        foreach r $rs {
            lassign $r x0 y0 x1 y1
            lappend L "${pad}  RECT [um $x0] [um $y0] [um $x1] [um $y1] ;"
        }
    }
    return $L
}

# A number as Magic wrote it, without trailing zeros (0.241800 -> 0.2418).
proc swelk::lef::trim {v} {
    if {![string is double -strict $v]} { error "not a number: '$v'" }
    set s [format %.6f $v]
    set s [string trimright $s 0]
    if {[string index $s end] eq "."} { append s 0 }
    return $s
}

# CLASS of a cell from its kind in the cell list (a tie cell is CORE, as the kit's tie cells are;
# a latch is CORE, as the kit's sg13g2_dlhq_1 is).
proc swelk::lef::class_of {kind} {
    switch -- $kind {
        logic - latch - tie { return "CORE" }
        tap { return "CORE WELLTAP" }
        fill { return "CORE SPACER" }
        default { error "no LEF class for cell kind '$kind'" }
    }
}

# CELLS: list of {name kind}. RAW: dict name -> parsed macro (from parse of Magic's output).
proc swelk::lef::write {cells raw} {
    set H [nm [t row_height]]
    set S [nm [t site_width]]
    set site [t site_name]
    set L {}
    lappend L "# Swelk standard cells: the abstract view (Swelk specification, §5 and §6.5)."
    lappend L "# Written by scripts/lef/write.tcl from Magic's \"lef write\" of each cell's layout; do not edit."
    lappend L "VERSION 5.7 ;"
    lappend L "BUSBITCHARS \"\[\]\" ;"
    lappend L "DIVIDERCHAR \"/\" ;"
    lappend L "UNITS"
    lappend L "  DATABASE MICRONS 1000 ;"
    lappend L "END UNITS"
    lappend L ""
    lappend L "SITE $site"
    lappend L "  CLASS CORE ;"
    lappend L "  SYMMETRY Y ;"
    lappend L "  SIZE [um $S] BY [um $H] ;"
    lappend L "END $site"
    foreach c $cells {
        lassign $c name kind
        if {![dict exists $raw $name]} { error "no layout abstract for $name" }
        set m [dict get $raw $name]
        lassign [dict get $m size] w h
        if {$h != $H} { error "$name: height [um $h] is not the row height [t row_height]" }
        if {$w <= 0 || $w % $S} { error "$name: width [um $w] is not a whole number of sites" }
        if {[dict get $m origin] ne {0 0}} { error "$name: Magic's origin is [dict get $m origin], not 0 0" }
        lappend L ""
        lappend L "MACRO $name"
        lappend L "  CLASS [class_of $kind] ;"
        lappend L "  FOREIGN $name 0 0 ;"
        lappend L "  ORIGIN 0 0 ;"
        lappend L "  SIZE [um $w] BY [um $h] ;"
        lappend L "  SYMMETRY X Y ;"
        lappend L "  SITE $site ;"
        set pinm1 {}
        foreach pin [dict get $m pins] {
            set p [dict get $m pin,$pin]
            set use [dict get $p use]
            set dir [dict get $p direction]
            if {$use ni {SIGNAL POWER GROUND}} { error "$name: pin $pin has USE '$use'" }
            if {$dir ni {INPUT OUTPUT INOUT}} { error "$name: pin $pin has DIRECTION '$dir'" }
            set rects [metal1 [dict get $p ports]]
            if {![llength $rects]} { error "$name: pin $pin has no Metal1" }
            lappend L "  PIN $pin"
            lappend L "    DIRECTION $dir ;"
            lappend L "    USE $use ;"
            if {$use ne "SIGNAL"} { lappend L "    SHAPE ABUTMENT ;" }
            foreach a [dict get $p antenna] {
                set k [lindex $a 0]
                if {$k in {ANTENNAGATEAREA ANTENNADIFFAREA}} {
                    if {[llength $a] != 2} { error "$name: pin $pin: '[join $a { }]' is not Magic's form" }
                    lappend L "    $k [trim [lindex $a 1]] LAYER Metal1 ;"
                }
            }
            lappend L "    PORT"
            lappend L {*}[layer_lines [dict get $p ports] 6]
            lappend L "    END"
            lappend L "  END $pin"
        }
        set obs [layer_lines [dict get $m obs] 4]
        if {[llength $obs]} {
            lappend L "  OBS"
            lappend L {*}$obs
            lappend L "  END"
        }
        lappend L "END $name"
    }
    lappend L ""
    lappend L "END LIBRARY"
    return "[join $L \n]\n"
}

# ---------------------------------------------------------------------------------------------
# Geometry on integer rectangles {x0 y0 x1 y1}
# ---------------------------------------------------------------------------------------------

# The parts of rectangle R that no rectangle of RECTS covers, as a list of rectangles on the
# grid of all edges (empty when R is covered).
proc swelk::lef::uncovered {rects r} {
    lassign $r rx0 ry0 rx1 ry1
    set xs [list $rx0 $rx1]; set ys [list $ry0 $ry1]
    foreach q $rects {
        lassign $q x0 y0 x1 y1
        foreach x [list $x0 $x1] { if {$x > $rx0 && $x < $rx1} { lappend xs $x } }
        foreach y [list $y0 $y1] { if {$y > $ry0 && $y < $ry1} { lappend ys $y } }
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set out {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set a0 [lindex $xs $i]; set a1 [lindex $xs $i+1]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set b0 [lindex $ys $j]; set b1 [lindex $ys $j+1]
            set hit 0
            foreach q $rects {
                lassign $q x0 y0 x1 y1
                if {$x0 <= $a0 && $x1 >= $a1 && $y0 <= $b0 && $y1 >= $b1} { set hit 1; break }
            }
            if {!$hit} { lappend out [list $a0 $b0 $a1 $b1] }
        }
    }
    return $out
}

proc swelk::lef::covers {rects r} { return [expr {[llength [uncovered $rects $r]] == 0}] }
