# Magic batch script: writes Magic's own LEF abstract of each cell, the raw input of the LEF
# view (scripts/lef/write.tcl normalises it). Run from the run folder:
#   SWELK_CELLS="swinv_1 swtap" SWELK_MAGDIR=$BUILD/cells magic -dnull -noconsole -rcfile $KIT_MAGICRC scripts/lef/magic.tcl
# reads $SWELK_MAGDIR/<cell>/layout/<cell>.mag and writes ./<cell>.lef.
foreach cell $env(SWELK_CELLS) {
    set mag [file join $env(SWELK_MAGDIR) $cell layout $cell.mag]
    if {![file exists $mag]} {
        puts stderr "lef_magic: no layout $mag"
        exit 1
    }
    if {[catch {
        load [file rootname $mag] -silent
        select top cell
        lef write $cell.lef
    } err]} {
        puts stderr "lef_magic: $cell: $err"
        exit 1
    }
    if {![file exists $cell.lef]} {
        puts stderr "lef_magic: $cell: Magic wrote no $cell.lef"
        exit 1
    }
}
quit -noprompt
