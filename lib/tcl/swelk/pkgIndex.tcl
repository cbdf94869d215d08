# Swelk's Tcl packages. Put lib/tcl on auto_path and `package require swelk::NAME`.
package ifneeded swelk::table   1.0 [list source [file join $dir table.tcl]]
package ifneeded swelk::layout  1.0 [list source [file join $dir layout.tcl]]
package ifneeded swelk::spice   1.0 [list source [file join $dir spice.tcl]]
package ifneeded swelk::liberty 1.0 [list source [file join $dir liberty.tcl]]
package ifneeded swelk::lef     1.0 [list source [file join $dir lef.tcl]]
