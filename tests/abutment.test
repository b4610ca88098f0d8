package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests abutment]
file delete -force $scratch
file mkdir $scratch

if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set kit [file join $pdk ihp-sg13g2]
set cells [lsort [lmap path [glob -directory [file join $root layout cells] twg_*.tcl] {
    file rootname [file tail $path]
}]]

proc built {names} {
    foreach name $names {
        foreach path [list [file join $::root build gds $name.gds] [file join $::root build lef $name.lef]] {
            if {![file exists $path]} {
                error "$path is not built, run make layout first"
            }
        }
    }
}

# exit code and output of the check, in a folder of its own
proc abutment {folder names args} {
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH"
    }
    set command [list klayout -b -r [file join $::root layout abutment.py] -rd cells=$names \
        -rd gds_dir=[file join $::root build gds] -rd lef_dir=[file join $::root build lef] \
        -rd kit=$::kit -rd out_dir=[file join $::scratch $folder] -rd jobs=2]
    foreach {name value} $args {
        lappend command -rd $name=$value
    }
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc case {name} {
    file join $::cases $name
}

# deck, rule and the two cells named by each violation line
proc named {output} {
    set found {}
    foreach {-> deck rule first second} [regexp -all -inline -line \
            {^(\S+) (\S+): (\S+ \S+) at \([^)]*\) and (\S+ \S+) at} $output] {
        lappend found [list $deck $rule $first $second]
    }
    lsort $found
}

# the arrays that make abutment writes, which make test runs first
set arrays [file join $root build abutment]

test abutment-1.2 "the arrays hold every pair that the rows allow and nothing else" -setup {
    foreach name {abutment_twg_aon abutment_CoreSite} {
        if {![file exists [file join $arrays $name.gds]]} {
            error "no [file join $arrays $name.gds], run make abutment first"
        }
    }
} -body {
    set sites {}
    foreach name $cells {
        set file [open [file join $root build lef $name.lef]]
        regexp -line {^\s*SITE (\S+) ;} [read $file] -> site
        close $file
        dict lappend sites $site $name
    }
    set lines [exec klayout -b -r [case abutment_coverage.py] -rd folder=$arrays \
        -rd aon=[dict get $sites twg_aon] -rd gated=[dict get $sites CoreSite] 2>@1]
    set short {}
    foreach line [split [string trim $lines] \n] {
        if {![regexp {^(.*) (\d+) (\d+)$} $line -> label found expected]} {
            error "unexpected line: $line"
        }
        if {$found != $expected} {
            lappend short $line
        }
    }
    list [llength [split [string trim $lines] \n]] $short
} -result {14 {}}

test abutment-2.1 "a gap, a kit cell beside an always-on cell and a flip-flop one site off fail" -setup {
    built {twg_tap twg_hvinv_1 twg_rdff_1}
} -body {
    lassign [abutment broken {twg_tap twg_hvinv_1 twg_rdff_1} case [case abutment_broken.txt]] status output
    list $status [named $output] [lindex [split $output \n] end]
} -result {1 {{main NW.b {twg_hvinv_1 N} {twg_hvinv_1 N}} {main NW.b {twg_rdff_1 N} {sg13g2_inv_1 N}}\
    {main NW.b {twg_rdff_1 N} {sg13g2_inv_1 N}} {main NW.b {twg_rdff_1 N} {sg13g2_inv_1 N}}\
    {maximal NW.c1 {twg_hvinv_1 N} {twg_hvinv_1 N}} {maximal NW.c1 {twg_hvinv_1 N} {twg_hvinv_1 N}}\
    {maximal NW.d1 {twg_hvinv_1 N} {sg13g2_inv_1 N}} {maximal TGO.b {sg13g2_inv_1 N} {twg_hvinv_1 N}}\
    {maximal TGO.b {sg13g2_inv_1 N} {twg_hvinv_1 N}} {maximal TGO.e {twg_hvinv_1 N} {twg_hvinv_1 N}}}\
    {abutment: 10 violations, * s}} -match glob

test abutment-2.2 "a pair 0.005 um too close fails" -setup {
    built {twg_tap twg_hvinv_1}
} -body {
    abutment overlap {twg_tap twg_hvinv_1} case [case abutment_overlap.txt] report [case abutment_clean.lyrdb]
} -result {1 {outline: twg_hvinv_1 N at (0.96, 0) and twg_hvinv_1 FN at (2.395, 0) overlap by 0.005 x 3.78 um
abutment_case: 4 cells, 1 violations
abutment: 1 violations, * s}} -match glob

test abutment-2.3 "the same pair abutted passes" -setup {
    built {twg_tap twg_hvinv_1}
} -body {
    abutment pair {twg_tap twg_hvinv_1} case [case abutment_pair.txt] report [case abutment_clean.lyrdb]
} -result {0 {abutment_case: 4 cells, 0 violations
abutment: 0 violations, * s}} -match glob

