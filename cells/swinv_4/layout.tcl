# swinv_4 layout: Y = !A, 7 sites. One sg13_lv_nmos of four 0.74/0.13 fingers and one
# sg13_lv_pmos of four 1.12/0.13 fingers (totals 2.96 and 4.48 um, those of sg13g2_inv_4), from the
# kit's Magic generators. The fingers' source columns (1st, 3rd, 5th) go to the rails. The ptap1
# ring's top strip runs between the two devices, so their gates are joined in Metal1: each device's
# gate contacts by one strap, the two straps by the A column. The straps close the drain columns
# (2nd, 4th) in, so Y joins them in Metal2 (a vertical strap on each, through Via1, and a bar
# between them); the Y pin is on the PMOS drain column that stands on a Metal2 track.
namespace import swelk::layout::*

begin swinv_4 7
# Centre: the first drain column on vertical track 2.
set xc [expr {[vx 2] + 0.51}]
set n [mos n $xc 0.74 4]
set p [mos p $xc 1.12 4]
set nsd [dict get $n sd]
set psd [dict get $p sd]
lassign [dict get $n sd_y] ny0 ny1
lassign [dict get $p sd_y] py0 py1
set rh [expr {[swelk::table::t row_height] - [swelk::table::t rail_width] / 2.0}]
# Sources to the rails.
foreach i {0 2 4} {
    set x [lindex $nsd $i]; m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $ny0
    set x [lindex $psd $i]; m1 [expr {$x - 0.13}] $py1 [expr {$x + 0.13}] $rh
}
# A: the NMOS strap (above its Activ) joined to the PMOS strap (below its Activ) by one column.
lassign [dict get $n gate] gx0 gy0 gx1 gy1
lassign [dict get $p gate] hx0 hy0 hx1 hy1
set ax [vx 3]
m1 [expr {$ax - 0.13}] $gy0 [expr {$ax + 0.13}] $hy1
pin A 3 4 input
# Y: the drain columns joined by Metal2 straps, one Via1 on each drain column.
foreach i {1 3} {
    set x [lindex $nsd $i]
    rect via1 [expr {$x - 0.10}] 0.75 [expr {$x + 0.10}] 0.95
    rect via1 [expr {$x - 0.10}] 2.80 [expr {$x + 0.10}] 3.00
    rect m2 [expr {$x - 0.10}] 0.70 [expr {$x + 0.10}] 3.05
}
# ... and the two straps joined by a Metal2 bar between the gate straps.
rect m2 [expr {[lindex $nsd 1] - 0.10}] 1.85 [expr {[lindex $nsd 3] + 0.10}] 2.05
pin Y 2 7 output
finish $::env(SWELK_OUT)
