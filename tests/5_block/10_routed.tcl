# The routed block, rowcells (Swelk specification, §7): its gates re-judged on the reports of this
# build's one flow run (make block writes them under build/block; nothing is re-run here), the Swelk
# site and tracks in OpenROAD (§3), and every cell of the list that stands in the routed result.
source [file join [swelk::test::root] tests cases drc helpers.tcl]
namespace eval block_tests {
    variable R [swelk::test::root]
    variable B [swelk::test::build]
    variable D [file join $B block]
    variable block rowcells
    variable res [file join $D orfs results swelk $block base]
    lappend ::auto_path [file join $R lib tcl]
    package require swelk::table
    proc S {name} { variable R; return [file join $R scripts $name] }
    proc need {path} { if {![file exists $path]} { error "no $path (run make block first)" }; return $path }
    # The block's DRC report.
    proc lyrdb {} { variable D; variable block; return [need [file join $D drc 6_final_${block}_full.lyrdb]] }
    proc slurp {path} { need $path; set f [open $path r]; set t [read $f]; close $f; return $t }
    # Microns to DEF database units.
    proc dbu {um units} { return [expr {round($um * $units)}] }
    # The routed DEF: units, rows, tracks and components.
    proc def {} {
        variable res
        set t [slurp [file join $res 6_final.def]]
        if {![regexp {UNITS DISTANCE MICRONS (\d+) ;} $t - units]} { error "6_final.def has no UNITS" }
        set rows {}
        foreach {- name site x y orient n} [regexp -all -inline -line {^ROW (\S+) (\S+) (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP \d+ 0 ;} $t] {
            lappend rows [list $name $site $x $y $orient $n]
        }
        set tracks {}
        foreach {- dir start n step layer} [regexp -all -inline -line {^TRACKS ([XY]) (-?\d+) DO (\d+) STEP (\d+) LAYER (\S+) ;} $t] {
            dict set tracks "$layer $dir" [list $start $n $step]
        }
        if {![regexp {(?s)\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} $t - comps]} { error "6_final.def has no COMPONENTS" }
        set cells {}
        foreach {- inst master status x y orient} [regexp -all -inline {\n\s*- (\S+) (\S+)\s*(?:\+ SOURCE \S+\s*)?\+ (PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)} $comps] {
            lappend cells [list $inst $master $status $x $y $orient]
        }
        return [dict create units $units rows $rows tracks $tracks cells $cells]
    }
    # The routed netlist (6_final.v, logic and tie cells only): instance -> {master {pin net ...}},
    # and under the key "" the nets of the output ports.
    proc verilog {} {
        variable res
        set t [slurp [file join $res 6_final.v]]
        if {![regexp {endmodule\s*$} $t]} { error "6_final.v is cut short" }
        set outs {}
        foreach {- hi lo name} [regexp -all -inline -line {^ output (?:\[(\d+):(\d+)\] )?(\S+);} $t] {
            if {$hi eq ""} { lappend outs $name; continue }
            for {set i $lo} {$i <= $hi} {incr i} { lappend outs "$name\[$i\]" }
        }
        if {![llength $outs]} { error "6_final.v declares no output port" }
        set insts [dict create "" $outs]
        foreach {- master inst body} [regexp -all -inline {\n (\w+) (\\?\S+) ?\(([^;]*)\);} $t] {
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] { lappend pins $pin [string trim $net] }
            dict set insts [string trimleft $inst \\] [list $master $pins]
        }
        return $insts
    }
    # The LVS netlist (<block>.cdl, every cell with its fill and tap cells): instance -> master.
    proc cdl {} {
        variable D; variable block
        set t [slurp [file join $D $block.cdl]]
        # Continuation lines (write_cdl breaks long instance lines with "+") joined first.
        regsub -all {\n\+} $t " " t
        set insts [dict create]
        foreach {- inst master} [regexp -all -inline -line {^X(\S+)\s.*\s(\S+)\s*$} $t] { dict set insts $inst $master }
        return $insts
    }
}

