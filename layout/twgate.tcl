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

    variable devices {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable layers {metal1 metal2 metal3 poly pc via1 via2 nwell psd psc nsd nsc}
    variable grid 0.005

    variable cell ""
    variable width 0
    variable pins {}
    variable count 0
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

proc twg::rect {layer x1 y1 x2 y2} {
    check_layer $layer
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $value]} {
            error "twgate: coordinate '$value' is not a number"
        }
    }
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

proc twg::pin {name layer x1 y1 x2 y2 {direction input} {use signal}} {
    variable pins
    rect $layer $x1 $y1 $x2 $y2
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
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
    property MASKHINTS_THKOX "0 $tgo_bottom $width $tgo_top"
    property MASKHINTS_PSD "0 $psd_bottom $width $psd_top"
}

# draw one always-on cell from body and write its mag, gds and lef
# Magic renames a cell saved under a path, so each file is written from its folder
proc twg::write {name {views {mag gds lef}}} {
    if {"lef" in $views} {
        port VDD shape abutment
        port VSS shape abutment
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

proc twg::cell {name width body {kind core}} {
    variable kit
    variable seed
    variable cell
    variable pins
    variable count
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
    foreach dir {mag gds lef} {
        if {![info exists ::twg::out($dir)]} {
            error "twgate: no output folder set for $dir"
        }
    }

    random seed $seed
    set cell $name
    set pins {}
    set count 0
    set draft "${name}_draft"
    load $draft -silent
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
    lappend pins {VDD inout power} {VSS inout ground}
    select top cell
    port makeall
    set index 0
    foreach entry $pins {
        lassign $entry pin direction use
        port $pin index [incr index]
        port $pin class $direction
        port $pin use $use
    }
    select clear

    write $name
    return $name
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

# hv pMOS header of nf fingers, 0.60 um each: gates joined by a poly bar below
# the Activ, sources up to VDD, drains on a Metal2 bar that is the VDDV pin
proc twg::header {nf x} {
    variable pgate_bottom
    variable pgate_top
    variable row_height
    set width [expr {$pgate_top - $pgate_bottom}]
    set pitch 0.78
    device sg13_hv_pmos $x $pgate_bottom w $width l 0.40 nf $nf

    set first [expr {$x + 0.34}]
    set last [expr {$x + 0.34 + ($nf - 1) * $pitch + 0.40}]
    rect poly $first 1.79 $last 2.09
    for {set finger 0} {$finger < $nf} {incr finger} {
        set left [expr {$x + 0.34 + $finger * $pitch}]
        rect poly $left 2.09 [expr {$left + 0.40}] [expr {$pgate_bottom - 0.18}]
        contact pc [expr {$left + 0.20}] 1.94
    }
    pin SLEEP metal1 [expr {$first + 0.04}] 1.79 [expr {$last - 0.04}] 2.09 input

    set middle [expr {($pgate_bottom + $pgate_top) / 2.0}]
    for {set column 0} {$column <= $nf} {incr column} {
        set cx [expr {$x + 0.15 + $column * $pitch}]
        if {$column % 2 == 0} {
            rect metal1 [expr {$cx - 0.13}] [expr {$pgate_bottom + 0.1}] [expr {$cx + 0.13}] $row_height
        } else {
            via1 $cx $middle
        }
    }
    set left [expr {$x + 0.15 + $pitch - 0.15}]
    set right [expr {$x + 0.15 + ($nf - 1) * $pitch + 0.15}]
    pin VDDV metal2 $left [expr {$middle - 0.15}] $right [expr {$middle + 0.15}] inout power
}
