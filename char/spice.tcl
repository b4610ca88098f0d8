package require Tcl 8.6

# ngspice runner and parsers, shared by the characteriser and the study's benches

namespace eval spice {
    # ngspice's own word for a run it gave up on. An operating point whose gmin
    # stepping fails and whose source stepping then completes has converged;
    # once source stepping fails too, ngspice falls back to a transient that
    # can settle on a current of the wrong sign.
    variable fatal {timestep too small|simulation\(s\) aborted|singular matrix|no convergence|source stepping failed}

    # the kit's models for each process corner; resistors and capacitors stay
    # typical, as in signoff's own decks, because no corner here sets them
    variable libraries {
        cornerMOSlv.lib mos cornerMOShv.lib mos cornerRES.lib res
        cornerCAP.lib cap cornerDIO.lib dio
    }
    variable corner_names {
        tt {mos mos_tt res res_typ cap cap_typ dio dio_tt}
        ss {mos mos_ss res res_typ cap cap_typ dio dio_ss}
        ff {mos mos_ff res res_typ cap cap_typ dio dio_ff}
    }
}

# numbers
proc spice::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "spice: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {$value != $value || abs($value) == Inf} {
        error "spice: '$text' is not a finite number"
    }
    return $value
}

# a positive finite number, or an error in the caller's name
proc spice::positive {prefix what value} {
    if {[catch {number $value} number] || $number <= 0} {
        error "$prefix: $what '$value' is not a positive finite number"
    }
    return $number
}

proc spice::mean {prefix values} {
    if {![llength $values]} {
        error "$prefix: mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number $value]}]
    }
    return [expr {$sum / [llength $values]}]
}

# files
proc spice::slurp {path} {
    set file [open $path r]
    try {
        return [read $file]
    } finally {
        close $file
    }
}

proc spice::spill {path text} {
    set file [open $path w]
    try {
        puts -nonewline $file $text
    } finally {
        close $file
    }
}

# lines of a log that say a run failed
proc spice::errors {log} {
    variable fatal
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [regexp -nocase $fatal $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# the values of lines "PREFIX name = number", each of names exactly once
proc spice::results {log prefix names} {
    set values [dict create]
    foreach line [split $log \n] {
        if {![string match "$prefix *" $line]} {
            continue
        }
        if {![regexp "^[list $prefix] (\[a-z0-9_\]+) = (\\S+)\\s*\$" $line -> name text]} {
            error "spice: unreadable result line '$line'"
        }
        if {$name ni $names} {
            error "spice: unexpected result '$name'"
        }
        if {[dict exists $values $name]} {
            error "spice: result '$name' is printed twice"
        }
        if {[catch {number $text} value]} {
            error "spice: result '$name' is '$text', not a finite number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "spice: result '$name' is missing"
        }
    }
    return $values
}

# the last point of every vector of an ngspice raw file written as ASCII, by name
proc spice::raw_values {text} {
    set lines [split $text \n]
    set count {}
    set points {}
    set names {}
    set index 0
    while {$index < [llength $lines]} {
        set line [string trimright [lindex $lines $index]]
        incr index
        if {[regexp {^No\. Variables:\s*([0-9]+)$} $line -> count] || [regexp {^No\. Points:\s*([0-9]+)$} $line -> points]} {
            continue
        }
        if {$line eq "Variables:"} {
            if {$count eq {}} {
                error "spice: the raw file lists variables before their count"
            }
            for {set variable 0} {$variable < $count} {incr variable} {
                set fields [regexp -all -inline {\S+} [lindex $lines $index]]
                incr index
                if {[llength $fields] < 3 || [lindex $fields 0] ne $variable} {
                    error "spice: variable $variable of the raw file is '[join $fields]'"
                }
                lappend names [lindex $fields 1]
            }
        } elseif {$line eq "Values:"} {
            break
        }
    }
    if {![llength $names] || $points eq {} || $index >= [llength $lines]} {
        error "spice: the raw file has no variables, point count or values"
    }
    set tokens [regexp -all -inline {\S+} [join [lrange $lines $index end] " "]]
    if {$points < 1 || [llength $tokens] != $points * ($count + 1)} {
        error "spice: the raw file holds [llength $tokens] values for $points points of $count variables"
    }
    set last [expr {($points - 1) * ($count + 1)}]
    if {[lindex $tokens $last] ne $points - 1} {
        error "spice: the raw file's last point is numbered '[lindex $tokens $last]'"
    }
    set values [dict create]
    foreach name $names text [lrange $tokens [expr {$last + 1}] end] {
        if {[catch {number $text} value]} {
            error "spice: $name is '$text' in the raw file, not a number"
        }
        dict set values $name $value
    }
    return $values
}

# command lines

# PREFIX: options given as name value pairs over defaults; an option left
# empty is one that was not given
proc spice::options {prefix defaults argv} {
    if {[llength $argv] % 2} {
        error "$prefix: options must be name value pairs"
    }
    set options $defaults
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            error "$prefix: unknown option '$option', expected one of [dict keys $options]"
        }
        dict set options $option $value
    }
    dict for {option value} $options {
        if {$value eq {}} {
            error "$prefix: $option is not given"
        }
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "$prefix: -jobs '$jobs' is not a positive whole number of workers"
    }
    return $options
}

