# OpenROAD flow of twg_demo, run from build/block by the Makefile

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set design twg_demo
set seed 42

# floorplan in microns; rows are 3.78 um, the core starts one row up
set site_width 0.48
set row_height 3.78
set core_left 2.4
set core_bottom 3.78
set core_sites 125
set core_rows 10
set gated_first_row 5
set band_rows 2

proc fail {message} {
    puts stderr "twg_demo flow: $message"
    exit 1
}

# a library procedure whose error stops the flow
proc run {args} {
    if {[catch {uplevel 1 $args} result]} {
        fail $result
    }
    return $result
}

proc microns {dbu} {
    return [expr {$dbu / double([[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc dbu {microns} {
    return [expr {round($microns * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

# libraries and netlist; the cells' abstracts are the ones just built
if {![info exists ::env(TWG_LEF_DIR)]} {
    fail "TWG_LEF_DIR is not set"
}
set cell_lefs [lsort [glob -nocomplain [file join $::env(TWG_LEF_DIR) twg_*.lef]]]
if {![llength $cell_lefs]} {
    fail "no twg_*.lef in $::env(TWG_LEF_DIR)"
}
read_lef [file join $pdk lef sg13g2_tech.lef]
read_lef [file join $pdk lef sg13g2_stdcell.lef]
read_lef [file join $root lef twg_aon_site.lef]
foreach lef $cell_lefs {
    read_lef $lef
}
read_liberty [file join $pdk lib sg13g2_stdcell_typ_1p20V_25C.lib]
read_liberty [file join $root lib twgate_typ_1p20V_25C.lib]
if {[[ord::get_db] findMaster twg_rdff_1] eq "NULL"} {
    fail "no twg_rdff_1 among the abstracts in $::env(TWG_LEF_DIR)"
}
read_verilog [file join $root block $design.v]
link_design $design
source [file join $root flow twgate.tcl]

set block [ord::get_db_block]
set tech [ord::get_db_tech]

# the gated domain must exist before the rows, so that they are cut around it
set core_right [expr {$core_left + $core_sites * $site_width}]
set core_top [expr {$core_bottom + $core_rows * $row_height}]
set gated_bottom [expr {$core_bottom + $gated_first_row * $row_height}]
set gap [expr {$band_rows * $row_height}]
create_voltage_domain GATED -area [list $core_left $gated_bottom $core_right $core_top]
initialize_floorplan -site CoreSite -additional_sites twg_aon -gap $gap \
    -die_area [list 0 0 [expr {$core_right + $core_left}] [expr {$core_top + $core_bottom}]] \
    -core_area [list $core_left $core_bottom $core_right $core_top]

set group [$block findGroup GATED]
if {$group eq "NULL"} {
    fail "no group GATED after initialize_floorplan"
}
foreach inst [$block getInsts] {
    if {[string match g_* [$inst getName]]} {
        $group addInst $inst
    }
}

# always-on rows below the domain, kit rows in it
run make_twg_rows -areas [list [list $core_left $core_bottom $core_right $gated_bottom]]
set aon_rows {}
set gated_rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "twg_aon"} {
        lappend aon_rows $row
    } else {
        lappend gated_rows $row
    }
}
if {![llength $aon_rows] || ![llength $gated_rows]} {
    fail "expected rows of both sites, found [llength $aon_rows] twg_aon and [llength $gated_rows] CoreSite"
}
proc upwards {rows} {
    lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} $rows
}
set aon_rows [upwards $aon_rows]
set gated_rows [upwards $gated_rows]
set lowest_gated [lindex $gated_rows 0]
if {[$lowest_gated getOrient] ne "MX"} {
    fail "the lowest gated row must be flipped so that its lower rail is VDDV"
}

# a header's VDDV strap leaves its bar upwards, which misses the SLEEP bar below
# it only in an unflipped row
set top_aon [lindex $aon_rows end]
if {[$top_aon getOrient] ne "R0"} {
    fail "the top always-on row must be unflipped to hold the headers"
}

# routing tracks on the cells' grid
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch $site_width -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# taps in every always-on row, then the headers in the top one
run place_twg_taps -prefix a_tap_

# two sites past the tap that starts each always-on row
set aon_start [expr {$core_left + 2 * $site_width + 0.96}]
set header_x $aon_start
set headers {}
foreach name {a_header_4 a_header_1} {
    set inst [$block findInst $name]
    $inst setOrient [$top_aon getOrient]
    $inst setLocation [dbu $header_x] [lindex [$top_aon getOrigin] 1]
    $inst setPlacementStatus FIRM
    lappend headers $inst
    set header_x [expr {$header_x + [microns [[$inst getMaster] getWidth]] + 2 * $site_width}]
}

# the footer in the lowest always-on row; the block has no VSSV domain, so
# the footer's VSSV is a ground net of its own that leaves on a pin below it
set footer [$block findInst a_footer]
set bottom_aon [lindex $aon_rows 0]
$footer setOrient [$bottom_aon getOrient]
$footer setLocation [dbu $aon_start] [lindex [$bottom_aon getOrigin] 1]
$footer setPlacementStatus FIRM
set vssv [[$footer findITerm VSSV] getNet]
if {$vssv eq "NULL"} {
    fail "the footer's VSSV is on no net"
}
$vssv setSigType GROUND
$vssv setSpecial

run connect_twg_supplies -domain GATED

# power grid: followpins in each domain and Metal4 straps, on which the pins
# sit; VSS straps share their columns across both domains, so the two grids
# join, while VDD and VDDV straps take columns of their own
set_voltage_domain -power VDD -ground VSS
set_voltage_domain -name GATED -region GATED -power VDD -ground VSS -switched_power VDDV
define_pdn_grid -name aon -voltage_domains Core -pins Metal4
add_pdn_stripe -grid aon -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid aon -layer Metal4 -width 1.2 -pitch 20.16 -offset 4.8 -nets VSS -extend_to_boundary
add_pdn_stripe -grid aon -layer Metal4 -width 1.2 -pitch 20.16 -offset 14.88 -nets VDD -extend_to_boundary
add_pdn_connect -grid aon -layers {Metal1 Metal4}
define_pdn_grid -name gated -voltage_domains GATED
add_pdn_stripe -grid gated -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid gated -layer Metal4 -width 1.2 -pitch 20.16 -offset 4.8 -nets VSS -extend_to_boundary
add_pdn_stripe -grid gated -layer Metal4 -width 1.2 -pitch 20.16 -offset 9.84 -nets VDDV
add_pdn_connect -grid gated -layers {Metal1 Metal4}
pdngen

# pdngen stops each grid's straps at its own rails, so the VSS columns of the
# two grids are joined across the band here
set vss [$block findNet VSS]
set metal4 [$tech findLayer Metal4]
set columns {}
foreach wire [$vss getSWires] {
    foreach box [$wire getWires] {
        if {[$box isVia] || [$box getTechLayer] ne $metal4} {
            continue
        }
        dict lappend columns [expr {([$box xMin] + [$box xMax]) / 2}] \
            [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
}
set bridge [odb::dbSWire_create $vss ROUTED]
dict for {x pieces} $columns {
    set pieces [lsort -integer -index 1 $pieces]
    if {[llength $pieces] != 2} {
        fail "VSS column at [microns $x] um has [llength $pieces] Metal4 pieces, expected one in each domain"
    }
    lassign [lindex $pieces 0] x1 - x2 low_top
    set high_bottom [lindex $pieces 1 1]
    odb::dbSBox_create $bridge $metal4 $x1 $low_top $x2 $high_bottom STRIPE
}

# pdngen draws no VDD in the domain, so the always-on VDD straps are carried
# up through it to the core top, where the retention flip-flops join them
set vdd [$block findNet VDD]
set top [dbu $core_top]
set straps {}
foreach wire [$vdd getSWires] {
    foreach box [$wire getWires] {
        if {![$box isVia] && [$box getTechLayer] eq $metal4 && [$box yMax] < $top} {
            lappend straps [list [$box xMin] [$box yMax] [$box xMax] $top]
        }
    }
}
set extension [odb::dbSWire_create $vdd ROUTED]
foreach strap $straps {
    odb::dbSBox_create $extension $metal4 {*}$strap STRIPE
}

# the block's pin for the footer's VSSV, on Metal2 at the die's lower edge
# below the footer, fixed before the other pins are placed
set metal2 [$tech findLayer Metal2]
set footer_pin [[$footer findITerm VSSV] getBBox]
set footer_x [expr {round(([$footer_pin xMin] + [$footer_pin xMax]) / 2.0 / [dbu $site_width]) * [dbu $site_width]}]
set half [dbu 0.24]
set bterm [$block findBTerm [$vssv getName]]
if {$bterm eq "NULL"} {
    fail "no block pin on net [$vssv getName]"
}
$bterm setSigType GROUND
set bpin [odb::dbBPin_create $bterm]
odb::dbBox_create $bpin $metal2 [expr {$footer_x - $half}] 0 [expr {$footer_x + $half}] [expr {2 * $half}]
$bpin setPlacementStatus FIRM

# placement
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.35
detailed_placement
run check_twg_placement -domain GATED

# twgate fillers first, because filler_placement would put kit fillers
# between always-on cells
run place_twg_fill -prefix a_fill_
filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
run connect_twg_supplies -domain GATED
run check_twg_placement -domain GATED

# headers' VDDV bars up across the band to the lowest VDDV rail, on Metal2;
# drawn after the placement checks, which take a wire over a pin for a blockage
set vddv [$block findNet VDDV]
set swire [odb::dbSWire_create $vddv ROUTED]
set metal2 [$tech findLayer Metal2]
set via [$tech findVia Via1_YY]
if {$via eq "NULL"} {
    fail "no Via1_YY in the technology"
}
set rail_y [lindex [$lowest_gated getOrigin] 1]
foreach inst $headers {
    set pin [$inst findITerm VDDV]
    set box [$pin getBBox]
    set left [$box xMin]
    set right [$box xMax]
    foreach fraction {0.25 0.75} {
        set x [expr {round(($left + ($right - $left) * $fraction) / [dbu $site_width]) * [dbu $site_width]}]
        set half [dbu 0.24]
        odb::dbSBox_create $swire $metal2 [expr {$x - $half}] [$box yMin] [expr {$x + $half}] [expr {$rail_y + [dbu 0.22]}] STRIPE
        odb::dbSBox_create $swire $via $x $rail_y STRIPE
    }
}

# the footer's VSSV strap to its pin, after the placement checks
set strap [odb::dbSWire_create $vssv ROUTED]
odb::dbSBox_create $strap $metal2 [expr {$footer_x - $half}] 0 [expr {$footer_x + $half}] [$footer_pin yMax] STRIPE

# retention flip-flops' VDD pins to the VDD straps
run add_twg_vdd_straps

# grid vias that the placer put cells under, after every special wire is drawn
set repaired [run repair_twg_grid_vias]

# routing, bounded by the router's own iteration counts
set_routing_layers -signal Metal2-Metal5
set_thread_count 2
global_route -congestion_iterations 50
detailed_route -droute_end_iter 64 -or_seed $seed -verbose 1
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    fail "detailed routing left $violations violations"
}

# supply pins checked once more before anything is written
run connect_twg_supplies -domain GATED

# figures for the block's document
set die [$block getDieArea]
puts [format "twg_demo figures: die %.2f x %.2f um" [microns [$die dx]] [microns [$die dy]]]
set counts [dict create]
foreach inst [$block getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
puts "twg_demo figures: [llength [$block getInsts]] instances"
dict for {master count} $counts {
    puts "twg_demo figures: $count $master"
}
report_design_area
puts "twg_demo figures: grid via stacks removed $repaired"
puts "twg_demo figures: router violations $violations"

# the database is written last, under a temporary name, so that a failed run leaves none
set out [pwd]
write_def [file join $out $design.def.part]
write_db [file join $out $design.odb.part]
file rename -force [file join $out $design.def.part] [file join $out $design.def]
file rename -force [file join $out $design.odb.part] [file join $out $design.odb]
puts "twg_demo flow: done"
