package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests rdff]
source [file join $root char edge_charge.tcl]

if {[info exists env(PDK_ROOT)]} {
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
} else {
    set kit /opt/pdk/ihp-sg13g2
}

proc workspace {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc case {name} {
    spice::slurp [file join $::cases $name]
}

# the retention deck as signoff runs it: a header, the cells, the deck without
# its title line, and parameters that override the deck's before .end
proc retention_deck {title header netlist params} {
    set lines [lrange [split [string trimright [spice::slurp [file join $::root benches rdff_retention.sp]] \n] \n] 1 end]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "the retention deck does not end with .end"
    }
    set text "* $title\n$header.include $netlist\n[join [lrange $lines 0 end-1] \n]\n"
    dict for {name value} $params {
        append text ".param $name=$value\n"
    }
    return "$text.end\n"
}

# start ngspice on a deck in its own folder; finish returns exit status and log
proc start {dir text} {
    spice::spill [file join $dir run.sp] $text
    set here [pwd]
    cd $dir
    try {
        return [open |[list ngspice -b run.sp 2>@1] r]
    } finally {
        cd $here
    }
}

proc finish {channel} {
    set log [read $channel]
    set status [catch {close $channel}]
    list $status $log
}

set standin_header ".temp 25\n.param vdd=1.2\n"

# the figures of a run that passed, or fails: and the deck's own messages
proc retention {netlist {params {}}} {
    set dir [workspace retention/[file rootname $netlist]]
    lassign [finish [start $dir [retention_deck "rdff_retention on $netlist" $::standin_header \
        [file join $::cases $netlist] $params]]] status log
    if {$status || [llength [spice::errors $log]]} {
        return [list fails {*}[regexp -all -inline -line {rdff_retention: .*$} $log]]
    }
    figures $log
}

# each figure of the deck exactly once, as a number
proc figures {log} {
    set figures [dict create]
    foreach name {errors sleep_pw sleep_one_pw sleep_zero_pw active_pw} {
        set found [regexp -all -inline -line "^$name = (.*)\$" $log]
        if {[llength $found] != 2} {
            error "$name is printed [expr {[llength $found] / 2}] times"
        }
        dict set figures $name [spice::number [string trim [lindex $found 1]]]
    }
    return $figures
}

proc rounded {figures} {
    dict map {name value} $figures {
        expr {[string is double -strict $value] ? [format %.4g $value] : $value}
    }
}

# retention deck on stand-ins
test retention-1.1 "a flip-flop that keeps both values has no errors" -body {
    rounded [retention rdff_keeps.spice]
} -result {errors 0 sleep_pw 2.4 sleep_one_pw 2.4 sleep_zero_pw 1.2 active_pw 482.4}

test retention-1.2 "a balloon that loses a stored 1 is one error" -body {
    dict get [retention rdff_loses_one.spice] errors
} -result 1.0

test retention-1.3 "a RESTORE that does nothing is two errors" -body {
    dict get [retention rdff_no_restore.spice] errors
} -result 2.0

test retention-1.4 "sleep and active leakage are the larger of the two stored values, in the other order" -body {
    rounded [retention rdff_keeps.spice {standin_sleep_one 1p standin_sleep_zero 3p \
        standin_active_one 500p standin_active_zero 400p}]
} -result {errors 0 sleep_pw 3.6 sleep_one_pw 1.2 sleep_zero_pw 3.6 active_pw 603.6}

test retention-2.1 "a flip-flop that regenerates its old state and ignores the complement fails the run" -body {
    retention rdff_regenerates.spice
} -result {fails {rdff_retention: Q is 1.2 V after a 0 is clocked in before RESTORE, not low} {rdff_retention: Q is 1.2 V after a 0 is clocked in, not low}}

test retention-2.2 "a transient that stops fails the run" -body {
    lindex [retention rdff_aborts.spice] 0
} -result fails

test retention-2.3 "VDDV held just above 0.1 V in sleep fails the run" -body {
    retention rdff_keeps.spice {vsleep 0.101}
} -result {fails {rdff_retention: VDDV reaches 0.101 V in the sleep after a stored 1} {rdff_retention: VDDV reaches 0.101 V in the sleep after a stored 0}}

