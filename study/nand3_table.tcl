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

    # equal on-resistance: the lv sleep transistor against the hv one at each
    # multiple of the base width
    variable reference sleep_lv
    variable multiples {1 sleep_hv 2 sleep2x_hv 4 sleep4x_hv 8 sleep8x_hv 16 sleep16x_hv}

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

# leakage sum and delay at tt and ss, and area, of each cell
proc table::gather {report values cells {names {leak_sum delay}}} {
    set figures [dict create]
    foreach cell $cells {
        foreach name $names {
            foreach corner {tt ss} {
                dict set figures $cell $name $corner [figure $report $values ${cell}_$name $corner]
            }
        }
        dict set figures $cell area [area $report $values $cell]
    }
    return $figures
}

proc table::measure {figures cell name {corner {}}} {
    set what "$name of nand3_$cell"
    if {$corner ne {}} {
        append what " at $corner"
    }
    if {![dict exists $figures $cell $name {*}$corner]} {
        error "nand3_table: no $what"
    }
    return [spice::positive nand3_table $what [dict get $figures $cell $name {*}$corner]]
}

# the narrowest hv sleep transistor whose ss delay is no worse than the lv
# one's, and the style chosen at that width: the lower leakage sum at tt,
# then the smaller area, and the one in front must leak no more at ss. The
# delay is the whole gate's, or that of the arcs through the header alone.
proc table::select {figures {delay delay}} {
    variable reference
    variable multiples

    foreach cell [list $reference {*}[dict values $multiples]] {
        foreach name [list leak_sum $delay] {
            foreach corner {tt ss} {
                measure $figures $cell $name $corner
            }
        }
        measure $figures $cell area
    }

    set limit [measure $figures $reference $delay ss]
    set width {}
    foreach multiple [lsort -integer [dict keys $multiples]] {
        if {[measure $figures [dict get $multiples $multiple] $delay ss] <= $limit} {
            set width $multiple
            break
        }
    }
    set result [dict create width $width cell {} front {} by {} style {}]
    if {$width eq {}} {
        return $result
    }
    set cell [dict get $multiples $width]
    dict set result cell $cell

    set styles [dict create lv $reference hv $cell]
    dict for {style name} $styles {
        set tt($style) [measure $figures $name leak_sum tt]
        set ss($style) [measure $figures $name leak_sum ss]
        set area($style) [measure $figures $name area]
    }
    if {$tt(hv) != $tt(lv)} {
        set front [expr {$tt(hv) < $tt(lv) ? "hv" : "lv"}]
        dict set result by leakage
    } elseif {$area(hv) != $area(lv)} {
        set front [expr {$area(hv) < $area(lv) ? "hv" : "lv"}]
        dict set result by area
    } else {
        return [dict set result by tie]
    }
    dict set result front $front
    set behind [expr {$front eq "hv" ? "lv" : "hv"}]
    if {$ss($front) <= $ss($behind)} {
        dict set result style $front
    }
    return $result
}

proc table::times {multiple} {
    expr {$multiple == 1 ? "the base width" : "$multiple times the base width"}
}

# the selection in words, from the result of select, with four digits so
# that close figures read apart
proc table::selection {figures result {delay delay}} {
    variable reference
    variable multiples
    set what [dict get {delay "ss delay" delay_y_rise "ss delay of Y rising"} $delay]
    set limit [format %.4g [measure $figures $reference $delay ss]]
    set widest [lindex [lsort -integer [dict keys $multiples]] end]
    dict with result {}
    if {$width eq {}} {
        return "No hv sleep transistor up to [times $widest] has an $what\
            no worse than that of nand3_$reference ($limit ps), so no width is\
            selected and neither style is chosen."
    }
    foreach {key cell_name} [list hv $cell lv $reference] {
        foreach {name figure} [list tt {leak_sum tt} ss {leak_sum ss} delay [list $delay ss] area area] {
            set shown($key,$name) [format %.4g [measure $figures $cell_name {*}$figure]]
        }
    }
    set text "The narrowest hv sleep transistor whose $what is no worse than\
        that of nand3_$reference ($limit ps) is nand3_$cell, at [times $width]\
        ($shown(hv,delay) ps). At that width the hv style leaks $shown(hv,tt) pW\
        at tt and $shown(hv,ss) pW at ss in $shown(hv,area) um2, against\
        $shown(lv,tt) pW and $shown(lv,ss) pW in $shown(lv,area) um2 for the lv\
        style."
    if {$by eq "tie"} {
        append text " Both styles leak the same at tt and take the same area,\
            so neither is chosen."
    } elseif {$style eq {} && $by eq "leakage"} {
        append text " The $front style leaks less at tt but more at ss, so\
            neither is chosen."
    } elseif {$style eq {}} {
        append text " Both styles leak the same at tt, and the $front style\
            takes less area but leaks more at ss, so neither is chosen."
    } elseif {$by eq "leakage"} {
        append text " The $style style leaks less at tt and no more at ss, so the\
            $style sleep transistor is chosen."
    } else {
        append text " Both styles leak the same at tt, and the $style style\
            takes less area and leaks no more at ss, so the $style sleep\
            transistor is chosen."
    }
    return $text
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
    variable reference
    variable multiples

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

    # equal on-resistance
    set figures [gather $report $values [list $reference {*}[dict values $multiples]] {leak_sum delay delay_y_rise}]
    set result [select $figures]
    set through_header [select $figures delay_y_rise]
    set wider [lrange [lsort -integer [dict keys $multiples]] 1 end]
    set rows {}
    foreach {multiple cell} [list 1 $reference {*}$multiples] {
        lappend rows [list nand3_$cell $multiple \
            {*}[lmap key {{leak_sum tt} {leak_sum ss} {delay tt} {delay ss} {delay_y_rise ss} area} {
                show [measure $figures $cell {*}$key]
            }]]
    }
    set resistance [list_table "Equal on-resistance" {22 10 11 11 11 11 12 12} \
        {Cell {Sleep width (x base)} {PD sum tt (pW)} {PD sum ss (pW)} {Delay tt (ps)} {Delay ss (ps)} {Y rising ss (ps)} {Area (um2)}} $rows]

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
    set heading "Equal on-resistance"
    lappend text $heading [string repeat - [string length $heading]] "" \
        "The hv sleep transistor is repeated with its header and footer at\
        [join [lrange $wider 0 end-1] {, }] and [lindex $wider end] times the base\
        width, drawn as parallel fingers of at most four times the base width.\
        The narrowest hv width whose ss delay is no worse than that of\
        nand3_$reference is compared with nand3_$reference. The style with the\
        lower PD sum at tt is chosen, provided that it leaks no more at ss, and\
        the smaller area breaks a tie. Figures are compared as the report gives\
        them. The rule is applied once to the worst delay of the gate and once\
        to the worst delay of Y rising, whose arcs pass through the header and\
        not the footer." "" $resistance "" \
        "Over the whole gate: [selection $figures $result]" "" \
        "Through the header: [selection $figures $through_header delay_y_rise]" ""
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

# sourced by the tests, run by make nand3-table
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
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
