package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study nand3.tcl]

proc main {} {
    set dir [spice::setting nand3 SIGNOFF_DIR]
    set header_path [spice::setting nand3 SIGNOFF_HEADER]
    set netlist_path [spice::setting nand3 SIGNOFF_NETLIST]
    set header [spice::slurp $header_path]
    lassign [nand3::subckt [spice::slurp $netlist_path]] cell ports

    set vdd [spice::supply $header]
    if {[info exists ::env(SIGNOFF_VDD)] && [spice::number $::env(SIGNOFF_VDD)] != $vdd} {
        error "nand3: SIGNOFF_VDD $::env(SIGNOFF_VDD) differs from the header's vdd $vdd"
    }
    spice::spill [file join $dir .spiceinit] [spice::spiceinit [spice::osdi_dir $header]]

    # Where the sparse solver's gmin and source stepping both fail (the 16x hv
    # sleep cell at ff), the same deck is solved again with KLU.
    if {[catch {spice::run $dir leakage [nand3::leakage_deck $cell $ports $header_path $netlist_path $vdd] \
            nand3 [nand3::leakage_names] "$cell leakage"} leakage]} {
        if {![string match "*source stepping failed*" $leakage]} {
            error $leakage
        }
        set leakage [spice::run $dir leakage_klu \
            [nand3::leakage_deck $cell $ports $header_path $netlist_path $vdd "$nand3::leakage_options klu"] \
            nand3 [nand3::leakage_names] "$cell leakage with KLU"]
    }
    set delay [spice::run $dir delay \
        [nand3::delay_deck $cell $ports $header_path $netlist_path $vdd] nand3 [nand3::delay_names] "$cell delay"]

    set logic [spice::run $dir logic \
        [nand3::logic_deck $cell $ports $header_path $netlist_path $vdd] nand3 [nand3::logic_names] "$cell logic"]

    set figures [nand3::leakage_figures $vdd $leakage]
    dict set figures logic_errors [nand3::logic_errors $vdd \
        [lmap name [nand3::logic_names] {dict get $logic $name}]]
    set figures [dict merge $figures [nand3::delay_figures $vdd $delay]]
    dict set figures pdp_zj [nand3::pdp [dict get $figures leak_sum_pw] [dict get $figures delay_ps]]
    puts [nand3::format_figures $figures]
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
