package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests nand3]
source [file join $root study nand3.tcl]

proc workspace {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc case {name} {
    spice::slurp [file join $::cases $name]
}

# exit code and output of a Tcl script run as its own process
proc run {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# run script with environment variables set, or unset where the value is {}
proc with_env {settings script} {
    set saved {}
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
        } else {
            lappend saved $name {}
        }
        if {$value eq {}} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name value} $saved {
            if {$value eq {}} {
                unset -nocomplain ::env($name)
            } else {
                set ::env($name) $value
            }
        }
    }
}

proc close_to {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

set eight {48.1 34.3 31.1 31.2 34.0 29.4 29.1 135.1}
set arcs {a_rise 110 a_fall 61 b_rise 132 b_fall 69 c_rise 149 c_fall 76}

# vectors
foreach {index vector bits} {1 0 000 2 1 001 3 4 100 4 6 110 5 7 111} {
    test bits-1.$index "vector $vector is ABC $bits" -body {
        nand3::bits $vector
    } -result $bits
}

foreach {index vector} {1 8 2 -1 3 1.0 4 {}} {
    test bits-2.$index "vector '$vector' is refused" -body {
        nand3::bits $vector
    } -returnCodes error -result "nand3: vector '$vector' is not between 0 and 7"
}

# argmin and ties
test argmin-1.1 "least first" -body {
    nand3::argmin {1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0}
} -result {0 1}

test argmin-1.2 "least last" -body {
    nand3::argmin {8.0 7.0 6.0 5.0 4.0 3.0 2.0 1.0}
} -result {7 1}

test argmin-1.3 "least in the middle of a measured set" -body {
    nand3::argmin $eight
} -result {6 1}

test argmin-2.1 "a second vector within the resolution after the least is a tie" -body {
    nand3::argmin {5.0 1.0 3.0 1.0009 4.0 6.0 7.0 8.0}
} -result {1 2}

test argmin-2.2 "a second vector within the resolution before the least is a tie" -body {
    nand3::argmin {5.0 1.0009 3.0 1.0 4.0 6.0 7.0 8.0}
} -result {3 2}

test argmin-2.3 "just past the resolution is no tie" -body {
    nand3::argmin {5.0 1.0 3.0 1.0011 4.0 6.0 7.0 8.0}
} -result {1 1}

test argmin-2.4 "exactly equal values give the lower index" -body {
    nand3::argmin {5.0 2.0 3.0 2.0 4.0 6.0 7.0 8.0}
} -result {1 2}

test argmin-2.5 "all equal" -body {
    nand3::argmin {3.0 3.0 3.0 3.0 3.0 3.0 3.0 3.0}
} -result {0 8}

foreach {index values} {1 {1.0 0.0 2.0} 2 {1.0 -2.0} 3 {1.0 nan} 4 {1.0 abc}} {
    test argmin-3.$index "'$values' has a value that is not a positive number" -body {
        nand3::argmin $values
    } -returnCodes error -match glob -result "nand3: value * is not a positive finite number"
}

test argmin-3.5 "no values" -body {
    nand3::argmin {}
} -returnCodes error -result "nand3: least of no values"

# leakage
test currents-1.1 "amperes become picoamperes" -body {
    nand3::currents {1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 8e-13}
} -match glob -result {1.0* 2.0* 3.0* 4.0* 5.0* 6.0* 7.0* 0.8*}

test currents-2.1 "seven vectors" -body {
    nand3::currents {1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12}
} -returnCodes error -result "nand3: 7 leakage currents, expected exactly 8"

test currents-2.2 "nine vectors" -body {
    nand3::currents {1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 8e-12 9e-12}
} -returnCodes error -result "nand3: 9 leakage currents, expected exactly 8"

test currents-2.3 "a zero current" -body {
    nand3::currents {1e-12 2e-12 0 4e-12 5e-12 6e-12 7e-12 8e-12}
} -returnCodes error -result "nand3: leakage current of vector 2 '0' is not a positive finite number"

test currents-2.4 "a current the wrong way" -body {
    nand3::currents {1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 -1e-18}
} -returnCodes error -result "nand3: leakage current of vector 7 '-1e-18' is not a positive finite number"

test currents-2.5 "an infinite current" -body {
    nand3::currents {1e-12 2e-12 3e-12 Inf 5e-12 6e-12 7e-12 8e-12}
} -returnCodes error -result "nand3: leakage current of vector 3 'Inf' is not a positive finite number"

test currents-2.6 "the smallest positive current passes" -body {
    lindex [nand3::currents {1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 1e-300}] 7
} -result 1e-288

test leakage-1.1 "sum is the supply times every current" -body {
    close_to [nand3::leakage_sum 1.2 $eight] [expr {1.2 * 372.3}]
} -result 1

test leakage-1.2 "sum of seven currents" -body {
    nand3::leakage_sum 1.2 [lrange $eight 0 6]
} -returnCodes error -result "nand3: 7 leakage currents, expected exactly 8"

test leakage-1.3 "a zero supply" -body {
    nand3::leakage_sum 0 $eight
} -returnCodes error -result "nand3: supply '0' is not a positive finite number"

test mean-1.1 "mean" -body {
    close_to [spice::mean nand3 $eight] [expr {372.3 / 8}]
} -result 1

test mean-1.2 "mean of nothing" -body {
    spice::mean nand3 {}
} -returnCodes error -result "nand3: mean of no values"

# delays
test delay-1.1 "a delay just inside its window" -body {
    nand3::delay a_rise 19.999e-9 20e-9
} -result 19999.0

test delay-1.2 "a delay equal to its window" -body {
    nand3::delay a_rise 20e-9 20e-9
} -returnCodes error -result "nand3: delay of arc a_rise is 20 ns, not shorter than its window of 20 ns"

test delay-1.3 "a zero delay" -body {
    nand3::delay b_fall 0 20e-9
} -returnCodes error -result "nand3: delay of arc b_fall '0' is not a positive finite number"

test delay-1.4 "a negative delay" -body {
    nand3::delay c_rise -1e-12 20e-9
} -returnCodes error -result "nand3: delay of arc c_rise '-1e-12' is not a positive finite number"

test worst-1.1 "worst arc first" -body {
    nand3::worst_delay {a_rise 200 a_fall 61 b_rise 132 b_fall 69 c_rise 149 c_fall 76}
} -result {a_rise 200.0}

test worst-1.2 "worst arc last" -body {
    nand3::worst_delay {a_rise 110 a_fall 61 b_rise 132 b_fall 69 c_rise 149 c_fall 176}
} -result {c_fall 176.0}

test worst-1.3 "exactly equal delays give the first arc" -body {
    nand3::worst_delay {a_rise 149 a_fall 61 b_rise 132 b_fall 69 c_rise 149 c_fall 76}
} -result {a_rise 149.0}

test worst-2.1 "five arcs" -body {
    nand3::worst_delay {a_rise 110 a_fall 61 b_rise 132 b_fall 69 c_rise 149}
} -returnCodes error -result "nand3: delays of 5 arcs, expected exactly 6"

test worst-2.2 "seven arcs" -body {
    nand3::worst_delay [concat $arcs d_rise 1]
} -returnCodes error -result "nand3: delays of 7 arcs, expected exactly 6"

test worst-2.3 "six arcs with one unknown" -body {
    nand3::worst_delay {a_rise 110 a_fall 61 b_rise 132 b_fall 69 c_rise 149 d_fall 76}
} -returnCodes error -result "nand3: no delay for arc c_fall"

test worst-2.4 "a zero delay" -body {
    nand3::worst_delay {a_rise 110 a_fall 0 b_rise 132 b_fall 69 c_rise 149 c_fall 76}
} -returnCodes error -result "nand3: delay of arc a_fall '0' is not a positive finite number"

test worst-2.5 "not pairs" -body {
    nand3::worst_delay {a_rise 110 a_fall}
} -returnCodes error -match glob -result "nand3: delays * are not pairs of arc and value"

test level-1.1 "a high start just above the bound" -body {
    nand3::level a start 1.081 1.2
} -result 1.081

test level-1.2 "a high start just below the bound" -body {
    nand3::level a start 1.079 1.2
} -returnCodes error -result "nand3: with input a toggling, Y is 1.079 V at the start, not high"

test level-1.3 "a high end just below the bound" -body {
    nand3::level c end 1.079 1.2
} -returnCodes error -result "nand3: with input c toggling, Y is 1.079 V at the end, not high"

test level-1.4 "a low middle just above the bound" -body {
    nand3::level b middle 0.121 1.2
} -returnCodes error -result "nand3: with input b toggling, Y is 0.121 V before the falling edge, not low"

test level-1.5 "a low middle just below the bound" -body {
    nand3::level b middle 0.119 1.2
} -result 0.119

# power delay product
test pdp-1.1 "1000 pW for 100 ps is 100 zJ" -body {
    nand3::pdp 1000 100
} -result 100.0

test pdp-1.2 "zero delay" -body {
    nand3::pdp 1000 0
} -returnCodes error -result "nand3: delay '0' is not a positive finite number"

test pdp-1.3 "zero leakage" -body {
    nand3::pdp 0 100
} -returnCodes error -result "nand3: leakage power '0' is not a positive finite number"

# netlists and header
test subckt-1.1 "a plain cell" -body {
    nand3::subckt [case nand3_plain.spice]
} -result {nand3_base_lv {A B C Y VDD VSS}}

test subckt-1.2 "a gated cell" -body {
    nand3::subckt [case nand3_gated.spice]
} -result {nand3_sleep_lv {A B C SLEEP SLEEP_B Y VDD VSS}}

test subckt-1.3 "two subcircuits fail" -body {
    nand3::subckt [case nand3_plain.spice][case nand3_gated.spice]
} -returnCodes error -result "nand3: expected exactly one subcircuit in the netlist, found 2"

test subckt-1.4 "no subcircuit fails" -body {
    nand3::subckt "* nothing"
} -returnCodes error -result "nand3: expected exactly one subcircuit in the netlist, found 0"

test subckt-1.5 "a missing port fails" -body {
    nand3::subckt ".subckt nand3_x A B Y VDD VSS\n.ends"
} -returnCodes error -match glob -result "nand3: subcircuit nand3_x has ports 'A B Y VDD VSS', not those*"

# decks
test deck-1.1 "leakage vectors in the port order, sleep devices off" -body {
    set deck [nand3::leakage_deck nand3_sleep_lv {A B C SLEEP SLEEP_B Y VDD VSS} h.spice n.spice 1.2]
    list [regexp -all -inline -line {^x[0-9].*$} $deck] [regexp -line {^\.options gmin=1e-18 abstol=1e-18$} $deck]
} -result {{{x0 lo lo lo hi lo y0 vdd0 0 nand3_sleep_lv} {x1 lo lo hi hi lo y1 vdd1 0 nand3_sleep_lv} {x2 lo hi lo hi lo y2 vdd2 0 nand3_sleep_lv} {x3 lo hi hi hi lo y3 vdd3 0 nand3_sleep_lv} {x4 hi lo lo hi lo y4 vdd4 0 nand3_sleep_lv} {x5 hi lo hi hi lo y5 vdd5 0 nand3_sleep_lv} {x6 hi hi lo hi lo y6 vdd6 0 nand3_sleep_lv} {x7 hi hi hi hi lo y7 vdd7 0 nand3_sleep_lv}} 1}

test deck-1.2 "delay instances toggle one input each, sleep devices on" -body {
    set deck [nand3::delay_deck nand3_sleep_lv {A B C SLEEP SLEEP_B Y VDD VSS} h.spice n.spice 1.2]
    regexp -all -inline -line {^x[a-c] .*$} $deck
} -result {{xa in_a hi hi lo hi y_a vdd 0 nand3_sleep_lv} {xb hi in_b hi lo hi y_b vdd 0 nand3_sleep_lv} {xc hi hi in_c lo hi y_c vdd 0 nand3_sleep_lv}}

test deck-1.3 "the input ramp is 50 ps each way and the load 5 fF" -body {
    set deck [nand3::delay_deck nand3_base_lv {A B C Y VDD VSS} h.spice n.spice 1.2]
    list [regexp -inline -line {^va .*$} $deck] [regexp -inline -line {^cload_a .*$} $deck]
} -result {{{va in_a 0 pwl(0 0 1e-10 0 1.5e-10 1.2 2.01e-08 1.2 2.015e-08 0)}} {{cload_a y_a 0 5e-15}}}

test deck-1.4 "the deck runs on one thread" -body {
    set deck [nand3::delay_deck nand3_base_lv {A B C Y VDD VSS} h.spice n.spice 1.2]
    regexp -line {^set num_threads=1$} $deck
} -result 1

test deck-1.5 "a port without a net fails" -body {
    nand3::instance x1 nand3_x {A B C Q} {A a B b C c}
} -returnCodes error -result "nand3: no net for port Q of nand3_x"

# figures
test figures-1.1 "leakage figures" -body {
    set values [spice::results [case nand3_leakage.log] nand3 [nand3::leakage_names]]
    set figures [nand3::leakage_figures 1.2 $values]
    list [close_to [dict get $figures leak_sum_pw] [expr {1.2 * 371.7}]] \
        [close_to [dict get $figures leak_mean_pw] [expr {1.2 * 371.7 / 8}]] \
        [dict get $figures argmin] [dict get $figures argmin_ties]
} -result {1 1 6 1}

test figures-1.2 "delay figures name the input edge" -body {
    set values [spice::results [case nand3_delay.log] nand3 [nand3::delay_names]]
    set figures [nand3::delay_figures 1.2 $values]
    lmap name {delay_a_rise_ps delay_a_fall_ps delay_c_rise_ps delay_ps} {
        format %.3f [dict get $figures $name]
    }
} -result {110.000 61.000 150.000 150.000}

test figures-1.5 "the worst arc of each output edge, whichever input gives it" -body {
    set values [spice::results [case nand3_delay.log] nand3 [nand3::delay_names]]
    set first [nand3::delay_figures 1.2 $values]
    dict set values delay_a_fall_s 8.0e-11
    dict set values delay_c_rise_s 1.2e-10
    set second [nand3::delay_figures 1.2 $values]
    lmap figures [list $first $second] {
        lmap name {delay_y_rise_ps delay_y_fall_ps} {format %.3f [dict get $figures $name]}
    }
} -result {{76.000 150.000} {80.000 130.000}}

test figures-1.3 "an output that never settles low fails" -body {
    set values [spice::results [case nand3_delay.log] nand3 [nand3::delay_names]]
    dict set values y_b_middle_v 0.2
    nand3::delay_figures 1.2 $values
} -returnCodes error -result "nand3: with input b toggling, Y is 0.2 V before the falling edge, not low"

test figures-1.4 "integers print as integers" -body {
    nand3::format_figures {argmin 6 delay_ps 149.18634}
} -result "argmin = 6\ndelay_ps = 149.186"

# the bench with a stand-in for ngspice that replays logs from tests/cases
set stub [workspace bin]
spice::spill [file join $stub ngspice] {#!/bin/sh
cat "$NAND3_LOGS/$(basename "$2" .sp).log"
exit "${NAND3_EXIT:-0}"
}
file attributes [file join $stub ngspice] -permissions 0755

proc bench {leakage delay {exit 0} {logic nand3_logic.log} {klu {}}} {
    set dir [workspace run]
    set logs [workspace logs]
    file copy [file join $::cases $leakage] [file join $logs leakage.log]
    if {$klu ne {}} {
        file copy [file join $::cases $klu] [file join $logs leakage_klu.log]
    }
    file copy [file join $::cases $delay] [file join $logs delay.log]
    file copy [file join $::cases $logic] [file join $logs logic.log]
    with_env [list PATH $::stub:$::env(PATH) NAND3_LOGS $logs NAND3_EXIT $exit \
            SIGNOFF_DIR $dir SIGNOFF_HEADER [file join $::cases nand3_header.spice] \
            SIGNOFF_NETLIST [file join $::cases nand3_plain.spice] SIGNOFF_VDD 1.2] {
        run [file join $::root benches nand3.tcl]
    }
}

test bench-1.1 "good results give every figure" -body {
    lassign [bench nand3_leakage.log nand3_delay.log] status output
    list $status [regexp -all -line {^[a-z0-9_]+ = \S+$} $output] \
        [regexp -inline -line {^leak_sum_pw = .*$} $output] \
        [regexp -inline -line {^argmin = .*$} $output] \
        [regexp -inline -line {^delay_ps = .*$} $output] \
        [regexp -inline -line {^pdp_zj = .*$} $output]
} -result {0 23 {{leak_sum_pw = 446.04}} {{argmin = 6}} {{delay_ps = 150}} {{pdp_zj = 66.906}}}

test bench-1.3 "a working gate has no logic errors" -body {
    lassign [bench nand3_leakage.log nand3_delay.log] status output
    regexp -inline -line {^logic_errors = .*$} $output
} -result {{logic_errors = 0}}

test bench-1.2 "the decks include the header and netlist that signoff gives" -body {
    bench nand3_leakage.log nand3_delay.log
    set deck [spice::slurp [file join $scratch run leakage.sp]]
    list [regexp -line "^\\.include [file join $cases nand3_header.spice]\$" $deck] \
        [regexp -line "^\\.include [file join $cases nand3_plain.spice]\$" $deck] \
        [file exists [file join $scratch run .spiceinit]]
} -result {1 1 1}

test bench-1.4 "a leakage deck whose source stepping fails is solved again with KLU" -body {
    lassign [bench nand3_leakage_stepping.log nand3_delay.log 0 nand3_logic.log nand3_leakage.log] status output
    list $status [regexp -inline -line {^leak_sum_pw = .*$} $output] \
        [regexp -line {^\.options gmin=1e-18 abstol=1e-18 klu$} [spice::slurp [file join $scratch run leakage_klu.sp]]]
} -result {0 {{leak_sum_pw = 446.04}} 1}

test bench-1.5 "gmin stepping that fails before source stepping completes needs no second solve" -body {
    lassign [bench nand3_leakage_gmin.log nand3_delay.log] status output
    list $status [regexp -inline -line {^leak_sum_pw = .*$} $output] [file exists [file join $scratch run leakage_klu.sp]]
} -result {0 {{leak_sum_pw = 446.04}} 0}

test bench-2.8 "a leakage deck that fails with both solvers fails the bench" -body {
    lassign [bench nand3_leakage_stepping.log nand3_delay.log 0 nand3_logic.log nand3_leakage_stepping.log] status output
    list $status [string match "nand3_base_lv leakage with KLU: ngspice reported in */leakage_klu.log: *source stepping failed*" $output]
} -result {1 1}

test bench-2.9 "a leakage deck that fails for another reason is not solved again" -body {
    lassign [bench nand3_leakage_singular.log nand3_delay.log 0 nand3_logic.log nand3_leakage.log] status output
    list $status [string match "nand3_base_lv leakage: ngspice reported in */leakage.log: *singular matrix*" $output] \
        [file exists [file join $scratch run leakage_klu.sp]]
} -result {1 1 0}

test bench-2.1 "a garbled leakage result fails the bench" -body {
    bench nand3_leakage_garbled.log nand3_delay.log
} -match glob -result {1 {nand3_base_lv leakage: result 'leak_v5_a' is '2.94E-11.3', not a finite number, in */leakage.log}}

test bench-2.2 "a missing delay result fails the bench" -body {
    bench nand3_leakage.log nand3_delay_missing.log
} -match glob -result {1 {nand3_base_lv delay: result 'delay_b_fall_s' is missing, in */delay.log}}

test bench-2.3 "an ngspice error fails the bench" -body {
    lassign [bench nand3_leakage.log nand3_delay_failed.log] status output
    list $status [string match "nand3_base_lv delay: ngspice reported in *delay.log: Error: measure*" $output]
} -result {1 1}

test bench-2.4 "ngspice exiting with an error fails the bench" -body {
    lassign [bench nand3_leakage.log nand3_delay.log 1] status output
    list $status [string match "nand3_base_lv leakage: ngspice failed on */leakage.sp*" $output]
} -result {1 1}

test bench-2.5 "without signoff's settings the bench fails" -body {
    with_env {SIGNOFF_DIR {}} {
        run [file join $root benches nand3.tcl]
    }
} -result {1 {nand3: SIGNOFF_DIR is not set, run this bench from signoff}}

test bench-2.6 "a supply that differs from the header fails" -body {
    with_env [list SIGNOFF_VDD 1.08 SIGNOFF_DIR [workspace run] \
            SIGNOFF_HEADER [file join $cases nand3_header.spice] \
            SIGNOFF_NETLIST [file join $cases nand3_plain.spice]] {
        run [file join $root benches nand3.tcl]
    }
} -result {1 {nand3: SIGNOFF_VDD 1.08 differs from the header's vdd 1.2}}

# output levels with the sleep devices on
set nand {1.2 1.2 1.2 1.2 1.2 1.2 1.2 0}

test logic-1.1 "a NAND3 has no errors" -body {
    nand3::logic_errors 1.2 $nand
} -result 0

test logic-1.2 "outputs at exactly 90% and 10% of the supply pass" -body {
    nand3::logic_errors 1.2 {1.08 1.08 1.08 1.08 1.08 1.08 1.08 0.12}
} -result 0

test logic-1.3 "a high just below 90% is an error" -body {
    nand3::logic_errors 1.2 {1.2 1.2 1.2 1.0799 1.2 1.2 1.2 0}
} -result 1

test logic-1.4 "a low just above 10% is an error" -body {
    nand3::logic_errors 1.2 {1.2 1.2 1.2 1.2 1.2 1.2 1.2 0.1201}
} -result 1

test logic-1.5 "an inverted output is eight errors" -body {
    nand3::logic_errors 1.2 {0 0 0 0 0 0 0 1.2}
} -result 8

test logic-1.6 "seven levels fail" -body {
    nand3::logic_errors 1.2 {1.2 1.2 1.2 1.2 1.2 1.2 0}
} -returnCodes error -result {nand3: 7 output levels, expected exactly 8}

test logic-1.7 "a garbled level fails" -body {
    nand3::logic_errors 1.2 {1.2 1.2 1.2 1.2 1.2 1.2 1.2 0.0.1}
} -returnCodes error -result {spice: '0.0.1' is not a number}

test logic-1.8 "the deck turns the sleep devices on" -body {
    set deck [nand3::logic_deck nand3_sleep_lv {A B C SLEEP SLEEP_B Y VDD VSS} h.spice n.spice 1.2]
    list [regexp -line {^x6 hi hi lo lo hi y6 vdd 0 nand3_sleep_lv$} $deck] [regexp -line {^set num_threads=1$} $deck]
} -result {1 1}

test bench-2.7 "a missing output level fails the bench" -body {
    lindex [bench nand3_leakage.log nand3_delay.log 0 nand3_logic_missing.log] 1
} -match glob -result {nand3_base_lv logic: result 'y_v3_v' is missing, in */logic.log}

# table generator
set generator [file join $root study nand3_table.tcl]

test table-1.1 "a complete report gives the tables and the decision include" -body {
    set output [file join [workspace table] nand3.rst]
    lassign [run $generator [file join $cases nand3_report_wide report.json] $output] status message
    set text [spice::slurp $output]
    list $status \
        [string match "*generated by ``study/nand3_table.tcl``*signoff 1.6c on configuration nand3, verdict PARTIAL*" $text] \
        [lindex [split [string trim $text] \n] end] \
        [regexp {nand3_keeper_lv\n     - 900\n     - 112\n     - 000 \(2 tied\)} $text] \
        [regexp {nand3_sleep_hv\n     - 1.50\n     - 105} $text] \
        [regexp {Sleepy stack\n     - nand3_sleepystack_lv, nand3_sleepystack_hv\n     - 17.49\n     - 361.19\n     - 6.32} $text]
} -result {0 1 {.. include:: nand3_decision.rst} 1 1 1}

test table-1.2 "the equal on-resistance table and both selections, after the delay penalty and before the survey context" -body {
    set output [file join [workspace table] nand3.rst]
    lassign [run $generator [file join $cases nand3_report_wide report.json] $output] status message
    set text [spice::slurp $output]
    list $status \
        [regexp {nand3_sleep_lv\n     - 1\n     - 500\n     - 1000\n     - 140\n     - 280\n     - 200\n     - 104} $text] \
        [regexp {nand3_sleep16x_hv\n     - 16\n     - 160\n     - 2400\n     - 115\n     - 240\n     - 190\n     - 260} $text] \
        [regexp {Over the whole gate: The narrowest [^\n]* is nand3_sleep4x_hv, at 4 times the base width \(280 ps\)} $text] \
        [regexp {Through the header: The narrowest hv sleep transistor whose ss delay of Y rising is no worse than that of nand3_sleep_lv \(200 ps\) is nand3_sleep16x_hv, at 16 times the base width \(190 ps\)} $text] \
        [expr {[string first "Equal on-resistance\n---" $text] < [string first "Survey context\n---" $text]}]
} -result {0 1 1 1 1 1}

test table-2.1 "a missing report fails and writes nothing" -body {
    set dir [workspace table]
    set result [run $generator [file join $cases nand3_none report.json] [file join $dir nand3.rst]]
    list {*}$result [glob -nocomplain -directory $dir *]
} -match glob -result {1 {nand3_table: no file */tests/cases/nand3_none/report.json} {}}

test table-2.2 "a report without a needed figure fails and writes nothing" -body {
    set dir [workspace table]
    set result [run $generator [file join $cases nand3_report_short report.json] [file join $dir nand3.rst]]
    list {*}$result [glob -nocomplain -directory $dir *]
} -result {1 {nand3_table: the report has no figure spec.keeper_hv_pdp} {}}

test table-2.3 "a garbled report fails and writes nothing" -body {
    set dir [workspace table]
    set result [run $generator [file join $cases nand3_report_garbled report.json] [file join $dir nand3.rst]]
    list {*}$result [glob -nocomplain -directory $dir *]
} -match glob -result {1 {nand3_table: * is not a readable report: *} {}}

test table-2.5 "a report without the wider hv cells fails and writes nothing" -body {
    set dir [workspace table]
    set result [run $generator [file join $cases nand3_report report.json] [file join $dir nand3.rst]]
    list {*}$result [glob -nocomplain -directory $dir *]
} -result {1 {nand3_table: the report has no figure spec.sleep_lv_delay_y_rise} {}}

# a copy of the wide report with lines of its values replaced, or dropped where the replacement is {}
proc wide_variant {changes} {
    set dir [workspace variant]
    file mkdir [file join $dir spec]
    file copy [file join $::cases nand3_report_wide report.json] [file join $dir report.json]
    set lines {}
    foreach line [split [string trimright [case nand3_report_wide/spec/values.csv] \n] \n] {
        set key [join [lrange [split $line ,] 0 1] ,]
        if {[dict exists $changes $key]} {
            set line [dict get $changes $key]
            if {$line eq {}} {
                continue
            }
        }
        lappend lines $line
    }
    spice::spill [file join $dir spec values.csv] [join $lines \n]\n
    return [file join $dir report.json]
}

test table-3.1 "when no hv width meets the lv ss delay the document says so" -body {
    set report [wide_variant {sleep_lv_delay,ss sleep_lv_delay,ss,239.9,ps,layout}]
    set output [file join [file dirname $report] nand3.rst]
    lassign [run $generator $report $output] status message
    set text [spice::slurp $output]
    list $status [regexp {Over the whole gate: No hv sleep transistor up to 16 times the base width has an ss delay no worse than that of nand3_sleep_lv \(239.9 ps\), so no width is selected and neither style is chosen\.} $text] \
        [regexp {Over the whole gate: [^\n]*sleep transistor is chosen} $text] \
        [regexp {Through the header: [^\n]*nand3_sleep16x_hv[^\n]*leaks less at tt but more at ss, so neither is chosen\.} $text]
} -result {0 1 0 1}

test table-3.2 "a missing corner of a wider cell fails and writes nothing" -body {
    set report [wide_variant {sleep8x_hv_delay,ss {}}]
    set result [run $generator $report [file join [file dirname $report] nand3.rst]]
    list {*}$result [glob -nocomplain -directory [file dirname $report] *.rst*]
} -result {1 {nand3_table: the values have no sleep8x_hv_delay at ss} {}}

test table-3.3 "a garbled value fails and writes nothing" -body {
    set report [wide_variant {sleep16x_hv_leak_sum,tt sleep16x_hv_leak_sum,tt,1.6.0,pW,layout}]
    set result [run $generator $report [file join [file dirname $report] nand3.rst]]
    list {*}$result [glob -nocomplain -directory [file dirname $report] *.rst*]
} -match glob -result {1 {nand3_table: */values.csv line * spice: '1.6.0' is not a number} {}}

test table-3.4 "a zero delay fails and writes nothing" -body {
    set report [wide_variant {sleep2x_hv_delay,tt sleep2x_hv_delay,tt,0.0,ps,layout}]
    set result [run $generator $report [file join [file dirname $report] nand3.rst]]
    list {*}$result [glob -nocomplain -directory [file dirname $report] *.rst*]
} -result {1 {nand3_table: delay of nand3_sleep2x_hv at tt '0.0' is not a positive finite number} {}}

# selection at equal on-resistance
source $generator

# lv ss delay 300 ps; 8x is just past it, 16x the first to meet it
set comparison {
    sleep_lv {leak_sum {tt 100.0 ss 300.0} delay {tt 150.0 ss 300.0} area 160.0}
    sleep_hv {leak_sum {tt 1.0 ss 90.0} delay {tt 700.0 ss 1100.0} area 170.0}
    sleep2x_hv {leak_sum {tt 2.0 ss 100.0} delay {tt 400.0 ss 700.0} area 195.0}
    sleep4x_hv {leak_sum {tt 3.0 ss 130.0} delay {tt 280.0 ss 500.0} area 240.0}
    sleep8x_hv {leak_sum {tt 4.0 ss 180.0} delay {tt 240.0 ss 300.3} area 290.0}
    sleep16x_hv {leak_sum {tt 8.0 ss 260.0} delay {tt 230.0 ss 299.0} area 384.0}
}

# select on the comparison with some figures replaced, as {cell key... value}
proc choose {args} {
    set figures $::comparison
    foreach change $args {
        dict set figures {*}$change
    }
    table::select $figures
}

# through the header: lv Y rising at 200 ps; 8x just past it, 16x meets it
foreach {cell rise} {sleep_lv 200.0 sleep_hv 800.0 sleep2x_hv 500.0 sleep4x_hv 330.0 sleep8x_hv 200.1 sleep16x_hv 190.0} {
    dict set comparison $cell delay_y_rise [dict create tt [expr {$rise / 2}] ss $rise]
}

test select-5.1 "through the header a width just past the lv delay of Y rising is passed over" -body {
    table::select $comparison delay_y_rise
} -result {width 16 cell sleep16x_hv front hv by leakage style hv}

test select-5.2 "through the header an equal delay of Y rising meets it" -body {
    set figures $comparison
    table::select [dict set figures sleep8x_hv delay_y_rise ss 200.0] delay_y_rise
} -result {width 8 cell sleep8x_hv front hv by leakage style hv}

test select-5.3 "the whole gate and the header arcs select apart" -body {
    set figures $comparison
    dict set figures sleep16x_hv delay ss 300.1
    list [dict get [table::select $figures] width] [dict get [table::select $figures delay_y_rise] width]
} -result {{} 16}

test select-5.4 "a missing delay of Y rising fails" -body {
    set figures $comparison
    table::select [dict unset figures sleep4x_hv delay_y_rise] delay_y_rise
} -returnCodes error -result "nand3_table: no delay_y_rise of nand3_sleep4x_hv at tt"

test select-1.1 "a width just past the lv ss delay is passed over for the next" -body {
    choose
} -result {width 16 cell sleep16x_hv front hv by leakage style hv}

test select-1.2 "an ss delay equal to the lv one meets it" -body {
    choose {sleep8x_hv delay ss 300.0}
} -result {width 8 cell sleep8x_hv front hv by leakage style hv}

test select-1.3 "the narrowest of several widths that meet the delay is chosen" -body {
    choose {sleep2x_hv delay ss 250.0} {sleep8x_hv delay ss 200.0}
} -result {width 2 cell sleep2x_hv front hv by leakage style hv}

test select-1.4 "no width meets the lv ss delay" -body {
    choose {sleep16x_hv delay ss 300.3}
} -result {width {} cell {} front {} by {} style {}}

test select-2.1 "lv leaks less at tt and no more at ss" -body {
    choose {sleep16x_hv leak_sum tt 100.1} {sleep16x_hv leak_sum ss 300.0}
} -result {width 16 cell sleep16x_hv front lv by leakage style lv}

test select-2.2 "hv leaks less at tt and the same at ss" -body {
    choose {sleep16x_hv leak_sum ss 300.0}
} -result {width 16 cell sleep16x_hv front hv by leakage style hv}

test select-2.3 "hv leaks less at tt but just more at ss" -body {
    choose {sleep16x_hv leak_sum ss 300.1}
} -result {width 16 cell sleep16x_hv front hv by leakage style {}}

test select-2.4 "lv leaks less at tt but more at ss" -body {
    choose {sleep16x_hv leak_sum tt 100.1}
} -result {width 16 cell sleep16x_hv front lv by leakage style {}}

test select-3.1 "equal tt leakage, hv smaller" -body {
    choose {sleep16x_hv leak_sum tt 100.0} {sleep16x_hv area 159.9}
} -result {width 16 cell sleep16x_hv front hv by area style hv}

test select-3.2 "equal tt leakage, lv smaller" -body {
    choose {sleep16x_hv leak_sum tt 100.0} {sleep16x_hv leak_sum ss 300.0}
} -result {width 16 cell sleep16x_hv front lv by area style lv}

test select-3.3 "equal tt leakage, lv smaller but leaking more at ss" -body {
    choose {sleep16x_hv leak_sum tt 100.0}
} -result {width 16 cell sleep16x_hv front lv by area style {}}

test select-3.4 "equal tt leakage and equal area" -body {
    choose {sleep16x_hv leak_sum tt 100.0} {sleep16x_hv area 160.0}
} -result {width 16 cell sleep16x_hv front {} by tie style {}}

test select-4.1 "a missing corner fails" -body {
    set figures $comparison
    dict unset figures sleep2x_hv delay ss
    table::select $figures
} -returnCodes error -result {nand3_table: no delay of nand3_sleep2x_hv at ss}

test select-4.2 "a missing lv figure fails" -body {
    set figures $comparison
    dict unset figures sleep_lv leak_sum tt
    table::select $figures
} -returnCodes error -result {nand3_table: no leak_sum of nand3_sleep_lv at tt}

test select-4.3 "a missing area fails even past the chosen width" -body {
    set figures $comparison
    dict unset figures sleep16x_hv area
    table::select [dict set figures sleep2x_hv delay ss 250.0]
} -returnCodes error -result {nand3_table: no area of nand3_sleep16x_hv}

test select-4.4 "a missing cell fails" -body {
    table::select [dict remove $comparison sleep8x_hv]
} -returnCodes error -result {nand3_table: no leak_sum of nand3_sleep8x_hv at tt}

test select-4.5 "a garbled figure fails" -body {
    choose {sleep4x_hv leak_sum ss 1.3.0}
} -returnCodes error -result {nand3_table: leak_sum of nand3_sleep4x_hv at ss '1.3.0' is not a positive finite number}

test select-4.6 "a negative delay fails" -body {
    choose {sleep_lv delay ss -300.0}
} -returnCodes error -result {nand3_table: delay of nand3_sleep_lv at ss '-300.0' is not a positive finite number}

test selection-1.1 "a split says that neither style is chosen" -body {
    set figures [dict set comparison sleep16x_hv leak_sum ss 300.1]
    table::selection $figures [table::select $figures]
} -match glob -result {*The hv style leaks less at tt but more at ss, so neither is chosen.}

test selection-1.2 "a tie says that neither style is chosen" -body {
    set figures [dict set comparison sleep16x_hv leak_sum tt 100.0]
    dict set figures sleep16x_hv area 160.0
    table::selection $figures [table::select $figures]
} -match glob -result {*Both styles leak the same at tt and take the same area, so neither is chosen.}

test selection-1.3 "an area decision names the area" -body {
    set figures [dict set comparison sleep16x_hv leak_sum tt 100.0]
    dict set figures sleep16x_hv leak_sum ss 300.0
    table::selection $figures [table::select $figures]
} -match glob -result {*the lv style takes less area and leaks no more at ss, so the lv sleep transistor is chosen.}

test table-2.4 "a report without its values fails and writes nothing" -body {
    set dir [workspace table]
    file mkdir [file join $dir report]
    file copy [file join $cases nand3_report report.json] [file join $dir report report.json]
    set result [run $generator [file join $dir report report.json] [file join $dir nand3.rst]]
    list {*}$result [glob -nocomplain -directory $dir *.rst*]
} -match glob -result {1 {nand3_table: no file */values.csv} {}}

cleanupTests
