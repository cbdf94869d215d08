# Liberty (Swelk specification, §2, §6.6, §9, §10): the committed files against the regenerated ones,
# OpenSTA's read and the project's checker, with their failure cases; the characterizer's picking
# rules on unequal inputs in both orders. Damaged copies are made in the case's run folder from
# the committed files (liberty/) or from the small hand-written files in tests/cases/liberty/.
# The regenerated files ($BUILD/liberty/) come from `make liberty`.
package require swelk::table
package require swelk::spice
package require swelk::liberty

namespace eval lt {
    variable root [swelk::test::root]
    variable build [swelk::test::build]
    variable work [swelk::test::work liberty]
    variable n 0
}

proc lt::file_of {corner} { return [swelk::table::corner $corner liberty] }
proc lt::committed {corner} { variable root; return [file join $root liberty [file_of $corner]] }
proc lt::regen {corner} { variable build; return [file join $build liberty [file_of $corner]] }
proc lt::script {name} { variable root; return [file join $root scripts $name] }

proc lt::slurp {path} { set f [open $path r]; set t [::read $f]; close $f; return $t }
proc lt::write {path text} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $text; close $f; return $path }

# A fresh folder for one case, holding a copy of a corner's committed file (same file name).
proc lt::copy {corner tag} {
    variable work
    set dir [file join $work $tag]
    file delete -force $dir
    file mkdir $dir
    set dst [file join $dir [file_of $corner]]
    file copy [committed $corner] $dst
    return $dst
}

proc lt::compare {c r} { return [swelk::test::gate tclsh [script liberty/compare.tcl] $c $r] }
proc lt::compare_fails {c r} { return [swelk::test::must_fail tclsh [script liberty/compare.tcl] $c $r] }

# Line number (0-based) of the Nth (1-based) line of TEXT's lines matching RE.
proc lt::find_line {lines re {nth 1}} {
    set k 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp $re [lindex $lines $i]]} { if {[incr k] == $nth} { return $i } }
    }
    error "no line $nth matching '$re'"
}

# The line of row ROW (1-based) of the values of the Nth group of TYPE.
proc lt::row_line {lines type row {nth 1}} {
    set g [find_line $lines "^\\s*$type \\(" $nth]
    for {set i $g} {$i < [llength $lines]} {incr i} {
        if {[regexp {^\s*values \( \\$} [lindex $lines $i]]} { return [expr {$i + $row}] }
    }
    error "no values after line $g"
}

# Value ROW, COL of the Nth TYPE table of a file.
proc lt::table_value {path type row col {nth 1}} {
    set lines [split [slurp $path] "\n"]
    set l [lindex $lines [row_line $lines $type $row $nth]]
    regexp {"([^"]*)"} $l -> nums
    return [string trim [lindex [split $nums ,] [expr {$col - 1}]]]
}

# Writes NEW into value ROW, COL of the Nth TYPE table of the file PATH.
proc lt::set_table_value {path type row col new {nth 1}} {
    set lines [split [slurp $path] "\n"]
    set i [row_line $lines $type $row $nth]
    set l [lindex $lines $i]
    regexp {^(\s*)"([^"]*)"(.*)$} $l -> ind nums rest
    set xs [split $nums ,]
    lset xs [expr {$col - 1}] " [format %.9g $new]"
    set xs [lreplace $xs 0 0 [string trim [lindex $xs 0]]]
    lset lines $i "$ind\"[join $xs ,]\"$rest"
    write $path [join $lines "\n"]
}

# Simple attribute NAME (Nth occurrence): its value, or written anew.
proc lt::attr_value {path name {nth 1}} {
    set lines [split [slurp $path] "\n"]
    set i [find_line $lines "^\\s*$name : " $nth]
    regexp {: ([^;]*);} [lindex $lines $i] -> v
    return $v
}
proc lt::set_attr_value {path name new {nth 1}} {
    set lines [split [slurp $path] "\n"]
    set i [find_line $lines "^\\s*$name : " $nth]
    regsub {: [^;]*;} [lindex $lines $i] ": $new;" l
    lset lines $i $l
    write $path [join $lines "\n"]
}

