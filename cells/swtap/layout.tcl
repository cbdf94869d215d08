# swtap layout: well and substrate taps only, 2 sites. Besides the ptap1 ring and the ntap1 strip
# that every cell carries, a p+ column joins the ring's bottom and top strips and an n+ column
# reaches down from the ntap1 strip into the NWell; Metal1 straps tie them to VSS and VDD.
namespace import swelk::layout::*
namespace import swelk::table::t

set W [begin swtap 2 -ring strips -psd_top [t tap_psd_top]]
set xc [expr {$W / 2.0}]
set cw [expr {[t tap_column_width] / 2.0}]
set c [expr {[t cont_size] / 2.0}]
set H [t row_height]
# p+ column, from the bottom strip to the top strip, contacted along its length.
rect psd [expr {$xc - $cw}] 0 [expr {$xc + $cw}] [t ptap_top_y0]
# pSD over the whole lower part of the cell (it holds no NMOS), so that no pSD gap below rule
# pSD.b opens beside the neighbours' ring sides.
set e [t psd_ring_enclosure]
psd_hint [expr {-$e}] [expr {-[t ptap_bottom_half] - $e}] [expr {$W + $e}] [t psd_edge]
foreach y {0.44 0.78 1.12} {
    rect psc [expr {$xc - $c}] [expr {$y - $c}] [expr {$xc + $c}] [expr {$y + $c}]
}
m1 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] 1.27
# n+ column, from the NWell edge (plus rule NW.e) up to the ntap1 strip.
rect nsd [expr {$xc - $cw}] [t tap_ncol_y0] [expr {$xc + $cw}] $H
foreach y {2.76 3.10 3.44 3.78 4.12 4.46} {
    rect nsc [expr {$xc - $c}] [expr {$y - $c}] [expr {$xc + $c}] [expr {$y + $c}]
}
m1 [expr {$xc - 0.13}] 2.61 [expr {$xc + 0.13}] $H
finish $::env(SWELK_OUT)
