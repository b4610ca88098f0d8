package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] cells.tcl]
source [file join [file dirname [file normalize [info script]]] sequential.tcl]

namespace eval char {
    # the kit's 7 by 7 grid: input slew (ns) by output load (pF)
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # delay at 50%, slew from 20% to 80%, a straight input ramp
    variable delay_level 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # the probe gives every edge this long at the largest slew, with this step,
    # to find each load's window; every edge must end within settle of its rail
    variable probe_window 4e-6
    variable probe_step 2e-9
    variable start 0.1e-9
    variable settle 0.01
    variable options {method=gear reltol=1e-4}
    variable leakage_options {gmin=1e-18 abstol=1e-18}

    # A switch that is on joins its rail to the supply through tens of microns
    # of channel, and the operating point of the 16-unit header at ss does not
    # converge to 1e-18 A. Its supply current is gate and junction leakage far
    # below this run's resolution.
    variable on_switch_options {gmin=1e-18 abstol=1e-16}
    variable on_switch_resolution 1e-15

    # ngspice resolves an operating point's supply current to a few abstol, so
    # a current below this bound is reported as the bound
    variable resolution 1e-17

    # the library's largest slew, as the kit's default_max_transition
    variable max_transition 2.5074

    # the specify delay of an arc is its table entry at these indices, counted from 0
    variable specify_slew 1
    variable specify_load 1
}

# Liberty functions

# value of a function in Liberty's syntax for a dict of pin values
proc char::evaluate {function values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!&|^*+()]|\s+|.} $function]
    set text ""
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                error "char: function '$function' names '$token', which is not an input"
            }
            set bit [dict get $values $token]
            if {$bit ni {0 1}} {
                error "char: input $token is '$bit', not 0 or 1"
            }
            append text $bit
        } elseif {[string is space $token]} {
            append text " "
        } else {
            switch -- $token {
                0 - 1 - ( - ) - ^ {append text $token}
                ! {append text !}
                & - * {append text " && "}
                | - + {append text " || "}
                default {error "char: function '$function' holds '$token', which the characteriser does not read (it takes ! & * | + ^, parentheses, 0 and 1)"}
            }
        }
    }
    if {[string trim $text] eq "" || [catch {expr "($text) ? 1 : 0"} value]} {
        error "char: function '$function' cannot be evaluated"
    }
    return $value
}

# every combination of the pins as dicts of 0 and 1, the first pin most significant
proc char::vectors {pins} {
    set result {}
    set count [llength $pins]
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set vector [dict create]
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set vector $pin [expr {($index >> $bit) & 1}]
            incr bit -1
        }
        lappend result $vector
    }
    return $result
}

# Liberty's when for a vector, as the kit writes it (A&!B)
proc char::when {vector} {
    set terms {}
    dict for {pin bit} $vector {
        lappend terms [expr {$bit ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# arcs of one output: related input, sense, and the side states that let the
# input through; a side state is a dict of the other inputs
proc char::arcs {inputs function} {
    set arcs {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set sides {}
        set senses {}
        foreach side [vectors $others] {
            set low [evaluate $function [dict merge $side [dict create $pin 0]]]
            set high [evaluate $function [dict merge $side [dict create $pin 1]]]
            if {$low != $high} {
                lappend sides $side
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            }
        }
        if {![llength $sides]} {
            continue
        }
        set senses [lsort -unique $senses]
        if {[llength $senses] > 1} {
            error "char: $pin is not unate in '$function', which the characteriser does not handle"
        }
        lappend arcs [list $pin [lindex $senses 0] $sides]
    }
    return $arcs
}

# views

# ports of the only subcircuit of a netlist
proc char::ports {netlist cell} {
    set found {}
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            lappend found $name [regexp -all -inline {\S+} $ports]
        }
    }
    if {[llength $found] != 2} {
        error "char: $cell: expected exactly one subcircuit in its netlist, found [expr {[llength $found] / 2}]"
    }
    lassign $found name ports
    if {$name ne $cell} {
        error "char: $cell: its netlist holds subcircuit $name"
    }
    return $ports
}

# pin directions from the PININFO line of the cell's subcircuit: input,
# output or inout
proc char::directions {cdl cell} {
    set info {}
    set inside 0
    foreach line [split $cdl \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\*\.PININFO\s+(.*)$} $line -> found]} {
            set info $found
            break
        }
    }
    if {$info eq {}} {
        error "char: $cell: its CDL has no *.PININFO line in subcircuit $cell"
    }
    set directions [dict create]
    foreach entry [regexp -all -inline {\S+} $info] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*):([IOB])$} $entry -> pin kind]} {
            error "char: $cell: PININFO entry '$entry' is not PIN:I, PIN:O or PIN:B"
        }
        dict set directions $pin [dict get {I input O output B inout} $kind]
    }
    return $directions
}

