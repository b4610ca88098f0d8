package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests footer]
source [file join $root char edge_charge.tcl]
source [file join $root char characterise.tcl]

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

# the footer deck as signoff runs it: a header, the cell, the deck without its
# title line, and parameters that override the netlist's before .end
proc footer_deck {title header netlist params} {
    set lines [lrange [split [string trimright [spice::slurp [file join $::root benches footer_sleep.sp]] \n] \n] 1 end]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "the footer deck does not end with .end"
    }
    set text "* $title\n$header.include $netlist\n[join [lrange $lines 0 end-1] \n]\n"
    dict for {name value} $params {
        append text ".param $name=$value\n"
    }
    return "$text.end\n"
}

# exit status and output of ngspice on a deck in its own folder
proc run {dir text} {
    spice::spill [file join $dir run.sp] $text
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec ngspice -b run.sp 2>@1} log]
    } finally {
        cd $here
    }
    regsub {\n?child process exited abnormally$} $log {} log
    spice::spill [file join $dir run.log] $log
    list $status $log
}

# mid_mv of a run that passed, or fails and the deck's own messages
proc bench {dir header netlist {params {}}} {
    lassign [run $dir [footer_deck "footer_sleep on [file tail $netlist]" $header $netlist $params]] status log
    if {$status || [llength [spice::errors $log]]} {
        return [list fails {*}[regexp -all -inline -line {footer_sleep: .*$} $log]]
    }
    figure $log
}

proc figure {log} {
    set found [regexp -all -inline -line {^mid_mv = (.*)$} $log]
    if {[llength $found] != 2} {
        error "mid_mv is printed [expr {[llength $found] / 2}] times"
    }
    spice::number [string trim [lindex $found 1]]
}

set standin_header ".temp 25\n.param vdd=1.2\n"

proc standin {name {params {}}} {
    set outcome [bench [workspace standin/[file rootname $name]] $::standin_header [file join $::cases $name] $params]
    expr {[lindex $outcome 0] eq "fails" ? $outcome : [format %.4g $outcome]}
}

# footer deck on stand-ins
foreach {index mid result} {1 0.0101 10.1 2 0.0099 9.9} {
    test sleep-1.$index "MID held at $mid V gives its figure in mV" -body {
        standin footer_standin.spice [list standin_mid $mid]
    } -result $result
}

test sleep-1.3 "a MID pulled low through a device that is always on is far below 10 mV" -body {
    standin footer_mid_shorted.spice
} -result 0.5938

test sleep-2.1 "a cell without a MID node fails with no figure" -body {
    standin footer_no_mid.spice
} -result {fails {footer_sleep: no voltage of MID in twg_ftrsw_1}}

# the outcome and the first line in which ngspice gives its reason
proc refused {name} {
    set outcome [standin $name]
    set log [spice::slurp [file join $::scratch standin [file rootname $name] run.log]]
    list $outcome [lindex [spice::errors $log] 0]
}

test sleep-2.2 "a garbled netlist fails with no figure" -body {
    refused footer_garbled.spice
} -result {fails {Error: Mismatch of .subckt ... .ends statements!}}

test sleep-2.3 "a netlist that is missing fails with no figure" -body {
    refused footer_nowhere.spice
} -match glob -result {fails {Error: Could not find include file */footer_nowhere.spice}}

test figure-1.1 "a figure that is not printed fails" -body {
    figure "Note: no figure"
} -returnCodes error -result "mid_mv is printed 0 times"

test figure-1.2 "a figure printed twice fails" -body {
    figure "mid_mv = 33.4\nmid_mv = 33.4"
} -returnCodes error -result "mid_mv is printed 2 times"

test figure-1.3 "a garbled figure fails" -body {
    figure "mid_mv = 33.4.1"
} -returnCodes error -result "spice: '33.4.1' is not a number"

