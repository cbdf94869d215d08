# Checks a cell's datasheet against the Liberty files (Swelk specification, §5: "figures per corner,
# each naming the run that made it"; §4: "sized beside").
#
#   tclsh scripts/datasheet/check.tcl -cell CELL ?-file FILE? ?-libdir DIR? ?-noise FILE? ?-dynhold FILE?
#
# Reads the datasheet (default cells/CELL/datasheet.md) as text and, apart from its writer, reads
# back every figure: each table row's label names its Liberty entry (area, "<pin> input
# capacitance", "<in>-><out> ... (<table>)", "... (cell_leakage_power)"); the Swelk column must equal
# the committed Liberty of the section's corner (liberty/, or DIR with -libdir) and the kit column
# the kit's Liberty, both at the input slew and load that the section states, which must be the
# Swelk reference point (bench/reference.tsv). Equal means equal to the five significant digits that
# the datasheet prints: within half a unit of the fifth digit. Also checked: a section for every
# corner; every figure of the cell present (area, leakage, and for a logic cell each input's
# capacitance, each arc's four timing and two internal-energy tables, and its rising minus falling
# delay); a column for each kit cell of the cell list (swtie has two); each row names runs that
# the Runs section lists with a command and a commit; the function equals the Liberty's; a cell with
# no kit cell says so. Supply noise (§8.4, §4): for a cell with a row in cells/noise.tsv, the
# section's four figures (peak current and charge drawn from VDD, input rising and falling) of the
# cell, of the kit cell that the table names and their ratios equal those of the supply-noise report
# (reports/noise.md, or FILE with -noise) as it prints them, each present once, the report's
# corner, input edge and load lines stated, and the rows' run names the report, its command and the
# commit that the report names; for any other cell the section says that it is not measured and
# holds no figure. A latch (kind latch) has sixteen figures instead (peak current and charge, clock
# rising and falling, in each of the report's four cycles), its clock edge, latch pins, cycles and
# windows lines stated as well, and one line a target (noise.<cell>.peak, .charge) that gives the
# report's greatest ratio, where it lies, the limit and the verdict, in place of "Not judged".
# The report is read here on its own (not with the writer's reader).
# Only the figures are compared, so a datasheet regenerated at another commit still passes.
# A latch (kind latch): its rows name Swelk's pins and the kit's column the kit latch's paired pin,
# which this script pairs itself from the two Liberty latch groups (enable with enable, output with
# output, each data pin with the kit's one data pin), and the datasheet must state each pair ("CLK
# beside GATE"). Its rows: each input's capacitance; the clock's arc, delays and transitions rising
# and falling; each data pin's delay and transition, output rising; each setup_/hold_ constraint
# table of each data pin ("<pin> setup to <clock> falling, <pin> rising (setup_falling
# rise_constraint)"), read at the reference slew on both pins; the clock's min_pulse_width_high and
# _low (the kit's: its min_pulse_width timing group, rise_constraint high and fall_constraint low,
# at the reference slew), area and leakage. A kit figure that the kit's Liberty lacks must read
# "none". The Dynamic hold section (Swelk specification, §5): when the dynamic-hold report
# (reports/dynamic_hold.md, or FILE with -dynhold, read here on its own) measures the cell, its two
# figures (dynamic hold time, lowest clock rate), each with the report's case, as the report prints
# them, the kit's column "none", the report's corner and netlist lines stated, and the rows' run
# naming the report, its command and commit; else the section says it is not measured.
# Exit 1 with the failing checks listed, 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]

proc same {printed exact} {
    if {$exact eq "none" || $printed eq "none"} { return [expr {$exact eq $printed}] }
    if {![string is double -strict $printed]} { return 0 }
    if {$exact == 0} { return [expr {$printed == 0}] }
    # Half a unit of the fifth significant digit.
    set e [expr {floor(log10(abs($exact)))}]
    return [expr {abs($printed - $exact) <= 0.5 * pow(10, $e - 4) * (1 + 1e-9)}]
}