# area from the LEF's SIZE
proc char::area {lef cell} {
    if {![regexp "(?:^|\n)\\s*MACRO\\s+$cell\\s*\n(.*?)\n\\s*END\\s+$cell\\s*(?:\n|\$)" $lef -> macro]} {
        error "char: $cell: its LEF holds no MACRO $cell"
    }
    if {![regexp {(?:^|\n)\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]} {
        error "char: $cell: its LEF has no SIZE in MACRO $cell"
    }
    set width [spice::positive char "$cell width" $width]
    set height [spice::positive char "$cell height" $height]
    return [expr {round($width * $height * 1e4) / 1e4}]
}

# decks

# a line instantiating cell with nets given by port name
proc char::instance {name cell ports nets} {
    set line [list $name]
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "char: no net for port $port of $cell"
        }
        lappend line [dict get $nets $port]
    }
    lappend line $cell
    return [join $line]
}

proc char::fmt {value} {
    format %.6g $value
}

proc char::deck_head {title header netlist options} {
    list $title ".include $header" ".include $netlist" ".options $options" ""
}

# one input pin toggling in each instance, at its own slew and into its own
# load; the input goes to the level that flips the output first and comes back
# one window later
proc char::arc_deck {cell ports pin output sense side points window max_step vdd header netlist} {
    variable start
    variable options
    variable delay_level
    variable slew_low
    variable slew_high

    set window [spice::positive char "window" $window]
    set max_step [spice::positive char "largest time step" $max_step]
    set first [expr {$start + $window}]
    set stop [expr {$start + 2 * $window}]

    # the input rises first, so the output rises first for a positive arc
    set in_edges {rise fall}
    set out_edges [expr {$sense eq "positive_unate" ? {rise fall} : {fall rise}}]

    set lines [deck_head "$cell $pin to $output" $header $netlist $options]
    lappend lines "vhi hi 0 $vdd" "vlo lo 0 0"
    set index 0
    foreach point $points {
        lassign $point slew load
        incr index
        set ramp [expr {[spice::positive char "slew" $slew] * 1e-9 / ($slew_high - $slew_low)}]
        set pwl [list 0 0 [fmt $start] 0 [fmt [expr {$start + $ramp}]] $vdd \
            [fmt $first] $vdd [fmt [expr {$first + $ramp}]] 0]
        set nets [dict create VSS 0 VDD vdd$index $pin in$index]
        dict for {other bit} $side {
            dict set nets $other [expr {$bit ? "hi" : "lo"}]
        }
        foreach port $ports {
            if {![dict exists $nets $port]} {
                dict set nets $port ${port}_$index
            }
        }
        lappend lines "vdd$index vdd$index 0 $vdd" "vin$index in$index 0 pwl([join $pwl])" \
            [instance x$index $cell $ports $nets] \
            "cl$index [dict get $nets $output] 0 [fmt [expr {[spice::positive char "load" $load] * 1e-12}]]"
    }

    set half [fmt [expr {$vdd * $delay_level}]]
    set low [fmt [expr {$vdd * $slew_low}]]
    set high [fmt [expr {$vdd * $slew_high}]]

    # the run goes one step past the window, because its last time point can
    # round to just below the stop time and the final level is read at stop
    lappend lines "" .control "set num_threads=1" \
        "tran 1e-13 [fmt [expr {$stop + $max_step}]] 0 [fmt $max_step]"
    set names {}
    for {set index 1} {$index <= [llength $points]} {incr index} {
        set y "v(${output}_$index)"
        foreach edge {1 2} in_edge $in_edges out_edge $out_edges from [list $start $first] to [list $first $stop] {
            set td [fmt $from]
            lappend lines "meas tran d${edge}_$index trig v(in$index) val=$half $in_edge=1 td=$td targ $y val=$half $out_edge=1 td=$td"
            if {$out_edge eq "rise"} {
                lappend lines "meas tran s${edge}_$index trig $y val=$low rise=1 td=$td targ $y val=$high rise=1 td=$td"
            } else {
                lappend lines "meas tran s${edge}_$index trig $y val=$high fall=1 td=$td targ $y val=$low fall=1 td=$td"
            }
            lappend lines "meas tran q${edge}_$index integ i(vdd$index) from=$td to=[fmt $to]" \
                "meas tran c${edge}_$index integ i(vin$index) from=$td to=[fmt $to]" \
                "meas tran y${edge}_$index find $y at=[fmt $to]"
            lappend names d${edge}_$index s${edge}_$index q${edge}_$index c${edge}_$index y${edge}_$index
        }
        lappend lines "meas tran y0_$index find $y at=[fmt $start]"
        lappend names y0_$index
    }
    foreach name $names {
        lappend lines "echo \"char $name = \$&$name\""
    }

    # the last line, so that a log cut short is seen
    lappend lines {echo "char done = 1"} .endc .end
    return [list [join $lines \n]\n [concat $names done]]
}

