package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root char step_check.tcl]

proc case {name} {
    spice::slurp [file join $::cases $name]
}

set golden [step_check::entries [case char_golden.lib] twg_rdff_1]

# the golden library's tables rise from 0.08 ns of setup and -0.03 ns of
# hold of D rising at the smallest slews
test entries-1.1 "every setup and hold entry of the cell" -body {
    list [dict size $golden] [dict get $golden {setup_rising rise 0.0186 0.0186}] \
        [dict get $golden {hold_rising fall 2.5074 0.51636}]
} -result {64 0.08 0.27}

test entries-2.1 "a cell without constraints fails" -body {
    step_check::entries [case char_golden.lib] twg_hvinv_1
} -returnCodes error -result "step_check: twg_hvinv_1 has no setup or hold table"

test entries-2.2 "a garbled entry fails" -body {
    step_check::entries [string map {{"0.08, } {"0.08x, }} [case char_golden.lib]] twg_rdff_1
} -returnCodes error -result "liberty: rise_constraint holds '0.08x' in values, not a number"

test entries-2.3 "a timing group without its fall table fails" -body {
    regsub {fall_constraint \(CONSTRAINT_4x4\)} [case char_golden.lib] {fall_other (CONSTRAINT_4x4)} text
    step_check::entries $text twg_rdff_1
} -returnCodes error -result "step_check: D has 0 fall_constraint tables of setup_rising"

# moves in ps against the resolution: 2 * 0.331 ns / 512 = 1.293 ps at the smallest slews
proc moved {move} {
    set key {hold_rising rise 0.0186 0.0186}
    set second [dict replace $::golden $key [expr {[dict get $::golden $key] + $move * 1e-3}]]
    set rows [step_check::moves $::golden $second]
    set resolution [lindex [lsearch -inline -glob $rows "$key *"] 5]
    list [format %.3f $resolution] [llength [step_check::beyond $rows]]
}

test moves-1.1 "a move of one resolution either way passes" -body {
    list [moved 1.293] [moved -1.293]
} -result {{1.293 0} {1.293 0}}

test moves-1.2 "a move just past the resolution fails either way" -body {
    list [moved 1.296] [moved -1.296]
} -result {{1.293 1} {1.293 1}}

test moves-1.3 "no move passes" -body {
    moved 0
} -result {1.293 0}

test moves-1.4 "the resolution grows with the slews" -body {
    set rows [step_check::moves $golden $golden]
    lsort -unique -real [lmap row $rows {format %.2f [lindex $row 5]}]
} -result {1.29 2.91 4.53 5.34 6.96 9.39 11.01 13.45 17.50}

test moves-1.5 "entries over 1 ns may round by their sixth digit, no more" -body {
    set key {setup_rising fall 0.0186 0.0186}
    set first [dict replace $golden $key 1.50000]
    set rows [step_check::moves $first [dict replace $first $key [expr {1.50000 + 1.293e-3 + 1e-5}]]]
    set within [llength [step_check::beyond $rows]]
    set rows [step_check::moves $first [dict replace $first $key [expr {1.50000 + 1.293e-3 + 2e-5}]]]
    list $within [llength [step_check::beyond $rows]]
} -result {0 1}

test entries-2.4 "a second timing group of the same type fails" -body {
    set text [case char_golden.lib]
    set at [string first "timing_type : hold_rising;" $text]
    set start [string last "timing () \{" $text $at]
    set end [string first "\n      \}\n" $text $at]
    set group [string range $text $start [expr {$end + 7}]]
    step_check::entries [string replace $text $start $start "${group}\n      t"] twg_rdff_1
} -returnCodes error -result "step_check: twg_rdff_1 has a second hold_rising rise entry at 0.0186 ns and 0.0186 ns"

test main-2.1 "a missing committed Liberty fails before any run" -body {
    step_check::main [list -kit /none -corner tt -process tt -vdd 1.2 -temp 25 -name none \
        -committed [file join $::cases none.lib] -work [file join $::root build tests step_check]]
} -returnCodes error -match glob -result "couldn't open *none.lib*"

test main-2.2 "a garbled committed Liberty fails before any run" -body {
    set path [file join $::root build tests step_check garbled.lib]
    file mkdir [file dirname $path]
    spice::spill $path [string map {{"0.08, } {"0.08x, }} [case char_golden.lib]]
    step_check::main [list -kit /none -corner tt -process tt -vdd 1.2 -temp 25 -name none -committed $path \
        -work [file join $::root build tests step_check]]
} -returnCodes error -result "liberty: rise_constraint holds '0.08x' in values, not a number"

test moves-2.1 "libraries with different entries fail" -body {
    step_check::moves $golden [dict remove $golden {hold_rising rise 0.0186 0.0186}]
} -returnCodes error -result "step_check: the two libraries hold different setup and hold entries"

cleanupTests
