package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]

namespace eval step_check {}

# every setup and hold entry of a cell, keyed {type edge data_slew clock_slew}, in ns
proc step_check::entries {text cell} {
    set library [lindex [liberty::parse $text] 0 3]
    set entries [dict create]
    foreach pin [liberty::groups [liberty::named $library cell $cell] pin] {
        foreach group [liberty::groups [lindex $pin 3] timing] {
            set timing [lindex $group 3]
            set type [liberty::attribute $timing timing_type combinational]
            if {$type ni {setup_rising hold_rising}} {
                continue
            }
            foreach edge {rise fall} {
                set tables [liberty::groups $timing ${edge}_constraint]
                if {[llength $tables] != 1} {
                    error "step_check: [lindex $pin 2 0] has [llength $tables] ${edge}_constraint tables of $type"
                }
                lassign [liberty::read_table [lindex $tables 0]] index_1 index_2 values
                set index 0
                foreach data_slew $index_1 {
                    foreach clock_slew $index_2 {
                        set key [list $type $edge $data_slew $clock_slew]
                        if {[dict exists $entries $key]} {
                            error "step_check: $cell has a second $type $edge entry at $data_slew ns and $clock_slew ns"
                        }
                        dict set entries $key [lindex $values $index]
                        incr index
                    }
                }
            }
        }
    }
    if {![dict size $entries]} {
        error "step_check: $cell has no setup or hold table"
    }
    return $entries
}

# each entry's move from the first library to the second, beside the
# bisection's resolution at its point and the rounding of Liberty's six
# digits, all in ps; every entry of one must be in the other
proc step_check::moves {first second} {
    variable ::char::bisection_steps
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        error "step_check: the two libraries hold different setup and hold entries"
    }
    set rows {}
    dict for {key value} $first {
        lassign $key type edge data_slew clock_slew
        lassign [char::bracket $data_slew $clock_slew] low high
        set resolution [expr {($high - $low) / (1 << $bisection_steps) * 1e12}]
        set other [dict get $second $key]
        lappend rows [list {*}$key [expr {($other - $value) * 1e3}] $resolution \
            [expr {1e-2 * max(abs($value), abs($other))}]]
    }
    return $rows
}

# the rows whose move exceeds the resolution
proc step_check::beyond {rows} {
    lmap row $rows {
        lassign $row type edge data_slew clock_slew move resolution rounding
        if {abs($move) <= $resolution + $rounding} {
            continue
        }
        set row
    }
}

proc step_check::main {argv} {
    set options [spice::options step_check [dict create -jobs 1 -kit {} -corner {} -process {} -vdd {} -temp {} \
        -name {} -committed {} -work build/step_check -cell twg_rdff_1] $argv]
    set cell [dict get $options -cell]
    set corner [dict get $options -corner]
    set work [file join [dict get $options -work] $corner]
    set out [file join $work [dict get $options -name].lib]
    set committed [entries [spice::slurp [dict get $options -committed]] $cell]

    set char::constraint_step [expr {$char::constraint_step / 2}]
    char::main [list -jobs [dict get $options -jobs] -kit [dict get $options -kit] -corner $corner \
        -process [dict get $options -process] -vdd [dict get $options -vdd] -temp [dict get $options -temp] \
        -name [dict get $options -name] -out $out -cells $cell -work [file join $work char]]

    set rows [moves $committed [entries [spice::slurp $out] $cell]]
    set largest [lindex $rows 0]
    set moved 0
    foreach row $rows {
        set move [expr {abs([lindex $row 4])}]
        if {$move > 1e-3} {
            incr moved
        }
        if {$move > abs([lindex $largest 4])} {
            set largest $row
        }
    }
    puts [format "step_check: %s %s, step %.3g ps: %d of %d entries moved, the largest by %.2f ps (%s %s at %s ns on D and %s ns on CLK, resolution %.2f ps)" \
        $cell $corner [expr {$char::constraint_step * 1e12}] $moved [llength $rows] [lindex $largest 4] \
        {*}[lrange $largest 0 3] [lindex $largest 5]]
    set beyond [beyond $rows]
    foreach row $beyond {
        puts [format "step_check: %s %s at %s ns on D and %s ns on CLK moved %.2f ps, more than its resolution of %.2f ps" {*}[lrange $row 0 5]]
    }
    if {[llength $beyond]} {
        error "step_check: [llength $beyond] entries moved by more than the bisection's resolution"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {step_check::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