# the schematic against a second calculation: each device of the stack on its
# own, MID swept, and the voltage at which the upper one passes as much
# current as the lower one draws
proc schematic {dir} {
    set path [file join $dir twg_ftrsw_1.spice]
    spice::spill $path [edge::netlist [spice::slurp [file join $::root cdl twg_ftrsw_1.cdl]]]
    return $path
}

# the stack's devices with MID split into the upper device's source and the
# lower device's drain, as extra ports
proc split_stack {netlist} {
    set lines {}
    foreach line [split [spice::slurp $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+twg_ftrsw_1\s} $line]} {
            set line "$line upper lower"
        } elseif {[regexp {^X\S*\s+(\S+)\s+\S+\s+(\S+)\s} $line -> drain source]} {
            if {$drain eq "VSSV" && $source eq "MID"} {
                regsub {^(X\S*\s+\S+\s+\S+\s+)MID} $line {\1upper} line
            } elseif {$drain eq "MID" && $source eq "VSS"} {
                regsub {^(X\S*\s+)MID} $line {\1lower} line
            } else {
                error "the stack holds a device from $drain to $source"
            }
        }
        lappend lines $line
    }
    join $lines \n
}

proc crossing_deck {header netlist} {
    join [list "* twg_ftrsw_1 stack, each device on its own" $header ".include $netlist" \
        ".options gmin=1e-18 abstol=1e-18" "vss vss 0 0" "vdd vdd 0 {vdd}" "vvssv vssv 0 {vdd}" "vsleep sleep 0 0" \
        "vmid mid 0 0" "vupper upper mid 0" "vlower lower mid 0" \
        "xdut sleep vssv vdd vss upper lower twg_ftrsw_1" \
        .control "set num_threads=1" "dc vmid 0 0.2 0.0002" \
        "let balance = i(vupper) + i(vlower)" "meas dc cross find v(mid) when balance=0" \
        "meas dc current find i(vupper) when balance=0" "let cross_mv = cross * 1000" \
        {echo "check cross_mv = $&cross_mv"} {echo "check current = $&current"} .endc .end] \n
}

proc corner_dir {name process vdd temp} {
    set dir [workspace $name]
    set header [spice::header $::kit $process $vdd $temp]
    spice::spill [file join $dir .spiceinit] [spice::spiceinit [spice::osdi_dir $header]]
    list $dir $header
}

set corners {tt tt 1.2 25 ss ss 1.08 125}

# the bench's figure and the crossing's voltage and current at each corner
proc comparison {} {
    set found {}
    foreach {corner process vdd temp} $::corners {
        lassign [corner_dir schematic/$corner $process $vdd $temp] dir header
        set netlist [schematic $dir]
        set figure [bench $dir $header $netlist]
        if {[lindex $figure 0] eq "fails"} {
            error "the footer deck failed at $corner, see [file join $dir run.log]"
        }
        set split [file join $dir split.spice]
        spice::spill $split [split_stack $netlist]
        set check [file join $dir check]
        file mkdir $check
        file copy [file join $dir .spiceinit] $check
        set cross [spice::run $check cross [crossing_deck $header $split] check {cross_mv current} \
            "twg_ftrsw_1 $corner stack crossing"]
        dict set found $corner [dict merge [dict create figure $figure] $cross]
    }
    return $found
}
set compared [comparison]

# the two agree within 10%, where a wrong probe, rail or gmin shunt would be a
# factor of 2 or more
test schematic-1.1 "mid_mv of the schematic is within 10% of the stack crossing at tt and ss, and above 10 mV" -body {
    lmap {corner values} $compared {
        list $corner [expr {abs([dict get $values figure] / [dict get $values cross_mv] - 1) <= 0.1}] \
            [expr {[dict get $values figure] >= 10}]
    }
} -result {{tt 1 1} {ss 1 1}}

