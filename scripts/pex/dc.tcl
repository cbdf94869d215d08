# The stated DC test of a cell with no logic, tap or fill (Swelk specification, §6.4: "Cells with no
# logic (swtap, swfill_*) get a stated DC test instead").
#
#   tclsh scripts/pex/dc.tcl -cell CELL ?-corners {typ slow}? ?-netlist FILE? ?-run DIR?
#
# For each corner: ngspice runs the extracted netlist (default $BUILD/pex/CELL/CELL_pex.spice) with
# the corner's models, VDD and temperature on the VDD pin and VSS at 0 V (bench/dc_supply.sp) and
# reads the current drawn from VDD. The test: that current is below limit_A.
# The limit and its reason: a tap or fill cell holds no device between its rails, so any DC current
# from VDD to VSS is a fault (a short through a stray path, a stray or leaking device). 1 pA lies
# below the off current of a single minimum sg13_lv_nmos (w 0.15 um, l 0.13 um) at both corners
# (3.1 pA at typ, 23 pA at slow, by this bench; the test plants one to show that it is caught), and
# 1000 times above the 1 fA that the bench's own shunt resistors add (see bench/dc_supply.sp).
# Prints one line a corner; exit 1 when a corner fails or cannot be run (no netlist, ngspice
# failing, a missing measurement), 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]

set limit_A 1e-12

proc main {argv} {
    global limit_A
    set o [bench::opts $argv [dict create cell "" corners [swelk::table::corners] netlist "" run ""]]
    set cell [dict get $o cell]
    if {$cell eq ""} { error "usage: bench_dc.tcl -cell CELL ?-corners LIST? ?-netlist FILE? ?-run DIR?" }
    set kind [swelk::table::cell $cell kind]
    if {$kind ni {tap fill}} { error "$cell is a $kind cell; the DC test is for tap and fill cells" }
    set netlist [dict get $o netlist]
    if {$netlist eq ""} { set netlist [file join [bench::build] pex $cell ${cell}_pex.spice] }
    set run [dict get $o run]
    if {$run eq ""} { set run [file join [bench::build] bench dc $cell] }
    if {![llength [dict get $o corners]]} { error "no corner asked for" }
    set fails 0
    puts "bench_dc: $cell, netlist $netlist, limit [expr {$limit_A * 1e12}] pA drawn from VDD"
    foreach corner [dict get $o corners] {
        set r [bench::dc_supply [file join $run $corner] $corner $cell $netlist]
        set i [dict get $r i_vdd]
        set ok [expr {$i < $limit_A}]
        if {!$ok} { incr fails }
        puts [format "%s %s: VDD %s V, current drawn from VDD %.4g pA, limit %.4g pA" \
                  [expr {$ok ? "PASS" : "FAIL"}] $corner [swelk::table::corner $corner vdd] [expr {$i * 1e12}] [expr {$limit_A * 1e12}]]
    }
    if {$fails} { puts "bench_dc: $fails corner(s) failed"; exit 1 }
    puts "bench_dc: all corners passed"
}

if {[catch {main $argv} err]} {
    puts "bench_dc: ERROR: $err"
    exit 1
}