case "Block: routed rowcells, kit DRC (run_drc.py --no_density) has zero errors, the deck run whole" {
    gate tclsh [block_tests::S drc/gate.tcl] [block_tests::lyrdb] $block_tests::block
}
case "Block: the DRC report lists exactly the deck's committed rule categories, each described as the list does (the rule values that ran), data-dependent ones aside" {
    puts "      [drccase::exact_categories [block_tests::lyrdb]] categories"
}
case "Block: routed rowcells, kit LVS (deep) matches the routed netlist" {
    gate tclsh [block_tests::S block/lvs_gate.tcl] [block_tests::need [file join $block_tests::D lvs 6_final.log]]
}
case "Block: routed rowcells, setup and hold slack >= 0 at typ and at slow (specification §10)" {
    set out [gate tclsh [block_tests::S block/sta_gate.tcl] [block_tests::need [file join $block_tests::D sta.rpt]]]
    foreach c [swelk::table::corners] { foreach s {setup hold} {
        if {![regexp "STA $c +$s +worst slack" $out]} { error "no $s result at $c: $out" }
    } }
    puts "      [join [split $out \n] "\n      "]"
}
case "Block: the SPEF comes from OpenRCX with the kit's typical rules" {
    set log [block_tests::slurp [file join $block_tests::D orfs logs swelk $block_tests::block base 6_report.log]]
    set rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech librelane openrcx IHP_rcx_patterns.rules]
    if {[string first "Reading extraction model file $rules" $log] < 0} { error "6_report.log does not show OpenRCX reading $rules" }
    if {![regexp {RCX-0045\] Extract (\d+) nets} $log - n] || $n == 0} { error "OpenRCX extracted no net" }
    block_tests::need [file join $block_tests::res 6_final.spef]
}

case "Block: OpenROAD rows on SITE swelk_site and tracks on the template grid" -items {template.openroad_site} {
    set site [swelk::table::t site_name]
    # The SITE in the tech LEF the flow read.
    set lef [block_tests::slurp [file join $block_tests::D platform swelk_tech.lef]]
    if {![regexp "(?s)\nSITE $site\n.*?SIZE (\\S+) BY (\\S+) ;\nEND $site" $lef - w h]} { error "the flow's tech LEF has no SITE $site" }
    if {$w != [swelk::table::t site_width] || $h != [swelk::table::t row_height]} { error "SITE $site is $w x $h" }
    set d [block_tests::def]
    set u [dict get $d units]
    set rh [block_tests::dbu [swelk::table::t row_height] $u]
    set sw [block_tests::dbu [swelk::table::t site_width] $u]
    set hp [block_tests::dbu [swelk::table::t htrack_pitch] $u]
    set ho [block_tests::dbu [swelk::table::t htrack_offset] $u]
    set vp [block_tests::dbu [swelk::table::t vtrack_pitch] $u]
    set vo [block_tests::dbu [swelk::table::t vtrack_offset] $u]
    set nt [swelk::table::t htrack_count]
    if {![llength [dict get $d rows]]} { error "no ROW in the routed DEF" }
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        foreach dir {X Y} { if {![dict exists [dict get $d tracks] "$layer $dir"]} { error "no $dir tracks on $layer" } }
        lassign [dict get [dict get $d tracks] "$layer Y"] ys yn ystep
        lassign [dict get [dict get $d tracks] "$layer X"] xs xn xstep
        if {$ystep != $hp || $xstep != $vp} { error "$layer track pitches $xstep/$ystep" }
        foreach r [dict get $d rows] {
            lassign $r name rsite x y orient n
            if {$rsite ne $site} { error "row $name is on site $rsite" }
            # The horizontal tracks inside this row: htrack_count of them at y + offset + k x pitch.
            set inside 0
            for {set k 0} {$k < $yn} {incr k} {
                set ty [expr {$ys + $k * $ystep}]
                if {$ty > $y && $ty < $y + $rh} {
                    if {($ty - $y - $ho) % $hp != 0} { error "row $name: $layer track at $ty is off the template grid" }
                    incr inside
                }
            }
            if {$inside != $nt} { error "row $name holds $inside $layer tracks, the template has $nt" }
            if {($x + $vo - $xs) % $vp != 0} { error "row $name: $layer X tracks not at the site centres" }
        }
    }
}