# window and largest step of each load's deck from the probe's results at the
# largest slew: the window holds the ramp and twice the settling of the slower
# edge, and the step is 1/200 of the faster output slew
proc char::windows {context results} {
    variable slews
    variable loads
    variable slew_low
    variable slew_high
    variable probe_window
    set ramp [expr {[lindex $slews end] * 1e-9 / ($slew_high - $slew_low)}]
    set windows {}
    set index 0
    foreach load $loads {
        incr index
        set settle 0.0
        set fastest {}
        foreach edge {1 2} {
            set delay [value $context $results d${edge}_$index]
            set slew [value $context $results s${edge}_$index positive]
            set settle [expr {max($settle, $delay + 4 * $slew)}]
            if {$fastest eq {} || $slew < $fastest} {
                set fastest $slew
            }
        }
        set window [expr {$ramp + 2 * $settle}]
        if {$window > $probe_window} {
            error [format "%s: load %s pF needs a window of %.4g ns, longer than the probe's %.4g ns" \
                $context $load [expr {$window * 1e9}] [expr {$probe_window * 1e9}]]
        }
        lappend windows [list [fmt $window] [fmt [expr {$fastest / 200}]]]
    }
    return $windows
}

# supply current of every input state at its operating point
proc char::leakage_deck {cell ports inputs states vdd header netlist} {
    variable leakage_options
    set lines [deck_head "$cell leakage of each input state" $header $netlist $leakage_options]
    lappend lines "vhi hi 0 $vdd" "vlo lo 0 0"
    set names {}
    set index 0
    foreach state $states {
        incr index
        set nets [dict create VSS 0 VDD vdd$index]
        dict for {pin bit} $state {
            dict set nets $pin [expr {$bit ? "hi" : "lo"}]
        }
        foreach port $ports {
            if {![dict exists $nets $port]} {
                dict set nets $port ${port}_$index
            }
        }
        lappend lines "vdd$index vdd$index 0 $vdd" [instance x$index $cell $ports $nets]
        lappend names leak$index
    }
    lappend lines "" .control "set num_threads=1" op
    for {set index 1} {$index <= [llength $states]} {incr index} {
        lappend lines "let leak$index = -i(vdd$index)"
    }
    foreach name $names {
        lappend lines "echo \"char $name = \$&$name\""
    }

    # the last line, so that a log cut short is seen
    lappend lines {echo "char done = 1"} .endc .end
    return [list [join $lines \n]\n [concat $names done]]
}

