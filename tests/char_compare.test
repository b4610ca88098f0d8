package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests char_compare]
source [file join $root char kit_table.tcl]

if {[info exists env(PDK_ROOT)]} {
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
} else {
    set kit /opt/pdk/ihp-sg13g2
}
set typical [lindex [liberty::parse [spice::slurp [file join $root lib twgate_typ_1p20V_25C.lib]]] 0 3]

proc workspace {name header} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    spice::spill [file join $dir header.spice] $header
    spice::spill [file join $dir .spiceinit] [spice::spiceinit [spice::osdi_dir $header]]
    return $dir
}

proc within {measured reference tolerance} {
    expr {abs($measured / $reference - 1.0) <= $tolerance}
}

# switch input capacitance by a second method: small-signal capacitance at
# 25 biases across the swing, averaged over the swing, against Liberty's
# charge over swing from a transient
proc ac_capacitance {cell vdd} {
    set dir [workspace ac_$cell [spice::header $::kit tt $vdd 25]]
    set steps 24
    set lines [list "$cell switch input by ac analysis" ".include header.spice" \
        ".include [file join $::root build extracted $cell.spice]" "vdd vdd 0 $vdd"]
    set names {}
    for {set step 0} {$step <= $steps} {incr step} {
        set bias [expr {$vdd * $step / $steps}]
        lappend lines "vs$step s$step 0 dc $bias ac 1" "x$step s$step vdd vdd 0 $cell"
        lappend names c$step
    }
    lappend lines .control "set num_threads=1" "ac lin 1 1e6 1e6"
    foreach name $names {
        set step [string range $name 1 end]
        lappend lines "let $name = -imag(i(vs$step)) / (2 * pi * 1e6)" "echo \"compare $name = \$&$name\""
    }
    lappend lines .endc .end
    set values [spice::run $dir ac [join $lines \n]\n compare $names "$cell tt ac capacitance"]
    set sum 0.0
    for {set step 0} {$step <= $steps} {incr step} {
        set weight [expr {$step == 0 || $step == $steps ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * [dict get $values c$step]}]
    }
    return [expr {$sum / $steps * 1e12}]
}

# off-state leakage of the schematic's devices on their own, VDDV at 0 V
proc device_leakage {cell fingers vdd} {
    set dir [workspace off_$cell [spice::header $::kit tt $vdd 25]]
    if {![regexp {sg13_hv_pmos m=\d+ (w=\S+ l=\S+)} [spice::slurp [file join $::root cdl $cell.cdl]] -> size]} {
        error "no sg13_hv_pmos in the schematic of $cell"
    }
    set deck [join [list "$cell devices off, drains at 0 V" ".include header.spice" \
        ".options $char::leakage_options" "vdd vdd 0 $vdd" \
        "xm 0 vdd vdd vdd sg13_hv_pmos $size ng=1 m=$fingers" \
        .control "set num_threads=1" op "let off = -i(vdd)" {echo "compare off = $&off"} .endc .end] \n]\n
    set values [spice::run $dir off $deck compare off "$cell tt device leakage"]
    return [expr {[dict get $values off] * $vdd * 1e12}]
}

foreach {index cell fingers} {1 twg_hdrsw_1 4 2 twg_hdrsw_4 16} {
    test header-1.$index "$cell SLEEP capacitance agrees with an ac analysis within 5%" -body {
        set listed [liberty::attribute [liberty::named [liberty::named $typical cell $cell] pin SLEEP] capacitance]
        set second [ac_capacitance $cell 1.2]
        list [within $listed $second 0.05] [format %.2f [expr {$second * 1e3}]]
    } -match glob -result {1 *}

    test header-2.$index "$cell off leakage agrees with its $fingers schematic fingers within 10%" -body {
        set listed [liberty::leakage_when [liberty::named $typical cell $cell] SLEEP]
        set second [device_leakage $cell $fingers 1.2]
        list [within $listed $second 0.10] [format %.3f $second]
    } -match glob -result {1 *}
}

