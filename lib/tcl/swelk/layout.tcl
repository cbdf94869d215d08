# swelk::layout -- draws Swelk cells in Magic 8.3 on the Swelk template (specification §3).
#
# Runs inside Magic started with the kit's magicrc. Devices come from the kit's own generators
# (sg13g2::sg13_lv_nmos, sg13g2::sg13_lv_pmos); the rails, the ptap1 ring, the ntap1 strip, the
# wells, the pSD bands and the pins are painted here from the template table. The kit's Magic
# support has no ptap1/ntap1 generator, so the taps are painted with Magic's plain tap types
# psd/psc (p+ in pSD) and nsd/nsc (n+ in NWell).
#
# A cell source calls: begin, then mos / m1 / pin, then finish.
package require swelk::table
package provide swelk::layout 1.0

namespace eval swelk::layout {
    namespace import ::swelk::table::t
    namespace export begin finish mos m1 rect pin netlabel vx hy psd_hint psd_column
    variable cell ""
    variable width 0
    variable nport 0
    variable pins {}
    variable hints {}
}

# Rounds to Magic's 5 nm grid and prints without trailing noise.
proc swelk::layout::g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc swelk::layout::rect {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}

proc swelk::layout::m1 {x0 y0 x1 y1} { rect m1 $x0 $y0 $x1 $y1 }

# x of vertical (Metal2) track i, y of horizontal (Metal1) track k.
proc swelk::layout::vx {i} { return [expr {[t vtrack_offset] + $i * [t vtrack_pitch]}] }
proc swelk::layout::hy {k} { return [expr {[t htrack_offset] + $k * [t htrack_pitch]}] }

# Starts cell NAME, NSITES sites wide. Options:
#   -ring full    the whole ptap1 ring: bottom strip, top strip and both sides (cells with NMOS)
#   -ring strips  the bottom and top strips only (swtap, whose tap column closes its ring)
#   -ring bottom  the bottom strip only, which joins the rings of the cells beside it (fill); a
#                 top strip without a contact in reach would break rule LU.d1 across a run of fills
#   -tapless 1    no ring and no ntap1 strip (checked between two swtap)
#   -psd_top Y    top of the upper pSD band, if not the template's psd_top (swtap)
proc swelk::layout::begin {name nsites args} {
    variable cell $name
    variable width
    variable nport 0
    variable pins {}
    variable hints {}
    set opt [dict merge [list -ring full -tapless 0 -psd_top [t psd_top]] $args]
    set W [expr {$nsites * [t site_width]}]
    set width $W
    set H [t row_height]
    set rw [expr {[t rail_width] / 2.0}]

    load $name -silent
    units microns
    box values 0 0 0 0
    select top cell
    # Rails, full width, centred on the bottom (VSS) and top (VDD) edges.
    m1 0 [expr {-$rw}] $W $rw
    m1 0 [expr {$H - $rw}] $W [expr {$H + $rw}]

    # NWell: from the fixed NWell edge up past the top edge, overhanging the sides.
    set ov [t nwell_overhang]
    set nh [t ntap_half]
    rect nwell [expr {-$ov}] [t nwell_edge] [expr {$W + $ov}] [expr {$H + $nh + $ov}]

    set e [t psd_ring_enclosure]
    set pb [t ptap_bottom_half]
    if {![dict get $opt -tapless]} {
        # ptap1 ring: bottom strip under VSS with a contact at every site centre.
        rect psd 0 [expr {-$pb}] $W $pb
        # ring top strip, below the NWell edge.
        if {[dict get $opt -ring] ne "bottom"} { rect psd 0 [t ptap_top_y0] $W [t ptap_top_y1] }
        if {[dict get $opt -ring] eq "full"} {
            set sw [t ptap_side_width]
            rect psd 0 $pb $sw [t ptap_top_y0]
            rect psd [expr {$W - $sw}] $pb $W [t ptap_top_y0]
            set cw [t psd_column_width]
            psd_hint [expr {-$e}] [expr {-$pb - $e}] [expr {$cw - $e}] [t psd_edge]
            psd_hint [expr {$W - $cw + $e}] [expr {-$pb - $e}] [expr {$W + $e}] [t psd_edge]
        }
        psd_hint [expr {-$e}] [expr {-$pb - $e}] [expr {$W + $e}] [expr {$pb + $e}]
        # ntap1 strip under VDD.
        rect nsd 0 [expr {$H - $nh}] $W [expr {$H + $nh}]
        set c [expr {[t cont_size] / 2.0}]
        for {set i 0} {$i < $nsites} {incr i} {
            set x [vx $i]
            rect psc [expr {$x - $c}] [expr {-$c}] [expr {$x + $c}] $c
            rect nsc [expr {$x - $c}] [expr {$H - $c}] [expr {$x + $c}] [expr {$H + $c}]
        }
    }
    # Upper pSD band: from the fixed pSD edge to psd_top, over the ring's top strip and the PMOS.
    psd_hint [expr {-$e}] [t psd_edge] [expr {$W + $e}] [dict get $opt -psd_top]
    property FIXED_BBOX [list 0 0 [g $W] [g $H]]
    return $W
}

