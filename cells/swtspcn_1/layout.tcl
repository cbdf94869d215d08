# swtspcn_1 layout: the clock-high-evaluate TSPC dynamic latch of cells/swtspcn_1/swtspcn_1.cdl,
# 20 sites. Its 17 devices come from the kit's Magic generators, at the schematic's W and L.
#
# NMOS row, left to right:
#   MN9 (0.15/0.13), the clock inverter's NMOS: source VSS on its left column, drain clkb, gate CLK.
#   MN3 (0.15/0.13): drain VDD on its left column, source m on its right, gate clkb.
#   The stack MN0, MN1, MN2, MN5, MN4 (0.74/0.13, five fingers in one Activ, gates kept apart):
#     columns x, m, f, VSS, n2, qi; gates A, B, CLK, x, CLK.
#   MN6 (0.30/0.13): VSS, gate qi, drain qb.   MN7 (0.15/0.13): VSS, gate qb, drain qi.
#   MN8 (0.74/0.13): VSS, gate qb, drain Q.
# PMOS row: MP5 (VDD, gate CLK, clkb) above MN9, then MP6 (0.15/0.13: VDD, gate qi, x) above MN3,
#   MP0 (x, gate CLK, VDD), MP1 (VDD, gate x, qi), MP2 (VDD, gate qi, qb), MP3 (VDD, gate qb, qi),
#   MP4 (VDD, gate qb, Q).
#
# The inverter and MN3 take the cell's left 3 sites: MN9 beside MN3 needs Act.b (0.21) between their
# Activs and room for MN3's VDD column between the inverter's clkb column and MN3's gate contact, so
# MN3 stands 1.12 right of where the 17-site cell had it and the stack at least that far; the stack
# moves by whole sites (its A, B and CLK pins sit on tracks), so everything else stands 3 sites (s)
# right of the 17-site cell's places.
#
# The ptap1 ring's top strip runs between the rows, so every gate is joined in Metal1, across the
# channel between the NMOS and the PMOS gate contacts. Where one layer cannot carry the nets in a
# plane, six Metal2 straps (each through two or three Via1) and one poly bar do:
#   - m, the stack's second column, lies between the gate contacts of A and B and reaches MN3's
#     source only through Metal2, low in the NMOS row (J1);
#   - CLK joins its two stack gates over the gate of MN5 (x), whose contact reaches x through
#     Metal2: up to MP1's gate and across to MP0's drain (J2);
#   - the keeper's cross-coupling: MN7/MP3's drain qi reaches MN6/MP2's gate qi over qb (J3);
#   - clkb, from the inverter's drain column to MN3's gate over MN3's VDD column (J4);
#   - CLK, from MN4's gate contact to the inverter's gate column, under J2 and over J1 (J5);
#   - qi, from MP1's drain column to MP6's gate contact, above J2 over MP0 and the x column (J6);
#   - MN7's gate (qb) joins MN8's gate under the row by a GatPoly bar below both Activs (MN7 sits
#     0.04 higher than the template's NMOS line for the bar's spacing to its Activ, rule Gat.d);
# MN3's drain takes VDD from a Metal1 column between the inverter and MN3; MP6's source joins it.
# MP6, the half keeper of x, stands in the PMOS row's free room left of the x column, its drain
# joined to that column above its gate contact. The ring's top strip has a tap contact of its own
# at its left end (rule LU.d1 in 20 sites), on a VSS column from the rail.
namespace import swelk::layout::*
set T swelk::table::t

# Via1 painted 0.20 square at (X, Y): the kit's cut (0.19) with Magic's 0.005 border.
proc via1_at {x y} { rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}] }
proc m2 {x0 y0 x1 y1} { rect m2 $x0 $y0 $x1 $y1 }
# The same, at x + s: the coordinates of the 17-site cell, which stands s (3 sites) right.
proc m1s {x0 y0 x1 y1} { m1 [expr {$x0 + $::s}] $y0 [expr {$x1 + $::s}] $y1 }
proc m2s {x0 y0 x1 y1} { m2 [expr {$x0 + $::s}] $y0 [expr {$x1 + $::s}] $y1 }
proc via1s {x y} { via1_at [expr {$x + $::s}] $y }

begin swtspcn_1 20
# Everything but the clock inverter and MN3 stands where the 17-site cell had it, 3 sites (s) right.
set s 1.44
set rh [expr {[$T row_height] - [$T rail_width] / 2.0}]

