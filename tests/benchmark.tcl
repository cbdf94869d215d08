# Benchmark (not a test): build time and test time per cell, and a projection of both to the library
# of the Swelk specification §4 (the 22 cells that items.tsv names) on 8 cores and on 2.
#   tclsh tests/benchmark.tcl ?-results FILE? ?-steps FILE? ?-out FILE?
#     -results  test results with case times (default $BUILD/test-results.tsv). Take them from a
#               run with one job (tclsh tests/run.tcl -j 1): with more, the cases share the cores
#               and their times grow.
#     -steps    build step times measured before (a steps.tsv this script wrote); without it the
#               steps are measured now: every per-cell make target is rebuilt, one at a time with
#               one make job, in the scratch build folder $BUILD/benchmark/build (some minutes).
#     -out      the report (default $BUILD/benchmark/benchmark.md); it is printed as well.
# The model and its assumptions are written into the report.
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::table
set build [file normalize [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]]
set opt [dict create -results [file join $build test-results.tsv] -steps "" -out [file join $build benchmark benchmark.md]]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "benchmark: unknown option $k"; exit 2 }
    dict set opt $k $v
}
proc fail {msg} { puts stderr "benchmark: $msg"; exit 1 }
# A path as the report shows it: relative to the project when it lies inside it.
proc rel {p} {
    global root
    set p [file normalize $p]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}
proc slurp {p} { if {![file readable $p]} { fail "cannot read $p" }; set f [open $p r]; set t [read $f]; close $f; return $t }

# The model's stated assumptions.
set A(seq_devices)  6.0   ;# a sequential cell's device-dependent build work, in units of swinv_1's
set A(mux_devices)  3.0   ;# the same for the two muxes
set A(seq_char)    10.0   ;# a sequential cell's characterization and simulation work per corner, in swinv_1's
set A(mux_char)     3.0   ;# the same for the muxes (three arcs against one)
set A(block)        1.0   ;# the §7 counter block's flow, DRC, LVS and STA, in units of the measured block (rowcells)

set cells [exec tclsh [file join $root scripts tables cells.tcl]]
set logic [exec tclsh [file join $root scripts tables cells.tcl] logic]
set corners [swelk::table::corners]