# A latch group's pins: {enable {data pins} output}.
proc latch_of {lc} {
    set g [bench::lib::groups $lc latch]
    if {[llength $g] != 1} { error "Liberty: [llength $g] latch groups in [bench::lib::args $lc]" }
    set g [lindex $g 0]
    set en [string map {"\"" "" " " ""} [bench::lib::attr $g enable]]
    set din [string map {"\"" "" " " "" "(" "" ")" ""} [bench::lib::attr $g data_in]]
    set out {}
    foreach p [bench::lib::groups $lc pin] {
        if {[bench::lib::attr $p direction] eq "output" && [string map {"\"" ""} [bench::lib::attr $p function]] eq [lindex [bench::lib::args $g] 0]} {
            lappend out [lindex [bench::lib::args $p] 0]
        }
    }
    if {[llength $out] != 1} { error "Liberty: [bench::lib::args $lc] has [llength $out] outputs of its latch" }
    return [list $en [split $din &] [lindex $out 0]]
}
# Swelk latch SLC's pins paired with the kit latch KC's: a dict Swelk pin -> kit pin.
proc latch_pairs {slc kc} {
    lassign [latch_of $slc] en data out
    lassign [latch_of $kc] ken kdata kout
    if {[llength $kdata] != 1} { error "the kit latch's data_in has [llength $kdata] pins" }
    set d [dict create $en $ken $out $kout]
    foreach p $data { dict set d $p [lindex $kdata 0] }
    return $d
}
proc linear1 {g x} {
    set i [bench::lib::numbers [bench::lib::attr $g index_1]]
    set v [bench::lib::numbers [join [bench::lib::attr $g values] ,]]
    if {[llength $i] != [llength $v]} { error "Liberty: a one-index table of [llength $v] values for [llength $i] points" }
    for {set k 1} {$k < [llength $i]} {incr k} {
        set a [lindex $i [expr {$k - 1}]]; set b [lindex $i $k]
        if {$x >= $a && $x <= $b} {
            set va [lindex $v [expr {$k - 1}]]
            return [expr {$va + ([lindex $v $k] - $va) * ($x - $a) / ($b - $a)}]
        }
    }
    error "Liberty: $x outside the one-index table [join $i {, }]"
}

