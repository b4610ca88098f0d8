package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char liberty.tcl]

namespace eval specify {}

# the delay entry of a table: index_1 at slew, index_2 at load, in ns
proc specify::entry {table slew load} {
    lassign $table index_1 index_2 values
    set row [lsearch -exact -real $index_1 $slew]
    set column [lsearch -exact -real $index_2 $load]
    if {$row < 0} {
        error "specify: the table has no slew index $slew ns, only $index_1"
    }
    if {$column < 0} {
        error "specify: the table has no load index $load pF, only $index_2"
    }
    return [lindex $values [expr {$row * [llength $index_2] + $column}]]
}

# the entry of a constraint table at a data slew (index_1) and a clock slew (index_2), in ns
proc specify::constraint {table data_slew clock_slew} {
    lassign $table index_1 index_2 values
    set row [lsearch -exact -real $index_1 $data_slew]
    set column [lsearch -exact -real $index_2 $clock_slew]
    if {$row < 0 || $column < 0} {
        error "specify: the constraint table has no entry at data slew $data_slew ns and clock slew $clock_slew ns, only $index_1 by $index_2"
    }
    return [lindex $values [expr {$row * [llength $index_2] + $column}]]
}

# the one table of a kind in a timing group, read
proc specify::only {name related pin timing kind} {
    set tables [liberty::groups $timing $kind]
    if {[llength $tables] != 1} {
        error "specify: $name $related to $pin has [llength $tables] $kind tables"
    }
    liberty::read_table [lindex $tables 0]
}

# specify lines of every cell in Liberty text, as a dict by cell: a path for
# each delay arc, an edge-sensitive one from a clock, and a $setuphold for
# each data edge with the cell's notifier
proc specify::paths {text slew load {constraint_slew 0.0186}} {
    set library [liberty::parse $text]
    if {[llength $library] != 1 || [lindex $library 0 1] ne "library"} {
        error "specify: the Liberty text is not one library group"
    }
    set cells [dict create]
    foreach cell [liberty::groups [lindex $library 0 3] cell] {
        lassign $cell - - name body
        set name [lindex $name 0]
        set next {}
        foreach ff [liberty::groups $body ff] {
            set next [liberty::attribute [lindex $ff 3] next_state {}]
        }
        set lines {}
        set checks {}
        foreach pin [liberty::groups $body pin] {
            set output [lindex $pin 2 0]
            set limits [dict create]
            foreach timing [liberty::groups [lindex $pin 3] timing] {
                set timing_body [lindex $timing 3]
                set related [liberty::attribute $timing_body related_pin]
                set type [liberty::attribute $timing_body timing_type combinational]
                switch -- $type {
                    combinational - rising_edge {
                        set delays {}
                        foreach kind {cell_rise cell_fall} {
                            lappend delays [format %.3f [entry [only $name $related $output $timing_body $kind] $slew $load]]
                        }
                        if {$type eq "combinational"} {
                            lappend lines "        ($related => $output) = ([join $delays {, }]);"
                        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $next]} {
                            lappend lines "        (posedge $related => ($output : $next)) = ([join $delays {, }]);"
                        } else {
                            lappend lines "        (posedge $related => $output) = ([join $delays {, }]);"
                        }
                    }
                    setup_rising - hold_rising {
                        foreach edge {rise fall} {
                            dict set limits $related $edge $type [format %.3f \
                                [constraint [only $name $related $output $timing_body ${edge}_constraint] $constraint_slew $constraint_slew]]
                        }
                    }
                    default {
                        error "specify: $name $related to $output is a $type arc, which the rule does not cover"
                    }
                }
            }
            dict for {related edges} $limits {
                dict for {edge types} $edges {
                    if {![dict exists $types setup_rising] || ![dict exists $types hold_rising]} {
                        error "specify: $name $output has [dict keys $types] against $related on its $edge, not both setup and hold"
                    }
                    set word [expr {$edge eq "rise" ? "posedge" : "negedge"}]
                    lappend checks "        \$setuphold (posedge $related, $word $output, [dict get $types setup_rising], [dict get $types hold_rising], notifier);"
                }
            }
        }
        dict set cells $name [concat $lines $checks]
    }
    return $cells
}

# a hand-written model with its specify block replaced by lines, or given one
# before endmodule; a cell without paths keeps no specify block
proc specify::model {verilog cell lines source} {
    set count [regexp -all -line {^\s*module\s} $verilog]
    if {$count != 1} {
        error "specify: the model of $cell holds $count modules"
    }
    if {![regexp -line "^\\s*module\\s+$cell\\M" $verilog]} {
        error "specify: the model of $cell does not define module $cell"
    }
    if {![regexp -line {^\s*endmodule\M} $verilog]} {
        error "specify: the model of $cell has no endmodule"
    }
    set text $verilog
    set begin [regexp -all -line {^\s*specify\s*$} $text]
    set end [regexp -all -line {^\s*endspecify\s*$} $text]
    if {$begin != $end || $begin > 1} {
        error "specify: the model of $cell has $begin specify and $end endspecify lines"
    }
    regsub {\n[ \t]*// timing, generated[^\n]*\n} $text "\n" text
    regsub {\n[ \t]*specify[ \t]*\n.*?\n[ \t]*endspecify[ \t]*\n} $text "\n" text
    if {[regexp -all -line {^\s*(end)?specify\s*$} $text]} {
        error "specify: the specify block of $cell could not be replaced"
    }
    regsub {\n(?:[ \t]*\n)+(endmodule)} $text "\n\\1" text
    if {![llength $lines]} {
        return $text
    }
    if {[llength [lsearch -all -glob $lines {*notifier*}]] && ![regexp -line {^\s*reg\s+notifier\s*;} $text]} {
        error "specify: the model of $cell has no reg notifier, which its timing checks set"
    }
    set block [join [list "    // timing, generated by char/specify.tcl from $source" "    specify" {*}$lines "    endspecify"] \n]
    if {![regsub {\n(endmodule)} $text "\n\n$block\n\\1" text]} {
        error "specify: the model of $cell has no endmodule"
    }
    return $text
}

proc specify::main {argv} {
    if {[llength $argv] < 3} {
        error "specify: usage: specify.tcl LIBERTY OUT_DIR MODEL ..."
    }
    set models [lassign $argv liberty out]
    set paths [paths [spice::slurp $liberty] \
        [lindex $char::slews $char::specify_slew] [lindex $char::loads $char::specify_load] \
        [lindex $char::constraint_slews $char::specify_constraint]]
    file mkdir $out
    foreach path $models {
        set cell [file rootname [file tail $path]]
        if {![dict exists $paths $cell]} {
            error "specify: $cell is not a cell of $liberty"
        }
        set text [model [spice::slurp $path] $cell [dict get $paths $cell] [file tail $liberty]]
        spice::spill [file join $out [file tail $path]] $text
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {specify::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