# --- Build steps ---------------------------------------------------------------------------------
# steps: {step cell seconds}; cell "-" for a step of the whole library.
set steps {}
if {[dict get $opt -steps] ne ""} {
    foreach l [split [string trim [slurp [dict get $opt -steps]]] "\n"] {
        if {[string index $l 0] eq "#"} continue
        if {[llength [split $l "\t"]] != 3} { fail "unparsed steps line: $l" }
        lappend steps [split $l "\t"]
    }
    set steps_from "read from [dict get $opt -steps]"
} else {
    set S [file join $build benchmark build]
    file delete -force $S
    file mkdir $S
    # The time of make reading the Makefile (its $(shell) calls), taken off each step.
    proc make_s {target {dry 0}} {
        global root S
        set t0 [clock milliseconds]
        if {[catch {exec make -C $root -j1 BUILD=$S {*}[expr {$dry ? "-n" : ""}] $target 2>@1} out]} { fail "make $target: [string range $out end-2000 end]" }
        return [expr {([clock milliseconds] - $t0) / 1000.0}]
    }
    proc step {name cell target} {
        global steps idle
        set t [expr {max(0.0, [make_s $target] - $idle)}]
        lappend steps [list $name $cell $t]
        puts stderr [format "benchmark: %-10s %-9s %7.1f s" $name $cell $t]
    }
    set idle [make_s [file join $S gds swtap.gds] 1]
    step layout swtap [file join $S gds swtap.gds]
    foreach c $cells { if {$c ne "swtap"} { step layout $c [file join $S gds $c.gds] } }
    foreach c $cells { step drc $c [file join $S drc $c.done] }
    foreach c $cells { step lvs $c [file join $S lvs $c.done] }
    foreach c $cells { step pex $c [file join $S pex $c ${c}_pex.spice] }
    foreach c $cells { step verilog $c [file join $S verilog $c.v] }
    foreach c $cells { step datasheet $c [file join $S datasheet $c.md] }
    step drc_array - [file join $S drc array.done]
    step xor - [file join $S xor report.txt]
    step lef - [file join $S lef gate.done]
    foreach k $corners {
        set lib [swelk::table::corner $k liberty]
        set t [expr {max(0.0, [make_s [file join $S liberty $lib]] - $idle)}]
        # The characterizer logs each cell's end in whole seconds from its start.
        set prev 0
        foreach l [split [slurp [file join $S char $k.log]] "\n"] {
            if {[regexp "^characterize: $k: (\\S+) done \\((\\d+) s\\)" $l -> c s]} {
                lappend steps [list char_$k $c [expr {$s - $prev}]]
                set prev $s
            }
        }
        lappend steps [list char_$k - [expr {max(0.0, $t - $prev)}]]
        puts stderr [format "benchmark: %-10s %-9s %7.1f s" char_$k all $t]
    }
    step block_flow - [file join $S block flow.done]
    step block_drc - [file join $S block drc.pass]
    step block_lvs - [file join $S block lvs.pass]
    step block_sta - [file join $S block sta.pass]
    file mkdir [file dirname [dict get $opt -out]]
    set f [open [file join [file dirname [dict get $opt -out]] steps.tsv] w]
    puts $f "# build step times (s) measured by tclsh tests/benchmark.tcl at commit [exec git -C $root rev-parse --short=12 HEAD]"
    foreach s $steps { puts $f [join $s "\t"] }
    close $f
    set steps_from "measured now in [rel $S] (make -j1, one target at a time; make's own start, [format %.1f $idle] s, taken off each)"
}
proc stepval {name cell} {
    global steps
    foreach s $steps { if {[lindex $s 0] eq $name && [lindex $s 1] eq $cell} { return [lindex $s 2] } }
    fail "no step $name for $cell"
}
set cellsteps [list layout drc lvs pex verilog datasheet {*}[lmap k $corners { set _ char_$k }]]
set libsteps [list drc_array xor lef {*}[lmap k $corners { set _ char_$k }] block_flow block_drc block_lvs block_sta]

# --- Test cases ----------------------------------------------------------------------------------
# A case concerns a cell when one of its items is cell.<cell>.* (the cell's evidence); other cases
# that name a cell (fault and gate cases on swinv_1 as the specimen) and the rest are library-wide.
set cases {}
foreach l [split [string trim [slurp [dict get $opt -results]]] "\n"] {
    set r [split $l "\t"]
    if {[llength $r] < 6 || ![string is double -strict [lindex $r 5]]} { fail "no case time in the results line: $l (a results file of this runner?)" }
    lassign $r name verdict items reason file t
    if {$verdict ne "pass"} { fail "the case '$name' failed in that run: its time is no measure" }
    lappend cases [list $name $items $t]
}
set ev [dict create]      ;# cell -> kind -> seconds
set named [dict create]   ;# cell -> seconds of the other cases that name it
set libwide 0.0
set longest {0 ""}
foreach c $cases {
    lassign $c name items t
    if {$t > [lindex $longest 0]} { set longest [list $t $name] }
    set mine {}
    foreach id $items {
        if {[regexp {^cell\.([a-z0-9_]+)\.([a-z_]+)$} $id -> cell kind] && $cell ni $mine} {
            lappend mine $cell
            dict set ev $cell $kind [expr {[dict exists $ev $cell $kind] ? [dict get $ev $cell $kind] + $t : $t}]
        }
    }
    if {[llength $mine]} continue
    set libwide [expr {$libwide + $t}]
    foreach cell $cells {
        if {[regexp "\\m$cell\\M" $name]} { dict set named $cell [expr {[dict exists $named $cell] ? [dict get $named $cell] + $t : $t}] }
    }
}
proc evsum {cell} { global ev; set s 0.0; if {[dict exists $ev $cell]} { dict for {k t} [dict get $ev $cell] { set s [expr {$s + $t}] } }; return $s }

