# twgate layout framework, sourced by Magic 8.3 with the ihp-sg13g2 technology

namespace eval twg {
    variable kit ihp-sg13g2
    variable seed 4242

    # always-on row template, microns from the VSS rail centre
    variable site_width 0.48
    variable row_height 3.78
    variable rail_width 0.44
    variable tgo_bottom 0.45
    variable tgo_top 3.33
    variable nwell_bottom 1.77
    variable nwell_top 4.17
    variable psd_bottom 1.95
    variable psd_top 3.45

    # device rows inside the oxide
    variable ngate_bottom 0.79
    variable ngate_top 1.15
    variable pgate_bottom 2.39
    variable pgate_top 2.99

    # gated double-height template on CoreSite rows: VSS, VDDV and VSS rails
    variable gated_height 7.56
    variable gated_nwell_bottom 1.77
    variable kit_nwell_bottom 1.74
    variable neighbour_well 0.24
    variable tie_half 0.15
    variable tie_pitch 0.48
    variable tie_inset 0.24
    variable track_pitch 0.48
    variable track_width 0.26
    variable well_space 1.80
    variable tie_space 0.24
    variable oxide_rail 0.45
    variable oxide_side 0.86

    variable devices {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable layers {
        metal1 metal2 metal3 poly pc via1 via2 nwell psd psc nsd nsc
        ndiff pdiff ndiffc pdiffc hvndiff hvpdiff hvndiffc hvpdiffc hvnsd hvnsc
    }
    variable grid 0.005

    variable cell ""
    variable width 0
    variable pins {}
    variable nodes {}
    variable count 0
    variable wells {}
    variable oxide {}
    variable implant {}
}

proc twg::require_kit {name} {
    variable kit
    if {$name ne $kit} {
        error "twgate: kit '$name' is not supported, only $kit"
    }
    if {[info commands tech] ne "" && [tech name] ne $kit} {
        error "twgate: Magic has technology '[tech name]' loaded, not $kit"
    }
}

# whole number of twg_aon sites in a width, or an error
proc twg::sites {width} {
    variable site_width
    if {![string is double -strict $width] || !($width > 0 && $width < 1000)} {
        error "twgate: cell width '$width' is not a number of microns between 0 and 1000"
    }
    set count [expr {$width / $site_width}]
    set whole [expr {round($count)}]
    if {$whole < 1 || abs($count - $whole) > 1e-6} {
        error "twgate: cell width $width um is not a whole number of $site_width um twg_aon sites"
    }
    return $whole
}

proc twg::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc twg::check_layer {layer} {
    variable layers
    if {$layer ni $layers} {
        error "twgate: unknown layer '$layer'"
    }
}

proc twg::numbers {what args} {
    foreach value $args {
        if {![string is double -strict $value]} {
            error "twgate: $what '$value' is not a number"
        }
    }
}

proc twg::rect {layer x1 y1 x2 y2} {
    check_layer $layer
    numbers coordinate $x1 $y1 $x2 $y2
    lassign [lmap value [list $x1 $y1 $x2 $y2] {snap $value}] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "twgate: empty $layer rectangle $x1 $y1 $x2 $y2 on the 0.005 um grid"
    }
    box $x1 $y1 $x2 $y2
    paint $layer
}

