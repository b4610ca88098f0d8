package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval header {
    variable ports {SLEEP VDDV VDD VSS}
    variable model sg13_hv_pmos

    # the device estimate holds only for the device length of the bare run
    variable length 0.40e-6

    # VDDV sits this far below VDD for the on-resistance
    variable step 0.05

    # far below ngspice's defaults, so that the off current at tt (a few
    # hundred fA) is resolved
    variable options {gmin=1e-18 abstol=1e-18}

    # A figure and its device estimate may differ by this factor either way,
    # so a factor of 2 fails. The extracted netlists carry no wiring
    # resistance (parasitics "c"), so what remains is the finger width against
    # the 1 um device of the estimate, because the kit's model makes
    # the figures per micron depend on it, and the drain and source areas
    # that extraction gives each finger.
    variable tolerance 1.5

    variable device_deck [file join [file dirname [file normalize [info script]]] hvpmos_switch.sp]
}

# a SPICE value with an optional scale suffix, in SI units
proc header::quantity {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> number suffix]} {
        error "'$text' is not a number"
    }
    set value [spice::number $number]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# netlists

# the one subcircuit of a netlist: its name, ports and devices, each device
# a dict of name, w, l, m and ng in SI units
proc header::parse {text} {
    variable ports
    variable model

    # continuation lines join the line above
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set found {}
    set inside 0
    set devices {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name given]} {
            lappend found $name [regexp -all -inline {\S+} $given]
            set inside 1
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^\s*([xm]\S*)\s+(.*)$} $line -> device rest]} {
            continue
        }
        set nodes {}
        set values [dict create]
        foreach token [regexp -all -inline {\S+} $rest] {
            if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                dict set values [string tolower $key] $value
            } else {
                lappend nodes $token
            }
        }
        set cell_name [lindex $found end-1]
        if {[lindex $nodes end] ne $model || [llength $nodes] != 5} {
            error "header: device $device of $cell_name is '[lindex $nodes end]' on [expr {[llength $nodes] - 1}] nodes, not a $model"
        }
        set entry [dict create name $device]
        foreach {key default} {w {} l {} m 1 ng 1} {
            if {[dict exists $values $key]} {
                set text_value [dict get $values $key]
            } elseif {$default ne {}} {
                set text_value $default
            } else {
                error "header: device $device of $cell_name states no $key"
            }
            if {[catch {quantity $text_value} value] || $value <= 0} {
                error "header: $key '$text_value' of device $device in $cell_name is not a positive number"
            }
            dict set entry $key $value
        }
        lappend devices $entry
    }

    if {[llength $found] != 2} {
        error "header: expected exactly one subcircuit in the netlist, found [expr {[llength $found] / 2}]"
    }
    lassign $found cell given
    if {[lsort [string toupper $given]] ne [lsort $ports]} {
        error "header: $cell has ports '$given', expected [join $ports {, }]"
    }
    if {![llength $devices]} {
        error "header: $cell holds no $model"
    }
    return [list $cell $given $devices]
}

# gate width in um, to 1 pm; the kit's w is the width of all fingers
# together, so ng does not multiply it
proc header::gate_width {devices} {
    set width 0.0
    foreach device $devices {
        set width [expr {$width + [dict get $device w] * [dict get $device m]}]
    }
    return [expr {round($width * 1e12) / 1e6}]
}

# decks

proc header::instance {name cell ports nets} {
    set line [list $name]
    foreach port $ports {
        lappend line [dict get $nets [string toupper $port]]
    }
    lappend line $cell
    return [join $line]
}

# one cell on, VDDV a step below VDD, and one off, VDDV at 0 V, each on its own VDD
proc header::deck {cell ports header netlist vdd} {
    variable step
    variable options
    set lines [list "$cell on-resistance and off current" ".include $header" ".include $netlist" \
        ".options $options" "" "vss vss 0 0" \
        "vdd_on vdd_on 0 $vdd" "vvddv_on vddv_on 0 [format %.6g [expr {$vdd - $step}]]" \
        [instance xon $cell $ports {SLEEP vss VDDV vddv_on VDD vdd_on VSS vss}] \
        "vdd_off vdd_off 0 $vdd" "vsleep sleep 0 $vdd" \
        [instance xoff $cell $ports {SLEEP sleep VDDV vss VDD vdd_off VSS vss}] \
        "" .control "set num_threads=1" op \
        "let on = i(vvddv_on)" "let off = -i(vdd_off)" \
        {echo "header on_a = $&on"} {echo "header off_a = $&off"} .endc .end]
    return [join $lines \n]\n
}

