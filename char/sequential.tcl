package require Tcl 8.6

namespace eval char {
    # a state is set once by a transient, and its node voltages start every
    # later run as nodesets, or as initial conditions after a clock cycle, so
    # that a run holds only the edges it measures
    variable state_step 2e-9
    variable save_time 4e-9
    variable sequential_options {method=gear reltol=1e-4 trtol=0.5}
    variable sequential_step 1e-9

    # the master's stack nodes float after a CLK edge and relax for
    # microseconds, so constraints also run right after a clock cycle: CLK
    # high this long after its ramp, the run taken over this long after the
    # cycle's last ramp
    variable cycle_high 2e-9
    variable cycle_gap 1e-9

    # largest step of the cycle and the constraint runs; 1 ns steps lose the
    # charge that the stack nodes share at the edge
    variable constraint_step 10e-12

    # cases of one constraint deck, so that a round's decks share the workers
    variable constraint_chunk 4

    # Q must settle within the window after the ramp of a measured edge
    variable sequential_window 20e-9

    # the kit's 4 by 4 constraint grid: data slew by clock slew (ns)
    variable constraint_slews {0.0186 0.51636 1.263 2.5074}

    # a data edge passes where Q takes its new level, never swings back past
    # glitch of the supply, and its clock-to-Q delay is at most pushout above
    # the delay with the data long settled
    variable pushout 0.1
    variable glitch 0.1

    # bisection steps of each constraint, in a bracket that reaches this far
    # beyond both ramps on either side of the clock edge
    variable bisection_steps 9
    variable bracket_margin 0.3e-9

    # constraints are found with this load on Q (pF), and Q gets this long
    # to settle after the last edge
    variable constraint_load 0.001
    variable constraint_settle 3e-9

    # each edge of an input pin is given this long for its charge
    variable charge_window 10e-9

    # the sleep figure is the mean power over the last quarter of quiet_time
    # with the primary supply at 0 V, because nodes left floating take
    # hundreds of microseconds to settle; the quarter before must agree within
    # leakage_agree or leakage_floor (W), about the transient's resolution
    variable quiet_time 1e-3
    variable leakage_agree 0.01
    variable leakage_floor 1e-14
    variable transient_leakage_options {method=gear reltol=1e-4 gmin=1e-18 abstol=1e-15}

    # the specify setup and hold of a data edge are the entries at this index
    # of both constraint slews
    variable specify_constraint 0
}

# stimulus

# a time in s for a deck, fine enough for a bisection step
proc char::moment {value} {
    format %.10g $value
}

# the full length of a straight ramp whose 20% to 80% time is slew (ns)
proc char::ramp {slew} {
    variable slew_low
    variable slew_high
    expr {[spice::positive char "slew" $slew] * 1e-9 / ($slew_high - $slew_low)}
}

# piecewise-linear points of each pin from events {time pin level ramp}; a
# pin starts at its level in initial, levels are 0 or 1 of the supply, an
# event to the level a pin already has is dropped, and every list ends at 1 s
proc char::pwl {initial events vdd} {
    set points [dict create]
    set last [dict create]
    dict for {pin level} $initial {
        dict set points $pin [list 0 [fmt [expr {$level * $vdd}]]]
        dict set last $pin [list 0 $level]
    }
    foreach event [lsort -real -index 0 $events] {
        lassign $event time pin level ramp
        if {![dict exists $last $pin]} {
            error "char: an event on $pin, which has no initial level"
        }
        if {$level ni {0 1}} {
            error "char: $pin is set to '$level', not 0 or 1"
        }
        set ramp [spice::positive char "ramp of $pin" $ramp]
        lassign [dict get $last $pin] ready old
        if {$level == $old} {
            continue
        }
        # times a femtosecond apart are one time, as the sums that make them round
        if {$time < $ready - 1e-15} {
            error [format "char: %s starts an edge at %.6g ns, before its last edge ends at %.6g ns" \
                $pin [expr {$time * 1e9}] [expr {$ready * 1e9}]]
        }
        if {$time > $ready + 1e-15} {
            dict lappend points $pin [moment $time] [fmt [expr {$old * $vdd}]]
        }
        dict lappend points $pin [moment [expr {$time + $ramp}]] [fmt [expr {$level * $vdd}]]
        dict set last $pin [list [expr {$time + $ramp}] $level]
    }
    dict for {pin state} $last {
        if {[lindex $state 0] >= 1} {
            error "char: $pin is still moving at 1 s"
        }
        dict lappend points $pin 1 [fmt [expr {[lindex $state 1] * $vdd}]]
    }
    return $points
}