# a contact cut with its landing on metal1; Magic sizes the cut itself
proc twg::contact {type x y {half 0.08}} {
    check_layer $type
    box [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
        [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
    paint $type
}

proc twg::via1 {x y} {
    contact via1 $x $y 0.10
}

proc twg::via2 {x y} {
    contact via2 $x $y 0.10
}

# one device from the kit's generator, placed by the lower left corner of its
# Activ; the generator puts that corner at these offsets from its own origin
proc twg::device {type x y args} {
    variable devices
    variable count
    set offsets {
        sg13_hv_nmos {0 0.18} sg13_hv_pmos {0.62 0.62}
        sg13_lv_nmos {0 0.18} sg13_lv_pmos {0.31 0.31}
    }
    if {$type ni $devices} {
        error "twgate: unknown device '$type', expected one of $devices"
    }
    if {[llength $args] % 2} {
        error "twgate: device parameters must be name value pairs"
    }
    set params [dict merge {nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0} $args]
    lassign [dict get $offsets $type] dx dy
    incr count
    set name "dev$count"
    set x0 [snap [expr {$x - $dx}]]
    set y0 [snap [expr {$y - $dy}]]
    box $x0 $y0 $x0 $y0
    magic::gencell sg13g2::$type $name {*}$params
    select clear
    return $name
}

proc twg::labelled {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
}

# a label on an inner node, kept for extraction and benches but not a port
proc twg::node_label {name layer x1 y1 x2 y2} {
    variable nodes
    labelled $name $layer $x1 $y1 $x2 $y2
    lappend nodes $name
}

proc twg::pin {name layer x1 y1 x2 y2 {direction input} {use signal}} {
    variable pins
    labelled $name $layer $x1 $y1 $x2 $y2
    lappend pins [list $name $direction $use]
}

proc twg::template {width} {
    variable rail_width
    variable row_height
    variable nwell_bottom
    variable nwell_top
    set half [expr {$rail_width / 2.0}]
    rect nwell 0 $nwell_bottom $width $nwell_top
    rect metal1 0 -$half $width $half
    box 0 -$half $width $half
    label VSS c metal1
    rect metal1 0 [expr {$row_height - $half}] $width [expr {$row_height + $half}]
    box 0 [expr {$row_height - $half}] $width [expr {$row_height + $half}]
    label VDD c metal1
}

# layers that Magic derives in GDS but that the row needs across the full width
proc twg::hints {width} {
    variable tgo_bottom
    variable tgo_top
    variable psd_bottom
    variable psd_top
    variable oxide
    variable implant
    mask_hints THKOX [concat 0 $tgo_bottom $width $tgo_top $oxide] \
        PSD [concat 0 $psd_bottom $width $psd_top $implant]
}

# Magic 8.3.629 keeps only the first rectangle of the second mask hint that a
# cell is given, so every hint is given twice
proc twg::mask_hints {args} {
    foreach pass {1 2} {
        foreach {layer rectangles} $args {
            property MASKHINTS_$layer $rectangles
        }
    }
}

# draw one always-on cell from body and write its mag, gds and lef
# Magic renames a cell saved under a path, so each file is written from its folder
proc twg::write {name {views {mag gds lef}} {abutting {VDD VSS}}} {
    if {"lef" in $views} {
        foreach port $abutting {
            port $port shape abutment
        }
    }
    set here [pwd]
    try {
        foreach view $views {
            cd $::twg::out($view)
            switch $view {
                mag {save $name}
                gds {gds write $name}
                lef {
                    # -nomaster leaves GatPoly out of pins and obstructions, as in the kit
                    lef write $name -nomaster
                    finish_lef $name.lef $name
                }
            }
        }
    } finally {
        cd $here
    }
}

# Magic heads every LEF with NOWIREEXTENSIONATPIN, obsolete since LEF 5.6, and
# writes antenna areas without their layer, so both are rewritten in place. A
# file that is not one whole macro of the cell is deleted rather than finished.
proc twg::finish_lef {path name} {
    try {
        set file [open $path]
        try {
            set text [read $file]
        } finally {
            close $file
        }
        set text [finish_lef_text $text $name]
        set file [open $path.part w]
        try {
            puts -nonewline $file $text
        } finally {
            close $file
        }
        file rename -force $path.part $path
    } on error message {
        file delete -force $path $path.part
        error "twgate: LEF of $name: $message"
    }
}

proc twg::finish_lef_text {text name} {
    set lines [split [string trimright $text] \n]
    if {![regexp {^VERSION \S+ ;$} [lindex $lines 0]] || [lindex $lines end] ne "END LIBRARY"} {
        error "not a whole LEF file"
    }
    set out {}
    set where library
    set macros 0
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] key value
        switch $where {
            library {
                if {$key eq "NOWIREEXTENSIONATPIN"} {
                    continue
                }
                if {$key eq "MACRO"} {
                    if {$value ne $name || [incr macros] > 1} {
                        error "unexpected MACRO $value"
                    }
                    set where macro
                }
                lappend out $line
            }
            macro {
                switch $key {
                    PIN {
                        set pin $value
                        set held [list $line]
                        set metals {}
                        set where pin
                        continue
                    }
                    OBS {set where obs}
                    END {
                        if {$value ne $name} {
                            error "MACRO $name ends as '$value'"
                        }
                        set where library
                    }
                }
                lappend out $line
            }
            pin {
                lappend held $line
                if {$key eq "PORT"} {
                    set where port
                } elseif {$key eq "END"} {
                    if {$value ne $pin} {
                        error "PIN $pin ends as '$value'"
                    }
                    lappend out {*}[pin_antenna $pin $held $metals]
                    set where macro
                }
            }
            port {
                lappend held $line
                if {$key eq "LAYER"} {
                    if {[regexp {^(Metal[1-5]|TopMetal[12])$} $value]} {
                        if {$value ni $metals} {
                            lappend metals $value
                        }
                    } elseif {![regexp {^(Via[1-4]|TopVia[12])$} $value]} {
                        error "PIN $pin has a shape on $value"
                    }
                } elseif {$key eq "END"} {
                    set where pin
                }
            }
            obs {
                lappend out $line
                if {$key eq "END"} {
                    set where macro
                }
            }
        }
    }
    if {$where ne "library" || $macros != 1} {
        error "no complete MACRO $name"
    }
    return [join $out \n]\n
}