# Replaces the Nth line matching RE with the lines REPL (a list; empty deletes it).
proc lt::replace_line {path re repl {nth 1}} {
    set lines [split [slurp $path] "\n"]
    set i [find_line $lines $re $nth]
    set lines [lreplace $lines $i $i {*}$repl]
    write $path [join $lines "\n"]
}

proc lt::check {args} { return [swelk::test::gate tclsh [script liberty/check.tcl] {*}$args] }
proc lt::check_fails {args} { return [swelk::test::must_fail tclsh [script liberty/check.tcl] {*}$args] }
proc lt::sta {path} { variable work; return [swelk::test::gate tclsh [script liberty/sta.tcl] -run [file join $work sta] $path] }
proc lt::sta_fails {path} { variable work; return [swelk::test::must_fail tclsh [script liberty/sta.tcl] -run [file join $work sta] $path] }

proc lt::expect {cond msg} { if {![uplevel 1 [list expr $cond]]} { error $msg } }

# ---------------------------------------------------------------------------------------------
# Committed against regenerated, OpenSTA and the checker, at each corner.
# Every cell with a Liberty item (logic and tie cells) is in each corner's file, so the file's gates
# are each one's evidence.
foreach corner {typ slow} {
    set items [list corner.$corner]
    foreach c [concat [swelk::table::cellnames logic] [swelk::table::cellnames tie]] { lappend items cell.$c.lib_$corner }
    case "liberty $corner: committed file equals the regenerated one (1 % or 0.5 ps)" -items $items [list apply {{corner} {
        set out [lt::compare [lt::committed $corner] [lt::regen $corner]]
        lt::expect {[string match "*lib_compare: ok*" $out]} "compare gave no verdict: $out"
    }} $corner]
    case "liberty $corner: OpenSTA reads the committed and the regenerated file, no warning" -items $items [list apply {{corner} {
        lt::sta [lt::committed $corner]
        lt::sta [lt::regen $corner]
    }} $corner]
    case "liberty $corner: the checker passes the committed and the regenerated file" -items $items [list apply {{corner} {
        lt::check [lt::committed $corner]
        lt::check [lt::regen $corner]
    }} $corner]
    # The corner's decks: model sections, supply and temperature of tech/corners.tsv, which holds
    # the specification's §2 values.
    case "corner $corner: the characterizer's decks run the corner's models, supply and temperature" -items $items [list apply {{corner} {
        set spec {typ {mos_tt hbt_typ res_typ cap_typ 1.20 25} slow {mos_ss hbt_wcs res_wcs cap_wcs 1.08 125}}
        lassign [dict get $spec $corner] mos hbt res cap vdd temp
        foreach {k v} [list mos $mos hbt $hbt res $res cap $cap vdd $vdd temp $temp rc kit_typical] {
            set got [swelk::table::corner $corner $k]
            lt::expect {$got eq $v} "tech/corners.tsv: $corner $k is $got, the specification's §2 says $v"
        }
        set decks [glob -nocomplain -directory [file join $lt::build char $corner swinv_1] p*_*.sp]
        lt::expect {[llength $decks] >= 25} "[llength $decks] table decks for swinv_1 at $corner (run make liberty)"
        foreach d $decks {
            set t [lt::slurp $d]
            foreach l [list ".lib cornerMOSlv.lib $mos" ".lib cornerHBT.lib $hbt" ".lib cornerRES.lib $res" \
                           ".lib cornerCAP.lib $cap" ".temp $temp" "VDD vdd 0 $vdd"] {
                lt::expect {[string first "\n$l\n" $t] >= 0} "[file tail $d]: no line '$l'"
            }
            lt::expect {[string first "_pex.spice" $t] >= 0} "[file tail $d] does not include the extracted netlist"
        }
        lt::expect {[swelk::liberty::attr [swelk::liberty::parse_file [lt::regen $corner]] nom_voltage] == $vdd} \
            "regenerated file's nom_voltage is not $vdd"
    }} $corner]
}

