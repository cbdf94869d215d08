# Routing tracks of the Swelk template (Swelk specification, §3), read from the template table:
# horizontal tracks at y = htrack_offset + k x htrack_pitch and vertical tracks at
# x = vtrack_offset + k x vtrack_pitch, on every routing layer from Metal1 to Metal5.
lappend auto_path [file join $::env(ROOT) lib tcl]
package require swelk::table
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer \
    -x_offset [swelk::table::t vtrack_offset] -x_pitch [swelk::table::t vtrack_pitch] \
    -y_offset [swelk::table::t htrack_offset] -y_pitch [swelk::table::t htrack_pitch]
}
# The top metals keep the kit's tech LEF pitch and offset (not used for signal routing here).
make_tracks TopMetal1
make_tracks TopMetal2