test retention-2.4 "VDDV held just below 0.1 V in sleep passes" -body {
    dict get [retention rdff_keeps.spice {vsleep 0.099}] errors
} -result 0.0

foreach {index params result} {
    1 {standin_qhigh 0.89} {fails {rdff_retention: Q is 1.068 V after a 1 is clocked in, not high} {rdff_retention: Q is 1.068 V after a 1 is clocked in before RESTORE, not high}}
    2 {standin_qhigh 0.91} 0.0
    3 {standin_qlow 0.11} {fails {rdff_retention: Q is 0.132 V after a 0 is clocked in before RESTORE, not low} {rdff_retention: Q is 0.132 V after a 0 is clocked in, not low}}
    4 {standin_qlow 0.09} 0.0
    5 {standin_rhigh 0.89} 1.0
    6 {standin_rhigh 0.91} 0.0
    7 {standin_rlow 0.11} 1.0
    8 {standin_rlow 0.09} 0.0
} {
    test retention-3.$index "Q levels either side of 10% and 90% of VDDV: $params" -body {
        set outcome [retention rdff_keeps.spice $params]
        expr {[lindex $outcome 0] eq "fails" ? $outcome : [dict get $outcome errors]}
    } -result $result
}

test figures-1.1 "a figure that is not printed fails" -body {
    figures "errors = 0\nsleep_pw = 1\nsleep_one_pw = 1\nsleep_zero_pw = 1"
} -returnCodes error -result "active_pw is printed 0 times"

test figures-1.2 "a figure printed twice fails" -body {
    figures "errors = 0\nerrors = 1\nsleep_pw = 1\nsleep_one_pw = 1\nsleep_zero_pw = 1\nactive_pw = 1"
} -returnCodes error -result "errors is printed 2 times"

test figures-1.3 "a garbled figure fails" -body {
    figures "errors = 0\nsleep_pw = 1.2.3\nsleep_one_pw = 1\nsleep_zero_pw = 1\nactive_pw = 1"
} -returnCodes error -result "spice: '1.2.3' is not a number"

# sleep leakage of the schematic: the bench against one operating point
proc schematic_netlist {} {
    set dir [workspace schematic]
    set path [file join $dir twg_rdff_1.spice]
    spice::spill $path [edge::netlist [spice::slurp [file join $::root cdl twg_rdff_1.cdl]]]
    return $path
}

proc corner_header {dir process vdd temp} {
    set header [spice::header $::kit $process $vdd $temp]
    spice::spill [file join $dir .spiceinit] [spice::spiceinit [spice::osdi_dir $header]]
    return $header
}

# supply power in pW of one cell holding a 1 and one holding a 0 in its
# balloon, VDDV and every input at 0 V, and the balloon node of each
proc operating_point_deck {header netlist vdd} {
    join [list "* twg_rdff_1 in sleep at its operating point" $header ".include $netlist" \
        "vss vss 0 0" "vddv vddv 0 0" "vin in 0 0" "vone one 0 $vdd" "vzero zero 0 $vdd" \
        "xone in in in in qone vddv one vss twg_rdff_1" \
        "xzero in in in in qzero vddv zero vss twg_rdff_1" \
        ".nodeset v(xone.b)=0 v(xone.bn)=$vdd v(xzero.b)=$vdd v(xzero.bn)=0" \
        .control "set num_threads=1" op \
        "let one_pw = -v(one) * i(vone) * 1e12" "let zero_pw = -v(zero) * i(vzero) * 1e12" \
        "let one_b = v(xone.b)" "let zero_b = v(xzero.b)" \
        {echo "sleep one_pw = $&one_pw"} {echo "sleep zero_pw = $&zero_pw"} \
        {echo "sleep one_b = $&one_b"} {echo "sleep zero_b = $&zero_b"} .endc .end] \n
}