# The Liberty value a row's label names, at (slew, load). PAIRS: a latch's Swelk pin -> this cell's
# pin (the kit's), empty for the cell itself; a figure the kit's latch does not have is "none".
proc value_of {lc label slew load {pairs {}}} {
    set P [list apply {{pairs p} { expr {[dict exists $pairs $p] ? [dict get $pairs $p] : $p} }} $pairs]
    if {$label eq "area"} { return [bench::lib::attr $lc area] }
    if {[regexp {^(\w+) input capacitance$} $label -> p]} { return [bench::lib::attr [bench::lib::pin $lc [{*}$P $p]] capacitance] }
    if {[regexp {^(\w+) (setup to|hold after) (\w+) (rising|falling), (\w+) (rising|falling) \(((setup|hold)_(rising|falling)) (rise|fall)_constraint\)$} $label -> p word c cedge p2 dedge tt kind tedge tb]} {
        if {$p2 ne $p || ($word eq "setup to") != ($kind eq "setup") || $cedge ne $tedge || ($dedge eq "rising") != ($tb eq "rise")} {
            error "the label '$label' does not agree with its table"
        }
        set ts {}
        foreach t [bench::lib::groups [bench::lib::pin $lc [{*}$P $p]] timing] {
            if {[bench::lib::attr $t timing_type] eq $tt && [bench::lib::attr $t related_pin] eq [{*}$P $c]} { lappend ts $t }
        }
        if {![llength $ts]} { return none }
        if {[llength $ts] > 1} { error "[llength $ts] $tt groups of [{*}$P $p]" }
        set g [bench::lib::groups [lindex $ts 0] ${tb}_constraint]
        if {![llength $g]} { return none }
        return [bench::lib::lookup [bench::lib::table [lindex $g 0]] $slew $slew]
    }
    if {[regexp {^(\w+) minimum pulse width, (high|low) \(min_pulse_width_(high|low)\)$} $label -> c hl hl2]} {
        if {$hl ne $hl2} { error "the label '$label' does not agree with its attribute" }
        set pg [bench::lib::pin $lc [{*}$P $c]]
        if {[bench::lib::has_attr $pg min_pulse_width_$hl]} { return [bench::lib::attr $pg min_pulse_width_$hl] }
        foreach t [bench::lib::groups $pg timing] {
            if {[bench::lib::has_attr $t timing_type] && [bench::lib::attr $t timing_type] eq "min_pulse_width"} {
                set g [bench::lib::groups $t [expr {$hl eq "high" ? "rise_constraint" : "fall_constraint"}]]
                if {[llength $g]} { return [linear1 [lindex $g 0] $slew] }
            }
        }
        return none
    }
    if {[regexp {^(\w+)->(\w+) .*\((cell_rise|cell_fall|rise_transition|fall_transition)\)$} $label -> a y t]} {
        return [bench::lib::lookup [bench::lib::table [bench::lib::group [bench::lib::timing $lc [{*}$P $y] [{*}$P $a]] $t]] $slew $load]
    }
    if {[regexp {^(\w+)->(\w+) .*\(cell_rise - cell_fall\)$} $label -> a y]} {
        set tm [bench::lib::timing $lc $y $a]
        return [expr {[bench::lib::lookup [bench::lib::table [bench::lib::group $tm cell_rise]] $slew $load]
                      - [bench::lib::lookup [bench::lib::table [bench::lib::group $tm cell_fall]] $slew $load]}]
    }
    if {[regexp {^(\w+)->(\w+) .*\((rise_power|fall_power)\)$} $label -> a y t]} {
        return [bench::lib::lookup [bench::lib::table [bench::lib::group [bench::lib::internal_power $lc $y $a] $t]] $slew $load]
    }
    if {[regexp {^leakage.*\(cell_leakage_power\)$} $label]} { return [bench::lib::attr $lc cell_leakage_power] }
    error "unknown figure '$label'"
}

# The keys that a complete datasheet of this Liberty cell holds.
proc wanted {lc kind} {
    set w {area leakage}
    if {$kind eq "latch"} {
        lassign [latch_of $lc] en data out
        foreach p [list $en {*}$data] { lappend w cap:$p }
        foreach tb {cell_rise cell_fall rise_transition fall_transition} { lappend w $tb:$en:$out }
        foreach d $data {
            foreach tb {cell_rise rise_transition} { lappend w $tb:$d:$out }
            foreach t [bench::lib::groups [bench::lib::pin $lc $d] timing] {
                set tt [bench::lib::attr $t timing_type]
                if {![regexp {^(setup|hold)_(rising|falling)$} $tt]} continue
                foreach tb {rise_constraint fall_constraint} {
                    if {[llength [bench::lib::groups $t $tb]]} { lappend w con:$tt:$tb:$d }
                }
            }
        }
        lappend w mpw:high mpw:low
        return $w
    }
    if {$kind ne "logic"} { return $w }
    foreach pin [bench::lib::groups $lc pin] {
        set p [lindex [bench::lib::args $pin] 0]
        if {[bench::lib::attr $pin direction] eq "input"} { lappend w cap:$p }
        foreach t [bench::lib::groups $pin timing] {
            foreach tb {cell_rise cell_fall rise_transition fall_transition skew} { lappend w $tb:[bench::lib::attr $t related_pin]:$p }
        }
        foreach t [bench::lib::groups $pin internal_power] {
            foreach tb {rise_power fall_power} { lappend w $tb:[bench::lib::attr $t related_pin]:$p }
        }
    }
    return $w
}
proc key_of {label} {
    if {$label eq "area"} { return area }
    if {[regexp {^(\w+) (?:setup to|hold after) \w+ (?:rising|falling), \w+ (?:rising|falling) \(((?:setup|hold)_(?:rising|falling)) ((?:rise|fall)_constraint)\)$} $label -> p tt tb]} { return con:$tt:$tb:$p }
    if {[regexp {^\w+ minimum pulse width, (high|low) \(min_pulse_width_(?:high|low)\)$} $label -> hl]} { return mpw:$hl }
    if {[regexp {^(\w+) input capacitance$} $label -> p]} { return cap:$p }
    if {[regexp {^(\w+)->(\w+) .*\(cell_rise - cell_fall\)$} $label -> a y]} { return skew:$a:$y }
    if {[regexp {^(\w+)->(\w+) .*\((\w+)\)$} $label -> a y t]} { return $t:$a:$y }
    if {[regexp {^leakage.*\(cell_leakage_power\)$} $label]} { return leakage }
    error "unknown figure '$label'"
}

