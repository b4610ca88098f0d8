package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval edge {
    # nets of each cell's ports; q is numbered by instance
    variable cells {
        twg_rdff_1 {D d CLK clk SAVE vss RESTORE vss Q q VDDV vddv VDD vdd VSS vss}
        sg13g2_dfrbpq_1 {D d CLK clk RESET_B vddv Q q VDD vddv VSS vss}
    }
    variable bits 8
    variable load 5e-15
    variable ramp 100e-12
    variable max_step 5e-12
    variable options {method=gear reltol=1e-4}

    # the clock rises at 1 ns to clear every Q, at 10 ns with D high and at
    # 20 ns with D low; each window starts with its edge
    variable edges {rise 10e-9 fall 20e-9}
    variable window 1e-9
    variable stop 22e-9

    # every Q ends its window within this fraction of the supply from its rail
    variable settle 0.1

    # the second calculation: the bank run from a capacitor alone
    variable capacitance 10e-12
    variable tolerance 0.1
}

proc edge::fmt {value} {
    format %.6g $value
}

# netlists

# a netlist as ngspice reads it: CDL device lines become subcircuit calls,
# because the kit's MOS models are subcircuits
proc edge::netlist {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^[Mm]\S*\s} $line]} {
            set line X$line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# ports of a subcircuit in a netlist, in order
proc edge::ports {text cell} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name ports] && $name eq $cell} {
            lappend found [lmap port [regexp -all -inline {\S+} $ports] {
                if {[string first = $port] >= 0} {
                    break
                }
                set port
            }]
        }
    }
    if {[llength $found] != 1} {
        error "edge: expected one subcircuit $cell, found [llength $found]"
    }
    set ports [lindex $found 0]
    variable cells
    set expected [dict keys [dict get $cells $cell]]
    if {[lsort $ports] ne [lsort $expected]} {
        error "edge: $cell has ports '$ports', expected [join $expected {, }]"
    }
    return $ports
}

# decks

proc edge::instance {index cell ports} {
    variable cells
    set nets [dict get $cells $cell]
    set line [list x$index]
    foreach port $ports {
        set net [dict get $nets $port]
        lappend line [expr {$net eq "q" ? "q$index" : $net}]
    }
    lappend line $cell
    join $line
}

# eight cells on one VDDV, every Q changing at each measured clock edge; the
# supply is an ideal source, or for the check a capacitor charged to vdd
proc edge::deck {title cell ports vdd header netlist {supply source}} {
    variable bits
    variable load
    variable ramp
    variable max_step
    variable options
    variable edges
    variable window
    variable stop
    variable capacitance

    set rise [dict get $edges rise]
    set fall [dict get $edges fall]
    set clock [list 0 0]
    foreach start [list 1e-9 $rise $fall] {
        lappend clock [fmt $start] 0 [fmt [expr {$start + $ramp}]] $vdd \
            [fmt [expr {$start + 4e-9}]] $vdd [fmt [expr {$start + 4e-9 + $ramp}]] 0
    }
    set data [list 0 0 [fmt [expr {$rise - 5e-9}]] 0 [fmt [expr {$rise - 5e-9 + $ramp}]] $vdd \
        [fmt [expr {$fall - 5e-9}]] $vdd [fmt [expr {$fall - 5e-9 + $ramp}]] 0]

    set lines [list "* $title" ".include $header" ".include $netlist" ".options $options" "" \
        "vss vss 0 0" "vdd vdd 0 $vdd"]
    if {$supply eq "source"} {
        lappend lines "vvddv vddv 0 $vdd"
    } elseif {$supply eq "capacitor"} {
        lappend lines "cvddv vddv 0 [fmt $capacitance]" ".ic v(vddv)=$vdd"
    } else {
        error "edge: supply '$supply' is neither source nor capacitor"
    }
    lappend lines "vclk clk 0 pwl([join $clock])" "vd d 0 pwl([join $data])"
    for {set index 1} {$index <= $bits} {incr index} {
        lappend lines [instance $index $cell $ports] "cq$index q$index 0 [fmt $load]"
    }

    lappend lines "" .control "set num_threads=1" "tran 1e-12 [fmt $stop] 0 [fmt $max_step]"
    if {$supply eq "source"} {
        lappend lines "let current = -i(vvddv)"
    }
    set names {}
    dict for {edge start} $edges {
        set from [fmt $start]
        set to [fmt [expr {$start + $window}]]
        if {$supply eq "source"} {
            lappend lines "meas tran ${edge}_c integ current from=$from to=$to" \
                "meas tran ${edge}_a max current from=$from to=$to"
            lappend names ${edge}_c ${edge}_a
        } else {
            lappend lines "meas tran ${edge}_v0 find v(vddv) at=$from" "meas tran ${edge}_v1 find v(vddv) at=$to"
            lappend names ${edge}_v0 ${edge}_v1
        }
        for {set index 1} {$index <= $bits} {incr index} {
            lappend lines "meas tran ${edge}_q$index find v(q$index) at=$to"
            lappend names ${edge}_q$index
        }
    }
    foreach name $names {
        lappend lines "echo \"edge $name = \$&$name\""
    }

    # the last line, so that a log cut short is seen
    lappend lines {echo "edge done = 1"} .endc .end
    return [list [join $lines \n]\n [concat $names done]]
}