# --- NMOS row -------------------------------------------------------------------------------
set n9 [mos n 0.895 0.15]
set n3 [mos n 2.015 0.15]
set nc [mos n [expr {2.965 + $s}] 0.74 5 0.13 -strap 0]
set n6 [mos n [expr {5.145 + $s}] 0.30]
set n7 [mos n [expr {6.21 + $s}] 0.15 1 0.13 -y0 0.52]
set n8 [mos n [expr {7.26 + $s}] 0.74]
lassign [dict get $n9 sd] n9vss n9clkb
lassign [dict get $n9 sd_y] n9y0 n9y1
lassign [dict get $n3 sd] n3vdd n3m
lassign [dict get $nc sd] cx cm cf cvss cn2 cqi
lassign [dict get $nc gates] gA gB gC2 gX5 gC4
lassign [dict get $n6 sd] n6vss n6qb
lassign [dict get $n7 sd] n7vss n7qi
lassign [dict get $n8 sd] n8vss n8q
lassign [dict get $n3 sd_y] n3y0 n3y1
lassign [dict get $nc sd_y] cy0 cy1
lassign [dict get $n6 sd_y] n6y0 n6y1
lassign [dict get $n7 sd_y] n7y0 n7y1
lassign [dict get $n8 sd_y] n8y0 n8y1
# Sources to VSS.
foreach {x y} [list $n9vss $n9y0 $cvss $cy0 $n6vss $n6y0 $n7vss $n7y0 $n8vss $n8y0] {
    m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $y
}

# --- PMOS row -------------------------------------------------------------------------------
set p5 [mos p 0.895 0.30]
# MP6 sits 0.075 above the template's PMOS line: its dog-bone heads reach 0.075 below the channel,
# and the NWell must still enclose its Activ by 0.31 (rule NW.c).
set p6 [mos p 2.18 0.15 1 0.13 -y0 [expr {[$T pmos_y0] + 0.075}]]
set p0 [mos p [expr {3.06 + $s}] 0.42]
set p1 [mos p [expr {4.08 + $s}] 0.84]
set p2 [mos p [expr {5.145 + $s}] 0.42]
set p3 [mos p [expr {6.21 + $s}] 0.30]
set p4 [mos p [expr {7.26 + $s}] 1.12]
lassign [dict get $p5 sd] p5vdd p5clkb
lassign [dict get $p0 sd] p0x p0vdd
lassign [dict get $p1 sd] p1vdd p1qi
lassign [dict get $p2 sd] p2vdd p2qb
lassign [dict get $p3 sd] p3vdd p3qi
lassign [dict get $p4 sd] p4vdd p4q
foreach p [list $p5 $p0 $p1 $p2 $p3 $p4] x [list $p5vdd $p0vdd $p1vdd $p2vdd $p3vdd $p4vdd] {
    m1 [expr {$x - 0.13}] [lindex [dict get $p sd_y] 1] [expr {$x + 0.13}] $rh
}

# --- VDD down to MN3's drain, a column between the inverter and MN3 --------------------------
m1 1.545 $n3y0 [expr {$n3vdd + 0.13}] $n3y1
m1 1.545 $n3y0 1.705 $rh

# --- MP6, the half keeper of x ---------------------------------------------------------------
# Its source joins the VDD column of MN3's drain; its drain joins the x column (below) above its
# gate contact; its gate contact takes qi through Metal2 from MP1's drain column (J6).
lassign [dict get $p6 sd] p6vdd p6x
lassign [dict get $p6 sd_y] p6y0 p6y1
lassign [dict get $p6 gate] p6g0 p6g1 p6g2 p6g3
set g6 [lindex [dict get $p6 gates] 0]
m1 1.545 $p6y0 [expr {$p6vdd + 0.08}] $rh
m1 [expr {$p6x - 0.08}] $p6y0 [expr {1.34 + $s}] $p6y1
# (the pad reaches down to 0.36 tall for Metal1's minimum area, rule M1.d)
m1 $p6g0 [expr {$p6g3 - 0.36}] $p6g2 $p6g3
via1_at $g6 [expr {$p6g3 - 0.145}]
set p1qiy [expr {[lindex [dict get $p1 sd_y] 1] - 0.22}]
m1 [expr {$p1qi - 0.105}] [expr {$p1qiy - 0.145}] [expr {$p1qi + 0.105}] [expr {$p1qiy + 0.145}]
via1_at $p1qi $p1qiy
m2 [expr {$g6 - 0.10}] [expr {$p6g3 - 0.295}] [expr {$g6 + 0.10}] [expr {$p1qiy + 0.10}]
m2 [expr {$g6 - 0.10}] [expr {$p1qiy - 0.10}] [expr {$p1qi + 0.15}] [expr {$p1qiy + 0.10}]