# The supply-noise section (lines BODY) of CELL's datasheet against the report PATH; RUNS: run
# number -> text. Returns the list of failures.
proc noise_section {cell body runs path} {
    set kit ""
    foreach r [swelk::table::records [file join [bench::root] cells noise.tsv]] {
        if {[dict get $r cell] eq $cell} { set kit [dict get $r kit] }
    }
    set text [join $body "\n"]
    set rows [regexp -all -inline -line {^\|.*\|\s*$} $text]
    if {$kit eq ""} {
        set bad {}
        if {![regexp "Not measured: .* has no row for $cell\\M" [join $body " "]]} {
            lappend bad "supply noise: cells/noise.tsv has no row for $cell and the section does not say that it is not measured"
        }
        if {[llength $rows]} { lappend bad "supply noise: $cell has no row in cells/noise.tsv, yet its section holds a table" }
        return $bad
    }
    set rep [bench::readfile $path]
    if {![regexp {Made by make noise \(tclsh scripts/noise/noise\.tcl\) at commit ([0-9a-f]{7,40})} $rep -> commit]} {
        return [list "supply noise: $path names no command and commit"]
    }
    set fig [dict create]; set rat [dict create]
    foreach {- n e pk q} [regexp -all -inline -line {^\| (\S+) \| (rising|falling) \| (\S+) \| (\S+) \|$} $rep] {
        dict set fig $n $e [list $pk $q]
    }
    foreach {- n k e pk q} [regexp -all -inline -line {^\| (\S+) \| (\S+) \| (rising|falling) \| (\S+) \| (\S+) \|$} $rep] {
        dict set rat $n/$k $e [list $pk $q]
    }
    # A latch's rows: per clock edge and cycle ("rising, steady at 1"), and its Targets rows.
    set latch [expr {[swelk::table::cell $cell kind] eq "latch"}]
    set cycles {"switches 0 to 1" "steady at 1" "switches 1 to 0" "steady at 0"}
    set tgt [dict create]
    foreach {- n e q pk ch} [regexp -all -inline -line {^\| (\S+) \| (rising|falling) \| ([a-z01 ]+) \| (\S+) \| (\S+) \|$} $rep] {
        dict set fig $n "$e, $q" [list $pk $ch]
    }
    foreach {- n k e q pk ch} [regexp -all -inline -line {^\| (\S+) \| (\S+) \| (rising|falling) \| ([a-z01 ]+) \| (\S+) \| (\S+) \|$} $rep] {
        dict set rat $n/$k "$e, $q" [list $pk $ch]
    }
    foreach {- it g at lim v} [regexp -all -inline -line {^\| (noise\.\S+) \| \S+ \| \S+ \| (\S+) \| ([^|]+?) \| (\S+) \| (met|missed) \|$} $rep] {
        dict set tgt $it [list $g $at $lim $v]
    }
    set bad {}
    set condre [expr {$latch ? {^- (?:corner|input edge|load|clock edge|latch pins|latch cycles|latch windows): .*$} : {^- (?:corner|input edge|load): .*$}}]
    foreach l [regexp -all -inline -line $condre $rep] {
        if {[lsearch -exact $body $l] < 0} { lappend bad "supply noise: the report's condition '$l' is not stated" }
    }
    if {![regexp "(?n)^\\| figure \\| unit \\| $cell \\| $kit \\| Swelk / kit \\| run \\|$" $text]} {
        lappend bad "supply noise: no table of $cell beside $kit"
    }
    if {$latch} {
        foreach w {peak charge} {
            set it noise.$cell.$w
            if {![dict exists $tgt $it]} { lappend bad "supply noise: the report has no Targets row of $it"; continue }
            lassign [dict get $tgt $it] g at lim v
            set want "- Target $it: greatest ratio $g at clock $at, limit $lim: $v."
            set n [llength [lsearch -all -exact $body $want]]
            if {$n != 1} { lappend bad "supply noise: the target line '$want' appears $n times" }
            if {[llength [lsearch -all -glob $body "- Target $it:*"]] != 1} { lappend bad "supply noise: the section has not one target line of $it" }
        }
    } elseif {![regexp {Not judged} $text]} { lappend bad "supply noise: the section does not say that the ratios are not judged" }
    set seen {}
    foreach l $rows {
        set c [lmap x [split [string trim [string trim $l] |] |] {string trim $x}]
        if {[lindex $c 0] eq "figure" || [string match ---* [lindex $c 0]]} continue
        if {[llength $c] != 6} { lappend bad "supply noise: row with [llength $c] columns, 6 expected: $l"; continue }
        lassign $c label unit sv kv ratio ref
        if {$latch} {
            if {![regexp {^(peak current|charge) drawn from VDD, clock (rising|falling), (.*)$} $label -> what e q] || $q ni $cycles} {
                lappend bad "supply noise: unknown figure '$label'"; continue
            }
            set e "$e, $q"
            set in "clock"
        } elseif {![regexp {^(peak current|charge) drawn from VDD, input (rising|falling)$} $label -> what e]} {
            lappend bad "supply noise: unknown figure '$label'"; continue
        } else {
            set in "input"
        }
        lappend seen $label
        set k [expr {$what eq "peak current" ? 0 : 1}]
        if {$unit ne [lindex {uA fC} $k]} { lappend bad "supply noise: $label in $unit, not [lindex {uA fC} $k]" }
        foreach {who n v} [list $cell $cell $sv "kit $kit" $kit $kv] {
            if {![dict exists $fig $n $e]} { lappend bad "supply noise: the report has no figures of $n, $in $e"; continue }
            set r [lindex [dict get $fig $n $e] $k]
            if {![string is double -strict $v] || ![string is double -strict $r] || $v != $r} {
                lappend bad "supply noise: $who $label: datasheet $v, report $r"
            }
        }
        if {![dict exists $rat $cell/$kit $e]} { lappend bad "supply noise: the report has no ratio of $cell to $kit, $in $e" } else {
            set r [lindex [dict get $rat $cell/$kit $e] $k]
            if {![string is double -strict $ratio] || ![string is double -strict $r] || $ratio != $r} {
                lappend bad "supply noise: ratio $label: datasheet $ratio, report $r"
            }
        }
        if {![regexp {^\[(\d+)\]$} $ref -> rn] || ![dict exists $runs $rn]} {
            lappend bad "supply noise: '$label' names no listed run ($ref)"
        } elseif {![regexp "tclsh scripts/noise/noise\\.tcl\\) at commit $commit\\M" [dict get $runs $rn]]
                  || [string first [file tail $path] [dict get $runs $rn]] < 0} {
            lappend bad "supply noise: run \[$rn\] of '$label' does not name the report [file tail $path], its command and its commit $commit"
        }
    }
    foreach e {rising falling} {
        foreach q [expr {$latch ? $cycles : {{}}}] {
            foreach what {"peak current" charge} {
                set label [expr {$latch ? "$what drawn from VDD, clock $e, $q" : "$what drawn from VDD, input $e"}]
                set n [llength [lsearch -all -exact $seen $label]]
                if {$n != 1} { lappend bad "supply noise: figure '$label' appears $n times" }
            }
        }
    }
    return $bad
}

