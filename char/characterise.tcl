package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char liberty.tcl]

# jobs of one cell at one corner, each {key job}; a job is as spice::pool takes it
proc char::plan {cell views corner dir} {
    variable cells
    variable slews
    variable loads
    set kind [dict get $cells $cell kind]
    set ports [dict get $views ports]
    set vdd [dict get $corner vdd]
    set header [dict get $corner header]
    set netlist [dict get $views netlist]
    set name [dict get $corner name]
    set jobs {}

    switch -- $kind {
        logic - tie {
            set inputs [dict get $views inputs]
            lassign [leakage_deck $cell $ports $inputs [vectors $inputs] $vdd $header $netlist] text names
            lappend jobs leakage [list [file join $dir $cell leakage] leakage $text char $names "$cell $name leakage"]
        }
        switch {
            set switch [dict get $cells $cell switch]
            set virtual [dict get $cells $cell virtual]
            set polarity [polarity $cell]
            set index 0
            foreach state [vectors [list $switch]] {
                incr index
                lassign [switch_leakage_deck $cell $ports $switch $virtual $polarity $state $vdd $header $netlist] \
                    text names
                lappend jobs [list leakage $index] [list [file join $dir $cell leakage$index] leakage $text char \
                    $names "$cell $name leakage $index"]
            }
            lassign [switch_deck $cell $ports $switch $virtual $vdd $header $netlist $polarity] text names
            lappend jobs switch [list [file join $dir $cell switch] switch $text char $names "$cell $name $switch charge"]
        }
        retention {
            set entry [dict get $cells $cell]
            foreach state [sequential_states [dict get $views inputs] $entry] {
                set state_name [state_name $state]
                lassign [state_deck $cell $ports [dict get $views inputs] $entry $state $vdd $header $netlist] text names
                lappend jobs [list state $state_name] [list [file join $dir $cell state_$state_name] state $text char \
                    $names "$cell $name state $state_name"]
            }
        }
    }

    if {$kind eq "logic"} {
        variable probe_window
        variable probe_step
        set points [lmap load $loads {list [lindex $slews end] $load}]
        dict for {output function} [dict get $cells $cell functions] {
            foreach arc [arcs [dict get $views inputs] $function] {
                lassign $arc pin sense sides
                set side_index 0
                foreach side $sides {
                    lassign [arc_deck $cell $ports $pin $output $sense $side $points $probe_window $probe_step \
                        $vdd $header $netlist] text names
                    set run ${output}_${pin}_side${side_index}_probe
                    lappend jobs [list probe $output $pin $side_index] \
                        [list [file join $dir $cell $run] arc $text char $names "$cell $name $run"]
                    incr side_index
                }
            }
        }
    }
    return $jobs
}

# a header's rail is a power rail that its pin turns off when high, and a
# footer's rail is a ground that its pin turns off when low
proc char::polarity {cell} {
    variable cells
    set polarity header
    if {[dict exists $cells $cell polarity]} {
        set polarity [dict get $cells $cell polarity]
    }
    if {$polarity ni {header footer}} {
        error "char: $cell: polarity '$polarity' is neither header nor footer"
    }
    return $polarity
}

# the grid's jobs of one cell, one for each load with every slew in it, in
# windows that the probes found; returns {key job} pairs and the windows by key
proc char::plan_grid {cell views corner dir probes} {
    variable cells
    variable slews
    variable loads
    set ports [dict get $views ports]
    set name [dict get $corner name]
    set jobs {}
    set windows [dict create]
    if {[dict get $cells $cell kind] eq "retention"} {
        return [plan_states $cell $views $corner $dir $probes]
    }
    if {[dict get $cells $cell kind] ne "logic"} {
        return [list $jobs $windows]
    }
    dict for {output function} [dict get $cells $cell functions] {
        foreach arc [arcs [dict get $views inputs] $function] {
            lassign $arc pin sense sides
            set side_index 0
            foreach side $sides {
                set probe [dict get $probes [list probe $output $pin $side_index]]
                set column 0
                foreach load $loads setting [windows "$cell $name ${output}_${pin}_side$side_index" $probe] {
                    lassign $setting window step
                    set points [lmap slew $slews {list $slew $load}]
                    lassign [arc_deck $cell $ports $pin $output $sense $side $points $window $step \
                        [dict get $corner vdd] [dict get $corner header] [dict get $views netlist]] text names
                    set run ${output}_${pin}_side${side_index}_load$column
                    set key [list arc $output $pin $side_index $column]
                    lappend jobs $key [list [file join $dir $cell $run] arc $text char $names "$cell $name $run"]
                    dict set windows $key $window
                    incr column
                }
                incr side_index
            }
        }
    }
    return [list $jobs $windows]
}

