package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]
source [file join $root char specify.tcl]

namespace eval kit_table {
    variable corners {
        tt twgate_typ_1p20V_25C sg13g2_stdcell_typ_1p20V_25C
        ss twgate_slow_1p08V_125C sg13g2_stdcell_slow_1p08V_125C
    }
    variable pairs {twg_hvinv_1 sg13g2_inv_1 twg_tiehi sg13g2_tiehi twg_tielo sg13g2_tielo}
    variable headers {twg_hdrsw_1 twg_hdrsw_4}
    variable flops {twg_rdff_1 sg13g2_dfrbpq_1}
    variable processes {tt {tt 1.2 25} ss {ss 1.08 125}}

    # the sleep driver on the SLEEP pins of every header in the routed block.
    # The wiring allowance (pF) is about 100 um of Metal2 at the technology
    # LEF's 0.093 fF/um, where the block's own SLEEP net has about 11 um.
    variable driver twg_slpdrv_4
    variable block block/twg_demo.v
    variable wiring 0.010
}

proc kit_table::cells {path} {
    set library [liberty::parse [spice::slurp $path]]
    set cells [dict create]
    foreach group [liberty::groups [lindex $library 0 3] cell] {
        dict set cells [lindex $group 2 0] [lindex $group 3]
    }
    return $cells
}

# delay and slew of the only arc of an inverter at the specify rule's point, in ps
proc kit_table::arc {body slew load} {
    set timing [lindex [liberty::groups [liberty::named $body pin Y] timing] 0 3]
    set figures {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set tables [liberty::groups $timing $kind]
        if {[llength $tables] != 1} {
            error "kit_table: [llength $tables] $kind tables"
        }
        lappend figures $kind [expr {[specify::entry [liberty::read_table [lindex $tables 0]] $slew $load] * 1e3}]
    }
    return $figures
}

# the timing group of a pin of one type and related pin
proc kit_table::timing {body pin type related} {
    foreach group [liberty::groups [liberty::named $body pin $pin] timing] {
        set timing [lindex $group 3]
        if {[liberty::attribute $timing timing_type combinational] eq $type
                && [liberty::attribute $timing related_pin] eq $related} {
            return $timing
        }
    }
    error "kit_table: pin $pin has no $type arc from $related"
}

# clock to Q of a flip-flop at the specify rule's point, in ps
proc kit_table::clock_arc {body slew load} {
    set timing [timing $body Q rising_edge CLK]
    set figures {}
    foreach kind {cell_rise cell_fall} {
        set tables [liberty::groups $timing $kind]
        if {[llength $tables] != 1} {
            error "kit_table: [llength $tables] $kind tables from CLK"
        }
        lappend figures $kind [expr {[specify::entry [liberty::read_table [lindex $tables 0]] $slew $load] * 1e3}]
    }
    return $figures
}

# setup or hold of an edge of D at one slew of D and CLK, in ps
proc kit_table::constraint {body type edge slew} {
    set tables [liberty::groups [timing $body D $type CLK] ${edge}_constraint]
    if {[llength $tables] != 1} {
        error "kit_table: [llength $tables] ${edge}_constraint tables of $type"
    }
    expr {[specify::constraint [liberty::read_table [lindex $tables 0]] $slew $slew] * 1e3}
}

# leakage in pW of a retention cell with its primary supply at 0 V, the
# worse of its two stored values, from an ngspice run on its netlist
proc kit_table::sleep {kit netlists cell corner work} {
    variable processes
    lassign [dict get $processes $corner] process vdd temp
    set views [char::views $::root $cell $netlists]
    set header [spice::header $kit $process $vdd $temp]
    set dir [file normalize [file join $work $cell $corner]]
    file delete -force $dir
    file mkdir $dir
    spice::spill [file join $dir header.spice] $header
    spice::spill [file join $dir .spiceinit] [spice::spiceinit [spice::osdi_dir $header]]
    lassign [char::sleep_deck $cell [dict get $views ports] [dict get $views inputs] [dict get $char::cells $cell] \
        $vdd [file join $dir header.spice] [dict get $views netlist]] text names
    set context "$cell $corner sleep"
    sleep_figure $context [spice::run $dir sleep $text char $names $context]
}

# the worse of the two stored values' sleep power, in pW
proc kit_table::sleep_figure {context values} {
    expr {max([char::settled_power $context $values sleep1], [char::settled_power $context $values sleep2]) * 1e12}
}

