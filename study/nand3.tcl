package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval nand3 {
    variable vectors {0 1 2 3 4 5 6 7}

    # an arc is named after the edge of its input, so a_rise is A rising and Y falling
    variable arcs {a_rise a_fall b_rise b_fall c_rise c_fall}
    variable inputs {A B C}
    variable sleep_ports {SLEEP SLEEP_B}

    # two vectors whose leakage differs by less than this fraction of the least are a tie
    variable resolution 1e-3

    # far below ngspice's defaults, so that currents of a few aA are resolved
    variable leakage_options {gmin=1e-18 abstol=1e-18}

    # input ramp, load and the time each input edge is given to settle
    variable ramp 50e-12
    variable load 5e-15
    variable start 0.1e-9
    # the hv forced stack at ss is still settling 5 ns after an edge, which
    # would leave its stack nodes charged and shorten the next arc, so every edge gets 20 ns
    variable window 20e-9
    variable step 2e-12
    variable max_step 5e-12

    # settled output levels as a fraction of the supply
    variable high 0.9
    variable low 0.1
}

# vector index 4*A + 2*B + C as the bits A B C
proc nand3::bits {index} {
    if {![string is integer -strict $index] || $index < 0 || $index > 7} {
        error "nand3: vector '$index' is not between 0 and 7"
    }
    return [format %d%d%d [expr {$index >> 2 & 1}] [expr {$index >> 1 & 1}] [expr {$index & 1}]]
}

# leakage
proc nand3::currents {amperes} {
    variable vectors
    if {[llength $amperes] != [llength $vectors]} {
        error "nand3: [llength $amperes] leakage currents, expected exactly [llength $vectors]"
    }
    set picoamperes {}
    foreach index $vectors current $amperes {
        lappend picoamperes [expr {[spice::positive nand3 "leakage current of vector $index" $current] * 1e12}]
    }
    return $picoamperes
}

proc nand3::leakage_sum {vdd picoamperes} {
    variable vectors
    set vdd [spice::positive nand3 "supply" $vdd]
    if {[llength $picoamperes] != [llength $vectors]} {
        error "nand3: [llength $picoamperes] leakage currents, expected exactly [llength $vectors]"
    }
    set sum 0.0
    foreach index $vectors current $picoamperes {
        set sum [expr {$sum + $vdd * [spice::positive nand3 "leakage current of vector $index" $current]}]
    }
    return $sum
}

# the index of the least value, the lowest index among exactly equal ones, and how
# many values lie within the resolution of the least (1 for a unique least)
proc nand3::argmin {values} {
    variable resolution
    if {![llength $values]} {
        error "nand3: least of no values"
    }
    set least {}
    set index 0
    foreach value $values {
        set value [spice::positive nand3 "value $index" $value]
        if {$least eq {} || $value < $least} {
            set least $value
            set found $index
        }
        incr index
    }
    set ties 0
    foreach value $values {
        if {$value <= $least * (1.0 + $resolution)} {
            incr ties
        }
    }
    return [list $found $ties]
}

# delays
proc nand3::delay {arc seconds window} {
    set seconds [spice::positive nand3 "delay of arc $arc" $seconds]
    if {$seconds >= $window} {
        error [format "nand3: delay of arc %s is %.6g ns, not shorter than its window of %.6g ns" \
            $arc [expr {$seconds * 1e9}] [expr {$window * 1e9}]]
    }
    return [expr {$seconds * 1e12}]
}

# Y must be high at the start and end of a run and low between the two edges
proc nand3::level {input moment volts vdd} {
    variable high
    variable low
    set volts [spice::number $volts]
    if {$moment eq "middle"} {
        if {$volts > $low * $vdd} {
            error "nand3: with input $input toggling, Y is $volts V before the falling edge, not low"
        }
    } elseif {$volts < $high * $vdd} {
        error "nand3: with input $input toggling, Y is $volts V at the $moment, not high"
    }
    return $volts
}

# the greatest delay as arc and value, the first named among exactly equal ones
proc nand3::worst_delay {delays} {
    variable arcs
    if {[catch {dict size $delays} size]} {
        error "nand3: delays '$delays' are not pairs of arc and value"
    }
    if {$size != [llength $arcs]} {
        error "nand3: delays of $size arcs, expected exactly [llength $arcs]"
    }
    set worst {}
    foreach arc $arcs {
        if {![dict exists $delays $arc]} {
            error "nand3: no delay for arc $arc"
        }
        set value [spice::positive nand3 "delay of arc $arc" [dict get $delays $arc]]
        if {$worst eq {} || $value > [lindex $worst 1]} {
            set worst [list $arc $value]
        }
    }
    return $worst
}

