# swtie layout: HI = 1 and LO = 0 in one cell, 7 sites, no gate on a rail (Swelk specification,
# §4). From the kit's Magic generators: MP0 (sg13_lv_pmos 1.12/0.13) pulls HI up, MN0
# (sg13_lv_nmos 0.74/0.13) pulls LO down, and MN1 (sg13_lv_nmos 0.30/0.13), diode-connected on LO,
# sets the pair's state at power-up. MP0 and MN0 share one gate line x, as in swinv_1, but their
# gates are on different nets: HI runs down the left side from MP0's drain to MN0's gate contact,
# LO up the right side from MN0's drain to MP0's gate contact, so that the two never cross.
namespace import swelk::layout::*

begin swtie 7
set rh [expr {[swelk::table::t row_height] - [swelk::table::t rail_width] / 2.0}]
set xg [vx 2]
set n [mos n $xg 0.74]
set p [mos p $xg 1.12]
lassign [dict get $n sd] ns nd
lassign [dict get $p sd] pd ps
lassign [dict get $n sd_y] ny0 ny1
lassign [dict get $p sd_y] py0 py1
# Sources: MN0's left column to VSS, MP0's right column to VDD.
m1 [expr {$ns - 0.13}] 0 [expr {$ns + 0.13}] $ny0
m1 [expr {$ps - 0.13}] $py1 [expr {$ps + 0.13}] $rh
lassign [dict get $n gate] gx0 gy0 gx1 gy1
lassign [dict get $p gate] hx0 hy0 hx1 hy1
# HI: a column left of MP0's gate contact, from MP0's drain (left) down to MN0's gate contact.
set hix1 [expr {$hx0 - 0.18}]
set hix0 [expr {$hix1 - 0.26}]
m1 $hix0 $gy0 $hix1 $py1
m1 $hix0 $gy0 $gx1 $gy1
pin HI 1 4 output
# LO: a column right of MN0's gate contact, from MN0's drain (right) up to MP0's gate contact.
set lox0 [expr {$gx1 + 0.18}]
set lox1 [expr {$lox0 + 0.26}]
m1 $lox0 $ny0 $lox1 $hy1
m1 $hx0 $hy0 $lox1 $hy1
pin LO 3 4 output
# MN1, right of MN0: its left column is its drain, its gate contact above it; both on LO.
set xd [expr {$xg + 1.02}]
set d [mos n $xd 0.30]
lassign [dict get $d sd] dd ds
lassign [dict get $d sd_y] dy0 dy1
lassign [dict get $d gate] dx0 dgy0 dx1 dgy1
m1 [expr {$ds - 0.13}] 0 [expr {$ds + 0.13}] $dy0
m1 $lox0 $dy0 [expr {$dd + 0.13}] $dy1
m1 $lox0 $dgy0 $dx1 $dgy1
finish $::env(SWELK_OUT)
