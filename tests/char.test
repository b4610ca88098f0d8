package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests char]
source [file join $root char characterise.tcl]
source [file join $root char specify.tcl]

proc case {name} {
    spice::slurp [file join $::cases $name]
}

proc workspace {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc with_path {path script} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

# a stand-in for ngspice that runs its deck as a shell script and notes each call
set stub [workspace bin]
spice::spill [file join $stub ngspice] {#!/bin/sh
echo "$PWD/$2" >> "$(dirname "$0")/calls"
exec sh "$2"
}
file attributes [file join $stub ngspice] -permissions 0755
set env(PATH) $stub:$env(PATH)

# Liberty functions
proc truth {function pins} {
    lmap vector [char::vectors $pins] {char::evaluate $function $vector}
}

foreach {index function pins result} {
    1 !A A {1 0}
    2 A&!ISO {A ISO} {0 0 1 0}
    3 A|ISO {A ISO} {0 1 1 1}
    4 (A*B)+C {A B C} {0 1 0 1 0 1 1 1}
    5 A^B {A B} {0 1 1 0}
} {
    test evaluate-1.$index "$function over its vectors" -body {
        truth $function $pins
    } -result $result
}

test evaluate-2.1 "a name that is not an input fails" -body {
    char::evaluate A&B {A 1}
} -returnCodes error -result "char: function 'A&B' names 'B', which is not an input"

test evaluate-2.2 "a token that is not Liberty syntax fails" -body {
    char::evaluate A-B {A 1 B 0}
} -returnCodes error -result "char: function 'A-B' holds '-', which the characteriser does not read (it takes ! & * | + ^, parentheses, 0 and 1)"

test evaluate-2.5 "a constant other than 0 and 1 fails" -body {
    char::evaluate 10 {}
} -returnCodes error -result "char: function '10' holds '10', which the characteriser does not read (it takes ! & * | + ^, parentheses, 0 and 1)"

test evaluate-2.6 "Liberty's postfix negation is refused" -body {
    char::evaluate A' {A 1}
} -returnCodes error -result "char: function 'A'' holds ''', which the characteriser does not read (it takes ! & * | + ^, parentheses, 0 and 1)"

test evaluate-2.3 "an empty function fails" -body {
    char::evaluate {} {A 1}
} -returnCodes error -result "char: function '' cannot be evaluated"

test evaluate-2.4 "an input of 2 fails" -body {
    char::evaluate !A {A 2}
} -returnCodes error -result "char: input A is '2', not 0 or 1"

test vectors-1.1 "the first pin is the most significant" -body {
    char::vectors {A B}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test vectors-1.2 "zero pins give one empty vector" -body {
    char::vectors {}
} -result {{}}

test when-1.1 "a vector in the kit's form" -body {
    char::when {A 1 B 0}
} -result A&!B

test when-1.2 "zero pins give an empty when" -body {
    char::when {}
} -result {}

# arcs
test arcs-1.1 "an inverter has one negative arc with no side inputs" -body {
    char::arcs A !A
} -result {{A negative_unate {{}}}}

test arcs-1.2 "A&!ISO: A positive with ISO at 0, ISO negative with A at 1" -body {
    char::arcs {A ISO} A&!ISO
} -result {{A positive_unate {{ISO 0}}} {ISO negative_unate {{A 1}}}}

test arcs-1.3 "A|ISO: each input positive with the other at 0" -body {
    char::arcs {A ISO} A|ISO
} -result {{A positive_unate {{ISO 0}}} {ISO positive_unate {{A 0}}}}

test arcs-1.4 "a constant output has no arcs" -body {
    char::arcs {} 1
} -result {}

test arcs-2.1 "A^B is not unate" -body {
    char::arcs {A B} A^B
} -returnCodes error -result "char: A is not unate in 'A^B', which the characteriser does not handle"

# views
set netlist ".subckt twg_hvinv_1 A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=0.36u l=0.45u\n.ends twg_hvinv_1\n"

test ports-1.1 "ports of the only subcircuit" -body {
    char::ports $netlist twg_hvinv_1
} -result {A Y VDD VSS}

test ports-2.1 "two subcircuits fail" -body {
    char::ports $netlist[string map {twg_hvinv_1 twg_tiehi} $netlist] twg_hvinv_1
} -returnCodes error -result "char: twg_hvinv_1: expected exactly one subcircuit in its netlist, found 2"

test ports-2.2 "no subcircuit fails" -body {
    char::ports "* empty\n" twg_hvinv_1
} -returnCodes error -result "char: twg_hvinv_1: expected exactly one subcircuit in its netlist, found 0"

test ports-2.3 "another cell's subcircuit fails" -body {
    char::ports [string map {twg_hvinv_1 twg_tiehi} $netlist] twg_hvinv_1
} -returnCodes error -result "char: twg_hvinv_1: its netlist holds subcircuit twg_tiehi"

set cdl ".SUBCKT twg_hvinv_1 A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n.ENDS\n"

test directions-1.1 "directions from PININFO" -body {
    char::directions $cdl twg_hvinv_1
} -result {A input Y output VDD inout VSS inout}

test directions-1.2 "the PININFO of the cell's own subcircuit, not the first in the file" -body {
    char::directions ".SUBCKT twg_other B Z VDD VSS\n*.PININFO B:O Z:I VDD:B VSS:B\n.ENDS\n$cdl" twg_hvinv_1
} -result {A input Y output VDD inout VSS inout}

test directions-2.1 "a CDL without PININFO fails" -body {
    char::directions ".SUBCKT twg_hvinv_1 A Y VDD VSS\n.ENDS\n" twg_hvinv_1
} -returnCodes error -result "char: twg_hvinv_1: its CDL has no *.PININFO line in subcircuit twg_hvinv_1"

test directions-2.2 "a garbled PININFO entry fails" -body {
    char::directions [string map {Y:O Y:Q} $cdl] twg_hvinv_1
} -returnCodes error -result "char: twg_hvinv_1: PININFO entry 'Y:Q' is not PIN:I, PIN:O or PIN:B"

set lef "MACRO twg_hvinv_1\n  CLASS CORE ;\n  ORIGIN 0.000 0.000 ;\n  SIZE 1.440 BY 3.780 ;\n  SITE twg_aon ;\nEND twg_hvinv_1\n"

test area-1.1 "area from the LEF's SIZE" -body {
    char::area $lef twg_hvinv_1
} -result 5.4432

test area-1.2 "the SIZE of the cell's own MACRO, not a site's before it" -body {
    char::area "SITE twg_aon\n  SIZE 0.48 BY 3.78 ;\nEND twg_aon\n$lef" twg_hvinv_1
} -result 5.4432

test area-2.1 "a LEF without SIZE fails" -body {
    char::area [string map {"SIZE 1.440 BY 3.780 ;" ""} $lef] twg_hvinv_1
} -returnCodes error -result "char: twg_hvinv_1: its LEF has no SIZE in MACRO twg_hvinv_1"

test area-2.2 "a LEF of another MACRO fails" -body {
    char::area $lef twg_tiehi
} -returnCodes error -result "char: twg_tiehi: its LEF holds no MACRO twg_tiehi"

test area-2.3 "a zero width fails" -body {
    char::area [string map {"SIZE 1.440" "SIZE 0.000"} $lef] twg_hvinv_1
} -returnCodes error -result "char: twg_hvinv_1 width '0.000' is not a positive finite number"

# side states and means
test greatest-1.1 "the greatest at each point, first table ahead at the first point" -body {
    char::greatest {{0.5 0.2} {0.4 0.7}}
} -result {0.5 0.7}

test greatest-1.2 "the greatest at each point, tables swapped" -body {
    char::greatest {{0.4 0.7} {0.5 0.2}}
} -result {0.5 0.7}

test greatest-2.1 "tables of unequal length fail" -body {
    char::greatest {{0.5 0.2} {0.4 0.7 0.1}}
} -returnCodes error -result "char: tables of 2 and 3 values"

test greatest-2.2 "no tables fail" -body {
    char::greatest {}
} -returnCodes error -result "char: greatest of no tables"

test mean_table-1.1 "the mean at each point" -body {
    char::mean_table {{1.0 4.0} {3.0 2.0}}
} -result {2.0 3.0}

test mean_table-1.2 "the mean at each point, tables swapped" -body {
    char::mean_table {{3.0 2.0} {1.0 4.0}}
} -result {2.0 3.0}

test mean_table-2.1 "tables of unequal length fail" -body {
    char::mean_table {{1.0 4.0} {3.0 2.0 5.0}}
} -returnCodes error -result "char: tables of 2 and 3 values"

test mean_table-2.2 "no tables fail" -body {
    char::mean_table {}
} -returnCodes error -result "char: mean of no tables"

# largest load
proc transitions {settings} {
    set table [lrepeat 49 0.1]
    foreach {row column value} $settings {
        lset table [expr {$row * 7 + $column}] $value
    }
    return $table
}

test max_capacitance-1.1 "a worst slew of exactly 2.5074 ns at the largest load is kept" -body {
    char::max_capacitance [transitions {6 6 2.5074}]
} -result 0.3

test max_capacitance-1.2 "a worst slew of 2.5075 ns at the largest load drops it" -body {
    char::max_capacitance [transitions {6 6 2.5075}]
} -result 0.18

test max_capacitance-1.3 "the worst slew in the first row" -body {
    char::max_capacitance [transitions {0 3 3.0 6 3 0.2}]
} -result 0.039

test max_capacitance-1.4 "the worst slew in the last row" -body {
    char::max_capacitance [transitions {0 3 0.2 6 3 3.0}]
} -result 0.039

test max_capacitance-2.1 "every load past the limit fails" -body {
    char::max_capacitance [lrepeat 49 3.0]
} -returnCodes error -result "char: the output slew exceeds 2.5074 ns at the smallest load"

test max_capacitance-2.2 "a table of 48 values fails" -body {
    char::max_capacitance [lrepeat 48 0.1]
} -returnCodes error -result "char: a transition table of 48 values, expected 49"

# probe windows
proc probe {d1 s1 d2 s2} {
    set results [dict create]
    for {set index 1} {$index <= 7} {incr index} {
        set results [dict replace $results d1_$index $d1 s1_$index $s1 d2_$index $d2 s2_$index $s2]
    }
    return $results
}

set run "twg_hvinv_1 tt Y_A_side0"

test windows-1.1 "edge 1 slower: its settling sets the window, edge 2's slew the step" -body {
    lsort -unique [char::windows $run [probe 1e-9 2e-9 3e-9 1e-9]]
} -result {{2.2179e-08 5e-12}}

test windows-1.2 "edge 2 slower: its settling sets the window, edge 1's slew the step" -body {
    lsort -unique [char::windows $run [probe 3e-9 1e-9 1e-9 2e-9]]
} -result {{2.2179e-08 5e-12}}

test windows-1.3 "a window just inside the probe's 4000 ns" -body {
    set results [probe 1e-9 2e-9 3e-9 1e-9]
    set results [dict replace $results d1_7 1997.9e-9 s1_7 0.001e-9]
    lindex [char::windows $run $results] end
} -result {3.99999e-06 5e-15}

test windows-2.1 "a window just past the probe's 4000 ns fails" -body {
    set results [probe 1e-9 2e-9 3e-9 1e-9]
    set results [dict replace $results d1_7 1997.9e-9 s1_7 0.003e-9]
    char::windows $run $results
} -returnCodes error -result "twg_hvinv_1 tt Y_A_side0: load 0.3 pF needs a window of 4000 ns, longer than the probe's 4000 ns"

test windows-2.2 "a garbled probe slew fails naming the run" -body {
    char::windows $run [dict replace [probe 1e-9 2e-9 3e-9 1e-9] s2_3 1e-9x]
} -returnCodes error -result "twg_hvinv_1 tt Y_A_side0: result s2_3 is '1e-9x', not a number"

test windows-2.3 "a garbled probe delay fails naming the run" -body {
    char::windows $run [dict replace [probe 1e-9 2e-9 3e-9 1e-9] d1_3 1e-9x]
} -returnCodes error -match glob -result "*twg_hvinv_1 tt Y_A_side0*"

test windows-2.4 "a missing probe value fails naming the run" -body {
    char::windows $run [dict remove [probe 1e-9 2e-9 3e-9 1e-9] s2_5]
} -returnCodes error -match glob -result "*twg_hvinv_1 tt Y_A_side0*"

# settling and leakage resolution
test settled-1.1 "just inside 1% of a 1.2 V supply from VDD" -body {
    char::settled run 1.1881 1.2 1.2
} -result {}

test settled-1.2 "just inside 1% of a 1.2 V supply from 0 V" -body {
    char::settled run 0.0119 0 1.2
} -result {}

test settled-2.1 "just past 1% below VDD fails" -body {
    char::settled run 1.1879 1.2 1.2
} -returnCodes error -result "run: output is 1.188 V where it must have settled at 1.2 V"

test settled-2.2 "just past 1% above 0 V fails" -body {
    char::settled run 0.0121 0 1.2
} -returnCodes error -result "run: output is 0.0121 V where it must have settled at 0 V"

test resolved-1.1 "a current below the resolution gives the bound" -body {
    char::resolved run 3e-18
} -result 1e-17

test resolved-1.2 "a current just above minus the resolution gives the bound" -body {
    char::resolved run -0.9e-17
} -result 1e-17

test resolved-1.3 "a current above the resolution is kept" -body {
    char::resolved run 2.5e-12
} -result 2.5e-12

test resolved-2.1 "a current just past minus the resolution fails" -body {
    char::resolved run -1.1e-17
} -returnCodes error -result "run: the supply current is -1.1e-17 A, less than zero"

test resolved-2.2 "a garbled current fails naming the run" -body {
    char::resolved "twg_hvinv_1 tt leakage, state A" 2.5e-12x
} -returnCodes error -match glob -result "*twg_hvinv_1 tt leakage, state A*"

# one point of an arc deck
proc arc_results {sense} {
    set rails [expr {$sense eq "positive_unate" ? {0 1.2 0} : {1.2 0 1.2}}]
    dict create y0_1 [lindex $rails 0] y1_1 [lindex $rails 1] y2_1 [lindex $rails 2] \
        d1_1 1e-10 s1_1 5e-11 q1_1 -1e-13 c1_1 -2e-15 \
        d2_1 2e-10 s2_1 8e-11 q2_1 -3e-13 c2_1 2.1e-15
}

proc point {sense {results {}}} {
    if {$results eq {}} {
        set results [arc_results $sense]
    }
    set point [char::arc_point "twg_hvinv_1 tt Y_A_side0 load 1 slew 0" $results 1 0.01 $sense 1.2 1e-8 2e-6 1e-6]
    lmap field {delay_rise delay_fall slew_rise slew_fall energy_rise energy_fall charge_1 charge_2} {
        format %.6g [dict get $point $field]
    }
}

test arc_point-1.1 "negative unate: edge 2 is the output rise" -body {
    lrange [point negative_unate] 0 3
} -result {0.2 0.1 0.08 0.05}

test arc_point-1.2 "positive unate: edge 1 is the output rise" -body {
    lrange [point positive_unate] 0 3
} -result {0.1 0.2 0.05 0.08}

test arc_point-1.3 "negative unate: CV2 from edge 2 only, each edge less its own leakage" -body {
    lrange [point negative_unate] 4 5
} -result {0.3356 0.1}

test arc_point-1.4 "positive unate: CV2 from edge 1 only, each edge less its own leakage" -body {
    lrange [point positive_unate] 4 5
} -result {0.0856 0.35}

test arc_point-1.5 "input charge of each edge" -body {
    lrange [point negative_unate] 6 7
} -result {2e-15 -2.1e-15}

test arc_point-2.1 "an output not settled after edge 1 fails" -body {
    point negative_unate [dict replace [arc_results negative_unate] y1_1 0.1]
} -returnCodes error -result "twg_hvinv_1 tt Y_A_side0 load 1 slew 0, load 0.01 pF, edge 1: output is 0.1 V where it must have settled at 0 V"

test arc_point-2.2 "a garbled slew fails naming the run" -body {
    point negative_unate [dict replace [arc_results negative_unate] s2_1 8e-11x]
} -returnCodes error -result "twg_hvinv_1 tt Y_A_side0 load 1 slew 0: result s2_1 is '8e-11x', not a number"

test arc_point-2.3 "a garbled delay fails naming the run" -body {
    point negative_unate [dict replace [arc_results negative_unate] d2_1 2e-10x]
} -returnCodes error -match glob -result "*twg_hvinv_1 tt Y_A_side0 load 1 slew 0*"

test arc_point-2.4 "a missing charge fails naming the run" -body {
    point negative_unate [dict remove [arc_results negative_unate] c2_1]
} -returnCodes error -match glob -result "*twg_hvinv_1 tt Y_A_side0 load 1 slew 0*"

# decks
proc clamp_deck {pin sense side {window 1e-8} {step 5e-11}} {
    char::arc_deck twg_isolo_1 {A ISO Y VDD VSS} $pin Y $sense $side {{0.0186 0.001} {0.6408 0.3}} \
        $window $step 1.2 /kit/header.spice /cells/twg_isolo_1.spice
}

proc deck_lines {deck pattern} {
    regexp -all -inline -line $pattern [lindex $deck 0]
}

test arc_deck-1.1 "each instance on its own supply, input and load, with its side input low" -body {
    deck_lines [clamp_deck A positive_unate {ISO 0}] {^(?:vdd|vin|x|cl)[0-9].*$}
} -result {{vdd1 vdd1 0 1.2} {vin1 in1 0 pwl(0 0 1e-10 0 1.31e-10 1.2 1.01e-08 1.2 1.0131e-08 0)} {x1 in1 lo Y_1 vdd1 0 twg_isolo_1} {cl1 Y_1 0 1e-15} {vdd2 vdd2 0 1.2} {vin2 in2 0 pwl(0 0 1e-10 0 1.168e-09 1.2 1.01e-08 1.2 1.1168e-08 0)} {x2 in2 lo Y_2 vdd2 0 twg_isolo_1} {cl2 Y_2 0 3e-13}}

test arc_deck-1.2 "a side input at 1 is on hi" -body {
    deck_lines [clamp_deck ISO negative_unate {A 1}] {^x[0-9].*$}
} -result {{x1 hi in1 Y_1 vdd1 0 twg_isolo_1} {x2 hi in2 Y_2 vdd2 0 twg_isolo_1}}

test arc_deck-1.3 "a negative arc's output falls at edge 1 and rises at edge 2" -body {
    deck_lines [clamp_deck ISO negative_unate {A 1}] {^meas tran d[12]_1 .*$}
} -result {{meas tran d1_1 trig v(in1) val=0.6 rise=1 td=1e-10 targ v(Y_1) val=0.6 fall=1 td=1e-10} {meas tran d2_1 trig v(in1) val=0.6 fall=1 td=1.01e-08 targ v(Y_1) val=0.6 rise=1 td=1.01e-08}}

test arc_deck-1.4 "one thread, two windows and the largest step" -body {
    deck_lines [clamp_deck A positive_unate {ISO 0}] {^(?:set num_threads=|tran ).*$}
} -result {{set num_threads=1} {tran 1e-13 2.01e-08 0 5e-11}}

test arc_deck-1.5 "eleven results for each instance and a last line" -body {
    set names [lindex [clamp_deck A positive_unate {ISO 0}] 1]
    list [llength $names] [lindex $names end]
} -result {23 done}

test arc_deck-2.1 "a zero window fails" -body {
    clamp_deck A positive_unate {ISO 0} 0
} -returnCodes error -result "char: window '0' is not a positive finite number"

test arc_deck-2.2 "a zero step fails" -body {
    clamp_deck A positive_unate {ISO 0} 1e-8 0
} -returnCodes error -result "char: largest time step '0' is not a positive finite number"

test leakage_deck-1.1 "the virtual rail at VDD with the switch on and at 0 V with it off" -body {
    deck_lines [char::leakage_deck twg_hdrsw_1 {SLEEP VDDV VDD VSS} SLEEP {{SLEEP 0} {SLEEP 1}} 1.2 \
        /kit/header.spice /cells/twg_hdrsw_1.spice VDDV SLEEP] {^(?:vrail|x)[0-9].*$}
} -result {{vrail1 rail1 0 1.2} {x1 lo rail1 vdd1 0 twg_hdrsw_1} {vrail2 rail2 0 0} {x2 hi rail2 vdd2 0 twg_hdrsw_1}}

test leakage_deck-1.2 "a logic cell's supply current in each state" -body {
    deck_lines [char::leakage_deck twg_hvinv_1 {A Y VDD VSS} A {{A 0} {A 1}} 1.2 \
        /kit/header.spice /cells/twg_hvinv_1.spice] {^(?:vrail|x|let).*$}
} -result {{x1 lo Y_1 vdd1 0 twg_hvinv_1} {x2 hi Y_2 vdd2 0 twg_hvinv_1} {let leak1 = -i(vdd1)} {let leak2 = -i(vdd2)}}

test switch_deck-1.1 "the virtual rail held at VDD" -body {
    deck_lines [char::switch_deck twg_hdrsw_1 {SLEEP VDDV VDD VSS} SLEEP VDDV 1.2 \
        /kit/header.spice /cells/twg_hdrsw_1.spice] {^(?:vdd|x)[0-9 ].*$}
} -result {{vdd vdd 0 1.2} {x1 in vdd vdd 0 twg_hdrsw_1}}

# ngspice logs
set arc_names [lindex [char::arc_deck twg_hvinv_1 {A Y VDD VSS} A Y negative_unate {} \
    [lmap slew $char::slews {list $slew 0.001}] 1e-8 5e-11 1.2 /kit/header.spice /cells/twg_hvinv_1.spice] 1]
set context "twg_hvinv_1 tt Y_A_side0_load0"

test read_log-1.1 "every result of an arc log" -body {
    set values [spice::read_log [file join $cases char_arc.log] char $arc_names $context]
    list [dict size $values] [dict get $values d1_1] [dict get $values c2_7] [dict get $values y0_7]
} -result {78 9.16625e-11 2.19258e-15 1.2}

test read_log-2.1 "a garbled value fails naming the cell and run" -body {
    spice::read_log [file join $cases char_arc_garbled.log] char $arc_names $context
} -returnCodes error -result "twg_hvinv_1 tt Y_A_side0_load0: result 's1_5' is '1.6266E-1O', not a finite number, in [file join $cases char_arc_garbled.log]"

test read_log-2.2 "a truncated log fails naming the cell and run" -body {
    spice::read_log [file join $cases char_arc_truncated.log] char $arc_names $context
} -returnCodes error -result "twg_hvinv_1 tt Y_A_side0_load0: result 's2_6' is missing, in [file join $cases char_arc_truncated.log]"

test read_log-2.3 "an ngspice error fails naming the cell and run" -body {
    spice::read_log [file join $cases char_arc_failed.log] char $arc_names $context
} -returnCodes error -result "twg_hvinv_1 tt Y_A_side0_load0: ngspice reported in [file join $cases char_arc_failed.log]: Error: measure  d2_7  trig(TARG) : out of interval; Error: &d2_7: no such variable."

test read_log-2.4 "a missing log fails naming the cell and run" -body {
    spice::read_log [file join $cases char_arc_none.log] char $arc_names $context
} -returnCodes error -result "twg_hvinv_1 tt Y_A_side0_load0: no ngspice log [file join $cases char_arc_none.log]"

test read_log-2.5 "a log without its last line fails naming the cell and run" -body {
    set dir [file join $scratch cut]
    file delete -force $dir
    file mkdir $dir
    spice::spill [file join $dir arc.log] [string map {"char done = 1\n" ""} [case char_arc.log]]
    spice::read_log [file join $dir arc.log] char $arc_names $context
} -returnCodes error -match glob -result "twg_hvinv_1 tt Y_A_side0_load0: result 'done' is missing, in */arc.log"

proc job {dir script {names v} {context {twg_hvinv_1 tt Y_A_side0_load0}}} {
    list $dir arc $script char $names $context
}

test pool-1.1 "five jobs on two workers return in job order" -body {
    set dir [workspace pool]
    set jobs {}
    foreach index {1 2 3 4 5} {
        lappend jobs [job [file join $dir job$index] "sleep 0.[expr {5 - $index}]\necho 'char v = $index'"]
    }
    lmap values [spice::pool $jobs 2] {dict get $values v}
} -result {1.0 2.0 3.0 4.0 5.0}

test pool-2.1 "a garbled log fails naming the cell and run" -body {
    set dir [workspace pool]
    spice::pool [list [job $dir "cat [file join $cases char_arc_garbled.log]" $arc_names]] 1
} -returnCodes error -result "twg_hvinv_1 tt Y_A_side0_load0: result 's1_5' is '1.6266E-1O', not a finite number, in [file join $scratch pool arc.log]"

test pool-2.2 "ngspice exiting non-zero fails naming the cell and run" -body {
    set dir [workspace pool]
    spice::pool [list [job $dir "cat [file join $cases char_arc.log]\nexit 1" $arc_names]] 1
} -returnCodes error -result "twg_hvinv_1 tt Y_A_side0_load0: ngspice failed on [file join $scratch pool arc.sp]: child process exited abnormally"

test pool-2.3 "only the failing job of several is named" -body {
    set dir [workspace pool]
    spice::pool [list [job [file join $dir load0] "echo 'char v = 1'"] \
        [job [file join $dir load1] "exit 2" v "twg_hvinv_1 tt Y_A_side0_load1"] \
        [job [file join $dir load2] "echo 'char v = 3'"]] 2
} -returnCodes error -result "twg_hvinv_1 tt Y_A_side0_load1: ngspice failed on [file join $scratch pool load1 arc.sp]: child process exited abnormally"

test pool-2.4 "no workers fail" -body {
    spice::pool [list [job [workspace pool] "echo 'char v = 1'"]] 0
} -returnCodes error -result "spice: worker count '0' is not a positive integer"

test pool-2.5 "without ngspice on PATH the pool fails" -body {
    set dir [workspace pool]
    with_path [workspace empty] {
        spice::pool [list [job $dir "echo 'char v = 1'"]] 1
    }
} -returnCodes error -match glob -result "*Y_A_side0_load0: ngspice failed on */pool/*.sp: could not start ngspice: *"

# Liberty
proc grid {base} {
    set values {}
    for {set row 0} {$row < 7} {incr row} {
        for {set column 0} {$column < 7} {incr column} {
            lappend values [format %.4g [expr {$base + $row * 0.1 + $column * 0.01}]]
        }
    }
    return $values
}

set corner {name tt vdd 1.2 temp 25}
set models [list \
    {name twg_fill_1 kind filler area 1.8144 pins {} cell_leakage 0 leakage {}} \
    {name twg_hdrsw_1 kind switch area 14.5152 switch SLEEP virtual VDDV cell_leakage 0.12
        leakage {{!SLEEP 1.2e-05} {SLEEP 0.24}}
        pins {SLEEP {direction input switch_pin 1 capacitance 0.0032 rise_capacitance 0.0031 fall_capacitance 0.0033}}} \
    [dict create name twg_hvinv_1 kind logic area 5.4432 cell_leakage 0.04 leakage {{!A 0.02} {A 0.06}} \
        pins [dict create \
            A {direction input capacitance 0.0018 rise_capacitance 0.0017 fall_capacitance 0.0019} \
            Y [dict create direction output function !A max_capacitance 0.0234 arcs [list \
                [dict create related A sense negative_unate cell_rise [grid 1] rise_transition [grid 2] \
                    cell_fall [grid 3] fall_transition [grid 4] rise_power [grid 5] fall_power [grid 6]]]]]] \
    {name twg_tiehi kind tie area 5.4432 cell_leakage 1.2e-05 leakage {{{} 1.2e-05}}
        pins {HI {direction output function 1 arcs {}}}}]

test library-1.1 "hand-made filler, switch, inverter and tie models give the golden Liberty" -body {
    liberty::library twgate_typ_1p20V_25C $corner $char::slews $char::loads $models
} -result [case char_golden.lib]

proc named {body type name} {
    foreach group [liberty::groups $body $type] {
        if {[lindex $group 2 0] eq $name} {
            return [lindex $group 3]
        }
    }
    error "no $type $name"
}

test parse-1.1 "the golden Liberty's tables read back" -body {
    set library [lindex [liberty::parse [case char_golden.lib]] 0 3]
    set pin [named [named $library cell twg_hvinv_1] pin Y]
    set timing [lindex [liberty::groups $pin timing] 0 3]
    set power [lindex [liberty::groups $pin internal_power] 0 3]
    set found {}
    foreach {body kind base} [list $timing cell_rise 1 $timing rise_transition 2 $timing cell_fall 3 \
            $timing fall_transition 4 $power rise_power 5 $power fall_power 6] {
        lappend found [expr {[liberty::read_table [lindex [liberty::groups $body $kind] 0]] \
            eq [list $char::slews $char::loads [grid $base]]}]
    }
    set found
} -result {1 1 1 1 1 1}

test parse-2.1 "an unclosed group fails" -body {
    liberty::parse "library (x) \{\n  cell (y) \{\n    area : 1;\n  \}\n"
} -returnCodes error -result "liberty: group library (x) is not closed"

test parse-2.2 "an attribute without ';' fails" -body {
    liberty::parse "library (x) \{\n  area : 1\n\}\n"
} -returnCodes error -result "liberty: attribute area is not ended by ';'"

test parse-2.3 "an unclosed string fails" -body {
    liberty::parse "library (x) \{\n  comment : \"open;\n\}\n"
} -returnCodes error -result "liberty: a string is not closed"

test read_table-2.1 "a 2 by 2 table with 3 values fails" -body {
    set group [lindex [liberty::parse {cell_rise (T) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3"); }}] 0]
    liberty::read_table $group
} -returnCodes error -result "liberty: cell_rise has 3 values for a 2 by 2 table"

# specify
set table [list $char::slews $char::loads [grid 1]]

test entry-1.1 "the entry at slew 0.0966 ns and load 0.0234 pF" -body {
    specify::entry $table 0.0966 0.0234
} -result 1.11

test entry-1.2 "the entry at the largest slew and load" -body {
    specify::entry $table 2.5074 0.3
} -result 1.66

test entry-2.1 "a slew beyond the largest index fails" -body {
    specify::entry $table 2.6 0.0234
} -returnCodes error -result "specify: the table has no slew index 2.6 ns, only $char::slews"

test entry-2.2 "a load not in the table fails" -body {
    specify::entry $table 0.0966 0.05
} -returnCodes error -result "specify: the table has no load index 0.05 pF, only $char::loads"

set verilog [join {
    "`timescale 1ns/1ps"
    "`celldefine"
    "module twg_hvinv_1 (A, Y);"
    "    input A;"
    "    output Y;"
    ""
    "    not (Y, A);"
    "endmodule"
    "`endcelldefine"
    ""
} \n]
set paths {{        (A => Y) = (1.516, 0.869);}}

test model-1.1 "a specify block goes before endmodule" -body {
    specify::model $verilog twg_hvinv_1 $paths golden.lib
} -result [string map [list "endmodule" [join {
    ""
    "    // timing, generated by char/specify.tcl from golden.lib"
    "    specify"
    "        (A => Y) = (1.516, 0.869);"
    "    endspecify"
    "endmodule"
} \n]] $verilog]

test model-1.2 "its own output is kept as it is" -body {
    set once [specify::model $verilog twg_hvinv_1 $paths golden.lib]
    expr {[specify::model $once twg_hvinv_1 $paths golden.lib] eq $once}
} -result 1

test model-1.3 "a model without paths loses its specify block" -body {
    set once [specify::model $verilog twg_hvinv_1 $paths golden.lib]
    expr {[specify::model $once twg_hvinv_1 {} golden.lib] eq $verilog}
} -result 1

test model-2.1 "two modules fail" -body {
    specify::model $verilog[string map {twg_hvinv_1 twg_tiehi} $verilog] twg_hvinv_1 $paths golden.lib
} -returnCodes error -result "specify: the model of twg_hvinv_1 holds 2 modules"

test model-2.2 "a model without endmodule fails" -body {
    specify::model [string map {endmodule {}} $verilog] twg_hvinv_1 $paths golden.lib
} -returnCodes error -result "specify: the model of twg_hvinv_1 has no endmodule"

test model-2.3 "a model without paths and without endmodule fails" -body {
    specify::model [string map {endmodule {}} $verilog] twg_hvinv_1 {} golden.lib
} -returnCodes error -result "specify: the model of twg_hvinv_1 has no endmodule"

test model-2.4 "a module of another name fails" -body {
    specify::model [string map {twg_hvinv_1 twg_tiehi} $verilog] twg_hvinv_1 $paths golden.lib
} -returnCodes error -result "specify: the model of twg_hvinv_1 does not define module twg_hvinv_1"

# command line
proc characterise {settings {drop {}} {netlist 0}} {
    set dir [workspace main]
    file mkdir [file join $dir kit libs.tech ngspice models] [file join $dir netlists]
    if {$netlist} {
        spice::spill [file join $dir netlists twg_hvinv_1.spice] $::netlist
    }
    file delete [file join $::stub calls]
    set options [dict create -jobs 1 -kit [file join $dir kit] -netlists [file join $dir netlists] \
        -work [file join $dir work] -out [file join $dir lib twgate_test.lib] -name twgate_test \
        -process tt -vdd 1.2 -temp 25 -corner tt -cells twg_hvinv_1]
    set options [dict remove [dict merge $options $settings] {*}$drop]
    set failed [catch {char::main $options} message]
    list $failed $message [file exists [file join $::stub calls]]
}

test main-1.1 "a missing option fails" -body {
    characterise {} -out
} -result {1 {char: -out is not given} 0}

test main-1.2 "an unknown option fails" -body {
    characterise {-speed fast}
} -result {1 {char: unknown option '-speed', expected one of -jobs -kit -netlists -work -out -name -process -vdd -temp -corner -cells} 0}

test main-1.3 "-jobs 0 fails" -body {
    characterise {-jobs 0} {} 1
} -result {1 {char: -jobs '0' is not a positive whole number of workers} 0}

test main-1.4 "a cell not in char/cells.tcl fails" -body {
    characterise {-cells twg_nocell}
} -result {1 {char: twg_nocell is not a cell of char/cells.tcl} 0}

test main-1.5 "a missing netlist names the cell and the path" -body {
    characterise {}
} -result [list 1 "char: twg_hvinv_1: no netlist at [file join $scratch main netlists twg_hvinv_1.spice]" 0]

test main-1.6 "a cell not in char/cells.tcl leaves the last run's folder" -body {
    set work [file join $scratch main-work]
    file delete -force $work
    file mkdir [file join $work tt]
    spice::spill [file join $work tt kept] ""
    set result [characterise [list -cells twg_nocell -work $work]]
    list {*}$result [file exists [file join $work tt kept]]
} -result {1 {char: twg_nocell is not a cell of char/cells.tcl} 0 1}

cleanupTests
