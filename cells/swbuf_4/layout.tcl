# swbuf_4 layout: X = A, two stages, 10 sites (the clock-tree buffer). The first stage is an
# inverter of one sg13_lv_nmos 0.74/0.13 and one sg13_lv_pmos 1.68/0.13 driving the inner node n1;
# the second is drawn as swinv_4's devices: four fingers a device, 2.96 and 4.48 um in all (the
# sizes of sg13g2_buf_4). n1 runs from the first stage's drains along a Metal1 bar between the ptap1
# ring's strips to the column that joins the second stage's gate straps. X joins the second stage's
# drain columns in Metal2, as in swinv_4; the X pin is on the PMOS drain column on a Metal2 track.
namespace import swelk::layout::*

begin swbuf_4 10
set rh [expr {[swelk::table::t row_height] - [swelk::table::t rail_width] / 2.0}]
# First stage, as swinv_1's.
set x1 0.87
set n [mos n $x1 0.74]
set p [mos p $x1 1.68]
lassign [dict get $n sd] ns nd
lassign [dict get $p sd] ps pd
lassign [dict get $n sd_y] ny0 ny1
lassign [dict get $p sd_y] py0 py1
m1 [expr {$ns - 0.13}] 0 [expr {$ns + 0.13}] $ny0
m1 [expr {$ps - 0.13}] $py1 [expr {$ps + 0.13}] $rh
lassign [dict get $n gate] gx0 gy0 gx1 gy1
lassign [dict get $p gate] hx0 hy0 hx1 hy1
m1 $gx0 $gy0 $gx1 $hy1
pin A 1 4 input
# n1: both first-stage drains in one column.
set n1x0 [expr {$gx1 + 0.18}]
set n1x1 [expr {$n1x0 + 0.26}]
m1 $n1x0 $ny0 $n1x1 $py1

# Second stage: its third drain column on vertical track 7.
set x2 [expr {[vx 7] - 0.51}]
set n2 [mos n $x2 0.74 4]
set p2 [mos p $x2 1.12 4]
set nsd [dict get $n2 sd]
set psd [dict get $p2 sd]
lassign [dict get $n2 sd_y] my0 my1
lassign [dict get $p2 sd_y] qy0 qy1
foreach i {0 2 4} {
    set x [lindex $nsd $i]; m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $my0
    set x [lindex $psd $i]; m1 [expr {$x - 0.13}] $qy1 [expr {$x + 0.13}] $rh
}
lassign [dict get $n2 gate] kx0 ky0 kx1 ky1
lassign [dict get $p2 gate] jx0 jy0 jx1 jy1
set ax [vx 5]
m1 [expr {$ax - 0.13}] $ky0 [expr {$ax + 0.13}] $jy1
# The n1 bar, from the first stage's drain column to the second stage's gate column.
m1 $n1x0 1.82 [expr {$ax + 0.13}] 2.02
# n1 named as in the schematic: Magic's extresist drops the capacitors of a net without a label.
netlabel n1 [expr {$n1x1 + 0.2}] 1.82 [expr {$n1x1 + 0.4}] 2.02
foreach i {1 3} {
    set x [lindex $nsd $i]
    rect via1 [expr {$x - 0.10}] 0.75 [expr {$x + 0.10}] 0.95
    rect via1 [expr {$x - 0.10}] 2.80 [expr {$x + 0.10}] 3.00
    rect m2 [expr {$x - 0.10}] 0.70 [expr {$x + 0.10}] 3.05
}
# ... and the two straps joined by a Metal2 bar between the gate straps.
rect m2 [expr {[lindex $nsd 1] - 0.10}] 1.85 [expr {[lindex $nsd 3] + 0.10}] 2.05
pin X 7 7 output
finish $::env(SWELK_OUT)