test abutment-2.4 "each header flipped under a kit row that shares its VSS rail passes" -setup {
    built {twg_tap twg_hdrsw_1 twg_hdrsw_4}
} -body {
    abutment header_kit {twg_tap twg_hdrsw_1 twg_hdrsw_4} case [case abutment_header_kit.txt]
} -result {0 {abutment_case: 47 cells, 0 violations
abutment: 0 violations, * s}} -match glob

# a marker 3.04 um from the tap and 0.8 um from the inverter
test abutment-3.1 "one marker fails and names the nearer cell first, listed second" -setup {
    built {twg_tap twg_hvinv_1}
} -body {
    lassign [abutment near {twg_tap twg_hvinv_1} case [case abutment_near.txt] report [case abutment_one.lyrdb]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {given TGO.e: twg_hvinv_1 N at (5, 0) and twg_tap N at (0, 0), marker (4, 1; 4.2, 2) [Min. ThickGateOx space (merge if less than this value) = 0.86]}}

test abutment-3.2 "one marker fails and names the nearer cell first, listed first" -setup {
    built {twg_tap twg_hvinv_1}
} -body {
    lassign [abutment near {twg_tap twg_hvinv_1} case [case abutment_near_swapped.txt] report [case abutment_one.lyrdb]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {given TGO.e: twg_hvinv_1 N at (5, 0) and twg_tap N at (0, 0), marker (4, 1; 4.2, 2) [Min. ThickGateOx space (merge if less than this value) = 0.86]}}

test abutment-3.3 "a marker inside a cell is placed through that cell" -setup {
    built {twg_tap twg_hvinv_1}
} -body {
    lassign [abutment near {twg_tap twg_hvinv_1} case [case abutment_near.txt] report [case abutment_inside.lyrdb]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {given NW.a: twg_hvinv_1 N at (5, 0) and twg_tap N at (0, 0), marker (5.2, 1; 5.4, 2), found inside twg_hvinv_1 [Min. NWell width = 0.62]}}

foreach {number name message} {
    4 abutment_truncated.lyrdb "abutment.py: unreadable report */abutment_truncated.lyrdb: *"
    5 abutment_bad_marker.lyrdb "abutment.py: */abutment_bad_marker.lyrdb: item 1 of TGO.e has an unreadable marker: edge-pair: (4,1;4"
    6 abutment_bad_category.lyrdb "abutment.py: */abutment_bad_category.lyrdb: item 1 is of no category of the report: 'M1.b'"
    7 abutment_unplaced.lyrdb "abutment.py: */abutment_unplaced.lyrdb: item 1 of TGO.e is in twg_none, which the array does not place"
    8 abutment_other_top.lyrdb "abutment.py: */abutment_other_top.lyrdb is a report on checked, not on abutment_case"
    9 abutment_no_categories.lyrdb "abutment.py: */abutment_no_categories.lyrdb holds no rule categories"
    10 abutment_none.lyrdb "abutment.py: no report */abutment_none.lyrdb"
} {
    test abutment-3.$number "$name fails" -setup {
        built {twg_tap twg_hvinv_1}
    } -body {
        abutment report {twg_tap twg_hvinv_1} case [case abutment_pair.txt] report [case $name]
    } -result [list 1 $message] -match glob
}

test abutment-4.1 "a cell without GDS fails" -body {
    abutment inputs {twg_tap twg_none} case [case abutment_pair.txt]
} -result {1 {abutment.py: no GDS for twg_none: */build/gds/twg_none.gds}} -match glob

foreach {number name message} {
    2 abutment_garbled.txt "abutment.py: */abutment_garbled.txt:2: not 'name orientation x y': twg_hvinv_1 R90 0.96 0"
    3 abutment_unknown.txt "abutment.py: */abutment_unknown.txt:2: no cell twg_none"
    4 abutment_empty.txt "abutment.py: the array abutment_case is empty"
    5 abutment_none.txt "abutment.py: no case */abutment_none.txt"
} {
    test abutment-4.$number "$name fails" -setup {
        built {twg_tap twg_hvinv_1}
    } -body {
        abutment inputs {twg_tap twg_hvinv_1} case [case $name]
    } -result [list 1 $message] -match glob
}

foreach {number tool message} {
    6 /nonexistent/klayout "abutment.py: cannot run /nonexistent/klayout: *"
    7 false "abutment.py: a deck exited with 1, see */abutment_case.maximal.log"
    8 true "abutment.py: no report */abutment_case.maximal.lyrdb"
} {
    test abutment-4.$number "a deck run by $tool fails" -setup {
        built {twg_tap twg_hvinv_1}
    } -body {
        abutment decks {twg_tap twg_hvinv_1} case [case abutment_pair.txt] klayout_bin $tool
    } -result [list 1 $message] -match glob
}

cleanupTests
