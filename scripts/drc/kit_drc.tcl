# Runs the kit's KLayout DRC (run_drc.py --no_density) on one layout, in RUNDIR, on one core.
#   tclsh scripts/drc/kit_drc.tcl GDS TOPCELL RUNDIR
# Exit 0 when the run wrote its report RUNDIR/<gds stem>_<topcell>_full.lyrdb (whatever it holds:
# the verdict is scripts/drc/gate.tcl's), 1 when the tool could not run or wrote no report.
lassign $argv gds top rundir
if {$rundir eq ""} { puts stderr "usage: kit_drc.tcl GDS TOPCELL RUNDIR"; exit 1 }
foreach v {PDK_ROOT PYTHON_EXE} {
    if {![info exists env($v)]} { puts stderr "kit_drc: $v is not set"; exit 1 }
}
set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
if {![file exists $deck]} { puts stderr "kit_drc: no $deck"; exit 1 }
if {![file exists $gds]} { puts stderr "kit_drc: no layout $gds"; exit 1 }
set gds [file normalize $gds]
file delete -force $rundir
file mkdir $rundir
set rundir [file normalize $rundir]
# KLayout keeps its own state under KLAYOUT_HOME; keep it in the run folder.
set env(KLAYOUT_HOME) [file join $rundir klayout_home]
file mkdir $env(KLAYOUT_HOME)
catch {exec $env(PYTHON_EXE) $deck --path=$gds --topcell=$top --run_dir=$rundir --no_density --mp=1 \
           > [file join $rundir run_drc.out] 2>@1}
set report [file join $rundir "[file rootname [file tail $gds]]_${top}_full.lyrdb"]
if {![file exists $report]} {
    puts stderr "kit_drc: run_drc.py wrote no report $report (see [file join $rundir run_drc.out])"
    exit 1
}
puts "kit_drc: $top: report $report"
