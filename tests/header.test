package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests header]
source [file join $root benches header_table.tcl]

if {[info exists env(PDK_ROOT)]} {
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
} else {
    set kit /opt/pdk/ihp-sg13g2
}
set corners {tt {tt 1.2 25} ss {ss 1.08 125}}

proc workspace {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc case {name} {
    spice::slurp [file join $::cases $name]
}

proc parsed {name} {
    header::parse [case $name]
}

# a corner's model header in a folder of its own
proc corner_header {dir corner} {
    lassign [dict get $::corners $corner] process vdd temp
    set path [file join $dir header.spice]
    spice::spill $path [spice::header $::kit $process $vdd $temp]
    return $path
}

# exit code and output of a Tcl script run as its own process
proc run {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# run script with environment variables set, or unset where the value is {}
proc with_env {settings script} {
    set saved {}
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
        } else {
            lappend saved $name {}
        }
        if {$value eq {}} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name value} $saved {
            if {$value eq {}} {
                unset -nocomplain ::env($name)
            } else {
                set ::env($name) $value
            }
        }
    }
}

# the bench as signoff runs it, on a netlist at a corner
proc bench {folder netlist {corner tt} {settings {}}} {
    set dir [workspace bench/$folder]
    set header [corner_header $dir $corner]
    set vdd [lindex [dict get $::corners $corner] 1]
    with_env [dict merge [list SIGNOFF_DIR $dir SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
            SIGNOFF_VDD $vdd SIGNOFF_CORNER $corner] $settings] {
        run [file join $::root benches header_switch.tcl]
    }
}

# the figures that a bench run printed, or its exit code and message
proc bench_figures {folder netlist {corner tt}} {
    lassign [bench $folder $netlist $corner] status output
    if {$status} {
        return [list fails $output]
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^([a-z_]+) = (\S+)$} $output] {
        dict set figures $name [spice::number $value]
    }
    if {[lsort [dict keys $figures]] ne {gate_um ioff_pa ron_ohm}} {
        error "the bench printed '$output'"
    }
    return $figures
}

