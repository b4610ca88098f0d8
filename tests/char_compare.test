package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests char_compare]
source [file join $root char char.tcl]
source [file join $root char liberty.tcl]
source [file join $root char specify.tcl]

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
    set deck [join [list "$cell devices off, drains at 0 V" ".include header.spice" \
        ".options $char::leakage_options" "vdd vdd 0 $vdd" \
        "xm 0 vdd vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=$fingers" \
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

cleanupTests