# the two runs of each corner start together, as CI has two cores
proc sleep_comparison {} {
    set netlist [schematic_netlist]
    set runs {}
    foreach {corner process vdd temp} {tt tt 1.2 25 ss ss 1.08 125} {
        set dir [workspace sleep/$corner]
        set header [corner_header $dir $process $vdd $temp]
        set channel [start $dir [retention_deck "rdff_retention at $corner" $header $netlist {}]]
        lappend runs $corner $vdd $header $dir $channel
    }
    set table {}
    foreach {corner vdd header dir channel} $runs {
        lassign [finish $channel] status log
        if {$status || [llength [spice::errors $log]]} {
            error "the retention deck failed at $corner, see [file join $dir run.log]"
        }
        spice::spill [file join $dir run.log] $log
        set bench [figures $log]
        set point_dir [file join $dir point]
        file mkdir $point_dir
        file copy [file join $dir .spiceinit] $point_dir
        set point [spice::run $point_dir point [operating_point_deck $header $netlist $vdd] \
            sleep {one_pw zero_pw one_b zero_b} "sleep operating point at $corner"]
        if {[dict get $point one_b] > 0.1 * $vdd || [dict get $point zero_b] < 0.9 * $vdd} {
            error "the operating point at $corner does not hold the balloon states: $point"
        }
        foreach state {one zero} {
            lappend table $corner $state [dict get $bench errors] [dict get $bench sleep_${state}_pw] \
                [dict get $point ${state}_pw]
        }
    }
    return $table
}

# the bench averages the last tenth of each 100 ms sleep; 10% is far tighter
# than the factor of 2 that a wrong window or a missed supply would give
test sleep-1.1 "sleep leakage of the schematic from the bench is within 10% of its operating point at tt and ss" -body {
    set found {}
    foreach {corner state errors bench point} [sleep_comparison] {
        lappend found [list $corner $state $errors [expr {abs($bench / $point - 1) <= 0.1}]]
    }
    return $found
} -result {{tt one 0.0 1} {tt zero 0.0 1} {ss one 0.0 1} {ss zero 0.0 1}}

# edge charge: netlists
test netlist-1.1 "CDL devices become subcircuit calls" -body {
    edge::netlist "* c\nMN0 cb CLK VSS VSS sg13_lv_nmos w=740n\nmp1 a b c d sg13_lv_pmos\n.ENDS"
} -result "* c\nXMN0 cb CLK VSS VSS sg13_lv_nmos w=740n\nXmp1 a b c d sg13_lv_pmos\n.ENDS"

test netlist-1.2 "an extracted netlist is left as it is" -body {
    set text "X0 Y A VSS VSS sg13_hv_nmos w=0.36u\nCw0 A VDD 4e-17"
    expr {[edge::netlist $text] eq $text}
} -result 1

test netlist-1.3 "the ports of the schematic" -body {
    edge::ports [spice::slurp [file join $root cdl twg_rdff_1.cdl]] twg_rdff_1
} -result {D CLK SAVE RESTORE Q VDDV VDD VSS}

test netlist-2.1 "a netlist without the cell fails" -body {
    edge::ports ".subckt other A Y VDD VSS\n.ends" twg_rdff_1
} -returnCodes error -result "edge: expected one subcircuit twg_rdff_1, found 0"

test netlist-2.2 "a netlist with the cell twice fails" -body {
    edge::ports ".subckt twg_rdff_1 D CLK SAVE RESTORE Q VDDV VDD VSS\n.ends\n.subckt twg_rdff_1 D CLK SAVE RESTORE Q VDDV VDD VSS\n.ends" twg_rdff_1
} -returnCodes error -result "edge: expected one subcircuit twg_rdff_1, found 2"

test netlist-2.3 "a cell without its VDD port fails" -body {
    edge::ports ".subckt twg_rdff_1 D CLK SAVE RESTORE Q VDDV VSS\n.ends" twg_rdff_1
} -returnCodes error -result "edge: twg_rdff_1 has ports 'D CLK SAVE RESTORE Q VDDV VSS', expected D, CLK, SAVE, RESTORE, Q, VDDV, VDD, VSS"

# edge charge: decks
test deck-1.1 "eight cells, nets by port name, a window from each measured edge" -body {
    lassign [edge::deck title twg_rdff_1 {Q VSS D CLK SAVE RESTORE VDDV VDD} 1.2 h.spice n.spice] text names
    list [regexp -all -line {^x[1-8] } $text] \
        [regexp -inline -line {^x3 .*$} $text] \
        [regexp -inline -line {^meas tran rise_c .*$} $text] \
        [regexp -inline -line {^meas tran fall_a .*$} $text] \
        [regexp -all -line {^\.include (h|n)\.spice$} $text] \
        [llength $names] [lindex $names end]
} -result {8 {{x3 q3 vss d clk vss vss vddv vdd twg_rdff_1}} {{meas tran rise_c integ current from=1e-08 to=1.1e-08}} {{meas tran fall_a max current from=2e-08 to=2.1e-08}} 2 21 done}

