package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests rdff_hold]
source [file join $root benches rdff_hold.tcl]

proc case {name} {
    file join $::cases $name
}

proc rounded {figures} {
    dict map {name value} $figures {format %.2f $value}
}

# margin: the entry plus 5% or 2 ps, whichever is larger, less the simulated hold
test figures-1.1 "5% of a -100 ps entry: a hold of -95.01 ps passes" -body {
    dict get [rounded [hold::figures -95.01e-12 -100e-12]] margin_ps
} -result 0.01

test figures-1.2 "5% of a -100 ps entry: a hold of -94.99 ps fails" -body {
    dict get [rounded [hold::figures -94.99e-12 -100e-12]] margin_ps
} -result -0.01

test figures-1.3 "2 ps over 5% of a -10 ps entry: a hold of -8.01 ps passes" -body {
    dict get [rounded [hold::figures -8.01e-12 -10e-12]] margin_ps
} -result 0.01

test figures-1.4 "2 ps over 5% of a -10 ps entry: a hold of -7.99 ps fails" -body {
    dict get [rounded [hold::figures -7.99e-12 -10e-12]] margin_ps
} -result -0.01

test figures-1.5 "a positive entry takes 5% of its size" -body {
    rounded [hold::figures 104e-12 100e-12]
} -result {hold_ps 104.00 table_ps 100.00 margin_ps 1.00}

test figures-1.6 "a hold of -122.4 ps against an entry of -136.0 ps" -body {
    dict get [rounded [hold::figures -122.4e-12 -136.0e-12]] margin_ps
} -result -6.80

# one case: Q falls from 1.2 V and must end within 12 mV of 0 V, swing back
# at most 120 mV past 0.6 V, and be at most 10% slower than the reference
proc verdict {t g e {reference 5e-10}} {
    hold::verdict case [dict create t $t g $g e $e] 1e-8 $reference 1.2
}

test verdict-1.1 "a clean fall 10% slower than the reference passes" -body {
    lindex [verdict 1.055e-8 0.05 0.0] 0
} -result 1

test verdict-1.2 "just past 10% slower fails" -body {
    lindex [verdict 1.05501e-8 0.05 0.0] 0
} -result 0

test verdict-1.3 "Q at 11.9 mV at the end passes, at 12.1 mV fails" -body {
    list [lindex [verdict 1.05e-8 0.05 0.0119] 0] [lindex [verdict 1.05e-8 0.05 0.0121] 0]
} -result {1 0}

test verdict-1.4 "a swing back to 0.719 V passes, to 0.721 V fails" -body {
    list [lindex [verdict 1.05e-8 0.719 0.0] 0] [lindex [verdict 1.05e-8 0.721 0.0] 0]
} -result {1 0}

test verdict-1.5 "a crossing before the edge fails" -body {
    lindex [verdict 0.99e-8 0.05 0.0] 0
} -result 0

test verdict-1.6 "no reference takes the case's own delay" -body {
    lassign [verdict 1.05e-8 0.05 0.0 {}] pass delay
    list $pass [format %.3g $delay]
} -result {1 5e-10}

test verdict-2.1 "a garbled result fails" -body {
    hold::verdict case {t 1.05e-8x g 0.05 e 0} 1e-8 5e-10 1.2
} -returnCodes error -result "spice: '1.05e-8x' is not a number"

test verdict-2.2 "a missing result fails" -body {
    hold::verdict case {t 1.05e-8 e 0} 1e-8 5e-10 1.2
} -returnCodes error -result "hold: case has no result g"

# bisection against a cell that keeps the old value from a threshold on,
# with a delay of 500 ps, and 600 ps where it is within 50 ps of the
# threshold, so that the pushout moves the hold 50 ps above the threshold
proc threshold_run {threshold offset reference} {
    set delay [expr {$offset - $threshold < 50e-12 ? 600e-12 : 500e-12}]
    if {$reference eq {}} {
        set reference $delay
    }
    list [expr {$offset >= $threshold && $delay <= 1.1 * $reference}] $delay
}

test bisect-1.1 "the passing end lies at most 1/512 of the bracket above the pushout's point" -body {
    set bracket [expr {2 * [hold::reach]}]
    set found [hold::bisect {threshold_run -136e-12}]
    list [expr {$found >= -86e-12}] [expr {$found - -86e-12 <= $bracket / 512}]
} -result {1 1}

test bisect-1.2 "a threshold of +136 ps is found as well" -body {
    set found [hold::bisect {threshold_run 136e-12}]
    list [expr {$found >= 186e-12}] [expr {$found - 186e-12 <= 2 * [hold::reach] / 512}]
} -result {1 1}

test bisect-2.1 "a cell that fails at the far end fails" -body {
    hold::bisect {threshold_run 5e-9}
} -returnCodes error -result "hold: the cell fails at an offset of 1.161 ns, the far end of its bracket"

test bisect-2.2 "a cell that passes at the near end fails" -body {
    hold::bisect {threshold_run -5e-9}
} -returnCodes error -result "hold: the cell passes at an offset of -1.161 ns, the near end of its bracket"

