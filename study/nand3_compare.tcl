package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study nand3.tcl]

namespace eval compare {
    variable run [file join $::root build signoff nand3 spec base_lv tt]
    variable work [file join $::root build nand3_compare]

    # the same netlist and models in two decks differ only by solver round-off
    variable leakage_tolerance 0.01

    # the hand estimate leaves out the short-circuit current of the pMOS during
    # the ramp and the bias dependence of the junctions, each worth about 10%
    variable delay_tolerance 0.2

    # tt lv device capacitance from the kit's PSP parameters: junction bottom
    # (F/m2), junction STI and gate edges (F/m), overlap length and oxide (m) and
    # outer fringe per metre of width (F/m)
    variable devices {
        sg13_lv_nmos {cjorbot 0.97636e-3 cjorsti 2.5279e-11 cjorgat 3e-11 lov 2.9423e-8 toxovo 2.2404e-9 cfrw 2e-10}
        sg13_lv_pmos {cjorbot 0.86306e-3 cjorsti 3.1915e-11 cjorgat 2.7474e-11 lov 2.5254e-8 toxovo 1.9704e-9 cfrw 1e-10}
    }
    variable epsilon_ox [expr {3.9 * 8.854e-12}]
}

proc compare::figures {path} {
    set figures [dict create]
    foreach line [split [spice::slurp $path] \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            dict set figures $name [spice::number $value]
        }
    }
    foreach name {leak_v6_pa delay_a_rise_ps delay_a_fall_ps} {
        if {![dict exists $figures $name]} {
            error "compare: $path has no $name"
        }
    }
    return $figures
}

proc compare::si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum])$} $text -> number prefix]} {
        return [expr {[spice::number $number] * [dict get $scale $prefix]}]
    }
    return [spice::number $text]
}

# capacitance on Y: wiring, with the toggling input's coupling counted twice,
# junctions at zero bias, and gate overlap and fringe of every device on Y
proc compare::capacitance {netlist toggling} {
    variable devices
    variable epsilon_ox
    set wiring 0.0
    set junction 0.0
    set gate 0.0
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase cw* [lindex $words 0]]} {
            lassign $words name a b value
            if {"Y" ni [list $a $b]} {
                continue
            }
            set value [si $value]
            set wiring [expr {$wiring + $value}]
            if {$toggling in [list $a $b]} {
                set wiring [expr {$wiring + $value}]
            }
        } elseif {[string match -nocase x* [lindex $words 0]] && [llength $words] > 6} {
            lassign $words name drain input source bulk model
            if {$drain ne "Y" && $source ne "Y"} {
                continue
            }
            if {![dict exists $devices $model]} {
                error "compare: no capacitance data for $model"
            }
            set parameters [dict create]
            foreach pair [lrange $words 6 end] {
                if {[regexp {^([a-z_]+)=(\S+)$} $pair -> key value]} {
                    dict set parameters $key [si $value]
                }
            }
            set side [expr {$drain eq "Y" ? "d" : "s"}]
            set width [dict get $parameters w]
            set area [dict get $parameters a$side]
            set perimeter [dict get $parameters p$side]
            set model [dict get $devices $model]
            set junction [expr {$junction + $area * [dict get $model cjorbot]
                + ($perimeter - $width) * [dict get $model cjorsti] + $width * [dict get $model cjorgat]}]
            set overlap [expr {$width * ($epsilon_ox * [dict get $model lov] / [dict get $model toxovo]
                + [dict get $model cfrw])}]
            set gate [expr {$gate + $overlap * ($input eq $toggling ? 2 : 1)}]
        }
    }
    return [list $wiring $junction $gate]
}

