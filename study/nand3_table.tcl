package require Tcl 8.6
package require json
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study nand3.tcl]

namespace eval table {
    variable cells {
        base_lv base_hv stack_lv stack_hv sleep_lv sleep_hv
        sleepystack_lv sleepystack_hv keeper_lv keeper_hv
    }
    variable corners {tt ss ff}

    # Table 2 of the survey: PD in nW, delay in ps, PDP in aJ
    variable survey {
        base {Conventional 54.06 144.01 7.79}
        stack {Stacking 30.35 220.72 6.70}
        sleep {MTCMOS 21.21 342.23 7.26}
        sleepystack {{Sleepy stack} 17.49 361.19 6.32}
        keeper {{Sleepy keeper} 27.33 338.37 9.25}
    }
}

proc table::slurp {path} {
    if {![file isfile $path]} {
        error "nand3_table: no file $path"
    }
    spice::slurp $path
}

proc table::report {path} {
    set text [slurp $path]
    if {[catch {json::json2dict $text} report]} {
        error "nand3_table: $path is not a readable report: $report"
    }
    foreach key {version name verdict not_run figures checks} {
        if {[catch {dict exists $report $key} found] || !$found} {
            error "nand3_table: $path has no '$key'"
        }
    }
    if {![dict exists $report checks spec]} {
        error "nand3_table: $path has no spec check"
    }
    return $report
}

# per corner values of each row from spec/values.csv
proc table::values {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "nand3_table: $path does not start with the values header"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "nand3_table: $path line $number is unreadable: $line"
        }
        lassign $fields row where value
        if {[catch {spice::number $value} value]} {
            error "nand3_table: $path line $number: $value"
        }
        dict set values $row $where $value
    }
    return $values
}

proc table::figure {report values row where} {
    if {![dict exists [dict get $report figures] spec.$row]} {
        error "nand3_table: the report has no figure spec.$row"
    }
    if {![dict exists $values $row $where]} {
        error "nand3_table: the values have no $row at $where"
    }
    return [dict get $values $row $where]
}

proc table::area {report values cell} {
    set row ${cell}_area
    if {![dict exists $values $row]} {
        error "nand3_table: the values have no $row"
    }
    if {[dict size [dict get $values $row]] != 1} {
        error "nand3_table: $row has more than one value"
    }
    set where [lindex [dict keys [dict get $values $row]] 0]
    return [figure $report $values $row $where]
}

