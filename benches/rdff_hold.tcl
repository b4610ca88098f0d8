package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char spice.tcl]
source [file join $root char liberty.tcl]

namespace eval hold {
    variable cell twg_rdff_1
    variable ports {D CLK SAVE RESTORE Q VDDV VDD VSS}

    # the grid point: D rising after the edge, 0.51636 ns on D and CLK, SAVE low
    variable data_slew 0.51636
    variable clock_slew 0.51636
    variable load 1e-15

    # clocked history, half points: CLK rises at first and stores 1, falls
    # as D falls to the old value, and the measured edge comes a period after
    # the first, so D last moved 7.6 ns before it
    variable first 1e-9
    variable high 3.8e-9
    variable period 11.4e-9

    # the definition of the characterisation document
    variable bracket_margin 0.3e-9
    variable halvings 9
    variable settle 3e-9
    variable rail 0.01
    variable glitch 0.1
    variable pushout 0.1

    # half the characteriser's constraint step
    variable options {method=gear reltol=1e-4}
    variable step 5e-12

    # the table may lie below the simulation by this share of the entry or
    # this time, whichever is larger
    variable share 0.05
    variable floor 2e-12
}

# the full length of a straight ramp whose 20% to 80% time is slew (ns)
proc hold::ramp {slew} {
    expr {[spice::positive hold "slew" $slew] * 1e-9 / 0.6}
}

# offsets run from D's ramp ending the margin before CLK's ramp starts to D's
# ramp starting the margin after it ends
proc hold::reach {} {
    variable data_slew
    variable clock_slew
    variable bracket_margin
    expr {([ramp $data_slew] + [ramp $clock_slew]) / 2 + $bracket_margin}
}

# a piecewise-linear source from {half_point level ...} edges, each a ramp
# centred on its half point, starting at level
proc hold::wave {name net start edges ramp vdd} {
    set points [list 0 [format %.6g [expr {$start * $vdd}]]]
    set level $start
    foreach {time next} $edges {
        lappend points [format %.10g [expr {$time - $ramp / 2}]] [format %.6g [expr {$level * $vdd}]] \
            [format %.10g [expr {$time + $ramp / 2}]] [format %.6g [expr {$next * $vdd}]]
        set level $next
    }
    lappend points 1 [format %.6g [expr {$level * $vdd}]]
    return "$name $net 0 pwl([join $points])"
}

# the ports of the netlist's twg_rdff_1 in their order
proc hold::netlist_ports {text} {
    variable cell
    variable ports
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $text -> given]} {
        error "hold: the netlist holds no subcircuit $cell"
    }
    set given [regexp -all -inline {\S+} $given]
    if {[lsort [string toupper $given]] ne [lsort $ports]} {
        error "hold: $cell has ports '[join $given]', expected [join $ports {, }]"
    }
    return $given
}

# the deck of one hold case: the measured CLK edge at its half point clock,
# D's rising edge offset after it
proc hold::deck {header netlist given vdd offset} {
    variable cell
    variable first
    variable high
    variable period
    variable data_slew
    variable clock_slew
    variable load
    variable settle
    variable options
    variable step
    set clock [expr {$first + $period}]
    set data_ramp [ramp $data_slew]
    set end [expr {$clock + [reach] + $data_ramp / 2 + $settle}]
    set nets [dict create D d CLK clk SAVE 0 RESTORE 0 Q q VDDV vdd VDD vdd VSS 0]
    set line [list x1]
    foreach port $given {
        lappend line [dict get $nets [string toupper $port]]
    }
    lappend line $cell
    set half [format %.6g [expr {$vdd / 2}]]

    # Q may never fall, so a step at the deadline makes the crossing that the
    # delay measure needs, late enough to fail
    set deadline [expr {$end - $settle / 2}]
    set lines [list "$cell hold of D rising from a clocked history" ".include $header" ".include $netlist" \
        ".options $options" "vdd vdd 0 $vdd" \
        [wave vd d 1 [list [expr {$first + $high}] 0 [expr {$clock + $offset}] 1] $data_ramp $vdd] \
        [wave vclk clk 0 [list $first 1 [expr {$first + $high}] 0 $clock 1] [ramp $clock_slew] $vdd] \
        [join $line] "cl q 0 $load" \
        "vdl dl 0 pwl(0 0 [format %.10g $deadline] 0 [format %.10g [expr {$deadline + 1e-12}]] [expr {2 * $vdd}] 1 [expr {2 * $vdd}])" \
        "bqf qf 0 v=v(q)-v(dl)" \
        "" .control "set num_threads=1" \
        "tran 1e-13 [format %.10g [expr {$end + 1e-10}]] 0 $step" \
        "meas tran t when v(qf)=$half fall=1 td=[format %.10g [expr {$clock - [ramp $clock_slew] / 2}]]" \
        "meas tran g max v(q) from=\$&t to=[format %.10g $end]" \
        "meas tran e find v(q) at=[format %.10g $end]" \
        {echo "hold t = $&t"} {echo "hold g = $&g"} {echo "hold e = $&e"} .endc .end]
    list [join $lines \n]\n $clock
}