# one antenna line for each metal of the pin, as the kit writes them
proc twg::pin_antenna {pin lines metals} {
    set out {}
    foreach line $lines {
        if {![regexp {^(\s*)(ANTENNA(GATE|DIFF)AREA) (\S+) ;$} $line -> indent keyword -> area]} {
            lappend out $line
            continue
        }
        if {![llength $metals]} {
            error "PIN $pin has $keyword but no metal"
        }
        foreach metal $metals {
            lappend out "$indent$keyword $area LAYER $metal ;"
        }
    }
    return $out
}

# a fresh draft of a cell, with the generator's seed and no pins yet
proc twg::start {name} {
    variable seed
    variable cell
    variable pins
    variable count
    foreach dir {mag gds lef} {
        if {![info exists ::twg::out($dir)]} {
            error "twgate: no output folder set for $dir"
        }
    }
    random seed $seed
    set cell $name
    set pins {}
    set ::twg::nodes {}
    set count 0
    load "${name}_draft" -silent
}

proc twg::cell {name width body {kind core}} {
    variable kit
    variable pins
    variable row_height
    variable nwell_bottom
    variable nwell_top

    require_kit $kit
    if {$kind ni {core spacer tap}} {
        error "twgate: unknown cell kind '$kind'"
    }
    if {![regexp {^twg_[a-z0-9_]+$} $name]} {
        error "twgate: cell name '$name' does not follow twg_<name>"
    }
    sites $width
    start $name
    set ::twg::oxide {}
    set ::twg::implant {}
    template $width
    uplevel 1 $body

    # flatten the generated devices into the finished cell
    flatten $name
    load $name -silent
    property FIXED_BBOX "0 0 $width $row_height"

    # the generator's wells reach past the cell; the row template carries them
    box -2 $nwell_bottom 0 [expr {$nwell_top + 1}]
    erase nwell
    box $width $nwell_bottom [expr {$width + 2}] [expr {$nwell_top + 1}]
    erase nwell
    hints $width
    property LEFclass [dict get {core CORE spacer {CORE SPACER} tap {CORE WELLTAP}} $kind]
    property LEFsite twg_aon
    property LEFsymmetry "X Y"

    # signal pins first, then VDD and VSS, as in the CDL
    number_ports {{VDD inout power} {VSS inout ground}}

    write $name
    return $name
}

proc twg::number_ports {supplies} {
    variable pins
    variable nodes
    lappend pins {*}$supplies
    select top cell
    port makeall
    foreach node $nodes {
        port $node remove
    }
    set index 0
    foreach entry $pins {
        lassign $entry pin direction use
        port $pin index [incr index]
        port $pin class $direction
        port $pin use $use
    }
    select clear
}

# the hv nMOS and pMOS of the 1.44 um cells: gates joined at x 0.495 with the
# input contact between them, sources strapped to the rails
proc twg::hv_pair {} {
    variable ngate_bottom
    variable ngate_top
    variable pgate_bottom
    variable pgate_top
    variable row_height

    device sg13_hv_nmos 0.155 $ngate_bottom w [expr {$ngate_top - $ngate_bottom}] l 0.45
    device sg13_hv_pmos 0.155 $pgate_bottom w [expr {$pgate_top - $pgate_bottom}] l 0.40

    rect poly 0.495 [expr {$ngate_top + 0.18}] 0.895 [expr {$pgate_bottom - 0.18}]
    rect poly 0.545 1.60 0.845 1.94
    contact pc 0.695 1.77

    rect metal1 0.175 0 0.435 [expr {$ngate_bottom + 0.25}]
    rect metal1 0.175 [expr {$pgate_bottom + 0.1}] 0.435 $row_height
}