# --- The clock inverter MP5/MN9: CLK on its gate column, clkb on its drain column -------------
lassign [dict get $n9 gate] n9g0 n9g1 n9g2 n9g3
lassign [dict get $p5 gate] p5g0 p5g1 p5g2 p5g3
lassign [dict get $p5 sd_y] p5y0 p5y1
m1 0.815 $n9g1 0.975 $p5g3
m1 1.205 $n9y0 1.365 $p5y1
m1 [expr {$n9clkb - 0.13}] $n9y0 1.365 $n9y1
m1 [expr {$p5clkb - 0.13}] $p5y0 1.365 $p5y1
netlabel clkb 1.205 2.0 1.365 2.2
# CLK reaches the inverter's gate column through Metal2 from the stack's MN4 gate column, low in
# the NMOS row, under J2 and over J1 (J5).
set gC4y 1.795
m1 [expr {$gC4 - 0.13}] 1.36 [expr {$gC4 + 0.13}] 1.94
via1_at $gC4 $gC4y
m1 0.765 0.83 1.025 1.12
via1_at 0.895 0.975
m2 0.745 0.875 [expr {$gC4 + 0.10}] 1.075
m2 [expr {$gC4 - 0.10}] 0.875 [expr {$gC4 + 0.10}] [expr {$gC4y + 0.15}]
# clkb to MN3's gate: Metal2 over MN3's VDD column (J4).
lassign [dict get $n3 gate] n3g0 n3g1 n3g2 n3g3
m1 1.155 1.355 1.365 1.645
via1_at 1.26 1.50
m1 1.91 $n3g1 2.12 1.645
via1_at 2.015 1.50
m2 1.11 1.40 2.165 1.60

# --- A tap contact on the ptap1 ring's top strip, at its left end ------------------------------
# In 20 sites the strip's middle lies more than 6 um along the ring from the bottom strip's
# contacts (rule LU.d1). The strip is widened down to 0.30 here for the contact's Activ enclosure
# (0.07), its pSD with it; a Metal1 column from the VSS rail, left of the inverter, reaches it.
rect psd [$T ptap_side_width] 1.68 0.59 [$T ptap_top_y1]
psd_hint 0.12 1.65 0.62 [$T psd_edge]
rect psc 0.36 1.75 0.52 1.91
m1 0.30 0 0.585 [$T ptap_top_y1]

# --- x ----------------------------------------------------------------------------------------
# MN3's gate contact joined to the stack's x column, a column up the left (to MP6's drain) and a bar
# over the A and B pins to MP0's drain.
m1s 1.10 0.845 [expr {$cx + 0.13 - $s}] 1.005
m1s 1.10 0.845 1.34 $p6y1
m1s 1.10 2.23 2.75 2.39
m1s 2.59 2.23 2.75 2.95
netlabel x [expr {1.10 + $s}] 2.23 [expr {1.34 + $s}] 2.39

# --- m: Metal2 from MN3's source to the stack's second column (J1) ---------------------------
m1 [expr {$n3m - 0.22}] 0.42 [expr {$n3m + 0.195}] 0.665
m1 [expr {$cm - 0.145}] 0.42 [expr {$cm + 0.145}] 0.70
via1_at $n3m 0.56
via1_at $cm 0.56
m2 [expr {$n3m - 0.15}] 0.46 [expr {$cm + 0.15}] 0.66
netlabel m [expr {$cm - 0.13}] 0.80 [expr {$cm + 0.13}] 1.0
netlabel f [expr {$cf - 0.13}] 0.80 [expr {$cf + 0.13}] 1.0
netlabel n2 [expr {$cn2 - 0.13}] 0.80 [expr {$cn2 + 0.13}] 1.0

# --- A and B: stubs from their gate contacts up to the pins ----------------------------------
m1 [expr {$gA - 0.13}] 1.36 [expr {$gA + 0.13}] 2.05
m1 [expr {$gB - 0.13}] 1.36 [expr {$gB + 0.13}] 2.05

# --- CLK: both stack gates, a bar over MN5's gate contact, up to MP0's gate -----------------
lassign [dict get $p0 gate] p0g0 p0g1 p0g2 p0g3
m1s 2.98 1.36 3.14 $p0g1
m1 [expr {2.98 + $s}] 1.77 [expr {$gC4 + 0.13}] 1.93
m1 [expr {$gC4 - 0.13}] 1.36 [expr {$gC4 + 0.13}] 1.93