# whether a case passed, and its CLK to Q delay in s; Q must fall to 0 V and
# stay there, within the pushout of the reference delay ({} for the reference)
proc hold::verdict {context values clock reference vdd} {
    variable rail
    variable glitch
    variable pushout
    foreach name {t g e} {
        if {![dict exists $values $name]} {
            error "hold: $context has no result $name"
        }
        set $name [spice::number [dict get $values $name]]
    }
    set delay [expr {$t - $clock}]
    if {$reference eq {}} {
        set reference $delay
    }
    set back [expr {$g - $vdd / 2}]
    set pass [expr {abs($e) <= $rail * $vdd && $back <= $glitch * $vdd
        && $delay > 0 && $delay <= (1 + $pushout) * $reference}]
    list $pass $delay
}

# the hold by bisection: run is a command that takes an offset and a
# reference delay ({} for the reference) and returns {pass delay}
proc hold::bisect {run} {
    variable halvings
    set high [reach]
    set low [expr {-$high}]
    lassign [{*}$run $high {}] pass reference
    if {!$pass} {
        error [format "hold: the cell fails at an offset of %.4g ns, the far end of its bracket" [expr {$high * 1e9}]]
    }
    if {[lindex [{*}$run $low $reference] 0]} {
        error [format "hold: the cell passes at an offset of %.4g ns, the near end of its bracket" [expr {$low * 1e9}]]
    }
    for {set step 0} {$step < $halvings} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [{*}$run $middle $reference] 0]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# the one library among paths at a supply and temperature, and its entry of
# the hold of D rising, in s
proc hold::table_entry {paths vdd temp} {
    variable cell
    variable data_slew
    variable clock_slew
    set found {}
    foreach path $paths {
        set library [lindex [liberty::parse [spice::slurp $path]] 0 3]
        set voltage [spice::number [liberty::attribute $library nom_voltage]]
        set temperature [spice::number [liberty::attribute $library nom_temperature]]
        if {abs($voltage - $vdd) < 1e-9 && abs($temperature - $temp) < 1e-9} {
            lappend found $path $library
        }
    }
    if {[llength $found] != 2} {
        error "hold: [expr {[llength $found] / 2}] of [llength $paths] Liberty files are at $vdd V and $temp C, not one"
    }
    lassign $found path library
    set timings {}
    foreach group [liberty::groups [liberty::named [liberty::named $library cell $cell] pin D] timing] {
        set timing [lindex $group 3]
        if {[liberty::attribute $timing timing_type {}] eq "hold_rising"
                && [liberty::attribute $timing related_pin {}] eq "CLK"} {
            lappend timings $timing
        }
    }
    if {[llength $timings] != 1} {
        error "hold: $path has [llength $timings] hold_rising groups of D against CLK in $cell"
    }
    set tables [liberty::groups [lindex $timings 0] rise_constraint]
    if {[llength $tables] != 1} {
        error "hold: $path has [llength $tables] rise_constraint tables of the hold of D"
    }
    lassign [liberty::read_table [lindex $tables 0]] index_1 index_2 values
    set row [lsearch -exact -real $index_1 $data_slew]
    set column [lsearch -exact -real $index_2 $clock_slew]
    if {$row < 0 || $column < 0} {
        error "hold: $path has no hold entry at $data_slew ns on D and $clock_slew ns on CLK"
    }
    expr {[spice::number [lindex $values [expr {$row * [llength $index_2] + $column}]]] * 1e-9}
}

# the figures in ps: the margin is what the simulated hold may still grow
# before it lies above the entry by more than the share or the floor
proc hold::figures {simulated entry} {
    variable share
    variable floor
    set allowed [expr {max($share * abs($entry), $floor)}]
    dict create hold_ps [expr {$simulated * 1e12}] table_ps [expr {$entry * 1e12}] \
        margin_ps [expr {($entry + $allowed - $simulated) * 1e12}]
}

proc hold::main {} {
    set dir [spice::setting hold SIGNOFF_DIR]
    set header [spice::setting hold SIGNOFF_HEADER]
    set netlist [spice::setting hold SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            error "hold: no file $path"
        }
    }
    set header_text [spice::slurp $header]
    set vdd [spice::supply $header_text]
    set temp [spice::number [spice::setting hold SIGNOFF_TEMP]]
    set given [netlist_ports [spice::slurp $netlist]]
    set entry [table_entry [glob -nocomplain [file join $::root lib twgate_*.lib]] $vdd $temp]
    set context "twg_rdff_1 [spice::setting hold SIGNOFF_CORNER] hold"

    spice::spill [file join $dir .spiceinit] [spice::spiceinit [spice::osdi_dir $header_text]]
    set simulated [bisect [list apply {{dir header netlist given vdd context offset reference} {
        lassign [hold::deck $header $netlist $given $vdd $offset] text clock
        set name [format "offset_%+.0f" [expr {$offset * 1e15}]]
        set values [spice::run $dir $name $text hold {t g e} "$context at [format %.4g [expr {$offset * 1e9}]] ns"]
        hold::verdict $context $values $clock $reference $vdd
    }} $dir $header $netlist $given $vdd $context]]
    dict for {name value} [figures $simulated $entry] {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch hold::main message]} {
        puts stderr $message
        exit 1
    }
}