# a header is off while its pin is high, a footer while its pin is low
proc char::switch_on {polarity state switch} {
    expr {[dict get $state $switch] == ($polarity eq "footer")}
}

# supply power over VDD of a switch cell in one state of its pin, one state a
# deck. The rail of a switch that is off is held at the other supply, and the
# power of both sources counts. A switch that is on has its rail joined to
# its own supply.
proc char::switch_leakage_deck {cell ports switch virtual polarity state vdd header netlist} {
    variable leakage_options
    variable on_switch_options
    set on [switch_on $polarity $state $switch]
    set own [expr {$polarity eq "footer" ? 0 : "vdd"}]
    set nets [dict create VSS 0 VDD vdd $switch [expr {[dict get $state $switch] ? "hi" : "lo"}] \
        $virtual [expr {$on ? $own : "rail"}]]
    foreach port $ports {
        if {![dict exists $nets $port]} {
            dict set nets $port ${port}_1
        }
    }
    set lines [deck_head "$cell leakage with $switch at [dict get $state $switch]" $header $netlist \
        [expr {$on ? $on_switch_options : $leakage_options}]]
    lappend lines "vhi hi 0 $vdd" "vlo lo 0 0" "vdd vdd 0 $vdd"
    if {$on} {
        set power "-i(vdd)"
    } else {
        lappend lines "vrail rail 0 [expr {$polarity eq "footer" ? $vdd : 0}]"
        set power "-(v(vdd)*i(vdd) + v(rail)*i(vrail)) / $vdd"
    }
    lappend lines [instance x1 $cell $ports $nets] \
        "" .control "set num_threads=1" op "let leak = $power" \
        {echo "char leak = $&leak"} {echo "char done = 1"} .endc .end
    return [list [join $lines \n]\n {leak done}]
}

# charge into a switch's pin over one rise and one fall, with the rail held at
# its own supply as the domain's decoupling holds it
proc char::switch_deck {cell ports switch virtual vdd header netlist {polarity header}} {
    variable slews
    variable start
    variable options
    variable slew_low
    variable slew_high
    set window 20e-9
    set max_step 10e-12
    set ramp [expr {[lindex $slews 0] * 1e-9 / ($slew_high - $slew_low)}]
    set first [expr {$start + $window}]
    set stop [expr {$start + 2 * $window}]
    set pwl [list 0 0 [fmt $start] 0 [fmt [expr {$start + $ramp}]] $vdd \
        [fmt $first] $vdd [fmt [expr {$first + $ramp}]] 0]

    set lines [deck_head "$cell charge into $switch" $header $netlist $options]
    set nets [dict create VSS 0 VDD vdd $switch in $virtual [expr {$polarity eq "footer" ? 0 : "vdd"}]]
    foreach port $ports {
        if {![dict exists $nets $port]} {
            dict set nets $port ${port}_1
        }
    }
    lappend lines "vdd vdd 0 $vdd" "vin in 0 pwl([join $pwl])" [instance x1 $cell $ports $nets] \
        "" .control "set num_threads=1" "tran 1e-12 [fmt $stop] 0 [fmt $max_step]" \
        "meas tran c1 integ i(vin) from=[fmt $start] to=[fmt $first]" \
        "meas tran c2 integ i(vin) from=[fmt $first] to=[fmt $stop]" \
        {echo "char c1 = $&c1"} {echo "char c2 = $&c2"} {echo "char done = 1"} .endc .end
    return [list [join $lines \n]\n {c1 c2 done}]
}

# reductions

# a result of a run as a number, or an error naming the run
proc char::value {context results name {sign any}} {
    if {![dict exists $results $name]} {
        error "$context: no result $name"
    }
    set text [dict get $results $name]
    if {[catch {spice::number $text} number]} {
        error "$context: result $name is '$text', not a number"
    }
    if {$sign eq "positive" && $number <= 0} {
        error "$context: result $name is '$text', not positive"
    }
    return $number
}

