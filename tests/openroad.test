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

cleanupTests