# --- The §4 library: its cells and their kinds, from items.tsv -----------------------------------
set items_path [file normalize [file join $root .. shared spec items.tsv]]
if {[info exists env(SWELK_ITEMS)]} { set items_path $env(SWELK_ITEMS) }
set spec [dict create]    ;# cell -> list of evidence kinds
foreach l [lrange [split [string trim [slurp $items_path]] "\n"] 1 end] {
    if {[regexp {^cell\.([a-z0-9_]+)\.([a-z_]+)\t} $l -> cell kind]} { dict lappend spec $cell $kind }
}
proc class {cell} {
    global spec
    set k [dict get $spec $cell]
    if {"dc" in $k} { return plain }
    if {"setup_hold" in $k} { return seq }
    if {[string match *mux* $cell]} { return mux }
    return comb
}
# Measured references: swinv_1 for logic cells, the mean of the tap and fill cells for the others.
set plain [lmap c $cells { expr {$c in $logic ? [continue] : $c} }]
proc mean {l} { if {![llength $l]} { fail "mean of nothing" }; return [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}] }
proc ref_step {name cls} {
    global plain
    if {$cls eq "plain"} { return [mean [lmap c $plain { stepval $name $c }]] }
    return [stepval $name swinv_1]
}
# A step of a new cell: the device-free part (the fill cells' mean) plus the device-dependent part
# (swinv_1's less that) times the class's factor; characterization scales whole.
proc cell_step {name cls} {
    global A
    set base [ref_step $name plain]
    set inv [ref_step $name comb]
    switch -- $cls {
        plain { return $base }
        comb  { set f 1.0 }
        mux   { set f [expr {[string match char_* $name] ? $A(mux_char) : $A(mux_devices)}] }
        seq   { set f [expr {[string match char_* $name] ? $A(seq_char) : $A(seq_devices)}] }
    }
    if {[string match char_* $name]} { return [expr {$inv * $f}] }
    return [expr {$base + max(0.0, $inv - $base) * $f}]
}
# A test kind of a new cell: the measured kind (swinv_1's, or the plain cells' mean); simulation
# kinds scale by the class's characterization factor; kinds not measured yet (setup_hold,
# dynamic_hold) cost what swinv_1's resim cases cost, scaled the same way.
proc cell_test {kind cls} {
    global ev plain A
    set simk {pex_typ pex_slow resim lib_typ lib_slow setup_hold dynamic_hold}
    if {$cls eq "plain"} {
        return [mean [lmap c $plain { expr {[dict exists $ev $c $kind] ? [dict get $ev $c $kind] : 0.0} }]]
    }
    set k [expr {$kind in {setup_hold dynamic_hold} ? "resim" : $kind}]
    set t [expr {[dict exists $ev swinv_1 $k] ? [dict get $ev swinv_1 $k] : 0.0}]
    if {$kind in $simk} {
        set t [expr {$t * ($cls eq "seq" ? $A(seq_char) : ($cls eq "mux" ? $A(mux_char) : 1.0))}]
    }
    return $t
}

