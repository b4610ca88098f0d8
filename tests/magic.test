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
    list $status [regexp {NOWIREEXTENSIONATPIN|GatPoly} $text] [lef_summary $text]
} -result {0 0 {SLEEP {{ANTENNAGATEAREA 0.960000 LAYER Metal1 ;} {LAYER Metal1 ;}} VDDV {{LAYER Metal1 ;} {LAYER Metal2 ;}} VDD {{SHAPE ABUTMENT ;} {LAYER Metal1 ;}} VSS {{SHAPE ABUTMENT ;} {LAYER Metal1 ;}}}}

# draft cells through the driver
test draft-1.1 "a good draft cell is written" -body {
    set dir [workspace draft-good]
    list [build_draft $dir $nmos] [errors $dir] [written $dir]
} -result {0 {} {gds/twg_draft.gds lef/twg_draft.lef mag/twg_draft.mag}}

test draft-1.2 "a width off the site grid writes nothing" -body {
    set dir [workspace draft-width]
    list [build_draft $dir $nmos 1.00] [errors $dir] [written $dir]
} -match glob -result {1 {*width 1.00 um is not a whole number*} {}}

test draft-1.3 "an unknown device writes nothing" -body {
    set dir [workspace draft-device]
    list [build_draft $dir [string map {sg13_hv_nmos sg13_xx_nmos} $nmos]] [errors $dir] [written $dir]
} -match glob -result {1 {*unknown device 'sg13_xx_nmos'*} {}}

cleanupTests
