package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests lef]
source [file join $root layout twgate.tcl]

proc read_file {path} {
    set file [open $path]
    try {
        return [read $file]
    } finally {
        close $file
    }
}

# a case copied to a fresh folder, as Magic would have left it
proc magic_lef {case {name twg_hvinv_1}} {
    file delete -force $::scratch
    file mkdir $::scratch
    set path [file join $::scratch $name.lef]
    if {$case ne ""} {
        file copy [file join $::cases $case] $path
    }
    return $path
}

# error of the step and the files it left behind
proc refused {path name} {
    if {![catch {twg::finish_lef $path $name} message]} {
        return "accepted"
    }
    list $message [lsort [glob -nocomplain -tails -directory $::scratch *]]
}

proc antenna_lines {text} {
    regexp -all -inline -line {^\s*ANTENNA\S+ .*$} $text
}

# pin name to the trimmed lines of its block
proc lef_pins {text} {
    set pins {}
    set pin ""
    foreach line [split $text \n] {
        if {[regexp {^  PIN (\S+)$} $line -> pin]} {
            continue
        }
        if {$line eq "  END $pin"} {
            set pin ""
        } elseif {$pin ne ""} {
            dict lappend pins $pin [string trim $line]
        }
    }
    return $pins
}

# a whole macro
test finish-1.1 "only the header line and the antenna layers change" -body {
    set path [magic_lef lef_hvinv_1.lef]
    set before [read_file $path]
    twg::finish_lef $path twg_hvinv_1
    set expected [string map {
        "  NOWIREEXTENSIONATPIN ON ;\n" ""
        "0.402000 ;" "0.402000 LAYER Metal1 ;"
        "0.326400 ;" "0.326400 LAYER Metal1 ;"
    } [string trimright $before]]\n
    list [expr {[read_file $path] eq $expected}] [glob -tails -directory $scratch *]
} -result {1 twg_hvinv_1.lef}

test finish-1.2 "a pin on two metals gets an antenna line for each, in port order" -body {
    set path [magic_lef lef_two_metals.lef]
    twg::finish_lef $path twg_hvinv_1
    string trim [join [antenna_lines [read_file $path]] \n]
} -result {ANTENNAGATEAREA 0.402000 LAYER Metal1 ;
    ANTENNAGATEAREA 0.402000 LAYER Metal2 ;
    ANTENNADIFFAREA 0.326400 LAYER Metal2 ;
    ANTENNADIFFAREA 0.326400 LAYER Metal1 ;}

# the gated double-height flip-flop
test finish-3.1 "the flip-flop keeps its Metal2 VDD pin and both VSS ports, and only the antenna layers change" -body {
    set path [magic_lef lef_rdff_1.lef twg_rdff_1]
    set before [read_file $path]
    twg::finish_lef $path twg_rdff_1
    set text [read_file $path]
    set expected [regsub -all -line {^(\s*ANTENNA\S+ \S+) ;$} [string map {"  NOWIREEXTENSIONATPIN ON ;\n" ""} [string trimright $before]] {\1 LAYER Metal1 ;}]\n
    set pins [lef_pins $text]
    list [expr {$text eq $expected}] [llength [antenna_lines $text]] \
        [lsearch -all -inline -regexp [dict get $pins VDD] {^(SHAPE|LAYER)}] \
        [llength [lsearch -all [dict get $pins VSS] PORT]] [lsearch -inline [dict get $pins VSS] SHAPE*]
} -result {1 5 {{LAYER Metal1 ;} {LAYER Metal2 ;}} 2 {SHAPE ABUTMENT ;}}

test finish-3.2 "the flip-flop's LEF cut off in its second VSS port fails and is removed" -body {
    set path [magic_lef lef_rdff_1.lef twg_rdff_1]
    set lines [split [read_file $path] \n]
    set cut [lsearch -all $lines "    PORT"]
    set file [open $path w]
    puts $file [join [lrange $lines 0 [lindex $cut end]] \n]
    close $file
    refused $path twg_rdff_1
} -result {{twgate: LEF of twg_rdff_1: not a whole LEF file} {}}

test finish-3.3 "the flip-flop's LEF is refused for another cell's name" -body {
    refused [magic_lef lef_rdff_1.lef twg_rdff_2] twg_rdff_2
} -result {{twgate: LEF of twg_rdff_2: unexpected MACRO twg_rdff_1} {}}

# Magic output that must not be finished
test finish-2.1 "a missing file fails and leaves nothing" -body {
    refused [magic_lef ""] twg_hvinv_1
} -match glob -result {{twgate: LEF of twg_hvinv_1: *no such file*} {}}