proc compare::main {} {
    variable run
    variable work
    variable leakage_tolerance
    variable delay_tolerance
    foreach name {header.spice cells.spice command.log} {
        if {![file isfile [file join $run $name]]} {
            error "compare: no [file join $run $name], run signoff on signoff/nand3.toml first"
        }
    }
    set header [file join $run header.spice]
    set netlist [file join $run cells.spice]
    set figures [figures [file join $run command.log]]
    lassign [nand3::subckt [spice::slurp $netlist]] cell ports
    if {$cell ne "nand3_base_lv" || $ports ne {A B C Y VDD VSS}} {
        error "compare: expected nand3_base_lv with ports A B C Y VDD VSS, found $cell $ports"
    }
    set vdd [spice::supply [spice::slurp $header]]
    file mkdir $work
    spice::spill [file join $work .spiceinit] [spice::spiceinit [spice::osdi_dir [spice::slurp $header]]]

    # leakage at vector 110, one instance on its own
    set deck [join [list "nand3_base_lv leakage at A=1 B=1 C=0" \
        ".include $header" ".include $netlist" ".options $nand3::leakage_options" \
        "vsupply supply 0 $vdd" "va a 0 $vdd" "vb b 0 $vdd" "vc c 0 0" \
        "xgate a b c y supply 0 nand3_base_lv" \
        .control "set num_threads=1" op "let leak = -i(vsupply)" \
        {echo "nand3 leak = $&leak"} .endc .end] \n]\n
    set single [expr {[dict get [spice::run $work single $deck nand3 leak "nand3_base_lv single leakage"] leak] * 1e12}]
    set bench [dict get $figures leak_v6_pa]
    set leakage_error [expr {$bench / $single - 1.0}]

    # stack current with every input high, Y forced
    set half [expr {$vdd / 2.0}]
    set deck [join [list "nand3_base_lv stack current against Y" \
        ".include $header" ".include $netlist" \
        "vsupply supply 0 $vdd" "vhigh high 0 $vdd" "vy y 0 $vdd" \
        "xgate high high high y supply 0 nand3_base_lv" \
        .control "set num_threads=1" "dc vy 0 $vdd 0.01" \
        "meas dc full find i(vy) at=$vdd" "meas dc half find i(vy) at=$half" \
        {echo "nand3 full = $&full"} {echo "nand3 half = $&half"} .endc .end] \n]\n
    set stack [spice::run $work stack $deck nand3 {full half} "nand3_base_lv stack current"]
    set current [expr {-([dict get $stack full] + [dict get $stack half]) / 2.0}]
    if {$current <= 0} {
        error "compare: the stack carries no current toward VSS ($current A)"
    }

    # t = C dV / I for a step, then the ramp added in quadrature
    lassign [capacitance [spice::slurp $netlist] A] wiring junction gate
    set load $nand3::load
    set total [expr {$load + $wiring + $junction + $gate}]
    set step [expr {$total * $half / $current}]
    set estimate [expr {sqrt($step ** 2 + ($nand3::ramp / 2.0) ** 2) * 1e12}]
    set rise [dict get $figures delay_a_rise_ps]
    set fall [dict get $figures delay_a_fall_ps]
    set delay_error [expr {$rise / $estimate - 1.0}]

    puts [format "leakage of nand3_base_lv at tt, vector 110: bench %.4f pA, single deck %.4f pA, difference %+.4f%% (tolerance %.0f%%)" \
        $bench $single [expr {$leakage_error * 100}] [expr {$leakage_tolerance * 100}]]
    puts [format "capacitance on Y: load %.3f fF, wiring %.3f fF, junctions %.3f fF, overlap and fringe %.3f fF, total %.3f fF" \
        [expr {$load * 1e15}] [expr {$wiring * 1e15}] [expr {$junction * 1e15}] [expr {$gate * 1e15}] [expr {$total * 1e15}]]
    puts [format "stack current: %.2f uA at Y = %.2f V, %.2f uA at Y = %.2f V, mean %.2f uA" \
        [expr {-[dict get $stack full] * 1e6}] $vdd [expr {-[dict get $stack half] * 1e6}] $half [expr {$current * 1e6}]]
    puts [format "delay of Y falling after A rises: estimate %.1f ps (step %.1f ps), bench %.1f ps, difference %+.1f%% (tolerance %.0f%%); the other edge is %.1f ps, %+.1f%%" \
        $estimate [expr {$step * 1e12}] $rise [expr {$delay_error * 100}] [expr {$delay_tolerance * 100}] \
        $fall [expr {($fall / $estimate - 1.0) * 100}]]

    set failed 0
    if {abs($leakage_error) > $leakage_tolerance} {
        puts "leakage comparison failed"
        set failed 1
    }
    if {abs($delay_error) > $delay_tolerance} {
        puts "delay comparison failed"
        set failed 1
    }
    return $failed
}

if {[catch compare::main failed]} {
    puts stderr $failed
    exit 1
}
exit $failed
