# swinv_1 layout: Y = !A, 4 sites. One sg13_lv_nmos (0.74/0.13) and one sg13_lv_pmos
# (1.12/0.13), the widths of sg13g2_inv_1, from the kit's Magic generators.
namespace import swelk::layout::*

begin swinv_1 4
set xc 0.87
set n [mos n $xc 0.74]
set p [mos p $xc 1.12]
lassign [dict get $n sd] ns nd
lassign [dict get $p sd] ps pd
lassign [dict get $n sd_y] ny0 ny1
lassign [dict get $p sd_y] py0 py1
set rh [expr {[swelk::table::t row_height] - [swelk::table::t rail_width] / 2.0}]
set rl [expr {[swelk::table::t rail_width] / 2.0}]
# Sources to the rails.
m1 [expr {$ns - 0.13}] 0 [expr {$ns + 0.13}] $ny0
m1 [expr {$ps - 0.13}] $py1 [expr {$ps + 0.13}] $rh
# A: the two gate contacts joined in one Metal1 column, and the pin pad on a track crossing.
lassign [dict get $n gate] gx0 gy0 gx1 gy1
lassign [dict get $p gate] hx0 hy0 hx1 hy1
m1 $gx0 $gy0 $gx1 $hy1
pin A 1 4 input
# Y: both drains joined by a column that keeps Metal1 spacing (0.18) from the A column.
set yx0 [expr {$gx1 + 0.18}]
m1 $yx0 $ny0 [expr {$yx0 + 0.26}] $py1
pin Y 2 7 output
finish $::env(SWELK_OUT)