# two hv inverters in one strip of fingers + 1 gates, starting at x. The input
# gate drains into the first column and shares its source column with the
# output stage. The first column's wire crosses the input gate above its
# contact to the poly bar that joins the output gates, and the output drains
# are joined below that bar.
proc twg::hv_buffer {fingers x} {
    variable ngate_bottom
    variable ngate_top
    variable pgate_bottom
    variable pgate_top
    variable row_height
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "twgate: an hv buffer needs a whole number of output fingers, not '$fingers'"
    }
    numbers "buffer position" $x
    set npitch 0.83
    set ppitch 0.78
    set columns [expr {$fingers + 1}]
    device sg13_hv_nmos $x $ngate_bottom w [expr {$ngate_top - $ngate_bottom}] l 0.45 nf $columns
    device sg13_hv_pmos $x $pgate_bottom w [expr {$pgate_top - $pgate_bottom}] l 0.40 nf $columns

    # input stage
    rect poly [expr {$x + 0.34}] [expr {$ngate_top + 0.18}] [expr {$x + 0.74}] [expr {$pgate_bottom - 0.18}]
    rect poly [expr {$x + 0.41}] 1.33 [expr {$x + 0.71}] 1.63
    contact pc [expr {$x + 0.56}] 1.48
    pin A metal1 [expr {$x + 0.48}] 1.30 [expr {$x + 1.00}] 1.66 input
    rect metal1 [expr {$x + 0.02}] [expr {$ngate_bottom + 0.07}] [expr {$x + 0.28}] [expr {$pgate_top - 0.07}]

    # output gates
    set last [expr {$x + 0.34 + $fingers * $npitch + 0.45}]
    rect poly [expr {$x + 1.10}] 1.90 $last 2.25
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        set left [expr {$x + 0.34 + $finger * $npitch}]
        rect poly $left [expr {$ngate_top + 0.18}] [expr {$left + 0.45}] 2.25
    }
    contact pc [expr {$x + 1.25}] 2.05
    rect metal1 [expr {$x + 0.02}] 1.92 [expr {$x + 1.38}] 2.18

    # sources on odd columns, drains on even ones
    set drains {}
    for {set column 1} {$column <= $columns} {incr column} {
        set nx [expr {$x + 0.15 + $column * $npitch}]
        set px [expr {$x + 0.15 + $column * $ppitch}]
        if {$column % 2} {
            rect metal1 [expr {$nx - 0.13}] 0 [expr {$nx + 0.13}] [expr {$ngate_bottom + 0.25}]
            rect metal1 [expr {$px - 0.13}] [expr {$pgate_bottom + 0.1}] [expr {$px + 0.13}] $row_height
        } else {
            rect metal1 [expr {$nx - 0.13}] [expr {$ngate_bottom + 0.07}] [expr {$nx + 0.13}] 1.76
            rect metal1 [expr {$px - 0.13}] 1.50 [expr {$px + 0.13}] [expr {$pgate_top - 0.07}]
            lappend drains $nx $px
        }
    }
    set right [expr {[lindex $drains end-1] + 0.13}]
    set left [expr {[lindex $drains 1] - 0.13}]
    rect metal1 $left 1.50 $right 1.76
    pin X metal1 $left 1.50 [expr {$left + 0.26}] [expr {$pgate_top - 0.07}] output
}