# a cell's Liberty model from the results of its jobs, a dict by key
proc char::reduce {cell views corner results windows} {
    variable cells
    variable on_switch_resolution
    variable slews
    variable loads
    set kind [dict get $cells $cell kind]
    if {$kind eq "retention"} {
        return [reduce_sequential $cell $views $corner $results $windows]
    }
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]
    set model [dict create name $cell kind $kind area [dict get $views area] pins [dict create]]

    switch -- $kind {
        tap - filler {
            dict set model cell_leakage 0
            dict set model leakage {}
            return $model
        }
        switch {
            set switch [dict get $cells $cell switch]
            dict set model switch $switch
            dict set model virtual [dict get $cells $cell virtual]
            if {[polarity $cell] eq "footer"} {
                dict set model polarity footer
            }
            set inputs [list $switch]
        }
        default {
            set inputs [dict get $views inputs]
        }
    }

    # leakage of each input state in pW, and the supply's power in W for energies
    set states [vectors $inputs]
    set leakage {}
    set power [dict create]
    set index 0
    foreach state $states {
        incr index
        set context "$cell $name leakage, state [when $state]"
        if {$kind eq "switch"} {
            set text [dict get $results [list leakage $index] leak]
            if {[switch_on [polarity $cell] $state $switch]} {
                set current [resolved $context $text $on_switch_resolution]
            } else {
                set current [resolved $context $text]
            }
        } else {
            set current [resolved $context [dict get $results leakage leak$index]]
        }
        dict set power $state [expr {$current * $vdd}]
        lappend leakage [list [when $state] [expr {$current * $vdd * 1e12}]]
    }
    dict set model leakage $leakage
    dict set model cell_leakage [spice::mean char [lmap state $leakage {lindex $state 1}]]

    if {$kind eq "switch"} {
        set charges [dict get $results switch]
        set rise [expr {abs([spice::number [dict get $charges c1]]) / $vdd * 1e12}]
        set fall [expr {abs([spice::number [dict get $charges c2]]) / $vdd * 1e12}]
        dict set model pins $switch [dict create direction input switch_pin 1 \
            capacitance [expr {($rise + $fall) / 2}] rise_capacitance $rise fall_capacitance $fall]
        return $model
    }

    if {$kind eq "tie"} {
        dict for {output function} [dict get $cells $cell functions] {
            dict set model pins $output [dict create direction output function $function arcs {}]
        }
        return $model
    }

    # input capacitance at the grid's first slew and load, averaged over side states
    set capacitance [dict create]
    dict for {output function} [dict get $cells $cell functions] {
        set arcs {}
        foreach arc [arcs $inputs $function] {
            lassign $arc pin sense sides
            set tables [dict create]
            set side_index 0
            foreach side $sides {
                set context "$cell $name ${output}_${pin}_side$side_index"
                set rising [dict merge $side [dict create $pin 1]]
                set falling [dict merge $side [dict create $pin 0]]
                set grid [dict create]
                for {set column 0} {$column < [llength $loads]} {incr column} {
                    set key [list arc $output $pin $side_index $column]
                    set values [dict get $results $key]
                    set window [dict get $windows $key]
                    set load [lindex $loads $column]
                    set row 0
                    foreach slew $slews {
                        incr row
                        set point [arc_point "$context load $column slew [expr {$row - 1}]" $values $row $load $sense $vdd \
                            $window [dict get $power $rising] [dict get $power $falling]]
                        dict set grid [expr {$row - 1}] $column $point
                        if {$row == 1 && $column == 0} {
                            dict lappend capacitance $pin [list [dict get $point charge_1] [dict get $point charge_2]]
                        }
                    }
                }
                for {set row 0} {$row < [llength $slews]} {incr row} {
                    for {set column 0} {$column < [llength $loads]} {incr column} {
                        set point [dict get $grid $row $column]
                        foreach field {delay_rise slew_rise delay_fall slew_fall energy_rise energy_fall} {
                            dict lappend tables "$field $side_index" [dict get $point $field]
                        }
                    }
                }
                incr side_index
            }

            # the slowest side state at each point; energy is the side states' mean
            set entry [dict create related $pin sense $sense]
            foreach {field kind} {delay_rise cell_rise slew_rise rise_transition delay_fall cell_fall slew_fall fall_transition} {
                dict set entry $kind [greatest [lmap side [lsearch -all -inline -glob [dict keys $tables] "$field *"] {dict get $tables $side}]]
            }
            foreach {field kind} {energy_rise rise_power energy_fall fall_power} {
                dict set entry $kind [mean_table [lmap side [lsearch -all -inline -glob [dict keys $tables] "$field *"] {dict get $tables $side}]]
            }
            lappend arcs $entry
        }
        set transitions [greatest [concat {*}[lmap arc $arcs {list [dict get $arc rise_transition] [dict get $arc fall_transition]}]]]
        dict set model pins $output [dict create direction output function $function \
            max_capacitance [max_capacitance $transitions] arcs $arcs]
    }

    set pins [dict create]
    foreach pin $inputs {
        if {![dict exists $capacitance $pin]} {
            error "char: $cell $name: input $pin has no arc, so no capacitance"
        }
        set rise [expr {[spice::mean char [lmap pair [dict get $capacitance $pin] {lindex $pair 0}]] / $vdd * 1e12}]
        set fall [expr {[spice::mean char [lmap pair [dict get $capacitance $pin] {expr {abs([lindex $pair 1])}}]] / $vdd * 1e12}]
        dict set pins $pin [dict create direction input capacitance [expr {($rise + $fall) / 2}] \
            rise_capacitance $rise fall_capacitance $fall]
    }
    dict set model pins [dict merge $pins [dict get $model pins]]
    return $model
}

