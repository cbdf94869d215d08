# LVS gate (Swelk specification §6.2; limit §10: match). The runs are `make lvs`'s
# (mk/22_lvs.mk); these cases judge them and run the LVS again on damaged copies (§9).
namespace eval lvs_tests {
    variable B [swelk::test::build]
    variable R [swelk::test::root]
    variable check [file join $R scripts lvs check.tcl]
    variable cells [exec tclsh [file join $R scripts tables cells.tcl]]
    # The cells with devices (logic, latch and tie), which are checked alone; the others in context.
    variable logic [concat {*}[lmap k {logic latch tie} {exec tclsh [file join $R scripts tables cells.tcl] $k}]]

    proc kit_log {c} {
        variable B; variable logic
        return [file join $B lvs $c kit [expr {$c in $logic ? "$c.log" : "${c}_in_context.log"}]]
    }
    # Runs the whole LVS of CELL from the sources in TREE (layout, kit deck, Magic extraction) in
    # DIR, as make does; returns the arguments of scripts/lvs/check.tcl.
    proc run_copy {tree cell dir} {
        variable R; variable logic
        set lay [swelk::test::build_layout $tree $cell [file join $dir layout]]
        set sch [file join $tree cells $cell $cell.cdl]
        if {$cell in $logic} {
            exec tclsh [file join $R scripts lvs kit_lvs.tcl] $lay $sch $cell [file join $dir kit] flat 2>@1
            set log [file join $dir kit $cell.log]
        } else {
            set g [file join $dir gds]; file mkdir $g
            file copy -force [file join [swelk::test::build] gds swinv_1.gds] $lay $g
            exec tclsh [file join $tree scripts lvs context.tcl] $cell $g [file join $dir ctx] 2>@1
            exec tclsh [file join $R scripts lvs kit_lvs.tcl] [file join $dir ctx ${cell}_in_context.gds] \
                [file join $dir ctx ${cell}_in_context.cdl] ${cell}_in_context [file join $dir kit] deep 2>@1
            set log [file join $dir kit ${cell}_in_context.log]
        }
        set here [pwd]; cd [file join $dir layout]
        set ::env(SWELK_CELL) $cell
        catch {exec magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
                   [file join $R scripts lvs magic_ext.tcl] > magic.out 2>@1}
        cd $here
        return [list $cell $log $sch [file join $dir layout $cell.spice]]
    }
}

foreach c $lvs_tests::cells {
    case "LVS: $c matches its hand-written schematic[expr {$c in $lvs_tests::logic ? {} : { (in context: no devices)}}], port order as the layout's" \
        -items [list cell.$c.lvs] [string map [list @C@ $c] {
        gate tclsh $lvs_tests::check @C@ [lvs_tests::kit_log @C@] [file join $lvs_tests::R cells @C@ @C@.cdl] \
            [file join $lvs_tests::B lvs @C@ magic @C@.spice]
    }]
}

case "LVS gate: a missing log fails" {
    must_fail tclsh $lvs_tests::check swinv_1 [swelk::test::work lvs no_such.log] \
        [file join $lvs_tests::R cells swinv_1 swinv_1.cdl] [file join $lvs_tests::B lvs swinv_1 magic swinv_1.spice]
}

case "LVS gate: a log cut short (before its verdict) fails" {
    set d [swelk::test::work lvs]; file mkdir $d
    set f [open [lvs_tests::kit_log swinv_1] r]; set t [read $f]; close $f
    set n [string first "Congratulations" $t]
    if {$n < 0} { error "the real log has no verdict" }
    set f [open [file join $d cut.log] w]; puts -nonewline $f [string range $t 0 $n-1]; close $f
    must_fail tclsh $lvs_tests::check swinv_1 [file join $d cut.log] \
        [file join $lvs_tests::R cells swinv_1 swinv_1.cdl] [file join $lvs_tests::B lvs swinv_1 magic swinv_1.spice]
}

case "LVS gate: a garbled log (verdict line damaged) fails" {
    set d [swelk::test::work lvs]; file mkdir $d
    set f [open [lvs_tests::kit_log swinv_1] r]; set t [read $f]; close $f
    set f [open [file join $d garbled.log] w]; puts -nonewline $f [string map {"Netlists match." "Netl?sts m#tch."} $t]; close $f
    must_fail tclsh $lvs_tests::check swinv_1 [file join $d garbled.log] \
        [file join $lvs_tests::R cells swinv_1 swinv_1.cdl] [file join $lvs_tests::B lvs swinv_1 magic swinv_1.spice]
}

case "LVS gate: a missing layout netlist for the port order fails" {
    must_fail tclsh $lvs_tests::check swinv_1 [lvs_tests::kit_log swinv_1] \
        [file join $lvs_tests::R cells swinv_1 swinv_1.cdl] [swelk::test::work lvs no_such.spice]
}

# Builds a damaged copy (PATCH on the sources), runs its whole LVS, and requires the gate to fail
# on the part named by PATTERN.
proc lvs_tests::fault {dir patch cell pattern} {
    variable B; variable check
    set d [swelk::test::work lvs $dir]
    set tree [swelk::test::copy_tree [file join $d tree]]
    swelk::test::apply_patch $tree $patch
    set out [swelk::test::must_fail tclsh $check {*}[run_copy $tree $cell $d]]
    if {![string match $pattern $out]} { error "failed, but not on what the fault breaks: $out" }
}

case "LVS fault: the only contact of swinv_1's NMOS gate removed is caught" -items {fault.lvs.contact_removed} {
    lvs_tests::fault contact_removed lvs_contact_removed.patch swinv_1 "*don't match*"
}

case "LVS fault: an NMOS W just past the deck's tolerance (0.741 against 0.74 um) is caught by LVS alone" \
    -items {fault.lvs.wl_past_tolerance} {
    lvs_tests::fault w_past_tolerance lvs_w_past_tolerance.patch swinv_1 "*don't match*"
}

case "LVS fault: A and Y swapped in swinv_1's .subckt line are caught by LVS alone" -items {fault.lvs.ports_swapped} {
    lvs_tests::fault ports_swapped lvs_ports_swapped.patch swinv_1 "*PORT ORDER FAIL*"
}

case "LVS fault: swbuf_4's inner node n1 cut between its stages is caught" -items {fault.lvs.inner_node_cut} {
    lvs_tests::fault inner_node_cut inner_node_cut.patch swbuf_4 "*don't match*"
}

case "LVS fault: swtspcn_1's inputs A and B swapped in its layout (A on the lower device of the stack) are caught" \
    -items {fault.lvs.inputs_swapped} {
    lvs_tests::fault inputs_swapped lvs_inputs_swapped.patch swtspcn_1 "*don't match*"
}

case "LVS fault: swfill_2's rails shorted are caught by its in-context LVS" {
    lvs_tests::fault fill_short lvs_fill_rails_shorted.patch swfill_2 "*don't match*"
}
