# Writes the files of the Swelk OpenROAD-flow-scripts platform that need absolute paths or the
# template's numbers (Swelk specification, §3): the kit's tech LEF with the SITE swelk_site added,
# and the kit's KLayout technology file with its layer map named by a full path.
#   tclsh scripts/block/platform.tcl OUTDIR
# Needs PDK_ROOT. Fails on a missing kit file or a kit file of an unexpected shape.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::table

if {[llength $argv] != 1} { puts stderr "usage: block_platform.tcl OUTDIR"; exit 2 }
set out [file normalize [lindex $argv 0]]
if {![info exists ::env(PDK_ROOT)]} { puts stderr "block_platform: PDK_ROOT is not set"; exit 1 }
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set kit_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set kit_lyt [file join $kit libs.tech klayout tech sg13g2.lyt]
set kit_map [file join $kit libs.tech klayout tech sg13g2.map]
set kit_lyp [file join $kit libs.tech klayout tech sg13g2.lyp]
foreach f [list $kit_lef $kit_lyt $kit_map $kit_lyp] {
    if {![file readable $f]} { puts stderr "block_platform: no kit file $f"; exit 1 }
}
proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f.tmp w]; puts -nonewline $h $t; close $h; file rename -force $f.tmp $f }
file mkdir $out

# Tech LEF: the kit's, with our SITE before its END LIBRARY.
set lef [slurp $kit_lef]
if {[regexp -line {^\s*SITE\s} $lef]} { puts stderr "block_platform: the kit's tech LEF already holds a SITE"; exit 1 }
set end [string last "END LIBRARY" $lef]
if {$end < 0} { puts stderr "block_platform: the kit's tech LEF has no END LIBRARY"; exit 1 }
set site [swelk::table::t site_name]
set w [swelk::table::t site_width]
set h [swelk::table::t row_height]
set sitetext "# Swelk site (Swelk specification, §3), added to the kit's tech LEF at build time.\nSITE $site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE $w BY $h ;\nEND $site\n\n"
spit [file join $out swelk_tech.lef] "[string range $lef 0 [expr {$end - 1}]]$sitetext[string range $lef $end end]"

# KLayout technology: the kit's, with its layer map and layer properties named by full paths.
set lyt [slurp $kit_lyt]
set n [regsub {<map-file>[^<]*</map-file>} $lyt "<map-file>$kit_map</map-file>" lyt]
if {$n != 1} { puts stderr "block_platform: the kit's .lyt has $n map-file elements, expected 1"; exit 1 }
set n [regsub {<layer-properties_file>[^<]*</layer-properties_file>} $lyt "<layer-properties_file>$kit_lyp</layer-properties_file>" lyt]
if {$n != 1} { puts stderr "block_platform: the kit's .lyt has $n layer-properties files, expected 1"; exit 1 }
spit [file join $out swelk.lyt] $lyt
puts "block_platform: wrote [file join $out swelk_tech.lef] and [file join $out swelk.lyt]"