# figures

proc edge::value {context values name} {
    if {![dict exists $values $name]} {
        error "$context: no result $name"
    }
    spice::number [dict get $values $name]
}

# every Q within settle of the level its edge drives it to
proc edge::settled {context values vdd} {
    variable bits
    variable settle
    foreach {edge level} {rise 1 fall 0} {
        for {set index 1} {$index <= $bits} {incr index} {
            set volts [value $context $values ${edge}_q$index]
            if {abs($volts - $level * $vdd) > $settle * $vdd} {
                error [format "%s: Q of instance %d is %.4g V at the end of the Q %s window, not within %g%% of %g V" \
                    $context $index $volts [expr {$edge eq "rise" ? "rising" : "falling"}] \
                    [expr {$settle * 100}] [expr {$level * $vdd}]]
            }
        }
    }
}

# charge in fC and peak in mA of each edge, and the edge with more charge
proc edge::figures {context values vdd} {
    settled $context $values $vdd
    set figures [dict create]
    foreach edge {rise fall} {
        set charge [value $context $values ${edge}_c]
        set peak [value $context $values ${edge}_a]
        if {$charge <= 0 || $peak <= 0} {
            error [format "%s: the Q %s edge draws %.4g C with a peak of %.4g A from VDDV, not a positive charge" \
                $context [expr {$edge eq "rise" ? "rising" : "falling"}] $charge $peak]
        }
        dict set figures ${edge}_fc [expr {$charge * 1e15}]
        dict set figures ${edge}_ma [expr {$peak * 1e3}]
    }
    set worst [expr {[dict get $figures fall_fc] > [dict get $figures rise_fc] ? "fall" : "rise"}]
    dict set figures worst $worst
    dict set figures charge_fc [dict get $figures ${worst}_fc]
    dict set figures peak_ma [expr {max([dict get $figures rise_ma], [dict get $figures fall_ma])}]
    return $figures
}

# charge in fC of the Q rising edge from the drop across the capacitor
proc edge::capacitor_charge {context values vdd} {
    variable bits
    variable settle
    variable capacitance
    set before [value $context $values rise_v0]
    set after [value $context $values rise_v1]
    for {set index 1} {$index <= $bits} {incr index} {
        if {abs([value $context $values rise_q$index] - $after) > $settle * $vdd} {
            error "$context: Q of instance $index does not reach VDDV in the Q rising window"
        }
    }
    expr {($before - $after) * $capacitance * 1e15}
}

# the charge from the current against the charge from the capacitor
proc edge::check {context current capacitor} {
    variable tolerance
    if {$current <= 0} {
        error "$context: the charge from the current is $current fC, not positive"
    }
    set ratio [expr {$capacitor / $current}]
    if {abs($ratio - 1) > $tolerance} {
        error [format "%s: the capacitor gives %.4g fC against %.4g fC from the current, more than %g%% apart" \
            $context $capacitor $current [expr {$tolerance * 100}]]
    }
    return $ratio
}

# report

proc edge::report {netlist reference converted corners rows check} {
    variable bits
    variable load
    variable ramp
    variable max_step
    variable capacitance
    variable tolerance
    set lines {
        "Edge charge of twg_rdff_1"
        "========================="
        ""
        ".. Generated by char/edge_charge.tcl (make edge-charge); do not edit."
        ""
    }
    lappend lines [join [list \
        "The decoupling on the macro's VDDV rail is sized from the charge that its" \
        "flip-flops draw at a rising clock edge (design review, DR18). A bank of $bits" \
        "flip-flops shares an ideal VDDV source, the clock rises in [expr {round($ramp * 1e12)}] ps, and every Q" \
        "changes at the edge and drives [expr {round($load * 1e15)}] fF. The charge is the VDDV current" \
        "integrated over the nanosecond from the start of the edge, and the peak is" \
        "the largest VDDV current in that nanosecond. A cell's figure is its larger" \
        "edge."] \n]
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" \
        "   * - Corner" "     - Cell" "     - Q rising (fC)" "     - Q falling (fC)" "     - Figure (fC)" \
        "     - Peak (mA)"
    foreach row $rows {
        lassign $row corner cell figures
        lappend lines "   * - $corner" "     - ``$cell``" \
            "     - [format %.1f [dict get $figures rise_fc]]" \
            "     - [format %.1f [dict get $figures fall_fc]]" \
            "     - [format %.1f [dict get $figures charge_fc]]" \
            "     - [format %.2f [dict get $figures peak_ma]]"
    }
    lappend lines ""
    set corner_text [join [lmap corner $corners {
        format "%s (%s V, %s \u00b0C)" [dict get $corner name] [dict get $corner vdd] [dict get $corner temp]
    }] " and "]
    set text [join [list \
        "The banks were simulated in ngspice at $corner_text, with gear" \
        "integration and steps of at most [expr {round($max_step * 1e12)}] ps. ``twg_rdff_1`` came from" \
        "``$netlist`` and ``sg13g2_dfrbpq_1`` from $reference."] \n]
    if {$converted} {
        append text "\nThe schematic gives its devices no drain and source areas, so their junction\ncapacitance is missing, while the kit's netlist has it."
    }
    lappend lines $text ""
    lassign $check corner current capacitor
    lappend lines [join [list \
        "As a second calculation, the bank of ``twg_rdff_1`` at $corner was run again with" \
        "VDDV on a [expr {round($capacitance * 1e12)}] pF capacitor and no source. The drop across the capacitor" \
        [format "over the same nanosecond gives %.1f fC for the Q rising edge, against" $capacitor] \
        [format "%.1f fC from the current, %.1f%% apart. The script fails beyond %g%%." \
            $current [expr {abs($capacitor / $current - 1) * 100}] [expr {$tolerance * 100}]]] \n]
    return [join $lines \n]\n
}