# instances of each of cells in a Verilog netlist, by cell
proc kit_table::instances {text cells} {
    set counts [dict create]
    foreach cell $cells {
        set count [regexp -all -line "^\\s*$cell\\s+\\S+\\s*\\(" $text]
        if {$count} {
            dict set counts $cell $count
        }
    }
    if {![dict size $counts]} {
        error "kit_table: the netlist holds no instance of $cells"
    }
    return $counts
}

# a table's entry at one of its slews and a load within its loads, linear
# between the two loads around it as a timer reads it
proc kit_table::at_load {table slew load} {
    lassign $table index_1 index_2 values
    set row [lsearch -exact -real $index_1 $slew]
    if {$row < 0} {
        error "kit_table: the table has no slew index $slew ns, only $index_1"
    }
    set columns [llength $index_2]
    if {$columns < 2 || $load < [lindex $index_2 0] || $load > [lindex $index_2 end]} {
        error "kit_table: a load of $load pF lies outside the table's loads $index_2"
    }
    for {set column 1} {$column < $columns - 1 && [lindex $index_2 $column] < $load} {incr column} {}
    set low [lindex $index_2 $column-1]
    set high [lindex $index_2 $column]
    set first [lindex $values [expr {$row * $columns + $column - 1}]]
    set second [lindex $values [expr {$row * $columns + $column}]]
    expr {$first + ($second - $first) * ($load - $low) / ($high - $low)}
}

# the driver's arc at the load of the headers' SLEEP pins and the wiring, from
# the cells of one Liberty file: the load in fF, delays and slews in ps, and the
# least max_transition of those pins in ps, which the slower slew must keep
proc kit_table::sleep_drive {cells driver counts wiring slew} {
    foreach cell [list $driver {*}[dict keys $counts]] {
        if {![dict exists $cells $cell]} {
            error "kit_table: the Liberty holds no cell $cell"
        }
    }
    set capacitance 0.0
    set bound {}
    dict for {cell count} $counts {
        set pin [liberty::named [dict get $cells $cell] pin SLEEP]
        set capacitance [expr {$capacitance + $count * [liberty::attribute $pin capacitance]}]
        set limit [liberty::attribute $pin max_transition]
        if {$bound eq {} || $limit < $bound} {
            set bound $limit
        }
    }
    set load [expr {$capacitance + $wiring}]
    set body [dict get $cells $driver]
    set timing [timing $body X combinational A]
    set figures [dict create capacitance [expr {$capacitance * 1e3}] wiring [expr {$wiring * 1e3}] \
        load [expr {$load * 1e3}] bound [expr {$bound * 1e3}]]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set tables [liberty::groups $timing $kind]
        if {[llength $tables] != 1} {
            error "kit_table: $driver has [llength $tables] $kind tables"
        }
        dict set figures $kind [expr {[at_load [liberty::read_table [lindex $tables 0]] $slew $load] * 1e3}]
    }
    set slower [expr {max([dict get $figures rise_transition], [dict get $figures fall_transition])}]
    if {$slower > $bound * 1e3} {
        error [format "kit_table: %s drives %.1f fF with a %.1f ps slew, past the SLEEP pins' max_transition of %.1f ps" \
            $driver [expr {$load * 1e3}] $slower [expr {$bound * 1e3}]]
    }
    return $figures
}

# clock to Q of the slower edge over the kit's slower edge
proc kit_table::ratio {ours theirs} {
    expr {double(max([dict get $ours cell_rise], [dict get $ours cell_fall]))
        / max([dict get $theirs cell_rise], [dict get $theirs cell_fall])}
}

proc kit_table::rows {table} {
    set lines {}
    foreach row $table {
        lappend lines "   * - [lindex $row 0]"
        foreach cell [lrange $row 1 end] {
            lappend lines "     - $cell"
        }
    }
    return $lines
}