# every state that a sequential cell's runs start from, once each
proc char::sequential_states {inputs entry} {
    set states [dict create]
    foreach state [concat [leakage_states $inputs $entry] [charge_states $inputs $entry]] {
        dict set states [state_name $state] $state
    }
    foreach kind {clock restore} {
        if {![dict exists $entry $kind]} {
            continue
        }
        foreach side [sides $entry $kind] {
            foreach q {0 1} {
                set state [arc_state $inputs $entry $kind $side $q]
                dict set states [state_name $state] $state
            }
        }
    }
    foreach side [sides $entry constraint] {
        foreach type {setup hold} {
            foreach edge {rise fall} {
                set state [constraint_state $inputs $entry $type $edge $side]
                dict set states [state_name $state] $state
            }
        }
    }
    dict values $states
}

# the node voltages of each of a sequential cell's states, checked for its stored value
proc char::state_table {cell views corner dir results} {
    variable cells
    set entry [dict get $cells $cell]
    set vdd [dict get $corner vdd]
    set table [dict create]
    foreach state [sequential_states [dict get $views inputs] $entry] {
        set state_name [state_name $state]
        set context "$cell [dict get $corner name] state $state_name"
        if {![dict exists $results [list state $state_name]]} {
            error "$context: no result of its run"
        }
        settled $context [value $context [dict get $results [list state $state_name]] y] \
            [expr {[dict get $state q] * $vdd}] $vdd
        dict set table $state_name [state_values $context [file join $dir $cell state_$state_name]]
    }
    return $table
}

