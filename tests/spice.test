package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests spice]
source [file join $root char spice.tcl]

proc case {name} {
    spice::slurp [file join $::cases $name]
}

proc workspace {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

set leakage_names [lmap index {0 1 2 3 4 5 6 7} {string cat leak_v $index _a}]
set delay_names {}
foreach arc {a_rise a_fall b_rise b_fall c_rise c_fall} {
    lappend delay_names delay_${arc}_s
}
foreach input {a b c} {
    lappend delay_names y_${input}_start_v y_${input}_middle_v y_${input}_end_v
}

# numbers
foreach {index text value} {1 1.5 1.5  2 -3e-12 -3e-12  3 4.81079E-11 4.81079e-11  4 .5 0.5  5 7 7.0} {
    test number-1.$index "'$text' is read" -body {
        spice::number $text
    } -result $value
}

foreach {index text} {1 {} 2 1.2.3 3 nan 4 inf 5 1e999 6 0x10 7 1,5 8 {1 2}} {
    test number-2.$index "'$text' is not a finite number" -body {
        spice::number $text
    } -returnCodes error -match glob -result "spice: '$text' is not a*number"
}

# ngspice results
test results-1.1 "every leakage result is read" -body {
    set values [spice::results [case nand3_leakage.log] nand3 $leakage_names]
    list [dict size $values] [dict get $values leak_v0_a] [dict get $values leak_v7_a]
} -result {8 4.8e-11 1.35e-10}

test results-1.2 "a garbled result line fails" -body {
    spice::results [case nand3_leakage_garbled.log] nand3 $leakage_names
} -returnCodes error -result "spice: result 'leak_v5_a' is '2.94E-11.3', not a finite number"

test results-1.3 "a missing result fails" -body {
    spice::results [case nand3_delay_missing.log] nand3 $delay_names
} -returnCodes error -result "spice: result 'delay_b_fall_s' is missing"

test results-1.4 "a failed measurement leaves an unreadable line" -body {
    spice::results [case nand3_delay_failed.log] nand3 $delay_names
} -returnCodes error -result "spice: unreadable result line 'nand3 delay_c_fall_s = '"

test results-1.5 "a result printed twice fails" -body {
    spice::results "nand3 leak_v0_a = 1e-12\nnand3 leak_v0_a = 1e-12" nand3 leak_v0_a
} -returnCodes error -result "spice: result 'leak_v0_a' is printed twice"

test results-1.6 "an unexpected result fails" -body {
    spice::results "nand3 leak_v8_a = 1e-12" nand3 $leakage_names
} -returnCodes error -result "spice: unexpected result 'leak_v8_a'"

test results-1.7 "an empty log fails" -body {
    spice::results {} nand3 $leakage_names
} -returnCodes error -result "spice: result 'leak_v0_a' is missing"

test errors-1.1 "a clean log has no errors" -body {
    spice::errors [case nand3_delay.log]
} -result {}

test errors-1.2 "errors of a failed measurement are found" -body {
    llength [spice::errors [case nand3_delay_failed.log]]
} -result 2

test errors-1.3 "a stalled transient is found" -body {
    spice::errors "doAnalyses: TRAN:  Timestep too small; time = 1e-10"
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1e-10}}

# headers
test supply-1.1 "vdd from the header" -body {
    spice::supply [case nand3_header.spice]
} -result 1.2

test supply-1.2 "a header without vdd fails" -body {
    spice::supply "* tt\n.temp 25"
} -returnCodes error -result "spice: the header sets no .param vdd"

test osdi-1.1 "compiled models beside the kit's models" -body {
    spice::osdi_dir [case nand3_header.spice]
} -result /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi

test osdi-1.2 "a header without the lv models fails" -body {
    spice::osdi_dir "* tt\n.param vdd=1.2"
} -returnCodes error -result "spice: the header loads no cornerMOSlv.lib"

# command lines
set defaults [dict create -jobs 1 -out {} -work build]

test options-1.1 "given options replace the defaults" -body {
    spice::options tool $defaults {-out a.lib -jobs 2}
} -result {-jobs 2 -out a.lib -work build}

test options-1.2 "an odd count of words fails" -body {
    spice::options tool $defaults {-out}
} -returnCodes error -result "tool: options must be name value pairs"

test options-1.3 "an unknown option fails" -body {
    spice::options tool $defaults {-out a.lib -seed 1}
} -returnCodes error -result "tool: unknown option '-seed', expected one of -jobs -out -work"

test options-1.4 "an option left empty fails" -body {
    spice::options tool $defaults {-jobs 2}
} -returnCodes error -result "tool: -out is not given"

test options-1.5 "one worker is the least" -body {
    dict get [spice::options tool $defaults {-out a.lib -jobs 1}] -jobs
} -result 1

test options-1.6 "no workers fails" -body {
    spice::options tool $defaults {-out a.lib -jobs 0}
} -returnCodes error -result "tool: -jobs '0' is not a positive whole number of workers"

test options-1.7 "a count that is not whole fails" -body {
    spice::options tool $defaults {-out a.lib -jobs 1.5}
} -returnCodes error -result "tool: -jobs '1.5' is not a positive whole number of workers"

test errors-2.1 "gmin stepping that fails before source stepping completes is no error" -body {
    spice::errors "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nNote: Source stepping completed\nnand3 leak_v0_a = 7.75E-15"
} -result {}

test errors-2.2 "source stepping that fails is an error, as is the transient that follows" -body {
    spice::errors "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\nError: Transient op failed, timestep too small"
} -result {{Warning: source stepping failed} {Error: Transient op failed, timestep too small}}

test setting-1.1 "a setting that signoff gave is returned" -body {
    set ::env(TWG_TEST_SETTING) /run/dir
    try {
        spice::setting hold TWG_TEST_SETTING
    } finally {
        unset ::env(TWG_TEST_SETTING)
    }
} -result /run/dir

test setting-2.1 "a missing setting fails in the bench's name" -body {
    unset -nocomplain ::env(TWG_TEST_SETTING)
    spice::setting header TWG_TEST_SETTING
} -returnCodes error -result "header: TWG_TEST_SETTING is not set, run this bench from signoff"

test setting-2.2 "an empty setting fails" -body {
    set ::env(TWG_TEST_SETTING) ""
    try {
        spice::setting nand3 TWG_TEST_SETTING
    } finally {
        unset ::env(TWG_TEST_SETTING)
    }
} -returnCodes error -result "nand3: TWG_TEST_SETTING is not set, run this bench from signoff"

cleanupTests