# events from time on that leave the stored value q in the flip-flop and, for
# a retention cell, balloon in its balloon latch; returns {events time}
proc char::prime {entry time q {balloon {}}} {
    variable state_step
    variable save_time
    variable slews
    set fast [ramp [lindex $slews 0]]
    set clock [dict get $entry clock]
    set data [dict get $entry data]
    set events {}
    if {$balloon ne {}} {
        set save [dict get $entry save]
        lappend events [list $time $data $balloon $fast]
        lappend events [list [set time [expr {$time + $state_step}]] $clock 1 $fast]
        lappend events [list [set time [expr {$time + $state_step}]] $clock 0 $fast]
        lappend events [list [set time [expr {$time + $state_step}]] $save 1 $fast]
        lappend events [list [set time [expr {$time + $save_time}]] $save 0 $fast]
        set time [expr {$time + $state_step}]
    }
    lappend events [list $time $data $q $fast]
    lappend events [list [set time [expr {$time + $state_step}]] $clock 1 $fast]
    lappend events [list [set time [expr {$time + $state_step}]] $clock 0 $fast]
    return [list $events [expr {$time + $state_step}]]
}

# states

# a state is {levels {pin level ...} q Q balloon B clocked C}: the inputs'
# levels, the stored value, for a retention cell the balloon's value ({}
# otherwise), and whether the state ends with the clock cycle that stored Q
proc char::state {inputs entry q balloon settings {clocked 0}} {
    set levels [dict create]
    foreach pin $inputs {
        dict set levels $pin 0
    }
    dict for {pin level} $settings {
        if {![dict exists $levels $pin]} {
            error "char: a state sets $pin, which is not an input"
        }
        dict set levels $pin $level
    }
    if {![dict exists $entry save]} {
        set balloon {}
    }
    dict create levels $levels q $q balloon $balloon clocked $clocked
}

# a state's name, for its run folder
proc char::state_name {state} {
    set name q[dict get $state q]
    if {[dict get $state balloon] ne {}} {
        append name _b[dict get $state balloon]
    }
    dict for {pin level} [dict get $state levels] {
        append name _[string tolower $pin]$level
    }
    if {[dict get $state clocked]} {
        append name _clocked
    }
    return $name
}

# the deck that sets a state and writes its node voltages to state.raw; a
# clocked state stores the other value first, then CLK rises and stores Q
# and falls as D moves to its level
proc char::state_deck {cell ports inputs entry state vdd header netlist} {
    variable start
    variable state_step
    variable sequential_options
    variable slews
    variable loads
    variable cycle_high
    variable cycle_gap
    variable constraint_step
    set fast [ramp [lindex $slews 0]]
    set output [dict get $entry output]
    set clock [dict get $entry clock]
    set data [dict get $entry data]
    set levels [dict get $state levels]
    set q [dict get $state q]
    set clocked [dict get $state clocked]
    if {$clocked} {
        if {[dict get $levels $clock]} {
            error "char: a clocked state ends with CLK low, not at 1"
        }
        lassign [prime $entry $start [expr {!$q}] [dict get $state balloon]] events time
    } else {
        lassign [prime $entry $start $q [dict get $state balloon]] events time
    }
    if {[dict get $levels $clock] && !$clocked} {
        lappend events [list $time $clock 1 $fast]
        set time [expr {$time + $state_step}]
    }
    dict for {pin level} $levels {
        if {$pin ne $clock && !($clocked && $pin eq $data)} {
            lappend events [list $time $pin $level $fast]
        }
    }
    if {$clocked} {
        lappend events [list $time $data $q $fast]
        set rise [expr {$time + $state_step}]
        set fall [expr {$rise + $fast + $cycle_high}]
        lappend events [list $rise $clock 1 $fast] [list $fall $clock 0 $fast] [list $fall $data [dict get $levels $data] $fast]
        set stop [expr {$fall + $fast + $cycle_gap}]
        set window [expr {$stop - $fall}]
        set largest $constraint_step
    } else {
        set stop [expr {$time + $state_step}]
        set window [expr {$state_step / 2}]
        set largest 1e-10
    }
    set initial [dict map {pin level} $levels {list 0}]
    set lines [deck_head "$cell state [state_name $state]" $header $netlist $sequential_options]
    lappend lines {*}[staged $cell $ports 1 [pwl $initial $events $vdd] \
        [supplies $ports $inputs $output $vdd] $output [lindex $loads 0]] \
        "" .control "set num_threads=1" \
        "tran 1e-13 [moment $stop] [moment [expr {$stop - $window}]] [fmt $largest]" \
        "meas tran y find v([string tolower $output]_1) at=[moment $stop]" \
        "set filetype=ascii" "write state.raw" {echo "char y = $&y"} {echo "char done = 1"} .endc .end
    return [list [join $lines \n]\n {y done}]
}