test deck-1.2 "the kit's flip-flop takes VDDV on its VDD and RESET_B" -body {
    lassign [edge::deck title sg13g2_dfrbpq_1 {Q CLK D RESET_B VDD VSS} 1.08 h n] text
    regexp -inline -line {^x8 .*$} $text
} -result {{x8 q8 clk d vddv vddv vss sg13g2_dfrbpq_1}}

test deck-1.3 "the check runs VDDV from a charged capacitor alone" -body {
    lassign [edge::deck title twg_rdff_1 {D CLK SAVE RESTORE Q VDDV VDD VSS} 1.2 h n capacitor] text names
    list [regexp -inline -line {^cvddv .*$} $text] [regexp -inline -line {^\.ic .*$} $text] \
        [regexp -line {^vvddv } $text] [lrange $names 0 1]
} -result {{{cvddv vddv 0 1e-11}} {{.ic v(vddv)=1.2}} 0 {rise_v0 rise_v1}}

test deck-2.1 "an unknown supply fails" -body {
    edge::deck title twg_rdff_1 {D CLK SAVE RESTORE Q VDDV VDD VSS} 1.2 h n battery
} -returnCodes error -result "edge: supply 'battery' is neither source nor capacitor"

# edge charge: figures
proc edge_values {name {changes {}}} {
    set names [lindex [edge::deck title twg_rdff_1 {D CLK SAVE RESTORE Q VDDV VDD VSS} 1.2 h n] 1]
    set values [spice::results [case $name] edge $names]
    dict merge $values $changes
}

test edge-1.1 "the schematic's figures at tt" -body {
    rounded [edge::figures tt [edge_values rdff_edge_tt_twg_rdff_1_source.log] 1.2]
} -result {rise_fc 192.3 rise_ma 1.626 fall_fc 136.5 fall_ma 1.288 worst rise charge_fc 192.3 peak_ma 1.626}

test edge-1.2 "a falling edge with more charge and a larger peak is the figure" -body {
    rounded [edge::figures tt [edge_values rdff_edge_tt_twg_rdff_1_source.log {fall_c 2.1e-13 fall_a 0.0018}] 1.2]
} -result {rise_fc 192.3 rise_ma 1.626 fall_fc 210 fall_ma 1.8 worst fall charge_fc 210 peak_ma 1.8}

test edge-1.3 "the larger peak is taken from either edge" -body {
    dict get [edge::figures tt [edge_values rdff_edge_tt_twg_rdff_1_source.log {fall_a 0.0017}] 1.2] peak_ma
} -result 1.7

foreach {index changes result} {
    1 {rise_q3 1.0799} {tt: Q of instance 3 is 1.08 V at the end of the Q rising window, not within 10% of 1.2 V}
    2 {fall_q8 0.1201} {tt: Q of instance 8 is 0.1201 V at the end of the Q falling window, not within 10% of 0 V}
    3 {rise_c -1e-15} {tt: the Q rising edge draws -1e-15 C with a peak of 0.001626 A from VDDV, not a positive charge}
    4 {fall_a 0} {tt: the Q falling edge draws 1.365e-13 C with a peak of 0 A from VDDV, not a positive charge}
} {
    test edge-2.$index "figures past a limit fail: $changes" -body {
        edge::figures tt [edge_values rdff_edge_tt_twg_rdff_1_source.log $changes] 1.2
    } -returnCodes error -result $result
}

foreach {index changes} {1 {rise_q3 1.0801} 2 {fall_q8 0.1199}} {
    test edge-3.$index "figures just inside a limit pass: $changes" -body {
        format %.1f [dict get [edge::figures tt [edge_values rdff_edge_tt_twg_rdff_1_source.log $changes] 1.2] charge_fc]
    } -result 192.3
}

test edge-4.1 "a garbled result fails" -body {
    edge_values rdff_edge_garbled.log
} -returnCodes error -result "spice: result 'rise_a' is '0.0016257.2', not a finite number"