# a leakage current in A, at least the resolution
proc char::resolved {context text {bound {}}} {
    if {$bound eq {}} {
        set bound $char::resolution
    }
    if {[catch {spice::number $text} current]} {
        error "$context: the supply current '$text' is not a number"
    }
    if {$current < -$bound} {
        error [format "%s: the supply current is %.4g A, less than zero" $context $current]
    }
    return [expr {max($current, $bound)}]
}

# a level that must be within settle of a rail
proc char::settled {context volts rail vdd} {
    variable settle
    if {[catch {spice::number $volts} volts]} {
        error "$context: $volts"
    }
    if {abs($volts - $rail) > $settle * $vdd} {
        error [format "%s: output is %.4g V where it must have settled at %.4g V" $context $volts $rail]
    }
}

# per instance: delays and slews of both output edges in ns, energies in pJ and
# input charge per edge in C, from one arc deck's results
proc char::arc_point {context results index load sense vdd window leakage_first leakage_second} {
    set out_edges [expr {$sense eq "positive_unate" ? {rise fall} : {fall rise}}]
    set rails [expr {$sense eq "positive_unate" ? [list 0 $vdd 0] : [list $vdd 0 $vdd]}]
    foreach moment {0 1 2} rail $rails {
        settled "$context, load $load pF, edge $moment" [value $context $results y${moment}_$index] $rail $vdd
    }
    set point [dict create]
    foreach edge {1 2} out_edge $out_edges leakage [list $leakage_first $leakage_second] {
        set delay [value $context $results d${edge}_$index]
        set slew [value $context $results s${edge}_$index positive]
        dict set point delay_$out_edge [expr {$delay * 1e9}]
        dict set point slew_$out_edge [expr {$slew * 1e9}]

        # supply energy beyond leakage, less what charges the load
        set energy [expr {-[value $context $results q${edge}_$index] * $vdd - $leakage * $window}]
        if {$out_edge eq "rise"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        dict set point energy_$out_edge [expr {$energy * 1e12}]
        dict set point charge_$edge [expr {-[value $context $results c${edge}_$index]}]
    }
    return $point
}

# the greatest of the values at each position of equal-length lists
proc char::greatest {tables} {
    if {![llength $tables]} {
        error "char: greatest of no tables"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} {
            error "char: tables of [llength $result] and [llength $table] values"
        }
        set result [lmap a $result b $table {expr {max($a, $b)}}]
    }
    return $result
}

proc char::mean_table {tables} {
    if {![llength $tables]} {
        error "char: mean of no tables"
    }
    set sum [lrepeat [llength [lindex $tables 0]] 0.0]
    foreach table $tables {
        if {[llength $table] != [llength $sum]} {
            error "char: tables of [llength $sum] and [llength $table] values"
        }
        set sum [lmap a $sum b $table {expr {$a + $b}}]
    }
    lmap a $sum {expr {$a / [llength $tables]}}
}

# the largest load of the grid at which no output slew exceeds the library's
# largest slew; transitions is a flat slew-by-load table
proc char::max_capacitance {transitions} {
    variable slews
    variable loads
    variable max_transition
    if {[llength $transitions] != [llength $slews] * [llength $loads]} {
        error "char: a transition table of [llength $transitions] values, expected [expr {[llength $slews] * [llength $loads]}]"
    }
    set best {}
    set column 0
    foreach load $loads {
        set worst 0.0
        for {set row 0} {$row < [llength $slews]} {incr row} {
            set worst [expr {max($worst, [lindex $transitions [expr {$row * [llength $loads] + $column}]])}]
        }
        if {$worst > $max_transition} {
            break
        }
        set best $load
        incr column
    }
    if {$best eq {}} {
        error "char: the output slew exceeds $max_transition ns at the smallest load"
    }
    return $best
}