# ---------------------------------------------------------------------------------------------
# Faults and limits of the compare gate (specification §9, §10).
case "liberty: one cell_rise value halved fails the compare gate" -items {fault.lib.delay_halved} {
    set c [lt::copy typ halved]
    set v [lt::table_value $c cell_rise 4 4]
    lt::set_table_value $c cell_rise 4 4 [expr {$v / 2.0}]
    set out [lt::compare_fails $c [lt::regen typ]]
    lt::expect {[string match "*cell_rise*values\\\[4,4\\\]*" $out]} "the gate failed for another reason: $out"
}

# A non-time figure 1.1 % above and below fails, 0.9 % passes; on a simple attribute and in a table.
foreach {what f verdict} {capacitance 1.011 fail capacitance 0.989 fail capacitance 1.009 pass capacitance 0.991 pass
                          rise_power 1.011 fail rise_power 0.989 fail rise_power 1.009 pass rise_power 0.991 pass} {
    case "liberty: $what at [format %.1f [expr {($f - 1) * 100}]] % of the regenerated value [expr {$verdict eq "fail" ? "fails" : "passes"}]" [list apply {{what f verdict} {
        set c [lt::copy typ "limit_${what}_$f"]
        if {$what eq "capacitance"} {
            set r [lt::attr_value [lt::regen typ] capacitance]
            lt::set_attr_value $c capacitance [format %.9g [expr {$r * $f}]]
        } else {
            set r [lt::table_value [lt::regen typ] $what 3 5]
            lt::set_table_value $c $what 3 5 [expr {$r * $f}]
        }
        if {$verdict eq "fail"} { lt::compare_fails $c [lt::regen typ] } else { lt::compare $c [lt::regen typ] }
    }} $what $f $verdict]
}

# A time figure whose 1 % is below 0.5 ps: 0.6 ps off fails, 0.4 ps passes (each side). One whose
# 1 % is above 0.5 ps: 1.1 % off fails, 0.9 % passes.
foreach {dt verdict} {0.0006 fail -0.0006 fail 0.0004 pass -0.0004 pass} {
    case "liberty: a short cell_fall [expr {$dt > 0 ? "+" : ""}][expr {$dt * 1000}] ps off [expr {$verdict eq "fail" ? "fails" : "passes"}]" [list apply {{dt verdict} {
        set r [lt::table_value [lt::regen typ] cell_fall 1 1]
        lt::expect {0.01 * $r < 0.0005} "cell_fall\[1,1\] = $r ns: its 1 % is not below 0.5 ps"
        set c [lt::copy typ "time_abs_$dt"]
        lt::set_table_value $c cell_fall 1 1 [expr {$r + $dt}]
        if {$verdict eq "fail"} { lt::compare_fails $c [lt::regen typ] } else { lt::compare $c [lt::regen typ] }
    }} $dt $verdict]
}
foreach {f verdict} {1.011 fail 0.989 fail 1.009 pass 0.991 pass} {
    case "liberty: a long rise_transition at [format %.1f [expr {($f - 1) * 100}]] % [expr {$verdict eq "fail" ? "fails" : "passes"}]" [list apply {{f verdict} {
        set r [lt::table_value [lt::regen typ] rise_transition 7 7]
        lt::expect {0.01 * $r > 0.0005} "rise_transition\[7,7\] = $r ns: its 1 % is not above 0.5 ps"
        set c [lt::copy typ "time_rel_$f"]
        lt::set_table_value $c rise_transition 7 7 [expr {$r * $f}]
        if {$verdict eq "fail"} { lt::compare_fails $c [lt::regen typ] } else { lt::compare $c [lt::regen typ] }
    }} $f $verdict]
}

