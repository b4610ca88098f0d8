package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout twgate.tcl]
source [file join $root layout study.tcl]

# recording stand-ins for the Magic commands that draw
set drawn {}
namespace eval magic {}
foreach command {box paint label erase random load flatten property select port save gds lef magic::gencell} {
    proc $command args {
        lappend ::drawn [info level 0]
    }
}

proc refused {script} {
    set ::drawn {}
    if {![catch {uplevel 1 $script} message]} {
        return "accepted: $message"
    }
    if {[llength $::drawn]} {
        return "drew: $::drawn"
    }
    return $message
}

foreach dir {mag gds} {
    set twg::out($dir) [file join $root build tests unused $dir]
}
set ports {A Y VDD VSS}
set good {
    {sg13_lv_nmos Y A VSS}
    {sg13_lv_pmos Y A VDD}
}

test study-1.1 "a name outside nand3_<technique>_<oxide> fails" -body {
    refused {twg::study::cell nand3_base $ports $good}
} -match glob -result "*study cell name 'nand3_base' does not follow*"

test study-1.2 "an unknown device fails" -body {
    refused {twg::study::cell nand3_base_lv $ports {{sg13_xx_nmos Y A VSS} {sg13_lv_pmos Y A VDD}}}
} -match glob -result "*unknown device 'sg13_xx_nmos'*"

test study-1.3 "a device with three terminals fails" -body {
    refused {twg::study::cell nand3_base_lv $ports {{sg13_lv_nmos Y A} {sg13_lv_pmos Y A VDD}}}
} -match glob -result "*is not {type drain gate source ?multiple?}"

test study-1.8 "a device with a sixth field fails" -body {
    refused {twg::study::cell nand3_base_lv $ports {{sg13_lv_nmos Y A VSS 2 x} {sg13_lv_pmos Y A VDD}}}
} -match glob -result "*is not {type drain gate source ?multiple?}"

test study-1.4 "a port on no device fails" -body {
    refused {twg::study::cell nand3_base_lv {A B Y VDD VSS} $good}
} -match glob -result "*port B is on no device"

test study-1.5 "a cell without pMOS fails" -body {
    refused {twg::study::cell nand3_base_lv $ports {{sg13_lv_nmos Y A VSS}}}
} -match glob -result "*needs nMOS and pMOS devices"

test study-1.6 "a cell without nMOS fails" -body {
    refused {twg::study::cell nand3_base_lv $ports {{sg13_lv_pmos Y A VDD}}}
} -match glob -result "*needs nMOS and pMOS devices"

test study-1.7 "a good cell reaches the generator once a device" -setup {
    foreach dir {mag gds} {
        file mkdir $twg::out($dir)
    }
} -body {
    set ::drawn {}
    twg::study::cell nand3_base_lv $ports $good
    llength [lsearch -all -glob $::drawn magic::gencell*]
} -result 2

# widths of the wider sleep devices
proc gate_widths {name devices} {
    foreach dir {mag gds} {
        file mkdir $twg::out($dir)
    }
    set ::drawn {}
    twg::study::cell $name {A Y VDD VSS} $devices
    set widths {}
    foreach call [lsearch -all -inline -glob $::drawn magic::gencell*] {
        lappend widths [namespace tail [lindex $call 1]] [dict get [lrange $call 3 end] w]
    }
    return $widths
}

foreach {index multiple} {1 0 2 -2 3 two 4 1.5 5 {} 6 08} {
    test study-2.$index "a multiple of '$multiple' fails" -body {
        refused {twg::study::cell nand3_sleep2x_hv $ports [list \
            {sg13_lv_nmos Y A VSS} [list sg13_hv_pmos Y A VDD $multiple]]}
    } -match glob -result "*has multiple '$multiple', not a whole number of base widths from 1"
}