# Adds a rectangle to the cell's drawn pSD. finish writes them all into Magic's MASKHINTS_PSD
# property (read in microns under "units microns"); a value set early in the script was seen lost
# by the time of "gds write", so it is set once, just before writing.
proc swelk::layout::psd_hint {x0 y0 x1 y1} {
    variable hints
    foreach c [list $x0 $y0 $x1 $y1] { lappend hints [g $c] }
}

# pSD over a p+ tap column from x0 to x1 that reaches from the bottom strip to the pSD edge.
proc swelk::layout::psd_column {x0 x1} {
    set e [t psd_ring_enclosure]
    psd_hint [expr {$x0 - $e}] [expr {-[t ptap_bottom_half] - $e}] [expr {$x1 + $e}] [t psd_edge]
}

# Places one kit-generated MOS device: KIND n or p, channel centred at XC, width W per finger,
# NF fingers. NMOS gate contacts are above the channel, PMOS gate contacts below it. The channel
# starts at nmos_y0 (PMOS: pmos_y0) unless option -y0 Y moves it (the NMOS may sit higher, e.g. to
# leave room for a poly bar under it; the template's y0 stays the default). A device narrower than
# a contact with its Activ enclosure (W < 0.30) gets the generator's dog-bone Activ: heads around
# the source/drain contacts that reach (0.30 - W) / 2 past the channel on each side and stand
# 0.03 further out, which moves the contact columns and the gate contact with them. The gate
# contacts of several fingers are joined by a Metal1 strap unless option -strap 0 leaves them apart
# (a series stack whose fingers have gates of their own). Returns a dict:
#   sd      x centres of the source/drain Metal1 columns (nf+1 of them, left to right)
#   sd_y    {y0 y1} of those columns
#   gate    {x0 y0 x1 y1} of the Metal1 joining the gate contacts
#   gates   x centres of the gates
#   activ   {x0 y0 x1 y1} (the bounding box, heads included)
#   y0 y1   the channel's bottom and top
proc swelk::layout::mos {kind xc w {nf 1} {l 0.13} args} {
    if {$kind eq "n"} {
        set dev sg13_lv_nmos; set y0 [t nmos_y0]; set wmax [t nmos_wmax]; set tc 1; set bc 0
    } else {
        set dev sg13_lv_pmos; set y0 [t pmos_y0]; set wmax [t pmos_wmax]; set tc 0; set bc 1
    }
    set strap 1
    foreach {k v} $args {
        switch -- $k {
            -y0 { set y0 $v }
            -strap { set strap $v }
            default { error "swelk::layout::mos: unknown option $k" }
        }
    }
    if {$w > $wmax + 1e-9} { error "swelk::layout: $dev w=$w is wider than the template's $wmax" }
    # Dog-bone overhang of a narrow device (0 from W = 0.30 up).
    set ext [expr {$w < 0.30 - 1e-9 ? (0.30 - $w) / 2.0 : 0.0}]
    set name [magic::gencell_makecell sg13g2::$dev w $w l $l nf $nf m 1 \
                  viasrc 0 viadrn 0 viagate 0 doports 0 topc $tc botc $bc guard 0]
    # Place once to learn where the generator put its Activ, then place it where it belongs.
    box values 0 0 0 0
    set inst [getcell $name child 0 0 parent 0 0]
    select cell $inst
    lassign [box values] bx0 by0 bx1 by1
    delete
    set cx [expr {($bx0 + $bx1) / 2.0}]
    # The generator's bounding box runs from the gate's end cap (0.18 past the channel) or its
    # contact head (0.37 past the channel, and past the dog-bone overhang) at the bottom.
    set ay0 [expr {$by0 + ($kind eq "n" ? 0.18 : 0.37 + $ext)}]
    set inst [getcell $name child 0 0 parent [g [expr {$xc - $cx}]] [g [expr {$y0 - $ay0}]]]
    select cell $inst
    flatten -doinplace $inst
    select clear
    # (the generated subcell stays in memory: deleting it makes a later "drc check" crash)

    set p [expr {$l + ($ext > 0 ? 0.44 : 0.38)}]
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} { lappend sd [expr {$xc + ($i - $nf / 2.0) * $p}] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$xc + ($i + 0.5 - $nf / 2.0) * $p}] }
    set y1 [expr {$y0 + $w}]
    if {$kind eq "n"} {
        set gy0 [expr {$y1 + $ext + 0.14}]; set gy1 [expr {$y1 + $ext + 0.30}]
    } else {
        set gy0 [expr {$y0 - $ext - 0.30}]; set gy1 [expr {$y0 - $ext - 0.14}]
    }
    set gate [list [expr {[lindex $gates 0] - 0.13}] $gy0 [expr {[lindex $gates end] + 0.13}] $gy1]
    if {$nf > 1 && $strap} { m1 {*}$gate }
    if {$ext > 0} {
        set yc [expr {($y0 + $y1) / 2.0}]
        set sdy [list [expr {$yc - 0.08}] [expr {$yc + 0.08}]]
    } else {
        set sdy [list [expr {$y0 + 0.07}] [expr {$y1 - 0.07}]]
    }
    return [dict create sd $sd sd_y $sdy gate $gate gates $gates y0 $y0 y1 $y1 \
                activ [list [expr {$xc - $nf * $p / 2.0 - 0.15}] [expr {$y0 - $ext}] \
                           [expr {$xc + $nf * $p / 2.0 + 0.15}] [expr {$y1 + $ext}]]]
}

