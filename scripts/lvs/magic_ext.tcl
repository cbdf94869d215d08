# Magic batch script: extracts $SWELK_CELL (the .mag in the current folder) for LVS and writes
# $SWELK_CELL.spice with Magic's ngspice(lvs) style; its .subckt pins follow the port index.
set c $env(SWELK_CELL)
if {[catch {
    load $c
    select top cell
    extract style ngspice(lvs)
    extract all
    ext2spice lvs
    ext2spice -o $c.spice
} err]} { puts stderr "magic_lvs_ext: $c: $err"; exit 1 }
if {![file exists $c.spice]} { puts stderr "magic_lvs_ext: $c: no netlist written"; exit 1 }
quit -noprompt
