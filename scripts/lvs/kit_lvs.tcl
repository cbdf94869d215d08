# Runs the kit's KLayout LVS (run_lvs.py) on one layout against a netlist, in RUNDIR.
#   tclsh scripts/lvs/kit_lvs.tcl GDS NETLIST TOPCELL RUNDIR flat|deep
# Never with --ignore_top_ports_mismatch. Exit 0 when the run wrote its log
# RUNDIR/<gds stem>.log (whatever it says: the verdict is scripts/lvs/gate.tcl's), 1 otherwise.
lassign $argv gds cdl top rundir mode
if {$mode ni {flat deep}} { puts stderr "usage: kit_lvs.tcl GDS NETLIST TOPCELL RUNDIR flat|deep"; exit 1 }
foreach v {PDK_ROOT PYTHON_EXE} {
    if {![info exists env($v)]} { puts stderr "kit_lvs: $v is not set"; exit 1 }
}
set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
foreach f [list $deck $gds $cdl] {
    if {![file exists $f]} { puts stderr "kit_lvs: no $f"; exit 1 }
}
set gds [file normalize $gds]; set cdl [file normalize $cdl]
file delete -force $rundir
file mkdir $rundir
set rundir [file normalize $rundir]
set env(KLAYOUT_HOME) [file join $rundir klayout_home]
file mkdir $env(KLAYOUT_HOME)
catch {exec $env(PYTHON_EXE) $deck --layout=$gds --netlist=$cdl --topcell=$top --run_dir=$rundir \
           --run_mode=$mode > [file join $rundir run_lvs.out] 2>@1}
set log [file join $rundir "[file rootname [file tail $gds]].log"]
if {![file exists $log]} { puts stderr "kit_lvs: run_lvs.py wrote no log $log"; exit 1 }
puts "kit_lvs: $top: log $log"