# A signal pin: a Metal1 pad pin_size square centred on the crossing of vertical track I and
# horizontal track K, labelled and made a port. CLASS input or output.
proc swelk::layout::pin {name i k class} {
    variable nport
    variable pins
    set x [vx $i]; set y [hy $k]
    set h [expr {[t pin_size] / 2.0}]
    m1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $name c m1
    port $name make [incr nport]
    port $name use signal
    port $name class $class
    lappend pins $name
}

# Names an inner net (a label on Metal1, not a port) on the Metal1 that the box X0 Y0 X1 Y1 lies on:
# the extractions and LVS then call the net as the schematic does. Every inner net needs one: on
# Magic 8.3.629 the RC netlist (extresist) leaves out every capacitor of a net without a label
# (swbuf_4's n1: all of its 2.2 fF), which scripts/pex/cap_check.tcl catches.
proc swelk::layout::netlabel {name x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $name c m1
}

# Labels the rails as ports VDD and VSS (after the signal pins), checks the cell with Magic's
# own DRC as a quick pre-check, and writes OUTDIR/NAME.mag and OUTDIR/NAME.gds.
proc swelk::layout::finish {outdir} {
    variable cell
    variable width
    variable nport
    set H [t row_height]
    set rw [expr {[t rail_width] / 2.0}]
    box values 0 [g [expr {$H - $rw}]] [g $width] [g [expr {$H + $rw}]]
    label VDD c m1
    port VDD make [incr nport]; port VDD use power; port VDD class inout
    box values 0 [g [expr {-$rw}]] [g $width] [g $rw]
    label VSS c m1
    port VSS make [incr nport]; port VSS use ground; port VSS class inout
    select top cell
    variable hints
    property MASKHINTS_PSD [join $hints " "]
    property FIXED_BBOX [list 0 0 [g $width] [g $H]]
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts "swelk::layout: $cell: Magic drc(full) pre-check: [expr {$n eq {} ? 0 : $n}] error tiles"
    # Saved from inside OUTDIR: a path in "save" would become part of the cell's name in GDS.
    file mkdir $outdir
    set here [pwd]
    cd $outdir
    save $cell
    gds write $cell.gds
    cd $here
    return $n
}