# three significant digits without an exponent where that reads well
proc table::show {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.0f $value]
    } elseif {$magnitude >= 10} {
        return [format %.1f $value]
    } elseif {$magnitude >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

proc table::list_table {title widths header rows} {
    set lines [list ".. list-table:: $title" \
        "   :header-rows: 1" \
        "   :widths: [join $widths]" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc table::write {report_path output} {
    variable cells
    variable corners
    variable survey

    set report [report $report_path]
    set values [values [file join [file dirname $report_path] spec values.csv]]

    set base_ss [figure $report $values base_lv_delay ss]
    if {$base_ss <= 0} {
        error "nand3_table: base_lv delay at ss is $base_ss ps"
    }

    # corner tables
    set sections {}
    foreach corner $corners {
        set rows {}
        foreach cell $cells {
            set argmin [figure $report $values ${cell}_argmin $corner]
            set ties [figure $report $values ${cell}_argmin_ties $corner]
            if {$argmin != round($argmin) || $ties != round($ties) || $ties < 1} {
                error "nand3_table: $cell at $corner has argmin $argmin with $ties ties"
            }
            set vector [nand3::bits [expr {int($argmin)}]]
            if {$ties > 1} {
                append vector " ([expr {int($ties)}] tied)"
            }
            lappend rows [list nand3_$cell \
                [show [figure $report $values ${cell}_leak_sum $corner]] \
                [show [figure $report $values ${cell}_leak_mean $corner]] \
                $vector \
                [show [figure $report $values ${cell}_delay $corner]] \
                [show [figure $report $values ${cell}_pdp $corner]]]
        }
        lappend sections [list $corner [list_table "Corner $corner" {26 14 14 14 14 14} \
            {Cell {PD sum (pW)} {PD mean (pW)} {Argmin ABC} {Delay (ps)} {PDP (zJ)}} $rows]]
    }

    # delay penalty and area
    set rows {}
    foreach cell $cells {
        set ratio [expr {[figure $report $values ${cell}_delay ss] / $base_ss}]
        lappend rows [list nand3_$cell [format %.2f $ratio] [show [area $report $values $cell]]]
    }
    set penalty [list_table "Delay penalty and area" {40 30 30} \
        {Cell {Delay at ss / base lv at ss} {Area (um2)}} $rows]

    set rows {}
    foreach {style entry} $survey {
        lassign $entry method pd delay pdp
        lappend rows [list $method "nand3_${style}_lv, nand3_${style}_hv" $pd $delay $pdp]
    }
    set context [list_table "Survey values, 16 nm (context only)" {20 32 16 16 16} \
        {Method {Study cells} {PD (nW)} {Delay (ps)} {PDP (aJ)}} $rows]

    # document
    set not_run [dict get $report not_run]
    set run "signoff [dict get $report version] on configuration [dict get $report name],\
        verdict [dict get $report verdict]"
    if {[llength $not_run]} {
        append run " (not run: [join $not_run {, }])"
    }
    set title "NAND3 switch style study results"
    set text [list \
        $title [string repeat = [string length $title]] "" \
        "This file is generated by ``study/nand3_table.tcl`` from the report of\
        $run." "" \
        "Every figure is taken from the extracted cells. PD is the leakage power\
        summed over the eight input vectors with the sleep devices off, and the\
        mean is that sum over eight. The argmin vector is given as the bits of\
        A, B and C, and a tie counts the vectors whose leakage lies within\
        [expr {$nand3::resolution * 100}]% of the least. Delay is the worst 50% to 50% delay\
        over the six arcs in which one input toggles with the other two high, with\
        the sleep devices on, a 50 ps input ramp and a 5 fF load. PDP is PD times\
        that delay." ""]

    foreach section $sections {
        lassign $section corner body
        set heading "Corner $corner"
        lappend text $heading [string repeat - [string length $heading]] "" $body ""
    }
    set heading "Delay penalty and area"
    lappend text $heading [string repeat - [string length $heading]] "" \
        "The delay ratio compares each cell at ss with nand3_base_lv at ss. The\
        area is the drawn bounding box." "" $penalty ""
    set heading "Survey context"
    lappend text $heading [string repeat - [string length $heading]] "" \
        "The survey \"A survey of leakage reduction techniques in CMOS digital\
        circuits for nanoscale regime\" (section 5, Table 2) simulated its NAND3\
        gates on a 16 nm predictive model at 0.9 V and room temperature. Its values\
        are shown for context only and are not compared with the figures above.\
        Note that its PD is in nW and its PDP in aJ." "" $context "" \
        ".. include:: nand3_decision.rst"

    set text [join $text \n]\n
    set temporary $output.part
    file mkdir [file dirname $output]
    set file [open $temporary w]
    try {
        puts -nonewline $file $text
    } finally {
        close $file
    }
    file rename -force $temporary $output
}

set report_path [file join $root build signoff nand3 report.json]
set output [file join $root doc study nand3.rst]
if {[llength $argv] > 2} {
    puts stderr "usage: tclsh study/nand3_table.tcl ?report.json? ?output.rst?"
    exit 2
}
if {[llength $argv] >= 1} {
    set report_path [lindex $argv 0]
}
if {[llength $argv] == 2} {
    set output [lindex $argv 1]
}
if {[catch {table::write $report_path $output} message]} {
    puts stderr $message
    exit 1
}