# hv pMOS header of full-height fingers, centred in a cell of the given width:
# gates joined by a poly bar under the Activ, sources up to VDD, drains on a
# Metal2 bar that is the VDDV pin. Away from the cell sides the NWell, pSD and
# oxide come down toward the VSS rail as far as a row across it allows.
proc twg::header {units width} {
    variable pgate_top
    variable row_height
    variable nwell_bottom
    variable tgo_top
    variable psd_top
    variable tie_half
    variable tie_space
    variable oxide_side
    if {![string is integer -strict $units] || $units < 1} {
        error "twgate: header units '$units' is not a whole number of at least 1"
    }
    numbers "header width" $width

    # lowest edges: NW.f and TGO.b to the substrate ties across the rail, half
    # of TGO.e to the oxide of a header flipped about it, pSD.b to the kit's
    # tie implant (0.18 um past the rail) and NW.c1 inside the well
    set well [expr {$tie_half + $tie_space}]
    set oxide_bottom [expr {max($tie_half + 0.27, $oxide_side / 2.0)}]
    set implant_bottom [expr {0.18 + 0.31}]
    set bottom [expr {$well + 0.62}]

    # the lowered bands keep NW.d1 to the hv nMOS of a neighbour, which start
    # 0.155 um inside its side, and the Activ keeps NW.c1 inside them
    set side [expr {0.62 - 0.155}]
    set pitch 0.78
    set length [expr {$units * $pitch + 0.30}]
    set x [snap [expr {($width - $length) / 2.0}]]
    set least [expr {2 * ($side + 0.62) + $length}]
    if {$x < $side + 0.62 - 1e-6 || $width - $x - $length < $side + 0.62 - 1e-6} {
        error "twgate: $units header units need a cell of [format %.3f $least] um, not $width um"
    }

    device sg13_hv_pmos $x $bottom w [expr {$pgate_top - $bottom}] l 0.40 nf $units
    rect nwell $side $well [expr {$width - $side}] $nwell_bottom
    # twg::oxide checks the gated template's rails, so the band goes in directly
    lappend ::twg::oxide [snap $side] [snap $oxide_bottom] [snap [expr {$width - $side}]] $tgo_top
    implant [snap $side] [snap $implant_bottom] [snap [expr {$width - $side}]] $psd_top

    # gate bar between the rail and the Activ, inside the lowered pSD
    set bar 0.65
    set first [expr {$x + 0.34}]
    set last [expr {$x + 0.34 + ($units - 1) * $pitch + 0.40}]
    rect poly $first [expr {$bar - 0.15}] $last [expr {$bar + 0.15}]
    for {set finger 0} {$finger < $units} {incr finger} {
        set left [expr {$x + 0.34 + $finger * $pitch}]
        rect poly $left [expr {$bar + 0.15}] [expr {$left + 0.40}] [expr {$bottom - 0.18}]
        contact pc [expr {$left + 0.20}] $bar
    }
    pin SLEEP metal1 [expr {$first + 0.04}] [expr {$bar - 0.15}] [expr {$last - 0.04}] [expr {$bar + 0.15}] input

    set middle [expr {($bottom + $pgate_top) / 2.0}]
    for {set column 0} {$column <= $units} {incr column} {
        set cx [expr {$x + 0.15 + $column * $pitch}]
        if {$column % 2 == 0} {
            rect metal1 [expr {$cx - 0.13}] [expr {$bottom + 0.1}] [expr {$cx + 0.13}] $row_height
        } else {
            via1 $cx $middle
        }
    }
    set left [expr {$x + 0.15 + $pitch - 0.15}]
    set right [expr {$x + 0.15 + ($units - 1) * $pitch + 0.15}]
    pin VDDV metal2 $left [expr {$middle - 0.15}] $right [expr {$middle + 0.15}] inout power
}