test study-2.7 "a name of 2 times with devices of 16 times fails" -body {
    refused {twg::study::cell nand3_sleep2x_hv $ports [list \
        {sg13_lv_nmos Y A VSS} {sg13_hv_pmos Y A VDD 16}]}
} -match glob -result "*study cell nand3_sleep2x_hv names 2 times the base width, but its devices are 16 times the base width"

test study-2.8 "a name without a multiple and a device of 2 times fails" -body {
    refused {twg::study::cell nand3_sleep_hv $ports [list \
        {sg13_lv_nmos Y A VSS} {sg13_hv_pmos Y A VDD 2}]}
} -match glob -result "*study cell nand3_sleep_hv names the base width, but its devices are 2 times the base width"

test study-2.9 "a name of 4 times with no wide device fails" -body {
    refused {twg::study::cell nand3_sleep4x_hv $ports [list \
        {sg13_lv_nmos Y A VSS} {sg13_hv_pmos Y A VDD}]}
} -match glob -result "*study cell nand3_sleep4x_hv names 4 times the base width, but its devices are all at the base width"

foreach {index name} {1 nand3_sleep0x_hv 2 nand3_sleep2_hv 3 nand3_sleepx2_hv 4 nand3_sleep2x} {
    test study-3.$index "the name $name fails" -body {
        refused {twg::study::cell $name $ports $good}
    } -match glob -result "*study cell name '$name' does not follow*"
}

foreach {index multiple sizes} {1 1 1 2 2 2 3 4 4 4 5 {4 1} 5 8 {4 4} 6 16 {4 4 4 4}} {
    test study-4.$index "$multiple base widths are fingers of $sizes" -body {
        twg::study::fingers $multiple
    } -result $sizes
}

test study-6.1 "the sleep transistor cell widens only its header and footer" -body {
    foreach dir {mag gds} {
        file mkdir $twg::out($dir)
    }
    set ::drawn {}
    twg::study::sleep_transistor nand3_sleep4x_hv hv 4
    set widths {}
    foreach call [lsearch -all -inline -glob $::drawn magic::gencell*] {
        lappend widths [list [namespace tail [lindex $call 1]] [dict get [lrange $call 3 end] w]]
    }
    lsort -unique $widths
} -result {{sg13_hv_nmos 2.96} {sg13_hv_pmos 4.48} {sg13_lv_nmos 0.74} {sg13_lv_pmos 1.12}}

test study-5.1 "without a multiple every device has its base width" -body {
    gate_widths nand3_sleep_hv {{sg13_hv_nmos Y A VSS} {sg13_hv_pmos Y A VDD}}
} -result {sg13_hv_nmos 0.74 sg13_hv_pmos 1.12}

test study-5.2 "twice the base width is one finger" -body {
    gate_widths nand3_sleep2x_hv {{sg13_hv_nmos Y A VSS 2} {sg13_hv_pmos Y A VDD 2}}
} -result {sg13_hv_nmos 1.48 sg13_hv_pmos 2.24}

test study-5.3 "four times the base width is one finger" -body {
    gate_widths nand3_sleep4x_hv {{sg13_hv_nmos Y A VSS 4} {sg13_hv_pmos Y A VDD 4}}
} -result {sg13_hv_nmos 2.96 sg13_hv_pmos 4.48}

test study-5.4 "sixteen times the base width is four fingers of four" -body {
    gate_widths nand3_sleep16x_hv {{sg13_lv_nmos Y A VSS} {sg13_hv_pmos Y A VDD 16}}
} -result {sg13_lv_nmos 0.74 sg13_hv_pmos 4.48 sg13_hv_pmos 4.48 sg13_hv_pmos 4.48 sg13_hv_pmos 4.48}

test study-5.5 "three times the base width lands on the grid" -body {
    gate_widths nand3_sleep3x_hv {{sg13_hv_nmos Y A VSS 3} {sg13_lv_pmos Y A VDD}}
} -result {sg13_hv_nmos 2.22 sg13_lv_pmos 1.12}

cleanupTests