# --- Projection ----------------------------------------------------------------------------------
# wall(P) = sum over stages of max(work / P, longest single job). Build stages: 1 layout; 2 DRC,
# LVS, extraction, XOR, LEF, Verilog, datasheets and the block; 3 characterization (it reads the
# extracted netlists), one job a corner, as scripts/liberty/characterize.tcl runs today. Tests: one
# stage, a job a case.
proc wall {jobs P} { if {![llength $jobs]} { return 0.0 }; return [expr {max([tcl::mathop::+ {*}$jobs] / double($P), [tcl::mathfunc::max {*}$jobs])}] }
proc project {cellset} {
    global A corners cells
    set n [llength $cellset]
    set s1 {}; set s2 {}; set s3 {}
    set char [dict create]
    foreach {cell cls} $cellset {
        lappend s1 [cell_step layout $cls]
        foreach st {drc lvs pex verilog datasheet} { lappend s2 [cell_step $st $cls] }
        foreach k $corners { dict set char $k [expr {([dict exists $char $k] ? [dict get $char $k] : 0.0) + [cell_step char_$k $cls]}] }
    }
    set m [expr {[llength $cells] ? double([llength $cellset] / 2) / [llength $cells] : 1.0}]
    # Library-wide steps: XOR and LEF grow with the cells, the array's DRC with the ordered pairs
    # above a single fill cell's run, the block as assumed.
    set fixed [ref_step drc plain]
    set pairs [expr {double($n / 2) ** 2 / ([llength $cells] ** 2)}]
    lappend s2 [expr {$fixed + max(0.0, [stepval drc_array -] - $fixed) * $pairs}]
    lappend s2 [expr {[stepval xor -] * $m}] [expr {[stepval lef -] * $m}]
    lappend s2 [expr {$A(block) * ([stepval block_flow -] + [stepval block_drc -] + [stepval block_lvs -] + [stepval block_sta -])}]
    foreach k $corners { lappend s3 [expr {[dict get $char $k] + [stepval char_$k -]}] }
    return [list $s1 $s2 $s3]
}
proc tests_of {cellset} {
    global spec libwide
    set jobs {}
    foreach {cell cls} $cellset {
        foreach kind [dict get $spec $cell] { lappend jobs [cell_test $kind $cls] }
    }
    return $jobs
}

set proj {}
set now_set {}
foreach c $cells { lappend now_set $c [expr {$c in $logic ? "comb" : "plain"}] }
set lib_set {}
foreach c [dict keys $spec] { lappend lib_set $c [class $c] }

proc fmt {s} { return [format %.0f $s] }
proc mins {s} { return [format "%.1f min" [expr {$s / 60.0}]] }
set commit [exec git -C $root rev-parse --short=12 HEAD]
if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} { append commit " (with uncommitted changes)" }