# Over the two corners: one damaged, the other intact, each way.
foreach {bad good} {typ slow slow typ} {
    case "liberty: $bad damaged with $good intact fails the two-corner compare" -items [list corner.$bad] [list apply {{bad good} {
        set dir [file join $lt::work "corners_${bad}_bad"]
        file delete -force $dir
        file mkdir $dir
        foreach c [swelk::table::corners] { file copy [lt::committed $c] [file join $dir [lt::file_of $c]] }
        set p [file join $dir [lt::file_of $bad]]
        lt::set_table_value $p fall_transition 3 3 [expr {[lt::table_value $p fall_transition 3 3] * 1.05}]
        set out [swelk::test::must_fail tclsh [lt::script liberty/compare.tcl] -dirs $dir [file join $lt::build liberty]]
        lt::expect {[regexp "FAIL \[^\n\]*[lt::file_of $bad]" $out]} "the $bad file was not reported: $out"
        lt::expect {[regexp "ok \[^\n\]*[lt::file_of $good]" $out]} "the intact $good file was not passed: $out"
    }} $bad $good]
}

# Structure: a missing attribute, a changed index, a changed word.
case "liberty: a structural change fails the compare gate (attribute removed, index value, word)" {
    set c [lt::copy typ struct_attr]
    lt::replace_line $c {^\s*fall_capacitance : } {}
    lt::compare_fails $c [lt::regen typ]
    set c [lt::copy typ struct_index]
    lt::replace_line $c {^\s*index_2 \(} [list {          index_2 ("0.001, 0.0243, 0.0405, 0.0673, 0.112, 0.187, 0.3117");}] 3
    lt::compare_fails $c [lt::regen typ]
    set c [lt::copy typ struct_word]
    lt::set_attr_value $c timing_sense positive_unate
    lt::compare_fails $c [lt::regen typ]
}

# ---------------------------------------------------------------------------------------------
# Garbled input: every gate fails.
case "liberty: a file cut short fails compare, checker and OpenSTA" {
    set c [lt::copy typ cut]
    set t [lt::slurp $c]
    lt::write $c [string range $t 0 [expr {[string length $t] * 6 / 10}]]
    lt::compare_fails $c [lt::regen typ]
    lt::check_fails $c
    lt::sta_fails $c
}
case "liberty: a missing file fails compare (either side), checker and OpenSTA" {
    set none [file join $lt::work missing [lt::file_of typ]]
    file delete -force [file dirname $none]
    lt::compare_fails $none [lt::regen typ]
    lt::compare_fails [lt::committed typ] $none
    lt::check_fails $none
    lt::sta_fails $none
    file mkdir [file join $lt::work missing]
    swelk::test::must_fail tclsh [lt::script liberty/compare.tcl] -dirs [file join $lt::work missing] [file join $lt::build liberty]
}
case "liberty: a line the parser cannot read fails compare and checker" {
    set c [lt::copy typ unparsed]
    lt::replace_line $c {^\s*pin \(A\) \{} [list "    pin (A) \{" "      this line is not liberty"]
    lt::compare_fails $c [lt::regen typ]
    lt::check_fails $c
}
case "liberty checker: a missing ';' fails" {
    set c [lt::copy typ semicolon]
    set lines [split [lt::slurp $c] "\n"]
    set i [lt::find_line $lines {^\s*rise_capacitance : }]
    lset lines $i [string trimright [lindex $lines $i] ";"]
    lt::write $c [join $lines "\n"]
    set out [lt::check_fails $c]
    lt::expect {[string match "*cannot parse*rise_capacitance*" $out]} "failed for another reason: $out"
}
case "liberty checker: an unknown attribute fails" {
    set c [lt::copy typ unknown]
    lt::replace_line $c {^\s*pin \(A\) \{} [list "    pin (A) \{" "      swelk_drive_strength : 1;"]
    set out [lt::check_fails $c]
    lt::expect {[string match "*unknown attribute 'swelk_drive_strength'*" $out]} "failed for another reason: $out"
}
case "liberty checker: an unbalanced brace fails (one too many, one too few)" {
    set c [lt::copy typ brace_extra]
    lt::replace_line $c {^\s*pin \(A\) \{} [list "    pin (A) \{" "    \}"]
    lt::check_fails $c
    set c [lt::copy typ brace_short]
    set lines [split [lt::slurp $c] "\n"]
    set i [lt::find_line $lines {^\s*voltage_name : VSS;}]
    lt::write $c [join [lreplace $lines [expr {$i + 1}] [expr {$i + 1}]] "\n"]
    lt::check_fails $c
}
case "liberty OpenSTA gate: a table with a bad row fails" {
    set c [lt::copy typ badrow]
    set lines [split [lt::slurp $c] "\n"]
    set i [lt::row_line $lines cell_rise 3]
    regexp {^(\s*)"([^"]*)"(.*)$} [lindex $lines $i] -> ind nums rest
    lset lines $i "$ind\"[join [lrange [split $nums ,] 0 end-1] ,]\"$rest"
    lt::write $c [join $lines "\n"]
    lt::sta_fails $c
    set out [lt::check_fails $c]
    lt::expect {[string match "*row 3 has 6 values*" $out]} "the checker failed for another reason: $out"
}

# ---------------------------------------------------------------------------------------------
# The checker's limits, each just past and at the limit.
case "liberty checker: a table of 4 x 5 fails, 5 x 5 passes (hand-written cases)" {
    set cases [file join $lt::root tests cases liberty]
    lt::check -corner typ [file join $cases small_5x5.lib]
    set out [lt::check_fails -corner typ [file join $cases small_4x5.lib]]
    lt::expect {[string match "*4 x 5, smaller than 5 x 5*" $out]} "failed for another reason: $out"
}
case "liberty checker: a slew index from 0.0187 ns, or up to 1.262 ns only, fails" {
    # The template's index lines come first (delay, then power); the third is cell_rise's own.
    set c [lt::copy typ slew_lo]
    lt::replace_line $c {^\s*index_1 \(} [list {          index_1 ("0.0187, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");}] 3
    set out [lt::check_fails $c]
    lt::expect {[string match "*does not cover*" $out]} "failed for another reason: $out"
    set c [lt::copy typ slew_hi]
    lt::replace_line $c {^\s*index_1 \(} [list {          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.261, 1.262");}] 3
    set out [lt::check_fails $c]
    lt::expect {[string match "*does not cover*" $out]} "failed for another reason: $out"
}
case "liberty checker: a load index short of max_capacitance, or from above 0.001 pF, fails" {
    set c [lt::copy typ load_hi]
    set mc [lt::attr_value $c max_capacitance]
    lt::set_attr_value $c max_capacitance [format %.9g [expr {$mc * 1.0001}]]
    set out [lt::check_fails $c]
    lt::expect {[string match "*below max_capacitance*" $out]} "failed for another reason: $out"
    set c [lt::copy typ load_lo]
    set lines [split [lt::slurp $c] "\n"]
    set i [lt::find_line $lines {^\s*index_2 \(} 3]
    regsub {"0.001,} [lindex $lines $i] {"0.0011,} l
    lset lines $i $l
    lt::write $c [join $lines "\n"]
    set out [lt::check_fails $c]
    lt::expect {[string match "*starts at 0.0011*" $out]} "failed for another reason: $out"
}
case "liberty checker: units, thresholds, load unit and corner voltage other than the kit's or the corner's fail" {
    foreach {name val} {time_unit {"1ps"} leakage_power_unit {"1nW"} slew_lower_threshold_pct_rise 10
                        slew_upper_threshold_pct_fall 90 input_threshold_pct_rise 40 slew_derate_from_library 0.5
                        nom_voltage 1.08 delay_model generic_cmos} {
        set c [lt::copy typ "unit_$name"]
        lt::set_attr_value $c $name $val
        lt::check_fails $c
    }
    set c [lt::copy typ unit_load]
    lt::replace_line $c {^\s*capacitive_load_unit } [list {  capacitive_load_unit (1,ff);}]
    lt::check_fails $c
}

# ---------------------------------------------------------------------------------------------
# Picking rules on unequal inputs, both orders.
case "liberty picking: the worse of rise and fall transitions is the greater, in both orders" {
    lt::expect {[swelk::liberty::worst_transition 0.2 0.5] == 0.5} "worst_transition 0.2 0.5 is not 0.5"
    lt::expect {[swelk::liberty::worst_transition 0.5 0.2] == 0.5} "worst_transition 0.5 0.2 is not 0.5"
}
case "liberty picking: max_capacitance is where the slower edge reaches 1.263 ns, rise or fall slower" {
    set target $swelk::liberty::max_cap_slew
    # Linear model transitions: the slower edge reaches the target at the smaller load.
    foreach {name sim} {rise_slower {apply {{c} {list [expr {0.01 + 4.0 * $c}] [expr {0.01 + 3.0 * $c}]}}}
                        fall_slower {apply {{c} {list [expr {0.01 + 3.0 * $c}] [expr {0.01 + 4.0 * $c}]}}}} {
        set mc [swelk::liberty::find_maxcap $sim]
        set want [expr {($target - 0.01) / 4.0}]
        lt::expect {abs($mc - $want) <= 1e-3 * $want} "$name: max_capacitance $mc pF, the slower edge reaches $target ns at $want pF"
    }
}
case "liberty picking: leakage and capacitance are means, the rise and fall figures stay on their edges" {
    set m [list {0.1 0.2 0.3 0.4 0.5} {0.1 0.2 0.3 0.4 0.5} {0.1 0.2 0.3 0.4 0.5} {0.1 0.2 0.3 0.4 0.5} {0.1 0.2 0.3 0.4 0.5}]
    foreach {cr cf l0 l1} {0.002 0.004 40 80 0.004 0.002 80 40} {
        set d [dict create name x input A output Y function "!A" sense negative_unate area 1 \
            leakage [list "!A&Y" $l0 "A&!Y" $l1] cap_rise $cr cap_fall $cf maxcap 0.5 \
            slews {0.0186 0.1 0.3 0.7 1.263} loads {0.001 0.1 0.2 0.3 0.5}]
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set d $t $m }
        set txt "library (x) \{\n[swelk::liberty::arc_cell $d]\n\}\n"
        set lib [swelk::liberty::parse $txt]
        set cell [lindex [swelk::liberty::children $lib g cell] 0]
        foreach p [swelk::liberty::children $cell g pin] { if {[lindex $p 2] eq "A"} { set pin $p } }
        lt::expect {[swelk::liberty::attr $cell cell_leakage_power] == 60} "cell_leakage_power of $l0 and $l1 is not their mean 60"
        lt::expect {[swelk::liberty::attr $pin capacitance] == 0.003} "capacitance of $cr and $cf is not their mean 0.003"
        lt::expect {[swelk::liberty::attr $pin rise_capacitance] == $cr} "rise_capacitance is not the rise figure $cr"
        lt::expect {[swelk::liberty::attr $pin fall_capacitance] == $cf} "fall_capacitance is not the fall figure $cf"
    }
    lt::expect {[swelk::liberty::mean {1 3}] == 2 && [swelk::liberty::mean {3 1}] == 2} "mean of 1 and 3 is not 2"
}
case "liberty picking: internal energy subtracts the load's half C V^2 from the mean supply charge" {
    # Rise: 10 fC from VDD, 1 fC into VSS, 5 fF load at 1.2 V: 1.2 * 5.5 fC - 0.5 * 5 fF * 1.44 V^2.
    set e [swelk::liberty::internal_energy 0.010 0.001 0.005 1.2]
    lt::expect {abs($e - (1.2 * 0.0055 - 0.5 * 0.005 * 1.44)) < 1e-12} "internal energy $e pJ"
    # Fall: the charges swap supplies; the same figure.
    set e2 [swelk::liberty::internal_energy 0.001 0.010 0.005 1.2]
    lt::expect {abs($e - $e2) < 1e-12} "internal energy differs when VDD and VSS charges swap: $e, $e2"
}
case "spice: a failed or missing measurement is an error, never a zero" {
    set log "tpd                 =  4.282978e-11 targ=  2.583298e-10 trig=  2.155000e-10\n"
    lt::expect {[dict get [swelk::spice::parse_measures $log {tpd}] tpd] == 4.282978e-11} "tpd not read"
    lt::expect {[catch {swelk::spice::parse_measures $log {tpd tpr}}]} "a missing measurement passed"
    lt::expect {[catch {swelk::spice::parse_measures "$log .measure tran tpr trig v(a) val=0.6 rise=3 failed!\n" {tpd}}]} "a failed measurement passed"
    lt::expect {[catch {swelk::spice::parse_measures "Error: measure  tpr  :  out of interval\n$log" {tpd}}]} "an ngspice error passed"
    lt::expect {[catch {swelk::spice::parse_measures "tpd = failed\n" {tpd}}]} "a non-number passed"
    lt::expect {[catch {swelk::spice::parse_measures "Warning: Dynamic gmin stepping failed\n$log" {tpd}}]} "a failed gmin stepping passed without the fallback"
    lt::expect {[catch {swelk::spice::parse_measures "Warning: Dynamic gmin stepping failed\n$log" {tpd} 1}]} "a failed gmin stepping passed without a finished transient operating point"
}

# ---------------------------------------------------------------------------------------------
# Extraction (specification §6.4): scripts/pex/extract.tcl fails on a missing layout and on a pin order
# that differs from the hand-written schematic's. Runs in its own build folder, in the case's run folder.
proc lt::pex_in {build cell} {
    set old [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : ""}]
    set ::env(BUILD) $build
    set ::env(SWELK_MAGIC) "magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]"
    set rc [catch {exec tclsh [script pex/extract.tcl] $cell 2>@1} out]
    if {$old eq ""} { unset ::env(BUILD) } else { set ::env(BUILD) $old }
    return [list $rc $out]
}
case "pex: the extracted swinv_1 netlist exists with the schematic's pin order" {
    set p [file join $lt::build pex swinv_1 swinv_1_pex.spice]
    lt::expect {[file exists $p]} "no $p (run make pex)"
    set pins [swelk::spice::subckt_pins $p swinv_1]
    set want [swelk::spice::subckt_pins [file join $lt::root cells swinv_1 swinv_1.cdl] swinv_1]
    lt::expect {$pins eq $want} "pins {$pins}, schematic {$want}"
}
case "pex: a missing layout fails, and ports A and Y swapped in the layout fail the pin-order check" {
    set b [file join $lt::work pexbuild]
    file delete -force $b
    lassign [lt::pex_in $b swinv_1] rc out
    lt::expect {$rc != 0 && [string match "*no layout*" $out]} "a missing layout: rc $rc: $out"
    set d [file join $b cells swinv_1 layout]
    file mkdir $d
    set t [lt::slurp [file join $lt::build cells swinv_1 layout swinv_1.mag]]
    set t [string map {"port 1 nsew signal input" "port 2 nsew signal input" "port 2 nsew signal output" "port 1 nsew signal output"} $t]
    lt::write [file join $d swinv_1.mag] $t
    lassign [lt::pex_in $b swinv_1] rc out
    lt::expect {$rc != 0 && [string match "*differs from the schematic*" $out]} "ports swapped: rc $rc: $out"
}