# the Liberty entry of the corner
test table-1.1 "the entry of the library at the corner's supply and temperature, in either order" -body {
    set paths [list [case hold_tt.lib] [case hold_ss.lib]]
    lmap {paths vdd temp} [list $paths 1.08 125 [lreverse $paths] 1.08 125 $paths 1.2 25] {
        format %.4g [hold::table_entry $paths $vdd $temp]
    }
} -result {-1.36e-10 -1.36e-10 -9.52e-11}

test table-2.1 "no library at the corner fails" -body {
    hold::table_entry [list [case hold_tt.lib]] 1.08 125
} -returnCodes error -result "hold: 0 of 1 Liberty files are at 1.08 V and 125 C, not one"

test table-2.2 "two libraries at the corner fail" -body {
    hold::table_entry [list [case hold_ss.lib] [case hold_ss_copy.lib]] 1.08 125
} -returnCodes error -result "hold: 2 of 2 Liberty files are at 1.08 V and 125 C, not one"

test table-2.3 "a garbled entry fails" -body {
    hold::table_entry [list [case hold_garbled.lib]] 1.08 125
} -returnCodes error -result "liberty: rise_constraint holds '-0.13x' in values, not a number"

test table-2.4 "a cell without the hold table fails" -body {
    hold::table_entry [list [case hold_no_table.lib]] 1.08 125
} -returnCodes error -match glob -result "hold: */hold_no_table.lib has 0 hold_rising groups of D against CLK in twg_rdff_1"

# the deck
test ports-1.1 "ports are taken in the netlist's order" -body {
    hold::netlist_ports ".subckt twg_rdff_1 Q D CLK SAVE RESTORE VDDV VDD VSS\n.ends\n"
} -result {Q D CLK SAVE RESTORE VDDV VDD VSS}

test ports-2.1 "a netlist without the cell fails" -body {
    hold::netlist_ports ".subckt twg_hvinv_1 A Y VDD VSS\n.ends\n"
} -returnCodes error -result "hold: the netlist holds no subcircuit twg_rdff_1"

test ports-2.2 "a missing port fails" -body {
    hold::netlist_ports ".subckt twg_rdff_1 D CLK SAVE Q VDDV VDD VSS\n.ends\n"
} -returnCodes error -result "hold: twg_rdff_1 has ports 'D CLK SAVE Q VDDV VDD VSS', expected D, CLK, SAVE, RESTORE, Q, VDDV, VDD, VSS"

test wave-1.1 "each edge a ramp centred on its half point" -body {
    hold::wave vd d 1 {2e-9 0 5e-9 1} 1e-9 1.2
} -result {vd d 0 pwl(0 1.2 1.5e-09 1.2 2.5e-09 0 4.5e-09 0 5.5e-09 1.2 1 1.2)}

test deck-1.1 "the history: CLK at 1, 4.8 and 12.4 ns, D falling at 4.8 ns and rising the offset after the last CLK edge" -body {
    lassign [hold::deck h.spice n.spice {D CLK SAVE RESTORE Q VDDV VDD VSS} 1.08 -136e-12] text clock
    regexp -line {^vd d 0 pwl\((.*)\)$} $text -> data
    regexp -line {^vclk clk 0 pwl\((.*)\)$} $text -> clk
    set halves {}
    foreach {name points} [list D $data CLK $clk] {
        set edges {}
        foreach {a b} [lrange $points 2 end-2] {
            lappend edges $a
        }
        foreach {start stop} $edges {
            lappend halves $name [format %.4g [expr {($start + $stop) * 1e9 / 2}]]
        }
    }
    list [format %.4g [expr {$clock * 1e9}]] $halves [regexp -line {^x1 d clk 0 0 q vdd vdd 0 twg_rdff_1$} $text]
} -result {12.4 {D 4.8 D 12.26 CLK 1 CLK 4.8 CLK 12.4} 1}

# the bench as signoff runs it
proc bench {settings} {
    set saved {}
    dict for {name value} $settings {
        lappend saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        if {$value eq {}} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        set status [catch {exec [info nameofexecutable] [file join $::root benches rdff_hold.tcl] 2>@1} output]
        regsub {\n?child process exited abnormally$} $output {} output
        list $status $output
    } finally {
        foreach {name value} $saved {
            if {[llength $value]} {
                set ::env($name) [lindex $value 0]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

test main-2.1 "outside signoff it fails" -body {
    bench {SIGNOFF_DIR {}}
} -result {1 {hold: SIGNOFF_DIR is not set, run this bench from signoff}}

test main-2.2 "a netlist without the cell fails" -setup {
    file mkdir $scratch
    set header [file join $scratch header.spice]
    spice::spill $header "* no models\n.param vdd=1.08\n"
} -body {
    bench [list SIGNOFF_DIR $scratch SIGNOFF_HEADER $header SIGNOFF_NETLIST [case header_four.spice] \
        SIGNOFF_TEMP 125 SIGNOFF_CORNER ss]
} -result {1 {hold: the netlist holds no subcircuit twg_rdff_1}}

test main-2.3 "a missing netlist fails" -body {
    bench [list SIGNOFF_DIR $scratch SIGNOFF_HEADER [file join $scratch header.spice] \
        SIGNOFF_NETLIST [file join $scratch none.spice] SIGNOFF_TEMP 125 SIGNOFF_CORNER ss]
} -match glob -result {1 {hold: no file */none.spice}}

cleanupTests