# a job of a deck from one state
proc char::case_job {cell views corner dir table title folder state cases {largest {}}} {
    variable cells
    set vdd [dict get $corner vdd]
    lassign [case_deck "$cell $title" $cell [dict get $views ports] [dict get $views inputs] [dict get $cells $cell] \
        $state [dict get $table [state_name $state]] [thresholds $cases $vdd] $vdd [dict get $corner header] \
        [dict get $views netlist] $largest] text names
    list [file join $dir $cell $folder] run $text char $names "$cell [dict get $corner name] $title"
}

# the runs of a sequential cell from its states: leakage, input charge, the
# arcs' grids and bisection round 0; returns the jobs and, as constraints,
# that round's runs and plans by {group side}
proc char::plan_states {cell views corner dir results} {
    variable cells
    variable loads
    set entry [dict get $cells $cell]
    set inputs [dict get $views inputs]
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]
    set table [state_table $cell $views $corner $dir $results]
    set jobs {}

    set states [leakage_states $inputs $entry]
    lassign [state_leakage_deck $cell [dict get $views ports] $inputs $entry $states \
        [lmap state $states {dict get $table [state_name $state]}] $vdd [dict get $corner header] \
        [dict get $views netlist]] text names
    lappend jobs leakage [list [file join $dir $cell leakage] leakage $text char $names "$cell $name leakage"]

    set index 0
    foreach state [charge_states $inputs $entry] {
        lappend jobs [list charge $index] [case_job $cell $views $corner $dir $table \
            "charge from [state_name $state]" charge_$index $state [charge_cases $inputs $state]]
        incr index
    }

    foreach kind {clock restore} {
        set side_index 0
        foreach side [sides $entry $kind] {
            foreach q {0 1} {
                set state [arc_state $inputs $entry $kind $side $q]
                set column 0
                foreach load $loads {
                    set run ${kind}_side${side_index}_q${q}_load$column
                    lappend jobs [list arc $kind $side_index $q $column] \
                        [case_job $cell $views $corner $dir $table $run $run $state [arc_cases $entry $kind $q $load]]
                    incr column
                }
            }
            incr side_index
        }
    }

    lassign [round_jobs $cell $views $corner $dir $table {} 0] round runs plans
    lappend jobs {*}$round
    return [list $jobs [dict create constraints [list $runs $plans]]]
}

# the node voltages of the states of a sequential cell's constraint runs
proc char::constraint_table {cell views corner dir} {
    variable cells
    set entry [dict get $cells $cell]
    set table [dict create]
    foreach side [sides $entry constraint] {
        foreach type {setup hold} {
            foreach edge {rise fall} {
                set state [constraint_state [dict get $views inputs] $entry $type $edge $side]
                set state_name [state_name $state]
                dict set table $state_name [state_values "$cell [dict get $corner name] state $state_name" \
                    [file join $dir $cell state_$state_name]]
            }
        }
    }
    return $table
}

# the jobs of one bisection round of a sequential cell, with its runs and
# plans by {group side}; each run's cases are split into decks of a chunk,
# numbered on across them
proc char::round_jobs {cell views corner dir table progress round} {
    variable cells
    variable constraint_chunk
    variable constraint_step
    set entry [dict get $cells $cell]
    set sides [sides $entry constraint]
    set jobs {}
    set plans [dict create]
    set runs [constraint_round $entry $progress $round]
    dict for {key run} $runs {
        lassign $key group side
        lassign $group type edge
        set state [constraint_state [dict get $views inputs] $entry $type $edge [lindex $sides $side]]
        set offsets [lindex $run 1]
        set run_plans {}
        for {set first 0} {$first < [llength $offsets]} {incr first $constraint_chunk} {
            set chunk [expr {$first / $constraint_chunk}]
            lassign [constraint_cases $entry $type $edge [lrange $offsets $first [expr {$first + $constraint_chunk - 1}]] \
                [dict get $corner vdd] $first] cases chunk_plans
            set folder ${type}_${edge}_side${side}_round${round}_$chunk
            lappend jobs [list constraint $group $side $round $chunk] \
                [case_job $cell $views $corner $dir $table $folder $folder $state $cases $constraint_step]
            lappend run_plans {*}$chunk_plans
        }
        dict set plans $key $run_plans
    }
    list $jobs $runs $plans
}