proc kit_table::main {kit netlists work} {
    variable corners
    variable pairs
    variable headers
    variable flops
    variable driver
    variable block
    variable wiring
    set slew [lindex $char::slews $char::specify_slew]
    set load [lindex $char::loads $char::specify_load]
    set ours [dict create]
    set theirs [dict create]
    foreach {corner name kit_name} $corners {
        dict set ours $corner [cells [file join $::root lib $name.lib]]
        dict set theirs $corner [cells [file join $kit libs.ref sg13g2_stdcell lib $kit_name.lib]]
    }

    set lines [list ".. generated by char/kit_table.tcl (make kit-table) from lib/*.lib, $block, the kit's" \
        "   sg13g2_stdcell Liberty and ngspice runs on [file join $netlists [lindex $flops 0].spice]; do not edit" ""]
    lappend lines ".. list-table:: ``twg_hvinv_1`` against ``sg13g2_inv_1``, arcs at [format %g [expr {$slew * 1e3}]] ps and [format %g [expr {$load * 1e3}]] fF" \
        "   :header-rows: 1" "" "   * - Figure" "     - ``twg_hvinv_1`` tt" "     - ``sg13g2_inv_1`` tt" \
        "     - ``twg_hvinv_1`` ss" "     - ``sg13g2_inv_1`` ss"
    set table {}
    foreach {label key} {
        "area (µm²)" area "input capacitance (fF)" capacitance "leakage, mean of states (pW)" leakage
        "delay, Y rising (ps)" cell_rise "delay, Y falling (ps)" cell_fall
        "slew, Y rising (ps)" rise_transition "slew, Y falling (ps)" fall_transition
        "largest load (fF)" max_capacitance
    } {
        set row [list $label]
        foreach corner {tt ss} {
            foreach {side cell} [list ours twg_hvinv_1 theirs sg13g2_inv_1] {
                set body [dict get [set $side] $corner $cell]
                switch $key {
                    area {set value [format %.3f [liberty::attribute $body area]]}
                    capacitance {set value [format %.2f [expr {[liberty::attribute [liberty::named $body pin A] capacitance] * 1e3}]]}
                    leakage {set value [format %.4g [liberty::attribute $body cell_leakage_power]]}
                    max_capacitance {set value [format %.1f [expr {[liberty::attribute [liberty::named $body pin Y] max_capacitance] * 1e3}]]}
                    default {set value [format %.1f [dict get [arc $body $slew $load] $key]]}
                }
                lappend row $value
            }
        }
        lappend table $row
    }
    lappend lines {*}[rows $table] ""

    lappend lines ".. list-table:: Tie cells, leakage (pW)" "   :header-rows: 1" "" \
        "   * - twgate cell" "     - tt" "     - ss" "     - kit cell" "     - tt" "     - ss"
    set table {}
    foreach {cell kit_cell} [lrange $pairs 2 end] {
        set row [list "``$cell``"]
        foreach corner {tt ss} vdd {1.2 1.08} {
            lappend row [bounded [liberty::attribute [dict get $ours $corner $cell] cell_leakage_power] $vdd]
        }
        lappend row "``$kit_cell``"
        foreach corner {tt ss} {
            lappend row [format %.4g [liberty::attribute [dict get $theirs $corner $kit_cell] cell_leakage_power]]
        }
        lappend table $row
    }
    lappend lines {*}[rows $table] ""

    lappend lines ".. list-table:: Header switches" "   :header-rows: 1" "" "   * - Cell" \
        "     - gate width (µm)" "     - area (µm²)" "     - width per area (µm/µm²)" \
        "     - SLEEP capacitance tt (fF)" "     - off leakage tt (pW)" "     - off leakage ss (pW)" \
        "     - on leakage tt (pW)"
    set table {}
    foreach cell $headers {
        set width [gate_width [file join $::root cdl $cell.cdl]]
        set tt [dict get $ours tt $cell]
        set area [liberty::attribute $tt area]
        lappend table [list "``$cell``" [format %.2f $width] [format %.3f $area] [format %.3f [expr {$width / $area}]] \
            [format %.2f [expr {[liberty::attribute [liberty::named $tt pin SLEEP] capacitance] * 1e3}]] \
            [format %.3g [liberty::leakage_when $tt SLEEP]] \
            [format %.3g [liberty::leakage_when [dict get $ours ss $cell] SLEEP]] \
            [bounded [liberty::leakage_when $tt !SLEEP] 1.2 $char::on_switch_resolution]]
    }
    lappend lines {*}[rows $table] ""

    set counts [instances [spice::slurp [file join $::root $block]] $headers]
    set drive [dict create]
    foreach corner {tt ss} {
        dict set drive $corner [sleep_drive [dict get $ours $corner] $driver $counts $wiring $slew]
    }
    set names [join [lmap {cell count} $counts {format "%d ``%s``" $count $cell}] ", "]
    lappend lines ".. list-table:: ``$driver`` driving the SLEEP pins of the routed block's headers ($names) with a wiring allowance, input slew [format %g [expr {$slew * 1e3}]] ps" \
        "   :header-rows: 1" "" "   * - Figure" "     - tt" "     - ss"
    set table {}
    foreach {label key form} {
        "SLEEP capacitance (fF)" capacitance %.2f "wiring allowance (fF)" wiring %.1f "load (fF)" load %.2f
        "delay, X rising (ps)" cell_rise %.1f "delay, X falling (ps)" cell_fall %.1f
        "slew, X rising (ps)" rise_transition %.1f "slew, X falling (ps)" fall_transition %.1f
        "SLEEP max_transition (ps)" bound %.1f
    } {
        lappend table [list $label {*}[lmap corner {tt ss} {format $form [dict get $drive $corner $key]}]]
    }
    lappend lines {*}[rows $table] ""

    lassign $flops flop kit_flop
    set constraint_slew [lindex $char::constraint_slews $char::specify_constraint]
    lappend lines ".. list-table:: ``$flop`` against ``$kit_flop``, clock to Q at [format %g [expr {$slew * 1e3}]] ps and [format %g [expr {$load * 1e3}]] fF, setup and hold at [format %g [expr {$constraint_slew * 1e3}]] ps on D and CLK" \
        "   :header-rows: 1" "" "   * - Figure" "     - ``$flop`` tt" "     - ``$kit_flop`` tt" \
        "     - ``$flop`` ss" "     - ``$kit_flop`` ss"
    set figures [dict create]
    set arcs [dict create]
    foreach corner {tt ss} {
        foreach side {ours theirs} cell $flops {
            set body [dict get [set $side] $corner $cell]
            set arc [clock_arc $body $slew $load]
            dict set arcs $corner $side $arc
            set entry [dict create area [format %.3f [liberty::attribute $body area]] \
                cell_rise [format %.1f [dict get $arc cell_rise]] cell_fall [format %.1f [dict get $arc cell_fall]]]
            foreach type {setup_rising hold_rising} {
                foreach edge {rise fall} {
                    dict set entry $type$edge [format %.1f [constraint $body $type $edge $constraint_slew]]
                }
            }
            foreach pin {D CLK} {
                dict set entry $pin [format %.2f [expr {[liberty::attribute [liberty::named $body pin $pin] capacitance] * 1e3}]]
            }
            set leakage [liberty::attribute $body cell_leakage_power]
            dict set entry leakage [format %.4g $leakage]
            if {$side eq "ours"} {
                dict set entry sleep [format %.2g [sleep $kit $netlists $cell $corner $work]]
            } else {
                dict set entry sleep [format %.4g $leakage]
            }
            dict set figures $corner $side $entry
        }
        dict set figures $corner ours ratio [format %.2f [ratio [dict get $arcs $corner ours] [dict get $arcs $corner theirs]]]
        dict set figures $corner theirs ratio 1
    }
    set table {}
    foreach {label key} {
        "area (µm²)" area "clock to Q, Q rising (ps)" cell_rise "clock to Q, Q falling (ps)" cell_fall
        "clock to Q, slower edge over the kit's" ratio
        "setup, D rising (ps)" setup_risingrise "setup, D falling (ps)" setup_risingfall
        "hold, D rising (ps)" hold_risingrise "hold, D falling (ps)" hold_risingfall
        "D capacitance (fF)" D "CLK capacitance (fF)" CLK
        "leakage, supplies on, mean of states (pW)" leakage "leakage in sleep (pW)" sleep
    } {
        set row [list $label]
        foreach corner {tt ss} {
            foreach side {ours theirs} {
                lappend row [dict get $figures $corner $side $key]
            }
        }
        lappend table $row
    }
    lappend lines {*}[rows $table]
    return [join $lines \n]\n
}