# nodesets of instance index from the node voltages of a state's instance 1,
# or with kind ic the initial conditions that start a run at those voltages;
# the voltages inside a device model (their names hold '#') are left out
proc char::nodesets {context values index {kind nodeset}} {
    set lines {}
    dict for {name value} $values {
        if {[string first # $name] >= 0 || ![regexp {^v\((.*)\)$} $name -> node]} {
            continue
        }
        if {[regsub {^x1\.} $node x$index. node] || [regsub {_1$} $node _$index node]} {
            lappend lines ".$kind v($node)=[fmt $value]"
        }
    }
    if {![llength [lsearch -all -glob $lines ".$kind v(x$index.*"]]} {
        error "$context: the state's node voltages hold no node inside x1"
    }
    return $lines
}

# the node voltages of a finished state run
proc char::state_values {context dir} {
    set path [file join $dir state.raw]
    if {![file exists $path]} {
        error "$context: no node voltages at $path"
    }
    if {[catch {spice::raw_values [spice::slurp $path]} values]} {
        error "$context: $values, in $path"
    }
    return $values
}

# instances and decks

# lines of one instance: a source for every input and supply, a load on the
# output; nets are the ports in lower case with the index
proc char::staged {cell ports index waves supplies output load} {
    set nets [dict create VSS 0]
    foreach port $ports {
        if {$port ne "VSS"} {
            dict set nets $port [string tolower $port]_$index
        }
    }
    set lines {}
    dict for {pin points} $waves {
        lappend lines "v[dict get $nets $pin] [dict get $nets $pin] 0 pwl([join $points])"
    }
    dict for {port level} $supplies {
        if {[llength $level] > 1} {
            lappend lines "v[dict get $nets $port] [dict get $nets $port] 0 pwl([join $level])"
        } else {
            lappend lines "v[dict get $nets $port] [dict get $nets $port] 0 $level"
        }
    }
    lappend lines [instance x$index $cell $ports $nets] \
        "cl_$index [dict get $nets $output] 0 [fmt [expr {[spice::positive char "load" $load] * 1e-12}]]"
    return $lines
}

# the supply ports of a cell (its ports that are neither signals nor VSS), each at vdd
proc char::supplies {ports inputs output vdd} {
    set supplies [dict create]
    foreach port $ports {
        if {$port ni $inputs && $port ne $output && $port ne "VSS"} {
            dict set supplies $port $vdd
        }
    }
    return $supplies
}

# the power of every source of an instance, as an ngspice expression
proc char::power {ports output index} {
    set terms {}
    foreach port $ports {
        if {$port ne "VSS" && $port ne $output} {
            set net [string tolower $port]_$index
            lappend terms "v($net)*i(v$net)"
        }
    }
    return "-([join $terms { + }])"
}

# a deck of runs from one state: every case {events stop load measures} has
# its own edges, load and stop time, and its measures name its results; a
# deadline source lets a measure see a crossing where Q never makes one, and
# the runs of a clocked state start at its node voltages
proc char::case_deck {title cell ports inputs entry state values cases vdd header netlist {largest {}}} {
    variable sequential_options
    variable sequential_step
    variable loads
    if {$largest eq {}} {
        set largest $sequential_step
    }
    set kind [expr {[dict get $state clocked] ? "ic" : "nodeset"}]
    set output [dict get $entry output]
    set levels [dict get $state levels]
    set lines [deck_head $title $header $netlist $sequential_options]
    lappend lines {*}[staged $cell $ports 1 [pwl $levels {} $vdd] [supplies $ports $inputs $output $vdd] \
        $output [lindex $loads 0]] \
        "vdl_1 dl_1 0 0" \
        "bqr_1 qr_1 0 v=v([string tolower $output]_1)+v(dl_1)" \
        "bqf_1 qf_1 0 v=v([string tolower $output]_1)-v(dl_1)" \
        {*}[nodesets $title $values 1 $kind] "" .control "set num_threads=1"
    set names {}
    foreach case $cases {
        lassign $case events stop load measures deadline
        dict for {pin points} [pwl $levels $events $vdd] {
            lappend lines "alter @v[string tolower $pin]_1\[pwl\] = \[ [join $points] \]"
        }
        set step [fmt [expr {2 * $vdd}]]
        if {$deadline eq {}} {
            lappend lines "alter @vdl_1\[pwl\] = \[ 0 0 1 0 \]"
        } else {
            lappend lines "alter @vdl_1\[pwl\] = \[ 0 0 [moment $deadline] 0 [moment [expr {$deadline + 1e-12}]] $step 1 $step \]"
        }
        lappend lines \
            "alter cl_1 = [fmt [expr {[spice::positive char "load" $load] * 1e-12}]]" \
            "tran 1e-13 [moment [expr {$stop + 1e-10}]] 0 [fmt $largest]"
        foreach {name measure} $measures {
            lappend lines $measure "echo \"char $name = \$&$name\""
            lappend names $name
        }
        lappend lines "destroy all"
    }
    lappend lines {echo "char done = 1"} .endc .end
    return [list [join $lines \n]\n [concat $names done]]
}

# leakage

# the leakage states: every clock, data and stored value with the other inputs low
proc char::leakage_states {inputs entry} {
    set clock [dict get $entry clock]
    set data [dict get $entry data]
    lmap vector [vectors [list $clock $data q]] {
        set q [dict get $vector q]
        state $inputs $entry $q $q [dict create $clock [dict get $vector $clock] $data [dict get $vector $data]]
    }
}

# Liberty's when of a leakage state, inputs in port order and then the output
proc char::state_when {entry state} {
    when [dict merge [dict get $state levels] [dict create [dict get $entry output] [dict get $state q]]]
}

# supply current of every state at its operating point, from its node voltages
proc char::state_leakage_deck {cell ports inputs entry states values vdd header netlist} {
    variable leakage_options
    set output [dict get $entry output]
    set lines [deck_head "$cell leakage of each state" $header $netlist $leakage_options]
    set index 0
    foreach state $states state_values $values {
        incr index
        set levels [dict map {pin level} [dict get $state levels] {expr {$level * $vdd}}]
        foreach pin $inputs {
            set net [string tolower $pin]_$index
            lappend lines "v$net $net 0 [fmt [dict get $levels $pin]]"
        }
        set nets [dict create VSS 0]
        foreach port $ports {
            if {$port ne "VSS"} {
                dict set nets $port [string tolower $port]_$index
            }
        }
        dict for {port level} [supplies $ports $inputs $output $vdd] {
            lappend lines "v[dict get $nets $port] [dict get $nets $port] 0 $level"
        }
        lappend lines [instance x$index $cell $ports $nets] \
            {*}[nodesets "$cell leakage [state_name $state]" $state_values $index]
    }
    lappend lines "" .control "set num_threads=1" op
    set names {}
    for {set index 1} {$index <= [llength $states]} {incr index} {
        lappend lines "let leak$index = [power $ports $output $index]" \
            "let y$index = v([string tolower $output]_$index)"
        lappend names leak$index y$index
    }
    foreach name $names {
        lappend lines "echo \"char $name = \$&$name\""
    }
    lappend lines {echo "char done = 1"} .endc .end
    return [list [join $lines \n]\n [concat $names done]]
}

# input charge

# the states of the charge runs: each stored value and balloon, data at the stored value
proc char::charge_states {inputs entry} {
    set data [dict get $entry data]
    set states {}
    foreach q {0 1} {
        foreach balloon [expr {[dict exists $entry save] ? {0 1} : {{}}}] {
            lappend states [state $inputs $entry $q $balloon [dict create $data $q]]
        }
    }
    return $states
}

# the cases of one state's charge deck: each input moves away from its level
# and back at the smallest slew, and the charge from its source over each edge is measured
proc char::charge_cases {inputs state} {
    variable charge_window
    variable start
    variable slews
    variable loads
    set fast [ramp [lindex $slews 0]]
    set cases {}
    set index 0
    foreach pin $inputs {
        incr index
        set level [dict get $state levels $pin]
        set back [expr {$start + $charge_window}]
        set stop [expr {$back + $charge_window}]
        set source v[string tolower $pin]_1
        lappend cases [list [list [list $start $pin [expr {1 - $level}] $fast] [list $back $pin $level $fast]] \
            $stop [lindex $loads 0] [list \
                c1_$index "meas tran c1_$index integ i($source) from=[moment $start] to=[moment $back]" \
                c2_$index "meas tran c2_$index integ i($source) from=[moment $back] to=[moment $stop]"]]
    }
    return $cases
}

# arcs

# the state of an arc from the clock or from the restore pin, before Q
# moves from q: for the clock the data is the other value, for restore the
# balloon holds it
proc char::arc_state {inputs entry kind side q} {
    switch -- $kind {
        clock {
            state $inputs $entry $q $q [dict merge $side [dict create [dict get $entry data] [expr {1 - $q}]]]
        }
        restore {
            state $inputs $entry $q [expr {1 - $q}] $side
        }
        default {
            error "char: arc kind '$kind' is not clock or restore"
        }
    }
}

# side states: the save pin's levels for the clock arcs, and for the
# constraints each of them after a clock cycle and settled; the data pin's
# levels for the restore arc; restore stays low while the clock moves
proc char::sides {entry kind} {
    set saves [vectors [expr {[dict exists $entry save] ? [list [dict get $entry save]] : {}}]]
    switch -- $kind {
        clock {
            return $saves
        }
        constraint {
            set sides {}
            foreach clocked {1 0} {
                foreach side $saves {
                    lappend sides [dict merge $side [dict create clocked $clocked]]
                }
            }
            return $sides
        }
        restore {
            vectors [list [dict get $entry data]]
        }
        default {
            error "char: '$kind' has no side states"
        }
    }
}

# the cases of one arc deck: the related pin rises at each slew into load,
# and Q moves from its stored value to the other
proc char::arc_cases {entry kind q load} {
    variable slews
    variable start
    variable sequential_window
    set output [string tolower [dict get $entry output]]
    set related [dict get $entry $kind]
    set edge [expr {$q ? "fall" : "rise"}]
    set cases {}
    set index 0
    foreach slew $slews {
        incr index
        set ramp [ramp $slew]
        set stop [expr {$start + $ramp + $sequential_window}]
        set y v(${output}_1)
        lappend cases [list [list [list $start $related 1 $ramp]] $stop $load [list \
            d_$index "meas tran d_$index trig v([string tolower $related]_1) val=HALF rise=1 targ $y val=HALF $edge=1" \
            s_$index [expr {$edge eq "rise"
                ? "meas tran s_$index trig $y val=LOW rise=1 targ $y val=HIGH rise=1"
                : "meas tran s_$index trig $y val=HIGH fall=1 targ $y val=LOW fall=1"}] \
            y0_$index "meas tran y0_$index find $y at=[moment $start]" \
            y1_$index "meas tran y1_$index find $y at=[moment $stop]"]]
    }
    return $cases
}

# thresholds into the measures of cases
proc char::thresholds {cases vdd} {
    variable delay_level
    variable slew_low
    variable slew_high
    set map [list HALF [fmt [expr {$vdd * $delay_level}]] LOW [fmt [expr {$vdd * $slew_low}]] \
        HIGH [fmt [expr {$vdd * $slew_high}]]]
    lmap case $cases {
        lassign $case events stop load measures deadline
        list $events $stop $load [string map $map $measures] $deadline
    }
}

# delay and slew in ns of one case of an arc deck; Q must start at the
# stored value's rail and end at the other
proc char::arc_result {context results index q vdd} {
    settled "$context, before the edge" [value $context $results y0_$index] [expr {$q * $vdd}] $vdd
    settled "$context, after the edge" [value $context $results y1_$index] [expr {(1 - $q) * $vdd}] $vdd
    list [expr {[value $context $results d_$index positive] * 1e9}] \
        [expr {[value $context $results s_$index positive] * 1e9}]
}

# setup and hold

# the offset of a constraint case is the time from the data edge to the
# clock edge for setup and from the clock edge to the data edge for hold,
# both at half the supply; the cell passes at large offsets

# the bracket {low high} of a grid point: the data edge ends the margin before
# the clock ramp starts at one end and starts the margin after it ends at the other
proc char::bracket {data_slew clock_slew} {
    variable bracket_margin
    set reach [expr {([ramp $data_slew] + [ramp $clock_slew]) / 2 + $bracket_margin}]
    list [expr {-$reach}] $reach
}

# the state of a constraint run: for setup the data is at the stored value,
# for hold at the value to be stored, which Q does not hold yet; a side
# state's clocked says whether a clock cycle has just stored Q
proc char::constraint_state {inputs entry type edge side} {
    set rising [expr {$edge eq "rise"}]
    switch -- $type {
        setup {set q [expr {!$rising}]; set level $q}
        hold {set q $rising; set level [expr {!$rising}]}
        default {error "char: constraint type '$type' is not setup or hold"}
    }
    if {![dict exists $side clocked]} {
        error "char: the side state '$side' of a constraint does not say whether it is clocked"
    }
    state $inputs $entry $q $q [dict merge [dict remove $side clocked] [dict create [dict get $entry data] $level]] \
        [dict get $side clocked]
}

# one constraint case: the data edge at offset and the clock edge, placed so
# that the earliest data edge of the bracket would start at the start time;
# returns the case, the clock edge's half point and Q's new level
proc char::constraint_case {entry type edge data_slew clock_slew offset index vdd} {
    variable start
    variable constraint_settle
    variable constraint_load
    variable delay_level
    set clock [dict get $entry clock]
    set data [dict get $entry data]
    set output [string tolower [dict get $entry output]]
    set data_ramp [ramp $data_slew]
    set clock_ramp [ramp $clock_slew]
    set reach [lindex [bracket $data_slew $clock_slew] 1]
    if {abs($offset) > $reach * (1 + 1e-9)} {
        error [format "char: a %s offset of %.6g ns is outside its bracket of %.6g ns" $type \
            [expr {$offset * 1e9}] [expr {$reach * 1e9}]]
    }
    set rising [expr {$edge eq "rise"}]
    set clock_time [expr {$start + $reach + $data_ramp / 2}]
    set data_time [expr {$type eq "setup" ? $clock_time - $offset : $clock_time + $offset}]
    set end [expr {$clock_time + $reach + $data_ramp / 2 + $constraint_settle}]
    set q [expr {$type eq "setup" ? !$rising : $rising}]
    set helper [expr {$q ? "qf_1" : "qr_1"}]
    set crossing [expr {$q ? "fall" : "rise"}]
    set extreme [expr {$q ? "max" : "min"}]
    set half [fmt [expr {$vdd * $delay_level}]]
    set y v(${output}_1)
    set case [list [list [list [expr {$data_time - $data_ramp / 2}] $data $rising $data_ramp] \
            [list [expr {$clock_time - $clock_ramp / 2}] $clock 1 $clock_ramp]] \
        $end $constraint_load [list \
            c_$index "meas tran c_$index when v($helper)=$half $crossing=1 td=[moment [expr {$clock_time - $clock_ramp / 2}]]" \
            g_$index "meas tran g_$index $extreme $y from=\$&c_$index to=[moment $end]" \
            e_$index "meas tran e_$index find $y at=[moment $end]"] \
        [expr {$end - $constraint_settle / 2}]]
    list $case $clock_time [expr {1 - $q}]
}

# whether one constraint case passed, and its clock-to-Q delay in s; a
# reference of {} takes the delay as its own reference
proc char::constraint_result {context results index clock_time level reference vdd} {
    variable delay_level
    variable settle
    variable pushout
    variable glitch
    set crossing [value $context $results c_$index]
    set extreme [value $context $results g_$index]
    set final [value $context $results e_$index]
    set delay [expr {$crossing - $clock_time}]
    if {$reference eq {}} {
        set reference $delay
    }
    set back [expr {$level ? $vdd * $delay_level - $extreme : $extreme - $vdd * $delay_level}]
    set pass [expr {abs($final - $level * $vdd) <= $settle * $vdd && $back <= $glitch * $vdd
        && $delay > 0 && $delay <= (1 + $pushout) * $reference}]
    list $pass $delay
}

# every grid point {data_slew clock_slew}, data slew outermost as Liberty's index_1
proc char::constraint_points {} {
    variable constraint_slews
    set points {}
    foreach data_slew $constraint_slews {
        foreach clock_slew $constraint_slews {
            lappend points [list $data_slew $clock_slew]
        }
    }
    return $points
}

# the cases of offsets {data_slew clock_slew offset}, with the clock time and
# new level of each
proc char::constraint_cases {entry type edge offsets vdd {index 0}} {
    set cases {}
    set plans {}
    foreach offset $offsets {
        incr index
        lassign [constraint_case $entry $type $edge {*}$offset $index $vdd] case clock_time level
        lappend cases $case
        lappend plans [list $clock_time $level]
    }
    list $cases $plans
}

# Bisection runs in rounds over every group {type edge}. Round 0 runs both
# ends of each bracket at the first side state and the far end at the
# others, whose delays become the references. Rounds 1 to N bisect the first
# side state. Round N+1 runs the other side states at its result, and rounds
# N+2 to 2N+1 bisect those points at which a side state failed there, from
# that result up. The constraint is the greatest result over the side
# states. Progress holds, by group and side state, a record {low high
# reference active} for each grid point.

# the runs of a round: {group side} -> {points offsets}, for the groups of progress
proc char::constraint_round {entry progress round} {
    variable bisection_steps
    set points [constraint_points]
    set count [llength [sides $entry constraint]]
    set runs [dict create]
    foreach type {setup hold} {
        foreach edge {rise fall} {
            set group [list $type $edge]
            for {set side 0} {$side < $count} {incr side} {
                set chosen {}
                set offsets {}
                set index 0
                foreach point $points {
                    lassign [bracket {*}$point] low high
                    if {$round == 0} {
                        if {$side == 0} {
                            lappend chosen $index $index
                            lappend offsets [list {*}$point $low] [list {*}$point $high]
                        } else {
                            lappend chosen $index
                            lappend offsets [list {*}$point $high]
                        }
                    } elseif {$round == $bisection_steps + 1} {
                        if {$side > 0} {
                            lappend chosen $index
                            lappend offsets [list {*}$point [lindex [dict get $progress $group 0] $index 1]]
                        }
                    } else {
                        set record [lindex [dict get $progress $group $side] $index]
                        set later [expr {$round > $bisection_steps + 1}]
                        if {($side == 0) != $later && [lindex $record 3]} {
                            lassign $record low high
                            lappend chosen $index
                            lappend offsets [list {*}$point [expr {($low + $high) / 2}]]
                        }
                    }
                    incr index
                }
                if {[llength $chosen]} {
                    dict set runs [list $group $side] [list $chosen $offsets]
                }
            }
        }
    }
    return $runs
}

# progress after a round, from the results and plans of its runs by {group side}
proc char::constraint_update {context progress round runs results plans vdd} {
    variable bisection_steps
    set points [constraint_points]
    dict for {key run} $runs {
        lassign $key group side
        lassign $run chosen offsets
        set values [dict get $results $key]
        set run_plans [dict get $plans $key]
        set where "$context $group side $side round $round"
        if {$round == 0} {
            set records {}
            set index 0
            foreach point $points {
                lassign [bracket {*}$point] low high
                set at [format "%s, data slew %s ns, clock slew %s ns" $where {*}$point]
                set case [expr {$side == 0 ? 2 * $index + 2 : $index + 1}]
                lassign [constraint_result $at $values $case {*}[lindex $run_plans [expr {$case - 1}]] {} $vdd] \
                    pass reference
                if {!$pass} {
                    error [format "%s: the cell fails at an offset of %.4g ns, the far end of its bracket" $at [expr {$high * 1e9}]]
                }
                if {$side == 0} {
                    lassign [constraint_result $at $values [expr {$case - 1}] {*}[lindex $run_plans [expr {$case - 2}]] \
                        $reference $vdd] pass
                    if {$pass} {
                        error [format "%s: the cell passes at an offset of %.4g ns, the near end of its bracket" $at [expr {$low * 1e9}]]
                    }
                    lappend records [list $low $high $reference 1]
                } else {
                    lappend records [list {} $high $reference 0]
                }
                incr index
            }
            dict set progress $group $side $records
            continue
        }
        set records [dict get $progress $group $side]
        set case 0
        foreach index $chosen {
            incr case
            lassign [lindex $records $index] low high reference
            lassign [constraint_result $where $values $case {*}[lindex $run_plans [expr {$case - 1}]] $reference $vdd] pass
            if {$round == $bisection_steps + 1} {
                set first [lindex [dict get $progress $group 0] $index 1]
                if {$pass} {
                    lset records $index [list {} $first $reference 0]
                } else {
                    lset records $index [list $first $high $reference 1]
                }
            } elseif {$pass} {
                lset records $index [list $low [expr {($low + $high) / 2}] $reference 1]
            } else {
                lset records $index [list [expr {($low + $high) / 2}] $high $reference 1]
            }
        }
        dict set progress $group $side $records
    }
    return $progress
}

# each group's constraint in ns at every grid point: the greatest high end over the side states
proc char::constraint_values {progress} {
    set values [dict create]
    dict for {group sides} $progress {
        dict set values $group [greatest [lmap {side records} $sides {
            lmap record $records {expr {[lindex $record 1] * 1e9}}
        }]]
    }
    return $values
}

# sleep

# supply power of a retention cell that holds each value in its balloon
# while the primary supply is at 0 V and every input is low
proc char::sleep_deck {cell ports inputs entry vdd header netlist} {
    variable transient_leakage_options
    variable quiet_time
    variable start
    variable slews
    variable loads
    variable state_step
    set fast [ramp [lindex $slews 0]]
    set output [dict get $entry output]
    set primary [dict get $entry primary]
    set lines [deck_head "$cell leakage in sleep" $header $netlist $transient_leakage_options]
    set names {}
    set stop 0.0
    foreach value {0 1} index {1 2} {
        lassign [prime $entry $start $value $value] events time
        lappend events [list $time [dict get $entry data] 0 $fast]
        set off [expr {$time + $state_step}]
        set supplies [supplies $ports $inputs $output $vdd]
        dict set supplies $primary [list 0 $vdd [moment $off] $vdd [moment [expr {$off + $state_step}]] 0]
        set initial [dict create]
        foreach pin $inputs {
            dict set initial $pin 0
        }
        lappend lines {*}[staged $cell $ports $index [pwl $initial $events $vdd] $supplies $output [lindex $loads 0]]
        set stop [expr {max($stop, $off + $state_step + $quiet_time)}]
    }
    lappend lines "" .control "set num_threads=1" \
        "tran 1e-13 [moment [expr {$stop + 1e-10}]] 0 [fmt [expr {$quiet_time / 10}]]"
    set three [expr {$stop - $quiet_time / 4}]
    foreach index {1 2} {
        lappend lines "let p$index = [power $ports $output $index]" \
            "meas tran sleep${index}a avg p$index from=[moment [expr {$stop - $quiet_time / 2}]] to=[moment $three]" \
            "meas tran sleep${index}b avg p$index from=[moment $three] to=[moment $stop]"
        lappend names sleep${index}a sleep${index}b
    }
    foreach name $names {
        lappend lines "echo \"char $name = \$&$name\""
    }
    lappend lines {echo "char done = 1"} .endc .end
    return [list [join $lines \n]\n [concat $names done]]
}

# the settled power of the last two quarters, which must agree, in W
proc char::settled_power {context results name} {
    variable leakage_agree
    variable leakage_floor
    set early [value $context $results ${name}a]
    set late [value $context $results ${name}b]
    if {abs($early - $late) > max($leakage_agree * abs($late), $leakage_floor)} {
        error [format "%s: the power is %.4g W and then %.4g W, not settled within %g%%" \
            $context $early $late [expr {$leakage_agree * 100}]]
    }
    return $late
}