# 1 pW times 1 ps is 1e-3 zJ
proc nand3::pdp {leakage_pw delay_ps} {
    set leakage_pw [spice::positive nand3 "leakage power" $leakage_pw]
    set delay_ps [spice::positive nand3 "delay" $delay_ps]
    return [expr {$leakage_pw * $delay_ps * 1e-3}]
}

# netlists
proc nand3::subckt {netlist} {
    variable inputs
    variable sleep_ports
    set found {}
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            lappend found $name [regexp -all -inline {\S+} $ports]
        }
    }
    if {[llength $found] != 2} {
        error "nand3: expected exactly one subcircuit in the netlist, found [expr {[llength $found] / 2}]"
    }
    lassign $found name ports
    set plain [lsort [list {*}$inputs Y VDD VSS]]
    set gated [lsort [list {*}$inputs {*}$sleep_ports Y VDD VSS]]
    set have [lsort [string toupper $ports]]
    if {$have ne $plain && $have ne $gated} {
        error "nand3: subcircuit $name has ports '$ports', not those of a NAND3 with or without sleep inputs"
    }
    return [list $name $ports]
}

proc nand3::instance {name cell ports nets} {
    set line [list $name]
    foreach port $ports {
        set key [string toupper $port]
        if {![dict exists $nets $key]} {
            error "nand3: no net for port $port of $cell"
        }
        lappend line [dict get $nets $key]
    }
    lappend line $cell
    return [join $line]
}

# decks
proc nand3::leakage_names {} {
    variable vectors
    lmap index $vectors {string cat leak_v $index _a}
}

