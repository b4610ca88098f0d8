# libraries and netlist of the small case; the caller sets root and pdk, and
# may narrow twg_lefs

set kit [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell]
if {![info exists twg_lefs]} {
    set twg_lefs {twg_aon_site twg_tap twg_fill_1 twg_fill_2 twg_fill_4 twg_tiehi twg_hvinv_1}
}
read_lef [file join $kit lef sg13g2_tech.lef]
read_lef [file join $kit lef sg13g2_stdcell.lef]
foreach name $twg_lefs {
    read_lef [file join $root lef $name.lef]
}
read_lef [file join $root tests cases openroad_rdff_standin.lef]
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
