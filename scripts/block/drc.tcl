# Runs the kit's KLayout DRC (run_drc.py --no_density) on the block's merged GDS
# (Swelk specification, §7). Judging is the cells' DRC gate's (scripts/drc/gate.tcl), on the lyrdb.
#   tclsh scripts/block/drc.tcl GDS TOPCELL RUNDIR CORES
# Needs PDK_ROOT and PYTHON_EXE. The run's console goes to RUNDIR/drc.log. Its exit status is
# not the verdict (the gate counts the lyrdb), but a run that writes no lyrdb fails here.
if {[llength $argv] != 4} { puts stderr "usage: block_drc.tcl GDS TOPCELL RUNDIR CORES"; exit 2 }
lassign $argv gds top rundir cores
foreach v {PDK_ROOT PYTHON_EXE} {
    if {![info exists ::env($v)]} { puts stderr "block_drc: $v is not set"; exit 1 }
}
if {![file readable $gds]} { puts stderr "block_drc: no GDS $gds"; exit 1 }
set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
if {![file readable $deck]} { puts stderr "block_drc: no kit DRC runner $deck"; exit 1 }
file delete -force $rundir
file mkdir $rundir
set rc [catch {exec $::env(PYTHON_EXE) $deck --path=[file normalize $gds] --topcell=$top \
    --run_dir=[file normalize $rundir] --no_density --mp=$cores > [file join $rundir drc.log] 2>@1} err]
set lyrdb [file join $rundir "[file rootname [file tail $gds]]_${top}_full.lyrdb"]
if {![file exists $lyrdb]} {
    puts stderr "block_drc: the kit's DRC wrote no $lyrdb (exit: $err); see [file join $rundir drc.log]"
    exit 1
}
puts "block_drc: [expr {$rc ? {violations reported} : {clean exit}}]; report $lyrdb"
