package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests openroad]
file delete -force $scratch
file mkdir $scratch

if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set kit_lef [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lef]

# exit code and output of an OpenROAD run of the small case; the body runs
# after the libraries and netlist are read
proc openroad {name body args} {
    if {[auto_execok openroad] eq ""} {
        error "openroad is not on PATH"
    }
    set out [file join $::scratch $name]
    file delete -force $out
    file mkdir $out
    set script [file join $out run.tcl]
    set channel [open $script w]
    puts $channel [list set root $::root]
    puts $channel [list set pdk $::pdk]
    puts $channel [list set out $out]
    foreach {variable value} $args {
        puts $channel [list set $variable $value]
    }
    puts $channel [list source [file join $::cases openroad_setup.tcl]]
    puts $channel $body
    close $channel

    set status 0
    if {[catch {exec openroad -no_init -exit $script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
    }
    set channel [open [file join $out openroad.log] w]
    puts $channel $output
    close $channel
    return [list $status $output]
}

# a run that must succeed, for the tests that read what it wrote
proc succeed {name body args} {
    lassign [openroad $name $body {*}$args] status output
    if {$status} {
        error "$name: openroad exited with $status\n[join [lrange [split $output \n] end-5 end] \n]"
    }
    return [file join $::scratch $name]
}

# sites and macros of LEF files: name -> {width height site}, in nanometres
proc read_lef {paths} {
    set sizes {}
    foreach path $paths {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set name {}
        foreach line [split $text \n] {
            if {[regexp {^\s*(?:MACRO|SITE)\s+(\S+)\s*$} $line -> name]} {
                dict set sizes $name {0 0 {}}
            } elseif {$name ne {} && [regexp {^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;} $line -> width height]} {
                dict set sizes $name [lreplace [dict get $sizes $name] 0 1 \
                    [expr {round($width * 1000)}] [expr {round($height * 1000)}]]
            } elseif {$name ne {} && [regexp {^\s*SITE\s+(\S+)\s*;} $line -> site]} {
                dict set sizes $name [lreplace [dict get $sizes $name] 2 2 $site]
            }
        }
    }
    return $sizes
}

set sizes [read_lef [list [file join $kit_lef sg13g2_tech.lef] [file join $kit_lef sg13g2_stdcell.lef] \
    {*}[glob [file join $root lef twg_*.lef]] [file join $cases openroad_rdff_standin.lef]]]

# rows and placed components of a DEF; unplaced ones are left out
proc read_def {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set cells {}
    set components 0
    foreach line [split $text \n] {
        if {[regexp {^ROW (\S+) (\S+) (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0 ;} $line -> name site x y orient count step]} {
            dict set rows $name [list $site $x $y $orient $count $step]
        } elseif {[string match "COMPONENTS *" $line]} {
            set components 1
        } elseif {[string match "END COMPONENTS*" $line]} {
            set components 0
        } elseif {$components} {
            if {[regexp {^\s+- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+) ;} $line -> name master x y orient]} {
                dict set cells $name [list $master $x $y $orient]
            } elseif {![regexp {^\s+- \S+ \S+ (?:\+ SOURCE \S+ )?;$} $line]} {
                error "$path: unparsed component line: $line"
            }
        }
    }
    if {![dict size $rows] || ![dict size $cells]} {
        error "$path: no rows or no placed components"
    }
    return [list $rows $cells]
}

proc site_of {master} {
    if {![dict exists $::sizes $master]} {
        error "no LEF size for $master"
    }
    return [lindex [dict get $::sizes $master] 2]
}

proc width_of {master} {
    return [lindex [dict get $::sizes $master] 0]
}

# row lines that hold always-on and kit cells together, and always-on cells
# that abut a kit cell
proc mixing {cells} {
    set kinds {}
    set edges {}
    dict for {name cell} $cells {
        lassign $cell master x y
        set kind [expr {[site_of $master] eq "twg_aon" ? "aon" : "kit"}]
        dict lappend kinds $y $kind
        dict lappend edges $y [list $x [expr {$x + [width_of $master]}] $kind]
    }
    set shared 0
    dict for {y list} $kinds {
        if {"aon" in $list && "kit" in $list} {
            incr shared
        }
    }
    set abutting 0
    dict for {y list} $edges {
        foreach a $list {
            foreach b $list {
                if {[lindex $a 2] eq "aon" && [lindex $b 2] eq "kit" \
                        && ([lindex $a 1] == [lindex $b 0] || [lindex $b 1] == [lindex $a 0])} {
                    incr abutting
                }
            }
        }
    }
    return [list $shared $abutting]
}

# the row that holds a cell's origin
proc row_of {rows x y} {
    dict for {name row} $rows {
        lassign $row site left bottom orient count step
        if {$y == $bottom && $x >= $left && $x < $left + $count * $step} {
            return $name
        }
    }
    return {}
}

# rail that each edge of a row carries
proc rails {orient} {
    switch $orient {
        N - FN {return {VSS VDD}}
        S - FS {return {VDD VSS}}
    }
    error "row orientation $orient"
}

# rails along which twg_aon rows meet CoreSite rows
proc meetings {rows} {
    set found {}
    dict for {aon_name aon} $rows {
        lassign $aon site x1 y1 orient count step
        if {$site ne "twg_aon"} {
            continue
        }
        set x2 [expr {$x1 + $count * $step}]
        set y2 [expr {$y1 + [lindex [dict get $::sizes twg_aon] 1]}]
        lassign [rails $orient] aon_bottom aon_top
        dict for {kit_name kit} $rows {
            lassign $kit kit_site left bottom kit_orient kit_count kit_step
            if {$kit_site ne "CoreSite"} {
                continue
            }
            set right [expr {$left + $kit_count * $kit_step}]
            set top [expr {$bottom + [lindex [dict get $::sizes CoreSite] 1]}]
            if {$x1 >= $right || $x2 <= $left} {
                continue
            }
            lassign [rails $kit_orient] kit_bottom kit_top
            if {$y1 == $top} {
                lappend found [expr {$aon_bottom eq "VSS" && $kit_top eq "VSS" ? "VSS" : "VDD"}]
            } elseif {$y2 == $bottom} {
                lappend found [expr {$aon_top eq "VSS" && $kit_bottom eq "VSS" ? "VSS" : "VDD"}]
            }
        }
    }
    return $found
}

set place [file join $cases openroad_place.tcl]
set plain [file join $cases openroad_plain.tcl]

# DEF of the small case placed with the procedures, run once for every test
# that reads it
proc placed_def {} {
    set path [file join $::scratch placed placed.def]
    if {![file exists $path]} {
        succeed placed [list source $::place]
    }
    return $path
}
set prepare {
    floorplan
    make_twg_rows -areas [list $aon_area]
    gated_group
}

test rows-1.1 "without the procedures always-on cells share rows with kit cells" -body {
    set out [succeed plain [list source $plain]]
    lassign [read_def [file join $out placed.def]] rows cells
    lassign [mixing $cells] shared abutting
    list [expr {$shared > 0}] [expr {$abutting > 0}]
} -result {1 1}

test rows-1.2 "with the procedures no always-on cell shares a row with a kit cell" -body {
    lassign [read_def [placed_def]] rows cells
    set misplaced 0
    dict for {name cell} $cells {
        lassign $cell master x y
        set row [row_of $rows $x $y]
        if {$row eq {} || [lindex [dict get $rows $row] 0] ne [site_of $master]} {
            incr misplaced
        }
    }
    list [mixing $cells] $misplaced
} -result {{0 0} 0}

test rows-1.3 "always-on rows meet kit rows only along VSS" -body {
    lassign [read_def [placed_def]] rows cells
    meetings $rows
} -result VSS

test rows-1.4 "the placement repeats exactly" -body {
    set out [succeed again [list source $place]]
    set channel [open [file join $out placed.def]]
    set second [read $channel]
    close $channel
    set channel [open [placed_def]]
    set first [read $channel]
    close $channel
    expr {$first eq $second}
} -result 1

test taps-1.1 "a tap at both ends of every always-on row, at most 30.72 um apart" -body {
    lassign [read_def [placed_def]] rows cells
    set result {}
    dict for {name row} $rows {
        lassign $row site left bottom orient count step
        if {$site ne "twg_aon"} {
            continue
        }
        set taps {}
        dict for {inst cell} $cells {
            lassign $cell master x y
            if {$master eq "twg_tap" && $y == $bottom} {
                lappend taps $x
            }
        }
        set taps [lsort -integer $taps]
        set widest 0
        foreach a [lrange $taps 0 end-1] b [lrange $taps 1 end] {
            set widest [expr {max($widest, $b - $a)}]
        }
        set right [expr {$left + $count * $step - [width_of twg_tap]}]
        lappend result [expr {[lindex $taps 0] == $left}] [expr {[lindex $taps end] == $right}] \
            [expr {$widest <= 30720}]
    }
    set result
} -result {1 1 1 1 1 1}

test taps-1.2 "taps at the finest pitch neither overlap nor stand farther apart than it" -body {
    set out [succeed fine_taps "$prepare
        place_twg_taps -pitch 1.92
        write_def \[file join \$out placed.def\]"]
    lassign [read_def [file join $out placed.def]] rows cells
    set gaps {}
    dict for {name row} $rows {
        lassign $row site left bottom
        if {$site ne "twg_aon"} {
            continue
        }
        set taps {}
        dict for {inst cell} $cells {
            lassign $cell master x y
            if {$master eq "twg_tap" && $y == $bottom} {
                lappend taps $x
            }
        }
        set taps [lsort -integer $taps]
        foreach a [lrange $taps 0 end-1] b [lrange $taps 1 end] {
            lappend gaps [expr {$b - $a}]
        }
    }
    set gaps [lsort -integer -unique $gaps]
    list [expr {[lindex $gaps 0] >= [width_of twg_tap]}] [expr {[lindex $gaps end] <= 1920}]
} -result {1 1}

test fill-1.1 "every site of the always-on rows holds exactly one always-on cell" -body {
    lassign [read_def [placed_def]] rows cells
    set empty 0
    set doubled 0
    set fills 0
    dict for {name row} $rows {
        lassign $row site left bottom orient count step
        if {$site ne "twg_aon"} {
            continue
        }
        set used [lrepeat $count 0]
        dict for {inst cell} $cells {
            lassign $cell master x y
            if {$y != $bottom} {
                continue
            }
            if {[string match twg_fill_* $master]} {
                incr fills
            }
            set first [expr {($x - $left) / $step}]
            for {set index $first} {$index < $first + [width_of $master] / $step} {incr index} {
                lset used $index [expr {[lindex $used $index] + 1}]
            }
        }
        foreach value $used {
            incr empty [expr {$value == 0}]
            incr doubled [expr {$value > 1}]
        }
    }
    list $empty $doubled [expr {$fills > 0}]
} -result {0 0 1}

test fill-1.2 "the order of the filler masters does not change the fill" -body {
    set out [succeed reversed [list source $place] fill_masters {twg_fill_1 twg_fill_2 twg_fill_4}]
    set result {}
    foreach path [list [placed_def] [file join $out placed.def]] {
        lassign [read_def $path] rows cells
        set fills {}
        dict for {name cell} $cells {
            if {[string match twg_fill_* [lindex $cell 0]]} {
                lappend fills [lrange $cell 0 2]
            }
        }
        lappend result [lsort $fills]
    }
    expr {[lindex $result 0] eq [lindex $result 1]}
} -result 1

test supplies-1.1 "kit cells in the gated domain take VDDV, twgate cells keep VDD" -body {
    set channel [open [file join [file dirname [placed_def]] supplies.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lassign [read_def [placed_def]] rows cells
    set pins {}
    set wrong 0
    foreach line $lines {
        lassign $line inst master pin net
        dict set pins "$inst $pin" $net
        if {$pin eq "VDD"} {
            set y [lindex [dict get $cells $inst] 2]
            set gated [expr {$y >= 22680 && ![string match twg_* $master]}]
            incr wrong [expr {$net ne ($gated ? "VDDV" : "VDD")}]
        }
    }
    list [dict get $pins "g_nand VDD"] [dict get $pins "k_inv VDD"] [dict get $pins "a_in VDD"] \
        [dict get $pins "g_flop VDD"] [dict get $pins "g_flop VDDV"] [dict get $pins "g_nand VSS"] $wrong
} -result {VDDV VDD VDD VDD VDDV VSS 0}

test supplies-1.2 "a twg_rdff_1 whose VDD is on VDDV stops the procedure" -body {
    lassign [openroad rdff_on_vddv "$prepare
        add_global_connection -net VDDV -inst_pattern {^g_.*} -pin_pattern {^VDD\$} -power
        global_connect
        connect_twg_supplies -domain GATED
        puts connected"] status output
    list $status [string match "*g_flop (twg_rdff_1) has VDD on VDDV*balloon latch*" $output] \
        [string match "*g_nand*" $output] [string match "*connected*" $output]
} -result {1 1 0 0}

test supplies-1.3 "a kit cell of the gated domain on VDD stops the procedure" -body {
    lassign [openroad nand_on_vdd "$prepare
        add_global_connection -net VDD -inst_pattern {^g_nand\$} -pin_pattern {^VDD\$} -power
        global_connect
        connect_twg_supplies -domain GATED"] status output
    list $status [string match "*g_nand (sg13g2_nand2_1) has VDD on VDD, expected VDDV*" $output]
} -result {1 1}

test supplies-1.4 "an unknown domain fails" -body {
    lassign [openroad no_domain "$prepare
        connect_twg_supplies -domain ALWAYS"] status output
    list $status [string match "*no voltage domain ALWAYS*" $output]
} -result {1 1}

test limits-1.1 "an area outside the core fails" -body {
    lassign [openroad outside {
        floorplan
        make_twg_rows -areas {{2.4 11.34 41.28 18.9}}
    }] status output
    list $status [string match "*area {2.4 11.34 41.28 18.9} is not inside the core*" $output]
} -result {1 1}

test limits-1.2 "an area that cuts a row fails" -body {
    lassign [openroad cut {
        floorplan
        make_twg_rows -areas {{2.4 11.34 40.8 17.0}}
    }] status output
    list $status [string match "*cuts row ROW_3*" $output]
} -result {1 1}

test limits-1.3 "an always-on row that meets a kit row along VDD fails" -body {
    lassign [openroad along_vdd {
        floorplan
        make_twg_rows -areas {{2.4 11.34 40.8 15.12}}
    }] status output
    list $status [string match "*meets CoreSite row ROW_3 along VDD at y = 15.120 um*" $output]
} -result {1 1}

test limits-1.4 "an area over the gated domain fails" -body {
    lassign [openroad over_domain {
        floorplan
        make_twg_rows -areas {{2.4 11.34 40.8 26.46}}
    }] status output
    list $status [string match "*overlaps voltage domain GATED*" $output]
} -result {1 1}

test limits-1.5 "an area without a whole row fails" -body {
    lassign [openroad no_row {
        floorplan
        make_twg_rows -areas {{2.4 11.34 40.8 18.9} {2.4 18.9 40.8 22.68}}
    }] status output
    list $status [string match "*area {2.4 18.9 40.8 22.68} holds no whole row*" $output]
} -result {1 1}

test limits-1.6 "a garbled area fails" -body {
    lassign [openroad garbled {
        floorplan
        make_twg_rows -areas {{2.4 11.34 40.8}}
    }] status output
    list $status [string match "*area '2.4 11.34 40.8' must be {x1 y1 x2 y2} in microns*" $output]
} -result {1 1}

test limits-1.7 "rows made before the floorplan fail" -body {
    lassign [openroad no_floorplan {
        make_twg_rows -areas [list $aon_area]
    }] status output
    list $status [string match "*no twg_aon rows, run initialize_floorplan with -additional_sites twg_aon first*" $output]
} -result {1 1}

test limits-1.8 "a missing site LEF fails" -body {
    lassign [openroad no_site_lef {
        initialize_floorplan -site CoreSite -die_area $die -core_area $core
        make_twg_rows -areas [list $aon_area]
    } twg_lefs {twg_tap twg_fill_1 twg_fill_2 twg_fill_4 twg_tiehi twg_hvinv_1}] status output
    list $status [string match "*no site twg_aon in the libraries read*" $output]
} -result {1 1}

test limits-1.9 "a missing tap LEF fails" -body {
    lassign [openroad no_tap_lef "$prepare
        place_twg_taps" twg_lefs {twg_aon_site twg_fill_1 twg_fill_2 twg_fill_4 twg_tiehi twg_hvinv_1}] status output
    list $status [string match "*place_twg_taps: no master twg_tap in the libraries read*" $output]
} -result {1 1}

test limits-1.10 "a tap pitch at 30.72 um is taken" -body {
    lassign [openroad pitch_at_limit "$prepare
        puts \"taps \[place_twg_taps -pitch 30.72\]\""] status output
    list $status [regexp -line {^taps 6$} $output]
} -result {0 1}

test limits-1.11 "a tap pitch one site past 30.72 um fails" -body {
    lassign [openroad pitch_past_limit "$prepare
        place_twg_taps -pitch 31.2"] status output
    list $status [string match "*pitch 31.2 um is more than 30.72 um*" $output]
} -result {1 1}

test limits-1.12 "a tap pitch off the site grid fails" -body {
    lassign [openroad pitch_off_grid "$prepare
        place_twg_taps -pitch 30.5"] status output
    list $status [string match "*pitch 30.5 um must be a whole number of sites*" $output]
} -result {1 1}

test limits-1.13 "a garbled tap pitch fails" -body {
    lassign [openroad pitch_garbled "$prepare
        place_twg_taps -pitch 30,72"] status output
    list $status [string match "*-pitch must be a number, not '30,72'*" $output]
} -result {1 1}

test limits-1.14 "a tap pitch below two tap widths fails" -body {
    lassign [openroad pitch_too_fine "$prepare
        place_twg_taps -pitch 1.44"] status output
    list $status [string match "*pitch 1.44 um must be at least twice as wide as twg_tap*" $output]
} -result {1 1}

test limits-1.15 "an unknown filler master fails" -body {
    lassign [openroad unknown_fill "$prepare
        place_twg_fill -masters {twg_fill_4 twg_fill_3 twg_fill_1}"] status output
    list $status [string match "*place_twg_fill: no master twg_fill_3 in the libraries read*" $output]
} -result {1 1}

test limits-1.16 "a tap master off the twg_aon site fails" -body {
    lassign [openroad kit_tap "$prepare
        place_twg_taps -master sg13g2_fill_2"] status output
    list $status [string match "*master sg13g2_fill_2 is not on site twg_aon*" $output]
} -result {1 1}

test limits-1.17 "fillers without a one-site master fail" -body {
    lassign [openroad no_single_fill "$prepare
        place_twg_fill -masters {twg_fill_2 twg_fill_4}"] status output
    list $status [string match "*no one-site filler among twg_fill_2 twg_fill_4*" $output]
} -result {1 1}

test limits-1.18 "filling before placement fails" -body {
    lassign [openroad fill_unplaced "$prepare
        place_twg_taps
        place_twg_fill"] status output
    list $status [string match "*instances are not placed*run detailed_placement first*" $output]
} -result {1 1}

test limits-1.19 "kit fillers in the always-on rows stop the twgate fill" -body {
    lassign [openroad kit_fill_first "$prepare
        make_tracks
        place_pins -hor_layers Metal3 -ver_layers Metal2
        place_twg_taps
        global_placement -density 0.5
        detailed_placement
        filler_placement {sg13g2_fill_2 sg13g2_fill_1}
        place_twg_fill"] status output
    list $status [regexp {place_twg_fill: FILLER_\S+ \(sg13g2_fill_\d\) sits in twg_aon row} $output]
} -result {1 1}

test limits-1.20 "taps placed twice fail" -body {
    lassign [openroad taps_twice "$prepare
        place_twg_taps
        place_twg_taps"] status output
    list $status [string match "*tap at x = 2.400 um in row ROW_10 would overlap TWG_TAP_ROW_10_1*" $output]
} -result {1 1}

test limits-1.21 "a tap name in use fails" -body {
    lassign [openroad tap_name_used "$prepare
        odb::dbInst_create \[ord::get_db_block\] \[\[ord::get_db\] findMaster twg_fill_1\] TWG_TAP_ROW_10_1
        place_twg_taps"] status output
    list $status [string match "*instance TWG_TAP_ROW_10_1 exists already*" $output]
} -result {1 1}

test limits-1.22 "an unknown option fails" -body {
    lassign [openroad unknown_option "$prepare
        place_twg_taps -spacing 20"] status output
    list $status [string match "*unknown option -spacing, expected -pitch, -master, -prefix*" $output]
} -result {1 1}


set hand {
    floorplan
    make_twg_rows -areas [list $aon_area]
    gated_group
}

# a hand placement of the small case checked after its supplies are joined
proc hand_check {name x y flip} {
    openroad $name "$::hand
        hand_placed $x $y $flip
        connect_twg_supplies -domain GATED
        check_twg_placement -domain GATED
        puts \"group \[\[\[\[ord::get_db_block\] findInst g_flop\] getGroup\] getName\]\""
}

test place-1.1 "the placer puts the double-height flip-flop on an R0 row pair in the domain" -body {
    lassign [read_def [placed_def]] rows cells
    lassign [dict get $cells g_flop] master x y flip
    set row [row_of $rows $x $y]
    lassign [dict get $rows $row] site left bottom orient
    list $master $flip $site $orient $bottom
} -result {twg_rdff_1 N CoreSite N 26460}

test place-1.2 "check_placement rejects the legal flip-flop in the domain's group" -body {
    lassign [openroad dpl_region "$hand
        hand_placed 9.6 26.46 R0
        check_placement -verbose"] status output
    list $status [string match "*DPL-0008*Region placement*g_flop*" $output]
} -result {1 1}

test place-1.3 "check_twg_placement takes the same flip-flop and leaves it in its group" -body {
    lassign [hand_check legal 9.6 26.46 R0] status output
    list $status [regexp -line {^group GATED$} $output]
} -result {0 1}

test place-1.4 "a flip-flop mirrored about its vertical axis is taken" -body {
    lassign [hand_check mirrored 9.6 26.46 MY] status output
    list $status [regexp -line {^group GATED$} $output]
} -result {0 1}

test place-1.5 "one row down, with VSS on VDDV, the flip-flop fails the rail audit" -body {
    lassign [hand_check row_down 9.6 22.68 R0] status output
    list $status [string match "*g_flop (twg_rdff_1) VSS rail at y = 22.680 um is on VSS but the row carries VDDV there*" $output] \
        [string match "*g_flop (twg_rdff_1) VDDV rail at y = 26.460 um is on VDDV but the row carries VSS there*" $output]
} -result {1 1 1}

test place-1.6 "check_placement alone takes the flip-flop with VSS on VDDV" -body {
    lassign [openroad row_down_plain "$hand
        hand_placed 9.6 22.68 R0
        set block \[ord::get_db_block\]
        \[\$block findGroup GATED\] removeInst \[\$block findInst g_flop\]
        check_placement -verbose
        puts accepted"] status output
    list $status [regexp -line {^accepted$} $output]
} -result {0 1}

test place-1.7 "a flip-flop flipped about its horizontal axis fails" -body {
    lassign [hand_check flipped 9.6 26.46 MX] status output
    list $status [string match "*g_flop (twg_rdff_1) is placed MX, which its SYMMETRY does not allow*" $output]
} -result {1 1}

test place-1.8 "a flip-flop of the domain's group on kit rows outside it fails" -body {
    lassign [hand_check outside 9.6 3.78 R0] status output
    list $status [string match "*g_flop (twg_rdff_1) is not inside GATED*" $output] \
        [string match "*g_flop (twg_rdff_1) VDDV rail at y = 7.560 um is on VDDV but the row carries VDD there*" $output]
} -result {1 1 1}

test place-1.9 "a kit cell of the domain on VDD fails the rail audit" -body {
    lassign [openroad nand_rail_on_vdd "$hand
        hand_placed 9.6 26.46 R0
        add_global_connection -net VDD -inst_pattern {^g_nand\$} -pin_pattern {^VDD\$} -power
        add_global_connection -net VDD -inst_pattern {^g_flop\$} -pin_pattern {^VDD\$} -power
        add_global_connection -net VDDV -inst_pattern {^g_flop\$} -pin_pattern {^VDDV\$} -power
        add_global_connection -net VDD -inst_pattern {^(a|k)_.*} -pin_pattern {^VDD\$} -power
        add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VSS\$} -ground
        global_connect
        check_twg_placement -domain GATED"] status output
    list $status [regexp -all {rail at y = [^\n]* but the row carries} $output] \
        [string match "*g_nand (sg13g2_nand2_1) VDD rail at y = 22.680 um is on VDD but the row carries VDDV there*" $output]
} -result {1 1 1}

test place-1.10 "supply pins left unconnected fail the rail audit" -body {
    lassign [openroad rails_unconnected "$hand
        hand_placed 9.6 26.46 R0
        check_twg_placement -domain GATED"] status output
    list $status [string match "*g_flop (twg_rdff_1) VSS rail at y = 26.460 um is not connected*" $output]
} -result {1 1}

test place-1.11 "a failed check_placement leaves the flip-flop in its group" -body {
    lassign [openroad overlap "$hand
        hand_placed 2.4 22.68 R0
        connect_twg_supplies -domain GATED
        catch {check_twg_placement -domain GATED} message
        puts \$message
        puts \"group \[\[\[\[ord::get_db_block\] findInst g_flop\] getGroup\] getName\]\""] status output
    list $status [string match "*check_placement failed (DPL-0033)*" $output] [regexp -line {^group GATED$} $output]
} -result {0 1 1}

test place-1.12 "an unknown domain fails the placement check" -body {
    lassign [openroad place_no_domain "$hand
        hand_placed 9.6 26.46 R0
        check_twg_placement -domain ALWAYS"] status output
    list $status [string match "*check_twg_placement: no voltage domain ALWAYS*" $output]
} -result {1 1}

# the flip-flop's VDD pin is at x = 15.36 um unflipped and 19.2 um mirrored,
# its strap on the track at y = 30.24 um, the middle of its pin
proc strap {name stripes args} {
    set flip R0
    if {[dict exists $args flip]} {
        set flip [dict get $args flip]
        dict unset args flip
    }
    set extra {}
    if {[dict exists $args extra]} {
        set extra [dict get $args extra]
        dict unset args extra
    }
    set body "$::hand
        hand_placed 9.6 26.46 $flip
        connect_twg_supplies -domain GATED
        make_tracks
        $extra"
    foreach stripe $stripes {
        append body "\n        vdd_stripe $stripe"
    }
    append body "\n        puts \"straps \[add_twg_vdd_straps\]\"\n        print_vdd"
    openroad $name $body {*}$args
}

proc vdd_lines {output} {
    lsort [regexp -all -inline -line {^vdd .*$} $output]
}

test straps-1.1 "the strap covers the pin and reaches the nearer stripe, on the left" -body {
    lassign [strap nearer_left {{10.08 22.68 34.02} {21.6 22.68 34.02}}] status output
    list $status [vdd_lines $output]
} -result {0 {{vdd Metal2 15230 26460 15490 34020} {vdd Metal3 9935 30135 15505 30345} {vdd Via2_YX 15360 30240} {vdd Via3_XY 10080 30240}}}

test straps-1.2 "the strap reaches the nearer stripe, on the right" -body {
    lassign [strap nearer_right {{8.64 22.68 34.02} {20.16 22.68 34.02}}] status output
    list $status [vdd_lines $output]
} -result {0 {{vdd Metal2 15230 26460 15490 34020} {vdd Metal3 15215 30135 20305 30345} {vdd Via2_YX 15360 30240} {vdd Via3_XY 20160 30240}}}

test straps-1.3 "of two stripes at equal distance the left one is taken" -body {
    lassign [strap equal {{20.16 22.68 34.02} {10.56 22.68 34.02}}] status output
    list $status [lindex [vdd_lines $output] end]
} -result {0 {vdd Via3_XY 10560 30240}}

test straps-1.4 "a stripe over the pin gives a bar of the least Metal3 area" -body {
    lassign [strap over_pin {{15.36 22.68 34.02}}] status output
    set bar [lsearch -inline [vdd_lines $output] {vdd Metal3 *}]
    lassign $bar - - x1 y1 x2 y2
    list $status $bar [expr {($x2 - $x1) * ($y2 - $y1) >= 144000}] [expr {($x2 - $x1 - 10) * ($y2 - $y1) < 144000}]
} -result {0 {vdd Metal3 15015 30135 15705 30345} 1 1}

test straps-1.5 "a mirrored flip-flop is strapped at its mirrored pin" -body {
    lassign [strap mirrored_pin {{12.0 22.68 34.02} {24.0 22.68 34.02}} flip MY] status output
    list $status [vdd_lines $output]
} -result {0 {{vdd Metal2 19070 26460 19330 34020} {vdd Metal3 19055 30135 24145 30345} {vdd Via2_YX 19200 30240} {vdd Via3_XY 24000 30240}}}

test straps-1.6 "a stripe that ends where the via ends is taken" -body {
    lassign [strap stripe_at_via {{12.0 22.68 30.385}}] status output
    list $status [regexp -line {^straps 1$} $output]
} -result {0 1}

test straps-1.7 "a stripe that ends 5 nm short of the via fails" -body {
    lassign [strap stripe_short {{12.0 22.68 30.38}}] status output
    list $status [string match "*no VDD stripe on Metal4 crosses y = 30.240 um for g_flop*" $output]
} -result {1 1}

test straps-1.8 "a VDD pin as wide as the via is taken" -body {
    lassign [strap pin_least {{12.0 22.68 34.02}} rdff_lef [file join $cases openroad_rdff_pin_least.lef]] status output
    list $status [regexp -line {^straps 1$} $output]
} -result {0 1}

test straps-1.9 "a VDD pin 5 nm narrower than the via fails" -body {
    lassign [strap pin_narrow {{12.0 22.68 34.02}} rdff_lef [file join $cases openroad_rdff_pin_narrow.lef]] status output
    list $status [string match "*the VDD pin of g_flop is 0.205 um wide, narrower than Via2_YX*" $output]
} -result {1 1}

test straps-1.10 "a flip-flop whose VDD is on VDDV gets no strap" -body {
    lassign [openroad strap_on_vddv "$hand
        hand_placed 9.6 26.46 R0
        add_global_connection -net VDDV -inst_pattern {^g_.*} -pin_pattern {^VDD\$} -power
        add_global_connection -net VDD -inst_pattern {^(a|k)_.*} -pin_pattern {^VDD\$} -power
        global_connect
        make_tracks
        vdd_stripe 12.0 22.68 34.02
        add_twg_vdd_straps"] status output
    list $status [string match "*g_flop (twg_rdff_1) has VDD on VDDV, run connect_twg_supplies first*" $output]
} -result {1 1}

test straps-1.11 "no stripe fails and draws nothing" -body {
    lassign [openroad no_stripe "$hand
        hand_placed 9.6 26.46 R0
        connect_twg_supplies -domain GATED
        make_tracks
        catch add_twg_vdd_straps message
        puts \$message
        print_vdd"] status output
    list $status [string match "*no VDD stripe on Metal4 crosses*" $output] [vdd_lines $output]
} -result {0 1 {}}

test straps-1.12 "straps without Metal3 tracks fail" -body {
    lassign [openroad no_tracks "$hand
        hand_placed 9.6 26.46 R0
        connect_twg_supplies -domain GATED
        add_twg_vdd_straps"] status output
    list $status [string match "*no Metal3 tracks, run make_tracks first*" $output]
} -result {1 1}

test straps-1.13 "straps before the supplies are joined fail" -body {
    lassign [openroad no_vdd "$hand
        hand_placed 9.6 26.46 R0
        make_tracks
        add_twg_vdd_straps"] status output
    list $status [string match "*add_twg_vdd_straps: no net VDD*" $output]
} -result {1 1}

test straps-1.14 "straps for an unplaced flip-flop fail" -body {
    lassign [openroad strap_unplaced "$hand
        connect_twg_supplies -domain GATED
        make_tracks
        add_twg_vdd_straps"] status output
    list $status [string match "*add_twg_vdd_straps: g_flop is not placed*" $output]
} -result {1 1}

test straps-1.15 "a pin in pieces is strapped at the middle of its tallest piece, the upper one" -body {
    lassign [strap pieces_upper {{10.08 22.68 34.02} {21.6 22.68 34.02}} \
        rdff_lef [file join $cases openroad_rdff_pin_upper.lef]] status output
    list $status [vdd_lines $output]
} -result {0 {{vdd Metal2 15230 29570 15490 34020} {vdd Metal3 9935 31815 15505 32025} {vdd Via2_YX 15360 31920} {vdd Via3_XY 10080 31920}}}

test straps-1.16 "a pin in pieces is strapped at the middle of its tallest piece, the lower one" -body {
    lassign [strap pieces_lower {{10.08 22.68 34.02} {21.6 22.68 34.02}} \
        rdff_lef [file join $cases openroad_rdff_pin_lower.lef]] status output
    list $status [vdd_lines $output]
} -result {0 {{vdd Metal2 15230 26460 15490 30910} {vdd Metal3 9935 28455 15505 28665} {vdd Via2_YX 15360 28560} {vdd Via3_XY 10080 28560}}}

test straps-1.17 "a track whose bar would cross a grid via passes the bar to the lower neighbour" -body {
    lassign [strap past_grid_via {{21.6 22.68 34.02}} extra {gated_grid 16.8}] status output
    list $status [vdd_lines $output]
} -result {0 {{vdd Metal2 15230 26460 15490 34020} {vdd Metal3 15215 29715 21745 29925} {vdd Via2_YX 15360 29820} {vdd Via3_XY 21600 29820}}}

# a VSS wire on Metal3 between the pin and a stripe at 21.6 um
set vss_metal3 {
    set wire [odb::dbSWire_create [[ord::get_db_block] findNet VSS] ROUTED]
    odb::dbSBox_create $wire [[ord::get_db_tech] findLayer Metal3] %s STRIPE
}

test straps-1.18 "with the lower neighbour blocked too the upper one is taken" -body {
    lassign [strap upper_neighbour {{21.6 22.68 34.02}} \
        extra "gated_grid 16.8\n[format $vss_metal3 {16000 29700 17000 29900}]"] status output
    list $status [vdd_lines $output]
} -result {0 {{vdd Metal2 15230 26460 15490 34020} {vdd Metal3 15215 30555 21745 30765} {vdd Via2_YX 15360 30660} {vdd Via3_XY 21600 30660}}}

test straps-1.19 "a pin whose every track is blocked fails and nothing is drawn" -body {
    lassign [strap all_blocked {{21.6 22.68 34.02}} extra [format $vss_metal3 {16000 22680 17000 34020}]] status output
    list $status [string match "*no Metal3 track within the VDD pin of g_flop is clear of other nets,\
        the nearest is blocked at y = 30.240 um by a VSS wire on Metal3*" $output] [vdd_lines $output]
} -result {1 1 {}}

test straps-1.20 "a VDD pin that just holds the via on a track is taken" -body {
    lassign [strap pin_reach {{12.0 22.68 34.02}} rdff_lef [file join $cases openroad_rdff_pin_reach.lef]] status output
    list $status [lsearch -inline [vdd_lines $output] {vdd Via2_YX *}]
} -result {0 {vdd Via2_YX 15360 28560}}

test straps-1.21 "a VDD pin 5 nm too short for the via fails" -body {
    lassign [strap pin_unreached {{12.0 22.68 34.02}} rdff_lef [file join $cases openroad_rdff_pin_unreached.lef]] status output
    list $status [string match "*the VDD pin of g_flop does not reach the Metal3 track at y = 28.560 um*" $output]
} -result {1 1}

# the stand-in with a Metal2 line across its middle rail, at x = 11.95 to
# 12.15 um, under the domain's grid; a grid via's Metal2 reaches 0.51 um
# either side of its strap
proc repair {name offset args} {
    set pitch 20.16
    if {[dict exists $args pitch]} {
        set pitch [dict get $args pitch]
        dict unset args pitch
    }
    set extra {}
    if {[dict exists $args extra]} {
        set extra [dict get $args extra]
        dict unset args extra
    }
    openroad $name "$::hand
        hand_placed 9.6 26.46 R0
        connect_twg_supplies -domain GATED
        gated_grid $offset $pitch
        $extra
        if {\[catch {puts \"removed \[repair_twg_grid_vias\]\"} message\]} {
            puts \$message
        }
        print_vias VDDV" rdff_lef [file join $::cases openroad_rdff_obs.lef] {*}$args
}

# centres of the VDDV via stacks that are left
proc stacks {output} {
    set centres {}
    foreach line [regexp -all -inline -line {^via VDDV .*$} $output] {
        lassign $line - - - x y
        lappend centres [list $x $y]
    }
    lsort -unique $centres
}

test repair-1.1 "a grid via whose Metal2 touches the flip-flop's Metal2 line goes with its stack" -body {
    lassign [repair via_touching 9.04] status output
    list $status [regexp -line {^removed 1$} $output] \
        [string match "*removed the VDDV via stack at (11.440, 30.240) um, which touches an obstruction of g_flop (twg_rdff_1) on Metal2*" $output] \
        [stacks $output]
} -result {0 1 1 {{11440 22680} {31600 22680} {31600 30240}}}

test repair-1.2 "a grid via 5 nm clear of the flip-flop's Metal2 line stays" -body {
    lassign [repair via_clear 9.035] status output
    list $status [regexp -line {^removed 0$} $output] [stacks $output]
} -result {0 1 {{11435 22680} {11435 30240} {31595 22680} {31595 30240}}}

test repair-1.3 "a grid via on the flip-flop's VDD pin goes" -body {
    lassign [repair via_on_pin 12.96] status output
    list $status [regexp -line {^removed 1$} $output] \
        [string match "*removed the VDDV via stack at (15.360, 30.240) um, which touches the VDD pin of g_flop (twg_rdff_1) on Metal2*" $output] \
        [stacks $output]
} -result {0 1 1 {{15360 22680} {35520 22680} {35520 30240}}}

test repair-1.4 "a rail whose only grid via touches the flip-flop fails and nothing is removed" -body {
    lassign [repair only_via 9.04 pitch 38.0] status output
    list $status [string match "*the VDDV Metal1 wire from (2.400, 30.020) to (40.800, 30.460) um would keep no via*" $output] \
        [regexp -line {^removed } $output] [stacks $output]
} -result {0 1 0 {{11440 22680} {11440 30240}}}

test repair-1.5 "a special wire that touches the flip-flop's Metal2 line fails" -body {
    lassign [repair wire_touching 9.035 extra {
        set wire [odb::dbSWire_create [[ord::get_db_block] findNet VDD] ROUTED]
        odb::dbSBox_create $wire [[ord::get_db_tech] findLayer Metal2] 10000 28000 11950 28200 STRIPE
    }] status output
    list $status [string match "*VDD Metal2 wire at (10.000, 28.000) um touches an obstruction of g_flop (twg_rdff_1) on Metal2*" $output] \
        [regexp -line {^removed } $output] [llength [stacks $output]]
} -result {0 1 0 4}

test repair-1.6 "a grid via under a VDD wire of Metal3 goes" -body {
    lassign [repair under_wire 16.8 extra {
        set wire [odb::dbSWire_create [[ord::get_db_block] findNet VDD] ROUTED]
        odb::dbSBox_create $wire [[ord::get_db_tech] findLayer Metal3] 15215 30135 21745 30345 STRIPE
    }] status output
    list $status [regexp -line {^removed 1$} $output] \
        [string match "*removed the VDDV via stack at (19.200, 30.240) um, which touches a VDD wire on Metal3*" $output] \
        [stacks $output]
} -result {0 1 1 {{19200 22680} {39360 22680} {39360 30240}}}

test repair-1.7 "an unplaced cell fails" -body {
    lassign [openroad repair_unplaced "$hand
        connect_twg_supplies -domain GATED
        repair_twg_grid_vias"] status output
    list $status [regexp {repair_twg_grid_vias: \S+ is not placed, run detailed_placement first} $output]
} -result {1 1}

test repair-1.8 "an unknown option fails" -body {
    lassign [openroad repair_option "$hand
        repair_twg_grid_vias -nets VDDV"] status output
    list $status [string match "*repair_twg_grid_vias: unknown option -nets, the command takes none*" $output]
} -result {1 1}

test supplies-1.5 "a twg_rdff_1 outside the domain stops the procedure" -body {
    lassign [openroad rdff_outside "$prepare
        set block \[ord::get_db_block\]
        \[\$block findGroup GATED\] removeInst \[\$block findInst g_flop\]
        connect_twg_supplies -domain GATED"] status output
    list $status [string match "*g_flop (twg_rdff_1) is outside GATED, where its VDDV rails would meet VDD*" $output]
} -result {1 1}

test supplies-1.6 "an always-on cell in the domain stops the procedure" -body {
    lassign [openroad aon_inside "$prepare
        set block \[ord::get_db_block\]
        \[\$block findGroup GATED\] addInst \[\$block findInst a_in\]
        connect_twg_supplies -domain GATED"] status output
    list $status [string match "*a_in (twg_hvinv_1) is in GATED, where its VDD rails would meet VDDV*" $output]
} -result {1 1}

test supplies-1.7 "a twg_rdff_1 placed in the domain but not in its group is joined by cell" -body {
    lassign [openroad rdff_placed_inside "$hand
        hand_placed 9.6 26.46 R0
        set block \[ord::get_db_block\]
        \[\$block findGroup GATED\] removeInst \[\$block findInst g_flop\]
        connect_twg_supplies -domain GATED
        write_supplies \[file join \$out supplies.txt\]"] status output
    set channel [open [file join $scratch rdff_placed_inside supplies.txt]]
    set lines [lsearch -all -inline [split [read $channel] \n] {g_flop *}]
    close $channel
    list $status [lsort $lines]
} -result {0 {{g_flop twg_rdff_1 VDD VDD} {g_flop twg_rdff_1 VDDV VDDV} {g_flop twg_rdff_1 VSS VSS}}}

cleanupTests