# main

proc edge::main {argv} {
    variable cells
    set options [spice::options edge [dict create -kit {} -netlist {} -reference kit -out {} \
        -work build/edge_charge -jobs 1 -corners {}] $argv]
    set jobs [dict get $options -jobs]
    set corners {}
    set given [dict get $options -corners]
    if {[llength $given] % 4} {
        error "edge: -corners '$given' is not a list of name, process, supply and temperature"
    }
    foreach {name process vdd temp} $given {
        if {![regexp {^[a-z0-9_]+$} $name]} {
            error "edge: corner '$name' is not a folder name"
        }
        lappend corners [dict create name $name process $process vdd [spice::positive edge supply $vdd] temp $temp]
    }

    # the kit's flip-flop from its own schematic, or from a netlist given
    set kit [dict get $options -kit]
    set kit_netlist [dict get $options -reference]
    if {$kit_netlist eq "kit"} {
        set kit_netlist [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    }
    if {![file exists $kit_netlist]} {
        error "edge: no netlist of sg13g2_dfrbpq_1 $kit_netlist"
    }
    set kit_netlist [file normalize $kit_netlist]
    set path [dict get $options -netlist]
    set original [spice::slurp $path]
    set text [netlist $original]
    set ports [dict create twg_rdff_1 [ports $text twg_rdff_1] \
        sg13g2_dfrbpq_1 [ports [spice::slurp $kit_netlist] sg13g2_dfrbpq_1]]
    set headers [lmap corner $corners {
        spice::header $kit [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }]

    # nothing is removed before every input has been read
    set work [file normalize [dict get $options -work]]
    file delete -force $work
    file mkdir $work
    set converted [file join $work twg_rdff_1.spice]
    spice::spill $converted $text
    set spiceinit [spice::spiceinit [spice::osdi_dir [lindex $headers 0]]]

    set planned {}
    foreach corner $corners header_text $headers {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set header [file join $work $name header.spice]
        file mkdir [file dirname $header]
        spice::spill $header $header_text
        set supplies [list source]
        if {![llength $planned]} {
            lappend supplies capacitor
        }
        foreach cell {twg_rdff_1 sg13g2_dfrbpq_1} source [list $converted $kit_netlist] {
            foreach supply $supplies {
                if {$supply eq "capacitor" && $cell ne "twg_rdff_1"} {
                    continue
                }
                set dir [file join $work $name ${cell}_$supply]
                file mkdir $dir
                spice::spill [file join $dir .spiceinit] $spiceinit
                lassign [deck "eight $cell at $name from a VDDV $supply" $cell [dict get $ports $cell] \
                    $vdd $header $source $supply] deck names
                lappend planned [list $name $cell $supply $vdd] \
                    [list $dir edge $deck edge $names "edge $cell $name $supply"]
            }
        }
    }
    set results [spice::pool [dict values $planned] $jobs]

    set rows {}
    set charges [dict create]
    foreach {key job} $planned values $results {
        lassign $key name cell supply vdd
        set context "edge $cell $name"
        if {$supply eq "source"} {
            set figures [figures $context $values $vdd]
            lappend rows [list $name $cell $figures]
            dict set charges $name $cell [dict get $figures rise_fc]
        } else {
            dict set charges $name capacitor [capacitor_charge "$context capacitor" $values $vdd]
        }
    }
    set first [dict get [lindex $corners 0] name]
    set check [list $first [dict get $charges $first twg_rdff_1] [dict get $charges $first capacitor]]
    check "edge twg_rdff_1 $first" {*}[lrange $check 1 2]

    set out [dict get $options -out]
    file mkdir [file dirname $out]
    set file [open $out.part w]
    try {
        fconfigure $file -encoding utf-8
        if {[dict get $options -reference] eq "kit"} {
            set reference "the kit's schematic netlist"
        } else {
            set reference "``[dict get $options -reference]``"
        }
        puts -nonewline $file [report $path $reference [expr {$text ne $original}] $corners $rows $check]
    } finally {
        close $file
    }
    file rename -force $out.part $out
    foreach row $rows {
        lassign $row name cell figures
        puts [format "edge: %s %s: %.1f fC, %.2f mA" $name $cell [dict get $figures charge_fc] [dict get $figures peak_ma]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {edge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