proc nand3::leakage_deck {cell ports header netlist vdd {options {}}} {
    variable vectors
    variable leakage_options
    if {$options eq {}} {
        set options $leakage_options
    }
    set lines [list "$cell leakage for each input vector, sleep devices off" \
        ".include $header" ".include $netlist" ".options $options" "" \
        "vhi hi 0 $vdd" "vlo lo 0 0"]

    foreach index $vectors {
        set nets [dict create VDD vdd$index VSS 0 Y y$index SLEEP hi SLEEP_B lo]
        foreach port {A B C} bit [split [bits $index] {}] {
            dict set nets $port [expr {$bit ? "hi" : "lo"}]
        }
        lappend lines "vdd$index vdd$index 0 $vdd" [instance x$index $cell $ports $nets]
    }

    lappend lines "" .control "set num_threads=1" op
    foreach index $vectors {
        lappend lines "let leak$index = -i(vdd$index)"
    }
    foreach index $vectors name [leakage_names] {
        lappend lines "echo \"nand3 $name = \$&leak$index\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Y of every vector with the sleep devices on, the NAND3 function after extraction
proc nand3::logic_names {} {
    variable vectors
    lmap index $vectors {string cat y_v $index _v}
}

proc nand3::logic_deck {cell ports header netlist vdd} {
    variable vectors
    set lines [list "$cell output for each input vector, sleep devices on" \
        ".include $header" ".include $netlist" "" \
        "vhi hi 0 $vdd" "vlo lo 0 0" "vdd vdd 0 $vdd"]
    foreach index $vectors {
        set nets [dict create VDD vdd VSS 0 Y y$index SLEEP lo SLEEP_B hi]
        foreach port {A B C} bit [split [bits $index] {}] {
            dict set nets $port [expr {$bit ? "hi" : "lo"}]
        }
        lappend lines [instance x$index $cell $ports $nets]
    }
    lappend lines "" .control "set num_threads=1" op
    foreach index $vectors name [logic_names] {
        lappend lines "echo \"nand3 $name = \$&v(y$index)\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# vectors whose Y is not within 10% of the rail that NAND3 gives
proc nand3::logic_errors {vdd levels} {
    variable vectors
    variable high
    variable low
    set vdd [spice::positive nand3 "supply" $vdd]
    if {[llength $levels] != [llength $vectors]} {
        error "nand3: [llength $levels] output levels, expected exactly [llength $vectors]"
    }
    set errors 0
    foreach index $vectors volts $levels {
        set volts [spice::number $volts]
        if {$index == 7 ? $volts > $low * $vdd : $volts < $high * $vdd} {
            incr errors
        }
    }
    return $errors
}

proc nand3::delay_names {} {
    variable arcs
    set names {}
    foreach arc $arcs {
        lappend names delay_${arc}_s
    }
    foreach input {a b c} {
        lappend names y_${input}_start_v y_${input}_middle_v y_${input}_end_v
    }
    return $names
}

# each input in turn rises at start and falls one window later with the others high
proc nand3::delay_deck {cell ports header netlist vdd} {
    variable ramp
    variable load
    variable start
    variable window
    variable step
    variable max_step
    set start [format %.6g $start]
    set fall [format %.6g [expr {$start + $window}]]
    set stop [format %.6g [expr {$fall + $window}]]
    set half [format %.6g [expr {$vdd / 2.0}]]

    set lines [list "$cell delay with one input toggling, sleep devices on" \
        ".include $header" ".include $netlist" "" \
        "vhi hi 0 $vdd" "vlo lo 0 0" "vdd vdd 0 $vdd"]

    foreach input {a b c} {
        set pwl [list 0 0 $start 0 [format %.6g [expr {$start + $ramp}]] $vdd \
            $fall $vdd [format %.6g [expr {$fall + $ramp}]] 0]
        set nets [dict create A hi B hi C hi VDD vdd VSS 0 Y y_$input SLEEP lo SLEEP_B hi]
        dict set nets [string toupper $input] in_$input
        lappend lines "v$input in_$input 0 pwl([join $pwl])" \
            [instance x$input $cell $ports $nets] "cload_$input y_$input 0 $load"
    }

    lappend lines "" .control "set num_threads=1" "tran $step [format %.6g [expr {$stop + $start}]] 0 $max_step"
    foreach input {a b c} {
        lappend lines \
            "meas tran delay_${input}_rise trig v(in_$input) val=$half rise=1 targ v(y_$input) val=$half fall=1 td=$start" \
            "meas tran delay_${input}_fall trig v(in_$input) val=$half fall=1 targ v(y_$input) val=$half rise=1 td=$fall" \
            "meas tran y_${input}_start find v(y_$input) at=$start" \
            "meas tran y_${input}_middle find v(y_$input) at=$fall" \
            "meas tran y_${input}_end find v(y_$input) at=$stop"
    }
    foreach input {a b c} {
        foreach edge {rise fall} {
            lappend lines "echo \"nand3 delay_${input}_${edge}_s = \$&delay_${input}_${edge}\""
        }
        foreach when {start middle end} {
            lappend lines "echo \"nand3 y_${input}_${when}_v = \$&y_${input}_$when\""
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# figures from the results of both decks
proc nand3::leakage_figures {vdd results} {
    variable vectors
    set amperes [lmap name [leakage_names] {dict get $results $name}]
    set picoamperes [currents $amperes]
    set sum [leakage_sum $vdd $picoamperes]
    set mean [spice::mean nand3 [lmap current $picoamperes {expr {$vdd * $current}}]]
    lassign [argmin $picoamperes] least ties

    set figures [dict create]
    foreach index $vectors current $picoamperes {
        dict set figures leak_v${index}_pa $current
    }
    dict set figures leak_sum_pw $sum
    dict set figures leak_mean_pw $mean
    dict set figures argmin $least
    dict set figures argmin_ties $ties
    return $figures
}

proc nand3::delay_figures {vdd results} {
    variable arcs
    variable window
    foreach input {a b c} {
        foreach moment {start middle end} {
            level $input $moment [dict get $results y_${input}_${moment}_v] $vdd
        }
    }

    set delays [dict create]
    foreach arc $arcs {
        dict set delays $arc [delay $arc [dict get $results delay_${arc}_s] $window]
    }
    set worst [lindex [worst_delay $delays] 1]

    set figures [dict create]
    dict for {arc value} $delays {
        dict set figures delay_${arc}_ps $value
    }
    dict set figures delay_ps $worst

    # Y rises through the header and falls through the footer
    foreach {edge inputs} {rise {a_fall b_fall c_fall} fall {a_rise b_rise c_rise}} {
        dict set figures delay_y_${edge}_ps [tcl::mathfunc::max {*}[lmap arc $inputs {dict get $delays $arc}]]
    }
    return $figures
}

proc nand3::format_figures {figures} {
    set lines {}
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.6g" $name $value]
        }
    }
    return [join $lines \n]
}