set o {}
lappend o "# Swelk build and test time per cell, and the §4 library projected" ""
lappend o "Made by \`tclsh tests/benchmark.tcl [join $argv { }]\` at commit $commit, [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]."
lappend o "Build steps: $steps_from. Test case times: [rel [dict get $opt -results]] ([llength $cases] cases)." ""
lappend o "## Build time per cell (s, one job each)" ""
lappend o "| cell | [join $cellsteps { | }] | sum |" "|---|[string repeat ---| [llength $cellsteps]]---|"
foreach c $cells {
    set v [lmap s $cellsteps { stepval $s $c }]
    lappend o "| $c | [join [lmap x $v { format %.1f $x }] { | }] | [format %.1f [tcl::mathop::+ {*}$v]] |"
}
lappend o "" "Library-wide steps (s): [join [lmap s $libsteps { format "%s %.1f" $s [stepval $s -] }] {, }]." ""
lappend o "## Test time per cell (s, sum of case times)" ""
lappend o "| cell | its evidence cases (items cell.<cell>.*) | other cases naming it |" "|---|---|---|"
foreach c $cells {
    lappend o "| $c | [format %.1f [evsum $c]] | [format %.1f [expr {[dict exists $named $c] ? [dict get $named $c] : 0.0}]] |"
}
lappend o "" "Library-wide cases (gates, faults, block; those naming a cell included): [format %.1f $libwide] s. Longest case: [format %.1f [lindex $longest 0]] s ([lindex $longest 1])." ""
lappend o "## Projection" ""
lappend o "Model: wall = sum over stages of max(work / cores, longest single job). Build stages: (1) layout;"
lappend o "(2) DRC, LVS, extraction, Verilog, datasheets, the array DRC, XOR, LEF and the block; (3) characterization,"
lappend o "one job a corner (as scripts/liberty/characterize.tcl runs now). Tests: one stage, a job a case (the runner's"
lappend o "single pool). Assumptions, stated:"
lappend o "- A new cell's layout, DRC, LVS, extraction, Verilog and datasheet step costs the fill cells' mean (the"
lappend o "  device-free part) plus swinv_1's excess over it times a factor: $A(seq_devices) for a sequential cell (items"
lappend o "  setup_hold), $A(mux_devices) for a mux, 1 for the other logic cells; tap and fill cells cost the measured mean."
lappend o "- Characterization and the simulating test kinds (pex, resim, lib, and setup_hold and dynamic_hold, which are"
lappend o "  costed as swinv_1's resim cases) cost swinv_1's times $A(seq_char) for a sequential cell, $A(mux_char) for a mux."
lappend o "- The array DRC grows with the ordered pairs above a single fill cell's run; XOR and LEF with the cells; the §7"
lappend o "  counter block costs $A(block) x the measured block (rowcells). The block's flow runs on 2 cores (BLOCK_CORES) but counts"
lappend o "  as one job here. Library-wide test cases stay as measured; §8 studies, §8.4 noise and §9 patch cases of the new"
lappend o "  cells are not counted (no measure yet)."
lappend o ""
lappend o "| library | cells | build work | build wall, 8 cores | build wall, 2 cores | test work | test wall, 8 cores | test wall, 2 cores |"
lappend o "|---|---|---|---|---|---|---|---|"
foreach {label set} [list "now (measured cells)" $now_set "§4 with the second ring" $lib_set] {
    lassign [project $set] s1 s2 s3
    set work [expr {[tcl::mathop::+ {*}$s1 {*}$s2 {*}$s3]}]
    set b8 [expr {[wall $s1 8] + [wall $s2 8] + [wall $s3 8]}]
    set b2 [expr {[wall $s1 2] + [wall $s2 2] + [wall $s3 2]}]
    set tj [tests_of $set]
    lappend tj $libwide
    set tw [tcl::mathop::+ {*}$tj]
    # The library-wide cases are many short jobs: their longest is the measured longest case.
    set tjobs [lrange $tj 0 end-1]
    set t8 [expr {max($tw / 8.0, max([tcl::mathfunc::max 0 {*}$tjobs], [lindex $longest 0]))}]
    set t2 [expr {max($tw / 2.0, max([tcl::mathfunc::max 0 {*}$tjobs], [lindex $longest 0]))}]
    lappend o "| $label | [expr {[llength $set] / 2}] | [mins $work] | [mins $b8] | [mins $b2] | [mins $tw] | [mins $t8] | [mins $t2] |"
    # The same build with one characterization job a cell and corner (plus each corner's own part).
    set s3c {}
    foreach k $corners {
        foreach {cell cls} $set { lappend s3c [cell_step char_$k $cls] }
        lappend s3c [stepval char_$k -]
    }
    lappend proj [list $label $s3 [expr {[wall $s1 8] + [wall $s2 8] + [wall $s3c 8]}] [expr {[wall $s1 2] + [wall $s2 2] + [wall $s3c 2]}]]
}
lappend o ""
foreach p $proj {
    lassign $p label s3 c8 c2
    lappend o "- $label: the characterization stage is [llength $s3] jobs (one a corner) of [join [lmap x $s3 { mins $x }] { and }]. With one job a cell and corner the build wall would be [mins $c8] on 8 cores and [mins $c2] on 2."
}
set text [join $o "\n"]
file mkdir [file dirname [dict get $opt -out]]
set f [open [dict get $opt -out] w]; puts $f $text; close $f
puts $text
