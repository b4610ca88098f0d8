# standalone cells of the switch style study: one row of devices from the kit's
# generators, each terminal lifted on Metal2 to a Metal3 track of its net

namespace eval twg::study {
    variable widths {sg13_lv_nmos 0.74 sg13_hv_nmos 0.74 sg13_lv_pmos 1.12 sg13_hv_pmos 1.12}
    variable lengths {sg13_lv_nmos 0.13 sg13_hv_nmos 0.45 sg13_lv_pmos 0.13 sg13_hv_pmos 0.40}
    variable gap 0.9
    variable oxide_gap 1.4
    variable well_gap 2.0
    variable track_pitch 0.5

    # widest finger, in base widths
    variable finger_limit 4
}

proc twg::study::polarity {type} {
    return [expr {[string match *pmos $type] ? "p" : "n"}]
}

proc twg::study::oxide {type} {
    return [expr {[string match *_hv_* $type] ? "hv" : "lv"}]
}

# finger sizes of a device, in base widths: whole fingers first, then the rest
proc twg::study::fingers {multiple} {
    variable finger_limit
    set sizes [lrepeat [expr {$multiple / $finger_limit}] $finger_limit]
    if {$multiple % $finger_limit} {
        lappend sizes [expr {$multiple % $finger_limit}]
    }
    return $sizes
}

# the sleep transistor cell: the lv NAND3 between a header and a footer of
# the given oxide, both at a multiple of the base width
proc twg::study::sleep_transistor {name oxide {multiple 1}} {
    set wide [expr {$multiple == 1 ? {} : $multiple}]
    cell $name {A B C SLEEP SLEEP_B Y VDD VSS} [list \
        {sg13_lv_nmos Y A n1} {sg13_lv_nmos n1 B n2} {sg13_lv_nmos n2 C vssv} \
        {sg13_lv_pmos Y A vddv} {sg13_lv_pmos Y B vddv} {sg13_lv_pmos Y C vddv} \
        [list sg13_${oxide}_pmos vddv SLEEP VDD {*}$wide] \
        [list sg13_${oxide}_nmos vssv SLEEP_B VSS {*}$wide]]
}

# a tie of 0.6 um square at x; returns its terminal
proc twg::study::tie {kind x net} {
    set centre [expr {$x + 0.3}]
    twg::rect $kind $x 0 [expr {$x + 0.6}] 0.6
    twg::contact [dict get {psd psc nsd nsc} $kind] $centre 0.3
    twg::rect metal1 [expr {$centre - 0.16}] 0.14 [expr {$centre + 0.16}] 0.46
    return [list $net $centre 0.3]
}

