# the small case placed without the twgate procedures; the caller sets out

initialize_floorplan -site CoreSite -additional_sites twg_aon -die_area $die -core_area $core
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.5
detailed_placement
write_def [file join $out placed.def]
