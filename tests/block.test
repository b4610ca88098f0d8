package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests block]
file delete -force $scratch
file mkdir $scratch

if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set kit [file join $pdk ihp-sg13g2]
set lefs [list [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
    [file join $root lef twg_aon_site.lef] [file join $root lef twg_tap.lef] \
    [file join $root lef twg_fill_1.lef]]
set gds [list [file join $root build gds twg_tap.gds] [file join $root build gds twg_fill_1.gds]]
set map [file join $kit libs.tech klayout tech sg13g2.map]

# exit code and output of a KLayout script run in batch
proc klayout {script args} {
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH"
    }
    set command [list klayout -zz -r $script]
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

proc stream {lefs gds {out {}}} {
    if {$out eq {}} {
        set out [file join $::scratch small.gds]
    }
    file delete $out
    klayout [file join $::root block stream.py] in_def [file join $::cases block_small.def] \
        out_gds $out lef_files [join $lefs] gds_files [join $gds] layer_map $::map
}

test stream-1.1 "cells are streamed with their flips" -setup {
    foreach path $gds {
        if {![file exists $path]} {
            error "$path is not built, run make layout first"
        }
    }
} -body {
    lassign [stream $lefs $gds] status output
    lassign [klayout [file join $cases block_rails.py] gds [file join $scratch small.gds]] - rails
    list $status [lsort [split [string trim $rails] \n]]
} -result {0 {{metal1 0.00 -0.22 0.96 0.22} {metal1 0.00 3.56 1.44 4.00} {metal1 0.96 7.34 1.44 7.78}}}

test stream-1.2 "a relative LEF path fails" -body {
    lassign [stream [lreplace $lefs end end lef/twg_fill_1.lef] $gds] status output
    list $status [string match "*LEF paths must be absolute: lef/twg_fill_1.lef*" $output] \
        [file exists [file join $scratch small.gds]]
} -result {1 1 0}

test stream-1.3 "a missing LEF fails" -body {
    lassign [stream [lreplace $lefs end end [file join $root lef twg_none.lef]] $gds] status output
    list $status [string match "*no file */lef/twg_none.lef*" $output]
} -result {1 1}

test stream-1.4 "a cell without GDS fails and writes nothing" -body {
    lassign [stream $lefs [lrange $gds 0 0]] status output
    list $status [string match "*no GDS for twg_fill_1*" $output] [file exists [file join $scratch small.gds]]
} -result {1 1 0}

test stream-1.5 "a missing argument fails" -body {
    lassign [klayout [file join $root block stream.py] in_def [file join $cases block_small.def]] status output
    list $status [string match "*missing -rd out_gds, lef_files, gds_files, layer_map*" $output]
} -result {1 1}


# a tree in which block/flow.tcl routes another netlist, with the committed
# abstracts and the stand-in for twg_rdff_1 unless told otherwise
proc flow {name netlist {rdff_lef {}}} {
    if {[auto_execok openroad] eq ""} {
        error "openroad is not on PATH"
    }
    if {$rdff_lef eq {}} {
        set rdff_lef [file join $::cases openroad_rdff_standin.lef]
    }
    set tree [file join $::scratch $name]
    file delete -force $tree
    file mkdir [file join $tree block] [file join $tree lef] [file join $tree abstracts] [file join $tree run]
    file link -symbolic [file join $tree block flow.tcl] [file join $::root block flow.tcl]
    file copy $netlist [file join $tree block twg_demo.v]
    foreach folder {flow lib} {
        file link -symbolic [file join $tree $folder] [file join $::root $folder]
    }
    file link -symbolic [file join $tree lef twg_aon_site.lef] [file join $::root lef twg_aon_site.lef]
    foreach lef [glob [file join $::root lef twg_*.lef]] {
        if {[file tail $lef] ni {twg_aon_site.lef twg_rdff_1.lef}} {
            file link -symbolic [file join $tree abstracts [file tail $lef]] $lef
        }
    }
    if {$rdff_lef ne "none"} {
        file copy $rdff_lef [file join $tree abstracts twg_rdff_1.lef]
    }

    set status 0
    set run [file join $tree run]
    if {[catch {exec env PDK_ROOT=$::pdk TWG_LEF_DIR=[file join $tree abstracts] \
            sh -c "cd [list $run] && exec openroad -no_init -exit [list [file join $tree block flow.tcl]]" 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
    }
    set channel [open [file join $run flow.log] w]
    puts $channel $output
    close $channel
    return [list $status $output]
}

# special wiring of one net in a DEF: {layer x1 y1 x2 y2} for wires, {via x y} for vias
proc special_net {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "\nSPECIALNETS \\d+ ;\n(.*?)\nEND SPECIALNETS" $text -> nets]} {
        error "$path: no SPECIALNETS"
    }
    if {![regexp "(?:^|\n)    - $name (.*?)(?:\n    - |$)" $nets -> net]} {
        error "$path: no special net $name"
    }
    set shapes {}
    foreach line [split $net \n] {
        if {[regexp {(?:\+ ROUTED|NEW) (\S+) (\d+) \+ SHAPE \S+ \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $line -> layer width x1 y1 x2 y2]} {
            set half [expr {$width / 2}]
            if {$x1 == $x2} {
                lappend shapes [list $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2]
            } else {
                lappend shapes [list $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]]
            }
        } elseif {[regexp {(?:\+ ROUTED|NEW) \S+ 0 \+ SHAPE \S+ \( (-?\d+) (-?\d+) \) (\S+)} $line -> x y via]} {
            lappend shapes [list $via $x $y]
        } elseif {[regexp {\+ (?:ROUTED|FIXED)|NEW } $line]} {
            error "$path: unparsed wiring of $name: $line"
        }
    }
    return $shapes
}

# rows by their y and the placed twg_rdff_1 of a DEF
proc read_rows_and_flops {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set flops {}
    foreach line [split $text \n] {
        if {[regexp {^ROW (\S+) CoreSite \d+ (\d+) (\S+) } $line -> name y orient]} {
            dict set rows $y [list $name $orient]
        } elseif {[regexp {^\s+- (\S+) twg_rdff_1 \+ (?:PLACED|FIXED) \( (\d+) (\d+) \) (\S+) ;} $line -> name x y flip]} {
            lappend flops [list $name $x $y $flip]
        }
    }
    if {![dict size $rows]} {
        error "$path: no CoreSite rows"
    }
    return [list $rows [lsort -index 0 $flops]]
}

# twg_demo with one line changed, written beside the run
proc demo_variant {name from to} {
    set file [open [file join $::root block twg_demo.v]]
    set text [read $file]
    close $file
    if {[string first $from $text] < 0} {
        error "twg_demo.v has no line '$from'"
    }
    file mkdir [file join $::scratch variants]
    set path [file join $::scratch variants $name.v]
    set file [open $path w]
    puts -nonewline $file [string map [list $from $to] $text]
    close $file
    return $path
}

test flow-1.1 "a retention flip-flop with VDD on VDDV in the netlist stops the flow" -body {
    set netlist [demo_variant rdff_on_vddv \
        "twg_rdff_1 g_q1 (.CLK(clk), .D(q0), .SAVE(save_int), .RESTORE(restore_int), .Q(q1));" \
        "wire VDDV;\n    twg_rdff_1 g_q1 (.CLK(clk), .D(q0), .SAVE(save_int), .RESTORE(restore_int), .Q(q1), .VDD(VDDV), .VDDV(VDDV));"]
    lassign [flow rdff_on_vddv $netlist] status output
    list $status [string match "*g_q1 (twg_rdff_1) has VDD on VDDV, which would put its balloon latch off the true supply*" $output] \
        [string match "*twg_demo flow: done*" $output] [file exists [file join $scratch rdff_on_vddv run twg_demo.odb]]
} -result {1 1 0 0}

test flow-1.2 "a retention flip-flop left out of the domain stops the flow" -body {
    set netlist [demo_variant rdff_outside "twg_rdff_1 g_q2 (" "twg_rdff_1 a_q2 ("]
    lassign [flow rdff_outside $netlist] status output
    list $status [string match "*a_q2 (twg_rdff_1) is outside GATED, where its VDDV rails would meet VDD*" $output]
} -result {1 1}

test flow-1.3 "the flow stops when no twg_rdff_1 abstract is given" -body {
    lassign [flow no_rdff_lef [file join $root block twg_demo.v] none] status output
    list $status [string match "*twg_demo flow: no twg_rdff_1 among the abstracts in*" $output]
} -result {1 1}

test flow-1.4 "with the stand-in the block routes, its flip-flops on R0 row pairs in the domain" -body {
    lassign [flow standin [file join $root block twg_demo.v]] status output
    set def [file join $scratch standin run twg_demo.def]
    lassign [read_rows_and_flops $def] rows flops
    set result [list $status [regexp -line {^twg_demo figures: router violations 0$} $output] \
        [regexp -line {^twg_demo figures: grid via stacks removed 0$} $output] [llength $flops]]
    foreach flop $flops {
        lassign $flop name x y flip
        lassign [dict get $rows $y] row orient
        lappend result [list $name $flip [string match *_GATED $row] $orient]
    }
    set result
} -result {0 1 1 2 {g_q1 N 1 N} {g_q2 N 1 N}}

test flow-1.5 "each flip-flop's VDD pin is covered and joined to a VDD strap that reaches the core top" -body {
    set def [file join $scratch standin run twg_demo.def]
    if {![file exists $def]} {
        error "flow-1.4 wrote no DEF"
    }
    set vdd [special_net $def VDD]
    lassign [read_rows_and_flops $def] rows flops
    set columns {}
    foreach shape $vdd {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "Metal4" && $y2 == 41580} {
            lappend columns [expr {($x1 + $x2) / 2}]
        }
    }
    set result [list [lsort -integer $columns]]
    foreach flop $flops {
        lassign $flop name x y flip
        # the stand-in's VDD pin spans the cell at 5.63 to 5.89 um
        set pin_x [expr {$flip eq "N" ? $x + 5760 : $x + 15360 - 5760}]
        set covered [expr {[list Metal2 [expr {$pin_x - 130}] $y [expr {$pin_x + 130}] [expr {$y + 7560}]] in $vdd}]
        set via2 [lsearch -all -inline -index 0 $vdd Via2_YX]
        set landed [lsearch -all -inline -index 1 -integer $via2 $pin_x]
        set bar_y [lindex $landed 0 2]
        set via3 {}
        foreach shape $vdd {
            if {[lindex $shape 0] eq "Via3_XY" && [lindex $shape 2] == $bar_y && [lindex $shape 1] in $columns} {
                lappend via3 [lindex $shape 1]
            }
        }
        lappend result [list $name $covered [llength $landed] [expr {[llength $via3] > 0}]]
    }
    set result
} -result {{17280 37440 57600} {g_q1 1 1 1} {g_q2 1 1 1}}

test flow-1.6 "with the drawn twg_rdff_1 the grid via stack on g_q2's clock line goes and the block routes" -body {
    lassign [flow drawn [file join $root block twg_demo.v] [file join $root lef twg_rdff_1.lef]] status output
    set stacks {}
    foreach shape [special_net [file join $scratch drawn run twg_demo.def] VDDV] {
        lassign $shape via x y
        if {[string match via*_* $via] && $x == 12240} {
            lappend stacks $y
        }
    }
    list $status [regexp -line {^twg_demo figures: router violations 0$} $output] \
        [string match "*removed the VDDV via stack at (12.240, 30.240) um, which touches an obstruction of g_q2 (twg_rdff_1) on Metal2*" $output] \
        [regexp -line {^twg_demo figures: grid via stacks removed 1$} $output] [lsort -unique -integer $stacks]
} -result {0 1 1 1 {22680 37800}}

cleanupTests