# a setting that signoff gives a bench in the environment
proc spice::setting {prefix name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$prefix: $name is not set, run this bench from signoff"
    }
    return $::env($name)
}

# headers
proc spice::supply {header} {
    if {![regexp -line {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $header -> vdd]} {
        error "spice: the header sets no .param vdd"
    }
    set value [number $vdd]
    if {$value <= 0} {
        error "spice: the header's vdd '$vdd' is not positive"
    }
    return $value
}

# the kit's compiled models sit beside its model folder
proc spice::osdi_dir {header} {
    if {![regexp -line {^\s*\.lib\s+(\S+cornerMOSlv\.lib)\s} $header -> library]} {
        error "spice: the header loads no cornerMOSlv.lib"
    }
    return [file join [file dirname [file dirname $library]] osdi]
}

proc spice::spiceinit {osdi} {
    set lines {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
    }
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi [file join $osdi $model.osdi]"
    }
    return [join $lines \n]\n
}

# model header of a corner: the kit's libraries, temperature and supply
proc spice::header {kit process vdd temp} {
    variable libraries
    variable corner_names
    if {![dict exists $corner_names $process]} {
        error "spice: unknown process corner '$process', expected one of [dict keys $corner_names]"
    }
    set models [file join $kit libs.tech ngspice models]
    if {![file isdirectory $models]} {
        error "spice: no ngspice models in $models"
    }
    if {[catch {number $vdd} value] || $value <= 0} {
        error "spice: supply '$vdd' is not a positive number"
    }
    if {[catch {number $temp}]} {
        error "spice: temperature '$temp' is not a number"
    }
    set names [dict get $corner_names $process]
    set lines [list "* models at $process, $vdd V, $temp C"]
    foreach {file kind} $libraries {
        lappend lines ".lib [file join $models $file] [dict get $names $kind]"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]\n
}

# one deck in its own folder: write it, run ngspice on one thread, and return
# the values printed as "PREFIX name = number"; context names the cell and run
proc spice::run {dir name text prefix names context} {
    file mkdir $dir
    spill [file join $dir $name.sp] $text
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    try {
        set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    } finally {
        cd $here
    }
    if {$failed} {
        error "$context: ngspice failed on [file join $dir $name.sp]: $message"
    }
    return [read_log $log $prefix $names $context]
}

proc spice::read_log {log prefix names context} {
    if {![file exists $log]} {
        error "$context: no ngspice log $log"
    }
    set output [slurp $log]
    set found [errors $output]
    if {[llength $found]} {
        error "$context: ngspice reported in $log: [join $found {; }]"
    }
    if {[catch {results $output $prefix $names} values]} {
        regsub {^spice: } $values {} values
        error "$context: $values, in $log"
    }
    return $values
}

# run jobs, each {dir name text prefix names context}, with at most workers
# ngspice processes at once; returns the values of each job in order
proc spice::pool {jobs workers} {
    if {![string is integer -strict $workers] || $workers < 1} {
        error "spice: worker count '$workers' is not a positive integer"
    }
    variable pending
    variable running 0
    variable status
    array unset status
    set pending {}
    set index 0
    foreach job $jobs {
        if {[llength $job] != 6} {
            error "spice: job '$job' is not dir, name, deck, prefix, names and context"
        }
        lassign $job dir name text
        file mkdir $dir
        spill [file join $dir $name.sp] $text
        lappend pending $index
        incr index
    }

    while {[llength $pending] || $running} {
        while {$running < $workers && [llength $pending]} {
            set index [lindex $pending 0]
            set pending [lrange $pending 1 end]
            start $index [lindex $jobs $index]
        }
        if {$running} {
            vwait ::spice::running
        }
    }

    set results {}
    set failures {}
    set index 0
    foreach job $jobs {
        lassign $job dir name - prefix names context
        if {$status($index) ne ""} {
            lappend failures "$context: ngspice failed on [file join $dir $name.sp]: $status($index)"
        } elseif {[catch {read_log [file join $dir $name.log] $prefix $names $context} values]} {
            lappend failures $values
        } else {
            lappend results $values
        }
        incr index
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $results
}

proc spice::start {index job} {
    variable running
    variable output
    variable status
    lassign $job dir name
    set here [pwd]
    cd $dir
    try {
        set failed [catch {open |[list ngspice -b $name.sp 2>@1] r} channel]
    } finally {
        cd $here
    }
    if {$failed} {
        set status($index) "could not start ngspice: $channel"
        return
    }
    incr running
    set output($index) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::spice::finish $index $channel [file join $dir $name.log]]
}

proc spice::finish {index channel log} {
    variable running
    variable status
    variable output
    append output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set status($index) $message
    } else {
        set status($index) ""
    }
    spill $log $output($index)
    unset output($index)
    incr running -1
}
