# the flip-flop's VDDV well ends at x 8.10; the balloon latch takes the rest
twg::gated_cell twg_rdff_1 15.84 {{0 8.10}} 13.44 {
    set edge 8.10
    set track 13.44

    # lower row: s2 inverter in two fingers about s2, then the slave keeper
    # and the rb inverter, with s1 under the transmission gate's s1
    set la [twg::chain n 0.40 0.50 {vss {c5 0.555} s2 {c5b 0.555} vss2}]
    twg::chain p 0.40 3.30 {vdd {c5 0.84} s2 {c5b 0.84} vdd2} down
    set x 1.99
    set lb [twg::chain n $x 0.50 {s1 {c2 0.42} {- 1.145} {c3 0.42} {- 0.80} {c4 0.42} vss {c6 0.42} rb}]
    twg::chain p $x 3.30 {s1 {c2 0.42} {- 1.145} {c3 0.42} {- 0.80} {c4 0.42} vdd {c6 0.42} rb} down

    # upper row: output inverter, m2 inverter and transmission gate in two
    # fingers each, master latch with the cp inverter in one strip; cb inverter
    set ua [twg::chain n 0.40 7.06 {q {cq 0.74} vss {k1 0.68} m2 {c1 0.555} s1 {c1b 0.555} m2b {k2 0.43} vss2 {m 0.42} {- 0.76} {x2 0.42} m1 {x1 0.42} {- 0.76} {d 0.42} vss3 {c0b 0.74} cp} down]
    twg::chain p 0.40 4.26 {q {cq 1.12} vdd {k1 1.0} m2 {c1 0.75} s1 {c1b 0.75} m2b {k2 0.5} vdd2 {m 0.42} {- 0.76} {x2 0.42} m1 {x1 0.42} {- 0.76} {d 0.42} vdd3 {c0b 1.12} cp}
    set x [expr {[dict get $ua end] + 0.21}]
    set ud [twg::chain n $x 7.06 {cb {c0 0.74} vss} down]
    twg::chain p $x 4.26 {cb {c0 1.12} vdd}

    # supply straps
    foreach {chain x} [list $la vss $la vss2 $lb vss] {
        set x [dict get $chain $x]
        twg::rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.60
        twg::rect metal1 [expr {$x - 0.13}] 3.20 [expr {$x + 0.13}] 3.78
    }
    foreach {chain x} [list $ua vss $ua vss2 $ua vss3 $ud vss] {
        set x [dict get $chain $x]
        twg::rect metal1 [expr {$x - 0.13}] 3.78 [expr {$x + 0.13}] 4.36
        twg::rect metal1 [expr {$x - 0.13}] 6.96 [expr {$x + 0.13}] 7.56
    }

    # gates shared by nMOS and pMOS
    foreach {chain gate} [list $la c5 $la c5b $lb c2 $lb c6] {
        set x [dict get $chain $gate]
        twg::rect poly [expr {$x - 0.065}] 0.32 [expr {$x + 0.065}] 3.48
    }
    foreach {chain gate} [list $ua cq $ua k1 $ua k2 $ua m $ua d $ua c0b $ud c0] {
        set x [dict get $chain $gate]
        twg::rect poly [expr {$x - 0.065}] 4.08 [expr {$x + 0.065}] 7.24
    }

    # lower row tracks: s2 on 1.51 and s1 on 2.22, RESTORE on 2.64, all
    # leaving on the right for the balloon latch. s1 and s2 switch against
    # each other, so their tracks are as far apart as the keeper's pads allow.
    set xs2 [expr {$edge + 0.20}]
    set xs1 [expr {$edge - 0.20}]
    set xr [expr {$edge - 0.62}]
    set s2 [dict get $la s2]
    set xq [expr {[dict get $ua cq] + 0.145}]
    twg::wire metal2 0.20 $s2 0.78 $s2 3.78 $xq 3.78 $xq 5.90
    twg::via $s2 0.78
    twg::via $s2 2.88
    twg::via $s2 1.51
    twg::wire metal1 0.16 $s2 1.51 $xs2 1.51 $xs2 2.44
    twg::poly_contact [dict get $lb c2] 1.51
    set c5 [dict get $la c5]
    set c5b [dict get $la c5b]
    twg::rect poly [expr {$c5 - 0.065}] 2.15 [expr {$c5b + 0.065}] 2.29
    twg::poly_contact $c5b 2.22
    twg::wire metal1 0.16 $c5b 2.22 $xs1 2.22 $xs1 2.865
    set x [dict get $lb s1]
    twg::rect metal2 [expr {$x - 0.10}] 0.60 [expr {$x + 0.10}] 6.91
    twg::via $x 0.71
    twg::via $x 3.09
    twg::via $x 2.22
    twg::via $x 4.60
    twg::via $x 6.80

    # keeper clocks: cb to the nMOS and cp to the pMOS on their own Metal2
    set c3 [dict get $lb c3]
    set xcb 4.12
    set xcp 3.30
    twg::rect poly [expr {$c3 - 0.065}] 0.99 [expr {$xcb + 0.15}] 1.29
    twg::poly_contact $xcb 1.14
    twg::via $xcb 1.14
    twg::rect metal1 [expr {$xcb - 0.15}] 0.95 [expr {$xcb + 0.15}] 1.25
    twg::rect poly [expr {$xcp - 0.15}] 2.49 [expr {$c3 + 0.065}] 2.79
    twg::poly_contact $xcp 2.64
    twg::via $xcp 2.64
    twg::rect metal1 [expr {$xcp - 0.21}] 2.53 [expr {$xcp + 0.21}] 2.75
    twg::rect metal2 [expr {$xcb - 0.10}] 1.03 [expr {$xcb + 0.10}] 5.79
    twg::rect metal2 [expr {$xcp - 0.10}] 2.53 [expr {$xcp + 0.10}] 6.17

    # rb and RESTORE
    set c4 [dict get $lb c4]
    set c6 [dict get $lb c6]
    set rb [dict get $lb rb]
    twg::poly_contact $c4 1.16
    twg::wire metal1 0.16 $c4 1.16 $rb 1.16 $rb 0.80
    twg::rect metal2 [expr {$rb - 0.10}] 0.60 [expr {$rb + 0.10}] 3.20
    twg::via $rb 0.71
    twg::via $rb 3.09
    twg::rect poly [expr {$c4 - 0.065}] 2.55 [expr {$c6 + 0.065}] 2.75
    twg::poly_contact $c6 2.64
    twg::wire metal1 0.16 $c6 2.64 $xr 2.64
    set pin(RESTORE) [list [expr {$c6 + 0.30}] 2.56 [expr {$xr - 0.30}] 2.72]
    twg::poly_contact $xr 2.64
    twg::rect poly $xr 2.54 [expr {$edge + 0.26}] 2.74

    # s2 to the output inverter, on a pad that fits between Q and m1
    twg::poly_contact $xq 5.85
    twg::via1 $xq 5.85
    twg::rect metal1 [expr {$xq - 0.14}] 5.68 [expr {$xq + 0.14}] 6.02
    set x [dict get $ua q]
    set pin(Q) [list [expr {$x - 0.08}] 4.28 [expr {$x + 0.08}] 7.04]

    # transmission gate clocks: both pMOS gates joined above their strip
    # and taken to cb on the right finger, both nMOS gates joined below
    # theirs and taken to cp on the left finger
    set c1 [dict get $ua c1]
    set c1b [dict get $ua c1b]
    twg::rect poly [expr {$c1 - 0.065}] 5.08 [expr {$c1b + 0.065}] 5.21
    twg::rect poly [expr {$c1b - 0.065}] 5.21 [expr {$c1b + 0.065}] 5.53
    twg::poly_contact [expr {$c1b + 0.055}] 5.68
    twg::rect poly [expr {$c1 - 0.065}] 6.305 [expr {$c1b + 0.065}] 6.435
    twg::rect poly [expr {$c1 - 0.085}] 6.21 [expr {$c1 + 0.215}] 6.305
    twg::poly_contact [expr {$c1 + 0.065}] 6.06

    # m2: each drain pair on its own Metal2, joined over the nMOS; the
    # right pair feeds the keeper gate on 5.00
    set m2 [dict get $ua m2]
    set m2b [dict get $ua m2b]
    set m [dict get $ua m]
    twg::rect metal2 [expr {$m2 - 0.10}] 4.49 [expr {$m2 + 0.10}] 7.35
    twg::via $m2 4.60
    twg::via $m2 6.80
    twg::rect metal2 [expr {$m2b - 0.10}] 4.34 [expr {$m2b + 0.10}] 7.35
    twg::via $m2b 4.45
    twg::via $m2b 6.80
    twg::rect metal2 [expr {$m2 - 0.10}] 7.15 [expr {$m2b + 0.10}] 7.35
    twg::wire metal1 0.16 $m2b 5.00 [expr {$m - 0.035}] 5.00
    twg::poly_contact [expr {$m - 0.035}] 5.00

    # m1 to both fingers: up past the Q inverter's wide drain to the left
    # finger, and dropped to 5.30 where the cb via sits above it
    set k1 [dict get $ua k1]
    set k2 [dict get $ua k2]
    set m1 [dict get $ua m1]
    set x [expr {$k1 + 0.145}]
    set left [expr {$c1 + 0.105}]
    set right [expr {$m + 0.305}]
    twg::poly_contact $x 5.62
    twg::poly_contact $k2 5.34
    twg::wire metal1 0.16 $x 5.62 $left 5.62 $left 5.34 $right 5.34 $right 5.30 $m1 5.30 $m1 4.66
    twg::rect metal2 [expr {$m1 - 0.10}] 4.36 [expr {$m1 + 0.10}] 6.96
    twg::via $m1 4.47
    twg::via $m1 6.85

    # master clocks: N7 cp and P7 cb, N4 cb and P4 cp
    set x2 [dict get $ua x2]
    set x1 [dict get $ua x1]
    twg::rect poly [expr {$x2 - 0.065}] 6.06 [expr {$x2 + 0.065}] 6.46
    twg::poly_contact $x2 6.06
    set jog [expr {$x2 - 0.485}]
    twg::rect poly [expr {$jog - 0.10}] 4.76 [expr {$x2 + 0.065}] 4.96
    twg::rect poly [expr {$jog - 0.10}] 4.76 [expr {$jog + 0.10}] 5.68
    twg::poly_contact $jog 5.68
    twg::rect poly [expr {$x1 - 0.065}] 4.50 [expr {$x1 + 0.065}] 6.06
    twg::poly_contact $x1 6.06
    set jog [expr {$x1 + 0.485}]
    twg::rect poly [expr {$x1 - 0.065}] 6.40 [expr {$jog + 0.10}] 6.57
    twg::rect poly [expr {$jog - 0.10}] 5.68 [expr {$jog + 0.10}] 6.57
    twg::poly_contact $jog 5.68

    # clock tracks: cb on 5.68, cp on 6.06
    set cb [dict get $ud cb]
    set cp [dict get $ua cp]
    twg::wire metal1 0.16 [expr {$c1b + 0.055}] 5.68 $cb 5.68
    twg::wire metal1 0.16 [expr {$c1 + 0.065}] 6.06 $cp 6.06 $cp 6.40
    twg::via $xcb 5.68
    twg::via $xcp 6.06
    twg::poly_contact [dict get $ua c0b] 5.68
    twg::rect metal2 [expr {$cp - 0.10}] 4.71 [expr {$cp + 0.10}] 6.80
    twg::via $cp 4.82
    twg::via $cp 6.69
    twg::rect metal1 [expr {$cb - 0.08}] 4.28 [expr {$cb + 0.08}] 7.04

    # D and CLK
    set x [dict get $ua d]
    twg::rect poly [expr {$x - 0.435}] 4.85 [expr {$x + 0.065}] 5.15
    twg::poly_contact [expr {$x - 0.285}] 5.00
    set pin(D) [list [expr {$x - 0.585}] 4.85 [expr {$x - 0.105}] 5.15]
    set x [dict get $ud c0]
    twg::rect poly $x 5.70 [expr {$x + 0.285}] 6.00
    twg::poly_contact [expr {$x + 0.135}] 5.85
    set pin(CLK) [list [expr {$x + 0.005}] 5.62 [expr {$x + 0.555}] 6.08]

    # balloon: hv nMOS strip, island with two hv pMOS strips, hv nMOS strip
    set na [expr {$edge + 1.22}]
    set p1 [expr {$edge + 2.46}]
    set p1r [expr {$p1 + 0.6}]
    set p2 [expr {$p1 + 1.6}]
    set p2r [expr {$p2 + 0.6}]
    set nb [expr {$p2r + 1.24}]
    twg::island [expr {$p1 - 0.62}] 0.39 [expr {$p2r + 0.62}] 7.13
    twg::oxide [expr {$edge + 0.28}] 0.45 [expr {$nb + 0.94}] 7.11
    twg::implant $p1 1.90 $p2 3.00

    # left column: bn inverter, restore driver, vr inverter
    set l2n [twg::chain hvn $na 0.72 {{vss 0.63} {b 0.36} bn} left]
    set l2p [twg::chain hvp $p1 1.01 {{vdd 0.365} {b 0.6} {bn 0.365}} right]
    set l1n [twg::chain hvn $na 2.715 {s1 {b 0.6} {- 0.53} {restore 0.6} vss {restore2 0.36} vr} left]
    set l1p [twg::chain hvp $p1 2.715 {{s1 0.365} {b 0.6} {- 0.58} {vr 0.6} {vdd 0.46} {restore2 0.6} {vr2 0.385}} right]

    # right column: transmission gate, keeper, vb inverter
    set rp [twg::chain hvp $p2 1.875 {{s2 0.365} {tg 0.6} {b 0.46} {bn 0.6} {- 0.56} {save 0.6} {vdd 0.43} {save2 0.6} {vb 0.365}} right]
    set rn [twg::chain hvn $nb 1.875 {s2 {tg 0.36} {b 0.41} {bn 0.36} {- 0.51} {vb 0.36} vss {save2 0.36} vb2} right]
    set gap [expr {$p1r + 0.5}]

    # bn from the left column under the right column to the keeper
    set y [dict get $l2n bn]
    twg::rect metal1 [expr {$na - 0.02}] [expr {$y - 0.13}] [expr {$p1 + 0.02}] [expr {$y + 0.13}]
    twg::wire metal1 0.26 [expr {$p1r - 0.1}] $y [expr {$p1r + 0.30}] $y
    twg::wire metal1 0.20 [expr {$p1r + 0.30}] $y [expr {$p1r + 0.30}] 1.16 [expr {$p2r + 0.62}] 1.16
    twg::poly_contact [expr {$p2r + 0.62}] 1.16
    twg::rect poly [expr {$p2r + 0.52}] 1.16 [expr {$p2r + 0.72}] 3.50
    twg::rect poly $p2r 3.10 $nb 3.50

    # s2 from the transmission gate across the left column
    set y [dict get $rp s2]
    twg::rect metal1 [expr {$p2r - 0.02}] [expr {$y - 0.13}] [expr {$nb + 0.02}] [expr {$y + 0.13}]
    twg::wire metal1 0.26 [expr {$p2 + 0.1}] $y [expr {$p2 - 0.21}] $y
    twg::wire metal1 0.16 [expr {$p2 - 0.21}] $y [expr {$p2 - 0.21}] 2.44 [expr {$edge + 0.20}] 2.44

    # b to the restore driver and the bn inverter, in poly down the left column
    set y [dict get $rn b]
    twg::rect metal1 [expr {$p2r - 0.02}] [expr {$y - 0.13}] [expr {$nb + 0.02}] [expr {$y + 0.13}]
    twg::wire metal1 0.20 [expr {$p2 + 0.1}] 2.87 [expr {$p1r + 0.30}] 2.87
    twg::rect metal1 [expr {$p1r + 0.20}] 2.77 [expr {$p1r + 0.40}] 3.34
    twg::rect metal1 [expr {$na + 0.49}] 3.18 [expr {$p1r + 0.40}] 3.34
    twg::poly_contact [expr {$na + 0.62}] 3.26
    twg::rect poly $na 3.08 $p1 3.48
    twg::rect poly $na 1.375 $p1 1.775
    twg::rect poly [expr {$na + 0.52}] 1.575 [expr {$na + 0.72}] 3.26

    # the restore driver's output, and its link to s1
    set y [dict get $l1n s1]
    twg::rect metal1 [expr {$na - 0.02}] [expr {$y - 0.13}] [expr {$p1 + 0.02}] [expr {$y + 0.13}]
    twg::wire metal1 0.20 [expr {$edge - 0.20}] $y [expr {$na - 0.5}] $y

    # vb to the transmission gate's pMOS, in poly up the middle of the island
    twg::rect poly [expr {$gap - 0.1}] 2.24 $p2 2.64
    twg::rect poly [expr {$gap - 0.1}] 2.24 [expr {$gap + 0.1}] 5.60
    twg::poly_contact $gap 5.60
    twg::rect metal1 [expr {$gap - 0.13}] 5.47 [expr {$p2 + 0.1}] 5.68
    twg::rect metal1 [expr {$p2r - 0.02}] 5.375 [expr {$nb + 0.02}] 5.635

    # vb to the keeper's nMOS
    twg::rect poly [expr {$nb - 0.45}] 4.11 $nb 4.41
    twg::poly_contact [expr {$nb - 0.30}] 4.26
    twg::rect metal1 [expr {$nb - 0.45}] 4.18 [expr {$nb - 0.25}] 5.60

    # SAVE in poly: the keeper's pMOS, the vb inverter and the
    # transmission gate's nMOS, with the pin in the margin
    twg::rect poly $p2r 4.06 [expr {$p2r + 0.30}] 4.46
    twg::rect poly [expr {$p2r + 0.10}] 4.26 [expr {$p2r + 0.30}] 4.89
    twg::rect poly $p2r 4.89 $nb 5.29
    set margin [expr {$nb + 0.84}]
    twg::rect poly [expr {$nb + 0.36}] 2.215 [expr {$margin + 0.1}] 2.665
    twg::rect poly [expr {$nb + 0.36}] 4.865 [expr {$margin + 0.1}] 5.315
    twg::rect poly [expr {$margin - 0.1}] 1.40 [expr {$margin + 0.1}] 5.315
    twg::poly_contact $margin 1.55 y
    set pin(SAVE) [list [expr {$margin - 0.08}] 1.00 [expr {$margin + 0.26}] 2.10]

    # RESTORE across the left column
    twg::rect poly $na 4.92 $p1 5.32

    # vr to the restore driver's pMOS
    set y [dict get $l1n vr]
    twg::rect metal1 [expr {$na - 0.02}] [expr {$y - 0.13}] [expr {$p1 + 0.02}] [expr {$y + 0.13}]
    twg::rect poly [expr {$p1 - 0.45}] 4.06 $p1 4.46
    twg::poly_contact [expr {$p1 - 0.30}] 4.26
    twg::rect metal1 [expr {$p1 - 0.40}] 4.18 [expr {$p1 - 0.20}] 5.60

    # RESTORE down the left of the column to its contact
    twg::rect poly [expr {$edge + 0.06}] 2.30 [expr {$edge + 0.26}] 5.345
    twg::rect poly [expr {$edge + 0.06}] 4.035 [expr {$edge + 0.62}] 4.485
    twg::rect poly [expr {$edge + 0.06}] 4.895 [expr {$edge + 0.86}] 5.345

    # VSS
    twg::rect metal1 [expr {$na - 0.34}] 0 [expr {$na - 0.02}] 0.97
    twg::wire metal1 0.26 [expr {$edge + 0.15}] 4.675 [expr {$edge + 0.70}] 4.675
    twg::wire metal1 0.20 [expr {$edge + 0.15}] 4.675 [expr {$edge + 0.15}] 7.40
    set spine [expr {$nb + 1.5}]
    twg::wire metal1 0.26 [expr {$nb + 0.3}] 4.675 $spine 4.675
    twg::wire metal1 0.20 $spine 4.675 $spine 7.40

    # island supply: the pMOS sources and the tie on a Metal2 line over the
    # left pMOS strip
    set supply [expr {$p1 + 0.30}]
    twg::via $supply [dict get $l2p vdd]
    twg::via $supply [dict get $l1p vdd]
    twg::rect metal1 [expr {$p1r - 0.1}] 4.55 [expr {$p2 + 0.1}] 4.81
    twg::rect hvnsd [expr {$supply - 0.15}] 6.10 [expr {$supply + 0.15}] 6.51
    twg::contact hvnsc $supply 6.305
    twg::rect metal1 [expr {$supply - 0.13}] 6.14 [expr {$supply + 0.13}] 6.47
    twg::via $supply 6.305
    twg::wire metal2 0.26 $supply 1.05 $supply 6.42

    # the island's supply joins the VDD track
    twg::wire metal2 0.22 $supply 3.00 $track 3.00

    # pSD at the left side, where a neighbour's pSD meets it
    twg::implant 0 1.66 1.30 3.60
    twg::implant 0 3.96 1.30 5.90

    foreach name {D CLK SAVE RESTORE Q} direction {input input input input output} {
        twg::pin $name metal1 {*}$pin($name) $direction
    }
}
