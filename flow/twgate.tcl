# OpenROAD procedures for twgate rows, sourced after the kit's and twgate's LEF

namespace eval twg {
    variable kit_site CoreSite
    variable aon_site twg_aon
    # taps 30.72 um apart keep every Activ within 20 um of a tie (LU.a, LU.b)
    variable tap_pitch_limit 30.72
}

# option list of a command as a dict, with defaults
proc twg::options {command arguments defaults} {
    if {[llength $arguments] % 2} {
        error "$command: option [lindex $arguments end] has no value"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$command: unknown option $key, expected [join [dict keys $defaults] {, }]"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "$command: $key is required"
        }
    }
    return $options
}

proc twg::block {command} {
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "$command: no design is loaded"
    }
    return $block
}

proc twg::site {command name} {
    foreach lib [[ord::get_db] getLibs] {
        set site [$lib findSite $name]
        if {$site ne "NULL"} {
            return $site
        }
    }
    error "$command: no site $name in the libraries read, read its LEF first"
}

proc twg::master {command name} {
    set master [[ord::get_db] findMaster $name]
    if {$master eq "NULL"} {
        error "$command: no master $name in the libraries read, read its LEF first"
    }
    return $master
}

# an always-on master: on the twg_aon site and a whole number of sites wide
proc twg::aon_master {command name} {
    variable aon_site
    set master [master $command $name]
    set site [$master getSite]
    if {$site eq "NULL" || [$site getName] ne $aon_site} {
        error "$command: master $name is not on site $aon_site"
    }
    if {[$master getWidth] % [$site getWidth]} {
        error "$command: master $name is not a whole number of sites wide"
    }
    return $master
}

proc twg::microns {block dbu} {
    return [format %.3f [expr {$dbu / double([$block getDbUnitsPerMicron])}]]
}

proc twg::number {command name value} {
    if {![string is double -strict $value]} {
        error "$command: $name must be a number, not '$value'"
    }
    return $value
}

# an area {x1 y1 x2 y2} in microns as a box in database units
proc twg::area {command block area} {
    if {[llength $area] != 4} {
        error "$command: area '$area' must be {x1 y1 x2 y2} in microns"
    }
    set box {}
    foreach value $area {
        lappend box [expr {round([number $command area $value] * [$block getDbUnitsPerMicron])}]
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$command: area '$area' is empty"
    }
    return $box
}

