package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study nand3.tcl]

set run [file join $root build signoff nand3 spec]
set work [file join $root build nand3_tolerance]
set limit 0.01

set options $nand3::leakage_options
set tighter {}
foreach option $options {
    lassign [split $option =] name value
    lappend tighter $name=[format %g [expr {$value / 10.0}]]
}

set folders [lsort [glob -nocomplain -type d -directory $run */*]]
if {![llength $folders]} {
    puts stderr "no bench folders under $run, run signoff on signoff/nand3.toml first"
    exit 1
}

# every bench and corner of the run, at the bench's tolerances and ten times tighter
set worst 0.0
set count 0
foreach folder $folders {
    set header [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    if {![file isfile $header] || ![file isfile $netlist]} {
        puts stderr "$folder lacks header.spice or cells.spice"
        exit 1
    }
    lassign [nand3::subckt [spice::slurp $netlist]] cell ports
    set vdd [spice::supply [spice::slurp $header]]
    set dir [file join $work [file tail [file dirname $folder]] [file tail $folder]]
    file mkdir $dir
    spice::spill [file join $dir .spiceinit] [spice::spiceinit [spice::osdi_dir [spice::slurp $header]]]

    set results {}
    foreach {name setting} [list plain $options tight $tighter] {
        lappend results [spice::run $dir $name \
            [nand3::leakage_deck $cell $ports $header $netlist $vdd $setting] nand3 [nand3::leakage_names] "$cell $name leakage"]
    }
    lassign $results plain tight
    set largest 0.0
    foreach name [nand3::leakage_names] {
        set change [expr {abs([dict get $tight $name] / [dict get $plain $name] - 1.0)}]
        set largest [expr {max($largest, $change)}]
        incr count
    }
    set worst [expr {max($worst, $largest)}]
    puts [format "%-16s %-3s largest change %.3g%%" [file tail [file dirname $folder]] [file tail $folder] [expr {$largest * 100}]]
}

puts [format "%d currents, %s against %s, largest change %.3g%% (limit %g%%)" \
    $count $options $tighter [expr {$worst * 100}] [expr {$limit * 100}]]
exit [expr {$worst > $limit}]