# The Dynamic hold section (lines BODY) of CELL's datasheet against the report PATH; KITS the kit
# cells (their column must read none); RUNS: run number -> text. Returns the list of failures.
proc dynhold_section {cell kits body runs path} {
    set rep [bench::readfile $path]
    set text [join $body "\n"]
    set rows [regexp -all -inline -line {^\|.*\|\s*$} $text]
    if {![regexp -line {^# Dynamic hold of (\S+)\s*$} $rep -> rcell]} { return [list "dynamic hold: $path names no cell in its title"] }
    if {$rcell ne $cell} {
        set bad {}
        if {![regexp "Not measured: .*measures another cell" [join $body " "]]} { lappend bad "dynamic hold: the report measures $rcell and the section does not say that $cell is not measured" }
        if {[llength $rows]} { lappend bad "dynamic hold: the report measures $rcell, yet the section holds a table" }
        return $bad
    }
    if {![regexp {Made by tclsh scripts/bench/dynamic_hold\.tcl \([^)]*\) at\s+commit ([0-9a-f]{7,40})} $rep -> commit]} {
        return [list "dynamic hold: $path names no command and commit"]
    }
    set bad {}
    foreach key {corner netlist} {
        if {![regexp -line "^- $key: .*\$" $rep l]} { lappend bad "dynamic hold: the report has no $key line"; continue }
        if {[lsearch -exact $body $l] < 0} { lappend bad "dynamic hold: the report's line '$l' is not stated" }
    }
    set figs [dict create]
    foreach {- lab v c} [regexp -all -inline -line {^\| (dynamic hold time \(ns\), the least of the cases|lowest clock rate that follows, 50 % duty \(Hz\)) \| (.+) \| (.+) \|$} $rep] {
        dict set figs $lab [list $v $c]
    }
    set seen {}
    set ncol [expr {5 + [llength $kits]}]
    foreach l $rows {
        set c [lmap x [split [string trim [string trim $l] |] |] {string trim $x}]
        if {[lindex $c 0] eq "figure" || [string match ---* [lindex $c 0]]} continue
        if {[llength $c] != $ncol} { lappend bad "dynamic hold: row with [llength $c] columns, $ncol expected: $l"; continue }
        set label [lindex $c 0]
        switch -- $label {
            "dynamic hold time, the least of the report's cases" { set rl "dynamic hold time (ns), the least of the cases"; set unit ns }
            "lowest clock rate that follows, 50 % duty" { set rl "lowest clock rate that follows, 50 % duty (Hz)"; set unit Hz }
            default { lappend bad "dynamic hold: unknown figure '$label'"; continue }
        }
        lappend seen $label
        if {[lindex $c 1] ne $unit} { lappend bad "dynamic hold: $label in [lindex $c 1], not $unit" }
        if {![dict exists $figs $rl]} { lappend bad "dynamic hold: the report has no figure '$rl'"; continue }
        lassign [dict get $figs $rl] rv rc
        if {[lindex $c 2] ne $rv} { lappend bad "dynamic hold: $label: datasheet [lindex $c 2], report $rv" }
        foreach k $kits kv [lrange $c 3 end-2] {
            if {$kv ne "none"} { lappend bad "dynamic hold: kit $k $label: '$kv', none expected (a static latch)" }
        }
        if {[lindex $c end-1] ne $rc} { lappend bad "dynamic hold: $label: case [lindex $c end-1], report $rc" }
        set ref [lindex $c end]
        if {![regexp {^\[(\d+)\]$} $ref -> rn] || ![dict exists $runs $rn]} {
            lappend bad "dynamic hold: '$label' names no listed run ($ref)"
        } elseif {![regexp "tclsh scripts/bench/dynamic_hold\\.tcl at commit $commit\\M" [dict get $runs $rn]] || [string first [file tail $path] [dict get $runs $rn]] < 0} {
            lappend bad "dynamic hold: run \[$rn\] of '$label' does not name the report [file tail $path], its command and its commit $commit"
        }
    }
    foreach label {"dynamic hold time, the least of the report's cases" "lowest clock rate that follows, 50 % duty"} {
        set n [llength [lsearch -all -exact $seen $label]]
        if {$n != 1} { lappend bad "dynamic hold: figure '$label' appears $n times" }
    }
    return $bad
}

proc main {argv} {
    set o [bench::opts $argv [dict create cell "" file "" libdir "" noise "" dynhold ""]]
    set cell [dict get $o cell]
    if {$cell eq ""} { error "usage: bench_datasheet.tcl -cell CELL ?-file FILE? ?-libdir DIR?" }
    set file [dict get $o file]
    if {$file eq ""} { set file [file join [bench::root] cells $cell datasheet.md] }
    set text [bench::readfile $file]
    set kind [swelk::table::cell $cell kind]
    set kits [swelk::table::cell $cell kit]
    if {$kits eq "none"} { set kits {} }
    set bad {}
    set nfig 0
    # Sections by "## " headings.
    set sections [dict create]
    set cur ""
    foreach l [split $text "\n"] {
        if {[regexp {^## (.*)$} $l -> h]} { set cur [string trim $h]; dict set sections $cur {}; continue }
        if {$cur ne ""} { dict lappend sections $cur $l }
    }
    # Runs: [n] lines with a command and a commit.
    set runs [dict create]
    if {![dict exists $sections Runs]} { lappend bad "no Runs section" } else {
        foreach l [dict get $sections Runs] {
            if {[regexp {^\[(\d+)\] (.*)$} $l -> n r]} {
                if {![regexp {tclsh scripts/\S+\.tcl} $r] || ![regexp {commit} $r]} {
                    lappend bad "run \[$n\] names no command or no commit: $r"
                }
                dict set runs $n $r
            }
        }
    }
    if {![dict exists $sections "Supply noise"]} {
        lappend bad "no supply-noise section"
    } else {
        set npath [expr {[dict get $o noise] ne "" ? [dict get $o noise] : [file join [bench::root] reports noise.md]}]
        foreach b [noise_section $cell [dict get $sections "Supply noise"] $runs $npath] { lappend bad $b }
    }
    if {$kind eq "latch"} {
        if {![dict exists $sections "Dynamic hold"]} {
            lappend bad "no dynamic-hold section"
        } else {
            set dpath [expr {[dict get $o dynhold] ne "" ? [dict get $o dynhold] : [file join [bench::root] reports dynamic_hold.md]}]
            foreach b [dynhold_section $cell $kits [dict get $sections "Dynamic hold"] $runs $dpath] { lappend bad $b }
        }
    }
    if {![llength $kits] && ![regexp {no kit cell} $text]} { lappend bad "the cell has no kit cell and the datasheet does not say so" }
    foreach kit $kits {
        if {![regexp "the kit's $kit\\M" $text]} { lappend bad "the datasheet does not name the kit cell $kit" }
    }
    foreach corner [swelk::table::corners] {
        set name [swelk::table::corner $corner liberty]
        set lpath [file join [expr {[dict get $o libdir] ne "" ? [dict get $o libdir] : [file join [bench::root] liberty]}] $name]
        set lc [bench::lib::cell [bench::lib::read $lpath] $cell]
        set kcs [lmap kit $kits {bench::lib::read_cell [bench::kit_liberty_path $corner] $kit}]
        set kpairs [lmap kc $kcs {expr {$kind eq "latch" ? [latch_pairs $lc $kc] : {}}}]
        if {$kind eq "latch" && $corner eq [lindex [swelk::table::corners] 0]} {
            foreach kit $kits pr $kpairs {
                dict for {sp kp} $pr {
                    if {[string first "$sp beside $kp" [join [split $text "\n"] " "]] < 0} { lappend bad "the datasheet does not say that $sp stands beside the kit's $kp ($kit)" }
                }
            }
        }
        set sec [lsearch -inline -glob [dict keys $sections] "Corner $corner:*"]
        if {$sec eq ""} { lappend bad "no section for corner $corner"; continue }
        set body [dict get $sections $sec]
        set want "Corner $corner: [swelk::table::corner $corner mos], [swelk::table::corner $corner vdd] V, [swelk::table::corner $corner temp] C"
        if {$sec ne $want} { lappend bad "section heading '$sec', expected '$want'" }
        set slew ""; set load ""
        if {$kind in {logic latch}} {
            lassign [bench::refpoint $lc] rs rl
            if {![regexp {Input slew ([0-9.eE+-]+) ns \(20-80 %\), load ([0-9.eE+-]+) pF} [join $body " "] -> slew load]} {
                lappend bad "$corner: the section states no input slew and load"; continue
            }
            if {$slew != $rs || $load != $rl} { lappend bad "$corner: slew $slew ns and load $load pF are not the reference point ($rs ns, $rl pF)" }
        }
        set seen {}
        foreach l $body {
            if {![regexp {^\|(.*)\|\s*$} $l -> row]} continue
            set f {}
            foreach c [split $row "|"] { lappend f [string trim $c] }
            if {[lindex $f 0] in {figure ---} || [string match ---* [lindex $f 0]]} continue
            set ncol [expr {4 + [llength $kits]}]
            if {[llength $f] != $ncol} { lappend bad "$corner: row with [llength $f] columns, $ncol expected: $l"; continue }
            set label [lindex $f 0]
            if {[catch {key_of $label} key]} { lappend bad "$corner: $key"; continue }
            lappend seen $key
            set refs [regexp -all -inline {\[(\d+)\]} [lindex $f end]]
            if {![llength $refs]} { lappend bad "$corner: '$label' names no run" }
            foreach {- n} $refs { if {![dict exists $runs $n]} { lappend bad "$corner: '$label' names run \[$n\], which the Runs section does not list" } }
            if {[catch {value_of $lc $label $slew $load} v]} { lappend bad "$corner: $label: $v"; continue }
            incr nfig
            if {![same [lindex $f 2] $v]} { lappend bad "$corner: $label: datasheet [lindex $f 2], Liberty [bench::g $v]" }
            set col 3
            foreach kit $kits kc $kcs pr $kpairs {
                if {[catch {value_of $kc $label $slew $load $pr} kv]} { lappend bad "$corner: kit $kit $label: $kv"; incr col; continue }
                incr nfig
                if {![same [lindex $f $col] $kv]} { lappend bad "$corner: kit $kit $label: datasheet [lindex $f $col], kit Liberty [expr {$kv eq "none" ? "none (no such figure)" : [bench::g $kv]}]" }
                incr col
            }
        }
        foreach k [wanted $lc $kind] {
            if {$k ni $seen} { lappend bad "$corner: figure $k is missing" }
        }
        foreach k $seen { if {[llength [lsearch -all -exact $seen $k]] > 1} { lappend bad "$corner: figure $k appears twice" } }
    }
    if {$kind in {logic tie latch}} {
        if {![dict exists $sections Function]} { lappend bad "no Function section" } else {
            set lc [bench::lib::cell [bench::lib::read [file join [expr {[dict get $o libdir] ne "" ? [dict get $o libdir] : [file join [bench::root] liberty]}] [swelk::table::corner [lindex [swelk::table::corners] 0] liberty]]] $cell]
            foreach pin [bench::lib::groups $lc pin] {
                if {[bench::lib::has_attr $pin function]} {
                    set fl "[lindex [bench::lib::args $pin] 0] = [bench::lib::attr $pin function]"
                    if {[string first $fl [join [dict get $sections Function] " "]] < 0} { lappend bad "the function '$fl' is not stated" }
                }
            }
        }
    }
    puts "bench_datasheet: $cell, $file: $nfig figures read"
    if {[llength $bad]} {
        foreach b $bad { puts "FAIL $b" }
        exit 1
    }
    puts "bench_datasheet: all figures equal their Liberty files"
}

if {[catch {main $argv} err]} {
    puts "bench_datasheet: ERROR: $err"
    exit 1
}