# devices is a list of {type drain gate source ?multiple?}, where multiple is
# the width in base widths (default 1); ports are labelled on their tracks
proc twg::study::cell {name ports devices} {
    variable widths
    variable lengths
    variable gap
    variable oxide_gap
    variable well_gap
    variable track_pitch

    twg::require_kit $twg::kit
    if {![regexp {^nand3_[a-z]+([1-9][0-9]*x)?_(lv|hv)$} $name]} {
        error "twgate: study cell name '$name' does not follow nand3_<technique>\[<multiple>x\]_<lv|hv>"
    }
    foreach dir {mag gds} {
        if {![info exists ::twg::out($dir)]} {
            error "twgate: no output folder set for $dir"
        }
    }
    set order {}
    foreach device $devices {
        if {[llength $device] ni {4 5}} {
            error "twgate: device '$device' is not {type drain gate source ?multiple?}"
        }
        lassign $device type drain gate source multiple
        if {![dict exists $widths $type]} {
            error "twgate: unknown device '$type', expected one of [dict keys $widths]"
        }
        if {[llength $device] == 4} {
            set multiple 1
        } elseif {![regexp {^[1-9][0-9]*$} $multiple]} {
            error "twgate: device '$device' has multiple '$multiple', not a whole number of base widths from 1"
        }

        # every finger is a device of its own in the row
        foreach size [fingers $multiple] {
            set width [format %.6g [expr {[dict get $widths $type] * $size}]]
            lappend order [list [polarity $type] [expr {[oxide $type] eq "lv" ? 0 : 1}] \
                [list $type $drain $gate $source $width]]
        }
    }
    set named [expr {[regexp {([1-9][0-9]*)x_} $name -> count] ? $count : 1}]
    set wide [lsort -unique -integer [lmap device $devices {
        expr {[llength $device] == 5 && [lindex $device 4] != 1 ? [lindex $device 4] : [continue]}
    }]]
    if {$wide ne [expr {$named == 1 ? {} : $named}]} {
        set named [expr {$named == 1 ? "the base width" : "$named times the base width"}]
        error "twgate: study cell $name names $named, but its devices are [expr {[llength $wide] ? "[join $wide {, }] times" : "all at"} ] the base width"
    }
    if {![llength [lsearch -all -index 0 $order p]] || ![llength [lsearch -all -index 0 $order n]]} {
        error "twgate: a study cell needs nMOS and pMOS devices"
    }
    set nets [lsort -unique [concat {*}[lmap device $devices {lrange $device 1 3}] VDD VSS]]
    foreach port $ports {
        if {$port ni $nets} {
            error "twgate: port $port is on no device"
        }
    }

    # hv nMOS, lv nMOS, lv pMOS, hv pMOS: each oxide stays one group and the
    # sleep devices sit at the ends, off the tracks that join the logic
    set nmos [lmap entry [lsort -integer -decreasing -index 1 [lsearch -all -inline -index 0 $order n]] {lindex $entry 2}]
    set pmos [lmap entry [lsort -integer -index 1 [lsearch -all -inline -index 0 $order p]] {lindex $entry 2}]

    random seed $twg::seed
    set draft "${name}_draft"
    load $draft -silent
    set terminals {}
    set thick {}
    set tops {0.6}

    set x 0
    lappend terminals [tie psd $x VSS]
    set x [expr {$x + 0.6}]
    set previous tie
    set pstart ""
    foreach device [concat $nmos $pmos] {
        lassign $device type drain gate source width
        set length [dict get $lengths $type]
        set kind "[polarity $type][oxide $type]"
        if {[polarity $type] eq "p" && [string index $previous 0] ne "p"} {
            set x [expr {$x + $well_gap}]
            set pstart $x
        } elseif {$kind eq $previous} {
            set x [expr {$x + $gap}]
        } else {
            set x [expr {$x + $oxide_gap}]
        }
        set previous $kind

        twg::device $type $x 0 w $width l $length
        set right [expr {$x + $length + 0.68}]
        set top $width
        lappend tops $top
        set left_contact [expr {$x + 0.15}]
        set right_contact [expr {$right - 0.15}]
        set gate_x [expr {$right_contact + 0.45}]
        set jog [expr {$top + 0.40}]

        # gate lifted above the Activ and over to the right of the drain
        set gate_left [expr {$x + 0.34}]
        twg::rect poly $gate_left $top [expr {$gate_left + $length}] [expr {$jog + 0.15}]
        twg::rect poly $gate_left [expr {$jog - 0.15}] [expr {$gate_x + 0.15}] [expr {$jog + 0.15}]
        twg::contact pc $gate_x $jog
        twg::rect metal1 [expr {$gate_x - 0.15}] [expr {$jog - 0.16}] [expr {$gate_x + 0.15}] [expr {$jog + 0.16}]

        lappend terminals [list $source $left_contact [expr {$top / 2.0}]]
        lappend terminals [list $drain $right_contact [expr {$top / 2.0}]]
        lappend terminals [list $gate $gate_x $jog]
        if {[oxide $type] eq "hv"} {
            lappend thick [list [expr {$x - 0.4}] -0.45 [expr {$right + 0.4}] [expr {$top + 0.45}]]
        }
        set x $right
    }
    set pend $x
    set x [expr {$x + $oxide_gap}]
    lappend terminals [tie nsd $x VDD]
    set x [expr {$x + 0.6}]

    # one NWell over every pMOS and the VDD tie, one pSD band over every pMOS
    set ptop [tcl::mathfunc::max {*}$tops]
    twg::rect nwell [expr {$pstart - 0.62}] -0.62 [expr {$x + 0.62}] [expr {$ptop + 0.62}]

    # terminals up to the tracks
    set base [expr {$ptop + 1.2}]
    set track {}
    set index 0
    set inner {}
    foreach net $nets {
        if {$net ni $ports} {
            lappend inner $net
        }
    }
    foreach net [concat $ports $inner] {
        dict set track $net [expr {$base + $index * $track_pitch}]
        incr index
    }
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net tx ty
        set ty_track [dict get $track $net]
        twg::via1 $tx $ty
        twg::rect metal2 [expr {$tx - 0.1}] [expr {$ty - 0.145}] [expr {$tx + 0.1}] [expr {$ty_track + 0.145}]
        twg::via2 $tx $ty_track
        dict lappend spans $net $tx
    }
    dict for {net xs} $spans {
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $low + 0.8)}]
        set y [dict get $track $net]
        twg::rect metal3 $low [expr {$y - 0.12}] $high [expr {$y + 0.12}]
        if {$net in $ports} {
            box $low [expr {$y - 0.12}] $high [expr {$y + 0.12}]
            label $net c metal3
        }
    }

    flatten $name
    load $name -silent
    # neighbouring hv devices share one oxide region, to keep TGO.e
    set merged {}
    foreach rectangle $thick {
        lassign $rectangle x1 y1 x2 y2
        if {[llength $merged] && $x1 - [lindex $merged end 2] < 1.0} {
            lassign [lindex $merged end] mx1 my1 mx2 my2
            lset merged end [list $mx1 [expr {min($my1, $y1)}] $x2 [expr {max($my2, $y2)}]]
        } else {
            lappend merged $rectangle
        }
    }
    set hints [concat {*}$merged]
    if {[llength $hints]} {
        property MASKHINTS_THKOX $hints
    }
    property MASKHINTS_PSD "[expr {$pstart - 0.4}] -0.4 [expr {$pend + 0.4}] [expr {$ptop + 0.4}]"
    select top cell
    port makeall
    set index 0
    foreach port $ports {
        port $port index [incr index]
        port $port class [expr {$port eq "Y" ? "output" : $port in {VDD VSS} ? "inout" : "input"}]
        port $port use [expr {$port eq "VDD" ? "power" : $port eq "VSS" ? "ground" : "signal"}]
    }
    select clear
    twg::write $name {mag gds}
    return $name
}
