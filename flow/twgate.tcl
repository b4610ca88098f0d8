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
        if {![dict size $defaults]} {
            error "$command: unknown option $key, the command takes none"
        }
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

# shapes that overlap or only touch; either joins them in the GDS
proc twg::touch {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b left bottom right top
    expr {$x1 <= $right && $left <= $x2 && $y1 <= $top && $bottom <= $y2}
}

# a wire or via as {layer box} pairs, a via with every layer of its own
proc twg::layer_boxes {shape} {
    if {![$shape isVia]} {
        return [list [list [[$shape getTechLayer] getName] [twg::box $shape]]]
    }
    set via [$shape getTechVia]
    if {$via eq "NULL"} {
        set via [$shape getBlockVia]
    }
    lassign [$shape getViaXY] x y
    set boxes {}
    foreach part [$via getBoxes] {
        lassign [twg::box $part] x1 y1 x2 y2
        lappend boxes [list [[$part getTechLayer] getName] \
            [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]]
    }
    return $boxes
}

# obstructions and pins of a placed cell as {layer box net}; an obstruction
# or an unconnected pin has no net
proc twg::cell_shapes {inst} {
    set transform [$inst getTransform]
    lassign [$transform getOffset] dx dy
    set flip [$transform getOrient]
    set shapes {}
    foreach obstruction [[$inst getMaster] getObstructions] {
        foreach shape [twg::layer_boxes $obstruction] {
            lassign $shape layer box
            lassign $box x1 y1 x2 y2
            switch $flip {
                R0 {set box [list [expr {$dx + $x1}] [expr {$dy + $y1}] [expr {$dx + $x2}] [expr {$dy + $y2}]]}
                MX {set box [list [expr {$dx + $x1}] [expr {$dy - $y2}] [expr {$dx + $x2}] [expr {$dy - $y1}]]}
                MY {set box [list [expr {$dx - $x2}] [expr {$dy + $y1}] [expr {$dx - $x1}] [expr {$dy + $y2}]]}
                R180 {set box [list [expr {$dx - $x2}] [expr {$dy - $y2}] [expr {$dx - $x1}] [expr {$dy - $y1}]]}
                default {error "[$inst getName] has orientation $flip"}
            }
            lappend shapes [list $layer $box {}]
        }
    }
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        set net [expr {$net eq "NULL" ? "" : [$net getName]}]
        foreach shape [$iterm getGeometries] {
            lassign $shape layer rect
            lappend shapes [list [$layer getName] [twg::box $rect] $net]
        }
    }
    return $shapes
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

proc twg::domain {command block domain} {
    set group [$block findGroup $domain]
    if {$group eq "NULL" || [$group getType] ne "VOLTAGE_DOMAIN" || [$group getRegion] eq "NULL"} {
        error "$command: no voltage domain $domain with an area, create it with create_voltage_domain"
    }
    return $group
}

proc twg::region {group} {
    set boxes {}
    foreach boundary [[$group getRegion] getBoundaries] {
        lappend boxes [twg::box $boundary]
    }
    return $boxes
}

# supply nets on the lower and upper edge of a row; rows in the domain carry VDDV
proc twg::row_rails {row region} {
    set power VDD
    foreach box $region {
        if {[twg::inside [twg::box [$row getBBox]] $box]} {
            set power VDDV
        }
    }
    if {[twg::vss_edge $row] eq "bottom"} {
        return [list VSS $power]
    }
    return [list $power VSS]
}

