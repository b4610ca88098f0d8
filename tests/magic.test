package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests]
if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set magicrc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc workspace {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# exit code of a Magic run in dir, whose output is kept in magic.out and magic.err
proc run_magic {dir script args} {
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set here [pwd]
    cd $dir
    try {
        set status 0
        if {[catch {
            exec env {*}$args magic -dnull -noconsole -rcfile $::magicrc $script \
                < /dev/null > magic.out 2> magic.err
        } message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error $message
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    return $status
}

proc build {dir kit cell} {
    run_magic $dir [file join $::root layout build.tcl] \
        TWG_KIT=$kit TWG_CELL=$cell TWG_BUILD=[file join $dir out]
}

# a stand-in for build.tcl that takes the cell procedure from the test folder
proc build_draft {dir body {width 1.44}} {
    set cell [file join $dir twg_draft.tcl]
    set file [open $cell w]
    puts $file [list twg::cell twg_draft $width $body]
    close $file

    set script [file join $dir driver.tcl]
    set file [open $script w]
    puts $file [list source [file join $::root layout twgate.tcl]]
    puts $file [list set out [file join $dir out]]
    puts $file [list set cell $cell]
    puts $file {
if {[catch {
    twg::require_kit ihp-sg13g2
    foreach dir {mag gds lef} {
        set twg::out($dir) [file join $out $dir]
        file mkdir $twg::out($dir)
    }
    source $cell
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt}
    close $file

    run_magic $dir $script
}

proc written {dir} {
    lsort [glob -nocomplain -tails -directory [file join $dir out] -type f */*]
}

proc errors {dir} {
    string trim [read_file [file join $dir magic.err]]
}

proc read_file {path} {
    set file [open $path]
    try {
        return [read $file]
    } finally {
        close $file
    }
}

set nmos {twg::device sg13_hv_nmos 0.155 $twg::ngate_bottom w 0.36 l 0.45}

# the real build script
test build-1.1 "a good cell writes its mag, GDS and LEF" -body {
    set dir [workspace build-good]
    set status [build $dir ihp-sg13g2 twg_fill_1]
    set sizes {}
    foreach path [written $dir] {
        lappend sizes $path [expr {[file size [file join $dir out $path]] > 0}]
    }
    set lef [read_file [file join $dir out lef twg_fill_1.lef]]
    list $status $sizes [regexp {MACRO twg_fill_1\s.*SIZE 0\.480 BY 3\.780 ;} $lef]
} -result {0 {gds/twg_fill_1.gds 1 lef/twg_fill_1.lef 1 mag/twg_fill_1.mag 1} 1}

test build-1.2 "an unknown kit is refused and nothing is written" -body {
    set dir [workspace build-nokit]
    list [build $dir nokit twg_fill_1] [errors $dir] [written $dir]
} -match glob -result {1 {*'nokit'*} {}}

test build-1.3 "a cell without a layout procedure fails" -body {
    set dir [workspace build-nocell]
    list [build $dir ihp-sg13g2 twg_nosuch] [errors $dir] [written $dir]
} -match glob -result {1 {*no layout procedure for twg_nosuch} {}}

# pin name to the lines of its block in a LEF text
proc lef_pins {text} {
    set pins {}
    set pin ""
    foreach line [split $text \n] {
        if {[regexp {^  PIN (\S+)$} $line -> pin]} {
            continue
        }
        if {$line eq "  END $pin"} {
            set pin ""
        } elseif {$pin ne ""} {
            dict lappend pins $pin [string trim $line]
        }
    }
    return $pins
}

# each pin's SHAPE, LAYER and ANTENNA lines
proc lef_summary {text} {
    set summary {}
    dict for {pin lines} [lef_pins $text] {
        lappend summary $pin [lsearch -all -inline -regexp $lines {^(SHAPE|LAYER|ANTENNA)}]
    }
    return $summary
}

# abstracts as the kit writes them
test lef-1.1 "the inverter's pins are on Metal1, with antenna layers and abutting rails" -body {
    set dir [workspace lef-inverter]
    set status [build $dir ihp-sg13g2 twg_hvinv_1]
    set text [read_file [file join $dir out lef twg_hvinv_1.lef]]
    list $status [regexp {NOWIREEXTENSIONATPIN|GatPoly} $text] [lef_summary $text]
} -result {0 0 {A {{ANTENNAGATEAREA 0.402000 LAYER Metal1 ;} {LAYER Metal1 ;}} Y {{ANTENNADIFFAREA 0.326400 LAYER Metal1 ;} {LAYER Metal1 ;}} VDD {{SHAPE ABUTMENT ;} {LAYER Metal1 ;}} VSS {{SHAPE ABUTMENT ;} {LAYER Metal1 ;}}}}

test lef-1.2 "the header's SLEEP is on Metal1 and its VDDV bar does not abut" -body {
    set dir [workspace lef-header]
    set status [build $dir ihp-sg13g2 twg_hdrsw_1]
    set text [read_file [file join $dir out lef twg_hdrsw_1.lef]]
    list $status [regexp {SIZE 5\.760 BY 3\.780 ;} $text] [regexp {NOWIREEXTENSIONATPIN|GatPoly} $text] [lef_summary $text]
} -result {0 1 0 {SLEEP {{ANTENNAGATEAREA 3.168000 LAYER Metal1 ;} {LAYER Metal1 ;}} VDDV {{LAYER Metal1 ;} {LAYER Metal2 ;}} VDD {{SHAPE ABUTMENT ;} {LAYER Metal1 ;}} VSS {{SHAPE ABUTMENT ;} {LAYER Metal1 ;}}}}

# lowest NWell, ThickGateOx and pSD edge at x 0.2 um and at the middle of the cell
test layout-1.1 "the header's NWell, oxide and pSD come down only away from its sides" -setup {
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH"
    }
} -body {
    set dir [workspace header-edges]
    set status [build $dir ihp-sg13g2 twg_hdrsw_1]
    set script [file join $dir edges.py]
    set file [open $script w]
    puts $file {import pya
layout = pya.Layout()
layout.read(gds)
cell = layout.cell("twg_hdrsw_1")
edges = []
for number in (31, 44, 14):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(number, 0))).merged()
    for x in (0.2, 2.88):
        probe = pya.Region(pya.DBox(x, -1.0, x + 0.01, 5.0).to_itype(layout.dbu)) & region
        edges.append("%.3f" % (probe.bbox().bottom * layout.dbu))
print(" ".join(edges))}
    close $file
    list $status [exec klayout -b -r $script -rd gds=[file join $dir out gds twg_hdrsw_1.gds] 2>@1]
} -result {0 {1.770 0.390 0.450 0.430 1.950 0.490}}

test lef-1.3 "the hv buffer and the sleep driver: as wide as their strips allow, pins on Metal1" -body {
    set found {}
    foreach {cell size} {twg_hvbuf_2 3.360 twg_slpdrv_4 4.800} {
        set dir [workspace lef-$cell]
        set status [build $dir ihp-sg13g2 $cell]
        set text [read_file [file join $dir out lef $cell.lef]]
        lappend found $cell $status [regexp "SIZE $size BY 3\\.780 ;\\s+SYMMETRY X Y ;\\s+SITE twg_aon ;" $text] \
            [lef_summary $text]
    }
    set found
} -result {twg_hvbuf_2 0 1 {A {{ANTENNAGATEAREA 0.402000 LAYER Metal1 ;} {LAYER Metal1 ;}} X {{ANTENNADIFFAREA 0.364800 LAYER Metal1 ;} {LAYER Metal1 ;}} VDD {{SHAPE ABUTMENT ;} {LAYER Metal1 ;}} VSS {{SHAPE ABUTMENT ;} {LAYER Metal1 ;}}} twg_slpdrv_4 0 1 {A {{ANTENNAGATEAREA 0.402000 LAYER Metal1 ;} {LAYER Metal1 ;}} X {{ANTENNADIFFAREA 0.729600 LAYER Metal1 ;} {LAYER Metal1 ;}} VDD {{SHAPE ABUTMENT ;} {LAYER Metal1 ;}} VSS {{SHAPE ABUTMENT ;} {LAYER Metal1 ;}}}}

# draft cells through the driver
test draft-1.1 "a good draft cell is written" -body {
    set dir [workspace draft-good]
    list [build_draft $dir $nmos] [errors $dir] [written $dir]
} -result {0 {} {gds/twg_draft.gds lef/twg_draft.lef mag/twg_draft.mag}}

test draft-1.2 "a width off the site grid writes nothing" -body {
    set dir [workspace draft-width]
    list [build_draft $dir $nmos 1.00] [errors $dir] [written $dir]
} -match glob -result {1 {*width 1.00 um is not a whole number*} {}}

test draft-1.4 "an hv buffer of one output finger is drawn" -body {
    set dir [workspace draft-buffer-one]
    list [build_draft $dir {twg::hv_buffer 1 0.205} 2.40] [errors $dir] [written $dir]
} -result {0 {} {gds/twg_draft.gds lef/twg_draft.lef mag/twg_draft.mag}}

test draft-1.5 "an hv buffer of no output finger writes nothing" -body {
    set dir [workspace draft-buffer-none]
    list [build_draft $dir {twg::hv_buffer 0 0.205} 2.40] [errors $dir] [written $dir]
} -match glob -result {1 {*needs a whole number of output fingers, not '0'} {}}

test draft-1.6 "an hv buffer of 1.5 output fingers writes nothing" -body {
    set dir [workspace draft-buffer-half]
    list [build_draft $dir {twg::hv_buffer 1.5 0.205} 2.40] [errors $dir] [written $dir]
} -match glob -result {1 {*needs a whole number of output fingers, not '1.5'} {}}

test draft-1.7 "an hv buffer at a position that is no number writes nothing" -body {
    set dir [workspace draft-buffer-position]
    list [build_draft $dir {twg::hv_buffer 2 0.2x} 3.36] [errors $dir] [written $dir]
} -match glob -result {1 {*buffer position '0.2x' is not a number} {}}

test draft-1.3 "an unknown device writes nothing" -body {
    set dir [workspace draft-device]
    list [build_draft $dir [string map {sg13_hv_nmos sg13_xx_nmos} $nmos]] [errors $dir] [written $dir]
} -match glob -result {1 {*unknown device 'sg13_xx_nmos'*} {}}

# four header units need 3.42 um of Activ and 1.085 um beside it on either side
test draft-2.1 "four header units at their least width are written" -body {
    set dir [workspace header-least]
    list [build_draft $dir {twg::header 4 5.59} 5.76] [errors $dir] [written $dir]
} -result {0 {} {gds/twg_draft.gds lef/twg_draft.lef mag/twg_draft.mag}}

test draft-2.2 "four header units in 0.005 um less write nothing" -body {
    set dir [workspace header-narrow]
    list [build_draft $dir {twg::header 4 5.585} 5.76] [errors $dir] [written $dir]
} -match glob -result {1 {*4 header units need a cell of 5.590 um, not 5.585 um} {}}

test draft-2.3 "a header of no units writes nothing" -body {
    set dir [workspace header-none]
    list [build_draft $dir {twg::header 0 5.76} 5.76] [errors $dir] [written $dir]
} -match glob -result {1 {*header units '0' is not a whole number of at least 1} {}}

test draft-2.4 "a header width that is no number writes nothing" -body {
    set dir [workspace header-width]
    list [build_draft $dir {twg::header 4 5.76um} 5.76] [errors $dir] [written $dir]
} -match glob -result {1 {*header width '5.76um' is not a number} {}}

# the gated double-height flip-flop through the real build script
test gated-1.1 "the flip-flop writes its views, double height on CoreSite with VDD on a Metal2 track" -body {
    set dir [workspace gated-rdff]
    set status [build $dir ihp-sg13g2 twg_rdff_1]
    set text [read_file [file join $dir out lef twg_rdff_1.lef]]
    set pins [lef_pins $text]
    list $status [written $dir] \
        [regexp {SIZE 15\.840 BY 7\.560 ;\s+SYMMETRY Y ;\s+SITE CoreSite ;} $text] \
        [regexp -all -inline -line {^  PIN \S+$} $text] \
        [lsearch -all -inline -regexp [dict get $pins VDD] {^(SHAPE|LAYER Metal2)}] \
        [expr {[regexp {RECT 13\.310 0\.000 13\.570 } [join [dict get $pins VDD]]] && [regexp {RECT 13\.310 \S+ 13\.570 7\.560 } [join [dict get $pins VDD]]]}] \
        [lsearch -inline [dict get $pins VDDV] SHAPE*] [llength [lsearch -all [dict get $pins VSS] PORT]]
} -result {0 {gds/twg_rdff_1.gds lef/twg_rdff_1.lef mag/twg_rdff_1.mag} 1 {{  PIN D} {  PIN CLK} {  PIN SAVE} {  PIN RESTORE} {  PIN Q} {  PIN VDDV} {  PIN VDD} {  PIN VSS}} {{LAYER Metal2 ;}} 1 {SHAPE ABUTMENT ;} 2}

# gated cell procedures, each case in a cell of its own in one Magic run; a
# case gives ok or error with its result or message
proc gated_cases {dir cases} {
    set script [file join $dir driver.tcl]
    set file [open $script w]
    puts $file [list source [file join $::root layout twgate.tcl]]
    puts $file [list set out [file join $dir out]]
    puts $file [list set cases $cases]
    puts $file {
foreach dir {mag gds lef} {
    set twg::out($dir) [file join $out $dir]
    file mkdir $twg::out($dir)
}
foreach {name script} $cases {
    set status [expr {[catch {uplevel #0 $script} message] ? "error" : "ok"}]
    puts [list CASE $name $status $message]
}
quit -noprompt}
    close $file
    if {[run_magic $dir $script]} {
        error "Magic failed: [errors $dir]"
    }
    set results {}
    foreach line [split [read_file [file join $dir magic.out]] \n] {
        if {[string match "CASE *" $line]} {
            dict set results [lindex $line 1] [lrange $line 2 end]
        }
    }
    return $results
}

# a 4.80 um cell with a VDDV well over its left part, or a 16.32 um one
# with the well over its left 8.50 um, each with body
proc small {name args} {
    lassign [list {{0 1.92}} 3.84 {}] wells track body
    foreach {key value} $args {
        set $key $value
    }
    list twg::gated_cell twg_case_$name 4.80 $wells $track $body
}

proc wide {name body} {
    list twg::gated_cell twg_case_$name 16.32 {{0 8.50}} 13.92 $body
}

set dir [workspace gated-cases]
set results [gated_cases $dir [list \
    good [small good] \
    track_on [small track_on track 0.48] \
    track_pitch [small track_pitch track 3.845] \
    track_side [small track_side track 0] \
    track_outside [small track_outside track 4.80] \
    track_text [small track_text track x3] \
    well_narrow [small well_narrow wells {{0 0.615}}] \
    well_least [small well_least wells {{0 0.62}}] \
    well_left [small well_left wells {{-0.01 1.0}}] \
    well_right [small well_right wells {{3.0 4.81}}] \
    well_form [small well_form wells {{0}}] \
    island_good [wide island_good {twg::island 10.30 0.39 14.28 7.17}] \
    island_own [wide island_own {twg::island 10.295 0.39 14.28 7.17}] \
    island_right [wide island_right {twg::island 10.30 0.39 14.285 7.17}] \
    island_left [small island_left wells {} track 4.32 body {twg::island 2.035 0.39 2.76 7.17}] \
    island_left_good [small island_left_good wells {} track 4.32 body {twg::island 2.04 0.39 2.76 7.17}] \
    island_low [wide island_low {twg::island 10.30 0.385 14.28 7.17}] \
    island_high [wide island_high {twg::island 10.30 0.39 14.28 7.175}] \
    island_text [wide island_text {twg::island 10.30 y1 14.28 7.17}] \
    oxide_good [wide oxide_good {twg::oxide 0.86 0.45 15.46 7.11}] \
    oxide_low [wide oxide_low {twg::oxide 0.86 0.445 15.46 7.11}] \
    oxide_high [wide oxide_high {twg::oxide 0.86 0.45 15.46 7.115}] \
    oxide_left [wide oxide_left {twg::oxide 0.855 0.45 15.46 7.11}] \
    oxide_right [wide oxide_right {twg::oxide 0.86 0.45 15.465 7.11}] \
    oxide_text [wide oxide_text {twg::oxide 0.86 0.45 x2 7.11}] \
    chain [small chain body {set ::chain [twg::chain n 1.0 0.50 {a {g 0.42} b}]}] \
    chain_mixed [small chain_mixed body {set ::chain_mixed [twg::chain n 1.0 0.50 {a {g 0.74} b {h 0.42} c}]}] \
    chain_right [small chain_right body {set ::chain_right [twg::chain hvp 2.0 1.0 {{a 0.365} {g 0.6} {- 0.30} {h 0.6} b} right]}] \
    chain_least [small chain_least body {twg::chain n 1.0 0.50 {a {g 0.15} b}}] \
    chain_width [small chain_width body {twg::chain n 1.0 0.50 {a {g 0.145} b}}] \
    chain_end [small chain_end body {twg::chain n 1.0 0.50 {- {g 0.42} b}}] \
    chain_type [small chain_type body {twg::chain nfet 1.0 0.50 {a {g 0.42} b}}] \
    chain_direction [small chain_direction body {twg::chain n 1.0 0.50 {a {g 0.42} b} across}] \
    chain_twice [small chain_twice body {twg::chain n 1.0 0.50 {a {a 0.42} b}}] \
    chain_short [small chain_short body {twg::chain n 1.0 0.50 {a {g 0.42}}}] \
    chain_stretch [small chain_stretch body {twg::chain n 1.0 0.50 {{a x} {g 0.42} b}}] \
    wire_bent [small wire_bent body {twg::wire metal1 0.2 0.5 1.0 1.0 1.5}] \
    wire_one [small wire_one body {twg::wire metal1 0.2 0.5 1.0}] \
    positions {list $::chain $::chain_mixed $::chain_right} \
]]

test gated-2.1 "a good gated cell writes its views" -body {
    list [dict get $results good] [lsort [glob -nocomplain -tails -directory [file join $dir out] */twg_case_good.*]]
} -result {{ok twg_case_good} {gds/twg_case_good.gds lef/twg_case_good.lef mag/twg_case_good.mag}}

foreach {index case expected} {
    1 track_on {ok twg_case_track_on}
    2 track_pitch {error {twgate: VDD track at '3.845' is not on the 0.48 um Metal2 pitch}}
    3 track_side {error {twgate: VDD track at 0 is not inside the cell}}
    4 track_outside {error {twgate: VDD track at 4.80 is not inside the cell}}
    5 track_text {error {twgate: VDD track at 'x3' is not on the 0.48 um Metal2 pitch}}
} {
    test gated-3.$index "VDD track: $case" -body {
        dict get $results $case
    } -result $expected
}

foreach {index case expected} {
    1 well_narrow {error {twgate: well 0 to 0.615 is not at least NW.a wide inside the cell}}
    2 well_least {ok twg_case_well_least}
    3 well_left {error {twgate: well -0.01 to 1.0 is not at least NW.a wide inside the cell}}
    4 well_right {error {twgate: well 3.0 to 4.81 is not at least NW.a wide inside the cell}}
    5 well_form {error {twgate: well '0' is not {left right}}}
} {
    test gated-4.$index "VDDV well: $case" -body {
        dict get $results $case
    } -result $expected
}

foreach {index case expected} {
    1 island_good {ok twg_case_island_good}
    2 island_own {error {twgate: island 10.295 0.39 14.28 7.17 is 1.795 um from the VDDV well 0 to 8.50, NW.b1 needs 1.80}}
    3 island_right {error {twgate: island 10.30 0.39 14.285 7.17 is 1.795 um from the right neighbour's well, NW.b1 needs 1.80}}
    4 island_left {error {twgate: island 2.035 0.39 2.76 7.17 is 1.795 um from the left neighbour's well, NW.b1 needs 1.80}}
    5 island_left_good {ok twg_case_island_left_good}
    6 island_low {error {twgate: island 10.30 0.385 14.28 7.17 is 0.235 um from the substrate ties at y 0, NW.f needs 0.24}}
    7 island_high {error {twgate: island 10.30 0.39 14.28 7.175 is 0.235 um from the substrate ties at y 7.56, NW.f needs 0.24}}
    8 island_text {error {twgate: island coordinate 'y1' is not a number}}
} {
    test gated-5.$index "VDD island: $case" -body {
        dict get $results $case
    } -result $expected
}

foreach {index case expected} {
    1 oxide_good {ok twg_case_oxide_good}
    2 oxide_low {error {twgate: oxide 0.445 to 7.11 comes within 0.45 um of a VSS rail}}
    3 oxide_high {error {twgate: oxide 0.45 to 7.115 comes within 0.45 um of a VSS rail}}
    4 oxide_left {error {twgate: oxide 0.855 to 15.46 comes within 0.86 um of a cell side}}
    5 oxide_right {error {twgate: oxide 0.86 to 15.465 comes within 0.86 um of a cell side}}
    6 oxide_text {error {twgate: oxide coordinate 'x2' is not a number}}
} {
    test gated-6.$index "thick oxide: $case" -body {
        dict get $results $case
    } -result $expected
}

foreach {index case expected} {
    1 chain_least {ok twg_case_chain_least}
    2 chain_width {error {twgate: gate width '0.145' is not a number of at least 0.15 um}}
    3 chain_end {error {twgate: a chain must end on a contacted node}}
    4 chain_type {error {twgate: unknown chain type 'nfet'}}
    5 chain_direction {error {twgate: unknown chain direction 'across'}}
    6 chain_twice {error {twgate: chain label 'a' is used twice}}
    7 chain_short {error {twgate: a chain is node {gate width} node ...}}
    8 chain_stretch {error {twgate: node length 'x' is not a number}}
    9 wire_bent {error {twgate: wire leg 0.5 1.0 to 1.0 1.5 is not straight}}
    10 wire_one {error {twgate: a wire needs two or more points}}
} {
    test gated-7.$index "drawing helpers: $case" -body {
        dict get $results $case
    } -result $expected
}

# contacts and gates along a strip, placed by Cnt.c, Cnt.f and Gat.b: a plain
# strip, one whose width steps down after a contact, and a stretched hv strip
test gated-8.1 "strip positions follow the contact and gate rules" -body {
    lassign [dict get $results positions] status lists
    list $status [lmap chain $lists {
        lmap {key value} $chain {list $key [format %.3f $value]}
    }]
} -result {ok {{{a 1.150} {g 1.405} {b 1.660} {end 1.810}} {{a 1.150} {g 1.405} {b 1.660} {h 1.945} {c 2.200} {end 2.350}} {{a 1.150} {g 1.565} {h 2.265} {b 2.655} {end 2.805}}}}

cleanupTests