# Every cell of the list that stands in the routed block: its instances are placed on a row, on the
# site grid, in the row's orientation (or its mirror); each is in the LVS netlist as the same cell,
# and a logic or tie cell's instance is in the routed netlist (6_final.v) with an output on a net
# that something reads; and the routed block's gates pass.
foreach cell [swelk::table::cellnames] {
    case "Block: $cell placed and routed in rowcells" -items [list cell.$cell.routed] [list apply {{cell} {
        set d [block_tests::def]
        set rows [dict create]
        foreach r [dict get $d rows] { lassign $r name site x y orient n; dict set rows $y [list $x $orient $n] }
        set sw [block_tests::dbu [swelk::table::t site_width] [dict get $d units]]
        set n 0
        foreach c [dict get $d cells] {
            lassign $c inst master status x y orient
            if {$master ne $cell} continue
            incr n
            if {![dict exists $rows $y]} { error "$inst is not on a row (y $y)" }
            lassign [dict get $rows $y] rx rorient rn
            if {($x - $rx) % $sw != 0 || $x < $rx || $x >= $rx + $rn * $sw} { error "$inst is off the site grid (x $x)" }
            set ok [expr {$rorient eq "N" ? {N FN} : {FS S}}]
            if {$orient ni $ok} { error "$inst is $orient on a $rorient row" }
        }
        if {$n == 0} { error "no instance of $cell in the routed block" }
        # The same instances in the LVS netlist and, for a cell with outputs, the routed netlist.
        set cdl [block_tests::cdl]
        set kind [swelk::table::cell $cell kind]
        set v [expr {$kind in {logic tie latch} ? [block_tests::verilog] : {}}]
        # Nets read by an instance input (any pin but the cells' outputs Y, X, HI, LO and Q) or that
        # are output ports.
        set outpins {Y X HI LO Q}
        set read {}
        dict for {i mp} $v { if {$i ne ""} { foreach {pin net} [lindex $mp 1] { if {$pin ni $outpins} { lappend read $net } } } }
        if {[dict size $v]} { lappend read {*}[dict get $v ""] }
        foreach c [dict get $d cells] {
            lassign $c inst master
            if {$master ne $cell} continue
            if {![dict exists $cdl $inst] || [dict get $cdl $inst] ne $cell} { error "$inst is not a $cell in the LVS netlist" }
            if {$kind ni {logic tie latch}} continue
            if {![dict exists $v $inst] || [lindex [dict get $v $inst] 0] ne $cell} { error "$inst is not a $cell in the routed netlist" }
            # CTS's dummy loads (clkload<n>) balance the clock tree: their outputs drive nothing by
            # design.
            if {[string match clkload* $inst]} continue
            set used 0
            foreach {pin net} [lindex [dict get $v $inst] 1] {
                if {$pin in $outpins && $net in $read} { set used 1 }
            }
            if {!$used} { error "$inst ($cell) drives nothing in the routed netlist" }
        }
        gate tclsh [block_tests::S drc/gate.tcl] [block_tests::lyrdb] $block_tests::block
        foreach {g f} {block/lvs_gate.tcl {lvs 6_final.log} block/sta_gate.tcl sta.rpt} {
            gate tclsh [block_tests::S $g] [block_tests::need [file join $block_tests::D {*}$f]]
        }
        puts "      $n instance(s) of $cell placed on the rows, in the LVS netlist[expr {$kind in {logic tie latch} ? { and in the routed netlist, driving a load} : {}}]"
    }} $cell]
}

case "Block: every instance of the routed block is a cell of the Swelk cell list (no kit cell)" {
    set names [swelk::table::cellnames]
    set n 0
    foreach c [dict get [block_tests::def] cells] {
        incr n
        if {[lindex $c 1] ni $names} { error "instance [lindex $c 0] is a [lindex $c 1], not a Swelk cell" }
    }
    if {$n == 0} { error "the routed DEF has no instance" }
    # The LVS netlist's subcircuits are the cells' own, hand-written.
    set cdl [block_tests::slurp [file join $block_tests::D $block_tests::block.cdl]]
    foreach {- s} [regexp -all -inline -line -nocase {^\.SUBCKT\s+(\S+)} $cdl] {
        if {$s ni $names && $s ne $block_tests::block} { error "the LVS netlist defines $s, not a Swelk cell" }
    }
}