# the results of a round's runs by {group side}, its decks' results merged
proc char::round_results {results runs round} {
    variable constraint_chunk
    set found [dict create]
    dict for {key run} $runs {
        lassign $key group side
        set merged [dict create]
        set chunks [expr {([llength [lindex $run 1]] + $constraint_chunk - 1) / $constraint_chunk}]
        for {set chunk 0} {$chunk < $chunks} {incr chunk} {
            set job [list constraint $group $side $round $chunk]
            if {![dict exists $results $job]} {
                error "char: no results of deck $chunk of round $round, $group at side state $side"
            }
            set merged [dict merge $merged [dict get $results $job]]
        }
        dict set found $key $merged
    }
    return $found
}

# a sequential cell's Liberty model
proc char::reduce_sequential {cell views corner results extras} {
    variable cells
    variable slews
    variable loads
    variable constraint_slews
    set entry [dict get $cells $cell]
    set inputs [dict get $views inputs]
    set output [dict get $entry output]
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]
    set model [dict create name $cell kind [dict get $entry kind] area [dict get $views area] pins [dict create] \
        supplies [list [dict get $entry primary] primary_power [dict get $entry backup] backup_power VSS primary_ground] \
        ff [list clocked_on [dict get $entry clock] next_state [dict get $entry data]] \
        retention_cell [dict get $entry style]]

    # leakage of each state in pW
    set values [dict get $results leakage]
    set leakage {}
    set index 0
    foreach state [leakage_states $inputs $entry] {
        incr index
        set when [state_when $entry $state]
        set context "$cell $name leakage, state $when"
        settled $context [value $context $values y$index] [expr {[dict get $state q] * $vdd}] $vdd
        set current [resolved $context [expr {[value $context $values leak$index] / $vdd}]]
        lappend leakage [list $when [expr {$current * $vdd * 1e12}]]
    }
    dict set model leakage $leakage
    dict set model cell_leakage [spice::mean char [lmap state $leakage {lindex $state 1}]]

    # input capacitance: charge over the swing of each edge, the mean over states
    set charges [dict create]
    set index 0
    foreach state [charge_states $inputs $entry] {
        set context "$cell $name charge from [state_name $state]"
        set values [dict get $results [list charge $index]]
        set pin_index 0
        foreach pin $inputs {
            incr pin_index
            set first [expr {-[value $context $values c1_$pin_index]}]
            set second [expr {-[value $context $values c2_$pin_index]}]
            if {[dict get $state levels $pin]} {
                lassign [list $second [expr {-$first}]] rise fall
            } else {
                lassign [list $first [expr {-$second}]] rise fall
            }
            if {$rise <= 0 || $fall <= 0} {
                error [format "%s: %s takes %.4g C on its rise and gives %.4g C on its fall, not both positive" \
                    $context $pin $rise $fall]
            }
            dict lappend charges $pin [list $rise $fall]
        }
        incr index
    }

    # arcs: the slowest side state at each point
    set arcs {}
    foreach kind {clock restore} type {rising_edge combinational} {
        set sides_tables {}
        set side_index 0
        foreach side [sides $entry $kind] {
            set tables [dict create]
            foreach q {0 1} edge {rise fall} {
                set delays [lrepeat [expr {[llength $slews] * [llength $loads]}] 0]
                set transitions $delays
                for {set column 0} {$column < [llength $loads]} {incr column} {
                    set run ${kind}_side${side_index}_q${q}_load$column
                    set values [dict get $results [list arc $kind $side_index $q $column]]
                    for {set row 0} {$row < [llength $slews]} {incr row} {
                        lassign [arc_result "$cell $name $run slew $row" $values [expr {$row + 1}] $q $vdd] delay slew
                        lset delays [expr {$row * [llength $loads] + $column}] $delay
                        lset transitions [expr {$row * [llength $loads] + $column}] $slew
                    }
                }
                dict set tables delay_$edge $delays
                dict set tables slew_$edge $transitions
            }
            lappend sides_tables $tables
            incr side_index
        }
        set arc [dict create related [dict get $entry $kind] sense non_unate type $type]
        foreach {field table} {delay_rise cell_rise slew_rise rise_transition delay_fall cell_fall slew_fall fall_transition} {
            dict set arc $table [greatest [lmap tables $sides_tables {dict get $tables $field}]]
        }
        lappend arcs $arc
    }

    # constraints: the greatest side state at each point, in ns
    set constraints [dict create]
    dict for {group values} [dict get $extras constraint_values] {
        lassign $group type edge
        dict set constraints ${type}_rising $edge $values
    }

    set pins [dict create]
    foreach pin $inputs {
        set rise [expr {[spice::mean char [lmap pair [dict get $charges $pin] {lindex $pair 0}]] / $vdd * 1e12}]
        set fall [expr {[spice::mean char [lmap pair [dict get $charges $pin] {lindex $pair 1}]] / $vdd * 1e12}]
        set data [dict create direction input capacitance [expr {($rise + $fall) / 2}] \
            rise_capacitance $rise fall_capacitance $fall power [dict get $entry primary]]
        if {$pin eq [dict get $entry data]} {
            dict set data nextstate data
            dict set data constraints [dict create related [dict get $entry clock] tables $constraints]
        } elseif {$pin eq [dict get $entry clock]} {
            dict set data clock 1
        } elseif {$pin eq [dict get $entry save]} {
            dict set data power [dict get $entry backup]
            dict set data retention {save 0}
        } elseif {$pin eq [dict get $entry restore]} {
            dict set data power [dict get $entry backup]
            dict set data retention {restore 0}
        }
        dict set pins $pin $data
    }
    set transitions [greatest [concat {*}[lmap arc $arcs {list [dict get $arc rise_transition] [dict get $arc fall_transition]}]]]
    dict set pins $output [dict create direction output function IQ power [dict get $entry primary] \
        max_capacitance [max_capacitance $transitions] arcs $arcs]
    dict set model pins $pins
    return $model
}