test header-3.1 "twg_hdrsw_4 leaks four times twg_hdrsw_1 when off, within 10%" -body {
    within [liberty::leakage_when [liberty::named $typical cell twg_hdrsw_4] SLEEP] [expr {4 * [liberty::leakage_when [liberty::named $typical cell twg_hdrsw_1] SLEEP]}] 0.10
} -result 1

# the specify rule: rise and fall are cell_rise and cell_fall at 0.0966 ns and
# 0.0234 pF; the two differ, so swapped edges would not match
test specify-1.1 "the committed twg_hvinv_1 model's delays are the rule's table entries" -body {
    set timing [lindex [liberty::groups [liberty::named [liberty::named $typical cell twg_hvinv_1] pin Y] timing] 0 3]
    set rise [specify::entry [liberty::read_table [lindex [liberty::groups $timing cell_rise] 0]] 0.0966 0.0234]
    set fall [specify::entry [liberty::read_table [lindex [liberty::groups $timing cell_fall] 0]] 0.0966 0.0234]
    set model [spice::slurp [file join $root verilog twg_hvinv_1.v]]
    regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} $model -> model_rise model_fall
    list [expr {abs($model_rise - $rise) < 0.0005}] [expr {abs($model_fall - $fall) < 0.0005}] \
        [expr {abs($rise - $fall) > 0.01}]
} -result {1 1 1}

test specify-1.2 "the rule's indices are the second of each grid" -body {
    list [lindex $char::slews $char::specify_slew] [lindex $char::loads $char::specify_load]
} -result {0.0966 0.0234}

# the retention flip-flop, on its extracted netlist
set flop [liberty::named $typical cell twg_rdff_1]
set flop_netlist [file join $root build extracted twg_rdff_1.spice]

# a piecewise-linear source from {time level ...}, levels 0 or 1 of vdd
proc wave {name net points vdd} {
    set values {}
    foreach {time level} $points {
        lappend values $time [expr {$level * $vdd}]
    }
    return "$name $net 0 pwl([join $values])"
}

# D capacitance by a second method: small-signal capacitance at 25 biases
# across the swing with CLK low, averaged over the swing
proc flop_ac_capacitance {vdd} {
    set dir [workspace ac_twg_rdff_1 [spice::header $::kit tt $vdd 25]]
    set steps 24
    set lines [list "twg_rdff_1 D by ac analysis with CLK low" ".include header.spice" ".include $::flop_netlist" \
        "vdd vdd 0 $vdd"]
    set names {}
    for {set step 0} {$step <= $steps} {incr step} {
        set bias [expr {$vdd * $step / $steps}]
        lappend lines "vd$step d$step 0 dc $bias ac 1" "x$step d$step 0 0 0 q$step vdd vdd 0 twg_rdff_1"
        lappend names c$step
    }
    lappend lines .control "set num_threads=1" "ac lin 1 1e6 1e6"
    foreach name $names {
        set step [string range $name 1 end]
        lappend lines "let $name = -imag(i(vd$step)) / (2 * pi * 1e6)" "echo \"compare $name = \$&$name\""
    }
    lappend lines .endc .end
    set values [spice::run $dir ac [join $lines \n]\n compare $names "twg_rdff_1 tt ac capacitance"]
    set sum 0.0
    for {set step 0} {$step <= $steps} {incr step} {
        set weight [expr {$step == 0 || $step == $steps ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * [dict get $values c$step]}]
    }
    return [expr {$sum / $steps * 1e12}]
}

test flop-1.1 "twg_rdff_1 D capacitance agrees with an ac analysis within 10%" -body {
    set listed [liberty::attribute [liberty::named $flop pin D] capacitance]
    set second [flop_ac_capacitance 1.2]
    list [within $listed $second 0.10] [format %.3f [expr {$second * 1e3}]]
} -match glob -result {1 *}

