# libraries and netlist of the small case; the caller sets root and pdk, and
# may narrow twg_lefs or give another rdff_lef

set kit [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell]
if {![info exists twg_lefs]} {
    set twg_lefs {twg_aon_site twg_tap twg_fill_1 twg_fill_2 twg_fill_4 twg_tiehi twg_hvinv_1}
}
read_lef [file join $kit lef sg13g2_tech.lef]
read_lef [file join $kit lef sg13g2_stdcell.lef]
foreach name $twg_lefs {
    read_lef [file join $root lef $name.lef]
}
if {![info exists rdff_lef]} {
    set rdff_lef [file join $root tests cases openroad_rdff_standin.lef]
}
read_lef $rdff_lef
read_liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
read_verilog [file join $root tests cases openroad_small.v]
link_design openroad_small
source [file join $root flow twgate.tcl]

# eight rows of 80 sites, the core one row up; kit rows 0 and 1 stay on VDD,
# rows 2 and 3 are always-on, row 4 is cut away and rows 5 to 7 are gated
set die {0 0 43.2 37.8}
set core {2.4 3.78 40.8 34.02}
set aon_area {2.4 11.34 40.8 18.9}
set gated_area {2.4 22.68 40.8 34.02}

proc floorplan {} {
    create_voltage_domain GATED -area $::gated_area
    initialize_floorplan -site CoreSite -additional_sites twg_aon -gap 3.78 \
        -die_area $::die -core_area $::core
}

proc gated_group {} {
    set block [ord::get_db_block]
    set group [$block findGroup GATED]
    foreach inst [$block getInsts] {
        if {[string match g_* [$inst getName]]} {
            $group addInst $inst
        }
    }
}

proc write_supplies {path} {
    set channel [open $path w]
    foreach inst [[ord::get_db_block] getInsts] {
        foreach iterm [$inst getITerms] {
            set pin [[$iterm getMTerm] getName]
            if {$pin in {VDD VDDV VSS}} {
                set net [$iterm getNet]
                set net [expr {$net eq "NULL" ? "-" : [$net getName]}]
                puts $channel "[$inst getName] [[$inst getMaster] getName] $pin $net"
            }
        }
    }
    close $channel
}

proc dbu {microns} {
    return [expr {round($microns * 1000)}]
}

# the small case at fixed places, the flip-flop at x y in microns with a flip
proc hand_placed {x y flip} {
    set block [ord::get_db_block]
    foreach {name cell_x cell_y cell_flip} [list a_hi 2.4 11.34 R0 a_in 4.8 11.34 R0 a_out 7.2 11.34 R0 \
            k_inv 2.4 3.78 R0 g_nand 2.4 22.68 MX g_flop $x $y $flip] {
        set inst [$block findInst $name]
        $inst setOrient $cell_flip
        $inst setLocation [dbu $cell_x] [dbu $cell_y]
        $inst setPlacementStatus PLACED
    }
}

# a VDD stripe on Metal4, 1.2 um wide, from bottom to top
proc vdd_stripe {x bottom top} {
    set block [ord::get_db_block]
    set wire [odb::dbSWire_create [$block findNet VDD] ROUTED]
    odb::dbSBox_create $wire [[ord::get_db_tech] findLayer Metal4] \
        [expr {[dbu $x] - 600}] [dbu $bottom] [expr {[dbu $x] + 600}] [dbu $top] STRIPE
}

# VDD shapes other than Metal4, one a line: layer and box, or via and centre
proc print_vdd {} {
    foreach wire [[[ord::get_db_block] findNet VDD] getSWires] {
        foreach box [$wire getWires] {
            if {[$box isVia]} {
                puts "vdd [[$box getTechVia] getName] [$box getViaXY]"
            } elseif {[[$box getTechLayer] getName] ne "Metal4"} {
                puts "vdd [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
            }
        }
    }
}

# pdngen rails of the domain with Metal4 straps as in the block, the VSS
# straps clear of a flip-flop at x = 9.6 um and the first VDDV strap at
# offset from the domain's left edge
proc gated_grid {offset {pitch 20.16}} {
    set_voltage_domain -power VDD -ground VSS
    set_voltage_domain -name GATED -region GATED -power VDD -ground VSS -switched_power VDDV
    define_pdn_grid -name gated -voltage_domains GATED
    add_pdn_stripe -grid gated -layer Metal1 -width 0.44 -followpins
    add_pdn_stripe -grid gated -layer Metal4 -width 1.2 -pitch 20.16 -offset 4.8 -nets VSS
    add_pdn_stripe -grid gated -layer Metal4 -width 1.2 -pitch $pitch -offset $offset -nets VDDV
    add_pdn_connect -grid gated -layers {Metal1 Metal4}
    pdngen
}

# via stacks of a net, one a line: via and centre
proc print_vias {name} {
    foreach wire [[[ord::get_db_block] findNet $name] getSWires] {
        foreach box [$wire getWires] {
            if {[$box isVia]} {
                set via [$box getTechVia]
                if {$via eq "NULL"} {
                    set via [$box getBlockVia]
                }
                puts "via $name [$via getName] [$box getViaXY]"
            }
        }
    }
}