# --- x at MN5's gate and MP1's gate: Metal2 (J2) ---------------------------------------------
m1s 3.32 1.33 3.675 1.59
via1_at $gX5 1.44
lassign [dict get $p1 gate] p1g0 p1g1 p1g2 p1g3
set gX1 [lindex [dict get $p1 gates] 0]
m1 [expr {$gX1 - 0.25}] 2.265 [expr {$gX1 + 0.15}] 2.49
via1_at $gX1 2.38
m1s 2.535 2.23 2.745 2.70
via1s 2.64 2.55
m2 [expr {2.49 + $s}] 2.28 [expr {$gX1 + 0.15}] 2.65
m2 [expr {$gX5 - 0.10}] 1.295 [expr {$gX5 + 0.10}] 2.28

# --- qi ---------------------------------------------------------------------------------------
# The stack's qi column and MP1's drain joined by one column right of the CLK pin; MN6's gate
# contact on it; MN6/MP2's gate column.
m1 [expr {$cqi - 0.13}] 0.92 [expr {5.275 + $s}] 1.15
m1s 4.42 0.92 4.58 [expr {[lindex [dict get $p1 sd_y] 0] + 0.03}]
m1 [expr {$p1qi - 0.13}] [lindex [dict get $p1 sd_y] 0] [expr {4.58 + $s}] [expr {[lindex [dict get $p1 sd_y] 0] + 0.16}]
lassign [dict get $n6 gate] n6g0 n6g1 n6g2 n6g3
lassign [dict get $p2 gate] p2g0 p2g1 p2g2 p2g3
m1 $n6g0 $n6g1 $n6g2 $p2g3
netlabel qi [expr {4.42 + $s}] 1.6 [expr {4.58 + $s}] 1.8
# MN7/MP3's drain column.
m1s 6.52 $n7y0 6.68 [lindex [dict get $p3 sd_y] 1]
m1 [expr {$n7qi - 0.13}] $n7y0 [expr {6.68 + $s}] $n7y1
m1 [expr {$p3qi - 0.13}] [lindex [dict get $p3 sd_y] 0] [expr {6.68 + $s}] [lindex [dict get $p3 sd_y] 1]
# ... joined to MN6/MP2's gate column over the qb columns (J3).
m1s 6.52 1.505 6.73 1.795
via1s 6.625 1.65
via1_at [expr {($n6g0 + $n6g2) / 2.0}] 1.65
m2 [expr {($n6g0 + $n6g2) / 2.0 - 0.15}] 1.55 [expr {6.775 + $s}] 1.75

# --- qb ---------------------------------------------------------------------------------------
# MN6/MP2's drain column, joined low to MN7's gate contact; MN7/MP3's gate column.
m1s 5.455 $n6y0 5.615 [lindex [dict get $p2 sd_y] 1]
m1 [expr {$n6qb - 0.13}] $n6y0 [expr {5.615 + $s}] $n6y1
m1 [expr {$p2qb - 0.13}] [lindex [dict get $p2 sd_y] 0] [expr {5.615 + $s}] [lindex [dict get $p2 sd_y] 1]
lassign [dict get $n7 gate] n7g0 n7g1 n7g2 n7g3
lassign [dict get $p3 gate] p3g0 p3g1 p3g2 p3g3
m1 [expr {5.455 + $s}] $n7g1 $n7g2 $n7g3
m1 $n7g0 $n7g1 $n7g2 $p3g3
netlabel qb [expr {5.455 + $s}] 1.6 [expr {5.615 + $s}] 1.8
# MN7's gate and MN8's gate joined by GatPoly under both Activs.
set g7 [lindex [dict get $n7 gates] 0]
set g8 [lindex [dict get $n8 gates] 0]
rect poly [expr {$g7 - 0.065}] 0.22 [expr {$g8 + 0.065}] 0.37
# MN8/MP4's gate column, left of the Q pin.
lassign [dict get $n8 gate] n8g0 n8g1 n8g2 n8g3
lassign [dict get $p4 gate] p4g0 p4g1 p4g2 p4g3
m1 [expr {6.94 + $s}] $n8g1 $n8g0 $n8g3
m1s 6.94 $n8g1 7.10 $p4g3
m1 [expr {6.94 + $s}] $p4g1 $p4g0 $p4g3

# --- Q ----------------------------------------------------------------------------------------
set qx [expr {$g8 + 0.31}]
m1 $qx [lindex [dict get $n8 sd_y] 0] [expr {$qx + 0.16}] [lindex [dict get $p4 sd_y] 1]
m1 [expr {$n8q - 0.13}] $n8y0 [expr {$qx + 0.16}] $n8y1
m1 [expr {$p4q - 0.13}] [lindex [dict get $p4 sd_y] 0] [expr {$qx + 0.16}] [lindex [dict get $p4 sd_y] 1]

# --- pins, in the .subckt order ----------------------------------------------------------------
pin CLK 11 4 input
pin A 6 4 input
pin B 8 4 input
pin Q 18 4 output
finish $::env(SWELK_OUT)
