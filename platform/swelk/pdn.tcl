# Power grid of the Swelk platform: the cells' Metal1 rails (rail_width, centred on the row
# edges, Swelk specification §3) as followpins, joined by small Metal4 and Metal5 straps; the
# Metal5 straps carry the block's VDD and VSS pins (labels for LVS).
lappend auto_path [file join $::env(ROOT) lib tcl]
package require swelk::table

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width [swelk::table::t rail_width] -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width $::env(SWELK_STRAP_WIDTH) \
  -pitch $::env(SWELK_STRAP_PITCH) -offset $::env(SWELK_STRAP_OFFSET)
add_pdn_stripe -grid {grid} -layer {Metal5} -width $::env(SWELK_STRAP_WIDTH) \
  -pitch $::env(SWELK_STRAP_PITCH) -offset $::env(SWELK_STRAP_OFFSET)
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