# the setup of each D edge at 0.0186 ns on D and CLK: a transient primes the
# flip-flop by a clock pulse, then D moves the offset before CLK; a run
# passes when Q ends at the new value, never swings back 10% of VDD past
# half, and its CLK to Q delay is at most 10% above the one with D 2 ns early
proc flop_setup_run {dir vdd edge save offset} {
    set ramp 31e-12
    set clock 8e-9
    set end 12e-9
    set old [expr {$edge eq "fall"}]
    set new [expr {1 - $old}]
    set data [expr {$clock - $offset - $ramp / 2}]
    set word [expr {$new ? "rise" : "fall"}]
    set lines [list "twg_rdff_1 setup at 0.0186 ns" ".include header.spice" ".include $::flop_netlist" \
        ".options method=gear reltol=1e-4" "vdd vdd 0 $vdd" \
        [wave vd d [list 0 $old $data $old [expr {$data + $ramp}] $new] $vdd] \
        [wave vc c [list 0 0 1e-9 0 [expr {1e-9 + $ramp}] 1 3e-9 1 [expr {3e-9 + $ramp}] 0 \
            [expr {$clock - $ramp / 2}] 0 [expr {$clock + $ramp / 2}] 1] $vdd] \
        "vs s 0 [expr {$save * $vdd}]" "x1 d c s 0 q vdd vdd 0 twg_rdff_1" "cl q 0 1f" \
        "bh h 0 v=v(q)[expr {$new ? "+" : "-"}][expr {2 * $vdd}]*u(time-11e-9)" \
        .control "set num_threads=1" "tran 1e-13 [expr {$end + 1e-10}] 0 20e-12" \
        "meas tran t when v(h)=[expr {$vdd / 2}] $word=1 td=[expr {$clock - $ramp}]" \
        "meas tran g [expr {$new ? "min" : "max"}] v(q) from=\$&t to=$end" "meas tran e find v(q) at=$end" \
        {echo "compare t = $&t"} {echo "compare g = $&g"} {echo "compare e = $&e"} .endc .end]
    set values [spice::run $dir setup [join $lines \n]\n compare {t g e} "twg_rdff_1 tt setup"]
    set back [expr {$new ? $vdd / 2 - [dict get $values g] : [dict get $values g] - $vdd / 2}]
    list [expr {[dict get $values t] - $clock}] \
        [expr {abs([dict get $values e] - $new * $vdd) <= 0.01 * $vdd && $back <= 0.1 * $vdd}]
}

# for each D edge and SAVE level, whether the cell passes 5 ps after the
# table's value and 10 ps before it
proc flop_setup {vdd} {
    set dir [workspace setup_twg_rdff_1 [spice::header $::kit tt $vdd 25]]
    set verdicts [dict create]
    foreach edge {rise fall} {
        set table [specify::constraint [liberty::read_table [lindex [liberty::groups \
            [kit_table::timing $::flop D setup_rising CLK] ${edge}_constraint] 0]] 0.0186 0.0186]
        foreach save {0 1} {
            lassign [flop_setup_run $dir $vdd $edge $save 2e-9] reference level
            foreach {kind offset} [list after [expr {$table * 1e-9 + 5e-12}] before [expr {$table * 1e-9 - 10e-12}]] {
                lassign [flop_setup_run $dir $vdd $edge $save $offset] delay level
                dict lappend verdicts "$edge $kind" [expr {$level && $delay <= 1.1 * $reference}]
            }
        }
    }
    return $verdicts
}

test flop-2.1 "the setup of each D edge: passing 5 ps after the table's value at both SAVE levels, failing 10 ps before it at one" -body {
    set verdicts [flop_setup 1.2]
    lmap edge {rise fall} {
        list [dict get $verdicts "$edge after"] [expr {0 in [dict get $verdicts "$edge before"]}]
    }
} -result {{{1 1} 1} {{1 1} 1}}