# the views of a cell that the characteriser reads
proc char::views {root cell netlists {lefs {}}} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "char: $cell is not a cell of char/cells.tcl"
    }
    if {$lefs eq {}} {
        set lefs [file join $root lef]
    }
    set paths [dict create netlist [file join $netlists $cell.spice] \
        cdl [file join $root cdl $cell.cdl] lef [file join $lefs $cell.lef]]
    dict for {what path} $paths {
        if {![file exists $path]} {
            error "char: $cell: no $what at $path"
        }
    }
    set ports [ports [spice::slurp [dict get $paths netlist]] $cell]
    set directions [directions [spice::slurp [dict get $paths cdl]] $cell]
    if {[lsort $ports] ne [lsort [dict keys $directions]]} {
        error "char: $cell: netlist ports '$ports' differ from the CDL's PININFO '[dict keys $directions]'"
    }
    set inputs {}
    foreach port $ports {
        if {[dict get $directions $port] eq "input"} {
            lappend inputs $port
        }
    }
    dict create netlist [file normalize [dict get $paths netlist]] ports $ports inputs $inputs \
        area [area [spice::slurp [dict get $paths lef]] $cell]
}

# results of planned {cell key job} triples, added to results by cell and key;
# every run folder gets the kit's compiled models on one thread
proc char::run_jobs {results planned spiceinit workers} {
    variable count
    set jobs {}
    foreach {cell key job} $planned {
        file mkdir [lindex $job 0]
        spice::spill [file join [lindex $job 0] .spiceinit] $spiceinit
        lappend jobs $job
    }
    incr count [llength $jobs]
    foreach {cell key -} $planned value [spice::pool $jobs $workers] {
        dict set results $cell $key $value
    }
    return $results
}