# the bare device of benches/hvpmos_switch.sp behind a corner's model header
proc header::device_deck {header} {
    variable device_deck
    set lines [split [string trimright [spice::slurp $device_deck] \n] \n]
    return [join [list [lindex $lines 0] ".include $header" {*}[lrange $lines 1 end]] \n]\n
}

proc header::device_names {} {
    return {on_ohm_um off_pa_um}
}

# figures

# ron in ohm, ioff in pA and the gate width; the off current must stay below
# the on current, or SLEEP does not switch the cell
proc header::figures {cell values gate} {
    variable step
    set on [spice::number [dict get $values on_a]]
    set off [spice::number [dict get $values off_a]]
    if {$on <= 0} {
        error "header: $cell carries [format %.4g $on] A into VDDV with SLEEP at 0 V, not a positive current"
    }
    if {$off <= 0} {
        error "header: $cell draws [format %.4g $off] A from VDD with SLEEP at VDD, not a positive current"
    }
    if {$off >= $on} {
        error [format "header: %s draws %.4g A from VDD with SLEEP at VDD, not less than %.4g A with SLEEP at 0 V and %g V across it" \
            $cell $off $on $step]
    }
    dict create ron_ohm [expr {$step / $on}] ioff_pa [expr {$off * 1e12}] gate_um $gate
}

# Ron and Ioff from the bare device's figures per micron
proc header::estimate {device devices} {
    variable length
    foreach entry $devices {
        if {abs([dict get $entry l] - $length) > 1e-12} {
            error [format "header: device %s has L %.4g um, the device estimate holds for %.4g um" \
                [dict get $entry name] [expr {[dict get $entry l] * 1e6}] [expr {$length * 1e6}]]
        }
    }
    set gate [gate_width $devices]
    set on [spice::positive header "on-resistance per micron" [dict get $device on_ohm_um]]
    set off [spice::positive header "off current per micron" [dict get $device off_pa_um]]
    dict create ron_ohm [expr {$on / $gate}] ioff_pa [expr {$off * $gate}]
}

# the bench's figure over its device estimate, within the tolerance either way
proc header::agree {context name bench estimate} {
    variable tolerance
    set bench [spice::positive header "$context $name" $bench]
    set estimate [spice::positive header "$context $name estimate" $estimate]
    set ratio [expr {$bench / $estimate}]
    if {max($ratio, 1.0 / $ratio) > $tolerance} {
        error [format "header: %s %s is %.4g against an estimate of %.4g, more than a factor of %g apart" \
            $context $name $bench $estimate $tolerance]
    }
    return $ratio
}

proc header::format_figures {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%s = %.6g" $name $value]
    }
    return [join $lines \n]
}

# the bench that signoff runs for each header cell
proc header::main {} {
    set dir [spice::setting header SIGNOFF_DIR]
    set header_path [spice::setting header SIGNOFF_HEADER]
    set netlist_path [spice::setting header SIGNOFF_NETLIST]
    foreach path [list $header_path $netlist_path] {
        if {![file isfile $path]} {
            error "header: no file $path"
        }
    }
    set header [spice::slurp $header_path]
    lassign [parse [spice::slurp $netlist_path]] cell ports devices
    set vdd [spice::supply $header]
    if {[info exists ::env(SIGNOFF_VDD)] && [spice::number $::env(SIGNOFF_VDD)] != $vdd} {
        error "header: SIGNOFF_VDD $::env(SIGNOFF_VDD) differs from the header's vdd $vdd"
    }
    set context "header $cell"
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        append context " $::env(SIGNOFF_CORNER)"
    }

    spice::spill [file join $dir .spiceinit] [spice::spiceinit [spice::osdi_dir $header]]
    set values [spice::run $dir header [deck $cell $ports $header_path $netlist_path $vdd] \
        header {on_a off_a} $context]
    puts [format_figures [figures $cell $values [gate_width $devices]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch header::main message]} {
        puts stderr $message
        exit 1
    }
}
