# Writes the routed block's netlist for LVS (Swelk specification, §7): OpenROAD's write_cdl with the
# fill and tap cells (-include_fillers), each cell's port order taken from the cells' hand-written
# CDL (-masters). write_cdl writes the top subcircuit only; the cells' subcircuits (BLOCK_MASTERS)
# are put before it, so that BLOCK_CDL is the whole schematic of the block.
# Run by openroad with BLOCK_ODB, BLOCK_MASTERS and BLOCK_CDL set.
foreach v {BLOCK_ODB BLOCK_MASTERS BLOCK_CDL} {
  if { ![info exists ::env($v)] } { puts stderr "block_cdl: $v is not set"; exit 1 }
}
foreach f [list $::env(BLOCK_ODB) $::env(BLOCK_MASTERS)] {
  if { ![file readable $f] } { puts stderr "block_cdl: no file $f"; exit 1 }
}
read_db $::env(BLOCK_ODB)
set top_cdl $::env(BLOCK_CDL).top
file delete -force $::env(BLOCK_CDL) $top_cdl
write_cdl -include_fillers -masters $::env(BLOCK_MASTERS) $top_cdl
if { ![file exists $top_cdl] || [file size $top_cdl] == 0 } {
  puts stderr "block_cdl: write_cdl wrote no netlist"; exit 1
}
set out [open $::env(BLOCK_CDL) w]
foreach f [list $::env(BLOCK_MASTERS) $top_cdl] {
  set in [open $f r]; puts $out [read $in]; close $in
}
close $out
file delete $top_cdl
puts "block_cdl: wrote $::env(BLOCK_CDL)"