proc twg::box {shape} {
    return [list [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
}

proc twg::inside {inner outer} {
    lassign $inner x1 y1 x2 y2
    lassign $outer left bottom right top
    expr {$x1 >= $left && $y1 >= $bottom && $x2 <= $right && $y2 <= $top}
}

proc twg::overlap {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b left bottom right top
    expr {$x1 < $right && $left < $x2 && $y1 < $top && $bottom < $y2}
}

# edge of a row that carries VSS: the lower one unless the row is flipped
proc twg::vss_edge {row} {
    switch [$row getOrient] {
        R0 - MY {return bottom}
        MX - R180 {return top}
    }
    error "row [$row getName] has orientation [$row getOrient]"
}

proc twg::aon_rows {command block} {
    variable aon_site
    set rows {}
    foreach row [$block getRows] {
        if {[[$row getSite] getName] eq $aon_site} {
            lappend rows $row
        }
    }
    if {![llength $rows]} {
        error "$command: no $aon_site rows, run initialize_floorplan with -additional_sites $aon_site first"
    }
    return $rows
}

proc twg::place {block master name row x} {
    if {[$block findInst $name] ne "NULL"} {
        error "instance $name exists already"
    }
    set inst [odb::dbInst_create $block $master $name]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [lindex [$row getOrigin] 1]
    $inst setPlacementStatus FIRM
    return $inst
}

# twg_aon rows in the always-on areas, CoreSite rows elsewhere
proc make_twg_rows {args} {
    set command make_twg_rows
    set options [twg::options $command $args {-areas {}}]
    set block [twg::block $command]
    twg::site $command $twg::aon_site
    twg::aon_rows $command $block
    set core [twg::box [$block getCoreArea]]

    set areas {}
    foreach area [dict get $options -areas] {
        set box [twg::area $command $block $area]
        if {![twg::inside $box $core]} {
            error "$command: area {$area} is not inside the core"
        }
        foreach group [$block getGroups] {
            if {[$group getType] ne "VOLTAGE_DOMAIN" || [$group getRegion] eq "NULL"} {
                continue
            }
            foreach boundary [[$group getRegion] getBoundaries] {
                if {[twg::overlap $box [twg::box $boundary]]} {
                    error "$command: area {$area} overlaps voltage domain [$group getName]"
                }
            }
        }
        lappend areas $box
    }

    # rows wholly inside an area are always-on, and an area may not cut a row
    set aon_rows {}
    set kit_rows {}
    set removed {}
    set held [lrepeat [llength $areas] 0]
    foreach row [$block getRows] {
        set site [[$row getSite] getName]
        if {$site ni [list $twg::kit_site $twg::aon_site]} {
            continue
        }
        set box [twg::box [$row getBBox]]
        set inside -1
        for {set index 0} {$index < [llength $areas]} {incr index} {
            set area [lindex $areas $index]
            if {[twg::inside $box $area]} {
                set inside $index
            } elseif {[twg::overlap $box $area]} {
                error "$command: area {[lindex [dict get $options -areas] $index]} cuts row [$row getName],\
                    an always-on area must hold whole rows"
            }
        }
        if {$site eq $twg::aon_site && $inside >= 0} {
            lappend aon_rows $row
            lset held $inside 1
        } elseif {$site eq $twg::kit_site && $inside < 0} {
            lappend kit_rows $row
        } else {
            lappend removed $row
        }
    }
    foreach area [dict get $options -areas] count $held {
        if {!$count} {
            error "$command: area {$area} holds no whole row"
        }
    }

    # an always-on row may meet a kit row only along VSS, above or below it
    foreach aon $aon_rows {
        lassign [twg::box [$aon getBBox]] x1 y1 x2 y2
        foreach kit $kit_rows {
            lassign [twg::box [$kit getBBox]] left bottom right top
            if {$y1 == $bottom && $y2 == $top && ($x1 == $right || $x2 == $left)} {
                error "$command: $twg::aon_site row [$aon getName] abuts $twg::kit_site row [$kit getName] end to end"
            }
            if {$x1 >= $right || $x2 <= $left} {
                continue
            }
            if {$y1 == $top} {
                set rails [list [twg::vss_edge $aon] bottom [twg::vss_edge $kit] top]
            } elseif {$y2 == $bottom} {
                set rails [list [twg::vss_edge $aon] top [twg::vss_edge $kit] bottom]
            } else {
                continue
            }
            lassign $rails aon_rail aon_edge kit_rail kit_edge
            if {$aon_rail ne $aon_edge || $kit_rail ne $kit_edge} {
                set y [expr {$y1 == $top ? $y1 : $y2}]
                set rail [expr {$aon_rail ne $aon_edge && $kit_rail ne $kit_edge ? "VDD" : "VSS of one row only"}]
                error "$command: $twg::aon_site row [$aon getName] meets $twg::kit_site row [$kit getName]\
                    along $rail at y = [twg::microns $block $y] um, always-on rows may meet kit rows only along VSS"
            }
        }
    }

    foreach row $removed {
        odb::dbRow_destroy $row
    }
    return [llength $aon_rows]
}

# taps at both ends of every always-on row, evenly spaced at most one pitch apart
proc place_twg_taps {args} {
    set command place_twg_taps
    set options [twg::options $command $args \
        [list -pitch $twg::tap_pitch_limit -master twg_tap -prefix TWG_TAP_]]
    set block [twg::block $command]
    set site_width [[twg::site $command $twg::aon_site] getWidth]
    set master [twg::aon_master $command [dict get $options -master]]
    set width [expr {[$master getWidth] / $site_width}]

    set pitch [twg::number $command -pitch [dict get $options -pitch]]
    if {$pitch > $twg::tap_pitch_limit} {
        error "$command: pitch $pitch um is more than $twg::tap_pitch_limit um (LU.a, LU.b)"
    }
    set step [expr {$pitch * [$block getDbUnitsPerMicron] / double($site_width)}]
    if {abs($step - round($step)) > 1e-6} {
        error "$command: pitch $pitch um must be a whole number of sites"
    }
    set step [expr {round($step)}]
    if {$step < 2 * $width} {
        error "$command: pitch $pitch um must be at least twice as wide as [$master getName]"
    }

    set rows [twg::aon_rows $command $block]
    set occupied {}
    foreach inst [$block getInsts] {
        if {[$inst isPlaced]} {
            lappend occupied $inst
        }
    }

    set count 0
    foreach row $rows {
        set span [expr {[$row getSiteCount] - $width}]
        if {$span < 0} {
            error "$command: row [$row getName] is narrower than [$master getName]"
        }

        # with the pitch at least two taps wide, evenly spread taps never
        # overlap, and a row shorter than two taps takes one
        set taps [expr {$span < $width ? 1 : ($span + $step - 1) / $step + 1}]
        set x0 [lindex [$row getOrigin] 0]
        set y0 [lindex [$row getOrigin] 1]
        for {set index 0} {$index < $taps} {incr index} {
            set site [expr {$taps == 1 ? 0 : $index * $span / ($taps - 1)}]
            set x [expr {$x0 + $site * $site_width}]
            set box [list $x $y0 [expr {$x + [$master getWidth]}] [expr {$y0 + [$master getHeight]}]]
            foreach inst $occupied {
                if {[twg::overlap $box [twg::box [$inst getBBox]]]} {
                    error "$command: a tap at x = [twg::microns $block $x] um in row [$row getName]\
                        would overlap [$inst getName]"
                }
            }
            if {[catch {twg::place $block $master "[dict get $options -prefix][$row getName]_[expr {$index + 1}]" $row $x} message]} {
                error "$command: $message"
            }
            incr count
        }
    }
    return $count
}

# twgate fillers in every free site of the always-on rows, largest first
proc place_twg_fill {args} {
    set command place_twg_fill
    set options [twg::options $command $args \
        {-masters {twg_fill_4 twg_fill_2 twg_fill_1} -prefix TWG_FILL_}]
    set block [twg::block $command]
    set site_width [[twg::site $command $twg::aon_site] getWidth]
    set fills {}
    foreach name [dict get $options -masters] {
        set master [twg::aon_master $command $name]
        lappend fills [list [expr {[$master getWidth] / $site_width}] $master]
    }
    set fills [lsort -integer -decreasing -index 0 $fills]
    if {[lindex $fills end 0] != 1} {
        error "$command: no one-site filler among [dict get $options -masters]"
    }

    set rows [twg::aon_rows $command $block]
    set placed {}
    set unplaced {}
    foreach inst [$block getInsts] {
        if {[$inst isPlaced]} {
            lappend placed $inst
        } else {
            lappend unplaced [$inst getName]
        }
    }
    if {[llength $unplaced]} {
        error "$command: [llength $unplaced] instances are not placed ([lindex $unplaced 0] first), run detailed_placement first"
    }

    set count 0
    foreach row $rows {
        set row_box [twg::box [$row getBBox]]
        set x0 [lindex $row_box 0]
        set sites [$row getSiteCount]
        set used [lrepeat $sites 0]
        foreach inst $placed {
            set box [twg::box [$inst getBBox]]
            if {![twg::overlap $box $row_box]} {
                continue
            }
            set site [[$inst getMaster] getSite]
            if {$site eq "NULL" || [$site getName] ne $twg::aon_site} {
                error "$command: [$inst getName] ([[$inst getMaster] getName]) sits in $twg::aon_site row [$row getName]"
            }
            set first [expr {max(0, ([lindex $box 0] - $x0) / $site_width)}]
            set last [expr {min($sites, ([lindex $box 2] - $x0 + $site_width - 1) / $site_width)}]
            for {set index $first} {$index < $last} {incr index} {
                lset used $index 1
            }
        }

        set site 0
        while {$site < $sites} {
            set free 0
            while {$site + $free < $sites && ![lindex $used [expr {$site + $free}]]} {
                incr free
            }
            if {!$free} {
                incr site
                continue
            }
            foreach fill $fills {
                lassign $fill size master
                while {$free >= $size} {
                    set name "[dict get $options -prefix][incr count]"
                    if {[catch {twg::place $block $master $name $row [expr {$x0 + $site * $site_width}]} message]} {
                        error "$command: $message"
                    }
                    incr site $size
                    incr free -$size
                }
            }
        }
    }

    # filler_placement fills the always-on rows over fillers added through the
    # database until the detailed placer has seen them
    detailed_placement -incremental
    return $count
}

# supply pins by cell: twgate cells keep VDD and VDDV, kit cells in the domain
# take VDDV on VDD; pins already connected are checked, never moved
proc connect_twg_supplies {args} {
    set command connect_twg_supplies
    set options [twg::options $command $args {-domain {}}]
    set block [twg::block $command]
    set domain [dict get $options -domain]
    set group [$block findGroup $domain]
    if {$group eq "NULL" || [$group getType] ne "VOLTAGE_DOMAIN"} {
        error "$command: no voltage domain $domain, create it with create_voltage_domain"
    }
    set region {}
    if {[$group getRegion] ne "NULL"} {
        foreach boundary [[$group getRegion] getBoundaries] {
            lappend region [twg::box $boundary]
        }
    }
    set members {}
    foreach inst [$group getInsts] {
        dict set members [$inst getName] 1
    }

    set pending {}
    set wrong {}
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        set gated [dict exists $members [$inst getName]]
        if {!$gated && [$inst isPlaced]} {
            foreach box $region {
                if {[twg::inside [twg::box [$inst getBBox]] $box]} {
                    set gated 1
                }
            }
        }
        foreach iterm [$inst getITerms] {
            set pin [[$iterm getMTerm] getName]
            switch $pin {
                VSS - VDDV {set want $pin}
                VDD {set want [expr {$gated && ![string match twg_* $master] ? "VDDV" : "VDD"}]}
                default {continue}
            }
            set net [$iterm getNet]
            if {$net eq "NULL"} {
                lappend pending $iterm $want
            } elseif {[$net getName] ne $want} {
                if {$master eq "twg_rdff_1" && $pin eq "VDD"} {
                    lappend wrong "[$inst getName] ($master) has VDD on [$net getName],\
                        which would put its balloon latch off the true supply"
                } else {
                    lappend wrong "[$inst getName] ($master) has $pin on [$net getName], expected $want"
                }
            }
        }
    }
    if {[llength $wrong]} {
        error "$command: supply pins on the wrong net\n  [join $wrong "\n  "]"
    }

    set nets {}
    foreach {name type} {VDD POWER VDDV POWER VSS GROUND} {
        set net [$block findNet $name]
        if {$net eq "NULL"} {
            set net [odb::dbNet_create $block $name]
        }
        $net setSigType $type
        $net setSpecial
        dict set nets $name $net
    }
    foreach {iterm name} $pending {
        $iterm connect [dict get $nets $name]
        $iterm setSpecial
    }
    return [expr {[llength $pending] / 2}]
}