# every placed cell in a flip its SYMMETRY allows, and every full-width Metal1
# supply shape of it on a row edge that carries the pin's own net
proc twg::rail_audit {block region} {
    set rows {}
    foreach row [$block getRows] {
        lassign [twg::box [$row getBBox]] x1 y1 x2 y2
        lassign [twg::row_rails $row $region] bottom top
        lappend rows [list $x1 $y1 $x2 $y2 $bottom $top]
    }

    set wrong {}
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} {
            lappend wrong "[$inst getName] is not placed"
            continue
        }
        set master [$inst getMaster]
        set flip [$inst getOrient]
        set allowed [expr {$flip eq "R0"
            || ($flip eq "MX" && [$master getSymmetryX])
            || ($flip eq "MY" && [$master getSymmetryY])
            || ($flip eq "R180" && [$master getSymmetryX] && [$master getSymmetryY])}]
        if {!$allowed} {
            lappend wrong "[$inst getName] ([$master getName]) is placed $flip, which its SYMMETRY does not allow"
        }

        lassign [twg::box [$inst getBBox]] left bottom right top
        set edges {}
        foreach row $rows {
            lassign $row x1 y1 x2 y2 lower upper
            if {$x1 < $right && $left < $x2 && $y1 >= $bottom && $y2 <= $top} {
                dict lappend edges $y1 $lower
                dict lappend edges $y2 $upper
            }
        }
        foreach iterm [$inst getITerms] {
            if {[[$iterm getMTerm] getSigType] ni {POWER GROUND}} {
                continue
            }
            set pin [[$iterm getMTerm] getName]
            foreach shape [$iterm getGeometries] {
                lassign $shape layer rect
                if {[$layer getName] ne "Metal1" || [$rect xMin] != $left || [$rect xMax] != $right} {
                    continue
                }
                set y [expr {([$rect yMin] + [$rect yMax]) / 2}]
                set where "[$inst getName] ([$master getName]) $pin rail at y = [twg::microns $block $y] um"
                set net [$iterm getNet]
                if {$net eq "NULL"} {
                    lappend wrong "$where is not connected"
                } elseif {![dict exists $edges $y]} {
                    lappend wrong "$where lies on no row edge"
                } else {
                    foreach rail [lsort -unique [dict get $edges $y]] {
                        if {$rail ne [$net getName]} {
                            lappend wrong "$where is on [$net getName] but the row carries $rail there"
                        }
                    }
                }
            }
        }
    }
    return $wrong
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
# take VDDV on VDD; pins already connected are checked, never moved, and a
# twgate cell must sit in the domain that its site belongs to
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
    set astray {}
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

        # a twgate cell of the kit's site has VDDV rails, an always-on one VDD rails
        if {[string match twg_* $master]} {
            set site [[$inst getMaster] getSite]
            set site [expr {$site eq "NULL" ? "" : [$site getName]}]
            if {$site eq $twg::kit_site && !$gated} {
                lappend astray "[$inst getName] ($master) is outside $domain, where its VDDV rails would meet VDD"
            } elseif {$site eq $twg::aon_site && $gated} {
                lappend astray "[$inst getName] ($master) is in $domain, where its VDD rails would meet VDDV"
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
    if {[llength $astray]} {
        error "$command: twgate cells in the wrong domain\n  [join $astray "\n  "]"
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

# check_placement, then a region test and a rail audit; check_placement
# counts rows in units of the cell's height in its own region test, which
# rejects a legal cell taller than a row, so such cells leave their group
# while it runs and get the region test here instead
proc check_twg_placement {args} {
    set command check_twg_placement
    set options [twg::options $command $args {-domain {}}]
    set block [twg::block $command]
    set domain [dict get $options -domain]
    set group [twg::domain $command $block $domain]
    set region [twg::region $group]

    set tall {}
    foreach inst [$group getInsts] {
        set master [$inst getMaster]
        set site [$master getSite]
        if {$site ne "NULL" && [$master getHeight] > [$site getHeight]} {
            lappend tall $inst
        }
    }
    foreach inst $tall {
        $group removeInst $inst
    }
    set failed [catch {check_placement -verbose} message]
    foreach inst $tall {
        $group addInst $inst
    }
    if {$failed} {
        error "$command: check_placement failed ($message), the cells are listed above"
    }

    set wrong {}
    foreach inst $tall {
        set inside 0
        foreach box $region {
            if {[twg::inside [twg::box [$inst getBBox]] $box]} {
                set inside 1
            }
        }
        if {!$inside} {
            lappend wrong "[$inst getName] ([[$inst getMaster] getName]) is not inside $domain"
        }
    }
    lappend wrong {*}[twg::rail_audit $block $region]
    if {[llength $wrong]} {
        error "$command: cells placed wrongly\n  [join $wrong "\n  "]"
    }
    return [llength [$block getInsts]]
}

# Metal2 VDD pins of the gated twgate cells to the nearest VDD stripe on
# Metal4, through a Metal3 bar; the detailed router leaves such pins open and
# says nothing, so every one is joined here
proc add_twg_vdd_straps {args} {
    set command add_twg_vdd_straps
    twg::options $command $args {}
    set block [twg::block $command]
    set tech [ord::get_db_tech]
    foreach name {Metal2 Metal3 Metal4} {
        set layer($name) [$tech findLayer $name]
    }
    foreach name {Via2_YX Via3_XY} {
        set via($name) [$tech findVia $name]
        if {$via($name) eq "NULL"} {
            error "$command: no via $name in the technology"
        }
    }
    set vdd [$block findNet VDD]
    if {$vdd eq "NULL"} {
        error "$command: no net VDD"
    }
    set grid [$block findTrackGrid $layer(Metal3)]
    if {$grid eq "NULL"} {
        error "$command: no Metal3 tracks, run make_tracks first"
    }
    set tracks [$grid getGridY]

    # bar thickness and the reach of each via from the vias' own shapes
    set reach 0
    set thickness 0
    foreach name {Via2_YX Via3_XY} {
        foreach box [$via($name) getBoxes] {
            set shape_layer [$box getTechLayer]
            if {$shape_layer eq $layer(Metal3)} {
                set reach [expr {max($reach, [$box xMax])}]
                set thickness [expr {max($thickness, [$box yMax] - [$box yMin])}]
            } elseif {$shape_layer eq $layer(Metal2)} {
                set pin_width [expr {[$box xMax] - [$box xMin]}]
                set pin_reach [$box yMax]
            } elseif {$shape_layer eq $layer(Metal4)} {
                set stripe_reach [$box yMax]
            }
        }
    }
    set stripe_reach [expr {max($stripe_reach, $thickness / 2)}]
    set units [$block getDbUnitsPerMicron]
    set step [$tech getManufacturingGrid]
    set least [expr {[$layer(Metal3) getArea] * $units * $units / $thickness}]

    # VDD stripes on Metal4
    set stripes {}
    foreach wire [$vdd getSWires] {
        foreach box [$wire getWires] {
            if {![$box isVia] && [$box getTechLayer] eq $layer(Metal4) && [$box getDY] > [$box getDX]} {
                lappend stripes [twg::box $box]
            }
        }
    }

    # shapes of other nets on the layers of a bar and its vias
    set foreign {}
    foreach net [$block getNets] {
        if {$net eq $vdd} {
            continue
        }
        foreach swire [$net getSWires] {
            foreach sbox [$swire getWires] {
                set kind [expr {[$sbox isVia] ? "via" : "wire"}]
                foreach shape [twg::layer_boxes $sbox] {
                    lassign $shape shape_layer box
                    if {$shape_layer in {Metal2 Metal3 Metal4}} {
                        dict lappend foreign $shape_layer [list $box "a [$net getName] $kind"]
                    }
                }
            }
        }
    }
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} {
            continue
        }
        foreach shape [twg::cell_shapes $inst] {
            lassign $shape shape_layer box net
            if {$net ne "VDD" && $shape_layer in {Metal2 Metal3 Metal4}} {
                set what [expr {$net eq "" ? "an obstruction" : "the $net pin"}]
                dict lappend foreign $shape_layer [list $box "$what of [$inst getName]"]
            }
        }
    }

    set cells {}
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set site [$master getSite]
        if {![string match twg_* [$master getName]] || $site eq "NULL" || [$site getName] ne $twg::kit_site} {
            continue
        }
        set iterm [$inst findITerm VDD]
        if {$iterm eq "NULL"} {
            continue
        }
        if {![$inst isPlaced]} {
            error "$command: [$inst getName] is not placed"
        }
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getName] ne "VDD"} {
            set on [expr {$net eq "NULL" ? "no net" : [$net getName]}]
            error "$command: [$inst getName] ([$master getName]) has VDD on $on, run connect_twg_supplies first"
        }
        set pin {}
        foreach shape [$iterm getGeometries] {
            lassign $shape shape_layer rect
            if {$shape_layer eq $layer(Metal2) && ($pin eq {} || [$rect dy] > [lindex $pin 3] - [lindex $pin 1])} {
                set pin [list [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]]
            }
        }
        if {$pin eq {}} {
            error "$command: [$inst getName] ([$master getName]) has no VDD pin on Metal2"
        }
        lassign $pin x1 y1 x2 y2
        if {$x2 - $x1 < $pin_width} {
            error "$command: the VDD pin of [$inst getName] is [twg::microns $block [expr {$x2 - $x1}]] um wide,\
                narrower than Via2_YX"
        }

        # the bar runs on the Metal3 track nearest the middle of the pin's
        # tallest rectangle, the lower of two at equal distance, as Magic
        # writes a pin crossed by a bar in pieces; a track whose bar or vias
        # would touch a shape of another net is passed over, because the
        # rail tracks carry the grid's via pads
        set middle [expr {($y1 + $y2) / 2}]
        set order {}
        foreach track [lsort -integer $tracks] {
            lappend order [list [expr {abs($track - $middle)}] $track]
        }
        set order [lsort -integer -index 0 $order]
        set x [expr {($x1 + $x2) / 2 / $step * $step}]
        set found {}
        set blocked {}
        foreach pair $order {
            set y [lindex $pair 1]
            if {$y - $pin_reach < $y1 || $y + $pin_reach > $y2} {
                continue
            }

            # nearest stripe, the left one of two at equal distance
            set column {}
            foreach stripe [lsort -integer -index 0 $stripes] {
                lassign $stripe left bottom right top
                if {$bottom > $y - $stripe_reach || $top < $y + $stripe_reach} {
                    continue
                }
                set centre [expr {($left + $right) / 2 / $step * $step}]
                if {$column eq {} || abs($centre - $x) < abs($column - $x)} {
                    set column $centre
                }
            }
            if {$column eq {}} {
                error "$command: no VDD stripe on Metal4 crosses y = [twg::microns $block $y] um for [$inst getName]"
            }

            # a short bar is lengthened on both sides to the layer's minimum area
            set from [expr {min($x, $column) - $reach}]
            set to [expr {max($x, $column) + $reach}]
            if {$to - $from < $least} {
                set grow [expr {int(ceil(($least - ($to - $from)) / 2.0 / $step)) * $step}]
                incr from -$grow
                incr to $grow
            }
            set shapes [list [list Metal3 [list $from [expr {$y - $thickness / 2}] $to [expr {$y + $thickness / 2}]]]]
            foreach {name centre} [list Via2_YX $x Via3_XY $column] {
                foreach box [$via($name) getBoxes] {
                    lassign [twg::box $box] bx1 by1 bx2 by2
                    lappend shapes [list [[$box getTechLayer] getName] \
                        [list [expr {$centre + $bx1}] [expr {$y + $by1}] [expr {$centre + $bx2}] [expr {$y + $by2}]]]
                }
            }
            set hit {}
            foreach shape $shapes {
                lassign $shape shape_layer box
                if {![dict exists $foreign $shape_layer]} {
                    continue
                }
                foreach other [dict get $foreign $shape_layer] {
                    if {$hit eq {} && [twg::touch $box [lindex $other 0]]} {
                        set hit "[lindex $other 1] on $shape_layer"
                    }
                }
            }
            if {$hit eq {}} {
                set found [list $y $column $from $to]
                break
            }
            if {$blocked eq {}} {
                set blocked "at y = [twg::microns $block $y] um by $hit"
            }
        }
        if {$found eq {} && $blocked eq {}} {
            error "$command: the VDD pin of [$inst getName] does not reach the Metal3 track at\
                y = [twg::microns $block [lindex $order 0 1]] um"
        }
        if {$found eq {}} {
            error "$command: no Metal3 track within the VDD pin of [$inst getName] is clear of other nets,\
                the nearest is blocked $blocked"
        }
        lappend cells [list $inst $pin $x {*}$found]
    }

    # drawn only once every cell has found its stripe
    if {[llength $cells]} {
        set swire [odb::dbSWire_create $vdd ROUTED]
    }
    foreach cell $cells {
        lassign $cell inst pin x y column from to
        odb::dbSBox_create $swire $layer(Metal2) {*}$pin STRIPE
        odb::dbSBox_create $swire $layer(Metal3) $from [expr {$y - $thickness / 2}] $to [expr {$y + $thickness / 2}] STRIPE
        odb::dbSBox_create $swire $via(Via2_YX) $x $y STRIPE
        odb::dbSBox_create $swire $via(Via3_XY) $column $y STRIPE
    }
    return [llength $cells]
}