# RESTORE to Q by a second transient: clock a value in, save it, clock the
# other value in with D then low, and restore at 0.0966 ns into 23.4 fF
proc flop_restore {vdd} {
    set dir [workspace restore_twg_rdff_1 [spice::header $::kit tt $vdd 25]]
    set ramp [expr {0.0966e-9 / 0.6}]
    set fast 31e-12
    set lines [list "twg_rdff_1 RESTORE to Q" ".include header.spice" ".include $::flop_netlist" \
        ".options method=gear reltol=1e-4" "vdd vdd 0 $vdd"]
    foreach value {1 0} index {1 2} {
        set other [expr {1 - $value}]
        lappend lines [wave vd$index d$index [list 0 $value 9e-9 $value [expr {9e-9 + $fast}] $other \
                15e-9 $other [expr {15e-9 + $fast}] 0] $vdd] \
            [wave vc$index c$index [list 0 0 1e-9 0 [expr {1e-9 + $fast}] 1 3e-9 1 [expr {3e-9 + $fast}] 0 \
                11e-9 0 [expr {11e-9 + $fast}] 1 13e-9 1 [expr {13e-9 + $fast}] 0] $vdd] \
            [wave vs$index s$index [list 0 0 4e-9 0 [expr {4e-9 + $fast}] 1 8e-9 1 [expr {8e-9 + $fast}] 0] $vdd] \
            [wave vr$index r$index [list 0 0 20e-9 0 [expr {20e-9 + $ramp}] 1] $vdd] \
            "x$index d$index c$index s$index r$index q$index vdd vdd 0 twg_rdff_1" "cl$index q$index 0 23.4f"
    }
    set half [expr {$vdd / 2}]
    lappend lines .control "set num_threads=1" "tran 1e-13 40e-9 0 10e-12" \
        "meas tran rise trig v(r1) val=$half rise=1 targ v(q1) val=$half rise=1 td=19e-9" \
        "meas tran fall trig v(r2) val=$half rise=1 targ v(q2) val=$half fall=1 td=19e-9" \
        {echo "compare rise = $&rise"} {echo "compare fall = $&fall"} .endc .end
    set values [spice::run $dir restore [join $lines \n]\n compare {rise fall} "twg_rdff_1 tt restore"]
    dict map {edge delay} $values {expr {$delay * 1e9}}
}

test flop-3.1 "RESTORE to Q of both edges agrees with a second transient within 5%" -body {
    set timing [kit_table::timing $flop Q combinational RESTORE]
    set second [flop_restore 1.2]
    lmap {kind edge} {cell_rise rise cell_fall fall} {
        set listed [specify::entry [liberty::read_table [lindex [liberty::groups $timing $kind] 0]] 0.0966 0.0234]
        list [within $listed [dict get $second $edge] 0.05] [format %.3f [dict get $second $edge]]
    }
} -match glob -result {{1 *} {1 *}}

test specify-1.3 "the committed twg_rdff_1 model's delays and checks are the rule's table entries" -body {
    set model [spice::slurp [file join $root verilog twg_rdff_1.v]]
    set found {}
    regexp {\(posedge CLK => \(Q : D\)\) = \(([-0-9.]+), ([-0-9.]+)\);} $model -> rise fall
    set arc [kit_table::clock_arc $flop 0.0966 0.0234]
    # a swap shows only if the two entries lie more than twice the tolerance apart
    lappend found [expr {abs($rise * 1e3 - [dict get $arc cell_rise]) < 0.5}] \
        [expr {abs($fall * 1e3 - [dict get $arc cell_fall]) < 0.5}] \
        [expr {abs([dict get $arc cell_rise] - [dict get $arc cell_fall]) > 2 * 0.5}]
    foreach edge {rise fall} word {posedge negedge} {
        regexp "\\\$setuphold \\(posedge CLK, $word D, (\[-0-9.\]+), (\[-0-9.\]+), notifier\\);" $model -> setup hold
        lappend found [expr {abs($setup * 1e3 - [kit_table::constraint $flop setup_rising $edge 0.0186]) < 0.5}] \
            [expr {abs($hold * 1e3 - [kit_table::constraint $flop hold_rising $edge 0.0186]) < 0.5}]
    }
    set found
} -result {1 1 1 1 1 1 1}

cleanupTests