test finish-2.2 "an empty file fails and is removed" -body {
    set path [magic_lef ""]
    close [open $path w]
    refused $path twg_hvinv_1
} -result {{twgate: LEF of twg_hvinv_1: not a whole LEF file} {}}

test finish-2.3 "a file cut off inside a pin fails and is removed" -body {
    refused [magic_lef lef_hvinv_1_truncated.lef] twg_hvinv_1
} -result {{twgate: LEF of twg_hvinv_1: not a whole LEF file} {}}

test finish-2.4 "a file without the macro fails and is removed" -body {
    set path [magic_lef ""]
    set file [open $path w]
    puts $file "VERSION 5.7 ;\nEND LIBRARY"
    close $file
    refused $path twg_hvinv_1
} -result {{twgate: LEF of twg_hvinv_1: no complete MACRO twg_hvinv_1} {}}

test finish-2.5 "a pin that never ends fails and is removed" -body {
    refused [magic_lef lef_hvinv_1_unclosed.lef] twg_hvinv_1
} -result {{twgate: LEF of twg_hvinv_1: PIN A ends as 'Y'} {}}

test finish-2.6 "another cell's macro fails and is removed" -body {
    refused [magic_lef lef_hvinv_1.lef twg_tiehi] twg_tiehi
} -result {{twgate: LEF of twg_tiehi: unexpected MACRO twg_hvinv_1} {}}

test finish-2.7 "GatPoly in a pin fails and the file is removed" -body {
    refused [magic_lef lef_hvinv_1_gatpoly.lef] twg_hvinv_1
} -result {{twgate: LEF of twg_hvinv_1: PIN A has a shape on GatPoly} {}}

test finish-2.8 "an antenna area on a pin without metal fails" -body {
    refused [magic_lef lef_antenna_no_metal.lef] twg_hvinv_1
} -result {{twgate: LEF of twg_hvinv_1: PIN A has ANTENNAGATEAREA but no metal} {}}

# the step inside twg::write, with Magic's commands stood in for
set written {}
proc port {args} {
    lappend ::written [list port {*}$args]
}
proc save {name} {
    lappend ::written [list save $name]
}
proc gds {command name} {
    lappend ::written [list gds $command $name]
}
proc lef {command name args} {
    lappend ::written [list lef $command $name {*}$args]
    if {$::lef_case ne ""} {
        file copy -force [file join $::cases $::lef_case] $name.lef
    }
}

test write-1.1 "the rails are marked and Magic's LEF is finished in place" -setup {
    magic_lef ""
    set twg::out(lef) $scratch
    set written {}
    set lef_case lef_hvinv_1.lef
} -body {
    twg::write twg_hvinv_1 lef
    set text [read_file [file join $scratch twg_hvinv_1.lef]]
    list $written [string match *NOWIRE* $text] [llength [antenna_lines $text]]
} -result {{{port VDD shape abutment} {port VSS shape abutment} {lef write twg_hvinv_1 -nomaster}} 0 2}

test write-1.2 "no LEF from Magic fails the write" -setup {
    magic_lef ""
    set twg::out(lef) $scratch
    set lef_case ""
} -body {
    list [catch {twg::write twg_hvinv_1 lef} message] $message [glob -nocomplain -tails -directory $scratch *]
} -match glob -result {1 {twgate: LEF of twg_hvinv_1: *} {}}

test write-1.3 "a garbled LEF from Magic fails the write and is removed" -setup {
    magic_lef ""
    set twg::out(lef) $scratch
    set lef_case lef_hvinv_1_truncated.lef
} -body {
    list [catch {twg::write twg_hvinv_1 lef} message] $message [glob -nocomplain -tails -directory $scratch *]
} -result {1 {twgate: LEF of twg_hvinv_1: not a whole LEF file} {}}

test write-1.5 "a gated cell marks its VDDV and VSS rails, not its VDD track" -setup {
    magic_lef "" twg_rdff_1
    set twg::out(lef) $scratch
    set written {}
    set lef_case lef_rdff_1.lef
} -body {
    twg::write twg_rdff_1 lef {VDDV VSS}
    list $written [llength [antenna_lines [read_file [file join $scratch twg_rdff_1.lef]]]]
} -result {{{port VDDV shape abutment} {port VSS shape abutment} {lef write twg_rdff_1 -nomaster}} 5}

test write-1.4 "a cell written without LEF keeps its ports as drawn" -setup {
    magic_lef ""
    foreach view {mag gds} {
        set twg::out($view) $scratch
    }
    set written {}
} -body {
    twg::write nand3_base {mag gds}
    set written
} -result {{save nand3_base} {gds write nand3_base}}

cleanupTests