# pdngen draws its via stacks before placement and the detailed placer does
# not see them, so a stack can short a cell's own Metal2, such as the clock
# line across the middle rail of twg_rdff_1. A stack goes whole when one of
# its vias touches a cell obstruction or a shape of another net, and a wire
# that would keep no via stops the procedure before anything is removed.
proc repair_twg_grid_vias {args} {
    set command repair_twg_grid_vias
    twg::options $command $args {}
    set block [twg::block $command]

    # cell shapes by layer, with the cell's outline for a first test
    set cells {}
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} {
            error "$command: [$inst getName] is not placed, run detailed_placement first"
        }
        set layers {}
        foreach shape [twg::cell_shapes $inst] {
            lassign $shape layer box net
            dict lappend layers $layer [list $box $net]
        }
        lappend cells [list [twg::box [$inst getBBox]] "[$inst getName] ([[$inst getMaster] getName])" $layers]
    }

    # special wiring by layer as {kind key net box}: a wire by its index, a
    # via by its stack, which is its net and centre
    set wires {}
    set stacks {}
    set special {}
    foreach net [$block getNets] {
        set name [$net getName]
        foreach swire [$net getSWires] {
            foreach sbox [$swire getWires] {
                if {[$sbox isVia]} {
                    set kind via
                    set key [list $name {*}[$sbox getViaXY]]
                    dict lappend stacks $key $sbox
                } else {
                    set kind wire
                    set key [llength $wires]
                    lappend wires [list $name [[$sbox getTechLayer] getName] [twg::box $sbox]]
                }
                foreach shape [twg::layer_boxes $sbox] {
                    lassign $shape layer box
                    dict lappend special $layer [list $kind $key $name $box]
                }
            }
        }
    }

    # what each special shape touches
    set removed {}
    set wrong {}
    dict for {layer shapes} $special {
        foreach shape $shapes {
            lassign $shape kind key net box
            if {$kind eq "via"} {
                set where [format "%s via stack at (%s, %s) um" $net \
                    [twg::microns $block [lindex $key 1]] [twg::microns $block [lindex $key 2]]]
            } else {
                set where [format "%s %s wire at (%s, %s) um" $net $layer \
                    [twg::microns $block [lindex $box 0]] [twg::microns $block [lindex $box 1]]]
            }
            set touched {}
            foreach cell $cells {
                lassign $cell outline owner layers
                if {![twg::touch $box $outline] || ![dict exists $layers $layer]} {
                    continue
                }
                foreach pair [dict get $layers $layer] {
                    lassign $pair other other_net
                    if {$other_net ne $net && [twg::touch $box $other]} {
                        lappend touched [expr {$other_net eq "" ? "an obstruction of $owner" : "the $other_net pin of $owner"}]
                    }
                }
            }
            foreach other [dict get $special $layer] {
                lassign $other other_kind other_key other_net other_box
                if {$other_net ne $net && [twg::touch $box $other_box] && ($kind eq "via" || $other_kind eq "wire")} {
                    lappend touched "a $other_net $other_kind"
                }
            }
            if {![llength $touched]} {
                continue
            }
            if {$kind eq "wire"} {
                lappend wrong "$where touches [lindex $touched 0] on $layer"
            } elseif {![dict exists $removed $key]} {
                dict set removed $key "$where, which touches [lindex $touched 0] on $layer"
            }
        }
    }

    # every wire that had a via keeps one
    set kept {}
    set lost {}
    dict for {layer shapes} $special {
        foreach shape $shapes {
            lassign $shape kind key net box
            if {$kind ne "via"} {
                continue
            }
            set index 0
            foreach wire $wires {
                lassign $wire wire_net wire_layer wire_box
                if {$wire_net eq $net && $wire_layer eq $layer && [twg::touch $box $wire_box]} {
                    if {[dict exists $removed $key]} {
                        dict set lost $index 1
                    } else {
                        dict set kept $index 1
                    }
                }
                incr index
            }
        }
    }
    foreach index [lsort -integer [dict keys $lost]] {
        if {![dict exists $kept $index]} {
            lassign [lindex $wires $index] net layer box
            lassign $box x1 y1 x2 y2
            lappend wrong [format "the %s %s wire from (%s, %s) to (%s, %s) um would keep no via" $net $layer \
                [twg::microns $block $x1] [twg::microns $block $y1] [twg::microns $block $x2] [twg::microns $block $y2]]
        }
    }
    if {[llength $wrong]} {
        error "$command: special wiring that cannot be repaired\n  [join [lsort -unique $wrong] "\n  "]"
    }

    dict for {key reason} $removed {
        foreach sbox [dict get $stacks $key] {
            odb::dbSBox_destroy $sbox
        }
        puts "$command: removed the $reason"
    }
    return [dict size $removed]
}