test edge-4.2 "a log cut short fails" -body {
    edge_values rdff_edge_truncated.log
} -returnCodes error -result "spice: result 'fall_q1' is missing"

test edge-4.3 "a failed measure fails" -body {
    edge_values rdff_edge_failed.log
} -returnCodes error -result "spice: unreadable result line 'edge fall_c = '"

test edge-4.4 "ngspice's error lines fail the run" -body {
    spice::read_log [file join $cases rdff_edge_failed.log] edge {} "edge twg_rdff_1 tt"
} -returnCodes error -match glob -result "edge twg_rdff_1 tt: ngspice reported in *rdff_edge_failed.log: Error: measure  fall_c  integ(TRIG) : out of interval"

# edge charge: the second calculation
test check-1.1 "the capacitor's charge from its drop" -body {
    set names [lindex [edge::deck title twg_rdff_1 {D CLK SAVE RESTORE Q VDDV VDD VSS} 1.2 h n capacitor] 1]
    format %.1f [edge::capacitor_charge tt [spice::results [case rdff_edge_tt_twg_rdff_1_capacitor.log] edge $names] 1.2]
} -result 185.8

test check-1.2 "a Q that does not reach VDDV in the check fails" -body {
    set names [lindex [edge::deck title twg_rdff_1 {D CLK SAVE RESTORE Q VDDV VDD VSS} 1.2 h n capacitor] 1]
    set values [spice::results [case rdff_edge_tt_twg_rdff_1_capacitor.log] edge $names]
    edge::capacitor_charge tt [dict replace $values rise_q5 0.6] 1.2
} -returnCodes error -result "tt: Q of instance 5 does not reach VDDV in the Q rising window"

foreach {index capacitor ok} {1 109.9 1 2 110.1 0 3 90.1 1 4 89.9 0} {
    test check-2.$index "a capacitor charge of $capacitor fC against 100 fC" -body {
        expr {![catch {edge::check tt 100.0 $capacitor}]}
    } -result $ok
}

test check-2.5 "the message names both charges" -body {
    edge::check tt 192.6 96.3
} -returnCodes error -result "tt: the capacitor gives 96.3 fC against 192.6 fC from the current, more than 10% apart"

test check-2.6 "no charge from the current fails" -body {
    edge::check tt 0.0 1.0
} -returnCodes error -result "tt: the charge from the current is 0.0 fC, not positive"

# edge charge: the script with a stand-in for ngspice that replays logs
set stub [workspace bin]
spice::spill [file join $stub ngspice] {#!/bin/sh
corner=$(basename "$(dirname "$PWD")")
run=$(basename "$PWD")
log="$EDGE_LOGS/${corner}_$run.log"
[ -f "$log" ] || { echo "no log $log"; exit 1; }
cat "$log"
}
file attributes [file join $stub ngspice] -permissions 0755