proc char::main {argv} {
    variable count 0
    set options [spice::options char [dict create -jobs 1 -kit {} -netlists build/extracted \
        -lefs [file join $::root lef] -work build/char -out {} -name {} -process {} -vdd {} -temp {} \
        -corner {} -cells {}] $argv]
    set jobs [dict get $options -jobs]
    if {![regexp {^[a-z0-9_]+$} [dict get $options -corner]]} {
        error "char: -corner '[dict get $options -corner]' is not a folder name"
    }
    set kit [dict get $options -kit]
    set vdd [spice::positive char "supply" [dict get $options -vdd]]
    set corner [dict create name [dict get $options -corner] vdd $vdd temp [dict get $options -temp]]
    set text [spice::header $kit [dict get $options -process] $vdd [dict get $options -temp]]
    foreach cell [dict get $options -cells] {
        set views($cell) [views $::root $cell [dict get $options -netlists] [dict get $options -lefs]]
    }

    # nothing is removed before every input has been read
    set work [file normalize [file join [dict get $options -work] [dict get $corner name]]]
    file delete -force $work
    file mkdir $work
    set header [file join $work header.spice]
    spice::spill $header $text
    dict set corner header $header

    set spiceinit [spice::spiceinit [spice::osdi_dir $text]]

    set planned {}
    foreach cell [dict get $options -cells] {
        foreach {key job} [plan $cell $views($cell) $corner $work] {
            lappend planned $cell $key $job
        }
    }
    set started [clock milliseconds]
    set results [run_jobs {} $planned $spiceinit [dict get $options -jobs]]

    # the grid, in windows that the probes found
    set planned {}
    set windows [dict create]
    foreach cell [dict get $options -cells] {
        set probes [expr {[dict exists $results $cell] ? [dict get $results $cell] : {}}]
        lassign [plan_grid $cell $views($cell) $corner $work $probes] jobs cell_windows
        dict set windows $cell $cell_windows
        foreach {key job} $jobs {
            lappend planned $cell $key $job
        }
    }
    set results [run_jobs $results $planned $spiceinit [dict get $options -jobs]]

    # setup and hold by bisection in rounds, every cell's round in one pool
    variable bisection_steps
    set progress [dict create]
    foreach cell [dict get $options -cells] {
        if {[dict exists $windows $cell constraints]} {
            lassign [dict get $windows $cell constraints] runs plans
            dict set progress $cell [constraint_update "$cell [dict get $corner name]" {} 0 $runs \
                [round_results [dict get $results $cell] $runs 0] $plans [dict get $corner vdd]]
        }
    }
    for {set round 1} {$round <= 2 * $bisection_steps + 1} {incr round} {
        set planned {}
        set rounds [dict create]
        dict for {cell cell_progress} $progress {
            lassign [round_jobs $cell $views($cell) $corner $work [constraint_table $cell $views($cell) $corner $work] \
                $cell_progress $round] jobs runs plans
            dict set rounds $cell [list $runs $plans]
            foreach {key job} $jobs {
                lappend planned $cell $key $job
            }
        }
        if {![llength $planned]} {
            continue
        }
        set results [run_jobs $results $planned $spiceinit [dict get $options -jobs]]
        dict for {cell round_data} $rounds {
            lassign $round_data runs plans
            dict set progress $cell [constraint_update "$cell [dict get $corner name]" [dict get $progress $cell] $round \
                $runs [round_results [dict get $results $cell] $runs $round] $plans [dict get $corner vdd]]
        }
    }
    dict for {cell cell_progress} $progress {
        dict set windows $cell constraint_values [constraint_values $cell_progress]
    }

    set models {}
    foreach cell [dict get $options -cells] {
        set cell_results [expr {[dict exists $results $cell] ? [dict get $results $cell] : {}}]
        lappend models [reduce $cell $views($cell) $corner $cell_results [dict get $windows $cell]]
    }
    variable slews
    variable loads
    set out [dict get $options -out]
    file mkdir [file dirname $out]
    variable constraint_slews
    spice::spill $out.part [liberty::library [dict get $options -name] $corner $slews $loads $constraint_slews $models]
    file rename -force $out.part $out
    puts [format "char: %s, %d cells, %d ngspice runs on %d workers, %.1f s" \
        [file tail $out] [llength [dict get $options -cells]] $count [dict get $options -jobs] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