# a leakage in pW, or the characteriser's bound where the current was below it
proc kit_table::bounded {value vdd {resolution {}}} {
    if {$resolution eq {}} {
        set resolution $char::resolution
    }
    set bound [expr {$resolution * $vdd * 1e12}]
    if {$value <= $bound * 1.0001} {
        return "below [format %.2g $bound]"
    }
    return [format %.3g $value]
}

# total gate width of a schematic's MOS devices, m times w, in um
proc kit_table::gate_width {path} {
    set total 0.0
    foreach line [split [spice::slurp $path] \n] {
        if {![regexp -nocase {^\s*M\S*\s} $line]} {
            continue
        }
        if {![regexp {\mw=([0-9.]+)n\M} $line -> width]} {
            error "kit_table: no width in nm in '$line'"
        }
        set count 1
        regexp {\mm=([0-9]+)\M} $line -> count
        set total [expr {$total + $count * $width / 1000.0}]
    }
    return $total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: kit_table.tcl KIT_FOLDER NETLIST_FOLDER WORK_FOLDER OUT"
        exit 1
    }
    if {[catch {
        lassign $argv kit netlists work out
        spice::spill $out.part [kit_table::main $kit $netlists $work]
        file rename -force $out.part $out
    } message]} {
        puts stderr $message
        exit 1
    }
}
