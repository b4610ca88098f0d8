twg::cell twg_ftrsw_1 2.40 {
    set middle [expr {($twg::ngate_bottom + $twg::ngate_top) / 2.0}]

    # the stack as one nf 2 device, MID shared
    twg::device sg13_hv_nmos 0.22 $twg::ngate_bottom w [expr {$twg::ngate_top - $twg::ngate_bottom}] l 0.45 nf 2

    # gates joined above the Activ
    twg::rect poly 0.56 1.45 1.84 1.75
    foreach left {0.56 1.39} {
        twg::rect poly $left [expr {$twg::ngate_top + 0.18}] [expr {$left + 0.45}] 1.45
        twg::contact pc [expr {$left + 0.225}] 1.60
    }
    twg::pin SLEEP_B metal1 0.60 1.45 1.80 1.75 input

    # VSS end to the rail
    twg::rect metal1 1.90 0 2.16 [expr {$twg::ngate_bottom + 0.25}]

    # VSSV end to the Metal2 pin, on a Metal1 pad large enough for M1.d
    twg::via 0.37 $middle
    twg::rect metal1 0.22 [expr {$middle - 0.17}] 0.52 [expr {$middle + 0.17}]
    twg::pin VSSV metal2 0.22 [expr {$middle - 0.15}] 2.18 [expr {$middle + 0.15}] inout ground

    # middle node, labelled for the footer bench
    twg::node_label MID metal1 1.07 [expr {$middle - 0.19}] 1.33 [expr {$middle + 0.19}]
}