proc close_to {a b {tolerance 1e-4}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# the bare device's figures per micron at a corner
proc device {corner} {
    set dir [workspace device/$corner]
    set header [corner_header $dir $corner]
    spice::spill [file join $dir .spiceinit] [spice::spiceinit [spice::osdi_dir [spice::slurp $header]]]
    spice::run $dir device [header::device_deck $header] hvpmos [header::device_names] "sg13_hv_pmos $corner"
}

# netlists
test parse-1.1 "an extracted stand-in: its name, ports and gate width" -body {
    lassign [parsed header_standin.spice] cell ports devices
    list $cell $ports [header::gate_width $devices]
} -result {twg_hdrsw_1 {SLEEP VDDV VDD VSS} 2.0}

test parse-1.2 "the multiplier multiplies the width" -body {
    header::gate_width [lindex [parsed header_double.spice] 2]
} -result 4.0

test parse-1.3 "devices add up, in either orientation and unit" -body {
    header::gate_width [lindex [parsed header_parallel.spice] 2]
} -result 4.0

test parse-1.4 "fingers share the width, and a continued CDL line is read" -body {
    set devices [lindex [parsed header_fingers.spice] 2]
    list [header::gate_width $devices] [dict get [lindex $devices 0] ng] [header::finger_count $devices] \
        [header::finger_text $devices]
} -result {4.0 2.0 2 {2.00 µm}}

foreach {index text value} {1 0.6u 6e-07 2 600n 6e-07 3 6e-7 6e-07 4 0.6U 6e-07 5 1meg 1000000.0 6 2m 0.002} {
    test quantity-1.$index "'$text' is $value" -body {
        format %.6g [header::quantity $text]
    } -result [format %.6g $value]
}

foreach {index text} {1 0.6.u 2 0.6um 3 {} 4 u 5 {{w}}} {
    test quantity-2.$index "'$text' is refused" -body {
        header::quantity $text
    } -returnCodes error -result "'$text' is not a number"
}

test parse-2.1 "a garbled width fails" -body {
    parsed header_garbled.spice
} -returnCodes error -result "header: w '0.6.u' of device X0 in twg_hdrsw_1 is not a positive number"

test parse-2.2 "a device without a width fails" -body {
    parsed header_no_width.spice
} -returnCodes error -result "header: device X0 of twg_hdrsw_1 states no w"

test parse-2.3 "a thin-oxide device fails" -body {
    parsed header_lv.spice
} -returnCodes error -result "header: device X0 of twg_hdrsw_1 is 'sg13_lv_pmos' on 4 nodes, not a sg13_hv_pmos"

test parse-2.4 "a cell without devices fails" -body {
    parsed header_empty.spice
} -returnCodes error -result "header: twg_hdrsw_1 holds no sg13_hv_pmos"

test parse-2.5 "two subcircuits fail" -body {
    parsed header_two.spice
} -returnCodes error -result "header: expected exactly one subcircuit in the netlist, found 2"

test parse-2.6 "no subcircuit fails" -body {
    header::parse "* nothing\n"
} -returnCodes error -result "header: expected exactly one subcircuit in the netlist, found 0"

test parse-2.7 "a missing port fails" -body {
    parsed header_ports.spice
} -returnCodes error -result "header: twg_hdrsw_1 has ports 'SLEEP VDDV VDD', expected SLEEP, VDDV, VDD, VSS"

test parse-2.8 "a multiplier of 0 fails" -body {
    header::parse ".subckt h SLEEP VDDV VDD VSS\nX0 VDDV SLEEP VDD VDD sg13_hv_pmos w=2u l=0.4u m=0\n.ends"
} -returnCodes error -result "header: m '0' of device X0 in h is not a positive number"

# the deck
test deck-1.1 "instances by port name, one on and one off" -body {
    set deck [header::deck twg_hdrsw_1 {VDD VSS SLEEP VDDV} h.spice n.spice 1.08]
    list [regexp -all -inline -line {^x.*$} $deck] [regexp -inline -line {^vvddv_on .*$} $deck] \
        [regexp -line {^\.options gmin=1e-18 abstol=1e-18$} $deck] [regexp -line {^set num_threads=1$} $deck]
} -result {{{xon vdd_on vss vss vddv_on twg_hdrsw_1} {xoff vdd_off vss sleep vss twg_hdrsw_1}} {{vvddv_on vddv_on 0 1.03}} 1 1}

test deck-1.2 "the device deck takes its models from the header alone" -body {
    set deck [header::device_deck /h.spice]
    list [lindex [split $deck \n] 1] [regexp -all -line {^\s*\.(lib|temp|param)\M} $deck]
} -result {{.include /h.spice} 0}

# figures
test figures-1.1 "Ron is the step over the current, Ioff in pA" -body {
    set figures [header::figures h [spice::results [case header_standin.log] header {on_a off_a}] 2.0]
    list [format %.2f [dict get $figures ron_ohm]] [format %.4f [dict get $figures ioff_pa]] \
        [dict get $figures gate_um]
} -result {7075.25 0.1119 2.0}

foreach {index on off ok} {
    1 0.0 1e-13 0
    2 -1e-6 1e-13 0
    3 1e-18 1e-19 1
    4 1e-6 0.0 0
    5 1e-6 -1e-13 0
    6 1e-6 1e-24 1
    7 1e-6 1e-6 0
    8 1e-6 1.000001e-6 0
    9 1e-6 0.999999e-6 1
} {
    test figures-2.$index "on $on A, off $off A" -body {
        expr {![catch {header::figures h [dict create on_a $on off_a $off] 2.0}]}
    } -result $ok
}

test figures-2.10 "the message says that SLEEP does not switch the cell" -body {
    header::figures h {on_a 1e-6 off_a 2e-6} 2.0
} -returnCodes error -result "header: h draws 2e-06 A from VDD with SLEEP at VDD, not less than 1e-06 A with SLEEP at 0 V and 0.05 V across it"

test figures-3.1 "a garbled figure in the log fails" -body {
    spice::results [case header_garbled.log] header {on_a off_a}
} -returnCodes error -result "spice: result 'off_a' is '1.119.04E-13', not a finite number"

test figures-3.2 "a figure missing from the log fails" -body {
    spice::results [case header_missing.log] header {on_a off_a}
} -returnCodes error -result "spice: result 'off_a' is missing"

test figures-3.3 "figures print one to a line" -body {
    header::format_figures {ron_ohm 7075.2512 ioff_pa 0.111904 gate_um 2.0}
} -result "ron_ohm = 7075.25\nioff_pa = 0.111904\ngate_um = 2"

# the bench on stand-ins, with the kit's models at tt; the kit's m=2 gives
# 0.5% less off current than two devices, so Ioff is compared within 1%
test bench-1.1 "a device twice as wide halves Ron and doubles Ioff" -body {
    set single [bench_figures single [file join $cases header_standin.spice]]
    set double [bench_figures double [file join $cases header_double.spice]]
    list [close_to [dict get $double ron_ohm] [expr {[dict get $single ron_ohm] / 2}]] \
        [close_to [dict get $double ioff_pa] [expr {[dict get $single ioff_pa] * 2}] 0.01] \
        [dict get $single gate_um] [dict get $double gate_um]
} -result {1 1 2.0 4.0}

test bench-1.2 "two devices in parallel have half the Ron and twice the Ioff of one" -body {
    set single [bench_figures single [file join $cases header_standin.spice]]
    set parallel [bench_figures parallel [file join $cases header_parallel.spice]]
    list [close_to [dict get $parallel ron_ohm] [expr {[dict get $single ron_ohm] / 2}]] \
        [close_to [dict get $parallel ioff_pa] [expr {[dict get $single ioff_pa] * 2}]] \
        [dict get $parallel gate_um]
} -result {1 1 4.0}

test bench-1.3 "ports in another order give the same figures" -body {
    set single [bench_figures single [file join $cases header_standin.spice]]
    set reordered [bench_figures reordered [file join $cases header_reordered.spice]]
    list [close_to [dict get $reordered ron_ohm] [dict get $single ron_ohm]] \
        [close_to [dict get $reordered ioff_pa] [dict get $single ioff_pa]]
} -result {1 1}

test bench-1.4 "the stand-in's figures at ss" -body {
    set figures [bench_figures ss [file join $cases header_standin.spice] ss]
    list [expr {[dict get $figures ron_ohm] > 10000}] [expr {[dict get $figures ioff_pa] > 10}]
} -result {1 1}

test bench-2.1 "a switch that SLEEP never turns off fails" -body {
    bench_figures stuck_on [file join $cases header_stuck_on.spice]
} -match glob -result {fails {header: twg_hdrsw_1 draws * A from VDD with SLEEP at VDD, not less than * A with SLEEP at 0 V and 0.05 V across it}}

test bench-2.2 "a switch that SLEEP never turns on fails" -body {
    bench_figures stuck_off [file join $cases header_stuck_off.spice]
} -match glob -result {fails {header: twg_hdrsw_1 draws * A from VDD with SLEEP at VDD, not less than * A with SLEEP at 0 V and 0.05 V across it}}

test bench-2.3 "a missing netlist fails" -body {
    bench missing [file join $scratch nowhere.spice]
} -result [list 1 "header: no file [file join $scratch nowhere.spice]"]

test bench-2.4 "a garbled netlist fails" -body {
    bench garbled [file join $cases header_garbled.spice]
} -result {1 {header: w '0.6.u' of device X0 in twg_hdrsw_1 is not a positive number}}

test bench-2.5 "without signoff's settings the bench fails" -body {
    with_env {SIGNOFF_DIR {}} {
        run [file join $root benches header_switch.tcl]
    }
} -result {1 {header: SIGNOFF_DIR is not set, run this bench from signoff}}

test bench-2.6 "a supply that differs from the header fails" -body {
    bench supply [file join $cases header_standin.spice] tt {SIGNOFF_VDD 1.08}
} -result {1 {header: SIGNOFF_VDD 1.08 differs from the header's vdd 1.2}}

test bench-2.7 "a header without the hv models fails in ngspice" -body {
    set dir [workspace bench/models]
    set header [file join $dir header.spice]
    spice::spill $header [join [lsearch -all -inline -not [split [spice::header $kit tt 1.2 25] \n] *cornerMOShv*] \n]
    lassign [with_env [list SIGNOFF_DIR $dir SIGNOFF_HEADER $header \
            SIGNOFF_NETLIST [file join $cases header_standin.spice] SIGNOFF_VDD 1.2] {
        run [file join $root benches header_switch.tcl]
    }] status output
    list $status [string match "header twg_hdrsw_1: ngspice failed on *" $output]
} -result {1 1}

# the device estimate
test estimate-1.1 "Ron and Ioff from the figures per micron" -body {
    set estimate [header::estimate {on_ohm_um 13800.0 off_pa_um 0.0666} [lindex [parsed header_double.spice] 2]]
    list [format %.1f [dict get $estimate ron_ohm]] [format %.4f [dict get $estimate ioff_pa]]
} -result {3450.0 0.2664}

test estimate-1.2 "a device of another length fails" -body {
    header::estimate {on_ohm_um 13800.0 off_pa_um 0.0666} [lindex [parsed header_long.spice] 2]
} -returnCodes error -result "header: device X0 has L 0.45 um, the device estimate holds for 0.4 um"

test estimate-1.3 "a garbled figure per micron fails" -body {
    header::estimate {on_ohm_um 13.8.0 off_pa_um 0.0666} [lindex [parsed header_double.spice] 2]
} -returnCodes error -result "header: on-resistance per micron '13.8.0' is not a positive finite number"

# a factor of 1.5 either way passes, one just past it fails, in both orders
foreach {index bench estimate ok} {
    1 149.0 100.0 1
    2 151.0 100.0 0
    3 100.0 149.0 1
    4 100.0 151.0 0
    5 200.0 100.0 0
    6 100.0 200.0 0
} {
    test agree-1.$index "$bench against an estimate of $estimate" -body {
        expr {![catch {header::agree "h tt" ron_ohm $bench $estimate}]}
    } -result $ok
}

test agree-1.7 "the message names both figures" -body {
    header::agree "h tt" ioff_pa 0.3 0.1
} -returnCodes error -result "header: h tt ioff_pa is 0.3 against an estimate of 0.1, more than a factor of 1.5 apart"

test agree-1.8 "an estimate of 0 fails" -body {
    header::agree "h tt" ioff_pa 0.3 0.0
} -returnCodes error -result "header: h tt ioff_pa estimate '0.0' is not a positive finite number"

test device-1.1 "the bare device gives positive figures at tt and ss, higher at ss" -body {
    set tt [device tt]
    set ss [device ss]
    list [expr {[dict get $ss on_ohm_um] > [dict get $tt on_ohm_um]}] \
        [expr {[dict get $ss off_pa_um] > 10 * [dict get $tt off_pa_um]}]
} -result {1 1}

test estimate-2.1 "wiring as large as the channel puts Ron twice the device estimate and fails" -body {
    set figures [bench_figures resistive [file join $cases header_resistive.spice]]
    set estimate [header::estimate [device tt] [lindex [parsed header_resistive.spice] 2]]
    list [format %.1f [expr {[dict get $figures ron_ohm] / [dict get $estimate ron_ohm]}]] \
        [catch {header::agree "twg_hdrsw_1 tt" ron_ohm [dict get $figures ron_ohm] [dict get $estimate ron_ohm]}]
} -result {2.1 1}

# the extracted cells against the device estimate, once at each corner
proc extracted {cell} {
    set path [file join $::root build extracted $cell.spice]
    if {![file exists $path]} {
        error "$path is not built, run make extract first"
    }
    return $path
}

test extracted-1.1 "every figure of both extracted headers is within a factor of 1.5 of the device estimate" -body {
    set found {}
    foreach corner {tt ss} {
        set per_micron [device $corner]
        foreach cell {twg_hdrsw_1 twg_hdrsw_4} {
            set netlist [extracted $cell]
            set figures [bench_figures ${cell}_$corner $netlist $corner]
            set estimate [header::estimate $per_micron [lindex [header::parse [spice::slurp $netlist]] 2]]
            foreach figure {ron_ohm ioff_pa} {
                if {[catch {header::agree "$cell $corner" $figure [dict get $figures $figure] \
                        [dict get $estimate $figure]} message]} {
                    lappend found $corner $cell $figure $message
                } else {
                    lappend found $corner $cell $figure ok
                }
            }
        }
    }
    return $found
} -result {tt twg_hdrsw_1 ron_ohm ok tt twg_hdrsw_1 ioff_pa ok tt twg_hdrsw_4 ron_ohm ok tt twg_hdrsw_4 ioff_pa ok ss twg_hdrsw_1 ron_ohm ok ss twg_hdrsw_1 ioff_pa ok ss twg_hdrsw_4 ron_ohm ok ss twg_hdrsw_4 ioff_pa ok}

test extracted-1.2 "twg_hdrsw_4 has a quarter of the on-resistance of twg_hdrsw_1 within 5%" -body {
    set found {}
    foreach corner {tt ss} {
        set one [bench_figures one_$corner [extracted twg_hdrsw_1] $corner]
        set four [bench_figures four_$corner [extracted twg_hdrsw_4] $corner]
        lappend found $corner [expr {abs([dict get $one ron_ohm] / [dict get $four ron_ohm] / 4.0 - 1) <= 0.05}]
    }
    return $found
} -result {tt 1 ss 1}

# the document's generator on stand-ins
proc table {netlists lefs args} {
    set dir [workspace table]
    foreach folder {netlists lef} {
        file mkdir [file join $dir $folder]
    }
    foreach {cell name} $netlists {
        file copy [file join $::cases $name] [file join $dir netlists $cell.spice]
    }
    foreach {cell name} $lefs {
        file copy [file join $::cases $name] [file join $dir lef $cell.lef]
    }
    set out [file join $dir doc header_switch.rst]
    lassign [run [file join $::root benches header_table.tcl] -kit $::kit \
        -netlists [file join $dir netlists] -lef [file join $dir lef] -work [file join $dir work] \
        -out $out -jobs 2 -corners {tt tt 1.2 25 ss ss 1.08 125} {*}$args] status output
    list $status $output [expr {[file exists $out] ? [spice::slurp $out] : {}}]
}

set good_netlists {twg_hdrsw_1 header_standin.spice twg_hdrsw_4 header_four.spice}
set good_lefs {twg_hdrsw_1 header_one.lef twg_hdrsw_4 header_four.lef}

test table-1.1 "the document gives area, gate per area and both corners" -body {
    lassign [table $good_netlists $good_lefs] status output report
    set flat [string map {\n { }} $report]
    list $status [llength [split $output \n]] \
        [regexp -inline {   \* - ``twg_hdrsw_4``\n     - 8.00\n     - 14.40 by 3.78\n     - 54.43\n     - 0.147\n     - 0.189\n} $report] \
        [regexp -all -line {^   \* - (tt|ss)$} $report] \
        [string match "*``twg_hdrsw_1`` has 1 fingers of 2.00 µm and ``twg_hdrsw_4`` has 4 fingers of 2.00 µm.*" $flat] \
        [string match "*carry no wiring resistance*" $flat]
} -result {0 4 {{   * - ``twg_hdrsw_4``
     - 8.00
     - 14.40 by 3.78
     - 54.43
     - 0.147
     - 0.189
}} 6 1 1}

test table-1.2 "a quarter of the Ron for four times the width, in the generator's report" -body {
    lassign [table $good_netlists $good_lefs] status output report
    regexp {header: tt twg_hdrsw_1: Ron ([0-9.]+) ohm} $output -> one
    regexp {header: tt twg_hdrsw_4: Ron ([0-9.]+) ohm} $output -> four
    close_to [expr {$one / 4}] $four
} -result 1

test table-2.1 "wiring as large as the channel fails the generator and writes no document" -body {
    lassign [table {twg_hdrsw_1 header_resistive.spice twg_hdrsw_4 header_four.spice} $good_lefs] status output report
    list $status [string match "header: twg_hdrsw_1 tt ron_ohm is * against an estimate of *, more than a factor of 1.5 apart" $output] $report
} -result {1 1 {}}

test table-2.2 "a missing LEF fails" -body {
    lassign [table $good_netlists {twg_hdrsw_1 header_one.lef}] status output report
    list $status $output $report
} -result [list 1 "header: no file [file join $scratch table lef twg_hdrsw_4.lef]" {}]

test table-2.3 "a garbled LEF size fails" -body {
    lassign [table $good_netlists {twg_hdrsw_1 header_one.lef twg_hdrsw_4 header_four_garbled.lef}] status output
    list $status $output
} -result {1 {header: twg_hdrsw_4 width '14.4.00' is not a positive finite number}}

test table-2.4 "a LEF without a size fails" -body {
    lassign [table $good_netlists {twg_hdrsw_1 header_one.lef twg_hdrsw_4 header_four_nosize.lef}] status output
    list $status $output
} -result {1 {header: the LEF of twg_hdrsw_4 gives no SIZE}}

test table-2.5 "a LEF of another cell fails" -body {
    lassign [table $good_netlists {twg_hdrsw_1 header_one.lef twg_hdrsw_4 header_one.lef}] status output
    list $status $output
} -result {1 {header: the LEF holds no macro twg_hdrsw_4}}

test table-2.6 "a netlist of the other cell fails" -body {
    lassign [table {twg_hdrsw_1 header_standin.spice twg_hdrsw_4 header_standin.spice} $good_lefs] status output
    list $status $output
} -result [list 1 "header: [file join $scratch table netlists twg_hdrsw_4.spice] holds twg_hdrsw_1, not twg_hdrsw_4"]

test table-2.7 "corners that are not in fours fail" -body {
    lassign [table $good_netlists $good_lefs -corners {tt tt 1.2}] status output
    list $status $output
} -result {1 {header: -corners 'tt tt 1.2' is not a list of name, process, supply and temperature}}

test table-2.8 "a process corner the characteriser does not know fails" -body {
    lassign [table $good_netlists $good_lefs -corners {xx xx 1.2 25}] status output
    list $status $output
} -result {1 {spice: unknown process corner 'xx', expected one of tt ss ff}}

test table-2.9 "a kit without ngspice models fails" -body {
    set nokit [workspace nokit]
    lassign [table $good_netlists $good_lefs -kit $nokit] status output report
    list $status $output $report
} -result [list 1 "spice: no ngspice models in [file join $scratch nokit libs.tech ngspice models]" {}]

# the unit ratio of the two cells
foreach {index one ok} {1 3790.0 0 2 3810.0 1 3 4190.0 1 4 4210.0 0} {
    test unit_ratio-1.$index "Ron $one against 1000 for four units" -body {
        expr {![catch {header::unit_ratio tt $one 1000.0}]}
    } -result $ok
}

test unit_ratio-1.5 "the four-unit cell with the larger Ron fails" -body {
    header::unit_ratio tt 1000.0 4000.0
} -returnCodes error -result "header: tt Ron of twg_hdrsw_1 is 0.25 times that of twg_hdrsw_4, not 4 within 5%"

test unit_ratio-1.6 "a garbled Ron fails" -body {
    header::unit_ratio tt 40x0 1000.0
} -returnCodes error -result "header: tt Ron of twg_hdrsw_1 '40x0' is not a positive finite number"

# wiring resistors, not those of the substrate
test wiring-1.1 "a wiring resistor counts and a substrate one does not" -body {
    header::wiring_resistors ".subckt twg_hdrsw_1 SLEEP VDDV VDD VSS\nR0 untied_substrate VSS 1k\nR1 VDDV a 2.5\nX0 a SLEEP VDD VDD sg13_hv_pmos w=1u l=0.4u\n.ends"
} -result 1

cleanupTests