# the characteriser on the schematic: a Liberty model of the footer at one corner
proc characterised {corner process vdd temp} {
    lassign [corner_dir char/$corner $process $vdd $temp] dir header
    set header_path [file join $dir header.spice]
    spice::spill $header_path $header
    set netlist [schematic $dir]
    set views [dict create ports [char::ports [spice::slurp $netlist] twg_ftrsw_1] netlist $netlist area 9.072]
    set settings [dict create name $corner vdd $vdd header $header_path]
    set keys {}
    set jobs {}
    foreach {key job} [char::plan twg_ftrsw_1 $views $settings $dir] {
        file mkdir [lindex $job 0]
        file copy -force [file join $dir .spiceinit] [lindex $job 0]
        lappend keys $key
        lappend jobs $job
    }
    set results [dict create]
    foreach key $keys values [spice::pool $jobs 1] {
        dict set results $key $values
    }
    char::reduce twg_ftrsw_1 $views $settings $results {}
}

# small-signal capacitance of SLEEP_B at 25 biases across the swing, VSSV at
# 0 V, averaged over the swing, in pF
proc ac_capacitance {corner process vdd temp} {
    lassign [corner_dir ac/$corner $process $vdd $temp] dir header
    set netlist [schematic $dir]
    set steps 24
    set lines [list "* twg_ftrsw_1 SLEEP_B by ac analysis" $header ".include $netlist" "vdd vdd 0 $vdd"]
    for {set step 0} {$step <= $steps} {incr step} {
        lappend lines "vs$step s$step 0 dc [expr {$vdd * $step / $steps}] ac 1" "x$step s$step 0 vdd 0 twg_ftrsw_1"
    }
    lappend lines .control "set num_threads=1" "ac lin 1 1e6 1e6"
    set names {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend lines "let c$step = -imag(i(vs$step)) / (2 * pi * 1e6)" "echo \"check c$step = \$&c$step\""
        lappend names c$step
    }
    lappend lines .endc .end
    set values [spice::run $dir ac [join $lines \n]\n check $names "twg_ftrsw_1 $corner ac capacitance"]
    set sum 0.0
    for {set step 0} {$step <= $steps} {incr step} {
        set weight [expr {$step == 0 || $step == $steps ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * [dict get $values c$step]}]
    }
    expr {$sum / $steps * 1e12}
}

# the off leakage against the crossing's current, which flows through both
# devices, and the pin capacitance against the ac analysis, each within 10%
test characterised-1.1 "the characteriser's off leakage and SLEEP_B capacitance of the schematic agree with second calculations" -body {
    lmap {corner process vdd temp} $corners {
        set model [characterised $corner $process $vdd $temp]
        set off [lindex [lsearch -inline -index 0 [dict get $model leakage] !SLEEP_B] 1]
        set crossing [expr {[dict get $compared $corner current] * $vdd * 1e12}]
        set capacitance [dict get $model pins SLEEP_B capacitance]
        list $corner [expr {abs($off / $crossing - 1) <= 0.1}] \
            [expr {abs($capacitance / [ac_capacitance $corner $process $vdd $temp] - 1) <= 0.1}]
    }
} -result {{tt 1 1} {ss 1 1}}

test split-1.1 "MID becomes the upper device's source and the lower device's drain" -body {
    set dir [workspace split]
    regexp -all -inline -line {^(?:\.SUBCKT|X).*$} [split_stack [schematic $dir]]
} -result {{.SUBCKT twg_ftrsw_1 SLEEP_B VSSV VDD VSS upper lower} {XMN0 VSSV SLEEP_B upper VSS sg13_hv_nmos m=1 w=360n l=450n ng=1} {XMN1 lower SLEEP_B VSS VSS sg13_hv_nmos m=1 w=360n l=450n ng=1}}

test split-2.1 "a stack with a device across MID and VSS the other way round fails" -body {
    set dir [workspace split_reversed]
    set path [file join $dir twg_ftrsw_1.spice]
    spice::spill $path ".SUBCKT twg_ftrsw_1 SLEEP_B VSSV VDD VSS\nXMN0 VSSV SLEEP_B MID VSS sg13_hv_nmos\nXMN1 VSS SLEEP_B MID VSS sg13_hv_nmos\n.ENDS\n"
    split_stack $path
} -returnCodes error -result "the stack holds a device from VSS to MID"

cleanupTests