# separation of two rectangles {x1 y1 x2 y2}, zero where they touch or overlap
proc twg::gap {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

# rails, VDDV wells with their ties, substrate ties and the VDD track of a
# gated cell; the VDDV tie stops NW.e short of the end of its well
proc twg::gated_template {width wells track} {
    variable rail_width
    variable gated_height
    variable gated_nwell_bottom
    variable tie_half
    variable tie_pitch
    variable tie_inset
    variable track_width
    set half [expr {$rail_width / 2.0}]
    set middle [expr {$gated_height / 2.0}]

    foreach span $wells {
        lassign $span left right
        rect nwell $left $gated_nwell_bottom $right [expr {$gated_height - $gated_nwell_bottom}]
        set first [expr {$left + $tie_inset}]
        set last [expr {$right - $tie_inset}]
        rect nsd $first [expr {$middle - $tie_half}] $last [expr {$middle + $tie_half}]
        tie_contacts nsc $first $last $middle
    }
    foreach y [list 0 $gated_height] {
        rect psd 0 [expr {$y - $tie_half}] $width [expr {$y + $tie_half}]
        tie_contacts psc 0 $width $y
    }

    foreach {y net} [list 0 VSS $middle VDDV $gated_height VSS] {
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        box 0 [expr {$y - $half}] $width [expr {$y + $half}]
        label $net c metal1
    }
    set left [expr {$track - $track_width / 2.0}]
    set right [expr {$track + $track_width / 2.0}]
    rect metal2 $left 0 $right $gated_height
    box $left 0 $right $gated_height
    label VDD c metal2
}

# tie contacts on the site grid, each 0.07 um inside the tie
proc twg::tie_contacts {type first last y} {
    variable tie_pitch
    set start [expr {int(ceil(($first + 0.15) / $tie_pitch - 0.5 - 1e-9))}]
    for {set index $start} {($index + 0.5) * $tie_pitch + 0.15 <= $last + 1e-9} {incr index} {
        contact $type [expr {($index + 0.5) * $tie_pitch}] $y
    }
}

# the VDD NWell island: NW.b1 clear of the cell's own VDDV wells, of a kit
# neighbour's well, which reaches past the cell side, and of the wells of the
# rows across both VSS rails; NW.f clear of the substrate ties under those
# rails, which reach past the rail centre
proc twg::island {x1 y1 x2 y2} {
    variable wells
    variable width
    variable gated_height
    variable gated_nwell_bottom
    variable kit_nwell_bottom
    variable neighbour_well
    variable well_space
    variable tie_half
    variable tie_space
    numbers "island coordinate" $x1 $y1 $x2 $y2
    set island [list $x1 $y1 $x2 $y2]
    set top [expr {$gated_height - $gated_nwell_bottom}]
    set kit_top [expr {$gated_height - $kit_nwell_bottom}]
    set outside [expr {$width + 10.0}]
    set wells_near {}
    foreach span $wells {
        lassign $span left right
        lappend wells_near "VDDV well $left to $right" [list $left $gated_nwell_bottom $right $top]
    }
    lappend wells_near \
        "left neighbour's well" [list -10.0 $kit_nwell_bottom $neighbour_well $kit_top] \
        "right neighbour's well" [list [expr {$width - $neighbour_well}] $kit_nwell_bottom $outside $kit_top] \
        "well of the row below" [list -10.0 -20.0 $outside [expr {-$kit_nwell_bottom}]] \
        "well of the row above" [list -10.0 [expr {$gated_height + $kit_nwell_bottom}] $outside 30.0]
    foreach {name other} $wells_near {
        set space [gap $island $other]
        if {$space < $well_space - 1e-6} {
            error "twgate: island $x1 $y1 $x2 $y2 is [format %.3f $space] um from the $name, NW.b1 needs $well_space"
        }
    }
    foreach y [list 0 $gated_height] {
        set ties [list -10.0 [expr {$y - $tie_half}] $outside [expr {$y + $tie_half}]]
        set space [gap $island $ties]
        if {$space < $tie_space - 1e-6} {
            error "twgate: island $x1 $y1 $x2 $y2 is [format %.3f $space] um from the substrate ties at y $y, NW.f needs $tie_space"
        }
    }
    rect nwell $x1 $y1 $x2 $y2
}

# thick oxide over the always-on devices: TGO.b from the substrate ties of
# the rows across both VSS rails and half of TGO.e from their oxide, and TGO.e
# from either cell side, where an always-on cell or tap carries oxide to its
# own side
proc twg::oxide {x1 y1 x2 y2} {
    variable oxide
    variable width
    variable gated_height
    variable oxide_rail
    variable oxide_side
    numbers "oxide coordinate" $x1 $y1 $x2 $y2
    if {$y1 < $oxide_rail - 1e-6 || $y2 > $gated_height - $oxide_rail + 1e-6} {
        error "twgate: oxide $y1 to $y2 comes within $oxide_rail um of a VSS rail"
    }
    if {$x1 < $oxide_side - 1e-6 || $x2 > $width - $oxide_side + 1e-6} {
        error "twgate: oxide $x1 to $x2 comes within $oxide_side um of a cell side"
    }
    lappend oxide $x1 $y1 $x2 $y2
}

# pSD that Magic would leave out between strips, as a mask hint
proc twg::implant {x1 y1 x2 y2} {
    variable implant
    lappend implant $x1 $y1 $x2 $y2
}

# a strip of diffusion with gates across it: tokens alternate nodes and gates,
# a node is a label with a contact or - for none, a gate is {label width}; x y
# is the start of the strip on the side that direction leaves from. Returns the
# centre of each label along the strip, and its end as "end".
proc twg::chain {type x y tokens {direction up}} {
    set kinds {
        n {ndiff ndiffc 0.13 0.18} p {pdiff pdiffc 0.13 0.18}
        hvn {hvndiff hvndiffc 0.45 0.25} hvp {hvpdiff hvpdiffc 0.40 0.25}
    }
    if {![dict exists $kinds $type]} {
        error "twgate: unknown chain type '$type'"
    }
    if {$direction ni {up down right left}} {
        error "twgate: unknown chain direction '$direction'"
    }
    if {[llength $tokens] < 3 || [llength $tokens] % 2 == 0} {
        error "twgate: a chain is node {gate width} node ..."
    }
    lassign [dict get $kinds $type] diff cut length space
    foreach end [list [lindex $tokens 0] [lindex $tokens end]] {
        if {[lindex $end 0] eq "-"} {
            error "twgate: a chain must end on a contacted node"
        }
    }

    # along the strip: gates and contacts from Cnt.c, Cnt.f and Gat.b. A node
    # given as {label length} is stretched, with an end contact kept at the
    # end and a middle one centred. Where the width changes, the wider
    # diffusion starts Gat.d clear of the narrower gate and runs on for Act.c.
    set pieces {}
    set places {}
    set at 0.0
    set count [llength $tokens]
    for {set index 0} {$index < $count} {incr index 2} {
        lassign [lindex $tokens $index] node stretch
        set before [expr {$index > 0 ? [lindex $tokens $index-1 1] : ""}]
        set after [expr {$index + 1 < $count ? [lindex $tokens $index+1 1] : ""}]
        foreach value [list $before $after] {
            if {$value ne "" && (![string is double -strict $value] || $value < 0.15)} {
                error "twgate: gate width '$value' is not a number of at least 0.15 um"
            }
        }
        if {$stretch ne "" && ![string is double -strict $stretch]} {
            error "twgate: node length '$stretch' is not a number"
        }
        if {$before eq ""} {
            set before $after
        }
        if {$after eq ""} {
            set after $before
        }
        set wide [expr {max($before, $after)}]
        if {$node eq "-"} {
            set span [expr {$before == $after ? $space : max($space, 0.30)}]
            set start ""
        } elseif {$index == 0} {
            set span 0.34
            set start 0.07
        } elseif {$index + 1 == $count} {
            set span 0.34
            set start 0.11
        } else {
            set span [expr {$before == $after ? 0.38 : 0.41}]
            set start [expr {$before < $after ? 0.14 : 0.11}]
        }
        if {$stretch ne "" && $stretch > $span} {
            if {$start ne "" && $index > 0} {
                set start [expr {$index + 1 < $count ? $start + ($stretch - $span) / 2.0 : $stretch - 0.23}]
            }
            set span $stretch
        }
        set end [expr {$at + $span}]
        if {$before < $after} {
            lappend pieces [list $at [expr {$at + 0.07}] $before] [list [expr {$at + 0.07}] $end $after]
        } elseif {$before > $after} {
            lappend pieces [list $at [expr {$end - 0.07}] $before] [list [expr {$end - 0.07}] $end $after]
        } else {
            lappend pieces [list $at $end $wide]
        }
        if {$start ne ""} {
            set start [expr {$at + $start}]
            lappend places $node [expr {$start + 0.08}] [list cut $start $wide]
        }
        set at $end
        if {$index + 1 < $count} {
            lassign [lindex $tokens $index+1] label gate
            lappend pieces [list $at [expr {$at + $length}] $gate]
            lappend places $label [expr {$at + $length / 2.0}] [list gate $at $gate]
            set at [expr {$at + $length}]
        }
    }

    # draw, mapping along and across the strip onto the layout
    set sign [expr {$direction in {up right} ? 1 : -1}]
    set map [list apply {{direction x y sign along1 across1 along2 across2} {
        set a1 [expr {$y + $sign * $across1}]
        set a2 [expr {$y + $sign * $across2}]
        if {$direction in {right left}} {
            set a1 [expr {$x + $sign * $across1}]
            set a2 [expr {$x + $sign * $across2}]
            return [list [expr {min($a1, $a2)}] [expr {$y + $along1}] [expr {max($a1, $a2)}] [expr {$y + $along2}]]
        }
        return [list [expr {$x + $along1}] [expr {min($a1, $a2)}] [expr {$x + $along2}] [expr {max($a1, $a2)}]]
    }} $direction $x $y $sign]
    foreach piece $pieces {
        lassign $piece from to across
        rect $diff {*}[{*}$map $from 0 $to $across]
    }
    set result {}
    foreach {label centre shape} $places {
        if {[dict exists $result $label]} {
            error "twgate: chain label '$label' is used twice"
        }
        set origin [expr {$direction in {right left} ? $y : $x}]
        dict set result $label [expr {$origin + $centre}]
        lassign $shape kind from across
        if {$kind eq "gate"} {
            rect poly {*}[{*}$map $from -0.18 [expr {$from + $length}] [expr {$across + 0.18}]]
        } else {
            rect $cut {*}[{*}$map $from 0.07 [expr {$from + 0.16}] [expr {$across - 0.07}]]
            rect metal1 {*}[{*}$map [expr {$from - 0.05}] 0.02 [expr {$from + 0.21}] [expr {$across - 0.02}]]
        }
    }
    dict set result end [expr {($direction in {right left} ? $y : $x) + $at}]
    return $result
}

# draw one gated double-height cell from body on the template, with VDDV
# wells over the spans of wells and the VDD pin on the Metal2 track at x track
proc twg::gated_cell {name width wells track body} {
    variable kit
    variable pins
    variable gated_height
    variable track_pitch
    variable track_width
    variable oxide
    variable implant
    set ::twg::wells $wells
    set ::twg::width $width

    require_kit $kit
    if {![regexp {^twg_[a-z0-9_]+$} $name]} {
        error "twgate: cell name '$name' does not follow twg_<name>"
    }
    sites $width
    foreach span $wells {
        if {[llength $span] != 2 || ![string is double -strict [lindex $span 0]] || ![string is double -strict [lindex $span 1]]} {
            error "twgate: well '$span' is not {left right}"
        }
        lassign $span left right
        if {$left < 0 || $right > $width || $right - $left < 0.62} {
            error "twgate: well $left to $right is not at least NW.a wide inside the cell"
        }
    }
    if {![string is double -strict $track] || abs($track / $track_pitch - round($track / $track_pitch)) > 1e-6} {
        error "twgate: VDD track at '$track' is not on the $track_pitch um Metal2 pitch"
    }
    if {$track - $track_width / 2.0 < 0 || $track + $track_width / 2.0 > $width} {
        error "twgate: VDD track at $track is not inside the cell"
    }
    start $name
    set oxide {}
    set implant {}
    gated_template $width $wells $track
    uplevel 1 $body

    flatten $name
    load $name -silent
    property FIXED_BBOX "0 0 $width $gated_height"
    set hints {}
    if {[llength $oxide]} {
        lappend hints THKOX $oxide
    }
    if {[llength $implant]} {
        lappend hints PSD $implant
    }
    mask_hints {*}$hints
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry Y

    number_ports {{VDDV inout power} {VDD inout power} {VSS inout ground}}
    write $name {mag gds lef} {VDDV VSS}
    return $name
}

# a poly contact with its pad; the metal runs on along x, or along y when told
proc twg::poly_contact {x y {along x}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    contact pc $x $y
    if {$along eq "x"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        rect metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
}

# a Via1 with Metal1 and Metal2 pads long enough for the end rules
proc twg::via {x y} {
    via1 $x $y
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    }
}

# a wire of the given width through points x y x y ..., one rectangle per leg
proc twg::wire {layer width args} {
    if {[llength $args] < 4 || [llength $args] % 2} {
        error "twgate: a wire needs two or more points"
    }
    set half [expr {$width / 2.0}]
    for {set index 0} {$index + 3 < [llength $args]} {incr index 2} {
        lassign [lrange $args $index $index+3] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "twgate: wire leg $x1 $y1 to $x2 $y2 is not straight"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}
