# Runs the kit's KLayout LVS (run_lvs.py --run_mode=deep) of the block's merged GDS against the
# routed netlist (Swelk specification, §7). Never with --ignore_top_ports_mismatch. The verdict is
# scripts/block/lvs_gate.tcl's, on the log (run_lvs.py exits 0 on a mismatch).
#   tclsh scripts/block/lvs.tcl GDS CDL TOPCELL RUNDIR
# Needs PDK_ROOT and PYTHON_EXE. A run that writes no log fails here.
if {[llength $argv] != 4} { puts stderr "usage: block_lvs.tcl GDS CDL TOPCELL RUNDIR"; exit 2 }
lassign $argv gds cdl top rundir
foreach v {PDK_ROOT PYTHON_EXE} {
    if {![info exists ::env($v)]} { puts stderr "block_lvs: $v is not set"; exit 1 }
}
foreach f [list $gds $cdl] {
    if {![file readable $f]} { puts stderr "block_lvs: no file $f"; exit 1 }
}
set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
if {![file readable $deck]} { puts stderr "block_lvs: no kit LVS runner $deck"; exit 1 }
file delete -force $rundir
file mkdir $rundir
catch {exec $::env(PYTHON_EXE) $deck --layout=[file normalize $gds] --netlist=[file normalize $cdl] \
    --topcell=$top --run_dir=[file normalize $rundir] --run_mode=deep \
    > [file join $rundir lvs_console.log] 2>@1} err
set log [file join $rundir "[file rootname [file tail $gds]].log"]
if {![file exists $log]} {
    puts stderr "block_lvs: the kit's LVS wrote no $log ($err); see [file join $rundir lvs_console.log]"
    exit 1
}
puts "block_lvs: log $log"
