# the small case placed with the twgate procedures; the caller sets out

floorplan
make_twg_rows -areas [list $aon_area]
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2
gated_group

place_twg_taps
global_placement -density 0.5
detailed_placement
if {[info exists fill_masters]} {
    place_twg_fill -masters $fill_masters
} else {
    place_twg_fill
}
filler_placement {sg13g2_fill_2 sg13g2_fill_1}
connect_twg_supplies -domain GATED
check_twg_placement -domain GATED

write_def [file join $out placed.def]
write_supplies [file join $out supplies.txt]
