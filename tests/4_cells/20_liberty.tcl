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
# Every cell with a Liberty item (logic, latch and tie cells) is in each corner's file, so the
# file's gates are each one's evidence.
foreach corner {typ slow} {
    set items [list corner.$corner]
    foreach c [concat [swelk::table::cellnames logic] [swelk::table::cellnames latch] [swelk::table::cellnames tie]] { lappend items cell.$c.lib_$corner }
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
    # The templates' index_2 lines come first (delay, power, constraint); the fourth is cell_rise's own.
    lt::replace_line $c {^\s*index_2 \(} [list {          index_2 ("0.001, 0.0243, 0.0405, 0.0673, 0.112, 0.187, 0.3117");}] 4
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
    # The templates' index_1 lines come first (delay, power, constraint, a pin's power by its slew);
    # the fifth is cell_rise's own.
    set c [lt::copy typ slew_lo]
    lt::replace_line $c {^\s*index_1 \(} [list {          index_1 ("0.0187, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");}] 5
    set out [lt::check_fails $c]
    lt::expect {[string match "*does not cover*" $out]} "failed for another reason: $out"
    set c [lt::copy typ slew_hi]
    lt::replace_line $c {^\s*index_1 \(} [list {          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.261, 1.262");}] 5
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
    set i [lt::find_line $lines {^\s*index_2 \(} 4]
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

# default_max_transition: the greatest slew every table covers (§2), 1.263 ns; the checker holds
# each file to it (OpenROAD's CTS reads it to characterize its buffer).
case "liberty checker: default_max_transition missing fails" {
    set c [lt::copy slow no_dmt]
    set t [lt::slurp $c]
    if {[regsub {(?n)^\s*default_max_transition : [^;]*;\n} $t "" t] != 1} { error "no default_max_transition line" }
    lt::write $c $t
    set out [lt::check_fails $c]
    lt::expect {[string match "*no default_max_transition*" $out]} "failed for another reason: $out"
}
foreach {v side} {1.2631 above 1.2629 below} {
    case "liberty checker: default_max_transition $v ($side 1.263 ns) fails" [list apply {{v} {
        set c [lt::copy typ dmt_$v]
        set t [lt::slurp $c]
        if {[regsub {(?n)^(\s*default_max_transition : )[^;]*;} $t "\\1$v;" t] != 1} { error "no default_max_transition line" }
        lt::write $c $t
        set out [lt::check_fails $c]
        lt::expect {[string match "*default_max_transition '$v'*" $out]} "failed for another reason: $out"
    }} $v]
}

# ---------------------------------------------------------------------------------------------
# Latches (kind latch: swtspcn_1). Until the committed files hold a latch, the gates' new rules are
# tested on tests/cases/liberty/swtspcn_1_standin_typ.lib: the characterizer's own file of
# swtspcn_1 at typ from the stand-in netlist of its schematic (its header says so), and on damaged
# copies of it made in each case's run folder.
proc lt::latch_file {} { variable root; return [file join $root tests cases liberty swtspcn_1_standin_typ.lib] }
proc lt::latch_copy {tag} {
    variable work
    set dir [file join $work latch_$tag]
    file delete -force $dir
    file mkdir $dir
    set dst [file join $dir [file_of typ]]
    file copy [latch_file] $dst
    return $dst
}
# The lines of the Nth table group TYPE: {first last} line numbers (0-based), its "{" to its "}".
proc lt::group_span {lines re {nth 1}} {
    set i [find_line $lines $re $nth]
    set depth 0
    for {set k $i} {$k < [llength $lines]} {incr k} {
        set l [lindex $lines $k]
        incr depth [regexp -all {\{} $l]
        incr depth -[regexp -all {\}} $l]
        if {$depth == 0} { return [list $i $k] }
    }
    error "group at line $i does not close"
}
# Removes the Nth group whose first line matches RE.
proc lt::remove_group {path re {nth 1}} {
    set lines [split [slurp $path] "\n"]
    lassign [group_span $lines $re $nth] a b
    write $path [join [lreplace $lines $a $b] "\n"]
}
# Rewrites the Nth TYPE table of PATH with indices I1, I2 and the rows M (lists of numbers).
proc lt::set_table {path type i1 i2 m {nth 1}} {
    set lines [split [slurp $path] "\n"]
    lassign [group_span $lines "^\\s*$type \\(" $nth] a b
    regexp {^(\s*)} [lindex $lines $a] -> ind
    set new [list [lindex $lines $a] "$ind  index_1 (\"[join $i1 {, }]\");" "$ind  index_2 (\"[join $i2 {, }]\");" "$ind  values ( \\"]
    set rows {}
    foreach r $m { lappend rows "$ind    \"[join $r {, }]\"" }
    lappend new "[join $rows ", \\\n"] \\" "$ind  );" "$ind\}"
    write $path [join [lreplace $lines $a $b {*}[split [join $new "\n"] "\n"]] "\n"]
}
proc lt::latch_check_fails {path what} {
    set out [check_fails -corner typ $path]
    expect {[string match "*$what*" $out]} "the checker failed for another reason than '$what': $out"
}

case "liberty latch: the stand-in file of swtspcn_1 passes the checker and OpenSTA reads it without warning" {
    lt::check -corner typ [lt::latch_file]
    lt::sta [lt::latch_file]
    set t [lt::slurp [lt::latch_file]]
    foreach want {{latch (IQ,IQN)} {timing_type : setup_falling;} {timing_type : hold_falling;} {timing_type : setup_rising;}
                  {timing_type : hold_rising;} {timing_type : rising_edge;} {min_pulse_width_high : } {min_pulse_width_low : }
                  {lu_table_template (swelk_constraint_3x3)} {clock : true;}} {
        lt::expect {[string first $want $t] >= 0} "the stand-in file holds no '$want'"
    }
}

# The checker's rules of sequential cells, each with a damaged copy that must fail.
case "liberty checker: a constraint table of 2 x 3 or 3 x 2 fails, 3 x 3 passes" {
    set c [lt::latch_copy c3x3]
    lt::set_table $c rise_constraint {0.0186 0.3294 1.263} {0.0186 0.3294 1.263} {{0.1 0.2 0.3} {0.2 0.3 0.4} {0.3 0.4 0.5}}
    lt::check -corner typ $c
    set c [lt::latch_copy c2x3]
    lt::set_table $c rise_constraint {0.0186 1.263} {0.0186 0.3294 1.263} {{0.1 0.2 0.3} {0.3 0.4 0.5}}
    lt::latch_check_fails $c "2 x 3, smaller than 3 x 3"
    set c [lt::latch_copy c3x2]
    lt::set_table $c fall_constraint {0.0186 0.3294 1.263} {0.0186 1.263} {{0.1 0.3} {0.2 0.4} {0.3 0.5}} 2
    lt::latch_check_fails $c "3 x 2, smaller than 3 x 3"
    set c [lt::latch_copy crow]
    lt::set_table $c rise_constraint {0.0186 0.3294 1.263} {0.0186 0.3294 1.263} {{0.1 0.2 0.3} {0.2 0.3} {0.3 0.4 0.5}}
    lt::latch_check_fails $c "row 2 has 2 values, index_2 has 3"
}
foreach {name re repl what} {
    "constraint template's variables swapped"
        {^\s*variable_1 : constrained_pin_transition;} {    variable_1 : related_pin_transition;} "not constrained_pin_transition, related_pin_transition"
    "latch enable on a data pin"
        {^\s*enable : "CLK";} {      enable : "A";} "names A, which is not a clock pin"
    "latch data_in naming a pin the cell lacks"
        {^\s*data_in : } {      data_in : "(A&C)";} "names C, which is not an input pin"
    "latch data_in naming the clock"
        {^\s*data_in : } {      data_in : "(A&CLK)";} "names the clock pin CLK"
    "latch group without enable"
        {^\s*enable : "CLK";} {} "no enable"
    "clock pin's clock attribute false"
        {^\s*clock : true;} {      clock : false;} "clock 'false', not true"
    "min_pulse_width_high of 0"
        {^\s*min_pulse_width_high : } {      min_pulse_width_high : 0;} "min_pulse_width_high '0' is not a positive time"
    "min_pulse_width_low negative"
        {^\s*min_pulse_width_low : } {      min_pulse_width_low : -0.01;} "min_pulse_width_low '-0.01' is not a positive time"
    "min_pulse_width_high missing"
        {^\s*min_pulse_width_high : } {} "clock pin without min_pulse_width_high"
    "setup arc related to a data pin"
        {^\s*related_pin : "CLK";} {        related_pin : "B";} "related to 'B', which is not a clock pin"
    "timing arc related to a pin the cell lacks"
        {^\s*related_pin : "CLK";} {        related_pin : "D";} "related_pin 'D' is no pin of the cell"
    "input pin with a combinational arc"
        {^\s*timing_type : setup_falling;} {        timing_type : combinational;} "is not a setup or hold type"
    "output function naming no pin or latch name"
        {^\s*function : "IQ";} {      function : "IQX";} "names IQX, which no pin or latch group"
} {
    case "liberty checker: $name fails" [list apply {{re repl what} {
        set c [lt::latch_copy [string map {" " _} [string range $what 0 20]]]
        lt::replace_line $c $re [expr {$repl eq "" ? {} : [list $repl]}]
        lt::latch_check_fails $c $what
    }} $re $repl $what]
}
case "liberty checker: a rising_edge arc related to a data pin fails" {
    set c [lt::latch_copy rising_edge]
    set lines [split [lt::slurp $c] "\n"]
    set i [lt::find_line $lines {^\s*timing_type : rising_edge;}]
    lt::expect {[string match {*related_pin : "CLK";*} [lindex $lines [expr {$i - 2}]]]} "the rising_edge arc's related_pin is not two lines above"
    lset lines [expr {$i - 2}] {        related_pin : "A";}
    lt::write $c [join $lines "\n"]
    lt::latch_check_fails $c "timing_type rising_edge related to 'A', which is not a clock pin"
}
case "liberty checker: a latch group with one name fails" {
    set c [lt::latch_copy latch_one_name]
    lt::replace_line $c {^\s*latch \(IQ,IQN\) \{} [list "    latch (IQ) \{"]
    lt::latch_check_fails $c "names 'IQ', not two"
}
case "liberty checker: a missing latch group fails" {
    set c [lt::latch_copy nolatch]
    lt::remove_group $c {^\s*latch \(}
    lt::latch_check_fails $c "no latch group"
}
case "liberty checker: a data pin without a hold arc, or without a setup arc, fails" {
    set c [lt::latch_copy nohold]
    foreach tt {hold_falling hold_rising} {
        set lines [split [lt::slurp $c] "\n"]
        set i [lt::find_line $lines "^\\s*timing_type : $tt;" 2]
        # The timing group that holds it starts two lines above (timing, related_pin, timing_type).
        lt::expect {[string match {*timing () \{*} [lindex $lines [expr {$i - 2}]]]} "no timing group two lines above $tt"
        lassign [lt::group_span $lines {^\s*timing \(\) \{} [llength [lsearch -all -regexp [lrange $lines 0 [expr {$i - 2}]] {^\s*timing \(\) \{}]]] a b
        lt::write $c [join [lreplace $lines $a $b] "\n"]
    }
    lt::latch_check_fails $c "cell swtspcn_1 pin B: no hold arc against a clock pin"
    set c [lt::latch_copy nosetup]
    foreach tt {setup_falling setup_rising} {
        set lines [split [lt::slurp $c] "\n"]
        set i [lt::find_line $lines "^\\s*timing_type : $tt;" 1]
        lassign [lt::group_span $lines {^\s*timing \(\) \{} [llength [lsearch -all -regexp [lrange $lines 0 [expr {$i - 2}]] {^\s*timing \(\) \{}]]] a b
        lt::write $c [join [lreplace $lines $a $b] "\n"]
    }
    lt::latch_check_fails $c "cell swtspcn_1 pin A: no setup arc against a clock pin"
}
# §5: a sequential cell has setup and hold arcs in Liberty. swtspcn_1's committed files at each
# corner: each data pin of its latch group holds setup_falling and hold_falling (rise_constraint)
# and setup_rising and hold_rising (fall_constraint) against the latch's enable, each a 3 x 3
# table of numbers, and the checker passes the file (its cases above fail a missing arc). The
# values themselves are the compare's (committed against regenerated) and the independent bench's
# (tests/4_cells/44_resim_latch_search.tcl).
case "liberty: swtspcn_1's setup and hold arcs at typ and slow, for A and B against CLK, 3 x 3 tables" -items {cell.swtspcn_1.setup_hold} {
    source [file join [swelk::test::root] bench latch.tcl]
    foreach corner {typ slow} {
        set path [lt::committed $corner]
        lt::check $path
        set lc [bench::lib::cell [bench::lib::read $path] swtspcn_1]
        set p [bench::latch::pins $lc]
        lt::expect {[dict get $p clk] eq "CLK" && [lsort [dict get $p data]] eq {A B}} "$corner: latch pins [dict get $p clk] / [dict get $p data]"
        foreach pin [dict get $p data] {
            set seen {}
            foreach t [bench::lib::groups [bench::lib::pin $lc $pin] timing] {
                set tt [bench::lib::attr $t timing_type]
                lt::expect {[bench::lib::attr $t related_pin] eq "CLK"} "$corner $pin $tt: related to [bench::lib::attr $t related_pin]"
                set tb [expr {[string match *_falling $tt] ? "rise_constraint" : "fall_constraint"}]
                lassign [bench::lib::table [bench::lib::group $t $tb]] i1 i2 rows
                lt::expect {[llength $i1] == 3 && [llength $i2] == 3} "$corner $pin $tt $tb: [llength $i1] x [llength $i2]"
                lappend seen $tt
            }
            lt::expect {[lsort $seen] eq {hold_falling hold_rising setup_falling setup_rising}} "$corner $pin: constraint groups {$seen}"
        }
    }
}

case "liberty checker: a setup arc without a constraint table, and a delay table in a setup arc, fail" {
    set c [lt::latch_copy notable]
    lt::remove_group $c {^\s*rise_constraint \(}
    lt::latch_check_fails $c "setup_falling holds no constraint table"
    set c [lt::latch_copy delay_in_setup]
    lt::replace_line $c {^\s*rise_constraint \(swelk_constraint_3x3\) \{} [list "        cell_rise (swelk_constraint_3x3) \{"]
    lt::latch_check_fails $c "a cell_rise table in a timing group of type 'setup_falling'"
}
case "liberty checker: the clock pin's power table by its slew: 4 values, a second index or a load variable fail" {
    set c [lt::latch_copy power4]
    set lines [split [lt::slurp $c] "\n"]
    set i [lt::find_line $lines {^\s*rise_power \(swelk_passive_power_7\) \{}]
    lset lines [expr {$i + 1}] {          index_1 ("0.0186, 0.0966, 0.174, 1.263");}
    lset lines [expr {$i + 2}] {          values ("0.001, 0.002, 0.003, 0.004");}
    lt::write $c [join $lines "\n"]
    lt::latch_check_fails $c "4 values, fewer than 5"
    set c [lt::latch_copy power_idx2]
    lt::replace_line $c {^\s*rise_power \(swelk_passive_power_7\) \{} [list "        rise_power (swelk_passive_power_7) \{" {          index_2 ("0.001, 0.002, 0.003, 0.004, 0.005");}]
    lt::latch_check_fails $c "an input pin's power table with an index_2"
    set c [lt::latch_copy power_var]
    set lines [split [lt::slurp $c] "\n"]
    set i [lt::find_line $lines {^\s*power_lut_template \(swelk_passive_power_7\) \{}]
    lset lines [expr {$i + 1}] {    variable_1 : total_output_net_capacitance;}
    lt::write $c [join $lines "\n"]
    lt::latch_check_fails $c "variables are not input_transition_time alone"
}
case "liberty checker: min_pulse_width on a data pin fails" {
    set c [lt::latch_copy mpw_data]
    set lines [split [lt::slurp $c] "\n"]
    set i [lt::find_line $lines {^\s*pin \(A\) \{}]
    lt::write $c [join [linsert $lines [expr {$i + 1}] {      min_pulse_width_high : 0.1;}] "\n"]
    lt::latch_check_fails $c "min_pulse_width_high on a pin that is not a clock pin"
}

# The compare gate on the new tables and attributes (constraint tables and pulse widths are times:
# 1 % or 0.5 ps).
case "liberty compare: a setup table value halved fails; the same file passes" {
    set c [lt::latch_copy halved]
    lt::compare $c [lt::latch_file]
    set v [lt::table_value $c rise_constraint 2 2]
    lt::expect {abs($v) > 0.002} "setup_falling\[2,2\] = $v ns, too close to 0 for the test"
    lt::set_table_value $c rise_constraint 2 2 [expr {$v / 2.0}]
    set out [lt::compare_fails $c [lt::latch_file]]
    lt::expect {[string match "*rise_constraint*values\\\[2,2\\\]*" $out]} "the gate failed for another reason: $out"
}
foreach {what f verdict} {min_pulse_width_high 1.011 fail min_pulse_width_high 0.989 fail min_pulse_width_high 1.009 pass
                          min_pulse_width_low 0.991 pass min_pulse_width_low 1.011 fail} {
    case "liberty compare: $what at [format %.1f [expr {($f - 1) * 100}]] % [expr {$verdict eq "fail" ? "fails" : "passes"}]" [list apply {{what f verdict} {
        set c [lt::latch_copy "${what}_$f"]
        set v [lt::attr_value $c $what]
        lt::expect {0.01 * $v > 0.0005} "$what = $v ns: its 1 % is not above 0.5 ps"
        lt::set_attr_value $c $what [format %.9g [expr {$v * $f}]]
        if {$verdict eq "fail"} { lt::compare_fails $c [lt::latch_file] } else { lt::compare $c [lt::latch_file] }
    }} $what $f $verdict]
}
foreach {dt verdict} {0.0006 fail -0.0006 fail 0.0004 pass -0.0004 pass} {
    case "liberty compare: a short setup_rising constraint [expr {$dt > 0 ? "+" : ""}][expr {$dt * 1000}] ps off [expr {$verdict eq "fail" ? "fails" : "passes"}]" [list apply {{dt verdict} {
        set c [lt::latch_copy "setup_abs_$dt"]
        # Pin A's setup_rising table: the first fall_constraint; its fast-edges point is short.
        set v [lt::table_value $c fall_constraint 1 1]
        lt::expect {0.01 * abs($v) < 0.0005} "setup_rising\[1,1\] = $v ns: its 1 % is not below 0.5 ps"
        lt::set_table_value $c fall_constraint 1 1 [expr {$v + $dt}]
        if {$verdict eq "fail"} { lt::compare_fails $c [lt::latch_file] } else { lt::compare $c [lt::latch_file] }
    }} $dt $verdict]
}
foreach {f verdict} {1.011 fail 0.989 fail 1.009 pass 0.991 pass} {
    case "liberty compare: a long hold constraint at [format %.1f [expr {($f - 1) * 100}]] % [expr {$verdict eq "fail" ? "fails" : "passes"}]" [list apply {{f verdict} {
        set c [lt::latch_copy "hold_$f"]
        # The hold_falling table of pin A: the second rise_constraint; its last point (slow data and
        # clock edges) is the largest in magnitude.
        set v [lt::table_value $c rise_constraint 3 3 2]
        lt::expect {0.01 * abs($v) > 0.0005} "hold\[3,3\] = $v ns: its 1 % is not above 0.5 ps"
        lt::set_table_value $c rise_constraint 3 3 [expr {$v * $f}] 2
        if {$verdict eq "fail"} { lt::compare_fails $c [lt::latch_file] } else { lt::compare $c [lt::latch_file] }
    }} $f $verdict]
}

# Picking rules of the latches, on unequal inputs in both orders.
case "liberty picking: the minimum pulse width is the greatest of the searched widths, in any order" {
    foreach xs {{0.1 0.2} {0.2 0.1} {0.15 0.3 0.2} {0.3 0.2 0.15} {0.2 0.15 0.3}} {
        set g [swelk::liberty::greatest $xs]
        set want [lindex [lsort -real $xs] end]
        lt::expect {$g == $want} "greatest of {$xs} is $g, not $want"
    }
    lt::expect {[catch {swelk::liberty::greatest {}}]} "greatest of no values did not fail"
}
case "liberty picking: the search returns the passing side of the boundary, passing above or below" {
    set r $swelk::liberty::search_resolution
    # Passing above 0.1372 (a setup or hold, or a pulse width) and passing below it.
    set up [swelk::liberty::boundary {apply {{x} {expr {$x >= 0.1372}}}} 1.0 -1.0 $r]
    lt::expect {$up >= 0.1372 && $up - 0.1372 <= $r} "passing above 0.1372: $up"
    set down [swelk::liberty::boundary {apply {{x} {expr {$x <= 0.1372}}}} -1.0 1.0 $r]
    lt::expect {$down <= 0.1372 && 0.1372 - $down <= $r} "passing below 0.1372: $down"
    # The bracket moves when its ends do not come out as expected: a boundary past either end.
    set far [swelk::liberty::boundary {apply {{x} {expr {$x >= 2.5}}}} 0.2 0.1 $r]
    lt::expect {$far >= 2.5 && $far - 2.5 <= $r} "boundary past the passing end: $far"
    set low [swelk::liberty::boundary {apply {{x} {expr {$x >= -0.7}}}} 0.2 0.1 $r]
    lt::expect {$low >= -0.7 && $low + 0.7 <= $r} "boundary past the failing end: $low"
    # Nothing passes, or everything does: an error, never a value.
    lt::expect {[catch {swelk::liberty::boundary {apply {{x} {expr {0}}}} 0.2 0.1 $r}]} "a search where nothing passes returned a value"
    lt::expect {[catch {swelk::liberty::boundary {apply {{x} {expr {1}}}} 0.2 0.1 $r}]} "a search where everything passes returned a value"
}
case "liberty latch writer: each figure lands on its own edge, pin and level" {
    set m {{1 2 3 4 5} {1 2 3 4 5} {1 2 3 4 5} {1 2 3 4 5} {1 2 3 4 5}}
    set c3 {{0.1 0.2 0.3} {0.1 0.2 0.3} {0.1 0.2 0.3}}
    set d [dict create name x area 1 leakage {CLK&A&B&Q 10 !CLK&!A&!B&!Q 30} clock CLK data {A B} output Q \
        data_in "(A&B)" caps {CLK {0.003 0.004} A {0.001 0.0012} B {0.0015 0.0011}} mpw_high 0.15 mpw_low 0.12 \
        clock_power {rise {1 1 1 1 1 1 1} fall {2 2 2 2 2 2 2}} maxcap 0.5 slews {0.0186 0.1 0.3 0.7 1.263} loads {0.001 0.1 0.2 0.3 0.5}]
    dict set d constraints [dict create A [list setup_falling rise_constraint $c3 hold_falling rise_constraint $c3 \
        setup_rising fall_constraint $c3 hold_rising fall_constraint $c3] B [list setup_falling rise_constraint $c3 \
        hold_falling rise_constraint $c3 setup_rising fall_constraint $c3 hold_rising fall_constraint $c3]]
    set arc [dict create]
    foreach {t k} {cell_rise 1 cell_fall 2 rise_transition 3 fall_transition 4 rise_power 5 fall_power 6} {
        dict set arc $t [lrepeat 5 [lrepeat 5 $k]]
    }
    dict set d clock_arc $arc
    dict set d data_arcs [dict create A [dict create cell_rise [lrepeat 5 [lrepeat 5 7]] rise_transition [lrepeat 5 [lrepeat 5 8]] rise_power [lrepeat 5 [lrepeat 5 9]]] \
        B [dict create cell_rise [lrepeat 5 [lrepeat 5 17]] rise_transition [lrepeat 5 [lrepeat 5 18]] rise_power [lrepeat 5 [lrepeat 5 19]]]]
    set lib [swelk::liberty::parse "library (x) \{\n[swelk::liberty::latch_cell $d]\n\}\n"]
    set cell [lindex [swelk::liberty::children $lib g cell] 0]
    lt::expect {[swelk::liberty::attr $cell cell_leakage_power] == 20} "cell_leakage_power of 10 and 30 is not 20"
    set pins [dict create]
    foreach p [swelk::liberty::children $cell g pin] { dict set pins [lindex $p 2] $p }
    set clk [dict get $pins CLK]
    foreach {k v} {min_pulse_width_high 0.15 min_pulse_width_low 0.12 rise_capacitance 0.003 fall_capacitance 0.004 capacitance 0.0035} {
        lt::expect {[swelk::liberty::attr $clk $k] == $v} "CLK $k is [swelk::liberty::attr $clk $k], not $v"
    }
    foreach {p cr cf} {A 0.001 0.0012 B 0.0015 0.0011} {
        lt::expect {[swelk::liberty::attr [dict get $pins $p] rise_capacitance] == $cr && [swelk::liberty::attr [dict get $pins $p] fall_capacitance] == $cf} "pin $p's capacitances are swapped or moved"
    }
    set ip [lindex [swelk::liberty::children $clk g internal_power] 0]
    foreach {t v} {rise_power 1 fall_power 2} {
        set row [lindex [swelk::liberty::numbers [lindex [swelk::liberty::children [lindex [swelk::liberty::children $ip g $t] 0] c values] 0 2]] 0]
        lt::expect {[lindex $row 0] == $v} "CLK's $t is [lindex $row 0], not $v"
    }
    set q [dict get $pins Q]
    foreach arc [swelk::liberty::children $q g timing] {
        set rp [swelk::liberty::attr $arc related_pin]
        set want [dict get {CLK {cell_rise 1 cell_fall 2 rise_transition 3 fall_transition 4} A {cell_rise 7 rise_transition 8} B {cell_rise 17 rise_transition 18}} $rp]
        set have {}
        foreach g [swelk::liberty::children $arc g] {
            lappend have [lindex $g 1] [lindex [swelk::liberty::numbers [lindex [swelk::liberty::children $g c values] 0 2]] 0 0]
        }
        lt::expect {[lsort -stride 2 $have] eq [lsort -stride 2 $want]} "Q's arc from $rp holds {$have}, not {$want}"
        set tt [expr {$rp eq "CLK" ? "rising_edge non_unate" : "combinational positive_unate"}]
        lt::expect {"[swelk::liberty::attr $arc timing_type] [swelk::liberty::attr $arc timing_sense]" eq $tt} "Q's arc from $rp is not $tt"
    }
}
case "spice: an optional measurement that fails is left out, a required one still fails" {
    set log "qend                =  1.200000e+00\nError: measure  dq  trig(TARG) : out of interval\n .measure tran dq trig v(a) val=0.6 rise=1 targ v(q) val=1.08 rise=last failed!\n"
    set r [swelk::spice::parse_measures $log {qend} 0 {dq}]
    lt::expect {[dict get $r qend] == 1.2 && ![dict exists $r dq]} "parsed $r"
    lt::expect {[catch {swelk::spice::parse_measures $log {qend dq}}]} "a failed required measurement passed"
    lt::expect {[catch {swelk::spice::parse_measures "Error: measure  dx  when : out of interval\n$log" {qend} 0 {dq}}]} "a failed measurement that is not optional passed"
    set r [swelk::spice::parse_measures "qend = 1.2\ndq = 2.5e-10\n" {qend} 0 {dq}]
    lt::expect {[dict get $r dq] == 2.5e-10} "an optional measurement that ran was not read: $r"
}