proc fake_kit {} {
    set kit [workspace kit]
    file mkdir [file join $kit libs.tech ngspice models] [file join $kit libs.ref sg13g2_stdcell spice]
    spice::spill [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
        ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends sg13g2_dfrbpq_1\n"
    return $kit
}

# exit status, output and report of the script on replayed logs
proc edge_script {logs args} {
    set dir [workspace script]
    set replay [file join $dir logs]
    file mkdir $replay
    foreach {run log} $logs {
        file copy [file join $::cases $log] [file join $replay $run.log]
    }
    set out [file join $dir doc edge.rst]
    set command [list [info nameofexecutable] [file join $::root char edge_charge.tcl] -kit [fake_kit] \
        -netlist [file join $::root cdl twg_rdff_1.cdl] -out $out -work [file join $dir work] -jobs 2 \
        -corners {tt tt 1.2 25 ss ss 1.08 125} {*}$args]
    set status [catch {exec env PATH=$::stub:$::env(PATH) EDGE_LOGS=$replay {*}$command 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output [expr {[file exists $out] ? [spice::slurp $out] : {}}]
}

set good_logs {
    tt_twg_rdff_1_source rdff_edge_tt_twg_rdff_1_source.log
    tt_twg_rdff_1_capacitor rdff_edge_tt_twg_rdff_1_capacitor.log
    tt_sg13g2_dfrbpq_1_source rdff_edge_tt_sg13g2_dfrbpq_1_source.log
    ss_twg_rdff_1_source rdff_edge_ss_twg_rdff_1_source.log
    ss_sg13g2_dfrbpq_1_source rdff_edge_ss_sg13g2_dfrbpq_1_source.log
}

test script-1.1 "the script reports both cells at both corners and the check" -body {
    lassign [edge_script $good_logs] status output report
    list $status $output [regexp -all -line {^   \* - (tt|ss)$} $report] \
        [regexp -inline {gives 185.8 fC for the Q rising edge, against\n192.3 fC from the current, 3.4% apart} $report] \
        [regexp -line {^The schematic gives its devices no drain and source areas} $report]
} -result {0 {edge: tt twg_rdff_1: 192.3 fC, 1.63 mA
edge: tt sg13g2_dfrbpq_1: 189.7 fC, 1.91 mA
edge: ss twg_rdff_1: 171.3 fC, 0.92 mA
edge: ss sg13g2_dfrbpq_1: 169.5 fC, 1.08 mA} 4 {{gives 185.8 fC for the Q rising edge, against
192.3 fC from the current, 3.4% apart}} 1}

test script-1.2 "the report's table rows, cell by cell" -body {
    lassign [edge_script $good_logs] status output report
    regexp -inline {   \* - tt\n     - ``twg_rdff_1``\n(?:     - [^\n]*\n){4}} $report
} -result {{   * - tt
     - ``twg_rdff_1``
     - 192.3
     - 136.5
     - 192.3
     - 1.63
}}

test script-2.1 "a garbled log fails the script and writes no report" -body {
    lassign [edge_script [dict replace $good_logs ss_sg13g2_dfrbpq_1_source rdff_edge_garbled.log]] status output report
    list $status [string match "*edge sg13g2_dfrbpq_1 ss source: result 'rise_a' is '0.0016257.2', not a finite number, in *" $output] $report
} -result {1 1 {}}

test script-2.2 "a missing log fails the script" -body {
    lassign [edge_script [dict remove $good_logs tt_twg_rdff_1_capacitor]] status output report
    list $status [string match "*edge twg_rdff_1 tt capacitor: ngspice failed on *" $output] $report
} -result {1 1 {}}

test script-2.3 "a check more than 10% off fails the script" -body {
    lassign [edge_script [dict replace $good_logs tt_twg_rdff_1_capacitor rdff_edge_check_off.log]] status output report
    list $status $output $report
} -result {1 {edge twg_rdff_1 tt: the capacitor gives 170 fC against 192.3 fC from the current, more than 10% apart} {}}

test script-2.4 "a capacitor log in place of the source's fails the script" -body {
    lassign [edge_script [dict replace $good_logs tt_twg_rdff_1_source rdff_edge_tt_twg_rdff_1_capacitor.log]] status output report
    list $status [string match "*edge twg_rdff_1 tt source: unexpected result 'rise_v0', in *" $output] $report
} -result {1 1 {}}

test script-3.1 "an option left out fails" -body {
    lassign [edge_script $good_logs -out {}] status output
    list $status $output
} -result {1 {edge: -out is not given}}

test script-3.2 "corners that are not in fours fail" -body {
    lassign [edge_script $good_logs -corners {tt tt 1.2}] status output
    list $status $output
} -result {1 {edge: -corners 'tt tt 1.2' is not a list of name, process, supply and temperature}}

test script-3.3 "a kit without the standard cells fails" -body {
    set empty [workspace nokit]
    lassign [edge_script $good_logs -kit $empty] status output
    list $status $output
} -result [list 1 "edge: no netlist of sg13g2_dfrbpq_1 [file join $scratch nokit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"]

test script-3.4 "a reference netlist that is missing fails" -body {
    lassign [edge_script $good_logs -reference [file join $scratch nowhere.spice]] status output
    list $status $output
} -result [list 1 "edge: no netlist of sg13g2_dfrbpq_1 [file join $scratch nowhere.spice]"]

test script-3.5 "a reference netlist given is named in the report" -body {
    set reference [file join [fake_kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    lassign [edge_script $good_logs -reference $reference] status output report
    list $status [string match "*``$reference``*" [string map {\n { }} $report]]
} -result {0 1}

cleanupTests
